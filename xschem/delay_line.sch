v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/mksch.tcl from xschem/src/delay_line.tcl} -200 -80 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p_IN lab=IN}
C {devices/opin.sym} -200 30 0 0 {name=p_OUT lab=OUT}
C {devices/iopin.sym} -200 60 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 90 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPF1
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 30.0 0 1 {name=l_MPF1_D lab=F1}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l_MPF1_G lab=IN}
C {devices/lab_pin.sym} 20.0 -30.0 0 1 {name=l_MPF1_S lab=VDD}
C {devices/lab_pin.sym} 20.0 0.0 0 1 {name=l_MPF1_B lab=VDD}
T {L = 0.5: slow stage, leaks pA} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MNF1
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 -30.0 0 1 {name=l_MNF1_D lab=F1}
C {devices/lab_pin.sym} 340.0 0.0 0 0 {name=l_MNF1_G lab=IN}
C {devices/lab_pin.sym} 380.0 30.0 0 1 {name=l_MNF1_S lab=VSS}
C {devices/lab_pin.sym} 380.0 0.0 0 1 {name=l_MNF1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPF2
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 30.0 0 1 {name=l_MPF2_D lab=F2}
C {devices/lab_pin.sym} 700.0 0.0 0 0 {name=l_MPF2_G lab=F1}
C {devices/lab_pin.sym} 740.0 -30.0 0 1 {name=l_MPF2_S lab=VDD}
C {devices/lab_pin.sym} 740.0 0.0 0 1 {name=l_MPF2_B lab=VDD}
T {L = 0.5: slow stage, leaks pA} 700 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MNF2
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 -30.0 0 1 {name=l_MNF2_D lab=F2}
C {devices/lab_pin.sym} 1060.0 0.0 0 0 {name=l_MNF2_G lab=F1}
C {devices/lab_pin.sym} 1100.0 30.0 0 1 {name=l_MNF2_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 0.0 0 1 {name=l_MNF2_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPW1
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 250.0 0 1 {name=l_MPW1_D lab=W1}
C {devices/lab_pin.sym} -20.0 220.0 0 0 {name=l_MPW1_G lab=F2}
C {devices/lab_pin.sym} 20.0 190.0 0 1 {name=l_MPW1_S lab=VDD}
C {devices/lab_pin.sym} 20.0 220.0 0 1 {name=l_MPW1_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=MNW1
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 190.0 0 1 {name=l_MNW1_D lab=W1}
C {devices/lab_pin.sym} 340.0 220.0 0 0 {name=l_MNW1_G lab=F2}
C {devices/lab_pin.sym} 380.0 250.0 0 1 {name=l_MNW1_S lab=VSS}
C {devices/lab_pin.sym} 380.0 220.0 0 1 {name=l_MNW1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=MPW2
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 250.0 0 1 {name=l_MPW2_D lab=W2}
C {devices/lab_pin.sym} 700.0 220.0 0 0 {name=l_MPW2_G lab=W1}
C {devices/lab_pin.sym} 740.0 190.0 0 1 {name=l_MPW2_S lab=VDD}
C {devices/lab_pin.sym} 740.0 220.0 0 1 {name=l_MPW2_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=MNW2
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 190.0 0 1 {name=l_MNW2_D lab=W2}
C {devices/lab_pin.sym} 1060.0 220.0 0 0 {name=l_MNW2_G lab=W1}
C {devices/lab_pin.sym} 1100.0 250.0 0 1 {name=l_MNW2_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 220.0 0 1 {name=l_MNW2_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPW3
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 470.0 0 1 {name=l_MPW3_D lab=W3}
C {devices/lab_pin.sym} -20.0 440.0 0 0 {name=l_MPW3_G lab=W2}
C {devices/lab_pin.sym} 20.0 410.0 0 1 {name=l_MPW3_S lab=VDD}
C {devices/lab_pin.sym} 20.0 440.0 0 1 {name=l_MPW3_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=MNW3
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 410.0 0 1 {name=l_MNW3_D lab=W3}
C {devices/lab_pin.sym} 340.0 440.0 0 0 {name=l_MNW3_G lab=W2}
C {devices/lab_pin.sym} 380.0 470.0 0 1 {name=l_MNW3_S lab=VSS}
C {devices/lab_pin.sym} 380.0 440.0 0 1 {name=l_MNW3_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 440 0 0 {name=MPW4
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 470.0 0 1 {name=l_MPW4_D lab=W4}
C {devices/lab_pin.sym} 700.0 440.0 0 0 {name=l_MPW4_G lab=W3}
C {devices/lab_pin.sym} 740.0 410.0 0 1 {name=l_MPW4_S lab=VDD}
C {devices/lab_pin.sym} 740.0 440.0 0 1 {name=l_MPW4_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=MNW4
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 410.0 0 1 {name=l_MNW4_D lab=W4}
C {devices/lab_pin.sym} 1060.0 440.0 0 0 {name=l_MNW4_G lab=W3}
C {devices/lab_pin.sym} 1100.0 470.0 0 1 {name=l_MNW4_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 440.0 0 1 {name=l_MNW4_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPW5
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 690.0 0 1 {name=l_MPW5_D lab=W5}
C {devices/lab_pin.sym} -20.0 660.0 0 0 {name=l_MPW5_G lab=W4}
C {devices/lab_pin.sym} 20.0 630.0 0 1 {name=l_MPW5_S lab=VDD}
C {devices/lab_pin.sym} 20.0 660.0 0 1 {name=l_MPW5_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=MNW5
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 630.0 0 1 {name=l_MNW5_D lab=W5}
C {devices/lab_pin.sym} 340.0 660.0 0 0 {name=l_MNW5_G lab=W4}
C {devices/lab_pin.sym} 380.0 690.0 0 1 {name=l_MNW5_S lab=VSS}
C {devices/lab_pin.sym} 380.0 660.0 0 1 {name=l_MNW5_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=MPG0
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 690.0 0 1 {name=l_MPG0_D lab=OUTB}
C {devices/lab_pin.sym} 700.0 660.0 0 0 {name=l_MPG0_G lab=F2}
C {devices/lab_pin.sym} 740.0 630.0 0 1 {name=l_MPG0_S lab=VDD}
C {devices/lab_pin.sym} 740.0 660.0 0 1 {name=l_MPG0_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 660 0 0 {name=MPG1
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 690.0 0 1 {name=l_MPG1_D lab=OUTB}
C {devices/lab_pin.sym} 1060.0 660.0 0 0 {name=l_MPG1_G lab=W5}
C {devices/lab_pin.sym} 1100.0 630.0 0 1 {name=l_MPG1_S lab=VDD}
C {devices/lab_pin.sym} 1100.0 660.0 0 1 {name=l_MPG1_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNG0
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 850.0 0 1 {name=l_MNG0_D lab=OUTB}
C {devices/lab_pin.sym} -20.0 880.0 0 0 {name=l_MNG0_G lab=F2}
C {devices/lab_pin.sym} 20.0 910.0 0 1 {name=l_MNG0_S lab=NG}
C {devices/lab_pin.sym} 20.0 880.0 0 1 {name=l_MNG0_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 880 0 0 {name=MNG1
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 850.0 0 1 {name=l_MNG1_D lab=NG}
C {devices/lab_pin.sym} 340.0 880.0 0 0 {name=l_MNG1_G lab=W5}
C {devices/lab_pin.sym} 380.0 910.0 0 1 {name=l_MNG1_S lab=VSS}
C {devices/lab_pin.sym} 380.0 880.0 0 1 {name=l_MNG1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 880 0 0 {name=MPO
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 910.0 0 1 {name=l_MPO_D lab=OUT}
C {devices/lab_pin.sym} 700.0 880.0 0 0 {name=l_MPO_G lab=OUTB}
C {devices/lab_pin.sym} 740.0 850.0 0 1 {name=l_MPO_S lab=VDD}
C {devices/lab_pin.sym} 740.0 880.0 0 1 {name=l_MPO_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 880 0 0 {name=MNO
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 850.0 0 1 {name=l_MNO_D lab=OUT}
C {devices/lab_pin.sym} 1060.0 880.0 0 0 {name=l_MNO_G lab=OUTB}
C {devices/lab_pin.sym} 1100.0 910.0 0 1 {name=l_MNO_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 880.0 0 1 {name=l_MNO_B lab=VSS}
