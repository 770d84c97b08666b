.. ----------------------------------------------------------------------------
.. datasheet.rst                      Todrik two-bin photon-counting channel
.. ----------------------------------------------------------------------------

==============================================
Todrik two-bin photon-counting pixel channel
==============================================

1. Description
==============

Todrik is one pixel channel of a time-domain fNIRS patch chip on SKY130.
Each SPAD avalanche becomes a 2.5 ns event, which a StrongARM latch bins
against the 50 MHz gating clock: an event in the PHI-high half counts in
the early bin, one in the PHI-low half in the late bin.  A count is a
charge transfer from the bin capacitor Cint into a small capacitor Cp that
was discharged to Vs, so each count lowers the bin by

    dV = Cp/Cint (Vsel - Vth - Vs)

which is 6.0 mV at the calibrated Vs.  At start-up a successive-approximation
search sets Vs with a 6-bit trim, so that 32 calibration injects lower the
early bin by 192 mV.  The step holds within ±4 % at the process, supply
and temperature at which the calibration ran, whatever the parasitic
capacitance of Cp turns out to be.  The code does not follow a later change
of vdd18 or temperature, so such a change needs a new calibration (a reset
with cal_start high).
Both bins are read through source followers.

The latch, the counter (one cell, placed twice) and the follower are drawn
and every figure of the channel below is simulated with them extracted.
The other analog blocks are schematics with junction areas and estimated
wire loads.

2. Block diagram
================

The signal flow is shown below.

::

   spad --> frontend --event--> latch --sel_early--> counter (early) --> follower --> out_early
              ^  ^              ^  ^ --sel_late---> counter (late)  --> follower --> out_late
      inject -+  +- spad_block  phi, phib                ^ vs        | early bin
              |     and read                             |           v
         trim_search (RTL) <--decision-- comparator (auto-zeroed preamplifier, StrongARM)
              | code[5:0]                                ^ strobe, autozero, enable
              v
             dac (resistor string, replica of M1) --> vs_buffer --vs--> both counters

   receiver: phi, phib --> search clock, from reset until the search stops
   bias:     currents for the dac, vs_buffer, comparator, followers and receiver
   level_up: bin resets, autozero, strobe and comparator enable into 3.3 V

3. Pins
=======

The channel's pins are listed below.  Digital levels are 1.8 V CMOS.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Function
   * - spad
     - input
     - SPAD anode, 0 to 1.5 V.  An event starts near 0.78 V and the input
       re-arms below about 0.59 V.
   * - phi, phib
     - input
     - Gating clocks, 50 MHz, 0.8 V common mode, ±50 mV each (200 mV
       peak-to-peak differential), through 50 Ω.
   * - vtarget
     - input
     - Calibration target, vdd33 − 192 mV, through 1 kΩ.
   * - reset
     - input
     - High holds both bins at vdd33 and must last at least three cycles of
       the search clock.  After power-up it must stay high for at least
       4 µs after both supplies are within range, so that the Vs buffer's
       bias has settled before the first trial.  It clears the trim to
       code 32 only while cal_start is high.
   * - cal_start
     - input
     - Must be high at the first reset after power-up, because the code
       and cal_done have no defined state before a calibration.  It is
       sampled once, through a two-flop synchroniser, after reset release:
       high starts a calibration, low keeps the trim.  Later changes are
       ignored until the next reset.
   * - read
     - input
     - High biases both followers and blocks new SPAD events.
   * - out_early, out_late
     - output
     - Follower outputs, about 1.0 to 2.4 V, each into 500 fF.
   * - code[5:0]
     - output
     - Trim code.
   * - cal_done
     - output
     - High once the code is final.
   * - vdd18, vdd33, vss
     - supply
     - 1.8 V and 3.3 V.

A reset with cal_start low during a calibration stops the search with
cal_done low and the code part-way, so a new calibration needs a reset with
cal_start high.

4. Operating conditions
=======================

Every figure is simulated at the three corners below.  Mismatch is applied
at typical with 30 fixed seeds where a row asks for it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Resistors and capacitors
     - vdd18
     - vdd33
     - Temperature
   * - typical
     - tt
     - typical
     - 1.80 V
     - 3.30 V
     - 25 °C
   * - slow_cold
     - ss
     - high
     - 1.71 V
     - 3.135 V
     - 0 °C
   * - fast_hot
     - ff
     - low
     - 1.89 V
     - 3.465 V
     - 70 °C

The product is specified from 0 to 70 °C with each supply within ±5 %.
The crossings of these ranges (fast transistors with low supplies and
the reverse) were run once outside CI, as the design review keeps.

5. Results
==========

The table gives every row of the specification with its figure at the
three corners, or over 30 mismatch samples at typical.  All figures come
from `signoff run signoff/todrik.toml` in the run named in section 11.
The source column says what was simulated: *extracted core* means the
channel or slice with the latch, both counters and both followers from
their extracted layouts and the other blocks as schematics, *extracted*
means drawn cells alone, *schematic* means blocks that have no drawn cell,
*model* means the Python model with its
parameters from block runs at the same corner, and *RTL* means the search
logic.

.. include:: datasheet/results.rst

The rows that are not met stand on the pending list, `signoff/pending`,
each with three recorded attempts.  The latch's own row, the event to its
select within 1.0 ns, is 1.17, 1.54 and 0.96 ns on the layout and is not
met either (pending list).

6. Calibration and read
=======================

At power-up, reset must be released no sooner than the wait given for
the reset pin.  The Vs buffer's tail bias settles about 2 µs after the
supplies at slow_cold, and a trial made before then sees Vs rise in its
burst and decides wrongly (design notes 4.11, runs of 44bd37c).  The
channel testbench ramps both supplies from 0 V in 200 ns, holds reset and
cal_start high from power-up and releases reset 4 µs after both supplies
are within range, at every corner.

The search runs on a clock that the receiver takes from PHI from reset
until the search stops.  After reset release it waits for its synchroniser,
reads cal_start once, warms the comparator up for 7 cycles with the bins
held, and then makes six trials, one for each bit from code 32 down.  A
trial takes 40 cycles, as below.

.. list-table::
   :header-rows: 1

   * - Cycles of a trial
     - Action
   * - 0 to 2
     - early bin held at vdd33 (rst_early)
   * - 3
     - early bin released, comparator auto-zeroed on it
   * - 4
     - idle, so the release settles before the first inject
   * - 5 to 36
     - 32 injects, one in each PHI-high half
   * - 39
     - strobe: a bin below vtarget clears the bit under trial

After the sixth trial both bins are held in reset while the comparator is
switched off, and then both bins are released, spad_block falls and
cal_done rises.  Calibration takes 5.10 to 5.11 µs from reset release at
the three corners.  The search clock then stops, so the channel has
no digital activity while counting.

For a read, read is raised at the end of the count window.  It blocks new
events and biases the followers.  While read is low a follower has no
sink, so its output stays near the level it had with the bin at reset.
When read rises, the sink pulls the output down at its bias current into
the 500 fF load, so the settling time grows with the bin's fall since
reset.  The follower testbench holds each bin with a source from the
operating point on, so its outputs start close to their final values and
settle within 1 mV in 371 to 437 ns.  That figure holds only for a bin
that has not fallen since reset.  As a follower's sink turns on, its input
device draws its channel charge from the floating bin, so raising read
lowers both bins once, by more in a fuller bin.  In the nominal channel
run this read kick is 0.652 mV in the early bin (64 counts) and 0.439 mV
in the late bin (6 counts), and the early output moves by 0.53 mV from
450 ns after read rises to the end of a 620 ns read with the SPAD firing.
The bins hold for 20 µs with 0.031 LSB of droop at fast_hot.  A new frame
is a reset with cal_start low, which keeps the trim.

7. Model
========

7.1 Equations
-------------

The model (`todrik/model.py`) is a charge-transfer model of one bin.  One
transfer lowers the bin by

    dV = c(u) (Cp/Cint (Vend − Vs − dVs) + dVg)

with

    Vs = Vtap(code) − Vshift(code) + Vos(code)

    dVs = Σ h(t − tj) qj / qref

    c(u) = 1 + c1 u + c2 u²

Vtap is the tap of the resistor string, Vshift the gate-source voltage of
the replica of M1 that follows it, and Vos the offset of the Vs buffer.
Vend is Cp's level as the select falls, which is Vsel − Vth of M1 with its
body effect and subthreshold tail.  dVg is the charge that the select and
discharge edges couple into the bin.  h(t) is Vs after one transfer, as the
buffer recovers from the charge that Cp returns to it, so a transfer soon
after another sees a higher Vs.  u is the bin's fall below its reset
level, and c(u) the compression that follows from the voltage dependence
of the bin's junctions.  A calibration inject moves the bin by r times the
step of a SPAD event, because it enters the front end at another node.

The calibration is modelled as the search makes it: a bit stays set while
32 injects, 20 ns apart, lower the bin by no more than 192 mV.  The
late-to-early ratio is read as the ratio of the two bins' falls against
their reset level after a 20 µs hold, with the late step scaled by the
measured late-over-early ratio.

7.2 Parameters
--------------

The model bench (`benches/model.py`) runs its own block testbenches at each
corner through the sign-off's models and netlists, then a transistor run of
the channel path at the model's calibrated code.  The block runs are:

- the trim DAC and Vs buffer at every code (DC), for Vtap, Vshift and Vs;
- the channel path at codes 32 and 40, each with one early and one late
  SPAD event and one inject 50 ns apart, for Cp/Cint, Vend, dVg, r, the
  late-over-early ratio and h(t);
- the same path with both bins starting 0.4 and 0.8 V below vdd33, for c1
  and c2;
- the counter in reset and the follower in read, by .noise, and the counter
  in hold, by an operating point and a 1 MHz AC analysis, for the bin's
  capacitance and leakage.

ngspice has no periodic noise analysis, so the kTC and follower noise are
estimates from .noise and are labelled as such in every output.  The
parameters at the three corners are below.

.. include:: datasheet/model_parameters.rst

The model's hold leakage is that of the counter and the follower alone.
The droop testbench also carries the comparator's input on the early bin
and gives 0.031 LSB over 20 µs at fast_hot, three times the model's.

The transistor run fires the SPAD 10 times at seeded random phases in the
early half, 25 ns plus an exponential wait of 15 ns mean apart, at the
model's code.  The model predicts the mean step of the same event train.

7.3 Step against trim code
--------------------------

The step against trim code at the three corners is shown below, from the
model and from the trim testbench (steps simulated at codes 0, 32 and 63
and placed on the DC sweep of Vs).  The circles are the model bench's
transistor runs at the model's calibrated code.

.. image:: datasheet/step_vs_code.png

7.4 Bin against photon count
----------------------------

The bin's fall against the number of counts up to 128, at the calibrated
code, and its INL against the end-point line are shown below.

.. image:: datasheet/bin_vs_count.png

The late-to-early ratio error against the early count is printed by the
model bench at each corner, for late counts half of the early ones.  It is
shown below: the systematic part comes from compression, the
late-over-early ratio and the hold droop, the rms part from the .noise
estimates of one read of each bin against its reset level.

.. include:: datasheet/ratio_errors.rst

The same errors are plotted below against the early count, with the rms
part as a band.

.. image:: datasheet/ratio_vs_count.png

8. Timing curves
================

The bin that an avalanche lands in, against its time from the PHI falling
crossing, is shown below.  The points are the bisection runs of the
boundary testbench over its 30 mismatch samples, and the histogram is the
boundary that each sample found.

.. image:: datasheet/bin_boundary.png

The step against event rate and against the interval from the previous
event is shown below, from the model, with the rate testbench's Poisson
(25 MHz) and 50 MHz inject-burst figures as points.

.. image:: datasheet/step_vs_rate.png

9. Search logic
===============

The search (`rtl/trim_search.sv`) is checked by a self-checking testbench
against an independent reference model (`tb/`), in Icarus.  The testbench
compares every output at both clock edges and drives a behavioural
comparator that leads the search to a chosen code.  It covers every final
code, cal_start toggled during and after a search, reset during
calibration, a second frame with cal_start low and reset and cal_start
changing at seeded random phases.  The reset test applies a first reset
with cal_start high, then a frame reset with cal_start low, and checks
every output for unknown values from the third cycle of the first reset.

The search is taken through the kit's stock OpenROAD flow on sky130hd
(`flow/`) and timed at the slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C,
1.95 V) libraries, one at a time, with a 5 % derate early and late.  Reset
is timed as an input, with recovery and removal checks on every flop that
it sets or clears.  The inject output is the search clock gated by a flop
on the falling edge.  OpenSTA infers no clock-gating check on a gate that
drives only a port, so the same setup and hold checks are set on the AND
gate as data checks.

The results are listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - cycles where an output differs from the reference model
     - 0
   * - final codes reached by a complete search (of 64)
     - 64
   * - output bits unknown after the first reset
     - 0
   * - routing and DRC violations after the flow
     - 0
   * - worst setup slack, slow and fast libraries, 5 % derate
     - 2.985 ns (slow: an output's budget)
   * - worst hold slack, slow and fast libraries, 5 % derate
     - 0.185 ns (fast: a flop to itself)
   * - recovery and removal slack of reset
     - 3.614 and 1.022 ns
   * - inject gate, setup and hold slack
     - 7.361 and 0.433 ns

Two planted faults are caught here: cal_start read without its
synchroniser gives mismatches in the testbench, and a wire estimate of the
late bin entered ten times too large moves the model's late-over-early
step beyond its 0.8 % (rows in section 5).

10. Layout
==========

The drawn cells are shown below.  Each is drawn by a Magic Tcl script with
the kit's device generators, is DRC clean in Magic and KLayout and matches
its schematic in netgen.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Picture
   * - latch
     - 384.6 µm²
     - .. image:: layout/latch.png
          :width: 240
   * - counter
     - 508.1 µm²
     - .. image:: layout/counter.png
          :width: 240
   * - follower
     - 121.0 µm²
     - .. image:: layout/follower.png
          :width: 240

11. Runs
========

Every figure of sections 5 to 10 comes from ``.ci/run`` on a clean clone of
revision 476165c, beside the shared folder and with an empty home folder,
on the 8-core development machine.  That run ended SIGNOFF OPEN for the
channel and the latch and SIGNOFF PASS for the counter and the follower,
with every failing row on the pending list.  The curves and the
tables of sections 5 and 7 are drawn from that run's folders by
``make datasheet`` (``doc/datasheet/plot_datasheet.py``), which prints the
run's name under each plot.  The figures of section 9 are those of the
logic and flow testbenches in the same run.
