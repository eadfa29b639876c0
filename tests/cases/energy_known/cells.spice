* Cells of a test input, typed out by tests/cases/mkenergy.tcl
.subckt column RBL RBLB SE Q VDD VSS
X0 xsense_db xsense_dbb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
.ends column
.subckt column_ref RBL RBLB SE Q VDD VSS
X0 xsense_db xsense_dbb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
.ends column_ref
