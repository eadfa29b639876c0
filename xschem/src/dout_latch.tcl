port EN i
port DB i
port DBB i
port Q o
port VDD io
port VSS io

fet MPEN pfet_01v8_hvt {ENB EN VDD VDD} 0.42 0.15
fet MNEN nfet_01v8 {ENB EN VSS VSS} 0.42 0.15

# SET DETECTOR, DBB BELOW ABOUT 1.2 V WHILE EN IS HIGH
fet MPSH pfet_01v8_hvt {SH ENB VDD VDD} 3.0 0.15 "header cuts the lvt leakage while EN is low"
fet MPS pfet_01v8_lvt {SET DBB SH VDD} 3.0 0.35 "lvt against a long pull-down lifts the threshold above the AND's"
fet MNS nfet_01v8 {SET DBB VSS VSS} 0.42 1.0
fet MNSC nfet_01v8 {SET ENB VSS VSS} 0.42 0.15

# RESET DETECTOR, DB BELOW ABOUT 1.2 V WHILE EN IS HIGH
fet MPRH pfet_01v8_hvt {RH ENB VDD VDD} 3.0 0.15
fet MPR pfet_01v8_lvt {RESET DB RH VDD} 3.0 0.35
fet MNR nfet_01v8 {RESET DB VSS VSS} 0.42 1.0
fet MNRC nfet_01v8 {RESET ENB VSS VSS} 0.42 0.15

# NOR SET-RESET LATCH
fet MPL0 pfet_01v8_hvt {PL0 RESET VDD VDD} 0.84 0.15
fet MPL1 pfet_01v8_hvt {LQ LQB PL0 VDD} 0.84 0.15
fet MNL0 nfet_01v8 {LQ RESET VSS VSS} 0.42 0.15
fet MNL1 nfet_01v8 {LQ LQB VSS VSS} 0.42 0.15
fet MPL2 pfet_01v8_hvt {PL1 SET VDD VDD} 0.84 0.15
fet MPL3 pfet_01v8_hvt {LQB LQ PL1 VDD} 0.84 0.15
fet MNL2 nfet_01v8 {LQB SET VSS VSS} 0.42 0.15
fet MNL3 nfet_01v8 {LQB LQ VSS VSS} 0.42 0.15

# OUTPUT
fet MPQ pfet_01v8_hvt {Q LQB VDD VDD} 1.5 0.15 "drives the flop and 10 fF of wire"
fet MNQ nfet_01v8 {Q LQB VSS VSS} 0.5 0.15
