port PA i
port PB i
port RDEN i
port WREN i
port RD o
port WR o
port VDD io
port VSS io

# READ WORDLINE
fet MRPA pfet_01v8 {RDN PA VDD VDD} 1.0 0.15 "standard Vt: the output is high in standby, so no NAND PMOS leaks"
fet MRPB pfet_01v8 {RDN PB VDD VDD} 1.0 0.15
fet MRPE pfet_01v8 {RDN RDEN VDD VDD} 1.0 0.15 "ends RD soon after SE"
fet MRNE nfet_01v8 {RDN RDEN RN1 VSS} 1.0 0.15 "RDEN nearest the output, the late input"
fet MRNA nfet_01v8 {RN1 PA RN2 VSS} 1.0 0.15
fet MRNB nfet_01v8 {RN2 PB VSS VSS} 1.0 0.15
fet MRP pfet_01v8_hvt {RD RDN VDD VDD} 3.0 0.15 "hvt: off in standby; 16 feet and wire in 0.4 ns"
fet MRN nfet_01v8 {RD RDN VSS VSS} 1.5 0.15

# WRITE WORDLINE
fet MWPA pfet_01v8 {WRN PA VDD VDD} 1.0 0.15
fet MWPB pfet_01v8 {WRN PB VDD VDD} 1.0 0.15
fet MWPE pfet_01v8 {WRN WREN VDD VDD} 1.0 0.15 "ends WR ahead of PCH_B"
fet MWNE nfet_01v8 {WRN WREN WN1 VSS} 1.0 0.15
fet MWNA nfet_01v8 {WN1 PA WN2 VSS} 1.0 0.15
fet MWNB nfet_01v8 {WN2 PB VSS VSS} 1.0 0.15
fet MWP pfet_01v8_hvt {WR WRN VDD VDD} 3.0 0.15 "hvt: off in standby; 32 access gates and wire"
fet MWN nfet_01v8 {WR WRN VSS VSS} 1.5 0.15 "pulls WR down ahead of PCH_B"
