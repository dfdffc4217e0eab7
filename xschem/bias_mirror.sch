v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MR L=2 W=10 nf=1 mult=1
ad=2.9 pd=20.58 as=2.9 ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {mirror unit at 10 uA, the same unit as the followers' current sources} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN L=0.15 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {NMOS since vbp sits near 0.27 V at the slow corner} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {minimum, only holds vbp at vdd in power-down} 60 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=bias_en}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 20 -270 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=bias_en}
C {lab_pin.sym} 20 -330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l12 lab=vdd}
C {opin.sym} -400 -260 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 -220 0 0 {name=p2 lab=bias_en}
C {opin.sym} -400 -180 0 0 {name=p3 lab=vbp}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=vss}
