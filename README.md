# Todrik

Todrik is a two-bin photon-counting pixel channel for a wearable time-domain
fNIRS patch chip on SKY130. Each SPAD event is binned against a 50 MHz gating
clock by a StrongARM latch and counted as a 6.0 mV charge-transfer step on one
of two analog counters. A successive-approximation search at start-up sets the
discharge voltage Vs of the counters, so the step holds within ±4 % whatever
the parasitic capacitance turns out to be.

## 1. Block diagram

The leaf blocks are xschem schematics, one block a file, in `xschem/`. The
channel top and its two slices are hand-written SPICE in `spice/`, and the
search is SystemVerilog in `rtl/`, run inside ngspice through d_cosim and
Verilator.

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

## 2. Results

RESULTS_TABLE

## 3. Use

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its
`vlnggen` script, Verilator, xschem, Python 3 with NumPy, and the sign-off
command `signoff`, which runs every bench at every corner and judges each
figure against the locked limits. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on
the pending list `signoff/pending`.

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make channel` | builds the netlists and the co-simulation library, then runs the whole channel at typical and prints its figures |
| `make check` | builds everything, runs the Python tests, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/` (this is what CI runs) |

`.ci/run` installs the Python packages of `requirements.txt` and calls
`make check`.

## 4. Files

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics, with the reasons for sizes beside the devices |
| `spice/` | channel top (`channel.spice`), photon path and Vs path slices |
| `rtl/` | trim search and its d_cosim wrapper |
| `benches/` | ngspice testbenches, the bench SPAD model and clock sources, the channel's event schedule and its generator |
| `todrik/` | measurement scripts run after the benches |
| `tests/` | tests of the measurement scripts, planted faults |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | design review and design notes |
