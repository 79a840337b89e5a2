* lpf_core cut down to its capacitors, for the node-capacitance reader
.subckt lpf_core inp inn outp outn n1p n1n cmc1 cmc2 pbias code0 code1 code2 code3 code4 vdd vss
X1 n1p n1n sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X2 n1n n1p sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X3 outp outn sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X4 n1p cmc1 sky130_fd_pr__cap_mim_m3_1 l=27 w=27
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
Cw0 n1p n1n 1.0e-13
Cw1 n1p vss 2.0e-13
Cw2 n1n vss 3.0e-13
Cw3 outp vss 4p
Cw4 outn cmc2 5p
xhalf outn outp vss half
.ends

.subckt half a b vss
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=3 m=3
.ends
