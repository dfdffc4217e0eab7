v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP L=0.18 W=2 nf=1 mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {twice the nfet for equal edges} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN L=0.15 W=1 nf=1 mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=y}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=y}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=a}
C {opin.sym} 200 -100 0 0 {name=p2 lab=y}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=vss}
T {pfets 0.18 um long, since at 0.15 um they leak about 44 nA per um of width at ff and 85 C, and at 0.18 um 0.14 nA} -400 -400 0 0 0.2 0.2 {}
