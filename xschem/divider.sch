v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -100 0 0 {name=MPI1 L=0.18 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {twice the nfet} -540 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 100 0 0 {name=MNI1 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {minimum, drives two small gates} -540 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=MPI2 L=0.18 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {small, so that the pre pin sees little more than one switch gate} -240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MNI2 L=0.15 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {half the pfet} -240 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 300 0 0 {name=MPI3 L=0.18 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd=0.0363 nrs=0.0363
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {pulls up the gates of MNP, MNT and the next inverter in about a nanosecond} -240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 500 0 0 {name=MNI3 L=2 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {weak, so that pre_on falls over a few ns and MNT opens well before MNP and MPP; the idle leg then rises at most 0.18 V above vdd} -240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 300 0 0 {name=MPI4 L=0.18 W=16 nf=1 mult=1
ad=4.64 pd=32.58 as=4.64 ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {drives the 510 um precharge pfet in a few ns} -540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 500 0 0 {name=MNI4 L=0.15 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd=0.0363 nrs=0.0363
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {half the pfet} -540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPK L=0.18 W=16 nf=1 mult=1
ad=4.64 pd=32.58 as=4.64 ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {about twice the NMOS on resistance, so the switches keep the 2:1 ratio} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RK1
W=0.69
L=57.2
model=res_high_po
spiceprefix=X
mult=1}
T {30 kOhm units, three give 20 uA; the 20 kOhm Thevenin holds vcm within about 11 mV while the kernel's common mode settles after precharge} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=RK2
W=0.69
L=57.2
model=res_high_po
spiceprefix=X
mult=1}
T {same unit, so the ratio tracks} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=RK3
W=0.69
L=57.2
model=res_high_po
spiceprefix=X
mult=1}
T {same unit} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNK L=0.15 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd=0.0363 nrs=0.0363
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {about 100 ohm against 30 kOhm} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MPP L=0.35 W=85 nf=1 mult=6
ad=24.65 pd=170.58 as=24.65 ps=170.58
nrd=0.0034 nrs=0.0034
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {six units, about twice the NMOS on resistance; L = 0.35 since L = 0.15 leaks 0.8 uA into vcm at 85 C} 460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=RP1
W=16
L=10.3
model=res_high_po
spiceprefix=X
mult=1}
T {225 ohm units for 150 ohm Thevenin, which brings 224 pF to vcm within 0.2 % in 0.25 us; 16 um wide for 2.7 mA} 460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -100 0 0 {name=RP2
W=16
L=10.3
model=res_high_po
spiceprefix=X
mult=1}
T {same unit, so the ratio tracks} 460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=RP3
W=16
L=10.3
model=res_high_po
spiceprefix=X
mult=1}
T {same unit} 460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNP L=0.15 W=20 nf=1 mult=6
ad=5.8 pd=40.58 as=5.8 ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {six units, under 8 ohm at 2.7 mA} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNT L=0.15 W=20 nf=1 mult=6
ad=5.8 pd=40.58 as=5.8 ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {tap switch, six units; with its source at vcm it turns off before MNP and MPP, so the leg's switch-off gap and charge land on pre_tap} 860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CD model=cap_mim_m3_1 W=22.4 L=22.4 MF=20 spiceprefix=X}
T {20 pF holds vcm against kernel kicks} 860 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 -70 0 0 {name=l1 lab=div_en_b}
C {lab_pin.sym} -620 -100 0 0 {name=l2 lab=div_en}
C {lab_pin.sym} -580 -130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -580 -100 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -580 70 0 0 {name=l5 lab=div_en_b}
C {lab_pin.sym} -620 100 0 0 {name=l6 lab=div_en}
C {lab_pin.sym} -580 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -580 100 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -280 -70 0 0 {name=l9 lab=pre_b}
C {lab_pin.sym} -320 -100 0 0 {name=l10 lab=pre}
C {lab_pin.sym} -280 -130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -280 -100 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -280 70 0 0 {name=l13 lab=pre_b}
C {lab_pin.sym} -320 100 0 0 {name=l14 lab=pre}
C {lab_pin.sym} -280 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -280 100 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 20 -370 0 0 {name=l17 lab=keep_top}
C {lab_pin.sym} -20 -400 0 0 {name=l18 lab=div_en_b}
C {lab_pin.sym} 20 -430 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 -400 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 0 -230 0 0 {name=l21 lab=keep_top}
C {lab_pin.sym} 0 -170 0 0 {name=l22 lab=keep_mid}
C {lab_pin.sym} -20 -200 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 0 -130 0 0 {name=l24 lab=keep_mid}
C {lab_pin.sym} 0 -70 0 0 {name=l25 lab=vcm}
C {lab_pin.sym} -20 -100 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 0 70 0 0 {name=l27 lab=vcm}
C {lab_pin.sym} 0 130 0 0 {name=l28 lab=keep_bot}
C {lab_pin.sym} -20 100 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l30 lab=keep_bot}
C {lab_pin.sym} -20 300 0 0 {name=l31 lab=div_en}
C {lab_pin.sym} 20 330 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 420 -370 0 0 {name=l34 lab=pre_top}
C {lab_pin.sym} 380 -400 0 0 {name=l35 lab=pre_on_b}
C {lab_pin.sym} 420 -430 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 420 -400 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 400 -230 0 0 {name=l38 lab=pre_top}
C {lab_pin.sym} 400 -170 0 0 {name=l39 lab=pre_mid}
C {lab_pin.sym} 380 -200 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 400 -130 0 0 {name=l41 lab=pre_mid}
C {lab_pin.sym} 400 -70 0 0 {name=l42 lab=pre_tap}
C {lab_pin.sym} 380 -100 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 400 70 0 0 {name=l44 lab=pre_tap}
C {lab_pin.sym} 400 130 0 0 {name=l45 lab=pre_bot}
C {lab_pin.sym} 380 100 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l47 lab=pre_bot}
C {lab_pin.sym} 380 300 0 0 {name=l48 lab=pre_on}
C {lab_pin.sym} 420 330 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 800 -30 0 0 {name=l51 lab=vcm}
C {lab_pin.sym} 800 30 0 0 {name=l52 lab=vss}
C {lab_pin.sym} -280 330 0 0 {name=l53 lab=pre_on}
C {lab_pin.sym} -320 300 0 0 {name=l54 lab=pre_b}
C {lab_pin.sym} -280 270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} -280 300 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} -280 470 0 0 {name=l57 lab=pre_on}
C {lab_pin.sym} -320 500 0 0 {name=l58 lab=pre_b}
C {lab_pin.sym} -280 530 0 0 {name=l59 lab=vss}
C {lab_pin.sym} -280 500 0 0 {name=l60 lab=vss}
C {lab_pin.sym} -580 330 0 0 {name=l61 lab=pre_on_b}
C {lab_pin.sym} -620 300 0 0 {name=l62 lab=pre_on}
C {lab_pin.sym} -580 270 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} -580 300 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} -580 470 0 0 {name=l65 lab=pre_on_b}
C {lab_pin.sym} -620 500 0 0 {name=l66 lab=pre_on}
C {lab_pin.sym} -580 530 0 0 {name=l67 lab=vss}
C {lab_pin.sym} -580 500 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l69 lab=pre_tap}
C {lab_pin.sym} 780 300 0 0 {name=l70 lab=pre_on}
C {lab_pin.sym} 820 330 0 0 {name=l71 lab=vcm}
C {lab_pin.sym} 820 300 0 0 {name=l72 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p1 lab=div_en}
C {ipin.sym} -400 -220 0 0 {name=p2 lab=pre}
C {opin.sym} -400 -180 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=vss}
T {pfets 0.18 um long, since at 0.15 um they leak about 44 nA per um of width at ff and 85 C in power-down, and at 0.18 um 0.14 nA} -400 -440 0 0 0.2 0.2 {}
