* latch bench
* ----------------------------------------------------------------------------
* latch.sp                        select resolution of the latch alone
* ----------------------------------------------------------------------------

.include $ROOT/benches/clocks.spice

.options reltol=1e-3 trtol=1

* ---------------------------------------------------------------- supplies
vdd18 vdd18 0 {vdd}
vdd33 vdd33 0 {vdd33}
vss   vss   0 0

* the latch's own supply, so that its energy is measured apart from the drivers
vlatch vdd_latch 0 {vdd}

* Vs through the buffer's output resistance and decoupling
vvs  vs_source 0 0.45
rvs  vs_source vs 1k
cvs  vs 0 100p

* ---------------------------------------------------------------- event driver
* output stages of the front end, from a 200 ps ramp
.subckt inverter in out vdd vss wp=1 wn=0.5
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp}
+  pd={2*wp+0.58} ps={2*wp+0.58}
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn}
+  pd={2*wn+0.58} ps={2*wn+0.58}
.ends inverter

* Event 50 % times: early and late bins 1 ns and 4 ns after a crossing, then
* one 20 ps after the crossing at 60.1875 ns.  The first pass measures the
* driver's delay (lag) and the second places the event edges exactly.
.param lag = 60p
.param e1 = {21.1875n - lag}
.param e2 = {31.1875n - lag}
.param e3 = {44.1875n - lag}
.param e4 = {54.1875n - lag}
.param e5 = {60.2075n - lag}
vfire fire 0 pwl(0 0
+  {e1 - 100p} 0 {e1 + 100p} {vdd} {e1 + 2.4n} {vdd} {e1 + 2.6n} 0
+  {e2 - 100p} 0 {e2 + 100p} {vdd} {e2 + 2.4n} {vdd} {e2 + 2.6n} 0
+  {e3 - 100p} 0 {e3 + 100p} {vdd} {e3 + 2.4n} {vdd} {e3 + 2.6n} 0
+  {e4 - 100p} 0 {e4 + 100p} {vdd} {e4 + 2.4n} {vdd} {e4 + 2.6n} 0
+  {e5 - 100p} 0 {e5 + 100p} {vdd} {e5 + 2.4n} {vdd} {e5 + 2.6n} 0)
xqn    fire  qn    vdd18 vss inverter wp=1 wn=0.5
xevent qn    event vdd18 vss inverter wp=3 wn=1.5
cw_event event vss 4f

xclocks phi phib gating_clocks

* ---------------------------------------------------------------- latch
xdut event phi phib sel_early sel_late discharge vdd_latch vss latch

* ---------------------------------------------------------------- counter loads
* each select drives its counter's transfer gate M1, and discharge both M2
xm1_early vdd33 sel_early cp_early vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=3.5 nf=1
+  ad=1.015 as=1.015 pd=7.58 ps=7.58
xm2_early cp_early discharge vs vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1
+  ad=1.45 as=1.45 pd=10.58 ps=10.58
ccp_early cp_early vss 6f

xm1_late vdd33 sel_late cp_late vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=3.5 nf=1
+  ad=1.015 as=1.015 pd=7.58 ps=7.58
xm2_late cp_late discharge vs vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1
+  ad=1.45 as=1.45 pd=10.58 ps=10.58
ccp_late cp_late vss 6f

* wire estimates of the photon path
cw_sel_early sel_early vss 10f
cw_sel_late  sel_late  vss 10f
cw_discharge discharge vss 16f

.control
set num_threads=1
save v(fire) v(event) v(sel_early) v(sel_late) v(discharge) v(vdd18) v(vdd_latch)
save v(xdut.grant_early) v(xdut.grant_late) vlatch#branch

* ---------------------------------------------------------------- driver delay
tran 5p 24n 0 10p
meas tran rail find v(vdd18) at=1n
let half = rail/2
meas tran fire_rise when v(fire)=$&half rise=1
meas tran event_rise when v(event)=$&half rise=1
let lag_set = event_rise - fire_rise
alterparam lag = $&lag_set
rusage all
reset

* ---------------------------------------------------------------- events
tran 5p 70n 0 10p
meas tran rail find v(vdd18) at=1n
let half = rail/2
let target = vector(5)
let target[0] = 21.1875n
let target[1] = 31.1875n
let target[2] = 44.1875n
let target[3] = 54.1875n
let target[4] = 60.2075n
let bin = vector(5)
let bin[0] = 1
let bin[1] = 2
let bin[2] = 1
let bin[3] = 2
let bin[4] = 0

let resolve = vector(5)
let decide = vector(5)
let early_width = 0
let late_width = 0
let lead = 1e6
let wrong = 0
let near_offset = 0
let k = 0
while k < 5
  let start = target[k] - 1n
  let stop = target[k] + 5n
  meas tran event_at when v(event)=$&half rise=1 td=$&start
  meas tran early_peak max v(sel_early) from=$&start to=$&stop
  meas tran late_peak max v(sel_late) from=$&start to=$&stop
  meas tran discharge_at when v(discharge)=$&half fall=1 td=$&start
  let early_on = early_peak gt half
  let late_on = late_peak gt half
  let resolve[k] = 99
  let decide[k] = 99
  if early_on and not late_on
    meas tran grant_at when v(xdut.grant_early)=$&half rise=1 td=$&start
    meas tran select_at when v(sel_early)=$&half rise=1 td=$&start
    meas tran select_off when v(sel_early)=$&half fall=1 td=$&select_at
    let resolve[k] = 1e9*(select_at - event_at)
    let decide[k] = 1e9*(grant_at - event_at)
    if bin[k] eq 2
      let wrong = wrong + 1
    end
    if k eq 0
      let early_width = 1e9*(select_off - select_at)
    end
  end
  if late_on and not early_on
    meas tran grant_at when v(xdut.grant_late)=$&half rise=1 td=$&start
    meas tran select_at when v(sel_late)=$&half rise=1 td=$&start
    meas tran select_off when v(sel_late)=$&half fall=1 td=$&select_at
    let resolve[k] = 1e9*(select_at - event_at)
    let decide[k] = 1e9*(grant_at - event_at)
    if bin[k] eq 1
      let wrong = wrong + 1
    end
    if k eq 1
      let late_width = 1e9*(select_off - select_at)
    end
  end
  if early_on eq late_on
    let wrong = wrong + 1
  else
    let this_lead = 1e12*(select_at - discharge_at)
    if this_lead lt lead
      let lead = this_lead
    end
  end
  if k eq 4
    let near_offset = 1e12*(event_at - 60.1875n)
  end
  let this = resolve[k]
  echo "event $&k: resolve $&this ns"
  let k = k + 1
end

* Events 1 to 4 fall in two clock periods, and the first period, which has
* no event, stands for the idle energy of each of them.
let power = -vlatch#branch * v(vdd_latch)
meas tran busy_j integ power from=20n to=60n
meas tran idle_j integ power from=0 to=20n
let energy = (busy_j - 2 * idle_j) / 4 * 1e12

let worst = vecmax(resolve)
let near = resolve[4]
let decided = vecmax(decide)
echo "resolve_ns = $&worst"
echo "resolve_near_ns = $&near"
echo "decide_ns = $&decided"
echo "near_offset_ps = $&near_offset"
echo "sel_early_width_ns = $&early_width"
echo "sel_late_width_ns = $&late_width"
echo "discharge_lead_ps = $&lead"
echo "wrong_selects = $&wrong"
echo "energy_pj = $&energy"
rusage all
.endc

.end
