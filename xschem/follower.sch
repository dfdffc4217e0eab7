v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MF L=1 W=14 nf=1 mult=50
ad=4.06 pd=28.58 as=4.06 ps=28.58
nrd=0.0207 nrs=0.0207
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {700 um2 of gate for offset; wide for about 2.1 mS at 150 uA. 1 um long, since a shorter lvt gate sits 0.2 V lower and leaves the output near 1.05 V at slow, where the ADC's sampling switch distorts: 1 um puts it near 1.26 V} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MS L=2 W=10 nf=1 mult=15
ad=2.9 pd=20.58 as=2.9 ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {fifteen mirror units for 150 uA, which keeps the noise figure at fast under 8.5 dB with the 1.8 pF rotating capacitors; long, since the current source adds nearly as much noise as the follower itself} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CL model=cap_mim_m3_1 W=22.4 L=22.4 MF=60 spiceprefix=X}
T {60 pF puts the output pole near 5 MHz, where the 32 MHz sampler folds only about 10 % more than the follower's white density} 60 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=out}
C {lab_pin.sym} 20 -270 0 0 {name=l5 lab=out}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 20 -330 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 0 70 0 0 {name=l9 lab=out}
C {lab_pin.sym} 0 130 0 0 {name=l10 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p1 lab=in}
C {opin.sym} -400 -220 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=vbp}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=vss}
