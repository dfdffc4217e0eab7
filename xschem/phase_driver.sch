v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=1.26 nf=1 mult=1
ad=0.3654 pd=3.1 as=0.3654 ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {enable nand, three in the stack} 40 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=eb}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ring}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2 L=0.15 W=1.26 nf=1 mult=1
ad=0.3654 pd=3.1 as=0.3654 ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {same as MN1} 240 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=x2}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=journey}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN3 L=0.15 W=1.26 nf=1 mult=1
ad=0.3654 pd=3.1 as=0.3654 ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {ready at the rail end, it arrives last} 440 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=x2}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=ready}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {single pfet pulls up, rise is not critical} 640 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=eb}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=ring}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {same as MP1} 840 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=eb}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=journey}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {same as MP1} 40 230 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=eb}
C {lab_pin.sym} 20 270 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=ready}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN4 L=0.15 W=0.6 nf=1 mult=1
ad=0.174 pd=1.78 as=0.174 ps=1.78
nrd=0.4833 nrs=0.4833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {true chain, first stage} 240 230 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 0 {name=l25 lab=t1}
C {lab_pin.sym} 220 330 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=l27 lab=eb}
C {lab_pin.sym} 220 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MP4 L=0.18 W=1.6 nf=1 mult=1
ad=0.464 pd=3.78 as=0.464 ps=3.78
nrd=0.1813 nrs=0.1813
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {off in power-down, so 0.18 um long, and wider for the same drive} 440 230 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=t1}
C {lab_pin.sym} 420 270 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l31 lab=eb}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN5 L=0.15 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {true chain, second stage} 640 230 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=t2}
C {lab_pin.sym} 620 330 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l35 lab=t1}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP5 L=0.15 W=4.5 nf=1 mult=1
ad=1.305 pd=9.58 as=1.305 ps=9.58
nrd=0.0644 nrs=0.0644
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {about twice the nfet} 840 230 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 330 0 0 {name=l37 lab=t2}
C {lab_pin.sym} 820 270 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l39 lab=t1}
C {lab_pin.sym} 820 300 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN6 L=0.15 W=5 nf=1 mult=1
ad=1.45 pd=10.58 as=1.45 ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {switch gates, 200 ps edges at the slow corner} 40 530 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=on}
C {lab_pin.sym} 20 630 0 0 {name=l42 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l43 lab=t2}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MP6 L=0.18 W=22 nf=1 mult=1
ad=6.38 pd=44.58 as=6.38 ps=44.58
nrd=0.0132 nrs=0.0132
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {off in power-down, where 18 um at 0.15 um leaked 0.77 uA at ff and 85 C, so 0.18 um long and 22 um wide to keep the rise into the nfet gates} 240 530 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 630 0 0 {name=l45 lab=on}
C {lab_pin.sym} 220 570 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l47 lab=t2}
C {lab_pin.sym} 220 600 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN7 L=0.15 W=1.1 nf=1 mult=1
ad=0.319 pd=2.78 as=0.319 ps=2.78
nrd=0.2636 nrs=0.2636
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {complement chain, one stage short, so a larger first stage} 440 530 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l49 lab=c1}
C {lab_pin.sym} 420 630 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l51 lab=eb}
C {lab_pin.sym} 420 600 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MP7 L=0.18 W=2.9 nf=1 mult=1
ad=0.841 pd=6.38 as=0.841 ps=6.38
nrd=0.1 nrs=0.1
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {off in power-down, so 0.18 um long, and wider for the same drive} 640 530 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 630 0 0 {name=l53 lab=c1}
C {lab_pin.sym} 620 570 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l55 lab=eb}
C {lab_pin.sym} 620 600 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN8 L=0.15 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {switch gates, 200 ps edges at the slow corner} 840 530 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=on_b}
C {lab_pin.sym} 820 630 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l59 lab=c1}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MP8 L=0.15 W=11 nf=1 mult=1
ad=3.19 pd=22.58 as=3.19 ps=22.58
nrd=0.0264 nrs=0.0264
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {rise of the pfet gates within 200 ps at the slow corner} 40 830 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 930 0 0 {name=l61 lab=on_b}
C {lab_pin.sym} 20 870 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l63 lab=c1}
C {lab_pin.sym} 20 900 0 0 {name=l64 lab=vdd}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ring}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=journey}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=ready}
C {opin.sym} -400 -180 0 0 {name=p4 lab=on}
C {opin.sym} -400 -140 0 0 {name=p5 lab=on_b}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
