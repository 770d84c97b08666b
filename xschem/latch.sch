v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=event}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=phi}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=phib}
C {opin.sym} -400 -510 0 0 {name=p4 lab=sel_early}
C {opin.sym} -400 -480 0 0 {name=p5 lab=sel_late}
C {opin.sym} -400 -450 0 0 {name=p6 lab=discharge}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vdd18}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vss}
T {------------------------------------------------------------
latch.sch         StrongARM bin latch and select drivers
------------------------------------------------------------} -400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MTAIL
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 670 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 700 0 0 {name=l10 sig_type=std_logic lab=event}
C {lab_pin.sym} 320 730 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 700 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MINP
L=0.25
W=10
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 470 0 1 {name=l13 sig_type=std_logic lab=x1}
C {lab_pin.sym} 80 500 0 0 {name=l14 sig_type=std_logic lab=phi}
C {lab_pin.sym} 120 530 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 500 0 1 {name=l16 sig_type=std_logic lab=vss}
T {2.5 um2 pair: offset sigma under 5 mV} 160 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MINN
L=0.25
W=10
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 470 0 1 {name=l17 sig_type=std_logic lab=x2}
C {lab_pin.sym} 480 500 0 0 {name=l18 sig_type=std_logic lab=phib}
C {lab_pin.sym} 520 530 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 500 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MXNA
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 270 0 1 {name=l21 sig_type=std_logic lab=oa}
C {lab_pin.sym} 80 300 0 0 {name=l22 sig_type=std_logic lab=ob}
C {lab_pin.sym} 120 330 0 1 {name=l23 sig_type=std_logic lab=x1}
C {lab_pin.sym} 120 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MXNB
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 270 0 1 {name=l25 sig_type=std_logic lab=ob}
C {lab_pin.sym} 480 300 0 0 {name=l26 sig_type=std_logic lab=oa}
C {lab_pin.sym} 520 330 0 1 {name=l27 sig_type=std_logic lab=x2}
C {lab_pin.sym} 520 300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MXPA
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
C {lab_pin.sym} 120 70 0 1 {name=l29 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 80 100 0 0 {name=l30 sig_type=std_logic lab=ob}
C {lab_pin.sym} 120 130 0 1 {name=l31 sig_type=std_logic lab=oa}
C {lab_pin.sym} 120 100 0 1 {name=l32 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MXPB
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
C {lab_pin.sym} 520 70 0 1 {name=l33 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 480 100 0 0 {name=l34 sig_type=std_logic lab=oa}
C {lab_pin.sym} 520 130 0 1 {name=l35 sig_type=std_logic lab=ob}
C {lab_pin.sym} 520 100 0 1 {name=l36 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} -200 100 0 0 {name=MRA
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
C {lab_pin.sym} -180 70 0 1 {name=l37 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} -220 100 0 0 {name=l38 sig_type=std_logic lab=event}
C {lab_pin.sym} -180 130 0 1 {name=l39 sig_type=std_logic lab=oa}
C {lab_pin.sym} -180 100 0 1 {name=l40 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MRB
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
C {lab_pin.sym} 820 70 0 1 {name=l41 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 780 100 0 0 {name=l42 sig_type=std_logic lab=event}
C {lab_pin.sym} 820 130 0 1 {name=l43 sig_type=std_logic lab=ob}
C {lab_pin.sym} 820 100 0 1 {name=l44 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} -200 400 0 0 {name=MRX1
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
C {lab_pin.sym} -180 370 0 1 {name=l45 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} -220 400 0 0 {name=l46 sig_type=std_logic lab=event}
C {lab_pin.sym} -180 430 0 1 {name=l47 sig_type=std_logic lab=x1}
C {lab_pin.sym} -180 400 0 1 {name=l48 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MRX2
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
C {lab_pin.sym} 820 370 0 1 {name=l49 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 780 400 0 0 {name=l50 sig_type=std_logic lab=event}
C {lab_pin.sym} 820 430 0 1 {name=l51 sig_type=std_logic lab=x2}
C {lab_pin.sym} 820 400 0 1 {name=l52 sig_type=std_logic lab=vdd18}
T {oa falls first when phi > phib (early)} -200 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPREQE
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
C {lab_pin.sym} 1220 -30 0 1 {name=l53 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 1180 0 0 0 {name=l54 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1220 30 0 1 {name=l55 sig_type=std_logic lab=req_early}
C {lab_pin.sym} 1220 0 0 1 {name=l56 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MNREQE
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
C {lab_pin.sym} 1220 90 0 1 {name=l57 sig_type=std_logic lab=req_early}
C {lab_pin.sym} 1180 120 0 0 {name=l58 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1220 150 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 120 0 1 {name=l60 sig_type=std_logic lab=vss}
T {low threshold} 1180 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 0 0 0 {name=MPREQL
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
C {lab_pin.sym} 1540 -30 0 1 {name=l61 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 1500 0 0 0 {name=l62 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1540 30 0 1 {name=l63 sig_type=std_logic lab=req_late}
C {lab_pin.sym} 1540 0 0 1 {name=l64 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 1520 120 0 0 {name=MNREQL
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
C {lab_pin.sym} 1540 90 0 1 {name=l65 sig_type=std_logic lab=req_late}
C {lab_pin.sym} 1500 120 0 0 {name=l66 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1540 150 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 120 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 0 0 0 {name=MPAMXE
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
C {lab_pin.sym} 1860 -30 0 1 {name=l69 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 1820 0 0 0 {name=l70 sig_type=std_logic lab=req_early}
C {lab_pin.sym} 1860 30 0 1 {name=l71 sig_type=std_logic lab=grant_early_n}
C {lab_pin.sym} 1860 0 0 1 {name=l72 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 1990 0 0 0 {name=MPBMXE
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
C {lab_pin.sym} 2010 -30 0 1 {name=l73 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 1970 0 0 0 {name=l74 sig_type=std_logic lab=grant_late_n}
C {lab_pin.sym} 2010 30 0 1 {name=l75 sig_type=std_logic lab=grant_early_n}
C {lab_pin.sym} 2010 0 0 1 {name=l76 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 1840 120 0 0 {name=MNAMXE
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
C {lab_pin.sym} 1860 90 0 1 {name=l77 sig_type=std_logic lab=grant_early_n}
C {lab_pin.sym} 1820 120 0 0 {name=l78 sig_type=std_logic lab=req_early}
C {lab_pin.sym} 1860 150 0 1 {name=l79 sig_type=std_logic lab=n_MXE}
C {lab_pin.sym} 1860 120 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 240 0 0 {name=MNBMXE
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
C {lab_pin.sym} 1860 210 0 1 {name=l81 sig_type=std_logic lab=n_MXE}
C {lab_pin.sym} 1820 240 0 0 {name=l82 sig_type=std_logic lab=grant_late_n}
C {lab_pin.sym} 1860 270 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 240 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2310 0 0 0 {name=MPAMXL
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
C {lab_pin.sym} 2330 -30 0 1 {name=l85 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 2290 0 0 0 {name=l86 sig_type=std_logic lab=req_late}
C {lab_pin.sym} 2330 30 0 1 {name=l87 sig_type=std_logic lab=grant_late_n}
C {lab_pin.sym} 2330 0 0 1 {name=l88 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 2460 0 0 0 {name=MPBMXL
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
C {lab_pin.sym} 2480 -30 0 1 {name=l89 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 2440 0 0 0 {name=l90 sig_type=std_logic lab=grant_early_n}
C {lab_pin.sym} 2480 30 0 1 {name=l91 sig_type=std_logic lab=grant_late_n}
C {lab_pin.sym} 2480 0 0 1 {name=l92 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 2310 120 0 0 {name=MNAMXL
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
C {lab_pin.sym} 2330 90 0 1 {name=l93 sig_type=std_logic lab=grant_late_n}
C {lab_pin.sym} 2290 120 0 0 {name=l94 sig_type=std_logic lab=req_late}
C {lab_pin.sym} 2330 150 0 1 {name=l95 sig_type=std_logic lab=n_MXL}
C {lab_pin.sym} 2330 120 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2310 240 0 0 {name=MNBMXL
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
C {lab_pin.sym} 2330 210 0 1 {name=l97 sig_type=std_logic lab=n_MXL}
C {lab_pin.sym} 2290 240 0 0 {name=l98 sig_type=std_logic lab=grant_early_n}
C {lab_pin.sym} 2330 270 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2330 240 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2780 0 0 0 {name=MFPE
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
C {lab_pin.sym} 2800 -30 0 1 {name=l101 sig_type=std_logic lab=grant_late_n}
C {lab_pin.sym} 2760 0 0 0 {name=l102 sig_type=std_logic lab=grant_early_n}
C {lab_pin.sym} 2800 30 0 1 {name=l103 sig_type=std_logic lab=grant_early}
C {lab_pin.sym} 2800 0 0 1 {name=l104 sig_type=std_logic lab=vdd18}
T {filter: passes only a resolved grant} 2840 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2780 120 0 0 {name=MFNE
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
C {lab_pin.sym} 2800 90 0 1 {name=l105 sig_type=std_logic lab=grant_early}
C {lab_pin.sym} 2760 120 0 0 {name=l106 sig_type=std_logic lab=grant_early_n}
C {lab_pin.sym} 2800 150 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 120 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2980 0 0 0 {name=MFPL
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
C {lab_pin.sym} 3000 -30 0 1 {name=l109 sig_type=std_logic lab=grant_early_n}
C {lab_pin.sym} 2960 0 0 0 {name=l110 sig_type=std_logic lab=grant_late_n}
C {lab_pin.sym} 3000 30 0 1 {name=l111 sig_type=std_logic lab=grant_late}
C {lab_pin.sym} 3000 0 0 1 {name=l112 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 2980 120 0 0 {name=MFNL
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
C {lab_pin.sym} 3000 90 0 1 {name=l113 sig_type=std_logic lab=grant_late}
C {lab_pin.sym} 2960 120 0 0 {name=l114 sig_type=std_logic lab=grant_late_n}
C {lab_pin.sym} 3000 150 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3000 120 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MPASE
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
C {lab_pin.sym} 1220 870 0 1 {name=l117 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 1180 900 0 0 {name=l118 sig_type=std_logic lab=grant_early}
C {lab_pin.sym} 1220 930 0 1 {name=l119 sig_type=std_logic lab=sel_early_n}
C {lab_pin.sym} 1220 900 0 1 {name=l120 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 1350 900 0 0 {name=MPBSE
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
C {lab_pin.sym} 1370 870 0 1 {name=l121 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 1330 900 0 0 {name=l122 sig_type=std_logic lab=discharge_off}
C {lab_pin.sym} 1370 930 0 1 {name=l123 sig_type=std_logic lab=sel_early_n}
C {lab_pin.sym} 1370 900 0 1 {name=l124 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1020 0 0 {name=MNASE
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
C {lab_pin.sym} 1220 990 0 1 {name=l125 sig_type=std_logic lab=sel_early_n}
C {lab_pin.sym} 1180 1020 0 0 {name=l126 sig_type=std_logic lab=grant_early}
C {lab_pin.sym} 1220 1050 0 1 {name=l127 sig_type=std_logic lab=n_SE}
C {lab_pin.sym} 1220 1020 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1140 0 0 {name=MNBSE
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
C {lab_pin.sym} 1220 1110 0 1 {name=l129 sig_type=std_logic lab=n_SE}
C {lab_pin.sym} 1180 1140 0 0 {name=l130 sig_type=std_logic lab=discharge_off}
C {lab_pin.sym} 1220 1170 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1140 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1670 900 0 0 {name=MPSE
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
C {lab_pin.sym} 1690 870 0 1 {name=l133 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 1650 900 0 0 {name=l134 sig_type=std_logic lab=sel_early_n}
C {lab_pin.sym} 1690 930 0 1 {name=l135 sig_type=std_logic lab=sel_early}
C {lab_pin.sym} 1690 900 0 1 {name=l136 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 1670 1020 0 0 {name=MNSE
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
C {lab_pin.sym} 1690 990 0 1 {name=l137 sig_type=std_logic lab=sel_early}
C {lab_pin.sym} 1650 1020 0 0 {name=l138 sig_type=std_logic lab=sel_early_n}
C {lab_pin.sym} 1690 1050 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1690 1020 0 1 {name=l140 sig_type=std_logic lab=vss}
T {drives M1 gate and wire} 1650 1100 0 0 0.2 0.2 {}
T {1 um: light load on grant and enable} 1180 1220 0 0 0.2 0.2 {}
T {1 um: light load on req and grant} 1820 320 0 0 0.2 0.2 {}
T {0.5 um stack: idle rises untimed} 1180 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1990 900 0 0 {name=MPASL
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
C {lab_pin.sym} 2010 870 0 1 {name=l141 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 1970 900 0 0 {name=l142 sig_type=std_logic lab=grant_late}
C {lab_pin.sym} 2010 930 0 1 {name=l143 sig_type=std_logic lab=sel_late_n}
C {lab_pin.sym} 2010 900 0 1 {name=l144 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 2140 900 0 0 {name=MPBSL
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
C {lab_pin.sym} 2160 870 0 1 {name=l145 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 2120 900 0 0 {name=l146 sig_type=std_logic lab=discharge_off}
C {lab_pin.sym} 2160 930 0 1 {name=l147 sig_type=std_logic lab=sel_late_n}
C {lab_pin.sym} 2160 900 0 1 {name=l148 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 1990 1020 0 0 {name=MNASL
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
C {lab_pin.sym} 2010 990 0 1 {name=l149 sig_type=std_logic lab=sel_late_n}
C {lab_pin.sym} 1970 1020 0 0 {name=l150 sig_type=std_logic lab=grant_late}
C {lab_pin.sym} 2010 1050 0 1 {name=l151 sig_type=std_logic lab=n_SL}
C {lab_pin.sym} 2010 1020 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1990 1140 0 0 {name=MNBSL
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
C {lab_pin.sym} 2010 1110 0 1 {name=l153 sig_type=std_logic lab=n_SL}
C {lab_pin.sym} 1970 1140 0 0 {name=l154 sig_type=std_logic lab=discharge_off}
C {lab_pin.sym} 2010 1170 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2010 1140 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2460 900 0 0 {name=MPSL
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
C {lab_pin.sym} 2480 870 0 1 {name=l157 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 2440 900 0 0 {name=l158 sig_type=std_logic lab=sel_late_n}
C {lab_pin.sym} 2480 930 0 1 {name=l159 sig_type=std_logic lab=sel_late}
C {lab_pin.sym} 2480 900 0 1 {name=l160 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 2460 1020 0 0 {name=MNSL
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
C {lab_pin.sym} 2480 990 0 1 {name=l161 sig_type=std_logic lab=sel_late}
C {lab_pin.sym} 2440 1020 0 0 {name=l162 sig_type=std_logic lab=sel_late_n}
C {lab_pin.sym} 2480 1050 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 1020 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MP0DIS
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
C {lab_pin.sym} 1220 1770 0 1 {name=l165 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 1180 1800 0 0 {name=l166 sig_type=std_logic lab=event}
C {lab_pin.sym} 1220 1830 0 1 {name=l167 sig_type=std_logic lab=p0_DIS}
C {lab_pin.sym} 1220 1800 0 1 {name=l168 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1920 0 0 {name=MP1DIS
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
C {lab_pin.sym} 1220 1890 0 1 {name=l169 sig_type=std_logic lab=p0_DIS}
C {lab_pin.sym} 1180 1920 0 0 {name=l170 sig_type=std_logic lab=sel_early}
C {lab_pin.sym} 1220 1950 0 1 {name=l171 sig_type=std_logic lab=p1_DIS}
C {lab_pin.sym} 1220 1920 0 1 {name=l172 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2040 0 0 {name=MP2DIS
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
C {lab_pin.sym} 1220 2010 0 1 {name=l173 sig_type=std_logic lab=p1_DIS}
C {lab_pin.sym} 1180 2040 0 0 {name=l174 sig_type=std_logic lab=sel_late}
C {lab_pin.sym} 1220 2070 0 1 {name=l175 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1220 2040 0 1 {name=l176 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2160 0 0 {name=MN0DIS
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
C {lab_pin.sym} 1220 2130 0 1 {name=l177 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1180 2160 0 0 {name=l178 sig_type=std_logic lab=event}
C {lab_pin.sym} 1220 2190 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2160 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 2160 0 0 {name=MN1DIS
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
C {lab_pin.sym} 1370 2130 0 1 {name=l181 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1330 2160 0 0 {name=l182 sig_type=std_logic lab=sel_early}
C {lab_pin.sym} 1370 2190 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 2160 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2160 0 0 {name=MN2DIS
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
C {lab_pin.sym} 1520 2130 0 1 {name=l185 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1480 2160 0 0 {name=l186 sig_type=std_logic lab=sel_late}
C {lab_pin.sym} 1520 2190 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 2160 0 1 {name=l188 sig_type=std_logic lab=vss}
T {selects sensed at their own wires} 1180 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1800 0 0 {name=MPDIS1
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
C {lab_pin.sym} 1840 1770 0 1 {name=l189 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 1800 1800 0 0 {name=l190 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1840 1830 0 1 {name=l191 sig_type=std_logic lab=discharge_n}
C {lab_pin.sym} 1840 1800 0 1 {name=l192 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1920 0 0 {name=MNDIS1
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
C {lab_pin.sym} 1840 1890 0 1 {name=l193 sig_type=std_logic lab=discharge_n}
C {lab_pin.sym} 1800 1920 0 0 {name=l194 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1840 1950 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1920 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2140 1800 0 0 {name=MPDIS2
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
C {lab_pin.sym} 2160 1770 0 1 {name=l197 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 2120 1800 0 0 {name=l198 sig_type=std_logic lab=discharge_n}
C {lab_pin.sym} 2160 1830 0 1 {name=l199 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 2160 1800 0 1 {name=l200 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 2140 1920 0 0 {name=MNDIS2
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
C {lab_pin.sym} 2160 1890 0 1 {name=l201 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 2120 1920 0 0 {name=l202 sig_type=std_logic lab=discharge_n}
C {lab_pin.sym} 2160 1950 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 1920 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2460 1800 0 0 {name=MPEN1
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
C {lab_pin.sym} 2480 1770 0 1 {name=l205 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 2440 1800 0 0 {name=l206 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 2480 1830 0 1 {name=l207 sig_type=std_logic lab=enable_a}
C {lab_pin.sym} 2480 1800 0 1 {name=l208 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 2460 1920 0 0 {name=MNEN1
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
C {lab_pin.sym} 2480 1890 0 1 {name=l209 sig_type=std_logic lab=enable_a}
C {lab_pin.sym} 2440 1920 0 0 {name=l210 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 2480 1950 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 1920 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2780 1800 0 0 {name=MPEN2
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
C {lab_pin.sym} 2800 1770 0 1 {name=l213 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 2760 1800 0 0 {name=l214 sig_type=std_logic lab=enable_a}
C {lab_pin.sym} 2800 1830 0 1 {name=l215 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 2800 1800 0 1 {name=l216 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 2780 1920 0 0 {name=MNEN2
L=2.4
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
C {lab_pin.sym} 2800 1890 0 1 {name=l217 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 2760 1920 0 0 {name=l218 sig_type=std_logic lab=enable_a}
C {lab_pin.sym} 2800 1950 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 1920 0 1 {name=l220 sig_type=std_logic lab=vss}
T {long-L NMOS sets the enable delay} 2760 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 1800 0 0 {name=MPEN3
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
C {lab_pin.sym} 3120 1770 0 1 {name=l221 sig_type=std_logic lab=vdd18}
C {lab_pin.sym} 3080 1800 0 0 {name=l222 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 3120 1830 0 1 {name=l223 sig_type=std_logic lab=discharge_off}
C {lab_pin.sym} 3120 1800 0 1 {name=l224 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1920 0 0 {name=MNEN3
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
C {lab_pin.sym} 3120 1890 0 1 {name=l225 sig_type=std_logic lab=discharge_off}
C {lab_pin.sym} 3080 1920 0 0 {name=l226 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 3120 1950 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 1920 0 1 {name=l228 sig_type=std_logic lab=vss}
