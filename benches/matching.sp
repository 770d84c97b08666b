* Todrik matching testbench: early against late step under one trim code
* ----------------------------------------------------------------------------
* matching.sp                     bin step difference at a shared code
* ----------------------------------------------------------------------------

.include $ROOT/spice/photon_path.spice
.include $ROOT/spice/vs_path.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/clocks.spice

* 2 early and 2 late avalanches, each 4 ns after its crossing and 30 ns
* after the one before, so both bins see the same interval and Vs recovery.
* The bins are read 5 ns before the first and 25 ns after the last.
.param first=20n count=2

vdd18  vdd18 0 {vdd}
vdd33  vdd33 0 {vdd33}
xclocks phi phib gating_clocks

vfire      fire      fire_late pulse(0 1 {first + 4.1875n}  50p 50p 0.5n 60n {count})
vfire_late fire_late 0         pulse(0 1 {first + 34.1875n} 50p 50p 0.5n 60n {count})
xspad spad fire spad_bench

* ---------------------------------------------------------------- code 32 and controls
vhigh high 0 {vdd}
xb5 high 0 0 vdd18 vdd18 code5 sky130_fd_sc_hd__buf_2
xb4 0    0 0 vdd18 vdd18 code4 sky130_fd_sc_hd__buf_2
xb3 0    0 0 vdd18 vdd18 code3 sky130_fd_sc_hd__buf_2
xb2 0    0 0 vdd18 vdd18 code2 sky130_fd_sc_hd__buf_2
xb1 0    0 0 vdd18 vdd18 code1 sky130_fd_sc_hd__buf_2
xb0 0    0 0 vdd18 vdd18 code0 sky130_fd_sc_hd__buf_2
vreset reset_src 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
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

* The operating point can settle on the midpoint of the front end's set
* latch, which then fires after the reset.  Its output is held low there,
* because a nodeset did not keep it off the midpoint.
.ic v(xphoton.xfrontend.q)=0

.options reltol=3e-4 trtol=1 klu

.tran 0.5n {first + count * 60n} 0 2n
.csparam first={first} count={count}

.control
save v(vcap_early) v(vcap_late) v(xphoton.event) v(xphoton.sel_early) v(xphoton.sel_late) v(vdd18)
run
let t_start = first - 5n
let t_end = first + (count - 1) * 60n + 34.1875n + 25n
meas tran early_start find v(vcap_early) at=$&t_start
meas tran early_end   find v(vcap_early) at=$&t_end
meas tran late_start  find v(vcap_late)  at=$&t_start
meas tran late_end    find v(vcap_late)  at=$&t_end
let early_mv = (early_start - early_end) / count * 1000
let late_mv  = (late_start - late_end) / count * 1000
let step_diff_pct = (late_mv / early_mv - 1) * 100
echo "early_step_mv = $&early_mv"
echo "late_step_mv = $&late_mv"
echo "step_diff_pct = $&step_diff_pct"

* select widths of both bins
meas tran rail find v(vdd18) at=1n
let half_rail = rail / 2
meas tran sel_early_s trig v(xphoton.sel_early) val=$&half_rail rise=1 targ v(xphoton.sel_early) val=$&half_rail fall=1
meas tran sel_late_s  trig v(xphoton.sel_late)  val=$&half_rail rise=1 targ v(xphoton.sel_late)  val=$&half_rail fall=1
let sel_early_ns = sel_early_s * 1e9
let sel_diff_ps = (sel_late_s - sel_early_s) * 1e12
echo "sel_early_ns = $&sel_early_ns"
echo "sel_diff_ps = $&sel_diff_ps"

* one event for each avalanche and none before: pulse area over the first pulse's area
meas tran event_width trig v(xphoton.event) val=$&half_rail rise=1 targ v(xphoton.event) val=$&half_rail fall=1
meas tran event_area integ v(xphoton.event) from=0 to=$&t_end
let events = event_area / (event_width * rail)
let extra_events = floor(events - 2 * count + 0.5)
echo "extra_events = $&extra_events"
rusage all
.endc
.end
