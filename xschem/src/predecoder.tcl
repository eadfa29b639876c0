port A0 i
port A1 i
port P0 o
port P1 o
port P2 o
port P3 o
port VDD io
port VSS io

# INVERTED ADDRESS
fet MPI0 pfet_01v8_hvt {A0B A0 VDD VDD} 0.84 0.15
fet MNI0 nfet_01v8 {A0B A0 VSS VSS} 0.42 0.15
fet MPI1 pfet_01v8_hvt {A1B A1 VDD VDD} 0.84 0.15
fet MNI1 nfet_01v8 {A1B A1 VSS VSS} 0.42 0.15

# P0 = NOR(A0, A1)
fet MP0A pfet_01v8_hvt {P0M A0 VDD VDD} 1.68 0.15 "series pair, hvt for ff leakage"
fet MP0B pfet_01v8_hvt {P0 A1 P0M VDD} 1.68 0.15
fet MN0A nfet_01v8 {P0 A0 VSS VSS} 0.42 0.15
fet MN0B nfet_01v8 {P0 A1 VSS VSS} 0.42 0.15

# P1 = NOR(A0B, A1)
fet MP1A pfet_01v8_hvt {P1M A0B VDD VDD} 1.68 0.15
fet MP1B pfet_01v8_hvt {P1 A1 P1M VDD} 1.68 0.15
fet MN1A nfet_01v8 {P1 A0B VSS VSS} 0.42 0.15
fet MN1B nfet_01v8 {P1 A1 VSS VSS} 0.42 0.15

# P2 = NOR(A0, A1B)
fet MP2A pfet_01v8_hvt {P2M A0 VDD VDD} 1.68 0.15
fet MP2B pfet_01v8_hvt {P2 A1B P2M VDD} 1.68 0.15
fet MN2A nfet_01v8 {P2 A0 VSS VSS} 0.42 0.15
fet MN2B nfet_01v8 {P2 A1B VSS VSS} 0.42 0.15

# P3 = NOR(A0B, A1B)
fet MP3A pfet_01v8_hvt {P3M A0B VDD VDD} 1.68 0.15
fet MP3B pfet_01v8_hvt {P3 A1B P3M VDD} 1.68 0.15
fet MN3A nfet_01v8 {P3 A0B VSS VSS} 0.42 0.15
fet MN3B nfet_01v8 {P3 A1B VSS VSS} 0.42 0.15
