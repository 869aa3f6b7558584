* Two fingers whose perimeters Magic writes with a scale suffix, 1.25k and 1250
.subckt cell d g s b
X0 d g s b sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=1.5 ps=1.25k w=5 l=0.5
X1 s g d b sky130_fd_pr__pfet_01v8 ad=1.5 pd=1250 as=0.5 ps=3 w=5 l=0.5
.ends cell
