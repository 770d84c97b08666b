* Todrik channel testbench: power-up, calibration, Poisson counts, crossing, read, frame
* ----------------------------------------------------------------------------
* channel.sp                         whole channel with the trim search
* ----------------------------------------------------------------------------

.include $ROOT/spice/photon_path.spice
.include $ROOT/spice/vs_path.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/clocks.spice
.include $ROOT/tests/cases/channel_spad.spice

* ---------------------------------------------------------------- supplies
* Both rails ramp together from 0 V with no initial condition.  Reset is
* released startup_wait after the later rail enters its range (1.71 V and
* 3.135 V), so the bias and Vs calibrate as they would after power-up.
vdd18  vdd18 0 pwl(0 0 {power_ramp} {vdd})
vdd33  vdd33 0 pwl(0 0 {power_ramp} {vdd33})
.param in_range = {power_ramp * max(1.71 / vdd, 3.135 / vdd33)}
.param reset_fall = {in_range + startup_wait}

* ---------------------------------------------------------------- inputs
xclocks  phi phib gating_clocks
xfire    fire channel_fire
xspad    spad fire spad_bench

vtarget_src target_src 0 pwl(0 0 {power_ramp} {vdd33 - 0.192})
rtarget     target_src vtarget 1k

* pins through 1 kohm with 200 ps edges; reset and cal_start are high from
* power-up, and the second reset, with cal_start low, opens the second frame
vreset  reset_src 0 pwl(0 0 {power_ramp} {vdd}
+                       {reset_fall} {vdd} {reset_fall + 200p} 0
+                       {frame2_reset} 0 {frame2_reset + 200p} {vdd}
+                       {frame2_release} {vdd} {frame2_release + 200p} 0)
vstart  start_src 0 pwl(0 0 {power_ramp} {vdd} {idle_from} {vdd} {idle_from + 200p} 0)
vread   read_src  0 pwl(0 0 {read_rise} 0 {read_rise + 200p} {vdd}
+                       {read_fall} {vdd} {read_fall + 200p} 0)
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

* The corner runs stop after a short read.  At nominal supplies the run
* goes on through a longer read and a second frame, which the corners do
* not need: the step row holds them at every corner on the first frame.
.csparam idle_from={idle_from} idle_to={idle_to} read_rise={read_rise} read_fall={read_fall}
.csparam short_stop={short_stop} long_stop={long_stop}
.csparam nominal={abs(vdd - 1.8) < 1m && abs(vdd33 - 3.3) < 1m ? 1 : 0}

.control
save v(xdut.vcap_early) v(xdut.vcap_late) v(xdut.xphoton.event) v(cal_done) v(reset)
+    v(xdut.autozero) v(xdut.strobe) v(out_early) v(out_late)
+    v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+    v(vdd33) i(vdd18) i(vdd33)
if nominal > 0.5
  tran 0.5n $&long_stop 0 0.5n
  let stop_time = long_stop
else
  tran 0.5n $&short_stop 0 0.5n
  let stop_time = short_stop
end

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

* fall of the early bin in each trial, which the search holds against the
* 192 mV of vdd33 - vtarget; the convergence table reads the last trial's
* margin from it
foreach trial 1 2 3 4 5 6
  meas tran zero_at when v(xdut.autozero)=0.9 fall=$trial
  meas tran strobe_at when v(xdut.strobe)=0.9 rise=$trial
  meas tran bin_zero find v(xdut.vcap_early) at=zero_at
  meas tran bin_strobe find v(xdut.vcap_early) at=strobe_at
  let trial_fall = (bin_zero - bin_strobe) * 1000
  echo "trial_fall_mv_$trial = $&trial_fall"
end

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
* followers as the short read ends, at every corner
let read_end = short_stop - 1n
meas tran out_early_end find v(out_early) at=$&read_end
meas tran out_late_end find v(out_late) at=$&read_end
echo "out_early_v = $&out_early_end"
echo "out_late_v = $&out_late_end"

* ---------------------------------------------------------------- nominal run only
* The kick is the bins' fall from just before read rises to 450 ns after
* it.  The drift is the early output's move over the rest of the read, with
* the SPAD firing.
if nominal > 0.5
  let before_read = read_rise - 1n
  let read_settled = read_rise + 450n
  let read_last = read_fall - 1n
  meas tran early_before_read find v(xdut.vcap_early) at=$&before_read
  meas tran early_settled find v(xdut.vcap_early) at=$&read_settled
  meas tran late_before_read find v(xdut.vcap_late) at=$&before_read
  meas tran late_settled find v(xdut.vcap_late) at=$&read_settled
  let read_kick_mv = (early_before_read - early_settled) * 1000
  let read_kick_late_mv = (late_before_read - late_settled) * 1000
  echo "read_kick_mv = $&read_kick_mv"
  echo "read_kick_late_mv = $&read_kick_late_mv"

  meas tran out_early_mid find v(out_early) at=$&read_settled
  meas tran out_early_last find v(out_early) at=$&read_last
  let read_drift_mv = abs(out_early_last - out_early_mid) * 1000
  echo "read_drift_mv = $&read_drift_mv"

  let frame2_end = long_stop - 1n
  meas tran d0 find v(code0) at=$&frame2_end
  meas tran d1 find v(code1) at=$&frame2_end
  meas tran d2 find v(code2) at=$&frame2_end
  meas tran d3 find v(code3) at=$&frame2_end
  meas tran d4 find v(code4) at=$&frame2_end
  meas tran d5 find v(code5) at=$&frame2_end
  let code_frame2 = (d0 gt 0.9) + 2 * (d1 gt 0.9) + 4 * (d2 gt 0.9) + 8 * (d3 gt 0.9) + 16 * (d4 gt 0.9) + 32 * (d5 gt 0.9)
  let code_change = abs(code_frame2 - code)
  echo "code_change = $&code_change"
end

* ---------------------------------------------------------------- time points by phase
* trials open 80 ns before their auto-zero falls
meas tran z1 when v(xdut.autozero)=0.9 fall=1
meas tran z2 when v(xdut.autozero)=0.9 fall=2
meas tran z3 when v(xdut.autozero)=0.9 fall=3
meas tran z4 when v(xdut.autozero)=0.9 fall=4
meas tran z5 when v(xdut.autozero)=0.9 fall=5
meas tran z6 when v(xdut.autozero)=0.9 fall=6
let bounds = vector(12)
let bounds[1] = z1 - 80n
let bounds[2] = z2 - 80n
let bounds[3] = z3 - 80n
let bounds[4] = z4 - 80n
let bounds[5] = z5 - 80n
let bounds[6] = z6 - 80n
let bounds[7] = t_done
let bounds[8] = idle_to
let bounds[9] = read_rise
let bounds[10] = stop_time + 1n
let bounds[11] = stop_time + 1n
if nominal > 0.5
  let bounds[10] = read_fall
end
set phases = ( warmup trial1 trial2 trial3 trial4 trial5 trial6 idle count read frame2 )
let phase = 0
foreach name $phases
  let inside = (time ge bounds[phase]) * (time lt bounds[phase + 1])
  let points = mean(inside) * length(time)
  echo "points_$name = $&points"
  let phase = phase + 1
end

* ---------------------------------------------------------------- bins for the post script
linearize v(xdut.vcap_early) v(xdut.vcap_late) v(xdut.xphoton.event)
wrdata bins.txt v(xdut.vcap_early) v(xdut.vcap_late) v(xdut.xphoton.event)
rusage all
.endc
.end
