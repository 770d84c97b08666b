v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vs_buffer.sch     unity-gain OTA that drives vs
------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -450 0 0 {name=p_vin lab=vin}
C {devices/ipin.sym} -400 -430 0 0 {name=p_vfb lab=vfb}
C {devices/opin.sym} -400 -410 0 0 {name=p_vout lab=vout}
C {devices/ipin.sym} -400 -370 0 0 {name=p_ib lab=ib}
C {devices/iopin.sym} -400 -330 0 0 {name=p_vdd18 lab=vdd18}
C {devices/iopin.sym} -400 -290 0 0 {name=p_vss lab=vss}
T {Bias} -400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MNIB L=2 W=4 nf=4 mult=1 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -320 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -280 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {equal finger widths in every mirror} -240 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MNP L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -120 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -80 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1/4 of ib: keeps the bias branch cheap} -40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -150 0 0 {name=MPB L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l9 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l11 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l12 sig_type=std_logic lab=vdd18}
T {Tail, input pair and load} 200 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MTAIL L=2 W=60 nf=30 mult=1 ad=8.7 as=9.28 pd=68.7 ps=73.28 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l13 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l16 sig_type=std_logic lab=vdd18}
T {30 x the bias branch: Vs moves under 1 mV in a 50 MHz burst} 360 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=MINP L=0.5 W=10 nf=4 mult=1 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l18 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l19 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l20 sig_type=std_logic lab=tail}
T {weak inversion, well on the tail: headroom at slow_cold} 260 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -50 0 0 {name=MINN L=0.5 W=10 nf=4 mult=1 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 -50 0 0 {name=l22 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l23 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l24 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MLD L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 0 {name=l25 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 180 150 0 0 {name=l26 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 220 180 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 150 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MLO L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 120 0 0 {name=l29 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 480 150 0 0 {name=l30 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 520 180 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 150 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CDEC model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l33 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 800 30 0 0 {name=l34 sig_type=std_logic lab=vss}
T {small on purpose: vs recovers between transfers} 840 20 0 0 0.2 0.2 {}
