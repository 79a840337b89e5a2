Design review
=============

The architecture was reviewed once before design work. Each finding was
worked through a concrete case by hand from the kit's model files, and the
plan was changed before any cell was drawn. No requirement was eased. The
table keeps each finding, what was done about it and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - Weak-inversion nfet legs alone give Gm/gout near 20 dB at tt, code
       13, so the replica's leak and the lossy integrators put the trimmed
       cutoff at 134 to 140 Hz.
     - high
     - Steering devices biased as cascodes, output sources cascoded, Gm/gout
       of 40 dB or more at every corner.
     - alpha bench prints gm_gout_db at every corner; calibrate bench
       (cutoff_typical row).
   * - R2
     - The noise budget weighted gm3 and gm4 as low-pass contributors and
       assumed strong inversion; with 20 pF the output noise is 98 to
       150 uV.
     - high
     - D = 11, C1 = 56 pF and C2 = 28 pF, with 84/42 pF held in reserve.
       The noise bench at tt chose the size: 104 uV at 56/28 pF and 93 uV
       at 84/42 pF on earlier states of the cells, both led by the mirror
       legs. We went on to 112/56 pF with
       50 um2 mirror units, which gives 78 to 79 uV at the three corners.
     - noise bench lists its five largest contributors at every corner.
   * - R3
     - The CMFB of node 1 sees only 0.15 to 0.4 pF of common-mode load,
       so a bench of one cell into 2 pF reads 60 degrees where node 1 has
       10 to 22 degrees.
     - high
     - One CMFB per output pair, degenerated, with the dominant pole set
       on each node's real load.
     - cmfb bench prints pm_deg for node 1, the output node and the
       replica at every corner.
   * - R4
     - Replica offset (4.2 mV on 0.2 V) and a 5 mV comparator shift the
       trim by 3.4 percent at one sigma.
     - high
     - Replica chopped at mid-window, StrongARM sized for 1 mV sigma.
     - make mismatch, calibrate at tt over 30 fixed-seed samples on the
       extracted core: every sample at code 15, 151.39 Hz mean, 0.42 Hz
       sigma, 152.12 Hz worst.
   * - R5
     - Clearing the trial bit on a high decision truncates, so every error
       points down (-4.8 to -5.8 percent at tt with loading).
     - medium
     - C_rep made half a step large, so the search rounds to the nearest
       code.
     - calibrate bench at tt prints the trimmed code; the search bench
       places targets on all 32 codes and at 0.1 and 0.9 of a step above
       each, and expects the nearer code, in both modes (199 cases with the
       mode changes, search_bench rows, CI).
   * - R6
     - A trial code applied during precharge releases a common-mode step
       that a narrow DDA cannot absorb, so the replica's common mode sags
       0.1 V at ss_cold.
     - medium
     - Code applied one cycle before precharge, DDA linear beyond 250 mV.
     - calibrate bench prints the replica's lowest common mode in any
       window and the smallest decision margin at every corner.
   * - R7
     - A 16-cycle settle is shorter than the source gates' start-up, so the
       MSB window can start with the outputs still moving.
     - medium
     - Settle of 40 cycles, 240 cycles in all.
     - calibrate bench prints the replica's common mode at the first
       strobe at every corner.
   * - R8
     - Unit legs of 0.4 to 0.7 nA cannot run in strong inversion, and small
       units give about 9 mV of output offset.
     - medium
     - Units planned for weak inversion at about 22 um2 each.
     - offset bench, 30 fixed-seed samples.
   * - R9
     - A Gm bench with shorted outputs misses gout and node capacitance, so
       the model reads 1.7 to 3.5 percent above the transistors.
     - medium
     - Model sweep to measure gout per code and read node capacitances.
       The first model, with gout and the node capacitances but no mirror
       pole, still read 0.5 to 2.0 percent below the transistors, so the
       model also carries the transconductor's mirror pole (7.6 to 9.2 us,
       from the phase of Gm at 1 kHz).
     - model bench (model_cutoff row) at every corner, codes 0, 13 and 31,
       in CI; make sweep at all 32 codes.
   * - R10
     - At 1.62 V and 0 C with 0.75 V on one input the tail has about
       0.26 V left.
     - medium
     - Tail overdrive of 0.2 V at most.
     - alpha bench sweeps to 300 mV differential at every corner,
       ss_cold included.
   * - R11
     - Every trimmed cutoff landed high: 152.8 Hz at tt, 150.1 to
       155.0 Hz at the other corners and crossings, and up to 155.5 Hz over
       seven mismatch samples.
     - high
     - The replica's threshold sat 3.4 percent above the 150 Hz point on
       average. C_rep at 165 units was already 1.3 percent above the hand
       value, the chop reverses the replica's own Miller capacitors, and
       the transconductor's mirror pole (about 8 us) both raises the
       filter's Q and costs the replica charge at the chop. 162 units
       centred the schematic, and with every cell drawn and extracted
       C_rep is 162 units (40.5 pF drawn). The three corners and four
       crossings average 150.68 Hz with every analog cell extracted.
     - calibrate at the three corners (CI) and the four crossings
       (make crossings), on the extracted core.
   * - R12
     - The trim range was nearly spent at two crossings (codes 2 and 30).
     - medium
     - calibrate prints code_margin, the distance to the nearer end of the
       range. On the extracted core the crossings take codes 2 to 31. At
       code 31 the cutoff is 152.6 Hz, above 150 Hz, so the target is still
       inside the range and the nominal code was not moved.
     - calibrate at every corner (CI) and make crossings.
   * - R13
     - Noise at the high-code crossing was 84.1 uV, 6.6 percent under the
       limit.
     - medium
     - None needed. It is watched on the extracted core.
     - noise in signoff/lpf_core.toml (CI), make crossings.
   * - R14
     - The move from the planned 84/42 pF to 112/56 pF with 50 um2 mirror
       units was never reviewed.
     - accepted
     - Accepted. Noise times capacitance is set by the linear range that
       alpha needs, and the legs' flicker noise does not fall with C.
     - noise and supply_current rows; lpf_core's area in the datasheet.
   * - R15
     - The capacitor cell set each half's count by an expression of a
       parameter passed down two levels, which LVS cannot compare.
     - high
     - The drawn core uses integrator_c1 and integrator_c2 with plain
       counts (halves of 221 and 107). The arrays were proved first on a
       small scratch array with signoff extract.
     - lvs in signoff/lpf_core.toml (CI).
   * - R16
     - The planted circuit fault shortened the resistor in the schematic
       alone, so it would not reach the extracted transconductor.
     - high
     - The layout script reads every size from the leaf netlists. The
       fault now cuts the resistor's segment count in the generator, which
       moves schematic and layout together.
     - faults check of signoff/larkgm.toml (CI). The second circuit
       fault halves the bias diode's length in the generator of the bias
       cell, whose layout reads the same netlist (R28).
   * - R17
     - calibrate included the schematic lpf_core after the extraction, so
       the include order would decide which core ran.
     - high
     - No deck includes lpf_core's schematic. It comes only from the
       netlist that signoff gives, and calibrate probes the net xgm1_sp,
       which only the flat extraction has, and prints core_extracted. With
       every cell drawn, it also probes a wiring capacitor of each drawn
       leaf (R20).
     - calibrate's log at every corner (CI).
   * - R18
     - The cmfb bench could not break its loops inside a flat extraction.
     - medium
     - The CMFBs sit one level up in the filter cell. lpf_core brings out
       n1p, n1n, cmc1 and cmc2, and the bench breaks each loop between a
       CMFB and the extracted core.
     - cmfb_phase_margin row on the extracted core (CI).
   * - R19
     - Unit fingers could push an extracted calibrate run past its
       time-out.
     - medium
     - The benches simulate the project's own copy of the extraction with
       parallel fingers merged into one device of summed width (no m),
       which keeps the finger count as nf (R26).
     - the timed calibrate run at ss_cold and CI's duration, in the
       datasheet.

   * - R20
     - The two 'tool:' rows of the drawn core were blamed on signoff,
       although their benches held the undrawn CMFB and bias cells.
     - medium
     - Every analog leaf is drawn (cmfb, bias, strongarm, switch_tg,
       ref_ladder and C_rep), so signoff judges both rows on extractions.
       calibrate probes a wiring capacitor that only the extraction of each
       drawn leaf holds and prints cells_extracted.
     - signoff run of signoff/lpf_core.toml, SIGNOFF PASS (CI);
       calibrate's log, cells_extracted = 10 at every corner (CI).
   * - R21
     - Calibrate was CI's long pole, thought to be set by the 816 series
       resistor segments of the extracted core.
     - medium
     - Timed first. Merging the degeneration resistor's segments saved
       1.6 percent of a run at ss_cold (11.8 against 12.0 minutes). The
       transient's 0.2 us step limit set 48,000 time points, and a 1 us
       limit halves the run with every decision margin within 2 uV.
     - calibrate with every analog cell extracted: about 7 minutes for the
       transient alone on one core with KLU, and each run's time in the CI
       run (datasheet, Simulation time).
   * - R22
     - The trimmed cutoff drifts with temperature and supply after
       calibration, and nothing said how far.
     - medium
     - Measured: ``make drift`` trims at each corner, holds the code and
       takes the cutoff at 0, 27 and 70 C and at 1.62 and 1.98 V.
     - make drift, table in the datasheet (Drift after calibration).
   * - R23
     - The last decision at ss_cold rested on a 0.39 mV margin against a
       comparator offset sigma of 0.65 mV, and mismatch ran at tt only.
     - medium
     - Measured: ``make mismatch CORNERS=ss_cold`` over 30 samples with
       every analog cell extracted.
     - make mismatch CORNERS=ss_cold, table in the datasheet.
   * - R24
     - EEG calibration with half of Vs would aim the replica at four times
       the EEG Gm, out of the code range.
     - high
     - In EEG mode C_rep is precharged to -Vs from the ladder's taps, so the
       threshold halves with Gm and the replica keeps its operating point.
       The ladder's units went to 83.6 kohm so the taps settle C_rep in the
       two precharge cycles.
     - calibrate_eeg at the three corners, every analog cell extracted
       (eeg_cutoff_typical and eeg_cutoff rows, CI); make mode-change.
   * - R25
     - A second mode would not fit CI, and a third configuration would
       put 10 jobs on 8 cores.
     - medium
     - calibrate halved (R21) and run with KLU; .ci/run caps the
       configurations at 8 jobs together.
     - CI's duration on a clean clone with the EEG rows: 23.7 minutes
       (commit e8558fc, datasheet, Simulation time).
   * - R26
     - Merging the degeneration resistor's segments into one drops 199
       contact heads, 2.1 percent of R, and widens the voltage across each
       device.
     - medium
     - layout/merge_devices.py merges a series chain in chunks (20 for the
       degeneration resistor, 14 mV each at a 300 mV input) and adds the
       dropped heads back as length. signoff refuses such a netlist, whose
       summed length is 3.5 percent above the schematic's, so the
       signed-off netlists keep every segment (R21 shows the cost is
       small). The same check found that merged fingers need their count
       as nf.
     - make merge-check at the three corners, table in the datasheet.
   * - R27
     - A CMFB row in the core's configuration could not run, because the
       cmfb bench holds the calibrator's cells.
     - medium
     - signoff/lpf_core.toml lists every drawn analog cell and holds the
       project's rows on the CMFB loops and the comparator offset.
     - signoff run of signoff/lpf_core.toml, SIGNOFF PASS (CI).
   * - R28
     - The half-bias-diode fault built only the netlists, so it would not
       reach the drawn bias cell.
     - medium
     - The fault rebuilds the netlists, the model, every layout and the
       merged extraction, and the bias layout reads its sizes from the
       netlist.
     - faults check of signoff/larkgm.toml, caught by spec:alpha (CI).
   * - R29
     - Dumping half of each leg's units in EEG mode would double the legs'
       input-referred flicker and put EEG noise near 90 uV.
     - high
     - A second diode equal to the first is switched in parallel with each
       side's diode, so every leg keeps its units at half its current, and
       the ratio between codes, alpha and Gm / gout stay.
     - noise_eeg at the three corners (eeg_noise row, CI) and at the four
       crossings (make crossings), with its largest contributors listed.
   * - R30
     - The EEG twins and a macro configuration would not fit CI's 8 jobs
       and 30 minutes as it ran.
     - high
     - Every transient and operating-point bench runs with KLU (never
       .noise), checked once against the default solver; the noise bench
       finds its code by bisection; THD characterises only the mode it
       runs; the model's transconductor sweep takes Gm and gout from AC
       runs, because every DC point of it needs gmin stepping. The macro's
       configuration runs after the drawn cells' on the same two cores, and
       its bench runs outside CI (make macro-bench).
     - CI's duration on a clean clone: 36.7 minutes before the alpha
       sweeps were cut, 33.4 minutes after, 23.7 minutes with the AC sweep
       (commit e8558fc) and 21.2 minutes with the macro configuration (commit f267d75, datasheet,
       Simulation time). Two runs of the macro bench at tt took 23 and 35
       minutes on one core, so CI runs the macro's DRC, LVS, pex, LEF check and fault
       but not its bench, whose two rows stay open.
   * - R31
     - The macro's LVS schematic and the simulated top could be two
       circuits.
     - medium
     - One top: the macro's schematic is spice/larkgm.spice with the routed
       gate-level cal_logic in place of the co-simulation level (make
       macro), and a test keeps both cal_logic definitions' ports in order.
     - LVS of the whole macro in signoff/macro.toml (CI) and
       tests/test_cal_logic_ports.py. Not yet shown: the comparison of the
       macro's cutoff with larkgm.toml's calibrate, because the macro bench
       has not yet reached done.

The move past 84/42 pF, with the larger mirror units, is R14.
R11 to R19 come from a second review of the first whole circuit and of the
plan for the drawn core, R20 to R28 from a review of the first
signed-off landing and of the plan beyond the specification, and R29 to
R31 from a review of the EEG transconductor and of the plan for the hard
macro.
