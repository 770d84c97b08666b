v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=sel}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=discharge}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=vs}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=rst}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=rstb}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vcap}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vdd33}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vss}
T {------------------------------------------------------------
counter.sch       charge-transfer bin with hard reset
------------------------------------------------------------} -400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=M0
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l9 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} -20 -400 0 0 {name=l10 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 -370 0 1 {name=l11 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 20 -400 0 1 {name=l12 sig_type=std_logic lab=vdd33}
T {minimum L: small reset pedestal, fast reset} 60 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -400 0 0 {name=M0D
L=0.5
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 -430 0 1 {name=l13 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 380 -400 0 0 {name=l14 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 -370 0 1 {name=l15 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 420 -400 0 1 {name=l16 sig_type=std_logic lab=vdd33}
T {half-size dummy of M0 cancels its channel charge} 460 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=M1
L=2
W=3.5
nf=1
mult=1
ad=1.015
pd=7.58
as=1.015
ps=7.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l17 sig_type=std_logic lab=vcap}
C {lab_pin.sym} -20 -100 0 0 {name=l18 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 -70 0 1 {name=l19 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {7 um2 gate: Vth mismatch of the step} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M2
L=0.5
W=5.0
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l21 sig_type=std_logic lab=cp}
C {lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=vs}
C {lab_pin.sym} 20 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {W=5: its falling gate cancels the pull of M1 on cp; it also kicks vs} 60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=CP model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l27 sig_type=std_logic lab=cp}
C {lab_pin.sym} 700 230 0 1 {name=l28 sig_type=std_logic lab=vss}
T {MIM share of Cp, so Cp/Cint tracks the MIM corner} 730 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=CINT model=cap_mim_m3_1 W=17.0 L=17.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=l29 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 700 -70 0 1 {name=l30 sig_type=std_logic lab=vss}
T {6.0 mV step at code 32, typical, from the extracted layout} 730 -90 0 0 0.2 0.2 {}
