* four fingers of one leg, one drawn the other way round, and a lone device
.subckt leg d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=16.5
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.87 ps=6.58 w=3 l=16.5
X2 d g s b sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87
+ ps=6.58 w=3 l=16.5
X3 d g s b sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=16.5
X4 d d s b sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=16.5
X5 d g s b sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=8
C0 d b 1.5f
.ends
