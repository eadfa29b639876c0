* sram9t_16x16, 16 words of 16 bits

.subckt sram9t_16x16 CLK A0 A1 A2 A3 RE WE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VDDA VSS

* INPUT LATCHES, transparent while LG is low
Xlatch_A0 A0 LG A0_L A0_LB VDD VSS input_latch
Xlatch_A1 A1 LG A1_L A1_LB VDD VSS input_latch
Xlatch_A2 A2 LG A2_L A2_LB VDD VSS input_latch
Xlatch_A3 A3 LG A3_L A3_LB VDD VSS input_latch
Xlatch_RE RE LG RE_L RE_LB VDD VSS input_latch
Xlatch_WE WE LG WE_L WE_LB VDD VSS input_latch
Xlatch_D0 D0 LG D0_L D0_LB VDD VSS input_latch
Xlatch_D1 D1 LG D1_L D1_LB VDD VSS input_latch
Xlatch_D2 D2 LG D2_L D2_LB VDD VSS input_latch
Xlatch_D3 D3 LG D3_L D3_LB VDD VSS input_latch
Xlatch_D4 D4 LG D4_L D4_LB VDD VSS input_latch
Xlatch_D5 D5 LG D5_L D5_LB VDD VSS input_latch
Xlatch_D6 D6 LG D6_L D6_LB VDD VSS input_latch
Xlatch_D7 D7 LG D7_L D7_LB VDD VSS input_latch
Xlatch_D8 D8 LG D8_L D8_LB VDD VSS input_latch
Xlatch_D9 D9 LG D9_L D9_LB VDD VSS input_latch
Xlatch_D10 D10 LG D10_L D10_LB VDD VSS input_latch
Xlatch_D11 D11 LG D11_L D11_LB VDD VSS input_latch
Xlatch_D12 D12 LG D12_L D12_LB VDD VSS input_latch
Xlatch_D13 D13 LG D13_L D13_LB VDD VSS input_latch
Xlatch_D14 D14 LG D14_L D14_LB VDD VSS input_latch
Xlatch_D15 D15 LG D15_L D15_LB VDD VSS input_latch

* CONTROL
Xclock CLK RE_L WE_L PCH_B LG READ RDEN WREN WD SE_IN SE VDD VSS clock_gen
Xdelay READ SE_IN VDD VSS delay_line
Xwire_PCH_B PCH_B VSS pch_wire
Xwire_LG LG VSS control_wire
Xwire_SE SE VSS se_wire
Xwire_WD WD VSS wd_wire

* DECODE
Xpredecode_low A0_L A1_L PL0 PL1 PL2 PL3 VDD VSS predecoder
Xpredecode_high A2_L A3_L PH0 PH1 PH2 PH3 VDD VSS predecoder
Xrow0 PL0 PH0 RDEN WREN RD0 WR0 VDD VSS row_driver
Xwire_RD0 RD0 VSS read_wordline_wire
Xwire_WR0 WR0 VSS write_wordline_wire
Xrow1 PL1 PH0 RDEN WREN RD1 WR1 VDD VSS row_driver
Xwire_RD1 RD1 VSS read_wordline_wire
Xwire_WR1 WR1 VSS write_wordline_wire
Xrow2 PL2 PH0 RDEN WREN RD2 WR2 VDD VSS row_driver
Xwire_RD2 RD2 VSS read_wordline_wire
Xwire_WR2 WR2 VSS write_wordline_wire
Xrow3 PL3 PH0 RDEN WREN RD3 WR3 VDD VSS row_driver
Xwire_RD3 RD3 VSS read_wordline_wire
Xwire_WR3 WR3 VSS write_wordline_wire
Xrow4 PL0 PH1 RDEN WREN RD4 WR4 VDD VSS row_driver
Xwire_RD4 RD4 VSS read_wordline_wire
Xwire_WR4 WR4 VSS write_wordline_wire
Xrow5 PL1 PH1 RDEN WREN RD5 WR5 VDD VSS row_driver
Xwire_RD5 RD5 VSS read_wordline_wire
Xwire_WR5 WR5 VSS write_wordline_wire
Xrow6 PL2 PH1 RDEN WREN RD6 WR6 VDD VSS row_driver
Xwire_RD6 RD6 VSS read_wordline_wire
Xwire_WR6 WR6 VSS write_wordline_wire
Xrow7 PL3 PH1 RDEN WREN RD7 WR7 VDD VSS row_driver
Xwire_RD7 RD7 VSS read_wordline_wire
Xwire_WR7 WR7 VSS write_wordline_wire
Xrow8 PL0 PH2 RDEN WREN RD8 WR8 VDD VSS row_driver
Xwire_RD8 RD8 VSS read_wordline_wire
Xwire_WR8 WR8 VSS write_wordline_wire
Xrow9 PL1 PH2 RDEN WREN RD9 WR9 VDD VSS row_driver
Xwire_RD9 RD9 VSS read_wordline_wire
Xwire_WR9 WR9 VSS write_wordline_wire
Xrow10 PL2 PH2 RDEN WREN RD10 WR10 VDD VSS row_driver
Xwire_RD10 RD10 VSS read_wordline_wire
Xwire_WR10 WR10 VSS write_wordline_wire
Xrow11 PL3 PH2 RDEN WREN RD11 WR11 VDD VSS row_driver
Xwire_RD11 RD11 VSS read_wordline_wire
Xwire_WR11 WR11 VSS write_wordline_wire
Xrow12 PL0 PH3 RDEN WREN RD12 WR12 VDD VSS row_driver
Xwire_RD12 RD12 VSS read_wordline_wire
Xwire_WR12 WR12 VSS write_wordline_wire
Xrow13 PL1 PH3 RDEN WREN RD13 WR13 VDD VSS row_driver
Xwire_RD13 RD13 VSS read_wordline_wire
Xwire_WR13 WR13 VSS write_wordline_wire
Xrow14 PL2 PH3 RDEN WREN RD14 WR14 VDD VSS row_driver
Xwire_RD14 RD14 VSS read_wordline_wire
Xwire_WR14 WR14 VSS write_wordline_wire
Xrow15 PL3 PH3 RDEN WREN RD15 WR15 VDD VSS row_driver
Xwire_RD15 RD15 VSS read_wordline_wire
Xwire_WR15 WR15 VSS write_wordline_wire

* COLUMNS, the array on its own rail VDDA
Xcolumn0 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ PCH_B WD SE D0_L D0_LB Q0 WBL0 WBLB0 RBL0 RBLB0 VDD VDDA VSS column
Xcolumn1 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ PCH_B WD SE D1_L D1_LB Q1 WBL1 WBLB1 RBL1 RBLB1 VDD VDDA VSS column
Xcolumn2 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ PCH_B WD SE D2_L D2_LB Q2 WBL2 WBLB2 RBL2 RBLB2 VDD VDDA VSS column
Xcolumn3 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ PCH_B WD SE D3_L D3_LB Q3 WBL3 WBLB3 RBL3 RBLB3 VDD VDDA VSS column
Xcolumn4 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ PCH_B WD SE D4_L D4_LB Q4 WBL4 WBLB4 RBL4 RBLB4 VDD VDDA VSS column
Xcolumn5 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ PCH_B WD SE D5_L D5_LB Q5 WBL5 WBLB5 RBL5 RBLB5 VDD VDDA VSS column
Xcolumn6 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ PCH_B WD SE D6_L D6_LB Q6 WBL6 WBLB6 RBL6 RBLB6 VDD VDDA VSS column
Xcolumn7 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ PCH_B WD SE D7_L D7_LB Q7 WBL7 WBLB7 RBL7 RBLB7 VDD VDDA VSS column
Xcolumn8 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ PCH_B WD SE D8_L D8_LB Q8 WBL8 WBLB8 RBL8 RBLB8 VDD VDDA VSS column
Xcolumn9 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ PCH_B WD SE D9_L D9_LB Q9 WBL9 WBLB9 RBL9 RBLB9 VDD VDDA VSS column
Xcolumn10 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ PCH_B WD SE D10_L D10_LB Q10 WBL10 WBLB10 RBL10 RBLB10 VDD VDDA VSS column
Xcolumn11 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ PCH_B WD SE D11_L D11_LB Q11 WBL11 WBLB11 RBL11 RBLB11 VDD VDDA VSS column
Xcolumn12 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ PCH_B WD SE D12_L D12_LB Q12 WBL12 WBLB12 RBL12 RBLB12 VDD VDDA VSS column
Xcolumn13 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ PCH_B WD SE D13_L D13_LB Q13 WBL13 WBLB13 RBL13 RBLB13 VDD VDDA VSS column
Xcolumn14 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ PCH_B WD SE D14_L D14_LB Q14 WBL14 WBLB14 RBL14 RBLB14 VDD VDDA VSS column
Xcolumn15 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ PCH_B WD SE D15_L D15_LB Q15 WBL15 WBLB15 RBL15 RBLB15 VDD VDDA VSS column
.ends
