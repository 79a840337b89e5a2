* filter
* lpf_core comes from the netlist that is simulated (schematic or extracted),
* so this file does not include it.

.subckt filter inp inn outp outn vcm pbias eeg code0 code1 code2 code3 code4 vdd vss
xcore inp inn outp outn n1p n1n cmc1 cmc2 pbias eeg code0 code1 code2 code3 code4 vdd vss lpf_core

* COMMON-MODE FEEDBACK
xcmfb1 n1p n1n vcm cmc1 pbias vdd vdd vss cmfb
xcmfb2 outp outn vcm cmc2 pbias vdd vdd vss cmfb
.ends
