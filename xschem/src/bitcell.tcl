port WR i
port RD i
port WBL io
port WBLB io
port RBL io
port RBLB io
port VDD io
port VSS io

# STORAGE CORE
fet MPU0 pfet_01v8_hvt {Q QB VDD VDD} 0.42 0.25 "hvt, long: ff leakage and Vt mismatch"
fet MPU1 pfet_01v8_hvt {QB Q VDD VDD} 0.42 0.25 "hvt, long: ff leakage and Vt mismatch"
fet MPD0 nfet_01v8 {Q QB VSS VSS} 0.42 0.25 "long for hold margin under mismatch"
fet MPD1 nfet_01v8 {QB Q VSS VSS} 0.42 0.25 "long for hold margin under mismatch"

# WRITE ACCESS
fet MWA0 nfet_01v8 {WBL WR Q VSS} 0.42 0.15 "beats the weak hvt pull-up"
fet MWA1 nfet_01v8 {WBLB WR QB VSS} 0.42 0.15 "beats the weak hvt pull-up"

# READ PORT
fet MRD0 nfet_01v8 {RBL QB FOOT VSS} 0.42 1.0 "long: a slow read line lets SE come first"
fet MRD1 nfet_01v8 {RBLB Q FOOT VSS} 0.42 1.0 "long: a slow read line lets SE come first"
fet MRF nfet_01v8 {FOOT RD VSS VSS} 0.84 0.15 "shared foot, twice the read pair"
