* comparator.sp  calibration comparator trip error, kick and supply current
* ----------------------------------------------------------------------------
* comparator.sp              comparator trip error, kick and supply current
* ----------------------------------------------------------------------------

.include $ROOT/spice/photon_path.spice

.param istep = 1.9u
.param vstep = 0.192

* ---------------------------------------------------------------- supplies
vdd18  vdd18  0 {vdd}
vdd33  vdd33  0 {vdd33}
vdd18c vdd18c 0 {vdd}
vdd33c vdd33c 0 {vdd33}
vss    vss    0 0

* comparator bias, on with en
iib vdd18c ib pwl(0 0 5n 0 5.1n 2u 950n 2u 950.1n 0)

* target 192 mV under the rail
vtgt tgt_src 0 {vdd33-vstep}
rtgt tgt_src vtarget 1k

* ---------------------------------------------------------------- sequence
* en rises 120 ns ahead of the trial, because the auto-zero loop slews its
* inputs from the bin level to about 1.8 V on the tail current alone.  One
* 40-cycle trial of 20 ns cycles then runs from 120 ns: reset to 180 ns,
* auto-zero to 200 ns, injects in cycles 5 to 36, strobe at 900 ns, decision at
* 920 ns.  Both bins are reset again and en falls, then four counting steps.
vrst_src    rst_src    0 pwl(0 {vdd} 180n {vdd} 180.1n 0 930n 0 930.1n {vdd} 980n {vdd} 980.1n 0)
vaz_src     az_src     0 pwl(0 0 10n 0 10.1n {vdd} 200n {vdd} 200.1n 0)
vstrobe_src strobe_src 0 pwl(0 0 900n 0 900.1n {vdd} 920n {vdd} 920.1n 0)
ven_src     en_src     0 pwl(0 0 5n 0 5.1n {vdd} 950n {vdd} 950.1n 0)
rrst    rst_src    rst_in    1k
raz     az_src     az_in     1k
rstrobe strobe_src strobe_in 1k
ren     en_src     en_in     1k
xlrst    rst_in    rst    rstb    vdd18 vdd33 vss level_up
xlaz     az_in     az     azb     vdd18 vdd33 vss level_up
xlstrobe strobe_in strobe strobeb vdd18 vdd33 vss level_up
xlen     en_in     en     enb     vdd18 vdd33 vss level_up

* ---------------------------------------------------------------- bins
* Both counters as drawn, each with its follower (read low), idle: select
* low and M2 on to Vs.  Switched currents stand in for the transfers, so the
* fall can be set exactly for the trip search.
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

* 32 calibration steps: a 2 ns pulse each cycle, cancelled after the last
istep1 vbin 0 pulse(0 {istep} 221.5n 100p 100p 1.9n 20n)
istep2 0 vbin pulse(0 {istep} 861.5n 100p 100p 1.9n 20n)

* four counting steps on both bins with en low
istep3 vbin 0 pulse(0 {istep} 1001.5n 100p 100p 1.9n 20n)
istep4 0 vbin pulse(0 {istep} 1081.5n 100p 100p 1.9n 20n)
istep5 vbin_late 0 pulse(0 {istep} 1001.5n 100p 100p 1.9n 20n)
istep6 0 vbin_late pulse(0 {istep} 1081.5n 100p 100p 1.9n 20n)

* ---------------------------------------------------------------- comparator
xdut vbin vbin_late vtarget az azb strobe strobeb en enb ib dec vdd33c vdd18c vss comparator
cdec dec 0 5f

.options reltol=1e-3 trtol=1

.control
save v(vbin) v(vbin_late) v(dec) v(vdd18) v(vdd33) i(vdd33c) i(vdd18c)
+ v(xdut.e1) v(xdut.e2) v(xdut.o1) v(xdut.o2)

* ---------------------------------------------------------------- full trial
tran 0.5n 1600n 0 10n
meas tran half18     find v(vdd18) at=1n
meas tran rail       find v(vdd33) at=1n
let thr     = half18/2
let osum_at = 1.2*rail
set thr     = $&thr
set osum_at = $&osum_at
* The fall is counted from the stored level just before az falls.  The target
* step on m saturates the preamplifier, and its tail and Miller coupling move
* the bin by about 1 mV, but that returns once the pair balances at the trip.
meas tran fall_start find v(vbin) at=199.9n
meas tran fall_end   find v(vbin) at=899.5n
let fall_first = 1000*(fall_start - fall_end)
echo "fall_first_mv = $&fall_first"
set fall_first = $&fall_first

* kicks on the floating bin, 2 ns after each edge
meas tran az_0 find v(vbin) at=199.9n
meas tran az_1 find v(vbin) at=202.5n
meas tran st_0 find v(vbin) at=899.9n
meas tran st_1 find v(vbin) at=902.5n
meas tran sf_0 find v(vbin) at=919.9n
meas tran sf_1 find v(vbin) at=922.5n
let kick_az_target = 1000*abs(az_1 - az_0)
let kick_strobe    = 1000*max(abs(st_1 - st_0), abs(sf_1 - sf_0))
set kick_strobe = $&kick_strobe
echo "kick_az_target_mv = $&kick_az_target"
echo "kick_strobe_mv = $&kick_strobe"

* en switches only while the reset holds the bin
meas tran en_on_0  find v(vbin) at=4.9n
meas tran en_on_1  find v(vbin) at=7.5n
meas tran en_off_0 find v(vbin) at=949.9n
meas tran en_off_1 find v(vbin) at=952.5n
let kick_en_mv = 1000*max(abs(en_on_1 - en_on_0), abs(en_off_1 - en_off_0))
let pedestal_mv = 1000*(az_0 - rail)
echo "kick_en_held_mv = $&kick_en_mv"
echo "pedestal_mv = $&pedestal_mv"

* supply current, bias included
meas tran cal33 avg i(vdd33c) from=500n to=800n
meas tran cal18 avg i(vdd18c) from=500n to=800n
meas tran off33 avg i(vdd33c) from=1500n to=1600n
meas tran off18 avg i(vdd18c) from=1500n to=1600n
let i_cal_ua = 1e6*(abs(cal33) + abs(cal18))
let i_off_na = 1e9*(abs(off33) + abs(off18))
echo "i_cal_ua = $&i_cal_ua"
echo "i_off_na = $&i_off_na"

* counting load against calibration load, and late bin against early bin
meas tran c0 find v(vbin) at=999n
meas tran c4 find v(vbin) at=1079n
meas tran l0 find v(vbin_late) at=999n
meas tran l4 find v(vbin_late) at=1079n
let count_step = (c0 - c4)/4
let late_step  = (l0 - l4)/4
let cal_step   = (fall_start - fall_end)/32
let count_cal_pct  = 100*(count_step/cal_step - 1)
let late_early_pct = 100*(late_step/count_step - 1)
echo "count_cal_pct = $&count_cal_pct"
echo "late_early_pct = $&late_early_pct"

* the full trial is the first of the search
set delay_a = 0.08n
set delay_b = 0.16n
set itry    = 1.9e-6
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
let dec  = dv gt $thr
set fall = $fall_first
set dec  = $&dec
set ee   = $&ee
set oda  = $&oda
set odb  = $&odb

* ---------------------------------------------------------------- switch kick
* With no target step the pair stays balanced, so the bin keeps only the
* charge of the auto-zero switches.  That kick is not seen by the comparator,
* which measures from the stored level, but it is an error of the counted
* steps, so it is added to the trip error below.
alterparam vstep = 0
alterparam istep = 0
rusage all
reset
tran 0.5n 300n 0 10n
meas tran k0 find v(vbin) at=199.9n
meas tran k1 find v(vbin) at=202.5n
meas tran k2 find v(vbin) at=290n
let kick_az = 1000*(k1 - k0)
let kick_kept = 1000*(k2 - k0)
let kick_mv = max(abs(kick_az), $kick_strobe)
set kick_kept = $&kick_kept
echo "kick_az_mv = $&kick_az"
echo "kick_kept_mv = $&kick_kept"
echo "kick_mv = $&kick_mv"
alterparam vstep = 0.192

* ---------------------------------------------------------------- trip search
* Trials are placed on the StrongARM's output difference at two times after
* the sum of its outputs falls through 1.2 vdd33.  oda (80 ps) stays linear
* for about 1 mV either side of the trip, but its zero can lie 0.06 mV off
* the decision's.  odb (160 ps) lies within about 0.02 mV but is in range
* for only 0.15 mV.  ee, the input difference, places trials where both
* clip, and the trip is interpolated on odb between the nearest two trials
* that decide apart.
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
set count     = 1
while $found = 0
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
  if $count ge 9
    break
  end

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
end
if $found = 0
  echo "no trip within 9 trials: falls $fall_lo and $fall_hi mV"
end
rusage all
.endc
.end
