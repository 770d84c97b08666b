# Todrik

Todrik is a two-bin photon-counting pixel channel for a wearable time-domain
fNIRS patch chip on SKY130. Each SPAD event is binned against a 50 MHz gating
clock by a StrongARM latch and counted as a 6.0 mV charge-transfer step on one
of two analog counters. A successive-approximation search at start-up sets the
discharge voltage Vs of the counters, so the step holds within ±4 % at the
supply and temperature of the calibration, whatever the parasitic capacitance
turns out to be.

## 1. Block diagram

The leaf blocks are xschem schematics, one block a file, in `xschem/`. The
channel top and its two slices are hand-written SPICE in `spice/`, and the
search is SystemVerilog in `rtl/`, run inside ngspice through d_cosim and
Verilator. The latch, the counter (one cell, placed twice) and the follower
are drawn by Magic Tcl scripts in `layout/`, and every channel testbench
simulates them from their extracted layouts.

```
spad --> frontend --event--> latch --sel_early--> counter (early) --vcap_early--> follower --> out_early
           ^  ^              ^  ^ --sel_late---> counter (late)  --vcap_late---> follower --> out_late
   inject -+  +- spad_block  phi, phib                ^ vs           | vcap_early (late: idle copy)
           |     and read                             |              v
      trim_search (SystemVerilog) <--decision-- comparator (auto-zeroed preamp, StrongARM) <-- vtarget
           | code[5:0]                                ^ strobe, autozero, enable
           v
          dac (string, replica shift) --> vs_buffer --vs--> both counters
receiver: phi, phib --> search clock, from reset until the search stops
bias:     resistor-defined currents for dac, vs_buffer, comparator, followers, receiver
level_up: bin resets, autozero, strobe and comparator enable into the 3.3 V domain
```

## 2. Pins

The channel's pins are listed below. Digital levels are 1.8 V CMOS.

| Pin | Direction | Function |
|---|---|---|
| spad | input | SPAD anode, 0 to 1.5 V; an event starts near 0.78 V and the input re-arms below about 0.59 V |
| phi, phib | input | gating clocks, 50 MHz, 0.8 V common mode, ±50 mV each (200 mV peak-to-peak differential), through 50 Ω |
| vtarget | input | calibration target, vdd33 − 192 mV, through 1 kΩ |
| reset | input | high holds both bins at vdd33 and must last at least three cycles of the search clock; after power-up it must stay high for at least 4 µs after both supplies are within range, so that the Vs buffer's bias has settled before the first trial; clears the trim to code 32 only while cal_start is high |
| cal_start | input | must be high at the first reset after power-up, because code and cal_done have no defined state before a calibration; sampled once through a two-flop synchroniser after reset release, high starts a calibration, low keeps the trim, and later changes are ignored until the next reset |
| read | input | high biases both followers and blocks new SPAD events |
| out_early, out_late | output | follower outputs, about 1.0 to 2.4 V, each into 500 fF |
| code[5:0] | output | trim code |
| cal_done | output | high once the code is final |
| vdd18, vdd33, vss | supply | 1.8 V and 3.3 V, each ±5 %, 0 to 70 °C |

## 3. Results

The datasheet, `doc/datasheet.rst`, gives every row of the specification
at the three corners with its source and status, the model with its
parameters, the timing of calibration and read, the search logic's checks
and the curves.  The main rows are summarised below.  They come from
`signoff run signoff/todrik.toml`, the check that CI makes, run by
`.ci/run` on a clean clone of revision 476165c.  The run ended SIGNOFF
OPEN: every failing row is on `signoff/pending` with its three recorded
attempts.

| Row | Limit | Source | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| bin errors, whole channel (`channel.bin_errors`) | 0 | extracted core | 0 | 0 | 0 | met |
| calibrated step (`channel.step_mv`) | 5.76 to 6.24 mV | extracted core | 6.001 | 5.949 | 5.993 | met |
| DNL over 64 counts (`channel.dnl_lsb`) | ±0.5 LSB | extracted core | 0.0058 | 0.0051 | 0.0040 | met |
| idle current (`channel.idle_ua`) | 20 µA at typical | extracted core | 14.4 | | | met |
| read kick, early and late bin (`channel.read_kick_mv`, `read_kick_late_mv`) | reported | extracted core | 0.652, 0.439 mV | | | reported |
| trim resolution (`trim.lsb_pct`) | ≤ 1.2 % | extracted core | 1.14 | 1.13 | 1.14 | met |
| bin boundary, 30 samples (`boundary.offset_ps`) | σ ≤ 16.7 ps | extracted core | σ 13.1 | | | met |
| bin matching, 30 samples (`matching.step_diff_pct`) | \|mean\| + 3σ ≤ 5 % | extracted core | 3.97 | | | met |
| hold droop over 20 µs (`droop.droop_lsb`) | 0.5 LSB at fast_hot | extracted core | | | 0.031 | met |
| energy per event (`energy.event_pj`) | 1.0 pJ at typical | extracted core | 1.055 | | | not met, pending |
| Vs buffer phase margin (`vs_buffer.phase_margin_deg`) | ≥ 60° | extracted core | 74.9 | 77.1 | 73.0 | met |
| model against transistors (`model.step_error_pct`) | ±2 % | model | 0.024 | 0.029 | -0.047 | met |
| INL over 128 counts, model (`model.inl_lsb`) | ±1 LSB | model | 0.040 | 0.041 | 0.040 | stretch, met |
| search against its reference (`logic.mismatches`, `logic.searches`) | 0, ≥ 64 | RTL | 0, 64 | | | met |
| unknown outputs after reset, Icarus (`logic.unknown_outputs`) | 0 | RTL | 0 | | | met |
| flow: violations, setup and hold slack, derate | 0, ≥ 0, ≥ 0 ns, ≥ 5 % | routed logic | 0, 2.985, 0.185 ns, 5 % | | | met |

In the source column, *extracted core* means the channel or slice with
the latch, both counters and both followers simulated from their extracted
layouts and every other block as its schematic, *model* the Python model
with its parameters from block runs at the same corner, *RTL* the search
logic in Icarus, and *routed logic* the search after the kit's stock flow.

The design review keeps the findings and the runs that cover them, the
drawn blocks, the convergence table, the corner-crossing and one-off runs,
and the time of every testbench.

## 4. Waveforms

The first calibration trial at typical is shown below: the early bin is
released while the comparator is auto-zeroed, falls by 32 steps at code 32,
and the strobe decides that it fell by less than 192 mV. The data come from
the channel testbench stopped at 1.3 us with the comparator's nodes written
out.

![First calibration trial](doc/waveforms/calibration_trial.png)

The crossing testbench steps avalanches by 25 ps across the PHI falling
crossing. The two events on either side of the bin boundary are shown
below: each moves exactly one bin by a full step, and the select starts
only after the latch has resolved.

![Events at the crossing](doc/waveforms/crossing_events.png)

Both plots were redrawn on revision 1f9132b by `make waveforms`, which reruns the two testbenches
with those nodes saved (`doc/waveforms/waveforms.toml`) and plots them with
`doc/waveforms/plot_waveforms.py`. Plotting needs matplotlib, which the
checks do not use.

## 5. Use

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its
`vlnggen` script, Verilator, Icarus Verilog, xschem, Magic, KLayout, Yosys,
OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME`, Python 3
with NumPy, and the sign-off command `signoff`, which runs every bench at every corner and judges each
figure against the locked limits. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on
the pending list `signoff/pending`.

Each command below does all its own set-up on a fresh machine. `make channel`
runs the whole channel and `make check` runs the tests:

| Command | What it does |
|---|---|
| `make channel` | builds the netlists and the co-simulation library, then runs the whole channel at typical and prints its figures |
| `make waveforms` | reruns the two waveform testbenches at typical and redraws the plots of section 4 |
| `make pictures` | redraws the layout pictures in `doc/layout/` from the built GDS (needs the klayout Python module) |
| `make check` | builds everything, runs the Python tests, prints `signoff/pending`, runs `signoff run` on every configuration in `signoff/` (this is what CI runs) and prints the time, time points and Newton iterations of each testbench |
| `make convergence` | runs each testbench at typical as committed and with half its largest step and a third of its reltol, the channel also at one forced code, and tabulates the figures (outside CI) |
| `make crossings` | runs each block's shortest testbenches at the crossings of the specified ranges, `doc/crossings/crossings.toml` (outside CI) |
| `make records` | the review's one-off runs: trim with Cint scaled by 0.8 and 1.25, reset released either side of a clock crossing, a second 30-seed matching set, the full 64-code trim transient and the calibration after power-up at several reset waits (outside CI) |
| `make datasheet RUN="..."` | redraws the datasheet's curves and tables from the folders of the last `signoff run signoff/todrik.toml` (needs matplotlib) |

`.ci/run` installs the Python packages of `requirements.txt`, calls
`make check` and prints its own CPU time. Magic draws the layouts.

The model can be checked against the transistors on other cases. After
`signoff sim signoff/todrik.toml model --corner typical`, its run folder
`build/signoff/todrik.sim.model/spec/model/typical` holds the corner's
`header.spice`, `cells.spice` and the model's `model_parameters.json`.
With `SIGNOFF_DIR`, `SIGNOFF_HEADER` and `SIGNOFF_NETLIST` set to that
folder and those two files, `python3 benches/model.py --code N --seed S
--events K` repeats the block runs and makes the transistor run at code N
with K seeded random SPAD firings. From Python,
`todrik.model.Channel(todrik.model.Parameters.load(path))` gives the
model's step at any code, event train or bin level.

## 6. Files

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics, with the reasons for sizes beside the devices |
| `layout/` | Magic Tcl scripts of the latch, counter and follower, and the picture generator |
| `spice/` | channel top (`channel.spice`), photon path and Vs path slices |
| `rtl/` | trim search and its d_cosim wrapper |
| `tb/` | the search's self-checking testbench, its reference model, the Icarus reset test and their runner |
| `flow/` | the search through the kit's stock OpenROAD flow: configuration, SDC, timing script and runner |
| `benches/` | ngspice testbenches, the model's block runs, the bench SPAD model and clock sources, and the generator of the seeded event schedules |
| `todrik/` | the channel model, measurement scripts run after the benches, the convergence and record runs and the bench time report |
| `tests/` | tests of the model and the measurement scripts, planted faults, and the seeded event schedules in `tests/cases/` |
| `signoff/` | sign-off configurations (channel, and one for each drawn block), locked limits, pending list |
| `doc/` | datasheet and its curve generator, design review, design notes, layout pictures, the corner-crossing and record configurations |
