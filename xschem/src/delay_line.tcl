port IN i
port OUT o
port VDD io
port VSS io

# FIRING DELAY, TWO STAGES
set previous IN
foreach stage {1 2} {
    fet MPF$stage pfet_01v8 "F$stage $previous VDD VDD" 0.42 0.5 "L = 0.5: slow stage, leaks pA"
    fet MNF$stage nfet_01v8 "F$stage $previous VSS VSS" 0.42 0.35
    set previous F$stage
}

# PULSE WIDTH, FIVE STAGES
foreach stage {1 2 3 4 5} {
    fet MPW$stage pfet_01v8 "W$stage $previous VDD VDD" 0.42 0.5
    fet MNW$stage nfet_01v8 "W$stage $previous VSS VSS" 0.42 0.5
    set previous W$stage
}

# OUT = F2 AND NOT W5
fet MPG0 pfet_01v8 {OUTB F2 VDD VDD} 0.84 0.15
fet MPG1 pfet_01v8 {OUTB W5 VDD VDD} 0.84 0.15
fet MNG0 nfet_01v8 {OUTB F2 NG VSS} 0.84 0.15
fet MNG1 nfet_01v8 {NG W5 VSS VSS} 0.84 0.15
fet MPO pfet_01v8_hvt {OUT OUTB VDD VDD} 1.0 0.15 "hvt: off in standby"
fet MNO nfet_01v8 {OUT OUTB VSS VSS} 0.42 0.15
