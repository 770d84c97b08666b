* frontend bench
* ----------------------------------------------------------------------------
* frontend.sp                     events per slow avalanche, width and delay
* ----------------------------------------------------------------------------

.include $ROOT/benches/clocks.spice

* ---------------------------------------------------------------- supplies
* The front end has its own source, so its energy is read alone.
vdd18     vdd18    0 {vdd}
vfrontend vdd_fe   0 {vdd}
vss       vss      0 0

* ---------------------------------------------------------------- SPAD
* The bench SPAD of spad.spice with the quench resistor as a parameter.
* Firings are six recharge time constants apart.  The junction returns
* through a 50 MHz ripple that stands in for clock and substrate coupling.
* A slow anode without hysteresis crosses the threshold several times on it.
.param rquench = 200k
.param firings = 2
.param first   = 64.1875n
.param injects = 1
.param ripple  = 0

vfire      fire   0      pulse(0 1 {first} 50p 50p 0.5n {6 * rquench * 50f} {firings})
vexcess    bias   0      1.5
savalanche bias   path   fire  0  sw_avalanche
ravalanche path   spad   1k
cjunction  spad   ground 50f
vripple    ground 0      sin(0 {ripple} 50meg)
rquench    spad   0      {rquench}
.model sw_avalanche sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* ---------------------------------------------------------------- logic inputs
* two injects at 50 MHz, half a clock period wide, in the first run only
vinject inject_src 0 pwl(0 0 14n 0 14.1n {vdd * injects} 24n {vdd * injects} 24.1n 0
+                        34n 0 34.1n {vdd * injects} 44n {vdd * injects} 44.1n 0)
xinject inject_src vss vss vdd18 vdd18 inject sky130_fd_sc_hd__buf_2

vquiet quiet_in 0 {vdd}
xblock quiet_in vss vss vdd18 vdd18 spad_block sky130_fd_sc_hd__inv_2
xread  quiet_in vss vss vdd18 vdd18 read       sky130_fd_sc_hd__inv_2

* ---------------------------------------------------------------- front end and latch
xclocks phi phib gating_clocks
xdut    spad inject spad_block read event vdd_fe vss                frontend
xlatch  event phi phib sel_early sel_late discharge vdd18 vss      latch

* wire to the latch, and the select and discharge lines
cw_event     event     vss 4f
cw_sel_early sel_early vss 10f
cw_sel_late  sel_late  vss 10f
cw_discharge discharge vss 16f

* abstol at 100 pA: at 1 pA a source current failed to converge on a clock
* edge and the run stopped with timestep too small.
.options reltol=1e-3 trtol=1 abstol=1e-10

.control
save v(event) v(fire) v(inject) v(vdd18) i(vfrontend)

* ---------------------------------------------------------------- runs
* One run for each quench resistor, the first with the deck's own values
* and no ripple, so the width, delay and energy are read clean.  The input
* re-arms at most 1.62, 1.24 and 1.13 recharge time constants after a
* firing (slow_cold), and each run ends a tail after its last firing.
set resistances = ( 200e3     1e6       5e6       )
set firings     = ( 2         1         1         )
set starts      = ( 64.1875n  14.1875n  14.1875n  )
set inject_runs = ( 1         0         0         )
set ripples     = ( 0         50m       50m       )
set tails       = ( 2.5       1.5       1.3       )

set extra_total = 0
set missing_total = 0
set width_low = 100
set width_high = 0
set delay_worst = 0
set inject_delay = 0
set energy_worst = 0
set inject_energy = 0

foreach run 1 2 3
  set resistance = $resistances[$run]
  if $run gt 1
    alterparam rquench = $resistance
    alterparam firings = $firings[$run]
    alterparam first = $starts[$run]
    alterparam injects = $inject_runs[$run]
    alterparam ripple = $ripples[$run]
    rusage all
    reset
  end
  let tau = $resistance * 50f
  let stop = $starts[$run] + ($firings[$run] - 1) * 6 * tau + $tails[$run] * tau
  set stop_time = "$&stop"
* Half this step, with reltol divided by 3, moves no count and the width
* by less than 0.01 ns, and both make the first extra event at the same
* ripple (150 mV at 5 Mohm, typical).
  tran 20p $stop_time 0 100p

  meas tran rail find v(vdd18) at=1n
  let half = rail/2

* ---------------------------------------------------------------- event edges
  let points = length(time)
  let later = v(event)[1,points-1]
  let earlier = v(event)[0,points-2]
  let edge_time = time[1,points-1]
  let rising = (later ge half) and (earlier lt half)
  let falling = (later lt half) and (earlier ge half)
  let rises = floor(mean(rising)*length(rising) + 0.5)
  let falls = floor(mean(falling)*length(falling) + 0.5)
  let pulses = rises
  if falls lt rises
    let pulses = falls
  end

* ---------------------------------------------------------------- events per window
* A window opens at each inject and each firing and closes at the next,
* and every window must hold exactly one event.  Events before the first
* window and pulses that never end are extra.
  let window = vector(6)
  let windows = 0
  if $inject_runs[$run] gt 0
    let window[0] = 14n
    let window[1] = 34n
    let windows = 2
  end
  let firing = 0
  while firing < $firings[$run]
    let window[windows] = $starts[$run] + firing * 6 * tau
    let windows = windows + 1
    let firing = firing + 1
  end
  let window[windows] = stop

  let inside = rising and (edge_time lt window[0])
  let extra = floor(mean(inside)*length(inside) + 0.5) + abs(rises - falls)
  let missing = 0
  let window_counts = vector(6)
  let k = 0
  while k < windows
    let open = window[k]
    let shut = window[k + 1]
    let inside = rising and (edge_time ge open) and (edge_time lt shut)
    let count = floor(mean(inside)*length(inside) + 0.5)
    let window_counts[k] = count
    if count gt 1
      let extra = extra + count - 1
    end
    if count lt 1
      let missing = missing + 1
    end
    echo "window $&k at $resistance ohm: $&count events"
    let k = k + 1
  end

* ---------------------------------------------------------------- width
  let width_low = $width_low
  let width_high = $width_high
  let k = 1
  while k le pulses
    meas tran event_up when v(event)=$&half rise=$&k
    meas tran event_down when v(event)=$&half fall=$&k
    let width = 1e9*(event_down - event_up)
    if width lt width_low
      let width_low = width
    end
    if width gt width_high
      let width_high = width
    end
    let k = k + 1
  end

* ---------------------------------------------------------------- delay and energy
* Front-end supply energy from each inject or firing to the next.  Delays
* are taken only in windows with an event, so a missing event is counted
* rather than measured on the next one.
  let power = -i(vfrontend) * rail
  let delay_worst = $delay_worst
  let inject_delay = $inject_delay
  let energy_worst = $energy_worst
  let inject_energy = $inject_energy
  let k = 0
  while k < windows
    let open = window[k]
    let shut = window[k + 1]
    meas tran window_energy integ power from=$&open to=$&shut
    if ($inject_runs[$run] gt 0) and (k < 2)
      if window_energy gt inject_energy
        let inject_energy = window_energy
      end
      if window_counts[k] gt 0
        let rank = k + 1
        meas tran inject_up when v(inject)=$&half rise=$&rank
        meas tran event_up when v(event)=$&half rise=1 from=$&inject_up
        let delay = 1e9*(event_up - inject_up)
        if delay gt inject_delay
          let inject_delay = delay
        end
      end
    else
      if ($resistance lt 1e6) and (window_energy gt energy_worst)
        let energy_worst = window_energy
      end
      let energy_pj = 1e12*window_energy
      echo "firing energy at $resistance ohm: $&energy_pj pJ"
      if window_counts[k] gt 0
        meas tran fire_up when v(fire)=0.5 rise=1 from=$&open
        meas tran event_up when v(event)=$&half rise=1 from=$&fire_up
        let delay = 1e9*(event_up - fire_up)
        if delay gt delay_worst
          let delay_worst = delay
        end
      end
    end
    let k = k + 1
  end

* ---------------------------------------------------------------- totals
  let extra_total = $extra_total + extra
  let missing_total = $missing_total + missing
  set extra_total = "$&extra_total"
  set missing_total = "$&missing_total"
  set width_low = "$&width_low"
  set width_high = "$&width_high"
  set delay_worst = "$&delay_worst"
  set inject_delay = "$&inject_delay"
  set energy_worst = "$&energy_worst"
  set inject_energy = "$&inject_energy"
end

* the width farthest from the middle of its 2 to 3 ns window
let width_worst = $width_high
if (2.5 - $width_low) gt ($width_high - 2.5)
  let width_worst = $width_low
end
let width_spread = 1000 * ($width_high - $width_low)
let energy_pj = 1e12 * $energy_worst
let inject_energy_pj = 1e12 * $inject_energy
echo "extra_events = $extra_total"
echo "missing_events = $missing_total"
echo "width_ns = $&width_worst"
echo "width_spread_ps = $&width_spread"
echo "delay_ns = $delay_worst"
echo "inject_delay_ns = $inject_delay"
echo "energy_pj = $&energy_pj"
echo "inject_energy_pj = $&inject_energy_pj"
rusage all
.endc

.end
