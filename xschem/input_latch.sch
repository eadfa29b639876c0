v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/mksch.tcl from xschem/src/input_latch.tcl} -200 -80 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p_D lab=D}
C {devices/ipin.sym} -200 30 0 0 {name=p_G lab=G}
C {devices/opin.sym} -200 60 0 0 {name=p_Q lab=Q}
C {devices/opin.sym} -200 90 0 0 {name=p_QB lab=QB}
C {devices/iopin.sym} -200 120 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 150 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPG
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 30.0 0 1 {name=l_MPG_D lab=GB}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l_MPG_G lab=G}
C {devices/lab_pin.sym} 20.0 -30.0 0 1 {name=l_MPG_S lab=VDD}
C {devices/lab_pin.sym} 20.0 0.0 0 1 {name=l_MPG_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MNG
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
C {devices/lab_pin.sym} 380.0 -30.0 0 1 {name=l_MNG_D lab=GB}
C {devices/lab_pin.sym} 340.0 0.0 0 0 {name=l_MNG_G lab=G}
C {devices/lab_pin.sym} 380.0 30.0 0 1 {name=l_MNG_S lab=VSS}
C {devices/lab_pin.sym} 380.0 0.0 0 1 {name=l_MNG_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 0 0 0 {name=MPD0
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 30.0 0 1 {name=l_MPD0_D lab=PI}
C {devices/lab_pin.sym} 700.0 0.0 0 0 {name=l_MPD0_G lab=D}
C {devices/lab_pin.sym} 740.0 -30.0 0 1 {name=l_MPD0_S lab=VDD}
C {devices/lab_pin.sym} 740.0 0.0 0 1 {name=l_MPD0_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 0 0 0 {name=MPD1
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 30.0 0 1 {name=l_MPD1_D lab=X}
C {devices/lab_pin.sym} 1060.0 0.0 0 0 {name=l_MPD1_G lab=G}
C {devices/lab_pin.sym} 1100.0 -30.0 0 1 {name=l_MPD1_S lab=PI}
C {devices/lab_pin.sym} 1100.0 0.0 0 1 {name=l_MPD1_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MND1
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
C {devices/lab_pin.sym} 20.0 190.0 0 1 {name=l_MND1_D lab=X}
C {devices/lab_pin.sym} -20.0 220.0 0 0 {name=l_MND1_G lab=GB}
C {devices/lab_pin.sym} 20.0 250.0 0 1 {name=l_MND1_S lab=NI}
C {devices/lab_pin.sym} 20.0 220.0 0 1 {name=l_MND1_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=MND0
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
C {devices/lab_pin.sym} 380.0 190.0 0 1 {name=l_MND0_D lab=NI}
C {devices/lab_pin.sym} 340.0 220.0 0 0 {name=l_MND0_G lab=D}
C {devices/lab_pin.sym} 380.0 250.0 0 1 {name=l_MND0_S lab=VSS}
C {devices/lab_pin.sym} 380.0 220.0 0 1 {name=l_MND0_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 220 0 0 {name=MPF0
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 250.0 0 1 {name=l_MPF0_D lab=PF}
C {devices/lab_pin.sym} 700.0 220.0 0 0 {name=l_MPF0_G lab=Q}
C {devices/lab_pin.sym} 740.0 190.0 0 1 {name=l_MPF0_S lab=VDD}
C {devices/lab_pin.sym} 740.0 220.0 0 1 {name=l_MPF0_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 220 0 0 {name=MPF1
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 250.0 0 1 {name=l_MPF1_D lab=X}
C {devices/lab_pin.sym} 1060.0 220.0 0 0 {name=l_MPF1_G lab=GB}
C {devices/lab_pin.sym} 1100.0 190.0 0 1 {name=l_MPF1_S lab=PF}
C {devices/lab_pin.sym} 1100.0 220.0 0 1 {name=l_MPF1_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNF1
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
C {devices/lab_pin.sym} 20.0 410.0 0 1 {name=l_MNF1_D lab=X}
C {devices/lab_pin.sym} -20.0 440.0 0 0 {name=l_MNF1_G lab=G}
C {devices/lab_pin.sym} 20.0 470.0 0 1 {name=l_MNF1_S lab=NF}
C {devices/lab_pin.sym} 20.0 440.0 0 1 {name=l_MNF1_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=MNF0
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
C {devices/lab_pin.sym} 380.0 410.0 0 1 {name=l_MNF0_D lab=NF}
C {devices/lab_pin.sym} 340.0 440.0 0 0 {name=l_MNF0_G lab=Q}
C {devices/lab_pin.sym} 380.0 470.0 0 1 {name=l_MNF0_S lab=VSS}
C {devices/lab_pin.sym} 380.0 440.0 0 1 {name=l_MNF0_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 440 0 0 {name=MPQ
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 470.0 0 1 {name=l_MPQ_D lab=Q}
C {devices/lab_pin.sym} 700.0 440.0 0 0 {name=l_MPQ_G lab=X}
C {devices/lab_pin.sym} 740.0 410.0 0 1 {name=l_MPQ_S lab=VDD}
C {devices/lab_pin.sym} 740.0 440.0 0 1 {name=l_MPQ_B lab=VDD}
T {drives a predecoder or 16 write drivers' worth} 700 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=MNQ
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
C {devices/lab_pin.sym} 1100.0 410.0 0 1 {name=l_MNQ_D lab=Q}
C {devices/lab_pin.sym} 1060.0 440.0 0 0 {name=l_MNQ_G lab=X}
C {devices/lab_pin.sym} 1100.0 470.0 0 1 {name=l_MNQ_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 440.0 0 1 {name=l_MNQ_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 660 0 0 {name=MPQB
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 690.0 0 1 {name=l_MPQB_D lab=QB}
C {devices/lab_pin.sym} -20.0 660.0 0 0 {name=l_MPQB_G lab=Q}
C {devices/lab_pin.sym} 20.0 630.0 0 1 {name=l_MPQB_S lab=VDD}
C {devices/lab_pin.sym} 20.0 660.0 0 1 {name=l_MPQB_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=MNQB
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
C {devices/lab_pin.sym} 380.0 630.0 0 1 {name=l_MNQB_D lab=QB}
C {devices/lab_pin.sym} 340.0 660.0 0 0 {name=l_MNQB_G lab=Q}
C {devices/lab_pin.sym} 380.0 690.0 0 1 {name=l_MNQB_S lab=VSS}
C {devices/lab_pin.sym} 380.0 660.0 0 1 {name=l_MNQB_B lab=VSS}
