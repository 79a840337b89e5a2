* lpf_model
* The filter of four transconductor models. The deck defines the model card
* transconductor_card and passes each node's capacitances as read from the
* netlist of lpf_core that is simulated: the floating part between the two
* sides, and each side to ground (bottom plates, Miller capacitors, wiring).

.subckt lpf_model inp inn outp outn vcm eeg code0 code1 code2 code3 code4
+ c1=112p c1p=0 c1n=0 c2=56p c2p=0 c2n=0

* NODE 1
ngm1 inp inn n1p n1n vcm eeg code0 code1 code2 code3 code4 transconductor_card
ngm2 outn outp n1p n1n vcm eeg code0 code1 code2 code3 code4 transconductor_card
c1 n1p n1n {c1}
c1p n1p 0 {c1p}
c1n n1n 0 {c1n}

* OUTPUT NODE
ngm3 n1p n1n outp outn vcm eeg code0 code1 code2 code3 code4 transconductor_card
ngm4 outn outp outp outn vcm eeg code0 code1 code2 code3 code4 transconductor_card
c2 outp outn {c2}
c2p outp 0 {c2p}
c2n outn 0 {c2n}
.ends
