* four units in a row, A B B A, in the form of a hierarchical magic extraction
.subckt unit d g s b
X0 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
.ends

.subckt pair da db g s
Xa1 da g s s unit
Xb1 db g s s unit
Xb2 db g s s unit
Xa2 da g s s unit
.ends
