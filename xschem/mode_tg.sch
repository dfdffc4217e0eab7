v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MN L=0.15 W=60 nf=1 mult=1
ad=17.4 pd=120.58 as=17.4 ps=120.58
nrd=0.0048 nrs=0.0048
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {six share legs: Ron 23 ohm at ss, -40 C, 1.62 V with the node at vcm, 0.28 ns on the 12 pF switched part} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MP L=0.35 W=30 nf=1 mult=1
ad=8.7 pd=60.58 as=8.7 ps=60.58
nrd=0.0097 nrs=0.0097
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {six share legs, as the nfet; they hold Ron near 50 ohm with the node 0.16 V above vcm} 60 90 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=on}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=on_b}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=b}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=on}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=on_b}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vss}
