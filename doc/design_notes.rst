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
against a 10 ps step.  The boundary testbench uses 10 ps.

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
a 250 fF replica of the bin, so both inputs take the same switch charge.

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

6. Channel testbenches
======================

6.1 Channel run too slow
------------------------

The first channel run did not finish in 20 minutes.  Once XSPICE devices
are present ngspice lowers trtol from 7 to 1, and the 300 ns reset window
took 1727 timepoints.  The channel deck sets xtrtol to 7 and reltol to
3e-3, which take the same window in 627 timepoints; the looser reltol moved
the counter testbench's step by 0.03 %.  The DAC's switch tree is still
about 40 % of the time of every timepoint.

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
