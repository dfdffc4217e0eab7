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
T {enable inverter, minimum} 40 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=eb}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1 L=0.18 W=0.84 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {twice the nfet} 240 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=eb}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=en}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 L=0.18 W=0.84 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {sets the latch only while clk is low} 440 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=x1}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=eb}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3 L=0.18 W=0.84 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {same as MP2} 640 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=l}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {clears the latch while the inner clock bar is high} 840 -70 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=l}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=x2}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=eb}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {same as MN2} 40 230 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=x2}
C {lab_pin.sym} 20 330 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=ckb}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {latch output inverter} 240 230 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 0 {name=l25 lab=lb}
C {lab_pin.sym} 220 330 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=l27 lab=l}
C {lab_pin.sym} 220 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MP4 L=0.18 W=0.84 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {twice the nfet} 440 230 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=lb}
C {lab_pin.sym} 420 270 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l31 lab=l}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MP5 L=0.18 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {keeper, on while clk is high} 640 230 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 330 0 0 {name=l33 lab=x3}
C {lab_pin.sym} 620 270 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l35 lab=lb}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP6 L=0.18 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {minimum, keeper} 840 230 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 330 0 0 {name=l37 lab=l}
C {lab_pin.sym} 820 270 0 0 {name=l38 lab=x3}
C {lab_pin.sym} 780 300 0 0 {name=l39 lab=ckb}
C {lab_pin.sym} 820 300 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {minimum, keeper} 40 530 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=l}
C {lab_pin.sym} 20 630 0 0 {name=l42 lab=x4}
C {lab_pin.sym} -20 600 0 0 {name=l43 lab=lb}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {minimum, keeper} 240 530 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 570 0 0 {name=l45 lab=x4}
C {lab_pin.sym} 220 630 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l47 lab=clk}
C {lab_pin.sym} 220 600 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {inner clock bar, held high while en and the latch are low, so nothing toggles when stopped} 440 530 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l49 lab=ckb}
C {lab_pin.sym} 420 630 0 0 {name=l50 lab=x5}
C {lab_pin.sym} 380 600 0 0 {name=l51 lab=en}
C {lab_pin.sym} 420 600 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {same as MN7} 640 530 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=l53 lab=ckb}
C {lab_pin.sym} 620 630 0 0 {name=l54 lab=x5}
C {lab_pin.sym} 580 600 0 0 {name=l55 lab=l}
C {lab_pin.sym} 620 600 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {clk at the rail end keeps the stack node still when stopped} 840 530 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=x5}
C {lab_pin.sym} 820 630 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l59 lab=clk}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MP7 L=0.18 W=0.84 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {twice the nfets} 40 830 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 930 0 0 {name=l61 lab=ckb}
C {lab_pin.sym} 20 870 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l63 lab=clk}
C {lab_pin.sym} 20 900 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MP8 L=0.18 W=0.84 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {same as MP7} 240 830 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 930 0 0 {name=l65 lab=x6}
C {lab_pin.sym} 220 870 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 180 900 0 0 {name=l67 lab=en}
C {lab_pin.sym} 220 900 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MP9 L=0.18 W=0.84 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {same as MP7} 440 830 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 930 0 0 {name=l69 lab=ckb}
C {lab_pin.sym} 420 870 0 0 {name=l70 lab=x6}
C {lab_pin.sym} 380 900 0 0 {name=l71 lab=l}
C {lab_pin.sym} 420 900 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MN10 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {output nand, latch input on the output side for the same reason} 640 830 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 0 {name=l73 lab=g}
C {lab_pin.sym} 620 930 0 0 {name=l74 lab=x7}
C {lab_pin.sym} 580 900 0 0 {name=l75 lab=l}
C {lab_pin.sym} 620 900 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MN11 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {same as MN10} 840 830 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 870 0 0 {name=l77 lab=x7}
C {lab_pin.sym} 820 930 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 780 900 0 0 {name=l79 lab=clk}
C {lab_pin.sym} 820 900 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP10 L=0.18 W=0.84 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {single pfet pulls up} 40 1130 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1230 0 0 {name=l81 lab=g}
C {lab_pin.sym} 20 1170 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l83 lab=l}
C {lab_pin.sym} 20 1200 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MP11 L=0.18 W=0.84 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {same as MP10} 240 1130 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1230 0 0 {name=l85 lab=g}
C {lab_pin.sym} 220 1170 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 180 1200 0 0 {name=l87 lab=clk}
C {lab_pin.sym} 220 1200 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MN12 L=0.15 W=1.5 nf=1 mult=1
ad=0.435 pd=3.58 as=0.435 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {drives the clocks of seven flip-flops} 440 1130 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 0 {name=l89 lab=gclk}
C {lab_pin.sym} 420 1230 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l91 lab=g}
C {lab_pin.sym} 420 1200 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MP12 L=0.18 W=3 nf=1 mult=1
ad=0.87 pd=6.58 as=0.87 ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {twice the nfet} 640 1130 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1230 0 0 {name=l93 lab=gclk}
C {lab_pin.sym} 620 1170 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l95 lab=g}
C {lab_pin.sym} 620 1200 0 0 {name=l96 lab=vdd}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=en}
C {opin.sym} -400 -220 0 0 {name=p3 lab=gclk}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
T {pfets 0.18 um long, since at 0.15 um they leak about 44 nA per um of width at ff and 85 C, and at 0.18 um 0.14 nA} -400 -400 0 0 0.2 0.2 {}
