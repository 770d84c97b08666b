* Todrik frame testbench: calibration, a frame that keeps the trim, read
* ----------------------------------------------------------------------------
* frame.sp                   second frame and read hold of the channel
* ----------------------------------------------------------------------------

.include $ROOT/spice/photon_path.spice
.include $ROOT/spice/vs_path.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/clocks.spice
.include $ROOT/benches/frame_spad.spice

* ---------------------------------------------------------------- supplies
vdd18  vdd18 0 {vdd}
vdd33  vdd33 0 {vdd33}

* ---------------------------------------------------------------- inputs
xclocks  phi phib gating_clocks
xfire    fire frame_fire
xspad    spad fire spad_bench

vtarget_src target_src 0 {vdd33 - 0.192}
rtarget     target_src vtarget 1k

* pins through 1 kohm with 200 ps edges
vreset  reset_src 0 pwl(0 0 {reset_rise} 0 {reset_rise + 200p} {vdd}
+                       {reset_fall} {vdd} {reset_fall + 200p} 0
+                       {frame2_reset} 0 {frame2_reset + 200p} {vdd}
+                       {frame2_reset + 100n} {vdd} {frame2_reset + 100.2n} 0)
vstart  start_src 0 pwl(0 {vdd} {frame2_reset - 300n} {vdd} {frame2_reset - 299.8n} 0)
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
.csparam frame2_reset={frame2_reset} read_rise={read_rise} stop_time={stop_time}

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

* ---------------------------------------------------------------- trim kept
let first_frame = frame2_reset - 10n
let second_frame = read_rise - 10n
meas tran c0 find v(code0) at=$&first_frame
meas tran c1 find v(code1) at=$&first_frame
meas tran c2 find v(code2) at=$&first_frame
meas tran c3 find v(code3) at=$&first_frame
meas tran c4 find v(code4) at=$&first_frame
meas tran c5 find v(code5) at=$&first_frame
let code = (c0 gt 0.9) + 2 * (c1 gt 0.9) + 4 * (c2 gt 0.9) + 8 * (c3 gt 0.9) + 16 * (c4 gt 0.9) + 32 * (c5 gt 0.9)
meas tran d0 find v(code0) at=$&second_frame
meas tran d1 find v(code1) at=$&second_frame
meas tran d2 find v(code2) at=$&second_frame
meas tran d3 find v(code3) at=$&second_frame
meas tran d4 find v(code4) at=$&second_frame
meas tran d5 find v(code5) at=$&second_frame
let code_frame2 = (d0 gt 0.9) + 2 * (d1 gt 0.9) + 4 * (d2 gt 0.9) + 8 * (d3 gt 0.9) + 16 * (d4 gt 0.9) + 32 * (d5 gt 0.9)
let code_change = abs(code_frame2 - code)
echo "code = $&code"
echo "code_change = $&code_change"

* ---------------------------------------------------------------- read
* the SPAD keeps firing while read is high; once the followers have settled
* (under 450 ns) the outputs must hold
let read_mid = read_rise + 450n
let read_end = stop_time - 1n
meas tran out_early_mid find v(out_early) at=$&read_mid
meas tran out_early_end find v(out_early) at=$&read_end
let read_drift_mv = abs(out_early_end - out_early_mid) * 1000
echo "read_drift_mv = $&read_drift_mv"

* ---------------------------------------------------------------- bins for the post script
linearize v(xdut.vcap_early) v(xdut.vcap_late) v(xdut.xphoton.event)
wrdata bins.txt v(xdut.vcap_early) v(xdut.vcap_late) v(xdut.xphoton.event)
.endc
.end
