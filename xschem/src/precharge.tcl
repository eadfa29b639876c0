port PCH_B i
port WBL io
port WBLB io
port RBL io
port RBLB io
port VDD io

# READ PAIR
fet MRP0 pfet_01v8_hvt {RBL PCH_B VDD VDD} 0.84 0.15 "hvt: off for a stopped high clock, so it must not lift the low read line"
fet MRP1 pfet_01v8_hvt {RBLB PCH_B VDD VDD} 0.84 0.15 "hvt: same reason"
fet MREQ pfet_01v8_hvt {RBL PCH_B RBLB VDD} 0.42 0.15

# WRITE PAIR
fet MWP0 pfet_01v8_hvt {WBL PCH_B VDD VDD} 0.84 0.15 "full-swing recovery within the 3 ns low phase"
fet MWP1 pfet_01v8_hvt {WBLB PCH_B VDD VDD} 0.84 0.15
fet MWEQ pfet_01v8_hvt {WBL PCH_B WBLB VDD} 0.42 0.15
