port D i
port G i
port Q o
port QB o
port VDD io
port VSS io

fet MPG pfet_01v8_hvt {GB G VDD VDD} 0.42 0.15
fet MNG nfet_01v8 {GB G VSS VSS} 0.84 0.15 "GB falls fast, so the input stage shuts soon after G rises"

# INPUT STAGE, ON WHILE G IS LOW
fet MPD0 pfet_01v8_hvt {PI D VDD VDD} 0.84 0.15
fet MPD1 pfet_01v8_hvt {X G PI VDD} 0.84 0.15
fet MND1 nfet_01v8 {X GB NI VSS} 0.42 0.15
fet MND0 nfet_01v8 {NI D VSS VSS} 0.42 0.15

# FEEDBACK, ON WHILE G IS HIGH
fet MPF0 pfet_01v8_hvt {PF Q VDD VDD} 0.42 0.15
fet MPF1 pfet_01v8_hvt {X GB PF VDD} 0.42 0.15
fet MNF1 nfet_01v8 {X G NF VSS} 0.42 0.15
fet MNF0 nfet_01v8 {NF Q VSS VSS} 0.42 0.15

# OUTPUTS
fet MPQ pfet_01v8_hvt {Q X VDD VDD} 1.68 0.15 "drives a predecoder or 16 write drivers' worth"
fet MNQ nfet_01v8 {Q X VSS VSS} 0.84 0.15
fet MPQB pfet_01v8_hvt {QB Q VDD VDD} 1.68 0.15
fet MNQB nfet_01v8 {QB Q VSS VSS} 0.84 0.15
