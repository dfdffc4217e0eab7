v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=2.5 nf=1 mult=1
ad=0.725 pd=5.58 as=0.725 ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {enable nand, three in the stack, with ready next to eb since it arrives last} 40 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=eb}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ready}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2 L=0.15 W=2.5 nf=1 mult=1
ad=0.725 pd=5.58 as=0.725 ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {same as MN1} 240 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=x2}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=journey}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN3 L=0.15 W=2.5 nf=1 mult=1
ad=0.725 pd=5.58 as=0.725 ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {ring at the rail end, settled a gap before ready} 440 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=x2}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=ring}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP1 L=0.15 W=1.7 nf=1 mult=1
ad=0.493 pd=3.98 as=0.493 ps=3.98
nrd=0.1706 nrs=0.1706
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {single pfet pulls up, rise is not critical} 640 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=eb}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=ring}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP2 L=0.15 W=1.7 nf=1 mult=1
ad=0.493 pd=3.98 as=0.493 ps=3.98
nrd=0.1706 nrs=0.1706
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {same as MP1} 840 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=eb}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=journey}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP3 L=0.15 W=1.7 nf=1 mult=1
ad=0.493 pd=3.98 as=0.493 ps=3.98
nrd=0.1706 nrs=0.1706
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {same as MP1} 40 230 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=eb}
C {lab_pin.sym} 20 270 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=ready}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN4 L=0.15 W=1.2 nf=1 mult=1
ad=0.348 pd=2.98 as=0.348 ps=2.98
nrd=0.2417 nrs=0.2417
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {true chain, first stage} 240 230 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 0 {name=l25 lab=t1}
C {lab_pin.sym} 220 330 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=l27 lab=eb}
C {lab_pin.sym} 220 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MP4 L=0.18 W=3.2 nf=1 mult=1
ad=0.928 pd=6.98 as=0.928 ps=6.98
nrd=0.0906 nrs=0.0906
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {off in power-down, so 0.18 um long, and wider for the same drive} 440 230 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=t1}
C {lab_pin.sym} 420 270 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l31 lab=eb}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN5 L=0.15 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {true chain, second stage} 640 230 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=t2}
C {lab_pin.sym} 620 330 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l35 lab=t1}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP5 L=0.15 W=9 nf=1 mult=1
ad=2.61 pd=18.58 as=2.61 ps=18.58
nrd=0.0322 nrs=0.0322
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {about twice the nfet, for a sharp fall into the output pfet} 840 230 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 330 0 0 {name=l37 lab=t2}
C {lab_pin.sym} 820 270 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l39 lab=t1}
C {lab_pin.sym} 820 300 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN6 L=0.15 W=11 nf=1 mult=1
ad=3.19 pd=22.58 as=3.19 ps=22.58
nrd=0.0264 nrs=0.0264
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {switch gates on the drawn kernel's phase line, fall within 200 ps at the slow corner} 40 530 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=on}
C {lab_pin.sym} 20 630 0 0 {name=l42 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l43 lab=t2}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MP6 L=0.18 W=56 nf=1 mult=1
ad=16.24 pd=112.58 as=16.24 ps=112.58
nrd=0.0052 nrs=0.0052
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {off in power-down, where 18 um at 0.15 um leaked 0.77 uA at ff and 85 C, so 0.18 um long, and 56 um wide for the rise on the drawn kernel's phase line} 240 530 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 630 0 0 {name=l45 lab=on}
C {lab_pin.sym} 220 570 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l47 lab=t2}
C {lab_pin.sym} 220 600 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN7 L=0.15 W=2.5 nf=1 mult=1
ad=0.725 pd=5.58 as=0.725 ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {complement chain, one stage short, so a larger first stage} 440 530 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l49 lab=c1}
C {lab_pin.sym} 420 630 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l51 lab=eb}
C {lab_pin.sym} 420 600 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MP7 L=0.18 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {off in power-down, so 0.18 um long, and wider for the same drive} 640 530 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 630 0 0 {name=l53 lab=c1}
C {lab_pin.sym} 620 570 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l55 lab=eb}
C {lab_pin.sym} 620 600 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN8 L=0.15 W=10 nf=1 mult=1
ad=2.9 pd=20.58 as=2.9 ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {switch gates on the drawn kernel's phase line, fall within 200 ps at the slow corner} 840 530 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=on_b}
C {lab_pin.sym} 820 630 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l59 lab=c1}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MP8 L=0.15 W=38 nf=1 mult=1
ad=11.02 pd=76.58 as=11.02 ps=76.58
nrd=0.0076 nrs=0.0076
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {rise of the pfet gates within 200 ps at the slow corner, on in power-down, so 0.15 um long} 40 830 0 0 0 0.2 0.2 {}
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
