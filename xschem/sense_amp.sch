v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/mksch.tcl from xschem/src/sense_amp.tcl} -200 -80 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p_PCH_B lab=PCH_B}
C {devices/ipin.sym} -200 30 0 0 {name=p_TAIL lab=TAIL}
C {devices/iopin.sym} -200 60 0 0 {name=p_RBL lab=RBL}
C {devices/iopin.sym} -200 90 0 0 {name=p_RBLB lab=RBLB}
C {devices/iopin.sym} -200 120 0 0 {name=p_DB lab=DB}
C {devices/iopin.sym} -200 150 0 0 {name=p_DBB lab=DBB}
C {devices/iopin.sym} -200 180 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 210 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0
L=0.5
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 -30.0 0 1 {name=l_MN0_D lab=DB}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l_MN0_G lab=DBB}
C {devices/lab_pin.sym} 20.0 30.0 0 1 {name=l_MN0_S lab=COMMON}
C {devices/lab_pin.sym} 20.0 0.0 0 1 {name=l_MN0_B lab=VSS}
T {large pair: offset sigma near 7 mV} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MN1
L=0.5
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 -30.0 0 1 {name=l_MN1_D lab=DBB}
C {devices/lab_pin.sym} 340.0 0.0 0 0 {name=l_MN1_G lab=DB}
C {devices/lab_pin.sym} 380.0 30.0 0 1 {name=l_MN1_S lab=COMMON}
C {devices/lab_pin.sym} 380.0 0.0 0 1 {name=l_MN1_B lab=VSS}
T {large pair: offset sigma near 7 mV} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP0
L=0.5
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 30.0 0 1 {name=l_MP0_D lab=DB}
C {devices/lab_pin.sym} 700.0 0.0 0 0 {name=l_MP0_G lab=DBB}
C {devices/lab_pin.sym} 740.0 -30.0 0 1 {name=l_MP0_S lab=VDD}
C {devices/lab_pin.sym} 740.0 0.0 0 1 {name=l_MP0_B lab=VDD}
T {L = 0.5 leaks pA, so the floating low side stays put} 700 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MP1
L=0.5
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 30.0 0 1 {name=l_MP1_D lab=DBB}
C {devices/lab_pin.sym} 1060.0 0.0 0 0 {name=l_MP1_G lab=DB}
C {devices/lab_pin.sym} 1100.0 -30.0 0 1 {name=l_MP1_S lab=VDD}
C {devices/lab_pin.sym} 1100.0 0.0 0 1 {name=l_MP1_B lab=VDD}
T {L = 0.5 leaks pA, so the floating low side stays put} 1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MTAIL
L=0.15
W=2.0
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 190.0 0 1 {name=l_MTAIL_D lab=COMMON}
C {devices/lab_pin.sym} -20.0 220.0 0 0 {name=l_MTAIL_G lab=TAIL}
C {devices/lab_pin.sym} 20.0 250.0 0 1 {name=l_MTAIL_S lab=VSS}
C {devices/lab_pin.sym} 20.0 220.0 0 1 {name=l_MTAIL_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 220 0 0 {name=MC0
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 250.0 0 1 {name=l_MC0_D lab=DB}
C {devices/lab_pin.sym} 340.0 220.0 0 0 {name=l_MC0_G lab=VSS}
C {devices/lab_pin.sym} 380.0 190.0 0 1 {name=l_MC0_S lab=RBL}
C {devices/lab_pin.sym} 380.0 220.0 0 1 {name=l_MC0_B lab=VDD}
T {always-on gate pair, so the low side drains its bitline} 340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=MCN0
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 190.0 0 1 {name=l_MCN0_D lab=DB}
C {devices/lab_pin.sym} 700.0 220.0 0 0 {name=l_MCN0_G lab=VDD}
C {devices/lab_pin.sym} 740.0 250.0 0 1 {name=l_MCN0_S lab=RBL}
C {devices/lab_pin.sym} 740.0 220.0 0 1 {name=l_MCN0_B lab=VSS}
T {carries the line below the PMOS threshold} 700 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 220 0 0 {name=MC1
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100.0 250.0 0 1 {name=l_MC1_D lab=DBB}
C {devices/lab_pin.sym} 1060.0 220.0 0 0 {name=l_MC1_G lab=VSS}
C {devices/lab_pin.sym} 1100.0 190.0 0 1 {name=l_MC1_S lab=RBLB}
C {devices/lab_pin.sym} 1100.0 220.0 0 1 {name=l_MC1_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MCN1
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20.0 410.0 0 1 {name=l_MCN1_D lab=DBB}
C {devices/lab_pin.sym} -20.0 440.0 0 0 {name=l_MCN1_G lab=VDD}
C {devices/lab_pin.sym} 20.0 470.0 0 1 {name=l_MCN1_S lab=RBLB}
C {devices/lab_pin.sym} 20.0 440.0 0 1 {name=l_MCN1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 440 0 0 {name=MEQ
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
C {devices/lab_pin.sym} 380.0 470.0 0 1 {name=l_MEQ_D lab=DB}
C {devices/lab_pin.sym} 340.0 440.0 0 0 {name=l_MEQ_G lab=PCH_B}
C {devices/lab_pin.sym} 380.0 410.0 0 1 {name=l_MEQ_S lab=DBB}
C {devices/lab_pin.sym} 380.0 440.0 0 1 {name=l_MEQ_B lab=VDD}
T {on PCH_B, released with the bitline precharge} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 440 0 0 {name=MPR0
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
C {devices/lab_pin.sym} 740.0 470.0 0 1 {name=l_MPR0_D lab=DB}
C {devices/lab_pin.sym} 700.0 440.0 0 0 {name=l_MPR0_G lab=PCH_B}
C {devices/lab_pin.sym} 740.0 410.0 0 1 {name=l_MPR0_S lab=VDD}
C {devices/lab_pin.sym} 740.0 440.0 0 1 {name=l_MPR0_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 440 0 0 {name=MPR1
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
C {devices/lab_pin.sym} 1100.0 470.0 0 1 {name=l_MPR1_D lab=DBB}
C {devices/lab_pin.sym} 1060.0 440.0 0 0 {name=l_MPR1_G lab=PCH_B}
C {devices/lab_pin.sym} 1100.0 410.0 0 1 {name=l_MPR1_S lab=VDD}
C {devices/lab_pin.sym} 1100.0 440.0 0 1 {name=l_MPR1_B lab=VDD}
