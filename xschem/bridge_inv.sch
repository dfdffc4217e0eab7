v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP L=0.18 W=12 nf=1 mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0.024 nrs=0.024
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {rise near 130 ps into six share_tg gates at ss, -40 C, after a 100 ps bridge edge} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN L=0.15 W=5 nf=1 mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {fall under 100 ps into the same load} 40 40 0 0 0.2 0.2 {}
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
T {pfets 0.18 um long, since at 0.15 um they leak about 44 nA per um of width at ff and 85 C in power-down, and at 0.18 um 0.14 nA} -400 -440 0 0 0.2 0.2 {}
