* column, extracted by Magic
.subckt column RBL RBLB VDD VSS
X0 RBLB xcell9_q xcell9_net1 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=1
Cw1 D_B RBL 1e-15
Cw2 rbl RBLB 2.5e-15
Cw3 RBLB VSS 4e-15
C4 RBL VSS 10f
.ends
.subckt other RBL VSS
C1 RBL VSS 100f
.ends
