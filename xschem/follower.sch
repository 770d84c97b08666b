v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=vin}
C {opin.sym} -400 -570 0 0 {name=p2 lab=vout}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=read}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=ib}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vdd33}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vss}
T {------------------------------------------------------------
follower.sch      bin source follower, biased during read
------------------------------------------------------------} -400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -300 0 0 {name=MSF
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l7 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} -20 -300 0 0 {name=l8 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 -270 0 1 {name=l9 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 -300 0 1 {name=l10 sig_type=std_logic lab=vss}
T {W = 1 um halves the read kick on the bin} 60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MSINK
L=4
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MDIODE
L=4
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l15 sig_type=std_logic lab=ib}
C {lab_pin.sym} 380 0 0 0 {name=l16 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 30 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {1:1 mirror of ib} 460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MCLAMP
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l19 sig_type=std_logic lab=ib}
C {lab_pin.sym} 780 0 0 0 {name=l20 sig_type=std_logic lab=read_n}
C {lab_pin.sym} 820 30 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {holds the sink off while read is low} 860 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -300 0 0 {name=MPREAD
L=10
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 -330 0 1 {name=l23 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1180 -300 0 0 {name=l24 sig_type=std_logic lab=read}
C {lab_pin.sym} 1220 -270 0 1 {name=l25 sig_type=std_logic lab=read_n}
C {lab_pin.sym} 1220 -300 0 1 {name=l26 sig_type=std_logic lab=vdd33}
T {1.8 V input: long L limits the current while read is high} 1260 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MNREAD
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 sig_type=std_logic lab=read_n}
C {lab_pin.sym} 1180 0 0 0 {name=l28 sig_type=std_logic lab=read}
C {lab_pin.sym} 1220 30 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l30 sig_type=std_logic lab=vss}
