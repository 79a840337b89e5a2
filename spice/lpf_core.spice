* lpf_core
* The drawn core: four transconductors and the two integrating capacitors.
* C1 is 110.5 pF drawn (112 pF with the Miller capacitors of gm1 and gm2) and
* C2 53.5 pF drawn (56 pF with the Miller capacitors and the 2 pF ADC load per
* side), sized for noise. Each node's source gates (cmc1, cmc2) are ports, so
* its CMFB sits one level up.

.subckt lpf_core inp inn outp outn n1p n1n cmc1 cmc2 pbias eeg code0 code1 code2 code3 code4 vdd vss

* NODE 1
* gm1 from the input, gm2 from the output with its sign reversed
xgm1 inp inn n1p n1n cmc1 pbias vdd eeg code0 code1 code2 code3 code4 vdd vss transconductor
xgm2 outn outp n1p n1n cmc1 pbias vdd eeg code0 code1 code2 code3 code4 vdd vss transconductor
xc1 n1p n1n vss integrator_c1

* OUTPUT NODE
* gm3 from node 1, gm4 from its own outputs as a damping load
xgm3 n1p n1n outp outn cmc2 pbias vdd eeg code0 code1 code2 code3 code4 vdd vss transconductor
xgm4 outn outp outp outn cmc2 pbias vdd eeg code0 code1 code2 code3 code4 vdd vss transconductor
xc2 outp outn vss integrator_c2

.ends
