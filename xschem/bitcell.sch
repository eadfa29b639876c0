v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/mksch.tcl from xschem/src/bitcell.tcl} -200 -80 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p_WR lab=WR}
C {devices/ipin.sym} -200 30 0 0 {name=p_RD lab=RD}
C {devices/iopin.sym} -200 60 0 0 {name=p_WBL lab=WBL}
C {devices/iopin.sym} -200 90 0 0 {name=p_WBLB lab=WBLB}
C {devices/iopin.sym} -200 120 0 0 {name=p_RBL lab=RBL}
C {devices/iopin.sym} -200 150 0 0 {name=p_RBLB lab=RBLB}
C {devices/iopin.sym} -200 180 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 210 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPU0
L=0.25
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
C {devices/lab_pin.sym} 20.0 30.0 0 1 {name=l_MPU0_D lab=Q}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l_MPU0_G lab=QB}
C {devices/lab_pin.sym} 20.0 -30.0 0 1 {name=l_MPU0_S lab=VDD}
C {devices/lab_pin.sym} 20.0 0.0 0 1 {name=l_MPU0_B lab=VDD}
T {hvt, long: ff leakage and Vt mismatch} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 0 0 0 {name=MPU1
L=0.25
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
C {devices/lab_pin.sym} 380.0 30.0 0 1 {name=l_MPU1_D lab=QB}
C {devices/lab_pin.sym} 340.0 0.0 0 0 {name=l_MPU1_G lab=Q}
C {devices/lab_pin.sym} 380.0 -30.0 0 1 {name=l_MPU1_S lab=VDD}
C {devices/lab_pin.sym} 380.0 0.0 0 1 {name=l_MPU1_B lab=VDD}
T {hvt, long: ff leakage and Vt mismatch} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MPD0
L=0.25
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
C {devices/lab_pin.sym} 740.0 -30.0 0 1 {name=l_MPD0_D lab=Q}
C {devices/lab_pin.sym} 700.0 0.0 0 0 {name=l_MPD0_G lab=QB}
C {devices/lab_pin.sym} 740.0 30.0 0 1 {name=l_MPD0_S lab=VSS}
C {devices/lab_pin.sym} 740.0 0.0 0 1 {name=l_MPD0_B lab=VSS}
T {long for hold margin under mismatch} 700 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MPD1
L=0.25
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
C {devices/lab_pin.sym} 1100.0 -30.0 0 1 {name=l_MPD1_D lab=QB}
C {devices/lab_pin.sym} 1060.0 0.0 0 0 {name=l_MPD1_G lab=Q}
C {devices/lab_pin.sym} 1100.0 30.0 0 1 {name=l_MPD1_S lab=VSS}
C {devices/lab_pin.sym} 1100.0 0.0 0 1 {name=l_MPD1_B lab=VSS}
T {long for hold margin under mismatch} 1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MWA0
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
C {devices/lab_pin.sym} 20.0 190.0 0 1 {name=l_MWA0_D lab=WBL}
C {devices/lab_pin.sym} -20.0 220.0 0 0 {name=l_MWA0_G lab=WR}
C {devices/lab_pin.sym} 20.0 250.0 0 1 {name=l_MWA0_S lab=Q}
C {devices/lab_pin.sym} 20.0 220.0 0 1 {name=l_MWA0_B lab=VSS}
T {beats the weak hvt pull-up} -20 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=MWA1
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
C {devices/lab_pin.sym} 380.0 190.0 0 1 {name=l_MWA1_D lab=WBLB}
C {devices/lab_pin.sym} 340.0 220.0 0 0 {name=l_MWA1_G lab=WR}
C {devices/lab_pin.sym} 380.0 250.0 0 1 {name=l_MWA1_S lab=QB}
C {devices/lab_pin.sym} 380.0 220.0 0 1 {name=l_MWA1_B lab=VSS}
T {beats the weak hvt pull-up} 340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=MRD0
L=1.0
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
C {devices/lab_pin.sym} 740.0 190.0 0 1 {name=l_MRD0_D lab=RBL}
C {devices/lab_pin.sym} 700.0 220.0 0 0 {name=l_MRD0_G lab=QB}
C {devices/lab_pin.sym} 740.0 250.0 0 1 {name=l_MRD0_S lab=FOOT}
C {devices/lab_pin.sym} 740.0 220.0 0 1 {name=l_MRD0_B lab=VSS}
T {long: a slow read line lets SE come first} 700 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=MRD1
L=1.0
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
C {devices/lab_pin.sym} 1100.0 190.0 0 1 {name=l_MRD1_D lab=RBLB}
C {devices/lab_pin.sym} 1060.0 220.0 0 0 {name=l_MRD1_G lab=Q}
C {devices/lab_pin.sym} 1100.0 250.0 0 1 {name=l_MRD1_S lab=FOOT}
C {devices/lab_pin.sym} 1100.0 220.0 0 1 {name=l_MRD1_B lab=VSS}
T {long: a slow read line lets SE come first} 1060 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MRF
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
C {devices/lab_pin.sym} 20.0 410.0 0 1 {name=l_MRF_D lab=FOOT}
C {devices/lab_pin.sym} -20.0 440.0 0 0 {name=l_MRF_G lab=RD}
C {devices/lab_pin.sym} 20.0 470.0 0 1 {name=l_MRF_S lab=VSS}
C {devices/lab_pin.sym} 20.0 440.0 0 1 {name=l_MRF_B lab=VSS}
T {shared foot, twice the read pair} -20 490 0 0 0.2 0.2 {}
