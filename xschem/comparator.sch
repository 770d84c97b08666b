v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
comparator.sch        auto-zeroed preamplifier and StrongARM decision
----------------------------------------------------------------} -400 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1200 -900 0 0 {name=p1 lab=vbin}
C {devices/iopin.sym} -1200 -870 0 0 {name=p2 lab=vbin_late}
C {devices/ipin.sym} -1200 -840 0 0 {name=p3 lab=vtarget}
C {devices/ipin.sym} -1200 -810 0 0 {name=p4 lab=az}
C {devices/ipin.sym} -1200 -780 0 0 {name=p5 lab=azb}
C {devices/ipin.sym} -1200 -750 0 0 {name=p6 lab=strobe}
C {devices/ipin.sym} -1200 -720 0 0 {name=p7 lab=strobeb}
C {devices/ipin.sym} -1200 -690 0 0 {name=p8 lab=en}
C {devices/ipin.sym} -1200 -660 0 0 {name=p9 lab=enb}
C {devices/ipin.sym} -1200 -630 0 0 {name=p10 lab=ib}
C {devices/opin.sym} -1200 -600 0 0 {name=p11 lab=dec}
C {devices/iopin.sym} -1200 -570 0 0 {name=p12 lab=vdd33}
C {devices/iopin.sym} -1200 -540 0 0 {name=p13 lab=vdd18}
C {devices/iopin.sym} -1200 -510 0 0 {name=p14 lab=vss}
T {coupling capacitors and auto-zero} -800 -950 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -800 0 0 {name=CCP model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 -830 0 1 {name=l15 sig_type=std_logic lab=vbin}
C {devices/lab_pin.sym} -800 -770 0 1 {name=l16 sig_type=std_logic lab=p}
T {100 fF: 0.88 of the bin reaches p, 14 fF there} -760 -780 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -800 0 0 {name=CCM model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 -830 0 1 {name=l17 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -500 -770 0 1 {name=l18 sig_type=std_logic lab=m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 -600 0 0 {name=MAP
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -780 -570 0 1 {name=l19 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -820 -600 0 0 {name=l20 sig_type=std_logic lab=azbl}
C {devices/lab_pin.sym} -780 -630 0 1 {name=l21 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -780 -600 0 1 {name=l22 sig_type=std_logic lab=vdd33}
T {PMOS: an NMOS is nearly off at the 2 V input level} -740 -580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 -450 0 0 {name=MAPD
L=0.5
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -780 -420 0 1 {name=l23 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -820 -450 0 0 {name=l24 sig_type=std_logic lab=azl}
C {devices/lab_pin.sym} -780 -480 0 1 {name=l25 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -780 -450 0 1 {name=l26 sig_type=std_logic lab=vdd33}
T {half-size dummy cancels the switch charge} -740 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 -600 0 0 {name=MAM
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -570 0 1 {name=l27 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -520 -600 0 0 {name=l28 sig_type=std_logic lab=azbl}
C {devices/lab_pin.sym} -480 -630 0 1 {name=l29 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -480 -600 0 1 {name=l30 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 -450 0 0 {name=MAMD
L=0.5
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -420 0 1 {name=l31 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -520 -450 0 0 {name=l32 sig_type=std_logic lab=azl}
C {devices/lab_pin.sym} -480 -480 0 1 {name=l33 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -480 -450 0 1 {name=l34 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 -300 0 0 {name=MSP
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -780 -270 0 1 {name=l35 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -820 -300 0 0 {name=l36 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -780 -330 0 1 {name=l37 sig_type=std_logic lab=vbin}
C {devices/lab_pin.sym} -780 -300 0 1 {name=l38 sig_type=std_logic lab=vdd33}
T {en low: p follows the bin, so Cc carries no charge} -740 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 -300 0 0 {name=MSM
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -270 0 1 {name=l39 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l40 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -480 -330 0 1 {name=l41 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -480 -300 0 1 {name=l42 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -800 0 0 {name=MRH
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -770 0 1 {name=l43 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -220 -800 0 0 {name=l44 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} -180 -830 0 1 {name=l45 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -180 -800 0 1 {name=l46 sig_type=std_logic lab=vdd33}
T {small: ref floats like the bin while the switches open} -140 -780 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -800 0 0 {name=CREF model=cap_mim_m3_1 W=17.0 L=17.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -830 0 1 {name=l47 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 100 -770 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Cint of the bin, so both sides take the same kick} 140 -780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -650 0 0 {name=MRT
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -620 0 1 {name=l49 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -220 -650 0 0 {name=l50 sig_type=std_logic lab=azl}
C {devices/lab_pin.sym} -180 -680 0 1 {name=l51 sig_type=std_logic lab=vtarget}
C {devices/lab_pin.sym} -180 -650 0 1 {name=l52 sig_type=std_logic lab=vdd33}
T {ref: vdd33 while az, then vtarget} -140 -630 0 0 0.15 0.15 {}
T {order at az fall: ref floats, switches open, ref to vtarget} -200 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -450 0 0 {name=MDA
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -420 0 1 {name=l53 sig_type=std_logic lab=azn}
C {devices/lab_pin.sym} -220 -450 0 0 {name=l54 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} -180 -480 0 1 {name=l55 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -180 -450 0 1 {name=l56 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -330 0 0 {name=MDB
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -360 0 1 {name=l57 sig_type=std_logic lab=azn}
C {devices/lab_pin.sym} -220 -330 0 0 {name=l58 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -450 0 0 {name=MDC
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l61 sig_type=std_logic lab=azbl}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l62 sig_type=std_logic lab=azn}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l63 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l64 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -330 0 0 {name=MDD
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -360 0 1 {name=l65 sig_type=std_logic lab=azbl}
C {devices/lab_pin.sym} 80 -330 0 0 {name=l66 sig_type=std_logic lab=azn}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -450 0 0 {name=MDE
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l69 sig_type=std_logic lab=azl}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l70 sig_type=std_logic lab=azbl}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l71 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l72 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -330 0 0 {name=MDF
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l73 sig_type=std_logic lab=azl}
C {devices/lab_pin.sym} 380 -330 0 0 {name=l74 sig_type=std_logic lab=azbl}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1000 -600 0 0 {name=CWP m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -1000 -630 0 1 {name=l77 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -1000 -570 0 1 {name=l78 sig_type=std_logic lab=vss}
T {wire estimate} -960 -580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 -300 0 0 {name=MKE
L=1
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -980 -330 0 1 {name=l79 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -1020 -300 0 0 {name=l80 sig_type=std_logic lab=vbin}
C {devices/lab_pin.sym} -980 -270 0 1 {name=l81 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -980 -300 0 1 {name=l82 sig_type=std_logic lab=vss}
T {inverted only while en: evens the bin load of both modes} -940 -280 0 0 0.15 0.15 {}
C {devices/capa.sym} -1000 -450 0 0 {name=CWM m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -1000 -480 0 1 {name=l83 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -1000 -420 0 1 {name=l84 sig_type=std_logic lab=vss}
T {wire estimate} -960 -430 0 0 0.15 0.15 {}
T {late-bin replica, never decides} -800 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 0 0 0 {name=CCL model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 -30 0 1 {name=l85 sig_type=std_logic lab=vbin_late}
C {devices/lab_pin.sym} -800 30 0 1 {name=l86 sig_type=std_logic lab=pl}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 150 0 0 {name=MSL
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -780 180 0 1 {name=l87 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} -820 150 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -780 120 0 1 {name=l89 sig_type=std_logic lab=vbin_late}
C {devices/lab_pin.sym} -780 150 0 1 {name=l90 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 0 0 0 {name=MRL
L=1
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -30 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -520 0 0 0 {name=l92 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} -480 30 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 0 0 1 {name=l94 sig_type=std_logic lab=vss}
T {replica of M1 with its drain and source clamped} -440 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 150 0 0 {name=MAL
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -480 180 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -520 150 0 0 {name=l96 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -480 120 0 1 {name=l97 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} -480 150 0 1 {name=l98 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 300 0 0 {name=MALD
L=0.5
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -480 330 0 1 {name=l99 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} -520 300 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 270 0 1 {name=l101 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} -480 300 0 1 {name=l102 sig_type=std_logic lab=vdd33}
C {devices/capa.sym} -1000 150 0 0 {name=CWL m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -1000 120 0 1 {name=l103 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} -1000 180 0 1 {name=l104 sig_type=std_logic lab=vss}
T {wire estimate} -960 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 300 0 0 {name=MKL
L=1
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -980 270 0 1 {name=l105 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -1020 300 0 0 {name=l106 sig_type=std_logic lab=vbin_late}
C {devices/lab_pin.sym} -980 330 0 1 {name=l107 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -980 300 0 1 {name=l108 sig_type=std_logic lab=vss}
T {bias mirror} 0 -950 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -800 0 0 {name=MB0
L=2
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l109 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l110 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l112 sig_type=std_logic lab=vss}
T {2 uA diode} 60 -780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -650 0 0 {name=MBC
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l113 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l114 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -800 0 0 {name=MT1
L=2
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l117 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l118 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l120 sig_type=std_logic lab=vss}
T {12 uA} 360 -780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -650 0 0 {name=MT2
L=2
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l121 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 280 -650 0 0 {name=l122 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l124 sig_type=std_logic lab=vss}
T {2 uA} 360 -630 0 0 0.15 0.15 {}
T {preamplifier, auto-zeroed} 600 -950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -800 0 0 {name=MH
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l125 sig_type=std_logic lab=hdr}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l126 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l127 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l128 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -650 0 0 {name=MP1
L=1
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -620 0 1 {name=l129 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l130 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 -680 0 1 {name=l131 sig_type=std_logic lab=hdr}
C {devices/lab_pin.sym} 620 -650 0 1 {name=l132 sig_type=std_logic lab=vdd33}
T {diode and 0.9 cross pair: gain about 55, small gates} 660 -630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -650 0 0 {name=MP3
L=1
W=0.45
nf=1
mult=1
ad=0.1305
pd=1.48
as=0.1305
ps=1.48
nrd=0.6444 nrs=0.6444
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -620 0 1 {name=l133 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 880 -650 0 0 {name=l134 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 920 -680 0 1 {name=l135 sig_type=std_logic lab=hdr}
C {devices/lab_pin.sym} 920 -650 0 1 {name=l136 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -650 0 0 {name=MP4
L=1
W=0.45
nf=1
mult=1
ad=0.1305
pd=1.48
as=0.1305
ps=1.48
nrd=0.6444 nrs=0.6444
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -620 0 1 {name=l137 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1180 -650 0 0 {name=l138 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1220 -680 0 1 {name=l139 sig_type=std_logic lab=hdr}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l140 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -650 0 0 {name=MP2
L=1
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -620 0 1 {name=l141 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1480 -650 0 0 {name=l142 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1520 -680 0 1 {name=l143 sig_type=std_logic lab=hdr}
C {devices/lab_pin.sym} 1520 -650 0 1 {name=l144 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -500 0 0 {name=M1
L=1
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l145 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l146 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l147 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l148 sig_type=std_logic lab=vss}
T {wide for gm, L=1 for gain} 660 -480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -500 0 0 {name=M2
L=1
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l149 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l150 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l151 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -650 0 0 {name=MLA
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -680 0 1 {name=l153 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1780 -650 0 0 {name=l154 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1820 -620 0 1 {name=l155 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1820 -650 0 1 {name=l156 sig_type=std_logic lab=vss}
T {clamps the swing: keeps the switches off when hot, speeds recovery} 1860 -630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -500 0 0 {name=MLB
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l157 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l158 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l159 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -350 0 0 {name=MC1
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l161 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l162 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -350 0 0 {name=MC2
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l165 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l166 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -350 0 0 {name=MC3
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l169 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l170 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l172 sig_type=std_logic lab=vss}
T {en low: M1 inverted at zero current, as the replica} 1260 -330 0 0 0.15 0.15 {}
T {second stage isolates the preamplifier from the latch kick} 600 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=MP5
L=2
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l173 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l174 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l175 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l176 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -100 0 0 {name=MP6
L=2
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l177 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l178 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l179 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l180 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 50 0 0 {name=M5
L=1
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 20 0 1 {name=l181 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 580 50 0 0 {name=l182 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 80 0 1 {name=l183 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 620 50 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 50 0 0 {name=M6
L=1
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 920 20 0 1 {name=l185 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 880 50 0 0 {name=l186 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 920 80 0 1 {name=l187 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 920 50 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -100 0 0 {name=MCE1
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l189 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l190 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l191 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l192 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 50 0 0 {name=MCE2
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l193 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l194 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l195 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l196 sig_type=std_logic lab=vdd33}
T {StrongARM latch} 1300 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 350 0 0 {name=MS0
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l197 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l198 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1320 380 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 200 0 0 {name=MS1
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l201 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l202 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l203 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 200 0 0 {name=MS2
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l205 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l206 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l207 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 50 0 0 {name=MS3
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l209 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l210 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l211 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 50 0 0 {name=MS4
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 20 0 1 {name=l213 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1580 50 0 0 {name=l214 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1620 80 0 1 {name=l215 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -100 0 0 {name=MS5
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l217 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l218 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l219 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l220 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -100 0 0 {name=MS6
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l221 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l222 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l223 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l224 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -100 0 0 {name=MR1
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l225 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l226 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l227 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l228 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -100 0 0 {name=MR2
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l229 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l230 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l231 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l232 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 50 0 0 {name=MR3
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 80 0 1 {name=l233 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1880 50 0 0 {name=l234 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1920 20 0 1 {name=l235 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1920 50 0 1 {name=l236 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 50 0 0 {name=MR4
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 80 0 1 {name=l237 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2180 50 0 0 {name=l238 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 2220 20 0 1 {name=l239 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 2220 50 0 1 {name=l240 sig_type=std_logic lab=vdd33}
T {set-reset latch behind equal inverter loads, dec shifted to 1.8 V} 2500 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -100 0 0 {name=MI1
L=0.5
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=l241 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l242 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l243 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l244 sig_type=std_logic lab=vdd33}
T {the latch state never loads the StrongARM unevenly} 2560 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 50 0 0 {name=MI2
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 20 0 1 {name=l245 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 2480 50 0 0 {name=l246 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2520 80 0 1 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 50 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -100 0 0 {name=MI3
L=0.5
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=l249 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l250 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l251 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=l252 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 50 0 0 {name=MI4
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 20 0 1 {name=l253 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 2780 50 0 0 {name=l254 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 2820 80 0 1 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 50 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 -250 0 0 {name=MQ1
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -220 0 1 {name=l257 sig_type=std_logic lab=nq1}
C {devices/lab_pin.sym} 3080 -250 0 0 {name=l258 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 3120 -280 0 1 {name=l259 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 3120 -250 0 1 {name=l260 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 -100 0 0 {name=MQ2
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -70 0 1 {name=l261 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3080 -100 0 0 {name=l262 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 3120 -130 0 1 {name=l263 sig_type=std_logic lab=nq1}
C {devices/lab_pin.sym} 3120 -100 0 1 {name=l264 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 50 0 0 {name=MQ3
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 20 0 1 {name=l265 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3080 50 0 0 {name=l266 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 3120 80 0 1 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 50 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 200 0 0 {name=MQ4
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 170 0 1 {name=l269 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3080 200 0 0 {name=l270 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 3120 230 0 1 {name=l271 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 200 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 -250 0 0 {name=MQ5
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 -220 0 1 {name=l273 sig_type=std_logic lab=nq2}
C {devices/lab_pin.sym} 3380 -250 0 0 {name=l274 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 3420 -280 0 1 {name=l275 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 3420 -250 0 1 {name=l276 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 -100 0 0 {name=MQ6
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 -70 0 1 {name=l277 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 3380 -100 0 0 {name=l278 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3420 -130 0 1 {name=l279 sig_type=std_logic lab=nq2}
C {devices/lab_pin.sym} 3420 -100 0 1 {name=l280 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 50 0 0 {name=MQ7
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 20 0 1 {name=l281 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 3380 50 0 0 {name=l282 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 3420 80 0 1 {name=l283 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 50 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 200 0 0 {name=MQ8
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 170 0 1 {name=l285 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l286 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3420 230 0 1 {name=l287 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 200 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3700 200 0 0 {name=MD1
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 230 0 1 {name=l289 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 3680 200 0 0 {name=l290 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3720 170 0 1 {name=l291 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 3720 200 0 1 {name=l292 sig_type=std_logic lab=vdd18}
T {5 V devices on vdd18 take the 3.3 V gate} 3760 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 350 0 0 {name=MD2
L=0.5
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 320 0 1 {name=l293 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 3680 350 0 0 {name=l294 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3720 380 0 1 {name=l295 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 350 0 1 {name=l296 sig_type=std_logic lab=vss}
