v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {minimum, parallel pull-down} 40 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=y}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {same as MN1} 240 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=y}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=b}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1 L=0.18 W=1.68 nf=1 mult=1
ad=0.4872 pd=3.94 as=0.4872 ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {stack of two, twice the inverter pfet} 440 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=a}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 L=0.18 W=1.68 nf=1 mult=1
ad=0.4872 pd=3.94 as=0.4872 ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {same as MP1} 640 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=b}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=b}
C {opin.sym} -400 -220 0 0 {name=p3 lab=y}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
T {pfets 0.18 um long, since at 0.15 um they leak about 44 nA per um of width at ff and 85 C, and at 0.18 um 0.14 nA} -400 -400 0 0 0.2 0.2 {}
