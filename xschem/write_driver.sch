v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/mksch.tcl from xschem/src/write_driver.tcl} -200 -80 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p_WD lab=WD}
C {devices/ipin.sym} -200 30 0 0 {name=p_D lab=D}
C {devices/ipin.sym} -200 60 0 0 {name=p_D_B lab=D_B}
C {devices/iopin.sym} -200 90 0 0 {name=p_WBL lab=WBL}
C {devices/iopin.sym} -200 120 0 0 {name=p_WBLB lab=WBLB}
C {devices/iopin.sym} -200 150 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MDL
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
C {devices/lab_pin.sym} 20.0 -30.0 0 1 {name=l_MDL_D lab=WBLB}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l_MDL_G lab=D}
C {devices/lab_pin.sym} 20.0 30.0 0 1 {name=l_MDL_S lab=FOOT}
C {devices/lab_pin.sym} 20.0 0.0 0 1 {name=l_MDL_B lab=VSS}
T {D high writes Q high through WBLB} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MDH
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
C {devices/lab_pin.sym} 380.0 -30.0 0 1 {name=l_MDH_D lab=WBL}
C {devices/lab_pin.sym} 340.0 0.0 0 0 {name=l_MDH_G lab=D_B}
C {devices/lab_pin.sym} 380.0 30.0 0 1 {name=l_MDH_S lab=FOOT}
C {devices/lab_pin.sym} 380.0 0.0 0 1 {name=l_MDH_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MWD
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740.0 -30.0 0 1 {name=l_MWD_D lab=FOOT}
C {devices/lab_pin.sym} 700.0 0.0 0 0 {name=l_MWD_G lab=WD}
C {devices/lab_pin.sym} 740.0 30.0 0 1 {name=l_MWD_S lab=VSS}
C {devices/lab_pin.sym} 740.0 0.0 0 1 {name=l_MWD_B lab=VSS}
T {column select foot, twice the data pair} 700 50 0 0 0.2 0.2 {}
