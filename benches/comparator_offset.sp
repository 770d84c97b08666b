* comparator_offset.sp  residual offset of the auto-zeroed comparator
* ----------------------------------------------------------------------------
* comparator_offset.sp      trip error of one compressed trial, by bisection
* ----------------------------------------------------------------------------

* The calibration trial of the comparator testbench with its 32 steps
* merged into one 20 ns current pulse that ends with the last of them.  The
* auto-zero, the strobe and the decision keep the trial's times, because the
* stored level drifts between auto-zero and strobe, but the quiet stretch
* costs few timepoints, so a mismatch sample runs in a fraction of the time.
.param istep = 30u
.param vstep = 0.192

* ---------------------------------------------------------------- supplies
vdd18  vdd18  0 {vdd}
vdd33  vdd33  0 {vdd33}
vdd18c vdd18c 0 {vdd}
vdd33c vdd33c 0 {vdd33}
vss    vss    0 0

iib vdd18c ib pwl(0 0 5n 0 5.1n 2u)
vtgt tgt_src 0 {vdd33-vstep}
rtgt tgt_src vtarget 1k

* ---------------------------------------------------------------- sequence
* en from 5 ns, reset to 180 ns, auto-zero to 200 ns, the fall from
* 821.5 ns to 841.5 ns, strobe at 900 ns and the decision read at 920 ns
vrst_src    rst_src    0 pwl(0 {vdd} 180n {vdd} 180.1n 0)
vaz_src     az_src     0 pwl(0 0 10n 0 10.1n {vdd} 200n {vdd} 200.1n 0)
vstrobe_src strobe_src 0 pwl(0 0 900n 0 900.1n {vdd})
ven_src     en_src     0 pwl(0 0 5n 0 5.1n {vdd})
rrst    rst_src    rst_in    1k
raz     az_src     az_in     1k
rstrobe strobe_src strobe_in 1k
ren     en_src     en_in     1k
xlrst    rst_in    rst    rstb    vdd18 vdd33 vss level_up
xlaz     az_in     az     azb     vdd18 vdd33 vss level_up
xlstrobe strobe_in strobe strobeb vdd18 vdd33 vss level_up
xlen     en_in     en     enb     vdd18 vdd33 vss level_up

* ---------------------------------------------------------------- bins
* both counters as drawn, idle, with their followers; a current pulse
* stands in for the transfers
vvs   vs_src 0 0.35
rvs   vs_src vs 1k
cvs   vs 0 100p
vlow  low  0 0
vhigh high 0 {vdd}
xsel  low  vss vss vdd18 vdd18 sel_idle  sky130_fd_sc_hd__buf_2
xdis  high vss vss vdd18 vdd18 discharge sky130_fd_sc_hd__buf_2
xread low  vss vss vdd18 vdd18 read      sky130_fd_sc_hd__buf_2
xbin  sel_idle discharge vs rst rstb vbin      vdd33 vss counter
xbinl sel_idle discharge vs rst rstb vbin_late vdd33 vss counter
iib_fol vdd18 ib_fol 1u
xfol  vbin      out_early read ib_fol vdd33 vss follower
xfoll vbin_late out_late  read ib_fol vdd33 vss follower
cout_early out_early 0 500f
cout_late  out_late  0 500f

istep1 vbin 0 pulse(0 {istep} 821.5n 1n 1n 19n 1)

* ---------------------------------------------------------------- comparator
xdut vbin vbin_late vtarget az azb strobe strobeb en enb ib dec vdd33c vdd18c vss comparator
cdec dec 0 5f

.options reltol=1e-3 trtol=1

.control
save v(vbin) v(dec) v(vdd18)

* ---------------------------------------------------------------- switch kick
* with no fall and no target step the bin keeps only the switch charge
alterparam vstep = 0
alterparam istep = 0
reset
tran 0.5n 930n 0 0.5n
meas tran half18 find v(vdd18) at=1n
let thr = half18/2
set thr = $&thr
meas tran k0 find v(vbin) at=199.9n
meas tran k2 find v(vbin) at=890n
let kick_kept = 1000*(k2 - k0)
set kick_kept = $&kick_kept
echo "kick_kept_mv = $&kick_kept"
alterparam vstep = 0.192

* ---------------------------------------------------------------- trip search
* bracket 2 % either side of the current for 192 mV, found from a first
* trial, then halved five times on the decision
alterparam istep = 30u
reset
tran 0.5n 930n 0 0.5n
meas tran f0 find v(vbin) at=199.9n
meas tran f1 find v(vbin) at=899.5n
let first_fall = 1000*(f0 - f1)
let i192 = 30e-6*192/first_fall
set i192 = $&i192
set i_lo = 0
set i_hi = 0
set fall_lo = 0
set fall_hi = 0

let i_try = 0.98*$i192
set i_lo = $&i_try
let i_try = 1.02*$i192
set i_hi = $&i_try
set dec_lo = 1
set dec_hi = 0

alterparam istep = $i_lo
reset
tran 0.5n 930n 0 0.5n
meas tran f0 find v(vbin) at=199.9n
meas tran f1 find v(vbin) at=899.5n
meas tran dv find v(dec) at=920n
let fall_try = 1000*(f0 - f1)
set fall_lo = $&fall_try
let dec_try = dv gt $thr
set dec_lo = $&dec_try

alterparam istep = $i_hi
reset
tran 0.5n 930n 0 0.5n
meas tran f0 find v(vbin) at=199.9n
meas tran f1 find v(vbin) at=899.5n
meas tran dv find v(dec) at=920n
let fall_try = 1000*(f0 - f1)
set fall_hi = $&fall_try
let dec_try = dv gt $thr
set dec_hi = $&dec_try

if ($dec_lo = 0) & ($dec_hi = 1)
  repeat 5
    let i_try = ($i_lo + $i_hi)/2
    set itry = $&i_try
    alterparam istep = $itry
    reset
    tran 0.5n 930n 0 0.5n
    meas tran f0 find v(vbin) at=199.9n
    meas tran f1 find v(vbin) at=899.5n
    meas tran dv find v(dec) at=920n
    let fall_try = 1000*(f0 - f1)
    let dec_try = dv gt $thr
    if dec_try = 1
      set i_hi = $itry
      set fall_hi = $&fall_try
    else
      set i_lo = $itry
      set fall_lo = $&fall_try
    end
  end
  let trip_error_mv = ($fall_lo + $fall_hi)/2 - 192 + $kick_kept
  echo "trip_error_mv = $&trip_error_mv"
else
  echo "no trip within 2 % of 192 mV: falls $fall_lo and $fall_hi mV"
end
.endc

.end
