* comparator_offset.sp  residual offset of the auto-zeroed comparator
* ----------------------------------------------------------------------------
* comparator_offset.sp      trip error of one compressed trial
* ----------------------------------------------------------------------------

.include $ROOT/spice/photon_path.spice

* The calibration trial of the comparator testbench with its 32 steps
* merged into one 20 ns current pulse that ends with the last of them.  The
* auto-zero, the strobe and the decision keep the trial's times, because the
* stored level drifts between auto-zero and strobe, but the quiet stretch
* costs few timepoints, so a mismatch sample runs in a fraction of the time.
* The first trial's 6.2 uA gives about 191 mV of fall at typical.
.param istep = 6.2u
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
xwires vbin vbin_late vss bin_wires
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
save v(vbin) v(dec) v(vdd18) v(vdd33) v(xdut.e1) v(xdut.e2) v(xdut.o1) v(xdut.o2)

* ---------------------------------------------------------------- switch kick
* with no fall and no target step the bin keeps only the switch charge
alterparam vstep = 0
alterparam istep = 0
rusage all
reset
tran 0.5n 890n 0 10n
meas tran half18 find v(vdd18) at=1n
meas tran rail   find v(vdd33) at=1n
let thr     = half18/2
let osum_at = 1.2*rail
set thr     = $&thr
set osum_at = $&osum_at
meas tran k0 find v(vbin) at=199.9n
meas tran k2 find v(vbin) at=890n
let kick_kept = 1000*(k2 - k0)
set kick_kept = $&kick_kept
echo "kick_kept_mv = $&kick_kept"
alterparam vstep = 0.192

* ---------------------------------------------------------------- trip search
* Trials are placed on the StrongARM's output difference at two times after
* the sum of its outputs falls through 1.2 vdd33.  oda (80 ps) stays linear
* for about 1 mV either side of the trip, but its zero can lie 0.06 mV off
* the decision's.  odb (160 ps) lies within about 0.02 mV but is in range
* for only 0.15 mV.  ee, the input difference, places trials where both
* clip, and the trip is interpolated on odb between the nearest two trials
* that decide apart.
set delay_a   = 0.08n
set delay_b   = 0.16n
set early_max = 1
set late_max  = 0.4
set span_max  = 0.3
set step      = 0.3
set push      = 0.1
set push_late = 0.05
set edge      = 0.02
set have_lo   = 0
set have_hi   = 0
set fall_lo   = 0
set fall_hi   = 0
set ee_lo     = 0
set ee_hi     = 0
set oda_lo    = 0
set oda_hi    = 0
set odb_lo    = 0
set odb_hi    = 0
set found     = 0
set itry      = 6.2e-6
set count     = 0
while $count < 9
  alterparam istep = $itry
  * drop old plots, so that a failed measure finds no earlier vector
  rusage all
  destroy all
  reset
  tran 0.5n 930n 0 10n
  meas tran f0 find v(vbin) at=199.9n
  meas tran f1 find v(vbin) at=899.5n
  meas tran dv find v(dec) at=920n
  let ediff = v(xdut.e1) - v(xdut.e2)
  let odiff = v(xdut.o1) - v(xdut.o2)
  let osum  = v(xdut.o1) + v(xdut.o2)
  meas tran ee  find ediff at=899.5n
  meas tran tcm when osum=$osum_at fall=1 td=900n
  let toda = tcm + $delay_a
  let todb = tcm + $delay_b
  meas tran oda find odiff at=$&toda
  meas tran odb find odiff at=$&todb
  let fall = 1000*(f0 - f1)
  let dec  = dv gt $thr
  set fall = $&fall
  set dec  = $&dec
  set ee   = $&ee
  set oda  = $&oda
  set odb  = $&odb
  let count_next = $count + 1
  set count = $&count_next

  * nearest trial either side
  if $dec = 1
    if ($have_hi = 0) | ($fall < $fall_hi)
      set have_hi = 1
      set fall_hi = $fall
      set ee_hi   = $ee
      set oda_hi  = $oda
      set odb_hi  = $odb
    end
  else
    if ($have_lo = 0) | ($fall > $fall_lo)
      set have_lo = 1
      set fall_lo = $fall
      set ee_lo   = $ee
      set oda_lo  = $oda
      set odb_lo  = $odb
    end
  end

  if ($have_lo = 1) & ($have_hi = 1)
    * bracketed: the latest difference that is in range at both ends
    let span   = $fall_hi - $fall_lo
    let guess  = ($fall_lo + $fall_hi)/2
    let rise_b = ($odb_hi) - ($odb_lo)
    let rise_a = ($oda_hi) - ($oda_lo)
    let drop_e = ($ee_lo) - ($ee_hi)
    if (abs($odb_lo) lt $late_max) & (abs($odb_hi) lt $late_max) & (rise_b gt 0)
      let guess = $fall_lo - span*($odb_lo)/rise_b
      if span le $span_max
        let guess = max(min(guess, $fall_hi), $fall_lo)
        let trip_error_mv = guess - 192 + $kick_kept
        echo "trip_error_mv = $&trip_error_mv"
        set found = 1
        break
      end
      let shift = $push_late
    else
      let shift = $push
      if (abs($oda_lo) lt $early_max) & (abs($oda_hi) lt $early_max) & (rise_a gt 0)
        let guess = $fall_lo - span*($oda_lo)/rise_a
      else
        if drop_e gt 0
          let guess = $fall_lo + span*($ee_lo)/drop_e
        end
      end
    end
    * The next trial goes past the guess towards the far end, so that the
    * pair closes on the near end.
    if (guess - $fall_lo) gt ($fall_hi - guess)
      let fnext = guess - shift
    else
      let fnext = guess + shift
    end
    let fnext = max(min(fnext, $fall_hi - $edge), $fall_lo + $edge)
  else
    * one side only: extrapolate through the last two trials
    if $dec = 1
      set dir = -1
    else
      set dir = 1
    end
    let fnext = $fall + $dir*$step
    if $count > 1
      let dfall   = $fall - $fall_prev
      let slope_b = (($odb) - ($odb_prev))/dfall
      let slope_a = (($oda) - ($oda_prev))/dfall
      let slope_e = (($ee) - ($ee_prev))/dfall
      if (abs($odb) lt $late_max) & (abs($odb_prev) lt $late_max) & (slope_b gt 0)
        let fnext = $fall - ($odb)/slope_b + $dir*$push_late
      else
        if (abs($oda) lt $early_max) & (abs($oda_prev) lt $early_max) & (slope_a gt 0)
          let fnext = $fall - ($oda)/slope_a + $dir*$push
        else
          if slope_e lt 0
            let fnext = $fall - ($ee)/slope_e + $dir*$push
          end
        end
      end
      if ((fnext - $fall)*$dir) le 0
        let fnext = $fall + $dir*$step
      end
    end
  end

  * next current, on the fall against current of the first two trials
  if $count = 1
    let inext = $itry*192/$fall
  else
    if $count = 2
      let slope = ($fall - $fall_prev)/($itry - $i_prev)
      set slope    = $&slope
      set i_ref    = $itry
      set fall_ref = $fall
    end
    let inext = $i_ref + (fnext - $fall_ref)/$slope
  end
  set i_prev    = $itry
  set fall_prev = $fall
  set ee_prev   = $ee
  set oda_prev  = $oda
  set odb_prev  = $odb
  set itry      = $&inext
end
if $found = 0
  echo "no trip within 9 trials: falls $fall_lo and $fall_hi mV"
end
rusage all
.endc

.end
