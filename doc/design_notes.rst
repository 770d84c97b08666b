.. ----------------------------------------------------------------------------
.. design_notes.rst                   design failures met, with cause and fix
.. ----------------------------------------------------------------------------

======================
Todrik design notes
======================

Each entry is a failure met while the channel was designed, with its cause
and the fix that is now in the sources.

1. Search logic
===============

1.1 Search outputs scrambled in co-simulation
---------------------------------------------

The first co-simulated run of the search never left reset: the bins' reset
output stayed low while reset was high and cal_done rose at 0.2 ns.
d_cosim takes the SPICE nodes of a vector from its left-hand index, so the
descending port vectors of the wrapper mapped clk to the decision input and
the code bits onto the control outputs.  The wrapper ports now have
ascending ranges, so the node lists in the channel top read in port order.

1.2 Second frame cleared the trim
---------------------------------

A reset with cal_start low returned the code to 32, although cal_start had
been low for 100 ns.  The receiver clock stops after calibration, so the
cal_start synchroniser still held the high level of the calibration and
acted on it at the first edges of the next reset.  The synchroniser is now
emptied on the edge that stops the clock.

2. Counter
==========

2.1 No step with the planned Cp
-------------------------------

With M1 at 7 um2 of gate and about 4 fF on Cp, a transfer moved the bin by
about 0.02 mV.  The rising select couples about 3.5 fC through M1's overlap
onto Cp, which lifts Cp past the end-of-transfer level before M1 conducts,
so almost no charge leaves Cint.  A 20 fF MIM on Cp restored a 6.0 mV step
but left an effective overdrive of only 0.18 V, which doubles the step's
sensitivity to the threshold of M1 and to Vs.

M2 is now 5 um wide.  Its gate falls just before the select rises, and
its overlap pulls Cp down by about as much as M1's overlap lifts it, so the
effective overdrive is back to 0.34 V at typical (0.32 V at slow_cold,
0.34 V at fast_hot, counter testbench).  Cp keeps a 1.5 um x 1.5 um MIM
share that tracks Cint, and Cint is 16.6 um square, set with the trim
testbench for 5.86 mV at code 32 at typical.

The wide M2 also kicks Vs by about 90 mV on each discharge edge through
its overlap on the Vs side.  At slow_cold Vs has not recovered when the
next transfer of a 50 MHz burst begins (5.5 mV, vs_buffer testbench), so
the step calibrated at 50 MHz differs from the step counted at 25 MHz.  A
1 um M2 with a 2.4/0.5 um MOS capacitor on Cp alone, gated by discharge,
was tried: the burst shift fell to 0.9 mV at typical and 3.0 mV at
slow_cold, but the step then flattened at the high codes, and the trim
span upward fell to 24 to 28 % against the specification's 30 %.  The
wide M2 was kept, and the burst shift stays open.

2.2 End-of-transfer level read too low
--------------------------------------

The counter testbench first read Cp at 95 % of the select's fall, which
included the falling edge's own coupling.  It now reads at 98 %.

2.3 Step after extraction
-------------------------

The drawn counter's cp node came out with 2.5 fF of wiring against the
1 fF estimate of the schematic, and couples to sel, discharge and vs
through the generators' diffusion strips.  The counter testbench's step
rose by 14 to 21 % over the schematic's (7.28 against 6.21 mV at
typical).  Cint was set again from the extraction, first to 17.2 um
square from a trim testbench at reltol = 1e-3 (6.04 mV at code 32), then,
once that testbench ran converged at 3e-4 and gave 5.85 mV, to 17.0 um
square.  The comparator's reference replica has the same size.

2.4 Step against select width
-----------------------------

The step grows by 1.43 % per 100 ps of select width at 2.0 ns at typical
(1.37 and 1.58 % at slow_cold and fast_hot, counter testbench), against
0.7 %.  M1 is still in the square-law tail of its transfer when the select
falls.  Three changes were simulated.  The first two ran in a scratch
testbench that is not kept: a copy of the counter driven as in the counter
testbench, at a fixed overdrive, with select widths of 1.82, 1.92 and
2.02 ns.

* M1 at 7 um2 of gate with more width, 0.35 V of overdrive: 3.5/2, 7/1,
  10/0.7 and 14/0.5 um gave 1.45, 1.27, 1.54 and 2.15 % per 100 ps at
  typical.  More width adds
  overlap on cp, whose select coupling eats the overdrive that the extra
  gain would have saved.
* M1 at 7/1 um with a 2 um MIM on cp and 0.5 V of overdrive gave 0.73,
  0.65 and 0.88 % at typical, slow_cold and fast_hot.  It needs Cint 2.3
  times larger and Vs 0.15 V at slow_cold, which leaves the string no room
  for the upward trim span.
* M1 at 14 um2 (two 3.5/2 fingers sharing cp), tried for bin matching in
  the matching testbench on the schematic over 8 samples: the gate
  coupling of M1 no longer cancels that of M2, and the step fell to 0.7 to
  0.9 mV at code 32.

The row stays open (pending list) with 1.58 % as its worst figure.  Both
bins and both kinds of event share one select path, so the slope moves a
step only through a width difference: 10 ps of sigma between the bins'
selects over mismatch (matching testbench) is 0.14 %.

3. Front end and latch
======================

3.1 Event width spread over corners
-----------------------------------

Plain long-channel inverter chains gave event widths of 2.38, 3.03 and
1.97 ns at typical, slow_cold and fast_hot (1.54 times), and low-threshold
devices did no better.  One long NMOS discharging a matched gate load into
a balanced detector now gives 2.33, 2.89 and 2.11 ns.

3.2 Select start followed the latch decision
--------------------------------------------

Near the crossing the latch resolves late, and the select, which began at
the decision, lost up to 0.2 ns of its 2.2 ns width, about 5 % of a step.
The selects are now enabled by a fixed delay of about 0.57 ns after the
event, which keeps the width within 1 % but for events within 50 ps of the
crossing.

3.3 Front-end crowbar current
-----------------------------

The sensing gate conducted through the 10 ns tail of the SPAD anode.  A
weaker pull-up (L = 1 um) cut the front-end energy from 0.38 to 0.33 pJ
per event.

3.4 Timestep moves the decision
-------------------------------

With a 50 ps largest step the simulated bin boundary moved by about 20 ps
against a 10 ps step, and the boundary testbench was first held to 10 ps.
Most of that movement was the bench SPAD's ideal switch, not the latch
(8.4): on a plain 50 ps ramp the switch closed anywhere in its hysteresis
band, at 0.48 V of control with a 10 ps step and 0.61 V with a 2 ps step.
The fire ramp now jumps across the band, the switch closes at the same
time at any step from 2 to 50 ps, and the testbench runs at a 200 ps
largest step with reltol = 1e-4.

3.5 A slow anode re-crossing the sense threshold
------------------------------------------------

One mismatch sample of the matching testbench, run at loose options,
made 43 events for 32 firings: the anode, recharging through 200 kohm,
crossed the sense gate's threshold a second time 12 ns after each firing.
At converged options the front end alone made exactly one event per firing
at 200 kohm, 1 Mohm and 5 Mohm at every corner and over 30 samples, so the
case was not reproduced by slow recharge alone.  With 50 mV of 50 MHz
ripple on the SPAD junction's return, standing for clock and substrate
coupling, the old sense gate made one extra event at the 5 Mohm quench at
typical, fast_hot and two crossing corners (frontend testbench).

A keeper on the sense node, driven by its own inverter, now gives the
input hysteresis: an event starts near 0.78 V and the input re-arms only
below about 0.59 V (0.19 to 0.24 V of hysteresis over the corners).  The
sense pull-down grew from 2 to 3 um to fire against the keeper without
delay.  It costs 1 to 4 ps of delay and 14 fJ per event at typical, and
the inject path is unchanged.  The frontend testbench keeps the ripple and
counts every event against every firing and inject.

3.6 Event width at the slow and hot crossing
--------------------------------------------

The event is 3.26 ns wide at ss, 1.71 V and 70 C (frontend testbench at
the crossing corner ss_hot), past the 3 ns of the front end's budget, and
was so before the keeper.  The width chain's long-channel delay moves by
more than the 1 ns window between the fast and the slow crossings, so no
resizing closes it; it needs a width reference that tracks process and
temperature less.  It stays open.

3.7 Energy per event after the latch was drawn
----------------------------------------------

The energy per counted event was 0.91 pJ at typical with the latch as a
schematic and 1.165 pJ with the first drawn latch, whose 104.8 fF of
wiring is charged on every event, against the specification's 1.0 pJ.  A
split of the supplies by the nets that they drive (a copy of the energy
testbench, not kept) put 0.31 pJ in the loads that the counters and wires
fix (discharge, the select and the event net), 0.17 pJ in the StrongARM's
internal nodes, 0.20 pJ in the front end's width chain and set pulse, about
0.33 pJ in the latch's select logic and 0.23 pJ in the latch's drawn
wiring.  Two changes were made:

* the select logic was compacted and both select drivers placed side by
  side: 92.8 fF of wiring, 1.141 pJ, and select widths within 2 ps;
* the select logic's request, grant and mutual-exclusion gates and the idle
  NOR were halved, since they drive only each other: 1.055 pJ
  (``signoff sim signoff/todrik.toml energy --corner typical``), and the
  latch resolves 70 ps sooner.

Rebuilding the front end's one-shot without its set pulse, a gated width
reference and removing the StrongARM's x-node precharge were simulated and
saved 0.025 to 0.05 pJ each at a cost in width tracking or in risk to the
bin boundary, so they were not taken.

A third attempt split the supplies by block (a copy of the energy
testbench, not kept): 0.38 pJ in the front end and 0.67 pJ in the latch
with its select and discharge drivers.  On a trial layout without the
x-node precharge, with the front end's output inverters halved, the
channel took 1.006 pJ, and 1.002 pJ with the inverter before them halved
too.  Halving the width chain's driver or the front end's set-reset latch
as well reached 0.988 to 0.994 pJ, but each made up to three extra events
in 2 of the 30 mismatch samples of the frontend testbench, so none of it
was taken.  The crossing, boundary and matching rows held on that trial.
The row stays open with its three attempts; what remains is the drawn
StrongARM tier (shared diffusion and local metal1), which carries most of
the 0.23 pJ of drawn wiring.

3.8 Crossing sweep clear of the drawn latch's flip
--------------------------------------------------

The drawn latch moves the bin boundary to 582 ps ahead of the crossing at
typical and 733 ps at slow_cold, so the crossing testbench's 0.5 ns sweep
began after the flip at slow_cold, its early reference step was zero, and
three events read as split.  The sweep now spans 0.8 ns around a 0.62 ns
latency, and the run ends clear of the next firing's edge, where ngspice
had stopped with a time step too small.

3.9 Latch resolution time
-------------------------

The select follows the event by 1.17, 1.54 and 0.96 ns at typical,
slow_cold and fast_hot on the layout, against the project's 1.0 ns.  The
enable chain holds the select until the discharge is off (825 ps of lead
at typical), and halving its long NMOS to 1.2 um on a trial layout gave
0.98, 1.32 and 0.77 ns with 600 ps of lead (latch testbench), but that
layout was not DRC clean and was not taken (it also lacked the x-node
precharge of 3.7).  The drawn StrongARM and grant logic alone take 0.68 to
1.20 ns to decide, against 0.36 to 0.61 ns on the schematic, so slow_cold
needs a faster StrongARM with larger devices and more wiring, which the
energy row does not allow.  The row stays open with
its three attempts.

4. Vs path
==========

4.1 Trim centred on the replica and not on the counter
------------------------------------------------------

The string was first centred so that code 32 put Vs 0.35 V under the
end-of-transfer level of a lone M1 charged from 0 V (0.774 V at typical).
The counter ends its transfer lower, at 0.70 V, because of the gate
coupling of M1 and M2, so code 32 left only 0.27 V of overdrive and a code
step of 1.37 % of the step.  The top resistor now takes 90 more squares
from the bottom one, which moves code 32 down by about 70 mV (Vs of 0.355,
0.275 and 0.447 V at typical, slow_cold and fast_hot, dac testbench).

4.2 Bias reference low
----------------------

A pfet_01v8 W=6 L=2 diode needed 1.07 V of gate drive, so the reference
gave 0.65 uA.  The reference is now 20/1 units into three 280 um
res_high_po resistors (about 1 uA).

4.3 DAC settling
----------------

Unequal NMOS and PMOS switch widths kicked the string by up to 60 mV, and
it took 110 to 160 ns to recover.  The taps sit at 1.3 to 1.65 V, so the
tree now uses minimum PMOS switches only, the units are 0.69 um wide and
the string carries 3.0 uA.  Full-scale moves settle in 58 ns at slow_cold
and search moves in 26 to 35 ns.

4.4 Vs regulation against a large decoupling capacitor
------------------------------------------------------

With 1 pF on Vs the buffer's unity-gain bandwidth fell to 2.7 MHz and a
50 MHz burst moved Vs by 4.6 mV, because the 5 uA budget limits the gm of
the input pair to about 35 uS.  Vs now carries about 70 fF of MIM plus its
wiring, so it recovers between transfers with a time constant of 5 to
9 ns.  A smaller input pair and load mirror removed 1 mV of ringing that
followed.

4.5 Mirror ratio error
----------------------

Unequal finger widths in the buffer's mirrors gave 1.95 uA of tail
current in place of 3.35 uA.  Every mirror now uses equal fingers.

4.6 Replica gain under one
--------------------------

The replica follower's source moves by only 0.76 of its gate because of
its body effect, so the first string gave a code step of 0.96 % and an
upward span of 29 %.  The string ratios were derived again with that gain.

4.7 Phase margin read from the closed loop
------------------------------------------

With the feedback wired inside the buffer, the first testbench took the
loop gain from the closed-loop response, which read 90 degrees because the
inverting input also reaches the output directly.  The inverting input is
now a port of its own, tied to the output in the Vs path, and the
testbench breaks the loop there with 1 GH and 1 F (1 H loaded the output
at 1 kHz).  The margin is 80 degrees at typical.

4.8 Vs creep in a 50 MHz burst
------------------------------

Each event returns Cint times the step, about 3.5 fC, to Vs when M2 turns
on, so a 50 MHz burst draws 0.17 uA from the buffer, whose output
resistance in unity gain is about one over the input pair's gm.  With a
4.5 uA tail Vs rose by 2.6 mV through a burst and the burst step came out
0.64 % under the isolated one at typical (rate testbench, then at reltol
1e-3, which is not converged).  The tail is now 30 times the bias branch
(8.6 uA at typical): the burst moves Vs by 0.11 mV (vs_buffer testbench),
and in the sign-off run of the design review (section 8), with the rate
testbench at reltol 1e-4, the burst error is -0.004, -0.052 and -0.084 %
and the Poisson error -0.027, -0.160 and -0.011 % at typical, slow_cold
and fast_hot.  The phase margin is 75, 77 and 73 degrees.

4.9 Vs sweep solved too loosely
-------------------------------

At fast_hot the trim resolution read 1.41 % against 1.2 %, from one code
whose Vs moved 4.64 mV against 3.75 mV for its neighbours.  The DAC output
itself was smooth to 0.01 mV; the buffer's output wandered by up to
0.9 mV between codes with the sweep at the transient's reltol of 1e-3.  At
1e-5 every point failed its
Newton iterations and fell back to a pseudo-transient operating point,
which took minutes, and at 1e-4 the sign-off run still read 1.26 % at
fast_hot from steps of 3.40 and 3.98 mV between neighbours.  Both came
from the DC iteration limits (itl1 and itl2), not from the tolerance: with
1000 iterations allowed, reltol of 1e-4, 1e-5 and 1e-6 gave the same
smooth sweep (3.63 to 3.81 mV a code at fast_hot) in 10 s.  The sweep now
runs last in the trim testbench at reltol = 1e-5 with those limits.

4.10 Trim sweep misplaced by the KLU solver
-------------------------------------------

The trim testbench's DC sweep stepped Vs by 3.41 to 4.12 mV a code at
fast_hot, where the model bench's sweep of the DAC and buffer alone steps
by 3.65 to 3.81 mV.  The string's tap itself was off by up to 0.44 mV at
some codes in the whole circuit, and tighter vntol and abstol changed
nothing.  With the sparse solver for the sweep alone the whole circuit
sweeps as evenly as the DAC alone, and trim.lsb_pct at fast_hot fell from
1.188 to 1.152 % (typical and slow_cold unchanged).  At the ff crossing
with high passives it is now 1.111 %, against 1.23 % before (``signoff sim
doc/crossings/crossings.toml trim --corner ff_high_passives``).

4.11 Calibration soon after power-up
------------------------------------

With both supplies ramped from 0 V in 200 ns and reset released 0.1 us
after both were in range, the channel calibrated to code 48 at slow_cold
and 32 at fast_hot, where a settled start gives 35 and 27.  At the trim's
1.13 to 1.14 % a code, those codes give a step about 15 % and 6 % above
the calibrated one.  Typical found code 33 either way.  The channel
testbench had always started from the DC operating point, so no run had
calibrated on freshly ramped supplies.

The Vs buffer's 60/2 um tail PMOS takes its gate from a diode that a
0.25 uA branch of the bias pulls down from vdd18, so the tail conducts
only 1 to 2 us after the supplies.  Until then the buffer cannot sink the
charge that each discharge returns to Vs.  In the first trials Vs peaked
at 0.55 to 0.70 V against 0.33 to 0.52 V in a settled start, the bin fell
too little, and a wrong early decision cannot be undone by the later
trials.  The bias reference itself settled in about 0.5 us.  A scratch
testbench of the bias and the Vs path alone at code 32, not kept, put the
tail's gate within 1 mV of its final value 2.14 us into the ramp at
slow_cold, the latest among the three corners and the four crossing
corners (1.27 to 1.80 us at the others).

No circuit was changed.  Reset must now stay high for 4 us after both
supplies are within range, and the channel testbench starts that way at
every corner: both rails ramped from 0 V in 200 ns with no initial
condition, reset and cal_start high from power-up, and the schedule
shifted with the release.  The wait was found with ``make records``
(``python3 -m todrik.records startup``), which runs the channel testbench
at each wait on a schedule shifted with it and stops once the code is
final.  The table gives the code and the largest difference of a trial's
fall from the run at 8 us, from runs of revision 44bd37c.

.. list-table::
   :header-rows: 1

   * - Wait after both supplies are in range
     - typical
     - slow_cold
     - fast_hot
   * - 0.1 us
     - 33, -100.2 mV
     - 48, -158.8 mV
     - 32, +65.6 mV
   * - 0.5 us
     - 33, -59.5 mV
     - 48, -106.1 mV
     - 27, -1.28 mV
   * - 1.0 us
     - 33, -1.35 mV
     - 35, -84.6 mV
     - 27, -0.08 mV
   * - 1.5 us
     - 33, -0.04 mV
     - 35, -8.8 mV
     - 27, -0.05 mV
   * - 2.0 us
     - 33, -0.03 mV
     - 35, -0.21 mV
     - 27, -0.09 mV
   * - 4.0 us
     - 33, -0.01 mV
     - 35, -0.02 mV
     - 27, -0.07 mV
   * - 8.0 us
     - 33
     - 35
     - 27

The settled codes first appear at every corner with a 1.0 us wait, but at
slow_cold the first trial then still falls 85 mV short and reaches the
right decision only because the settled fall, 183.8 mV, is also below
192 mV.  Every trial is within 0.25 mV of the settled one from 2.0 us at
slow_cold and from 1.0 us at fast_hot.  The 4 us wait is twice that at
the slowest corner, which also covers a supply that is in range at once.
The wait costs about 6,200 accepted time points a microsecond in the
channel testbench, because the receiver and the search clock run during
reset, so the nominal run grew from 160,845 time points (50effec) to
193,127 (typical run of 44bd37c).

5. Comparator, level shifter and receiver
=========================================

5.1 NMOS auto-zero switches stayed off
--------------------------------------

The preamplifier inputs sit near 2 V during auto-zero, where a
g5v0d10v5 NMOS switch with its body effect barely conducts, so the loop
never settled.  The auto-zero switches are PMOS with half-size dummies.

5.2 Low preamplifier gain
-------------------------

With 0.5 um input devices the output conductance held the gain near 20,
so the second stage's offset came through.  L = 1 um gives a gain of
about 57.

5.3 Calibration load differed from the counting load
----------------------------------------------------

Parking the coupling nodes at a fixed level after calibration would have
loaded each bin with the full 100 fF while counting, against about 12 fF
through the preamplifier input during calibration, which is 27 % of the
step.  With the comparator off, a PMOS now shorts each coupling capacitor
to its bin, and an NMOS capacitor on each bin, inverted only while the
comparator is on, evens the two loads to within 0.6 % over the corners.
The late bin carries the same network, so both bins see equal loads while
counting.

5.4 Reference switched before the input switch opened
-----------------------------------------------------

The reference node moved to vtarget before the auto-zero switch on its
side had opened, which gave a trip error of -4 mV.  A three-inverter chain
now orders the edges: reference switch to vdd33 off, auto-zero switches
off, then the reference switch to vtarget on.  The reference node carries
a replica of the bin's Cint (17.0 um square since the extraction), so both
inputs take the same switch charge.

5.5 Latch hysteresis
--------------------

A NAND set-reset latch loaded the StrongARM outputs unequally according
to its state, worth about 0.7 mV at the input.  Equal inverters now buffer
both outputs into a NOR latch.

5.6 Slow preamplifier recovery at slow_cold
-------------------------------------------

Large load gates and the cross-coupled load left +2.4 mV of trip error at
slow_cold.  Smaller load gates, a wider input pair and a 12 uA tail
removed it.

5.7 Enable edge disturbs a held bin
-----------------------------------

The comparator's enable edges move a bin by 28 to 38 mV through the
switched MOS capacitor, and its inputs take about 120 ns to reach the
auto-zero level.  The search therefore switches the comparator on seven
cycles before the first trial and off again while both bins are held in
reset.

5.8 Slow level shifter
----------------------

The first level shifter took 0.84 ns at typical.  A 4/0.5 NMOS pull-down
against a 1/0.5 PMOS and 2/1 then 8/4 output buffers give 0.78 ns at
slow_cold into 100 fF.

5.9 Receiver leakage at fast_hot
--------------------------------

The disabled receiver drew 95 nA at fast_hot through off 2/0.15 PMOS
devices.  A NOR with the enable and an L = 0.35 output PMOS bring it to
7.3 nA with a delay of 1.78 ns.

5.10 Comparator offset over mismatch
------------------------------------

The residual offset over 30 samples is 2.21 mV (mean and 3 sigma, sigma
0.74 mV) against the 1 mV of its row.  The preamplifier's own offset is
stored on the coupling capacitors, and the second stage and StrongARM come
after a gain of 57, so what remains is mostly the auto-zero switches'
charge, which reaches the bin side divided by Cc.  Doubling Cc to 200 fF
(a trial netlist, comparator_offset testbench) gave sigma 0.51 mV but a
mean of -0.84 mV, 2.38 mV in all, and a trip error of -3.76 mV at
slow_cold, so it was not taken.  From the two sizes, 0.62 mV of sigma
scales with 1/Cc and 0.40 mV does not, so 3 sigma stays above 1.2 mV for
any Cc.  The row stays open with its three attempts.

6. Channel testbenches
======================

6.1 Channel figures set by the time step
----------------------------------------

The first channel run did not finish in 20 minutes, and the channel deck
was then given xtrtol = 7 and reltol = 3e-3.  Those settings simulated the
1.92 ns select as 1.0 to 1.3 ns and the step 15 to 21 % low, so the
channel's step, its step before trim and its DNL measured the simulator.
Every transient testbench now runs at reltol = 1e-3 and trtol = 1 with an
explicit largest step, the larger ones with KLU, and ``make convergence``
checks each against a copy with half the largest step and reltol = 1e-4.
The channel's schedule was shortened instead: the second frame and the
read hold moved to a frame testbench, which ran at typical only, and later
back into the nominal channel run (8.1).

6.2 Comparison read as a redirect
---------------------------------

A channel run of 21 minutes was lost because ``>`` in an ngspice control
line is output redirection, so the code figure could not be formed.  The
control sections compare with ``gt``.  The corrected control section was
run once on a stand-in circuit with the same inner nets before the next
full run.

6.3 Trim sweep too slow
-----------------------

Stepping all 64 codes through the photon path in one transient ran for 27
minutes without finishing.  The trim testbench now sweeps Vs over every code at DC and
simulates the step in transient at codes 0, 32 and 63 only.  The other
codes are placed on the line through their neighbours by their Vs, and the
middle code's departure from the end codes' line is printed as
``curvature_pct`` (-0.2 to -3.0 % over the corners).

6.4 Late firings of the matching testbench at the crossing
------------------------------------------------------------

The matching testbench fired its late avalanches at the PHI falling
crossing itself, not 4 ns after it, so the late selects came out 12 to
26 ps wider than the early ones and the late step carried a systematic
part.  The late firings are now 4 ns after their crossing, and the events
are 30 ns apart in both orders, so both bins see the same interval and Vs
recovery.

6.5 A lost firing read as a bin error
-------------------------------------

With Poisson firings some fall in the SPAD's dead time and make no event.
A post script that expects one count for each firing reads each of them as
a bin error or a zero step.  The channel testbench now writes the event
pulse beside the bins, and the post script pairs each event pulse with the
firing that made it; a firing with no pulse adds nothing, and a pulse with
no firing is a bin error.

6.6 Dead time longer than the schedule assumed
----------------------------------------------

The first Poisson schedule assumed that the SPAD is dead for under 6 ns
after a firing, so one event a window.  With the front end's lower re-arm
threshold the anode must recharge through 200 kohm to about 0.5 V, which
takes 16 to 20 ns, and at slow_cold only 53 of the 66 planned early events
were made.  Schedules now fire about once a window and go on until their
counts are certain for a dead time of up to 22 ns, which counts about
25 MHz of events.

6.7 Post-script options read in the wrong order
-----------------------------------------------

The frame testbench's post script was given ``--counts 8`` but still asked
for 64 counts: Python evaluates ``options[words.pop(0)] = words.pop(0)``
right side first, so the key and value were swapped.  The option's name
and value are now taken in two statements, and a test sets both options.

6.8 Bin boundary against the time step
--------------------------------------

The refined copy of the boundary testbench (largest step 5 ps against
10 ps, reltol a third) moved one sample's offset by 3.9 ps, against the
1 ps that the convergence check allows.  That is one quantum of the
testbench's 8-step bisection, but ten steps gave the same 3.91 ps, so the
shift is the time step's.  To first order it moves every sample the same
way, so the row's sigma over 30 samples should move much less, but only
the first sample was run refined.  The offset itself is not converged to
1 ps, and a 5 ps step would cost twice the CPU time that the plan gives the
testbench.  It stays open.

6.9 Start-up runs on one schedule
---------------------------------

The first runs of the start-up record (4.11) kept the committed schedule
at every wait.  With reset released later, the first frame's firings fell
inside the trials.  The blocked firings moved the
sixth trial's fall by up to 0.25 mV, and at typical the code flipped to
32 with a 4 us wait.  With a 10 us wait cal_start fell before reset was
released, so no calibration ran.  The record now shifts the whole
schedule with each wait, as the channel testbench does.

7. Model, search logic and flow
===============================

7.1 Counter parameters read against a stiff Vs
----------------------------------------------

The first model bench read Cp/Cint, Vend and the gate coupling from the
photon path with Vs from a bench source through 10 ohm and 1 nF.  Its step
at the Vs of code 32 was 5.32 mV, against 5.99 mV from the same path on
the Vs buffer (typical).  The Vs node is soft at the nanosecond scale: it
stands 60 mV high 5 ns after a transfer, and the discharge edge moves it
and Cp together, so Cp starts its transfer from another level.  The model's
block runs now use the channel's own Vs path, and its Cp/Cint and dVg are
the effective values of that path.

7.2 Bin steps read to six digits
--------------------------------

A measure in ngspice keeps six significant digits, so a step read from
two bin levels near 3.3 V was quantised to 10 uV, and the late-over-early
ratio came out exactly 1 in one run.  The model bench now reads each bin
less vdd33 and prints its figures at ten digits.

7.3 Inject step against the time step
-------------------------------------

The ratio of an inject's step to a SPAD event's step moved from 0.9986 to
1.0003 between the committed settings and half the largest step with a
third of reltol, which moves the model's 50 MHz burst error from -0.18 to
-0.01 % at typical.  The model's calibrated code and its step against the
transistors were unchanged (code 32, 0.022 and 0.053 %), so the burst
error is printed but not judged, as noted in the convergence table of the
design review.

7.4 Model code against the channel's code
-----------------------------------------

The model calibrates to codes 32, 35 and 26 at typical, slow_cold and
fast_hot, where the whole channel settles at 33, 35 and 28.  The model
takes the comparator as ideal and leaves out the auto-zero release and the
SPAD firing during calibration, and a code is worth 1.1 % of a trial's
fall, so small differences move the result by a code.  The cause of the
two codes at fast_hot has not been traced.  The model's step at its code
agrees with the transistor run at that code within 0.07 %, and its
calibrated step (5.991, 5.997 and 5.979 mV) lies within 1.2 % of the
channel's (5.991, 5.938 and 6.050 mV).

7.5 No clock-gating check on the inject gate
--------------------------------------------

OpenSTA infers a clock-gating check on an AND gate only where the gated
clock reaches a register.  The inject gate drives only a port, so no check
appeared in the flow's reports.  The SDC sets the same setup and hold as
data checks on the gate's enable pin against the rising and falling clock.

7.6 Synthesis clock period in picoseconds
-----------------------------------------

The stock flow takes the clock period for ABC from the SDC as
picoseconds, so the 20 ns period would reach ABC as 20 ps.  The flow's
configuration sets ABC_CLOCK_PERIOD_IN_PS to 20000.


8. Sign-off time
================

8.1 Where a channel run goes
----------------------------

Counted with ``rusage all`` (typical, the decks of revision 00a47aa with
``rusage all`` added, run on the working tree of 69f3a03),
the channel took 158,018 time points, of which 42,707 were rejected by the
truncation-error test, and 587,235 Newton iterations.  Loading the device
models took 1,690 s of its 2,100 s of analysis.  Of the accepted points,
each calibration trial took 12,656 to 13,561 and the counting frame
33,349, so calibration is two thirds of the run.  A 50 MHz cycle with an
inject costs about 356 accepted points: 92 at the clock and inject rise
and the event, 120 in the select and discharge sequence, 75 at the clock
and inject fall and about 30 for the rest of the cycle at the 0.5 ns
largest step.

The 67 firings that fell in the SPAD's dead time cost about 90 accepted
points each, so firing no sooner than the dead time after the last event
took the counting frame only from 33,349 to 26,839 points (69f3a03).  The
second frame, which had its own calibration in the frame testbench, now
follows a longer read in the nominal channel run (2,582 and 7,093 points),
and the
corner runs stop after a short read.  The frame testbench, which repeated
the calibration and took 26.6 minutes in the sign-off run of b8a61ae, as
long as a channel corner, is gone.

Between calibration and counting the channel takes 3.5 accepted points a
nanosecond, which the largest step and the clock edges account for, so no
block switches while it is meant to be idle.

8.2 Rejected time points
------------------------

About 27 % of the time points of every photon-path testbench are rejected
(42,882 of 160,738 in the nominal channel run on 69f3a03, 7,675 of 29,490
in the rate testbench on 570adf0).  They are truncation-error rejections at the edges inside the
latch and the select drivers, which no breakpoint announces: raising itl4
from 10 to 30 left a 1 us rate slice unchanged to the point.  Gear
integration cost more (28,434 against 20,911 time points on the same
slice), so the testbenches keep the trapezoidal rule.

8.3 Channel run past its time-out
---------------------------------

The first nominal channel run with the second frame folded in was stopped
by its 30-minute time-out while three other testbenches ran beside it; it
took 38 minutes of CPU for 160,738 time points.  The channel's time-out is
90 minutes, since the power-up wait (4.11) added a fifth to its time
points.  The per-run CPU time moves with the machine's load by a
third or more, so the design review keeps each testbench's counts beside
its minutes.

8.4 Bench SPAD closing with the time step
-----------------------------------------

The bench SPAD's avalanche is an ideal switch with a 0.4 to 0.6 V
hysteresis band.  On the plain 50 ps fire ramp it closed at 0.48 V of
control with a 10 ps largest step, 0.58 V with 5 ps and 0.61 V with 2 ps,
so the avalanche started up to 6 ps early and the bin boundary moved with
the step (3.4).  The boundary testbench's ramp now jumps across the band
at 30 ps, where the plain ramp reaches 0.6 V, and the switch closes then at
any step from 2 to 50 ps.  Its offset at typical is -595.5 ps at every step
from 2.5 to 200 ps, against -582.5 ps from the old deck, which reached the
converged value only at a 2.5 ps step.

8.5 Front-end latch on its midpoint
-----------------------------------

The operating point can settle with the front end's set-reset latch on its
midpoint (both outputs near 0.8 V).  It did in 6 of 30 matching samples
and in the boundary testbench, and the front end then fired once at
start-up.  The matching testbench's old 40 ns reset hid the extra event,
and in the boundary testbench it moved the offset by about 6 ps.  A
nodeset did not keep the latch off the midpoint, so both testbenches set
the latch's output low as an initial condition, and both count an event
before the first firing as an error.

8.6 Front-end runs that ended before the re-arm
-----------------------------------------------

The front-end testbench ended each run 1.5 recharge time constants after
its last firing, but at slow_cold the input re-arms 1.62 time constants
after a 200 kohm firing, because its input capacitance slows the recharge
by about 16 % beyond 200 kohm and 50 fF.  Each quench resistor's run now
has its own tail (2.5, 1.5 and 1.3 time constants for 200 kohm, 1 Mohm and
5 Mohm), which leaves at least 8.8 ns from the re-arm to the end of the
run at every corner and over 30 samples.

8.7 Comparator trip read from a bracket
---------------------------------------

The comparator testbenches bisected the trip point five times and printed
the middle of the last bracket, which carries up to 0.117 mV of error.  At
typical the trip error read 0.15 mV where a fine sweep of the decision puts
it at 0.08 to 0.10 mV, and the kick at fast_hot read 0.122 mV at the 0.5 ns
step against 0.110 mV at any step from 0.25 to 10 ns.  The search now
places its trials and interpolates the trip on the StrongARM's output
difference 160 ps after the sum of its outputs falls through 1.2 vdd33,
between the nearest trials that decide apart (at most 0.3 mV).  The
preamplifier's own difference cannot serve, because the auto-zero stores
its offset there, and the difference 80 ps after the crossing lay up to
0.06 mV from the decision, because the latch pair's mismatch acts later.

8.8 Slices lighter than the channel
-----------------------------------

The slice testbenches (rate, trim, matching, comparator, energy) left out
the 6 fF from each bin to its follower and the comparator that the channel
top carried, so a slice at code 33 counted 6.067 mV where the channel
counted 5.985 to 5.991 mV.  Every wire that a bin sees now sits in one
subcircuit, ``bin_wires`` in the photon path, and every testbench that
holds the bins includes it.  The boundary testbench also lacked the event
and discharge wires of the photon path and now simulates the photon path
itself, which moves its mean offset from -597.8 to about -609 ps.  The
trim testbench now counts 6.0025 mV at code 33 where the whole channel
counts 6.001 mV.

8.9 Read kick
-------------

Raising read pulled each bin down by about 1 mV, the channel charge that
the follower's input device draws from the floating bin as its sink turns
on and its source falls from about 0.6 V to about 1.1 V below the bin.
The kick grows with the bin's level: in the nominal channel run with the
old follower (69f3a03) the early bin, 64 counts down, fell 1.21 mV and the late bin,
6 counts down, 0.81 mV.  The input device is now 1 um wide instead of
2 um, which halves its channel charge: on a floating 700 fF bin at 3.0 V
the kick went from 1.040, 1.000 and 1.123 mV to 0.562, 0.540 and 0.607 mV
at typical, slow_cold and fast_hot (extracted follower), and the
follower settles 18 to 20 ns later (392, 371 and 437 ns).  In the nominal
channel run of the clean-clone sign-off of 50effec the kick is now 0.648 mV in the early bin and 0.435 mV in the
late bin.  The early output moves by 0.46 mV between 450 ns and 620 ns
after read rises, against 0.21 mV with the old follower, because the
narrower device settles more slowly from its floating level.


8.10 Sign-off time on a slow day
--------------------------------

Three clean clones of 476165c, 9bb163c and f4c1728, with nothing else
running, took 119.2, 123.8 and 119.4 CPU-minutes, and their channel runs
22.4 to 25.7 minutes.  They counted the same 1,867,297 time points and
5,956,481 Newton iterations as the runs of 44bd37c to 3d78160, which took
88.3 to 104.1 CPU-minutes.  A channel time point took about 8 ms against
5 to 7 ms on those days, so the machine's speed moved the figure and the
power-up wait (4.11) had left no margin for it.  No cut has been made.
The sign-off time stands on the pending list until the channel's counts
fall.
