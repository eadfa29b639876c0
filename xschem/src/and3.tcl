port A i
port B i
port C i
port Y o
port VDD io
port VSS io

# NAND3, THRESHOLD NEAR 1.0 V ON B AND C
fet MPA pfet_01v8 {YB A VDD VDD} 0.84 0.15
fet MPB pfet_01v8_lvt {YB B VDD VDD} 4.0 0.35 "lvt lifts the threshold; no leakage, since YB is high in standby"
fet MPC pfet_01v8_lvt {YB C VDD VDD} 4.0 0.35 "lvt lifts the threshold; no leakage, since YB is high in standby"
fet MNB nfet_01v8 {YB B N1 VSS} 0.84 0.15
fet MNC nfet_01v8 {N1 C N2 VSS} 0.84 0.15
fet MNA nfet_01v8 {N2 A VSS VSS} 1.5 0.15 "SE at the foot, so B and C see the full stack"

# TAIL DRIVER
fet MNY nfet_01v8 {Y YB VSS VSS} 1.0 0.15 "tail gate down within 60 ps"
fet MPY pfet_01v8_hvt {Y YB VDD VDD} 2.0 0.15 "hvt: off in standby; wider for the tail's rise"
