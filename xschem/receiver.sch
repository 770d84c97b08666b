v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
receiver.sch            gating clocks into the search clock
----------------------------------------------------------------} -400 -1000 0 0 0.3 0.3 {}
C {devices/ipin.sym} -800 -900 0 0 {name=p1 lab=phi}
C {devices/ipin.sym} -800 -870 0 0 {name=p2 lab=phib}
C {devices/ipin.sym} -800 -840 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -800 -810 0 0 {name=p4 lab=ib}
C {devices/opin.sym} -800 -780 0 0 {name=p5 lab=clk}
C {devices/iopin.sym} -800 -750 0 0 {name=p6 lab=vdd18}
C {devices/iopin.sym} -800 -720 0 0 {name=p7 lab=vss}
T {enable and bias} -800 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -500 0 0 {name=MEP
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 -470 0 1 {name=l8 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -820 -500 0 0 {name=l9 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -780 -530 0 1 {name=l10 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} -780 -500 0 1 {name=l11 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} -800 -380 0 0 {name=MEN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 -410 0 1 {name=l12 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -820 -380 0 0 {name=l13 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -780 -350 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -780 -380 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 -500 0 0 {name=MB0
L=1
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -530 0 1 {name=l16 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -520 -500 0 0 {name=l17 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -480 -470 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 -500 0 1 {name=l19 sig_type=std_logic lab=vss}
T {2 uA diode} -440 -480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -380 0 0 {name=MBC
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -410 0 1 {name=l20 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -520 -380 0 0 {name=l21 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -480 -350 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 -380 0 1 {name=l23 sig_type=std_logic lab=vss}
T {en low: mirror gate clamped off} -440 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -500 0 0 {name=MT
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -530 0 1 {name=l24 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l25 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -180 -470 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -500 0 1 {name=l27 sig_type=std_logic lab=vss}
T {8 uA} -140 -480 0 0 0.15 0.15 {}
T {input pair, mirror load} 100 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MLD
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l28 sig_type=std_logic lab=dg}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l29 sig_type=std_logic lab=dg}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l30 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l31 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=MLO
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l32 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l33 sig_type=std_logic lab=dg}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l34 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l35 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 100 -380 0 0 {name=MB
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l36 sig_type=std_logic lab=dg}
C {devices/lab_pin.sym} 80 -380 0 0 {name=l37 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l38 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 -380 0 1 {name=l39 sig_type=std_logic lab=vss}
T {wide, short: fully switched by 100 mV at 0.8 V common mode} 160 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -380 0 0 {name=MA
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l40 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 380 -380 0 0 {name=l41 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l42 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MPU
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l44 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l45 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l46 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l47 sig_type=std_logic lab=vdd18}
T {en low: o1 held high, so no gate floats} 760 -480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=MPT
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l48 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l49 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l50 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l51 sig_type=std_logic lab=vdd18}
T {en low: tail to the rail cuts the pair off at once} 1060 -480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=MPG
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l52 sig_type=std_logic lab=dg}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l53 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l54 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l55 sig_type=std_logic lab=vdd18}
T {full swing, gated by en} -300 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -270 0 0 {name=MI0
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l56 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 80 -270 0 0 {name=l57 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l58 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l59 sig_type=std_logic lab=vdd18}
T {NOR with enb: an off PMOS stack leaks far less when hot} 160 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=MI1
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l60 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l61 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l62 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l63 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 100 -30 0 0 {name=MI2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l64 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l65 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 120 0 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -30 0 0 {name=MI3
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l68 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l69 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 420 0 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MG1
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l72 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l73 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l74 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l75 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 700 -30 0 0 {name=MG2
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l76 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l77 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 720 0 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=MO1
L=0.35
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l80 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l81 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l82 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l83 sig_type=std_logic lab=vdd18}
T {L=0.35: off while en is low} 1060 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -30 0 0 {name=MO2
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l84 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l85 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 -150 0 0 {name=CW1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 -180 0 1 {name=l88 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1300 -120 0 1 {name=l89 sig_type=std_logic lab=vss}
T {wire estimate} 1340 -130 0 0 0.15 0.15 {}
