Design failures
===============

Each failure met while the first whole circuit was built, with its cause and
the fix. Figures are from schematic runs of cell benches and of the
project's benches, on the state of the cells at that time, which is not kept.
The datasheet has the figures of the current design.

Transconductor and CMFB
-----------------------

Meaningless CMFB phase margin (418 degrees)
   With the Miller capacitors inside the CMFB cell and the loop broken at
   cmc, the path through the CMFB and the Miller capacitors stayed closed as
   a positive local loop, so the return ratio had no usable reference. The
   Miller capacitors were moved into the transconductor, on the source-gate
   side of the break, and the result was checked against a vcm step.

CMFB current of 144 nA against a 60 nA budget
   Narrow pfet_01v8 stacks (W of 1 um or less) carry about twice the current
   that scaling W/L from the wide bias diode predicts. Those devices were
   sized by simulation (W 1 um, L 160 um), which brought the CMFB to 52 nA.

Gm low and degeneration near 8 rather than 11
   The 100 um2 lvt pair at 150 nA sits in moderate inversion (gm/I near 20),
   so gm is about 3 uS rather than 4.3 uS. Alpha still has margin, so R was
   kept at 4.65 Mohm and the NMOS diode was cut from 232 to 198 units to
   bring Gm at code 13 back to 37.2 nS.

Output offset of 5.7 mV sigma
   The W 1 um, L 80 um output sources mismatched. They were enlarged to
   W 2 um, L 160 um (4.6 mV sigma). The larger source-gate load then cut the
   replica's phase margin to 54 degrees at ff_hot, so the CMFB output mirrors
   were quartered and the Miller capacitors set to 1.5 pF (67 degrees or
   more).

Output noise of 104 uV with C1 = 56 pF
   The first noise run (tt, code 13) gave 104 uV against the 90 uV limit.
   The fixed mirror legs of the four transconductors led, with shot noise
   and flicker noise about equal. We moved to C1 = 84 pF and C2 = 42 pF with
   the NMOS diode cut to 132 units, as planned for this case, and got 93 uV.

Output noise of 87 uV at C1 = 112 pF
   At C1 = 112 pF and C2 = 56 pF (diode of 100 units) the noise fell only to
   87 uV, because the flicker noise of the legs, referred to the input, does
   not fall with the capacitors. The mirror unit was enlarged from W 2 um,
   L 11 um to W 3 um, L 16.5 um (22 to 50 um2), which gave 78 to 79 uV at
   the three corners.

Supply current of 35 uA in the idd bench
   The operating point left the comparator's NAND output latch at its
   metastable middle, where it conducts, and the transient kept it there
   because nothing in the simulation breaks the symmetry. The bench now
   precharges C_rep and strobes once before the current is taken, as the
   last trial does in operation. The same bench read 2.5 uA at ss_cold and
   19.8 uA at ff_hot with a strobe but equal comparator inputs.

Calibration cells
-----------------

StrongARM offset of 0.96 mV sigma
   With a 20/4 pair and 4/1, 2/1 latch devices the latch added about as
   much offset as the pair. A 40/4 pair (160 um2) with 8/2 and 4/2 latch
   devices gives 0.70 mV (``make comparator``).

Ladder tap ratio off by 0.29 percent at ss_cold
   The enable transmission gate at vrefp had only about 0.2 V of overdrive
   at 1.62 V. A single nfet switch at the vrefn end, with 1.2 V of drive,
   gives 0.008 percent.

Ladder leakage of 54 nA at ff_hot
   The inverter that made the complement of en leaked. It went with the
   transmission gate, and the ladder now draws nothing from vdd.

StrongARM idle current of 59 nA at ff_hot
   Subthreshold leakage of the L = 0.15 um logic after the latch. All of
   that logic now has L = 0.5 um (0.1 nA).

integrator_cap without its units parameter
   xschem wrote no default on the .subckt line, so ngspice stopped on the
   units instance parameter. The symbol's format now carries a default.

Unit capacitor of 249.5 fF
   The kit shrinks each MIM edge by 0.025 um. The unit side is 11.03 um,
   which gives 249.99 fF at tt.

Trimmed cutoff one step high
   Every calibrated cutoff of the first circuit landed 1 to 3.7 percent
   high. Fixed-code runs of the replica alone, checked against the decision
   margins of the co-simulation, put its threshold 3.4 percent above the
   150 Hz point on average. C_rep of 165 units was 1.3 percent above its
   hand value, the chop reverses the replica's own Miller capacitors, so
   the 0.74 pF counted for them carries nothing, and the transconductor's
   mirror pole (about 8 us) both loses replica charge at the chop and
   raises the filter's Q. C_rep went to 162 units on the schematic.

C_rep first moved the wrong way on the extracted core
   The extracted core trimmed to 146.0 Hz at ss_cold with 162 units. C_rep
   was cut to 158 units, which lowered the threshold Gm and gave 140.4 to
   144.0 Hz at the corners and crossings, because a larger C1 and C2 need
   a larger Gm and so a larger C_rep. 167 units gives a mean of 150.67 Hz.

Search logic
------------

Calibration done one cycle late (241 cycles)
   The settle window counted 40 full cycles after the first clock edge, so
   every later phase was one cycle late and done rose at edge 241. The edge
   that first sees en high is now cycle 1.

Unsafe release of en
   Every register left reset at the same edge, so an en edge near the clock
   could start some registers and not others, and the search stalled. A
   single flop now takes en's release first, and the rest of the state waits
   one edge for it.

Search never reset in co-simulation
   Verilator sees no falling edge of en when en starts low at time zero, so
   the search reset only on a clock edge while en was low. The calibrate
   bench had one such edge. Enable now rises 3.5 clock periods after start.

Layout of the core
------------------

Extracted Gm 2.2 percent under the schematic
   The first drawn transconductor folded the 5.16 mm degeneration resistor
   into 200 segments of 25.8 um, while the schematic had 8 segments of
   645 um. Each res_high_po segment carries a contact head of about 0.7 kohm
   and 0.25 um of extra body length in the kit's model, so the drawn
   resistor was about 4 percent higher and Gm at code 13 read 71.9 nS
   against 73.5 nS (alpha bench at tt, extracted and schematic). The
   schematic now carries the drawn segmentation, 200 segments of 24.8 um,
   which keeps 4.65 Mohm with the heads, and the layout script takes the
   count and length from it.

Extra capacitance across the integrating capacitors
   With the kit generator's full top-plate contact, Magic counted the met4
   over each MIM unit as met3 to met4 overlap, about 14 fF a unit between a
   and b, although the capacitor's top plate lies between the two. The
   contact is now a centred column over 20 percent of the plate, which
   leaves about 5.7 fF a unit (2.5 pF on C1, 1.2 pF on C2). The extraction
   still reads C1 and C2 about 2.3 percent high, and the trim is centred on
   the extracted figures.

Drawn cells around the core
---------------------------

Merged fingers read Gm up to 1.1 percent low
   The extracted netlists had each group of parallel fingers written back as
   one device of summed width. The kit's models take their bin and their
   narrow-width terms from the width of one finger, so a 93 um device stood
   for 31 fingers of 3 um with 20 percent more current, and the mirror ratios
   moved. The transconductor's Gm read 0.39 percent (code 0) to 1.09 percent
   (code 31) below Magic's own extraction at tt (alpha bench). The merged
   device now keeps its finger count as nf, and the difference fell to
   0.005 percent at tt. At ss_cold and ff_hot 0.5 percent stays, because the
   kit scales its corner threshold shift by the whole device's width, which
   only a multiplier could keep (``make merge-check``). Every extracted run
   before this change carried the error; the trim hid most of it, because
   the replica is the same cell.

Series merge refused by signoff
   The degeneration resistor's 200 segments were merged into 20, each made
   longer by the dropped contact heads so its resistance stays (Gm within
   0.01 percent of Magic's extraction). signoff compares the summed length of
   series resistors with the schematic's within 1 percent and refuses the
   merged netlist, whose heads add 3.5 percent. A timed calibrate run showed
   the merge saves only 1.6 percent of its time, so the signed-off netlists
   keep every segment and ``make merge-check`` keeps the comparison.

Calibrate time set by the step limit, not by the resistor segments
   The calibrate transient ran with a 0.2 us step limit, which gave 48,000
   time points in 7.5 ms. A 1 us limit gives 19,000 and halves the run at
   ss_cold, and every decision margin moves by less than 2 uV.

Minimum-area metal on small devices
   The kit's single-finger nfet leaves a 0.29 x 0.23 um metal1 gate pad,
   under the met1.6 minimum area, and a 0.5 um metal3 pad broke met3.6. The
   pad is drawn 0.35 um tall and the metal3 pad 1.0 um long.

Latch-up spacing in the CMFB and the StrongARM
   Magic's LU.3 rule (p diffusion more than 15 um from an n-tap) failed on
   the lowest tail row of the CMFB and between the StrongARM's two input
   rows. The CMFB's lower n-tap now runs its full width, and a tap row sits
   between the comparator's input rows.

Device generator offsets
   The kit's device generator centres its bounding box, so a device whose
   gate contact is on one side sits off the cell origin (0.155 um for a
   0.5/0.5 nfet), and the two devices of switch_tg overlapped. The script
   reads each device's position in the generated cell before placing it.
   Via centres on a 2.5 nm point rounded to a 0.08 um metal2 enclosure
   (m2.5), so every via centre is snapped to the 5 nm grid.

Magic exits 0 after a Tcl error
   A layout script stopped by an error left no GDS and make went on. Every
   layout rule now checks that each GDS of its family was written.

Comparator offset of 1.18 mV sigma once drawn
   The extracted StrongARM read 1.18 mV sigma at tt over 30 samples
   (lpf_core configuration) against 0.71 mV on the schematic and the 1 mV
   budget, with p, q, x and y balanced within 0.2 percent. Removing the
   extracted capacitors of p and q alone (26 fF a side) lowered an earlier
   draw from 0.96 to 0.85 mV, so the wiring raises the latch's share of the
   offset. A common-mode track between the pair nets had already cut their
   coupling from 3.6 to 0.5 fF. Two larger input pairs were tried with the
   same 30 seeds: W 80 um, L 4 um gave 0.73 mV, and W 40 um, L 8 um gave
   0.61 mV, because its higher gm/I lifts the gain ahead of the latch. The
   pair is now 40 by 8 um.

EEG mode
--------

EEG precharge from the ladder's taps too slow
   In EEG mode C_rep is precharged to -Vs from the ladder's taps. With the
   first ladder's 1.337 Mohm units each tap is 1.0 Mohm, and against C_rep
   (41.4 pF extracted) the differential time constant is 55 us, so the two
   precharge cycles (61 us) would leave about a third of the previous
   trial's end voltage on C_rep, and the replica's 7.4 nA through the taps
   would move Vs by 1 percent. The units are now 83.6 kohm (four segments of
   res_high_po_1p41, 89.7 um, each unit near the old area for matching), so
   C_rep settles with a time constant of about 4.5 us. The ladder draws
   1.2 uA, only while rep_en is high, and its enable switch went from 4 to
   16 um to keep its share of the string.

Second series switch in the ECG precharge path
   The precharge switch now feeds a node that goes to vrefn and vrefp, or to
   the taps, through switches on the mode. The replica's current through the
   extra switch moved every ECG decision margin by +0.38 mV (0.1 percent of
   Vref) and left the ECG code and cutoff unchanged at tt.

Transconductor array did not divide into rows
   The second diode makes 262 units a side, and no row count divides them.
   The script now picks the fewest spare units and then the tallest
   columns: 33 rows of 8 columns with 2 spare units a side, drawn as
   dummies on the guard ring. Each column holds a diode part on top and one
   group of legs below, and the two diodes take alternate pairs of columns
   (A B B A A B B A), so their units sit at the same heights.

DRC of the redrawn transconductor
   The tap rows' contacts sat too near the guard ring's own (licon.2 on the
   fourth and fifth tap rows), and channel tracks with two stubs at one x
   fell short of met3's minimum area. The tap contacts are pulled in from
   the ring's, and such tracks are lengthened.

Model bench refused schematic netlists
   A schematic netlist repeats each leaf under every parent that holds it,
   and the model's netlist reader failed on the second definition of the
   transconductor. ngspice keeps the first definition, so the reader now
   drops an equal repeat and still fails on one that differs.

gmin notes inside printed figures
   With KLU the EEG sweep of the model bench needed gmin stepping, and
   ngspice's note about it (on stderr) landed in the middle of a printed
   figure on stdout, so the figure could not be read. The command benches
   now keep the two streams in separate files.

Search bench on the model's old ports
   The search bench's behavioural replica used the model transconductor's
   ports from before the model took the mode. Its replica now takes the
   mode on the model's eeg pin, with a Gm list for each mode.

CI at 36.7 minutes with the EEG twins
   The first clean-clone CI run with the EEG rows and both new faults
   (commit 9efa999) passed both configurations but took 36.7 minutes, over
   the 30-minute aim: signoff/larkgm.toml spent 22.6 minutes on its rows and
   12.2 on its five faults, which start only after the rows. The two alpha
   faults took 7 to 8 minutes each, most of it in the alpha bench's
   121-point input sweep, and the EEG fault 10.5 minutes in the EEG model
   bench, whose transconductor sweep holds the same kind of input sweep.
   The EEG calibrate runs started only when the ECG ones ended. The alpha
   bench and the model's alpha sweep now solve only the points that their
   figures use (a coarse sweep and a fine one, 160 s down to 50 s at tt,
   alpha within 0.0003 points). The next run (commit b53e6cf) took 33.4
   minutes, still over the aim: the rows took 20.6 minutes and the faults
   11.1, now set by the EEG fault's model bench, which the faults check
   ran two corners at a time. signoff starts the benches in the order of
   the rows, locked rows first, so listing the benches longest first did
   not bring the EEG calibrate runs forward.

Model sweep at one gmin stepping a point
   The model's transconductor sweep still took 140 s a corner after the
   alpha cut, and it ran in both model benches, in THD and in the EEG
   fault. ngspice's statistics showed about 890 Newton iterations for each
   DC point: the circuit (cell, CMFB and bias with the outputs held by a
   0 V source) does not converge from a neighbouring solution even 0.5 mV
   away, with either solver, more iterations or a shunt on every node, so
   every point falls back to gmin stepping. Gm and gout now come from two
   AC runs a code at 1 Hz, which agree with the DC differences within 0.04
   percent and need 64 operating points in place of 288 DC points. CI
   (commit e8558fc) took 23.7 minutes.

Hard macro
----------

Kit buffers left without supplies in the routed logic
   The flow skips cells marked dont_touch when it connects supplies, so the
   19 kit buffers and drivers in cal_logic had open power pins.
   flow/pdn.tcl lifts the mark while it connects them.

Hold repair stopped on the input buffers
   Hold repair stops (RSZ-3009) when an input's only load is a protected
   cell. flow/post_cts.tcl lifts the protection from the four input buffers
   for that step, and the repair puts delay cells ahead of en and eeg with
   both buffers kept, which the port test checks.

Logic pins missing from LVS
   The flow writes its pins only as pin shapes, which signoff's flattened
   layout does not keep, and the routed wires stop 0.1 um short of the south
   pins. flow/pin_metal.py draws every pin shape as metal and fails if a
   label is left on no metal.

Parallel make broke the flow
   Under make -j the outer make's flags reached the flow's own make, whose
   steps then raced. flow/run.py clears them before it calls the flow.

pbias split from cmfb1
   The first LVS of the macro found 1060 nets against 1059, with cmfb1's
   pbias gates apart. The route from the channel under the core down to
   cmfb1 began with a vertical leg and no via from the channel's met3.
   layout/larkgm.tcl now places that via.

Aspect ratio goal not measurable
   A [[goal]] on larkgm.width_um / larkgm.height_um stopped the macro's
   sign-off with an error, because signoff gives an analog cell's area but
   not its sides. The area stays a goal, and tests/test_macro_outline.py
   holds the LEF abstract's outline to 1.2 mm2 and 2:1.

Macro bench never reaches done
   Two flat transients of the macro at tt, at ngspice's default trtol of 7,
   never raised done (datasheet, Hard macro). In the flat extraction's run
   the logic's outputs jumped by up to 1.4 V at a clock edge in the settle
   window. The cause is not established, and there is no fix yet: the bench
   now sets trtol to 1, but no whole run has been made with it, so that
   setting has not been shown to reach done. The two runs took 23 and 35
   minutes on one core, longer than CI can hold.

Model
-----

Model cutoff 0.5 to 2.0 percent below the transistors
   The first model carried Gm and gout for every code and the node
   capacitances read from the extracted netlist, and still read low by an
   error that grew with the cutoff: -0.5 to -1.2 percent at ss_cold and
   -1.0 to -2.0 percent at ff_hot at codes 0, 13 and 31. The transconductor's
   mirror pole lags Gm by 0.8 degrees at 250 Hz, which raises the filter's
   Q and its -3 dB point. The model bench now measures the pole from the
   phase of Gm at 1 kHz, and the model passes its input through it. The
   disagreement fell to 0.03 percent or less (model bench at the three
   corners, core extracted).

Common-mode hold loaded the differential mode
   The model's stand-in for the CMFB first tied each output to vcm through
   1 uS, which is 13 times Gm, so the model's cutoff sat near 1.2 kHz at
   every code. The hold now acts on the output common mode alone.

Measurement scripts
-------------------

Noise contributors not read
   ngspice joins a MOSFET's name to onoise_total with a dot and a
   resistor's with an underscore, and the script knew only the underscore.
   Both are read now, with a test for each form.
