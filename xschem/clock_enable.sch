v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPC L=0.18 W=2 nf=1 mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {one pullup of the nand, as strong as the stacked pulldown} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=MPE L=0.18 W=2 nf=1 mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {matches the clock pullup} 40 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNC L=0.15 W=2 nf=1 mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {clock on top of the stack, next to the output} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNE L=0.15 W=2 nf=1 mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {same size as the clock nfet above it} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPO L=0.18 W=4 nf=1 mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {twice the nfet for equal edges} 440 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNO L=0.15 W=2 nf=1 mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {edges under 170 ps into a 30 fF clock load at ss, -40 C} 440 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=clk_b}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -20 -360 0 0 {name=l5 lab=en}
C {lab_pin.sym} 20 -330 0 0 {name=l6 lab=clk_b}
C {lab_pin.sym} 20 -390 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -360 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=clk_b}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=stack}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -20 120 0 0 {name=l13 lab=en}
C {lab_pin.sym} 20 90 0 0 {name=l14 lab=stack}
C {lab_pin.sym} 20 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 380 -200 0 0 {name=l17 lab=clk_b}
C {lab_pin.sym} 420 -170 0 0 {name=l18 lab=clk_on}
C {lab_pin.sym} 420 -230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l21 lab=clk_b}
C {lab_pin.sym} 420 -30 0 0 {name=l22 lab=clk_on}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=en}
C {opin.sym} -400 -120 0 0 {name=p3 lab=clk_on}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
T {pfets 0.18 um long, since at 0.15 um they leak about 44 nA per um of width at ff and 85 C in power-down, and at 0.18 um 0.14 nA} -400 -440 0 0 0.2 0.2 {}
