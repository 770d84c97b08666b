v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch          reference current and switched bias outputs
------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -500 0 0 {name=p_en_fol lab=en_fol}
C {devices/ipin.sym} -400 -460 0 0 {name=p_en_comp lab=en_comp}
C {devices/ipin.sym} -400 -420 0 0 {name=p_en_rx lab=en_rx}
C {devices/opin.sym} -200 -500 0 0 {name=p_ib_dac lab=ib_dac}
C {devices/opin.sym} -200 -460 0 0 {name=p_ib_buf lab=ib_buf}
C {devices/opin.sym} -200 -420 0 0 {name=p_ib_comp lab=ib_comp}
C {devices/opin.sym} -200 -380 0 0 {name=p_ib_fol_early lab=ib_fol_early}
C {devices/opin.sym} -200 -340 0 0 {name=p_ib_fol_late lab=ib_fol_late}
C {devices/opin.sym} -200 -300 0 0 {name=p_ib_rx lab=ib_rx}
C {devices/iopin.sym} -400 -340 0 0 {name=p_vdd18 lab=vdd18}
C {devices/iopin.sym} -400 -300 0 0 {name=p_vss lab=vss}
T {Reference} -400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=MREF L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l1 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -280 -70 0 0 {name=l3 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l4 sig_type=std_logic lab=vdd18}
T {W/L = 20: near threshold, Vsd,sat about 0.1 V} -240 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -280 100 0 0 {name=RREF1 W=0.35 L=280 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -280 70 0 0 {name=l5 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -280 130 0 0 {name=l6 sig_type=std_logic lab=rref1}
C {devices/lab_pin.sym} -300 100 0 0 {name=l7 sig_type=std_logic lab=vss}
T {3 x 280 k: 1 uA at 1.8 V} -240 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -120 100 0 0 {name=RREF2 W=0.35 L=280 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 70 0 0 {name=l8 sig_type=std_logic lab=rref1}
C {devices/lab_pin.sym} -120 130 0 0 {name=l9 sig_type=std_logic lab=rref2}
C {devices/lab_pin.sym} -140 100 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 100 0 0 {name=RREF3 W=0.35 L=280 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 70 0 0 {name=l11 sig_type=std_logic lab=rref2}
C {devices/lab_pin.sym} 40 130 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l13 sig_type=std_logic lab=vss}
T {Outputs, 1 uA units} 400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MDAC L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l14 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l15 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l16 sig_type=std_logic lab=xdac}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l17 sig_type=std_logic lab=vdd18}
T {saturated to a 1.2 V port at 1.71 V} 460 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -100 0 0 {name=MBUF L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -130 0 0 {name=l18 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l19 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 640 -70 0 0 {name=l20 sig_type=std_logic lab=xbuf}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l21 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 840 -100 0 0 {name=MCOMP1 L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -130 0 0 {name=l22 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l23 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 860 -70 0 0 {name=l24 sig_type=std_logic lab=xcomp}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l25 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -100 0 0 {name=MCOMP2 L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -130 0 0 {name=l26 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 1040 -100 0 0 {name=l27 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1080 -70 0 0 {name=l28 sig_type=std_logic lab=xcomp}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l29 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -100 0 0 {name=MFOLE L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=l30 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 1260 -100 0 0 {name=l31 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l32 sig_type=std_logic lab=xfole}
C {devices/lab_pin.sym} 1300 -100 0 0 {name=l33 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MFOLL L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l34 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l35 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l36 sig_type=std_logic lab=xfoll}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l37 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -100 0 0 {name=MRX1 L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -130 0 0 {name=l38 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 1700 -100 0 0 {name=l39 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1740 -70 0 0 {name=l40 sig_type=std_logic lab=xrx}
C {devices/lab_pin.sym} 1740 -100 0 0 {name=l41 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -100 0 0 {name=MRX2 L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -130 0 0 {name=l42 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l43 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1960 -70 0 0 {name=l44 sig_type=std_logic lab=xrx}
C {devices/lab_pin.sym} 1960 -100 0 0 {name=l45 sig_type=std_logic lab=vdd18}
T {Output switches} 400 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=SDAC L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l46 sig_type=std_logic lab=xdac}
C {devices/lab_pin.sym} 380 160 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 190 0 0 {name=l48 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} 420 160 0 0 {name=l49 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 620 160 0 0 {name=SBUF L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 130 0 0 {name=l50 sig_type=std_logic lab=xbuf}
C {devices/lab_pin.sym} 600 160 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 190 0 0 {name=l52 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 640 160 0 0 {name=l53 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 840 160 0 0 {name=SCOMP L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 130 0 0 {name=l54 sig_type=std_logic lab=xcomp}
C {devices/lab_pin.sym} 820 160 0 0 {name=l55 sig_type=std_logic lab=comp_off}
C {devices/lab_pin.sym} 860 190 0 0 {name=l56 sig_type=std_logic lab=ib_comp}
C {devices/lab_pin.sym} 860 160 0 0 {name=l57 sig_type=std_logic lab=vdd18}
T {L = 0.5: low leakage when off} 900 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 160 0 0 {name=SFOLE L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l58 sig_type=std_logic lab=xfole}
C {devices/lab_pin.sym} 1040 160 0 0 {name=l59 sig_type=std_logic lab=fol_off}
C {devices/lab_pin.sym} 1080 190 0 0 {name=l60 sig_type=std_logic lab=ib_fol_early}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l61 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 1280 160 0 0 {name=SFOLL L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l62 sig_type=std_logic lab=xfoll}
C {devices/lab_pin.sym} 1260 160 0 0 {name=l63 sig_type=std_logic lab=fol_off}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l64 sig_type=std_logic lab=ib_fol_late}
C {devices/lab_pin.sym} 1300 160 0 0 {name=l65 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 1500 160 0 0 {name=SRX L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l66 sig_type=std_logic lab=xrx}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l67 sig_type=std_logic lab=rx_off}
C {devices/lab_pin.sym} 1520 190 0 0 {name=l68 sig_type=std_logic lab=ib_rx}
C {devices/lab_pin.sym} 1520 160 0 0 {name=l69 sig_type=std_logic lab=vdd18}
T {Enable inverters} 400 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPI1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l70 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 380 400 0 0 {name=l71 sig_type=std_logic lab=en_fol}
C {devices/lab_pin.sym} 420 430 0 0 {name=l72 sig_type=std_logic lab=fol_off}
C {devices/lab_pin.sym} 420 400 0 0 {name=l73 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MNI1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 0 {name=l74 sig_type=std_logic lab=fol_off}
C {devices/lab_pin.sym} 380 520 0 0 {name=l75 sig_type=std_logic lab=en_fol}
C {devices/lab_pin.sym} 420 550 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 520 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 400 0 0 {name=MPI2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 370 0 0 {name=l78 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 600 400 0 0 {name=l79 sig_type=std_logic lab=en_comp}
C {devices/lab_pin.sym} 640 430 0 0 {name=l80 sig_type=std_logic lab=comp_off}
C {devices/lab_pin.sym} 640 400 0 0 {name=l81 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=MNI2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 490 0 0 {name=l82 sig_type=std_logic lab=comp_off}
C {devices/lab_pin.sym} 600 520 0 0 {name=l83 sig_type=std_logic lab=en_comp}
C {devices/lab_pin.sym} 640 550 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 520 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 400 0 0 {name=MPI3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 0 {name=l86 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 820 400 0 0 {name=l87 sig_type=std_logic lab=en_rx}
C {devices/lab_pin.sym} 860 430 0 0 {name=l88 sig_type=std_logic lab=rx_off}
C {devices/lab_pin.sym} 860 400 0 0 {name=l89 sig_type=std_logic lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MNI3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 0 {name=l90 sig_type=std_logic lab=rx_off}
C {devices/lab_pin.sym} 820 520 0 0 {name=l91 sig_type=std_logic lab=en_rx}
C {devices/lab_pin.sym} 860 550 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 520 0 0 {name=l93 sig_type=std_logic lab=vss}
