# larkgm

larkgm is a second-order, fully differential gm-C anti-aliasing low-pass for
the ECG channel of a wearable patch chip on SKY130. It sits between the ECG
amplifier (0.6 V common mode) and the channel ADC, runs from 1.62 to 1.98 V
over 0 to 70 C, and trims its own 150 Hz cutoff at start-up with a replica
transconductor, a StrongARM comparator and a 5-bit successive-approximation
search. A high eeg input selects a second cutoff of 75 Hz for EEG channels,
trimmed by the same loop. Every analog block is transistors on the SKY130 PDK, drawn in Magic
and simulated from its extraction, and the search logic runs in
co-simulation between standard cells at transistor level. larkgm is also
drawn whole as one hard macro of 1300 by 900 um with its routed search
logic, a LEF abstract and a behavioural SystemVerilog view.

## Block diagram

```
               +---------------------- filter ----------------------------+
               |  +------------------- lpf_core -----------------------+  |
  inp, inn --->|  | gm1 --> C1 (node 1) --> gm3 --> C2 (output) --+   |   |---> outp, outn
               |  |  ^                                  gm4 <----+   |   |     (to the ADC)
               |  |  +-------------- gm2 <--------------------------+  |   |
               |  +---------^ cmc1 ----------------^ cmc2 ------------+   |
               |          cmfb1 (node 1)         cmfb2 (output node)      |
               +-------------------------------^--------------------------+
                                               | code[4:0]
  vrefp, vrefn --> ref_ladder --> chop --> replica gm --> chop --> C_rep --> strongarm
                                                                                |
  clk, en, eeg -----------------> cal_search (SystemVerilog) <------------------+
                                       |
                                       +--> code[4:0], done; mode to the filter, the replica and the precharge

  ibias --> bias --> pbias to every transconductor and CMFB; vcm --> every CMFB
```

Each transconductor is a pfet_01v8_lvt pair with a res_high_po resistor
between its split tail sources and NMOS mirror loads whose binary-weighted
legs divide the output current, so the 5-bit code steps Gm from 0.71 to 1.40
times its value at code 13. In EEG mode a second diode, equal to the first,
joins each side's diode, so every leg carries half its current and Gm halves
at every code. Each output pair has its own
differential-difference CMFB, one level above lpf_core. Every cell in the
diagram except cal_search is drawn.

## Results

Every transistor figure below is simulated with every analog cell extracted
from its layout (Magic, capacitance only, parallel fingers merged with their
finger count kept), and only the search logic and the kit's buffers around it
are not drawn here. The figures come from the clean-clone CI run of commit
f267d75 (`.ci/run` with an empty HOME, which ran `signoff run
signoff/larkgm.toml -j 6` beside `signoff run signoff/lpf_core.toml -j 2` and
then `signoff run signoff/macro.toml -j 2`) on the configurations: signoff/larkgm.toml (the specification's rows,
and the EEG twins of the project's own) and signoff/lpf_core.toml (DRC, LVS
and the rows of the drawn cells). The model rows use the Verilog-A model,
whose parameters each bench measures on the transistors at its own corner.
Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high) and
ff_hot (ff, 1.98 V, 70 C, res and cap low). Where a row has two values, the
first is ECG mode and the second EEG mode.

| Figure | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| Cutoff after calibration, ECG (Hz) | 141 to 159 at tt, 132 to 168 at every corner | 150.0 | 147.7 | 152.7 | all analog extracted |
| Cutoff after calibration, EEG (Hz) | 70.5 to 79.5 at tt, 66 to 84 at every corner | 75.27 | 74.14 | 76.63 | all analog extracted |
| Trimmed code, ECG and EEG (distance to the nearer end) | | 14, 14 (14) | 23, 23 (8) | 6, 6 (6) | all analog extracted |
| Calibration time (ms) | 10 or less | 7.31, 7.31 | 7.31, 7.31 | 7.31, 7.31 | all analog extracted |
| Transconductor alpha at 300 mV (%) | 1.5 or less | 0.46, 0.45 | 0.34, 0.34 | 0.64, 0.64 | all analog extracted |
| Output noise, 0.5 Hz to 1 kHz (uV rms) | 90 or less (stretch 50) | 76.6, 72.2 | 77.3, 71.8 | 75.7, 72.5 | all analog extracted, .noise |
| Output offset sigma, 30 samples (mV) | 8 or less at tt | 3.70, 3.99 | | | all analog extracted |
| Supply current, replica off (uA) | 2.4 or less at tt | 2.04, 1.67 | 2.01, 1.65 | 2.06, 1.69 | all analog extracted |
| CMFB phase margin, worst of three loops (deg) | 45 or more | 70.3, 62.5 | 74.3, 67.7 | 66.2, 57.2 | all analog extracted |
| Output common-mode settling after power-up (ms) | 2 or less | 0.91 | 1.21 | 0.73 | all analog extracted |
| Comparator offset sigma, 30 samples (mV) | 1.0 or less at tt | 0.61 | | | all analog extracted |
| DRC errors of the ten drawn cells (KLayout deck, Magic full rules) | 0 | 0 | | | layout |
| LVS of the ten drawn cells | match | match | | | layout |
| Macro outline (um, mm2, aspect ratio) | 1.2 mm2 or less, 2:1 or less | 1300 by 900, 1.17, 1.44 | | | layout |
| Macro DRC errors; LVS with the routed logic; LEF check | 0; match; pass | 0; 3697 devices match; pass | | | layout |
| Macro cutoff after calibration (Hz); clock spur (uV) | 141 to 159; 10 or less | open: two flat transients did not reach done | | | flat extraction |
| Model cutoff against transistors, codes 0, 13, 31 (%) | 3 or less | 0.047, 0.047 | 0.039, 0.039 | 0.058, 0.056 | model and all analog extracted |
| THD, 600 mVpp differential at 40 Hz, ECG (dB) | -46 or less (stretch) | -56.9 | -59.4 | -53.8 | model |
| Search bench failures, of cases | 0, of 32 or more | 0 of 199 | | | Verilator co-simulation around the model |
| Reset test unknown output bits, of bits checked | 0, of 9 or more | 0 of 11 | | | Icarus, RTL |
| Routing violations; setup and hold slack, slow and fast (ns) | 0; 0 or more, 5 % derate | 0; 24412, 0.473, 24413, 0.122 | | | OpenROAD, sky130hd |

| Configuration | Verdict |
|---|---|
| signoff/larkgm.toml | SIGNOFF PASS |
| signoff/lpf_core.toml | SIGNOFF PASS |
| signoff/macro.toml | SIGNOFF OPEN: DRC, LVS, pex, LEF, area goal and fault pass; the macro bench's two rows are open |

A change of eeg while en is high restarts calibration, and in `make
mode-change` at tt the second done came 7.37 ms after the change, with the
EEG code 14 and 75.25 Hz. Over the four crossings of the supply,
temperature and passive ranges the trimmed cutoff is 149.8 to 152.4 Hz, and
the mean error of the three corners and four crossings is +0.45 percent
(`make crossings`), and EEG noise is at most 76.0 uV there. Over 30 mismatch
samples at tt every sample trims to code 14, at 150.03 Hz on average with a
sigma of 0.40 Hz (`make mismatch`). With the code held after calibration,
the cutoff moves by at most 6.3 percent from 150 Hz over 0 to 70 C, and by
0.1 percent over the supply range (`make drift`). The comparator offset is
0.54 to 0.77 mV sigma over the corners (`make comparator`, on the same
comparator drawn before the EEG mode). Merging the degeneration resistor's
segments keeps Gm within 0.03 percent (`make merge-check`), but signoff
refuses that netlist, so the signed-off netlists keep every segment. Apart
from `make comparator` and the earlier mismatch run at ss_cold named in the
datasheet, these runs were made with every analog cell extracted on the
core in one row, before it was folded for the macro; the folded core trims
to the same codes in CI.

The datasheet (doc/datasheet.rst) has the rest. Rows that are not met or not
built yet are listed in signoff/pending, which CI prints.

## Getting started

On a machine with the tools below, two commands do all the set-up:

```
make calibrate    # main job: builds the netlists, the co-simulation library, the model, the layout and its extraction, then calibrates larkgm at tt
make test         # measurement-script, model, netlist-merge, flow-report and search-logic tests
```

`.ci/run` installs what it needs, builds everything from source, runs
`make test`, then `signoff run` on each configuration in signoff/ and prints
signoff/pending. On a clean clone with an empty HOME it took 21.2 minutes
on 8 cores (commit f267d75), with signoff/larkgm.toml and
signoff/lpf_core.toml at SIGNOFF PASS and signoff/macro.toml at SIGNOFF OPEN
(its two bench rows in signoff/pending, because the macro bench took 23 and
35 minutes in two runs and did not reach done in either). The datasheet (Simulation time and
Hard macro) says where the time goes.

The project needs these tools on PATH: `signoff` (the project's sign-off
tool, which runs the benches at the corners, checks DRC and LVS of the
drawn cells and judges every row of the specification), ngspice 45 with
XSPICE and d_cosim, OpenVAF, Verilator, Icarus Verilog, Yosys, OpenROAD
with the stock OpenROAD flow scripts under `$FLOW_HOME`, xschem, Magic,
Netgen, KLayout and Python 3.11 with numpy, with the sky130A PDK under
`$PDK_ROOT`. The layout
picture needs KLayout's Python module (`$PYTHON_EXE`). Only a SIGNOFF PASS
verdict is signed off. While rows stand in signoff/pending the verdict is
SIGNOFF OPEN.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: transconductor, cmfb, bias, integrator_c1, integrator_c2, integrator_crep, strongarm, switch_tg, ref_ladder (schematics generated by the gen_*.py scripts beside them) |
| spice/ | lpf_core, filter, calibrator, cal_logic and the larkgm top, written by hand above the leaves |
| layout/ | one Magic script a family of cells (lpf_core.tcl: transconductor, C1, C2, C_rep and lpf_core; cmfb_bias.tcl; strongarm.tcl: strongarm and switch_tg; ref_ladder.tcl; calibrator.tcl; larkgm.tcl: the hard macro and its LEF), the shapes and the netlist reader they share, the merging script for the extractions, the LEF pin reader, the layout renderer |
| views/ | the behavioural SystemVerilog view of the macro and its testbench (`make view`) |
| rtl/ | cal_search, its d_cosim wrapper, and cal_logic (cal_search with the kit's input buffers and switch drivers, the routed block) |
| model/ | the Verilog-A transconductor (typed out by its generator), the model filter, the parameter runs and the ECG and EEG record generators |
| flow/ | the OpenROAD flow for cal_logic on sky130hd, and the scripts that give the macro its routed GDS and its netlist as SPICE (`make logic`) |
| benches/ | ngspice decks (the EEG twins include the same bodies from benches/include/), the command benches (calibrate, drift, model, thd, search, reset, macro) and the configurations of the crossings, drift, mode change, capacitors, merge check, comparator, macro bench and long model records |
| measure/ | measurement scripts used by the benches |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | pytest tests, test inputs (tests/cases/) and planted faults (tests/faults/) |
| doc/ | datasheet, design review, failure notes, plots |

The Makefile is the map of every target (`make help`).
