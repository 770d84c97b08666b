* Todrik matching testbench: early against late step under one trim code
* ----------------------------------------------------------------------------
* matching.sp                     bin step difference at a shared code
* ----------------------------------------------------------------------------

.include $ROOT/spice/photon_path.spice
.include $ROOT/spice/vs_path.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/clocks.spice

* 16 early and 16 late avalanches, alternating at 25 MHz, 4 ns after each
* crossing, from 600 ns.  The bins are read at 595 ns and 1238 ns.
.param first=600n

vdd18  vdd18 0 {vdd}
vdd33  vdd33 0 {vdd33}
xclocks phi phib gating_clocks

vfire      fire      fire_late pulse(0 1 {first + 4.1875n}  50p 50p 0.5n 40n)
vfire_late fire_late 0         pulse(0 1 {first + 30.1875n} 50p 50p 0.5n 40n)
xspad spad fire spad_bench

* ---------------------------------------------------------------- code 32 and controls
vhigh high 0 {vdd}
xb5 high 0 0 vdd18 vdd18 code5 sky130_fd_sc_hd__buf_2
xb4 0    0 0 vdd18 vdd18 code4 sky130_fd_sc_hd__buf_2
xb3 0    0 0 vdd18 vdd18 code3 sky130_fd_sc_hd__buf_2
xb2 0    0 0 vdd18 vdd18 code2 sky130_fd_sc_hd__buf_2
xb1 0    0 0 vdd18 vdd18 code1 sky130_fd_sc_hd__buf_2
xb0 0    0 0 vdd18 vdd18 code0 sky130_fd_sc_hd__buf_2
vreset reset_src 0 pwl(0 {vdd} 400n {vdd} 400.2n 0)
xrst   reset_src 0 0 vdd18 vdd18 reset_lv sky130_fd_sc_hd__buf_2
xup_e  reset_lv rst_early rst_early_b vdd18 vdd33 0 level_up
xup_l  reset_lv rst_late  rst_late_b  vdd18 vdd33 0 level_up
xinj   0 0 0 vdd18 vdd18 inject     sky130_fd_sc_hd__buf_2
xblock 0 0 0 vdd18 vdd18 spad_block sky130_fd_sc_hd__buf_2
xread  0 0 0 vdd18 vdd18 read       sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- circuit
xbias  read 0 0 ib_dac ib_buf ib_comp ib_fol_early ib_fol_late ib_rx vdd18 0 bias
xvs_path code0 code1 code2 code3 code4 code5 ib_dac ib_buf vs vdd18 0 vs_path
xphoton spad inject spad_block read phi phib vs rst_early rst_early_b rst_late rst_late_b
+       vcap_early vcap_late vdd18 vdd33 0 photon_path
xfollow_early vcap_early out_early read ib_fol_early vdd33 0 follower
xfollow_late  vcap_late  out_late  read ib_fol_late  vdd33 0 follower
cout_early out_early 0 500f
cout_late  out_late  0 500f

* comparator parked on both bins, as after calibration
vtarget_src target_src 0 {vdd33 - 0.192}
rtarget     target_src vtarget 1k
xup_zero   0 autozero autozero_b vdd18 vdd33 0 level_up
xup_strobe 0 strobe   strobe_b   vdd18 vdd33 0 level_up
xup_enable 0 enable   enable_b   vdd18 vdd33 0 level_up
xcomp vcap_early vcap_late vtarget autozero autozero_b strobe strobe_b enable enable_b
+     ib_comp decision vdd33 vdd18 0 comparator
xload_rx ib_rx ib_rx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.tran 1n {first + 16 * 40n}

.control
save v(vcap_early) v(vcap_late)
run
meas tran early_start find v(vcap_early) at=595n
meas tran early_end   find v(vcap_early) at=1238n
meas tran late_start  find v(vcap_late)  at=595n
meas tran late_end    find v(vcap_late)  at=1238n
let early_mv = (early_start - early_end) / 16 * 1000
let late_mv  = (late_start - late_end) / 16 * 1000
let step_diff_pct = (late_mv / early_mv - 1) * 100
echo "early_step_mv = $&early_mv"
echo "late_step_mv = $&late_mv"
echo "step_diff_pct = $&step_diff_pct"
.endc
.end
