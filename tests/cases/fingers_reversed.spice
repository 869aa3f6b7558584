* The same fingers, the exchanged one first
.subckt cell d g s b
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.5 ps=3 w=2 l=0.5
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=2 l=0.5
X2 d g s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=2 l=0.5
X3 d s g b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
C0 d s 1e-15
.ends cell
