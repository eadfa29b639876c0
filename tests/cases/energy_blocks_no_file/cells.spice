* Cells of a test input, typed out by tests/cases/mkenergy.tcl
.subckt precharge PCH_B RBL VDD
XMP0 RBL PCH_B VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84
XMEQ RBL PCH_B RBLB VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
.ends
.subckt sense_amp PCH_B TAIL RBL DB VDD VSS
XMP0 DB RBL VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1.0
XMN0 DB RBL TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1.0
XMC0 DB VSS RBL VDD sky130_fd_pr__pfet_01v8 L=0.15
+ W=1.0
.ends
.subckt and3 A B C Y VDD VSS
XMPA VDD A Y VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5
.ends
.subckt dout_latch EN DB Q VDD VSS
XMNQ VDD DB Q VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
.ends
.subckt column PCH_B SE Q RBL VDD VSS
Xprecharge PCH_B RBL VDD precharge
Xsense PCH_B TAIL RBL DB VDD VSS sense_amp
Xand SE DB DB TAIL VDD VSS and3
Xout SE DB Q VDD VSS dout_latch
.ends
.subckt column_ref PCH_B SE Q RBL VDD VSS
Xprecharge PCH_B RBL VDD precharge
Xsense PCH_B TAIL RBL DB VDD VSS sense_amp
Xand SE VDD VDD TAIL VDD VSS and3
Xout SE DB Q VDD VSS dout_latch
.ends
