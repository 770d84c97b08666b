* crossing bench
* ----------------------------------------------------------------------------
* crossing.sp                   SPAD events swept across a clock crossing
* ----------------------------------------------------------------------------

.include $ROOT/spice/photon_path.spice
.include $ROOT/spice/vs_path.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/clocks.spice

* ---------------------------------------------------------------- supplies
vdd18 vdd18 0 {vdd}
vdd33 vdd33 0 {vdd33}
vss   vss   0 0

* Vs path at code 32
vhigh high 0 {vdd}
xb5 high vss vss vdd18 vdd18 code5 sky130_fd_sc_hd__buf_2
xb4 vss  vss vss vdd18 vdd18 code4 sky130_fd_sc_hd__buf_2
xb3 vss  vss vss vdd18 vdd18 code3 sky130_fd_sc_hd__buf_2
xb2 vss  vss vss vdd18 vdd18 code2 sky130_fd_sc_hd__buf_2
xb1 vss  vss vss vdd18 vdd18 code1 sky130_fd_sc_hd__buf_2
xb0 vss  vss vss vdd18 vdd18 code0 sky130_fd_sc_hd__buf_2
xbias vss vss vss ib_dac ib_buf ib_comp ib_fol_early ib_fol_late ib_rx vdd18 vss bias
xvs_path code0 code1 code2 code3 code4 code5 ib_dac ib_buf vs vdd18 vss vs_path

* ---------------------------------------------------------------- stimulus
xclocks phi phib gating_clocks

* One avalanche every 20.025 ns, so each lands 25 ps later against the PHI
* falling crossing (10.1875 ns + k * 20 ns).  Event 16 fires one nominal
* latency ahead of its crossing, the first 400 ps earlier than that.  The
* drawn latch moves the flip by up to 150 ps over the corners, so the sweep
* spans 0.8 ns and the reference steps stay clear of it.  The anode has
* recharged only to 0.2 V when the next avalanche comes, so every event
* after the first reaches the latch about 12 ps sooner, and latency_ps
* includes that.
.param latency = 0.62n
vfire fire 0 pulse(0 1 {30.1875n - 0.4n - latency} 50p 50p 0.45n 20.025n 33)
xspad spad fire spad_bench

* quiet logic inputs, each held low by a standard cell
vquiet quiet_in 0 {vdd}
xinject quiet_in vss vss vdd18 vdd18 inject     sky130_fd_sc_hd__inv_2
xblock  quiet_in vss vss vdd18 vdd18 spad_block sky130_fd_sc_hd__inv_2
xread   quiet_in vss vss vdd18 vdd18 read       sky130_fd_sc_hd__inv_2

* both bins reset for the first 20 ns
vrst_in rst_in 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
xrst_lv rst_in vss vss vdd18 vdd18 rst_lv sky130_fd_sc_hd__buf_2
xup_e   rst_lv rst_early rst_early_b vdd18 vdd33 vss level_up
xup_l   rst_lv rst_late  rst_late_b  vdd18 vdd33 vss level_up

* ---------------------------------------------------------------- channel slice
xphoton spad inject spad_block read phi phib vs rst_early rst_early_b rst_late rst_late_b
+       bin_early bin_late vdd18 vdd33 vss photon_path

.options reltol=1e-3 trtol=1 klu

.control
* A 50 ps largest step keeps the run near half a minute but places the flip
* about 15 ps late against a 10 ps step, so latency_ps is a coarse figure.
save v(fire) v(xphoton.event) v(bin_early) v(bin_late) v(xphoton.sel_early) v(xphoton.sel_late) v(vdd18)
tran 20p 686n 0 50p
meas tran rail find v(vdd18) at=1n

* front-end delay and event width of the first event
let half = rail/2
meas tran first_fire when v(fire)=0.5 rise=1
meas tran event_rise when v(xphoton.event)=$&half rise=1
meas tran event_fall when v(xphoton.event)=$&half fall=1
let frontend_delay = 1e12*(event_rise - first_fire)
let event_width = 1e9*(event_fall - event_rise)

* bin steps and select widths around each event
let early_steps = vector(33)
let late_steps = vector(33)
let select_widths = vector(33)
let fire_offset = vector(33)
let k = 0
while k < 33
  let rank = k + 1
  meas tran fire_time when v(fire)=0.5 rise=$&rank
  let before = fire_time - 5n
  let after = fire_time + 15n
  meas tran early_before find v(bin_early) at=$&before
  meas tran early_after find v(bin_early) at=$&after
  meas tran late_before find v(bin_late) at=$&before
  meas tran late_after find v(bin_late) at=$&after
  meas tran early_area integ v(xphoton.sel_early) from=$&before to=$&after
  meas tran late_area integ v(xphoton.sel_late) from=$&before to=$&after
  let early_steps[k] = 1000*(early_before - early_after)
  let late_steps[k] = 1000*(late_before - late_after)
  let select_widths[k] = 1e9*(early_area + late_area)/rail
  let fire_offset[k] = 1e12*(fire_time - (30.1875n + 20n*k))
  let k = k + 1
end

* reference steps from the three events at each end of the sweep
let early_reference = (early_steps[0] + early_steps[1] + early_steps[2])/3
let late_reference = (late_steps[30] + late_steps[31] + late_steps[32])/3

* an event is good when exactly one bin moved, by 0.8 to 1.2 of its step
let split = 0
let flip = 0
let k = 0
while k < 33
  let offset = fire_offset[k]
  let early_step = early_steps[k]
  let late_step = late_steps[k]
  let width = select_widths[k]
  let early_share = early_step/early_reference
  let late_share = late_step/late_reference
  let early_moved = early_share gt 0.2
  let late_moved = late_share gt 0.2
  let early_full = (early_share gt 0.8) and (early_share lt 1.2)
  let late_full = (late_share gt 0.8) and (late_share lt 1.2)
  let good = (early_moved and early_full and not late_moved) or (late_moved and late_full and not early_moved)
  if good eq 0
    let split = split + 1
  end
  if early_moved
    echo "event $&k at $&offset ps: early $&early_step mV, late $&late_step mV, select $&width ns"
  else
    echo "event $&k at $&offset ps: late $&late_step mV, early $&early_step mV, select $&width ns"
  end
  if k gt 0
    let previous = k - 1
    if (early_steps[previous] gt 0.5*early_reference) and (late_share gt 0.5)
      let flip = (fire_offset[previous] + offset)/2
    end
  end
  let k = k + 1
end

echo "split_events = $&split"
echo "latency_ps = $&flip"
echo "frontend_delay_ps = $&frontend_delay"
echo "event_width_ns = $&event_width"
echo "early_step_mv = $&early_reference"
echo "late_step_mv = $&late_reference"
rusage all
.endc

.end
