* Todrik channel testbench: calibration, Poisson counts, crossing, read
* ----------------------------------------------------------------------------
* channel.sp                         whole channel with the trim search
* ----------------------------------------------------------------------------

.include $ROOT/spice/photon_path.spice
.include $ROOT/spice/vs_path.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/clocks.spice
.include $ROOT/benches/channel_spad.spice

* ---------------------------------------------------------------- supplies
vdd18  vdd18 0 {vdd}
vdd33  vdd33 0 {vdd33}

* ---------------------------------------------------------------- inputs
xclocks  phi phib gating_clocks
xfire    fire channel_fire
xspad    spad fire spad_bench

vtarget_src target_src 0 {vdd33 - 0.192}
rtarget     target_src vtarget 1k

* pins through 1 kohm with 200 ps edges
vreset  reset_src 0 pwl(0 0 {reset_rise} 0 {reset_rise + 200p} {vdd}
+                       {reset_fall} {vdd} {reset_fall + 200p} 0)
vstart  start_src 0 pwl(0 {vdd} {idle_from} {vdd} {idle_from + 200p} 0)
vread   read_src  0 pwl(0 0 {read_rise} 0 {read_rise + 200p} {vdd})
rreset  reset_src reset     1k
rstart  start_src cal_start 1k
rread   read_src  read      1k

xdut spad phi phib vtarget reset cal_start read out_early out_late
+    code0 code1 code2 code3 code4 code5 cal_done vdd18 vdd33 0 channel

* ---------------------------------------------------------------- loads
cload_early out_early 0 500f
cload_late  out_late  0 500f
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
ccode5 code5 0 10f
cdone  cal_done 0 10f

* A select of about 2 ns must be resolved, so trtol stays at 1 (the XSPICE
* default).  A step is 0.2 % of the bin's 3.3 V, so reltol is 3e-4: at 1e-3
* the rate testbench's steps moved by 1.6 %.  KLU pays for itself here.
.options reltol=3e-4 trtol=1 klu

.tran 0.5n {stop_time} 0 0.5n
.csparam idle_from={idle_from} idle_to={idle_to} stop_time={stop_time}

.control
save v(xdut.vcap_early) v(xdut.vcap_late) v(xdut.xphoton.event) v(cal_done) v(reset)
+    v(xdut.autozero) v(xdut.strobe) v(out_early) v(out_late)
+    v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+    v(vdd33) i(vdd18) i(vdd33)
run

* ---------------------------------------------------------------- calibration
meas tran t_release when v(reset)=0.9 fall=1
meas tran t_done when v(cal_done)=0.9 rise=1
let cal_time_us = (t_done - t_release) * 1e6
echo "cal_time_us = $&cal_time_us"

meas tran t_zero when v(xdut.autozero)=0.9 fall=1
meas tran t_strobe when v(xdut.strobe)=0.9 rise=1
meas tran v_zero find v(xdut.vcap_early) at=t_zero
meas tran v_strobe find v(xdut.vcap_early) at=t_strobe
let step_pretrim_mv = (v_zero - v_strobe) / 32 * 1000
echo "step_pretrim_mv = $&step_pretrim_mv"

meas tran v_late_done find v(xdut.vcap_late) at=t_done
meas tran v33 find v(vdd33) at=t_done
let late_at_done_mv = (v_late_done - v33) * 1000
echo "late_at_done_mv = $&late_at_done_mv"

meas tran c0 find v(code0) at=$&idle_to
meas tran c1 find v(code1) at=$&idle_to
meas tran c2 find v(code2) at=$&idle_to
meas tran c3 find v(code3) at=$&idle_to
meas tran c4 find v(code4) at=$&idle_to
meas tran c5 find v(code5) at=$&idle_to
let code = (c0 gt 0.9) + 2 * (c1 gt 0.9) + 4 * (c2 gt 0.9) + 8 * (c3 gt 0.9) + 16 * (c4 gt 0.9) + 32 * (c5 gt 0.9)
echo "code = $&code"

* ---------------------------------------------------------------- idle current
* both rails over a quiet window after calibration, read low
meas tran i18 avg i(vdd18) from=$&idle_from to=$&idle_to
meas tran i33 avg i(vdd33) from=$&idle_from to=$&idle_to
let idle_ua = -(i18 + i33) * 1e6
echo "idle_ua = $&idle_ua"

* ---------------------------------------------------------------- read
let read_end = stop_time - 1n
meas tran out_early_end find v(out_early) at=$&read_end
meas tran out_late_end find v(out_late) at=$&read_end
echo "out_early_v = $&out_early_end"
echo "out_late_v = $&out_late_end"

* ---------------------------------------------------------------- bins for the post script
linearize v(xdut.vcap_early) v(xdut.vcap_late) v(xdut.xphoton.event)
wrdata bins.txt v(xdut.vcap_early) v(xdut.vcap_late) v(xdut.xphoton.event)
.endc
.end
