v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=spad}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=inject}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=spad_block}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=read}
C {opin.sym} -400 -480 0 0 {name=p5 lab=event}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vdd18}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vss}
T {------------------------------------------------------------
frontend.sch      SPAD sense, inject and event one-shot
------------------------------------------------------------} -400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0EN
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=spad_block}
C {lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=p0_EN}
C {lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MP1EN
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 1 {name=l12 sig_type=std_logic lab=p0_EN}
C {lab_pin.sym} -20 120 0 0 {name=l13 sig_type=std_logic lab=read}
C {lab_pin.sym} 20 150 0 1 {name=l14 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 120 0 1 {name=l15 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN0EN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 1 {name=l16 sig_type=std_logic lab=enable}
C {lab_pin.sym} -20 240 0 0 {name=l17 sig_type=std_logic lab=spad_block}
C {lab_pin.sym} 20 270 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 240 0 0 {name=MN1EN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 170 210 0 1 {name=l20 sig_type=std_logic lab=enable}
C {lab_pin.sym} 130 240 0 0 {name=l21 sig_type=std_logic lab=read}
C {lab_pin.sym} 170 270 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 240 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 470 0 0 0 {name=MPASENSE
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 490 -30 0 1 {name=l24 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 450 0 0 0 {name=l25 sig_type=std_logic lab=spad}
C {lab_pin.sym} 490 30 0 1 {name=l26 sig_type=std_logic lab=spad_n}
C {lab_pin.sym} 490 0 0 1 {name=l27 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MPBSENSE
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 -30 0 1 {name=l28 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 600 0 0 0 {name=l29 sig_type=std_logic lab=enable}
C {lab_pin.sym} 640 30 0 1 {name=l30 sig_type=std_logic lab=spad_n}
C {lab_pin.sym} 640 0 0 1 {name=l31 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 470 120 0 0 {name=MNASENSE
L=0.15
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 490 90 0 1 {name=l32 sig_type=std_logic lab=spad_n}
C {lab_pin.sym} 450 120 0 0 {name=l33 sig_type=std_logic lab=spad}
C {lab_pin.sym} 490 150 0 1 {name=l34 sig_type=std_logic lab=n_SENSE}
C {lab_pin.sym} 490 120 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 470 240 0 0 {name=MNBSENSE
L=0.15
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 490 210 0 1 {name=l36 sig_type=std_logic lab=n_SENSE}
C {lab_pin.sym} 450 240 0 0 {name=l37 sig_type=std_logic lab=enable}
C {lab_pin.sym} 490 270 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 490 240 0 1 {name=l39 sig_type=std_logic lab=vss}
T {weak PMOS: low threshold, little crowbar on the slow anode tail} 450 320 0 0 0.2 0.2 {}
T {W = 3 pull-down: offsets the keeper's load on the firing edge} 450 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 470 420 0 0 {name=MPKEEP
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 490 390 0 1 {name=l188 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 450 420 0 0 {name=l189 sig_type=std_logic lab=fired}
C {lab_pin.sym} 490 450 0 1 {name=l190 sig_type=std_logic lab=spad_n}
C {lab_pin.sym} 490 420 0 1 {name=l191 sig_type=std_logic lab=vdd18}
T {keeper, on while armed: about 0.2 V of hysteresis on the anode} 450 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 470 600 0 0 {name=MPFIRED
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 490 570 0 1 {name=l192 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 450 600 0 0 {name=l193 sig_type=std_logic lab=spad_n}
C {lab_pin.sym} 490 630 0 1 {name=l194 sig_type=std_logic lab=fired}
C {lab_pin.sym} 490 600 0 1 {name=l195 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 470 720 0 0 {name=MNFIRED
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 490 690 0 1 {name=l196 sig_type=std_logic lab=fired}
C {lab_pin.sym} 450 720 0 0 {name=l197 sig_type=std_logic lab=spad_n}
C {lab_pin.sym} 490 750 0 1 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 490 720 0 1 {name=l199 sig_type=std_logic lab=vss}
T {strong NMOS, low threshold: the keeper closes before trig switches} 450 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 0 0 0 {name=MPINJ
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 960 -30 0 1 {name=l40 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 920 0 0 0 {name=l41 sig_type=std_logic lab=inject}
C {lab_pin.sym} 960 30 0 1 {name=l42 sig_type=std_logic lab=inject_n}
C {lab_pin.sym} 960 0 0 1 {name=l43 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 940 120 0 0 {name=MNINJ
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 960 90 0 1 {name=l44 sig_type=std_logic lab=inject_n}
C {lab_pin.sym} 920 120 0 0 {name=l45 sig_type=std_logic lab=inject}
C {lab_pin.sym} 960 150 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 120 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MPATRIG
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 1 {name=l48 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 1240 0 0 0 {name=l49 sig_type=std_logic lab=spad_n}
C {lab_pin.sym} 1280 30 0 1 {name=l50 sig_type=std_logic lab=trig}
C {lab_pin.sym} 1280 0 0 1 {name=l51 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 1410 0 0 0 {name=MPBTRIG
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1430 -30 0 1 {name=l52 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 1390 0 0 0 {name=l53 sig_type=std_logic lab=inject_n}
C {lab_pin.sym} 1430 30 0 1 {name=l54 sig_type=std_logic lab=trig}
C {lab_pin.sym} 1430 0 0 1 {name=l55 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 1260 120 0 0 {name=MNATRIG
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 90 0 1 {name=l56 sig_type=std_logic lab=trig}
C {lab_pin.sym} 1240 120 0 0 {name=l57 sig_type=std_logic lab=spad_n}
C {lab_pin.sym} 1280 150 0 1 {name=l58 sig_type=std_logic lab=n_TRIG}
C {lab_pin.sym} 1280 120 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 240 0 0 {name=MNBTRIG
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 210 0 1 {name=l60 sig_type=std_logic lab=n_TRIG}
C {lab_pin.sym} 1240 240 0 0 {name=l61 sig_type=std_logic lab=inject_n}
C {lab_pin.sym} 1280 270 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 240 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPD1
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 870 0 1 {name=l64 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} -20 900 0 0 {name=l65 sig_type=std_logic lab=trig}
C {lab_pin.sym} 20 930 0 1 {name=l66 sig_type=std_logic lab=trig_d1}
C {lab_pin.sym} 20 900 0 1 {name=l67 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 0 1020 0 0 {name=MND1
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 990 0 1 {name=l68 sig_type=std_logic lab=trig_d1}
C {lab_pin.sym} -20 1020 0 0 {name=l69 sig_type=std_logic lab=trig}
C {lab_pin.sym} 20 1050 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1020 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 900 0 0 {name=MPD2
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 870 0 1 {name=l72 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 300 900 0 0 {name=l73 sig_type=std_logic lab=trig_d1}
C {lab_pin.sym} 340 930 0 1 {name=l74 sig_type=std_logic lab=trig_d2}
C {lab_pin.sym} 340 900 0 1 {name=l75 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 320 1020 0 0 {name=MND2
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 990 0 1 {name=l76 sig_type=std_logic lab=trig_d2}
C {lab_pin.sym} 300 1020 0 0 {name=l77 sig_type=std_logic lab=trig_d1}
C {lab_pin.sym} 340 1050 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1020 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 900 0 0 {name=MPD3
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 870 0 1 {name=l80 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 620 900 0 0 {name=l81 sig_type=std_logic lab=trig_d2}
C {lab_pin.sym} 660 930 0 1 {name=l82 sig_type=std_logic lab=trig_dn}
C {lab_pin.sym} 660 900 0 1 {name=l83 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 640 1020 0 0 {name=MND3
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 990 0 1 {name=l84 sig_type=std_logic lab=trig_dn}
C {lab_pin.sym} 620 1020 0 0 {name=l85 sig_type=std_logic lab=trig_d2}
C {lab_pin.sym} 660 1050 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1020 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 900 0 0 {name=MPASET
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 870 0 1 {name=l88 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 940 900 0 0 {name=l89 sig_type=std_logic lab=trig}
C {lab_pin.sym} 980 930 0 1 {name=l90 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 980 900 0 1 {name=l91 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 1110 900 0 0 {name=MPBSET
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1130 870 0 1 {name=l92 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 1090 900 0 0 {name=l93 sig_type=std_logic lab=trig_dn}
C {lab_pin.sym} 1130 930 0 1 {name=l94 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1130 900 0 1 {name=l95 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 960 1020 0 0 {name=MNASET
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 990 0 1 {name=l96 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 940 1020 0 0 {name=l97 sig_type=std_logic lab=trig}
C {lab_pin.sym} 980 1050 0 1 {name=l98 sig_type=std_logic lab=n_SET}
C {lab_pin.sym} 980 1020 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1140 0 0 {name=MNBSET
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 1110 0 1 {name=l100 sig_type=std_logic lab=n_SET}
C {lab_pin.sym} 940 1140 0 0 {name=l101 sig_type=std_logic lab=trig_dn}
C {lab_pin.sym} 980 1170 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1140 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPAQ
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1770 0 1 {name=l104 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} -20 1800 0 0 {name=l105 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 20 1830 0 1 {name=l106 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1800 0 1 {name=l107 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 150 1800 0 0 {name=MPBQ
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 170 1770 0 1 {name=l108 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 130 1800 0 0 {name=l109 sig_type=std_logic lab=qb}
C {lab_pin.sym} 170 1830 0 1 {name=l110 sig_type=std_logic lab=q}
C {lab_pin.sym} 170 1800 0 1 {name=l111 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MNAQ
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1890 0 1 {name=l112 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 1920 0 0 {name=l113 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 20 1950 0 1 {name=l114 sig_type=std_logic lab=n_Q}
C {lab_pin.sym} 20 1920 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2040 0 0 {name=MNBQ
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2010 0 1 {name=l116 sig_type=std_logic lab=n_Q}
C {lab_pin.sym} -20 2040 0 0 {name=l117 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 2070 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2040 0 1 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 470 1800 0 0 {name=MPAQB
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 490 1770 0 1 {name=l120 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 450 1800 0 0 {name=l121 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 490 1830 0 1 {name=l122 sig_type=std_logic lab=qb}
C {lab_pin.sym} 490 1800 0 1 {name=l123 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 620 1800 0 0 {name=MPBQB
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 1770 0 1 {name=l124 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 600 1800 0 0 {name=l125 sig_type=std_logic lab=q}
C {lab_pin.sym} 640 1830 0 1 {name=l126 sig_type=std_logic lab=qb}
C {lab_pin.sym} 640 1800 0 1 {name=l127 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 470 1920 0 0 {name=MNAQB
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 490 1890 0 1 {name=l128 sig_type=std_logic lab=qb}
C {lab_pin.sym} 450 1920 0 0 {name=l129 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 490 1950 0 1 {name=l130 sig_type=std_logic lab=n_QB}
C {lab_pin.sym} 490 1920 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 470 2040 0 0 {name=MNBQB
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 490 2010 0 1 {name=l132 sig_type=std_logic lab=n_QB}
C {lab_pin.sym} 450 2040 0 0 {name=l133 sig_type=std_logic lab=q}
C {lab_pin.sym} 490 2070 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 490 2040 0 1 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 1800 0 0 {name=MPOUT1
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 960 1770 0 1 {name=l136 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 920 1800 0 0 {name=l137 sig_type=std_logic lab=q}
C {lab_pin.sym} 960 1830 0 1 {name=l138 sig_type=std_logic lab=qn}
C {lab_pin.sym} 960 1800 0 1 {name=l139 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 940 1920 0 0 {name=MNOUT1
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 960 1890 0 1 {name=l140 sig_type=std_logic lab=qn}
C {lab_pin.sym} 920 1920 0 0 {name=l141 sig_type=std_logic lab=q}
C {lab_pin.sym} 960 1950 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1920 0 1 {name=l143 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1800 0 0 {name=MPOUT2
L=0.15
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 1770 0 1 {name=l144 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 1240 1800 0 0 {name=l145 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1280 1830 0 1 {name=l146 sig_type=std_logic lab=event}
C {lab_pin.sym} 1280 1800 0 1 {name=l147 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1920 0 0 {name=MNOUT2
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 1890 0 1 {name=l148 sig_type=std_logic lab=event}
C {lab_pin.sym} 1240 1920 0 0 {name=l149 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1280 1950 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1920 0 1 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=MPW1
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2670 0 1 {name=l152 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} -20 2700 0 0 {name=l153 sig_type=std_logic lab=qn}
C {lab_pin.sym} 20 2730 0 1 {name=l154 sig_type=std_logic lab=w1}
C {lab_pin.sym} 20 2700 0 1 {name=l155 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 0 2820 0 0 {name=MNW1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2790 0 1 {name=l156 sig_type=std_logic lab=w1}
C {lab_pin.sym} -20 2820 0 0 {name=l157 sig_type=std_logic lab=qn}
C {lab_pin.sym} 20 2850 0 1 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2820 0 1 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 2700 0 0 {name=MPW2
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 2670 0 1 {name=l160 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 300 2700 0 0 {name=l161 sig_type=std_logic lab=w1}
C {lab_pin.sym} 340 2730 0 1 {name=l162 sig_type=std_logic lab=w2}
C {lab_pin.sym} 340 2700 0 1 {name=l163 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 320 2820 0 0 {name=MNW2
L=4.6
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 2790 0 1 {name=l164 sig_type=std_logic lab=w2}
C {lab_pin.sym} 300 2820 0 0 {name=l165 sig_type=std_logic lab=w1}
C {lab_pin.sym} 340 2850 0 1 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 2820 0 1 {name=l167 sig_type=std_logic lab=vss}
T {long-L NMOS discharge sets the width} 300 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2700 0 0 {name=MCW
L=4.6
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 2670 0 1 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2700 0 0 {name=l169 sig_type=std_logic lab=w2}
C {lab_pin.sym} 660 2730 0 1 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2700 0 1 {name=l171 sig_type=std_logic lab=vss}
T {gate load of the width node} 700 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2700 0 0 {name=MPW3
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 2670 0 1 {name=l172 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 940 2700 0 0 {name=l173 sig_type=std_logic lab=w2}
C {lab_pin.sym} 980 2730 0 1 {name=l174 sig_type=std_logic lab=w3}
C {lab_pin.sym} 980 2700 0 1 {name=l175 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 960 2820 0 0 {name=MNW3
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 2790 0 1 {name=l176 sig_type=std_logic lab=w3}
C {lab_pin.sym} 940 2820 0 0 {name=l177 sig_type=std_logic lab=w2}
C {lab_pin.sym} 980 2850 0 1 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2820 0 1 {name=l179 sig_type=std_logic lab=vss}
T {balanced: threshold near half supply} 940 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2700 0 0 {name=MPW4
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1300 2670 0 1 {name=l180 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 1260 2700 0 0 {name=l181 sig_type=std_logic lab=w3}
C {lab_pin.sym} 1300 2730 0 1 {name=l182 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1300 2700 0 1 {name=l183 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2820 0 0 {name=MNW4
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1300 2790 0 1 {name=l184 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1260 2820 0 0 {name=l185 sig_type=std_logic lab=w3}
C {lab_pin.sym} 1300 2850 0 1 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 2820 0 1 {name=l187 sig_type=std_logic lab=vss}
