vs_buffer testbench: loop gain, offset, burst regulation and settling
* ----------------------------------------------------------------------------
* vs_buffer.sp                 Vs buffer loop with the DAC and both counters
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
* The buffer has its own 1.8 V source so that its current is read alone.
vdd18 vdd18 0 {vdd}
vddd  vddd  0 {vdd}
vddb  vddb  0 {vdd}
vddl  vddl  0 {vdd}
vdd33 vdd33 0 {vdd33}
vss   vss   0 0

* ---------------------------------------------------------------- bias and dac
xbias vss vss vss ib_dac ib_buf nc_comp nc_fole nc_foll nc_rx vddb vss bias
vm_ib ib_buf ib 0

* code 32, then 48 at 2.5 us; bits decoded as in the dac bench
vcode code 0 dc 32 pwl(0 32 2500n 32 2500.01n 48)
bd0 d0s 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2))
bd1 d1s 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4))
bd2 d2s 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 4) - 2 * floor(floor(v(code) + 0.5) / 8))
bd3 d3s 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 8) - 2 * floor(floor(v(code) + 0.5) / 16))
bd4 d4s 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 16) - 2 * floor(floor(v(code) + 0.5) / 32))
bd5 d5s 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 32) - 2 * floor(floor(v(code) + 0.5) / 64))
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
cd0 d0 0 50f
cd1 d1 0 50f
cd2 d2 0 50f
cd3 d3 0 50f
cd4 d4 0 50f
cd5 d5 0 50f
xdac d0 d1 d2 d3 d4 d5 ib_dac vsref vddd vss dac

* ---------------------------------------------------------------- buffer
* The loop is broken at vfb: lbreak closes it at DC, and cbreak injects the
* AC stimulus.  lbreak is 1 GH because 1 H is only 6 kohm at 1 kHz, which
* loads the output and reads the low-frequency gain near 0 dB.
xdut vsref vfb vs ib vdd18 vss vs_buffer
lbreak vs   vfb  1e9
cbreak stim vfb  1
vstim  stim 0    dc 0 ac 1

* ---------------------------------------------------------------- wire estimates
cw_vsref vsref vss 6f
cw_vs    vs    vss 20f

* ---------------------------------------------------------------- counters
* Both bins are held in reset until 100 ns.
vreset reset_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
xrst   reset_src vss vss vddl vddl reset_lv sky130_fd_sc_hd__buf_2
xup_e  reset_lv rst_early rst_early_b vddl vdd33 vss level_up
xup_l  reset_lv rst_late  rst_late_b  vddl vdd33 vss level_up

* 32 transfers at 50 MHz from 300 ns, then 32 at 25 MHz from 1120 ns, with
* discharge opened 0.5 ns ahead of each select and closed 0.5 ns after it.
* Each 25 MHz source is in series with its 50 MHz one, so the net is the sum.
vsel50  sel_mid 0       pulse(0     {vdd}  300n    100p 100p 2n 20n 32)
vsel25  sel_src sel_mid pulse(0     {vdd}  1120n   100p 100p 2n 40n 32)
vopen50 dis_mid 0       pulse({vdd} 0      299.5n  100p 100p 3n 20n 32)
vopen25 dis_src dis_mid pulse(0     {-vdd} 1119.5n 100p 100p 3n 40n 32)
xsel   sel_src vss vss vddl vddl sel       sky130_fd_sc_hd__buf_2
xdis   dis_src vss vss vddl vddl discharge sky130_fd_sc_hd__buf_2
xidle  vss     vss vss vddl vddl sel_idle  sky130_fd_sc_hd__buf_2
csel   sel       0 10f
cdis   discharge 0 16f

xearly sel      discharge vs rst_early rst_early_b bin_early vdd33 vss counter
xlate  sel_idle discharge vs rst_late  rst_late_b  bin_late  vdd33 vss counter

.options reltol=1e-3 trtol=1

.control
set num_threads=1
save vs vsref vfb i(vdd18) i(vm_ib)

* ---------------------------------------------------------------- offset
op
let offset_mv = 1e3 * (v(vs) - v(vsref))
let ibuf_ua = 1e6 * (-i(vdd18) + i(vm_ib))
echo offset_mv        = $&offset_mv
echo ibuf_ua          = $&ibuf_ua

* the ends of the trim range, where the input pair has least headroom
alter vcode dc=0
op
let offset0_mv = 1e3 * (v(vs) - v(vsref))
echo offset0_mv       = $&offset0_mv
alter vcode dc=63
op
let offset63_mv = 1e3 * (v(vs) - v(vsref))
echo offset63_mv      = $&offset63_mv
alter vcode dc=32

* ---------------------------------------------------------------- loop gain
* A failed measure keeps the value it had, so each is preset out of range
* and checked before its figure is printed.
ac dec 40 1k 1g
let loop = -v(vs) / v(vfb)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
let ugf = 0
let loop_deg_ugf = 1e3
let loop_gain_db = -1e3
meas ac ugf when loop_db=0 fall=1
meas ac loop_deg_ugf find loop_deg at=$&ugf
meas ac loop_gain_db find loop_db at=1k
let failed = (ugf le 0) + (loop_deg_ugf ge 1e3) + (loop_gain_db le -1e3)
let ugf_mhz = ugf / 1e6
let phase_margin_deg = 180 + loop_deg_ugf
if failed eq 0
  echo phase_margin_deg = $&phase_margin_deg
  echo ugf_mhz          = $&ugf_mhz
  echo loop_gain_db     = $&loop_gain_db
else
  echo error: $&failed loop gain measures failed
end

* ---------------------------------------------------------------- burst
* Close the loop for the transient.
alter lbreak = 1e-12
alter cbreak = 1e-18
tran 1n 2.8u 0 1n

* Vs is sampled as each discharge begins to fall, the level that the
* transfer starts from.
let quiet50 = -1e3
let quiet25 = -1e3
meas tran quiet50 avg v(vs) from=250n to=299n
meas tran quiet25 avg v(vs) from=1070n to=1119n
let failed = (quiet50 le -1e3) + (quiet25 le -1e3)

let shift50 = vector(32)
let shift25 = vector(32)
let k = 0
while k < 32
  let tk = 299.5e-9 + 20e-9 * k
  let vk = -1e3
  meas tran vk find v(vs) at=$&tk
  let failed = failed + (vk le -1e3)
  let shift50[k] = 1e3 * (vk - quiet50)
  let tk = 1119.5e-9 + 40e-9 * k
  let vk = -1e3
  meas tran vk find v(vs) at=$&tk
  let failed = failed + (vk le -1e3)
  let shift25[k] = 1e3 * (vk - quiet25)
  let k = k + 1
end
let burst_mv = vecmax(abs(shift50))
let burst25_mv = vecmax(abs(shift25))
let burst_mean_mv = mean(shift50)
let burst25_mean_mv = mean(shift25)
let burst_diff_mv = burst_mean_mv - burst25_mean_mv
if failed eq 0
  echo burst_mv         = $&burst_mv
  echo burst25_mv       = $&burst25_mv
  echo burst_mean_mv    = $&burst_mean_mv
  echo burst25_mean_mv  = $&burst25_mean_mv
  echo burst_diff_mv    = $&burst_diff_mv
else
  echo error: $&failed burst measures failed
end

* settling after the code step 32 to 48, to a tenth of a code step
let vs32 = -1e3
let vs48 = -1e3
meas tran vs32 find v(vs) at=2499n
meas tran vs48 find v(vs) at=2790n
let tol = 0.1 * abs(vs48 - vs32) / 16
let err = abs(v(vs) - vs48)
let tset = 0
meas tran tset when err=$&tol fall=last from=2500n to=2790n
let failed = (vs32 le -1e3) + (vs48 le -1e3) + (tset le 0)
let vs_settle_ns = 1e9 * (tset - 2500n)
if failed eq 0
  echo vs_settle_ns     = $&vs_settle_ns
else
  echo error: $&failed settling measures failed
end
rusage all
.endc
.end
