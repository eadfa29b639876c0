* Column of 16 nine-transistor cells with its periphery. The cells sit on
* their own rail VDDA, so that the array's current can be told apart

.subckt column WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15 RD0 RD1 RD2
+ RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 PCH_B WD SE D D_B Q WBL WBLB RBL RBLB
+ VDD VDDA VSS
Xcell0 WR0 RD0 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell1 WR1 RD1 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell2 WR2 RD2 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell3 WR3 RD3 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell4 WR4 RD4 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell5 WR5 RD5 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell6 WR6 RD6 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell7 WR7 RD7 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell8 WR8 RD8 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell9 WR9 RD9 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell10 WR10 RD10 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell11 WR11 RD11 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell12 WR12 RD12 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell13 WR13 RD13 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell14 WR14 RD14 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell15 WR15 RD15 WBL WBLB RBL RBLB VDDA VSS bitcell
Xprecharge PCH_B WBL WBLB RBL RBLB VDD precharge
Xwrite WD D D_B WBL WBLB VSS write_driver
Xsense PCH_B TAIL RBL RBLB DB DBB VDD VSS sense_amp
Xand SE DB DBB TAIL VDD VSS and3
Xout SE DB DBB Q VDD VSS dout_latch
.ends

* Reference form: the AND's data inputs tied to VDD, so the tail follows SE
* for its whole width
.subckt column_ref WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15 RD0 RD1 RD2
+ RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 PCH_B WD SE D D_B Q WBL WBLB RBL RBLB
+ VDD VDDA VSS
Xcell0 WR0 RD0 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell1 WR1 RD1 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell2 WR2 RD2 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell3 WR3 RD3 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell4 WR4 RD4 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell5 WR5 RD5 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell6 WR6 RD6 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell7 WR7 RD7 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell8 WR8 RD8 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell9 WR9 RD9 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell10 WR10 RD10 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell11 WR11 RD11 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell12 WR12 RD12 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell13 WR13 RD13 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell14 WR14 RD14 WBL WBLB RBL RBLB VDDA VSS bitcell
Xcell15 WR15 RD15 WBL WBLB RBL RBLB VDDA VSS bitcell
Xprecharge PCH_B WBL WBLB RBL RBLB VDD precharge
Xwrite WD D D_B WBL WBLB VSS write_driver
Xsense PCH_B TAIL RBL RBLB DB DBB VDD VSS sense_amp
Xand SE VDD VDD TAIL VDD VSS and3
Xout SE DB DBB Q VDD VSS dout_latch
.ends
