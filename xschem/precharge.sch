v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/mksch.tcl from xschem/src/precharge.tcl} -200 -80 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p_PCH_B lab=PCH_B}
C {devices/iopin.sym} -200 30 0 0 {name=p_WBL lab=WBL}
C {devices/iopin.sym} -200 60 0 0 {name=p_WBLB lab=WBLB}
C {devices/iopin.sym} -200 90 0 0 {name=p_RBL lab=RBL}
C {devices/iopin.sym} -200 120 0 0 {name=p_RBLB lab=RBLB}
C {devices/iopin.sym} -200 150 0 0 {name=p_VDD lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MRP0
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
C {devices/lab_pin.sym} 20.0 30.0 0 1 {name=l_MRP0_D lab=RBL}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l_MRP0_G lab=PCH_B}
C {devices/lab_pin.sym} 20.0 -30.0 0 1 {name=l_MRP0_S lab=VDD}
C {devices/lab_pin.sym} 20.0 0.0 0 1 {name=l_MRP0_B lab=VDD}
T {hvt: off for a stopped high clock, so it must not lift the low read line} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 0 0 0 {name=MRP1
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
C {devices/lab_pin.sym} 380.0 30.0 0 1 {name=l_MRP1_D lab=RBLB}
C {devices/lab_pin.sym} 340.0 0.0 0 0 {name=l_MRP1_G lab=PCH_B}
C {devices/lab_pin.sym} 380.0 -30.0 0 1 {name=l_MRP1_S lab=VDD}
C {devices/lab_pin.sym} 380.0 0.0 0 1 {name=l_MRP1_B lab=VDD}
T {hvt: same reason} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 0 0 0 {name=MREQ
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
C {devices/lab_pin.sym} 740.0 30.0 0 1 {name=l_MREQ_D lab=RBL}
C {devices/lab_pin.sym} 700.0 0.0 0 0 {name=l_MREQ_G lab=PCH_B}
C {devices/lab_pin.sym} 740.0 -30.0 0 1 {name=l_MREQ_S lab=RBLB}
C {devices/lab_pin.sym} 740.0 0.0 0 1 {name=l_MREQ_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 0 0 0 {name=MWP0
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
C {devices/lab_pin.sym} 1100.0 30.0 0 1 {name=l_MWP0_D lab=WBL}
C {devices/lab_pin.sym} 1060.0 0.0 0 0 {name=l_MWP0_G lab=PCH_B}
C {devices/lab_pin.sym} 1100.0 -30.0 0 1 {name=l_MWP0_S lab=VDD}
C {devices/lab_pin.sym} 1100.0 0.0 0 1 {name=l_MWP0_B lab=VDD}
T {full-swing recovery within the 3 ns low phase} 1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 220 0 0 {name=MWP1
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
C {devices/lab_pin.sym} 20.0 250.0 0 1 {name=l_MWP1_D lab=WBLB}
C {devices/lab_pin.sym} -20.0 220.0 0 0 {name=l_MWP1_G lab=PCH_B}
C {devices/lab_pin.sym} 20.0 190.0 0 1 {name=l_MWP1_S lab=VDD}
C {devices/lab_pin.sym} 20.0 220.0 0 1 {name=l_MWP1_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 220 0 0 {name=MWEQ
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
C {devices/lab_pin.sym} 380.0 250.0 0 1 {name=l_MWEQ_D lab=WBL}
C {devices/lab_pin.sym} 340.0 220.0 0 0 {name=l_MWEQ_G lab=PCH_B}
C {devices/lab_pin.sym} 380.0 190.0 0 1 {name=l_MWEQ_S lab=WBLB}
C {devices/lab_pin.sym} 380.0 220.0 0 1 {name=l_MWEQ_B lab=VDD}
