* A finger with an unreadable width
.subckt cell d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=2u? l=0.5
.ends cell
