port PCH_B i
port TAIL i
port RBL io
port RBLB io
port DB io
port DBB io
port VDD io
port VSS io

# LATCH
fet MN0 nfet_01v8 {DB DBB COMMON VSS} 1.0 0.5 "large pair: offset sigma near 7 mV"
fet MN1 nfet_01v8 {DBB DB COMMON VSS} 1.0 0.5 "large pair: offset sigma near 7 mV"
fet MP0 pfet_01v8 {DB DBB VDD VDD} 1.0 0.5 "L = 0.5 leaks pA, so the floating low side stays put"
fet MP1 pfet_01v8 {DBB DB VDD VDD} 1.0 0.5 "L = 0.5 leaks pA, so the floating low side stays put"
fet MTAIL nfet_01v8 {COMMON TAIL VSS VSS} 2.0 0.15

# BITLINE COUPLING
fet MC0 pfet_01v8 {DB VSS RBL VDD} 1.0 0.15 "always-on gate pair, so the low side drains its bitline"
fet MCN0 nfet_01v8 {DB VDD RBL VSS} 1.0 0.15 "carries the line below the PMOS threshold"
fet MC1 pfet_01v8 {DBB VSS RBLB VDD} 1.0 0.15
fet MCN1 nfet_01v8 {DBB VDD RBLB VSS} 1.0 0.15

# EQUALIZERS
fet MEQ pfet_01v8_hvt {DB PCH_B DBB VDD} 0.84 0.15 "on PCH_B, released with the bitline precharge"
fet MPR0 pfet_01v8_hvt {DB PCH_B VDD VDD} 0.42 0.15
fet MPR1 pfet_01v8_hvt {DBB PCH_B VDD VDD} 0.42 0.15
