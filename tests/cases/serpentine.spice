* a serpentine of five segments from a to b, a shorted dummy on its second
* joint, a chain of two from b to c that a MOS drain taps in the middle, and
* wiring capacitors on the joints
.subckt serpentine a b c vss
X1 a n1 vss sky130_fd_pr__res_high_po_0p35 l=10
X2 n2 n1 vss sky130_fd_pr__res_high_po_0p35 l=10
X3 n2 n3 vss sky130_fd_pr__res_high_po_0p35 l=10
X4 n3 n4 vss sky130_fd_pr__res_high_po_0p35 l=10
X5 n4 b vss sky130_fd_pr__res_high_po_0p35 l=10
X6 n2 n2 vss sky130_fd_pr__res_high_po_0p35 l=10
X7 b t vss sky130_fd_pr__res_high_po_0p35 l=20
X8 t c vss sky130_fd_pr__res_high_po_0p35 l=20
X9 t c vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C1 n1 vss 1f
C2 n3 vss 2f
C3 n1 n4 3f
C4 n1 a 4f
C5 t vss 5f
.ends
