* Whole macro between its bench drivers and loads
.include netlist/wires.spice
.include netlist/column.spice
.include netlist/sram9t_16x16.spice
.include benches/macro_start.spice

* SUPPLIES, the array's apart
VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}

* INPUT DRIVERS
Xbuf_CLK CLK_SRC 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_2
Xbuf_A0 A0_SRC 0 0 VDD VDD A0 sky130_fd_sc_hd__buf_2
Xbuf_A1 A1_SRC 0 0 VDD VDD A1 sky130_fd_sc_hd__buf_2
Xbuf_A2 A2_SRC 0 0 VDD VDD A2 sky130_fd_sc_hd__buf_2
Xbuf_A3 A3_SRC 0 0 VDD VDD A3 sky130_fd_sc_hd__buf_2
Xbuf_RE RE_SRC 0 0 VDD VDD RE sky130_fd_sc_hd__buf_2
Xbuf_WE WE_SRC 0 0 VDD VDD WE sky130_fd_sc_hd__buf_2
Xbuf_D0 D0_SRC 0 0 VDD VDD D0 sky130_fd_sc_hd__buf_2
Xbuf_D1 D1_SRC 0 0 VDD VDD D1 sky130_fd_sc_hd__buf_2
Xbuf_D2 D2_SRC 0 0 VDD VDD D2 sky130_fd_sc_hd__buf_2
Xbuf_D3 D3_SRC 0 0 VDD VDD D3 sky130_fd_sc_hd__buf_2
Xbuf_D4 D4_SRC 0 0 VDD VDD D4 sky130_fd_sc_hd__buf_2
Xbuf_D5 D5_SRC 0 0 VDD VDD D5 sky130_fd_sc_hd__buf_2
Xbuf_D6 D6_SRC 0 0 VDD VDD D6 sky130_fd_sc_hd__buf_2
Xbuf_D7 D7_SRC 0 0 VDD VDD D7 sky130_fd_sc_hd__buf_2
Xbuf_D8 D8_SRC 0 0 VDD VDD D8 sky130_fd_sc_hd__buf_2
Xbuf_D9 D9_SRC 0 0 VDD VDD D9 sky130_fd_sc_hd__buf_2
Xbuf_D10 D10_SRC 0 0 VDD VDD D10 sky130_fd_sc_hd__buf_2
Xbuf_D11 D11_SRC 0 0 VDD VDD D11 sky130_fd_sc_hd__buf_2
Xbuf_D12 D12_SRC 0 0 VDD VDD D12 sky130_fd_sc_hd__buf_2
Xbuf_D13 D13_SRC 0 0 VDD VDD D13 sky130_fd_sc_hd__buf_2
Xbuf_D14 D14_SRC 0 0 VDD VDD D14 sky130_fd_sc_hd__buf_2
Xbuf_D15 D15_SRC 0 0 VDD VDD D15 sky130_fd_sc_hd__buf_2

* MACRO
Xmacro CLK A0 A1 A2 A3 RE WE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VDDA 0 sram9t_16x16

* OUTPUT LOADS
Xflop0 CLK Q0 0 0 VDD VDD QF0 sky130_fd_sc_hd__dfxtp_1
CQ0 Q0 0 10f
Xflop1 CLK Q1 0 0 VDD VDD QF1 sky130_fd_sc_hd__dfxtp_1
CQ1 Q1 0 10f
Xflop2 CLK Q2 0 0 VDD VDD QF2 sky130_fd_sc_hd__dfxtp_1
CQ2 Q2 0 10f
Xflop3 CLK Q3 0 0 VDD VDD QF3 sky130_fd_sc_hd__dfxtp_1
CQ3 Q3 0 10f
Xflop4 CLK Q4 0 0 VDD VDD QF4 sky130_fd_sc_hd__dfxtp_1
CQ4 Q4 0 10f
Xflop5 CLK Q5 0 0 VDD VDD QF5 sky130_fd_sc_hd__dfxtp_1
CQ5 Q5 0 10f
Xflop6 CLK Q6 0 0 VDD VDD QF6 sky130_fd_sc_hd__dfxtp_1
CQ6 Q6 0 10f
Xflop7 CLK Q7 0 0 VDD VDD QF7 sky130_fd_sc_hd__dfxtp_1
CQ7 Q7 0 10f
Xflop8 CLK Q8 0 0 VDD VDD QF8 sky130_fd_sc_hd__dfxtp_1
CQ8 Q8 0 10f
Xflop9 CLK Q9 0 0 VDD VDD QF9 sky130_fd_sc_hd__dfxtp_1
CQ9 Q9 0 10f
Xflop10 CLK Q10 0 0 VDD VDD QF10 sky130_fd_sc_hd__dfxtp_1
CQ10 Q10 0 10f
Xflop11 CLK Q11 0 0 VDD VDD QF11 sky130_fd_sc_hd__dfxtp_1
CQ11 Q11 0 10f
Xflop12 CLK Q12 0 0 VDD VDD QF12 sky130_fd_sc_hd__dfxtp_1
CQ12 Q12 0 10f
Xflop13 CLK Q13 0 0 VDD VDD QF13 sky130_fd_sc_hd__dfxtp_1
CQ13 Q13 0 10f
Xflop14 CLK Q14 0 0 VDD VDD QF14 sky130_fd_sc_hd__dfxtp_1
CQ14 Q14 0 10f
Xflop15 CLK Q15 0 0 VDD VDD QF15 sky130_fd_sc_hd__dfxtp_1
CQ15 Q15 0 10f
