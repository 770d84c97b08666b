v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
level_up.sch                 1.8 V logic into the 3.3 V domain
----------------------------------------------------------------} -400 -1000 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -900 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -870 0 0 {name=p2 lab=out}
C {devices/opin.sym} -400 -840 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -400 -810 0 0 {name=p4 lab=vdd18}
C {devices/iopin.sym} -400 -780 0 0 {name=p5 lab=vdd33}
C {devices/iopin.sym} -400 -750 0 0 {name=p6 lab=vss}
T {input inverter} -400 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -560 0 0 {name=MPI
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
C {devices/lab_pin.sym} -280 -530 0 1 {name=l7 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} -320 -560 0 0 {name=l8 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -280 -590 0 1 {name=l9 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} -280 -560 0 1 {name=l10 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} -300 -440 0 0 {name=MNI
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
C {devices/lab_pin.sym} -280 -470 0 1 {name=l11 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} -320 -440 0 0 {name=l12 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -280 -410 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -440 0 1 {name=l14 sig_type=std_logic lab=vss}
T {cross-coupled core} 0 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -560 0 0 {name=MPA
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
C {devices/lab_pin.sym} 20 -530 0 1 {name=l15 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l16 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l17 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l18 sig_type=std_logic lab=vdd33}
T {NMOS four times wider: the 1.71 V pull-down wins at slow_cold} 60 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -560 0 0 {name=MPB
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
C {devices/lab_pin.sym} 320 -530 0 1 {name=l19 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l20 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l21 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l22 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -440 0 0 {name=MNA
L=0.5
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l23 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l24 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -440 0 0 {name=MNB
L=0.5
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l27 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l28 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l30 sig_type=std_logic lab=vss}
T {output buffers, 100 fF each} 0 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -240 0 0 {name=MP1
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
C {devices/lab_pin.sym} 20 -210 0 1 {name=l31 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l32 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l33 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l34 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -120 0 0 {name=MN1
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
C {devices/lab_pin.sym} 20 -150 0 1 {name=l35 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l36 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -240 0 0 {name=MP2
L=0.5
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l39 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l40 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l41 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l42 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -120 0 0 {name=MN2
L=0.5
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l43 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l44 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -240 0 0 {name=MP3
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
C {devices/lab_pin.sym} 620 -210 0 1 {name=l47 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l48 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l49 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l50 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -120 0 0 {name=MN3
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
C {devices/lab_pin.sym} 620 -150 0 1 {name=l51 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l52 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -240 0 0 {name=MP4
L=0.5
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l55 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l56 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l57 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 920 -240 0 1 {name=l58 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -120 0 0 {name=MN4
L=0.5
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l59 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 880 -120 0 0 {name=l60 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l62 sig_type=std_logic lab=vss}
