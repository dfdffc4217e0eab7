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
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {same as MN1} 440 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=y}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=c}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP1 L=0.15 W=1.5 nf=1 mult=1
ad=0.435 pd=3.58 as=0.435 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {stack of three, whose rise into two drivers' nands sets most of the gap, sized for 0.75 ns at slow and 0.37 ns at fast} 640 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=a}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP2 L=0.15 W=1.5 nf=1 mult=1
ad=0.435 pd=3.58 as=0.435 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {same as MP1} 840 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=x2}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=b}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP3 L=0.15 W=1.5 nf=1 mult=1
ad=0.435 pd=3.58 as=0.435 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {same as MP1} 40 230 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=y}
C {lab_pin.sym} 20 270 0 0 {name=l22 lab=x2}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=c}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vdd}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=c}
C {opin.sym} -400 -180 0 0 {name=p4 lab=y}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
