* counter bench
* ----------------------------------------------------------------------------
* counter.sp                       bin step, reset pedestal and reset residue
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- drivers
* select driver of the latch, and the 3.3 V reset inverters
.subckt driver18 in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends driver18

.subckt driver33 in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends driver33

* ---------------------------------------------------------------- supplies
vdd18 vdd18 0 {vdd}
vdd33 vdd33 0 {vdd33}
vss   vss   0 0

* Vs through the buffer's output resistance and decoupling
vvs  vs_source 0 0.4
rvs  vs_source vs 1k
cvs  vs 0 100p

* ---------------------------------------------------------------- stimulus
* reset released at 60 ns, then nine transfers every 20 ns from 80 ns, with
* the select width and discharge timing of the latch at typical
vrstb_in rstb_in 0 pulse({vdd33} 0 60n 200p 200p 1 2)
vrst_in  rst_in  0 pulse(0 {vdd33} 60n 200p 200p 1 2)
xrstb rstb_in rstb vdd33 vss driver33
xrst  rst_in  rst  vdd33 vss driver33

vsel_in  sel_in  0 pulse({vdd} 0 80.5n 100p 100p 2.0n 20n)
vdis_in  dis_in  0 pulse(0 {vdd} 80n 100p 100p 3n 20n)
xsel sel_in sel       vdd18 vss driver18
xdis dis_in discharge vdd18 vss driver18
csel sel 0 10f

* residue: a bin at vdd33 - 192 mV reset for three cycles from 100 ns
vrrstb_in rrstb_in 0 pulse(0 {vdd33} 100n 200p 200p 60n 1)
vrrst_in  rrst_in  0 pulse({vdd33} 0 100n 200p 200p 60n 1)
xrrstb rrstb_in rrstb vdd33 vss driver33
xrrst  rrst_in  rrst  vdd33 vss driver33
vidle  idle_in 0 {vdd}
xidle  idle_in sel_idle vdd18 vss driver18

* ---------------------------------------------------------------- counters
xdut  sel      discharge vs rst  rstb  bin     vdd33 vss counter
xres  sel_idle discharge vs rrst rrstb res_bin vdd33 vss counter

* follower gate standing in for the readout load
cbin     bin     0 2f
cres_bin res_bin 0 2f
.ic v(res_bin)={vdd33-0.192}

* Each transfer moves the 3.3 V bin by 0.2 % of its level, so reltol is
* 1e-4: at 1e-3 the step came out 1 % high, and at 3e-4 a single transfer
* still moved by 0.5 %.
.options reltol=1e-4 trtol=1

.control
save v(bin) v(res_bin) v(xdut.cp) v(sel) v(vdd33) v(vdd18)

* first pass finds the end-of-transfer level, the second runs at vs = vend - 0.35 V
tran 10p 262n 0 20p
meas tran vdd_level find v(vdd18) at=1n
meas tran vend_first find v(xdut.cp) when v(sel)=$&vdd_level*0.98 fall=1
let vs_set = vend_first - 0.35
set vs_level = "$&vs_set"
set sel_end = "$&vdd_level"
alter vvs dc = vs_set
tran 10p 262n 0 20p

meas tran rail find v(vdd33) at=1n
meas tran vend find v(xdut.cp) when v(sel)=$sel_end*0.98 fall=1
meas tran bin_start find v(bin) at=79.9n
meas tran bin_first find v(bin) at=99.9n
meas tran bin_last find v(bin) at=259.9n
meas tran res_end find v(res_bin) at=159.9n
let pedestal = 1000*(bin_start - rail)
let one_inject = 1000*(bin_start - bin_first)
let step = 1000*(bin_first - bin_last)/8
let residue = 1000*(res_end - rail)
set step_level = "$&step"

* third pass, 20 mV higher, for the slope that the trim works against
let vs_high = $vs_level + 0.02
alter vvs dc = vs_high
tran 10p 262n 0 20p
meas tran high_first find v(bin) at=99.9n
meas tran high_last find v(bin) at=259.9n
let step_high = 1000*(high_first - high_last)/8
let slope = ($step_level - step_high)/20
let overdrive = $step_level/slope/1000

echo "vend_v = $&tran2.vend"
echo "vs_v = $vs_level"
echo "step_mv = $step_level"
echo "one_inject_mv = $&tran2.one_inject"
let first_error = 100 * (tran2.one_inject / $step_level - 1)
echo "first_step_error_pct = $&first_error"
echo "pedestal_mv = $&tran2.pedestal"
echo "residue_mv = $&tran2.residue"
echo "slope_mv_per_mv = $&slope"
echo "overdrive_v = $&overdrive"
* select width 100 ps either side, at the level of the second pass
alter vvs dc = $vs_level
alter @vsel_in[pulse] = [ $sel_end 0 80.5n 100p 100p 1.9n 20n ]
tran 10p 262n 0 20p
meas tran narrow_first find v(bin) at=99.9n
meas tran narrow_last find v(bin) at=259.9n
let step_narrow = 1000*(narrow_first - narrow_last)/8
set narrow_level = "$&step_narrow"
alter @vsel_in[pulse] = [ $sel_end 0 80.5n 100p 100p 2.1n 20n ]
tran 10p 262n 0 20p
meas tran wide_first find v(bin) at=99.9n
meas tran wide_last find v(bin) at=259.9n
let step_wide = 1000*(wide_first - wide_last)/8
let width_slope = 100*(step_wide - $narrow_level)/2/$step_level
echo "width_slope_pct = $&width_slope"
rusage all
.endc

.end
