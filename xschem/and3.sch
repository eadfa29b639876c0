v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/mksch.tcl from xschem/src/and3.tcl} -200 -80 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p_A lab=A}
C {devices/ipin.sym} -200 30 0 0 {name=p_B lab=B}
C {devices/ipin.sym} -200 60 0 0 {name=p_C lab=C}
C {devices/opin.sym} -200 90 0 0 {name=p_Y lab=Y}
C {devices/iopin.sym} -200 120 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 150 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA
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
C {devices/lab_pin.sym} 20.0 30.0 0 1 {name=l_MPA_D lab=YB}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l_MPA_G lab=A}
C {devices/lab_pin.sym} 20.0 -30.0 0 1 {name=l_MPA_S lab=VDD}
C {devices/lab_pin.sym} 20.0 0.0 0 1 {name=l_MPA_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 0 0 0 {name=MPB
L=0.35
W=4.0
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 30.0 0 1 {name=l_MPB_D lab=YB}
C {devices/lab_pin.sym} 340.0 0.0 0 0 {name=l_MPB_G lab=B}
C {devices/lab_pin.sym} 380.0 -30.0 0 1 {name=l_MPB_S lab=VDD}
C {devices/lab_pin.sym} 380.0 0.0 0 1 {name=l_MPB_B lab=VDD}
T {lvt lifts the threshold; no leakage, since YB is high in standby} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MPC
L=0.35
W=4.0
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 30.0 0 1 {name=l_MPC_D lab=YB}
C {devices/lab_pin.sym} 700.0 0.0 0 0 {name=l_MPC_G lab=C}
C {devices/lab_pin.sym} 740.0 -30.0 0 1 {name=l_MPC_S lab=VDD}
C {devices/lab_pin.sym} 740.0 0.0 0 1 {name=l_MPC_B lab=VDD}
T {lvt lifts the threshold; no leakage, since YB is high in standby} 700 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MNB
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
C {devices/lab_pin.sym} 1100.0 -30.0 0 1 {name=l_MNB_D lab=YB}
C {devices/lab_pin.sym} 1060.0 0.0 0 0 {name=l_MNB_G lab=B}
C {devices/lab_pin.sym} 1100.0 30.0 0 1 {name=l_MNB_S lab=N1}
C {devices/lab_pin.sym} 1100.0 0.0 0 1 {name=l_MNB_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNC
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
C {devices/lab_pin.sym} 20.0 190.0 0 1 {name=l_MNC_D lab=N1}
C {devices/lab_pin.sym} -20.0 220.0 0 0 {name=l_MNC_G lab=C}
C {devices/lab_pin.sym} 20.0 250.0 0 1 {name=l_MNC_S lab=N2}
C {devices/lab_pin.sym} 20.0 220.0 0 1 {name=l_MNC_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=MNA
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380.0 190.0 0 1 {name=l_MNA_D lab=N2}
C {devices/lab_pin.sym} 340.0 220.0 0 0 {name=l_MNA_G lab=A}
C {devices/lab_pin.sym} 380.0 250.0 0 1 {name=l_MNA_S lab=VSS}
C {devices/lab_pin.sym} 380.0 220.0 0 1 {name=l_MNA_B lab=VSS}
T {SE at the foot, so B and C see the full stack} 340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=MNY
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
C {devices/lab_pin.sym} 740.0 190.0 0 1 {name=l_MNY_D lab=Y}
C {devices/lab_pin.sym} 700.0 220.0 0 0 {name=l_MNY_G lab=YB}
C {devices/lab_pin.sym} 740.0 250.0 0 1 {name=l_MNY_S lab=VSS}
C {devices/lab_pin.sym} 740.0 220.0 0 1 {name=l_MNY_B lab=VSS}
T {tail gate down within 60 ps} 700 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 220 0 0 {name=MPY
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
C {devices/lab_pin.sym} 1100.0 250.0 0 1 {name=l_MPY_D lab=Y}
C {devices/lab_pin.sym} 1060.0 220.0 0 0 {name=l_MPY_G lab=YB}
C {devices/lab_pin.sym} 1100.0 190.0 0 1 {name=l_MPY_S lab=VDD}
C {devices/lab_pin.sym} 1100.0 220.0 0 1 {name=l_MPY_B lab=VDD}
