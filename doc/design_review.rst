.. ----------------------------------------------------------------------------
.. design_review.rst              faults found in the plan and their coverage
.. ----------------------------------------------------------------------------

=======================
Todrik design review
=======================

1. Findings on the plan
=======================

The plan was reviewed before design by reviewers who had no part in it.
They worked concrete cases through it by hand, and seven faults, all
serious, were fixed in the plan.  The table gives each failing case, its
fix and the test or run that covers it now, with the result it gave.
Figures are from the sign-off run of section 8, with the latch, counter and
follower simulated from their extracted layouts, at typical, slow_cold and
fast_hot in that order, unless another run is named.

The findings, their fixes and their coverage are listed below.  Severity
is that of the failing case as found: serious means a binding row fails.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - A comparator sitting directly on the bin needs about 300 um2 per
       input device for a 2 mV offset, and a minimum device kicks the
       floating bin by 3 to 6 mV, so the search settles 2 to 3 % low.
     - serious
     - Auto-zeroed preamplifier on 100 fF coupling capacitors, then the
       StrongARM; the late bin carries the same network, parked alike.
     - Comparator testbench on both drawn counters with their followers:
       trip error 0.00, -0.15, 0.46 mV, kick 0.037, 0.043, 0.124 mV, met.  Offset over 30 samples
       (compressed trial): \|mean\| + 3 sigma 2.21 mV (mean -0.003 mV, sigma 0.74 mV, 30 samples), not met (pending
       list).  channel.step_mv 5.991, 5.938, 6.050 mV, met.
   * - R2
     - The untrimmed step moves over corners by more than a 6-bit trim
       can cover once M1's body effect is counted.
     - serious
     - Tap of a string across vdd18 shifted by a replica of M1; Cp keeps a
       MIM share that tracks Cint; Cint set from the extraction.
     - channel.step_pretrim_mv 5.91, 5.73, 6.26 mV (inside 4.6 to 7.4 mV).
       trim.lsb_pct 1.15, 1.14, 1.15 %, span down 35.2, 36.3, 32.9 % and span up 35.1, 35.5, 33.3 %, met.
       Cint scaled by 0.8 and 1.25 in section 7.
   * - R3
     - The reset pedestal of a long M0 biases the absolute calibration
       target by 2 to 8 %.
     - serious
     - Minimum-length M0 with a half-size dummy on the complementary
       reset; auto-zero after the bin is released.
     - counter.pedestal_mv -0.033, -0.015, -0.056 mV and counter.residue_mv 0.001, -0.001, 0.001 mV,
       met on the drawn counter.
   * - R4
     - Release of the early bin's reset and the first inject share an edge,
       so a slow level shifter can leave 31 steps in a trial.
     - serious
     - One cycle between reset release and auto-zero release, and one more
       before the first inject (40 cycles a trial).
     - counter.first_step_error_pct 0.05, 0.07, -0.05 %; channel.step_mv at
       slow_cold 5.938 mV, met.
   * - R5
     - SPAD events during calibration add counts to a trial or stay in the
       late bin.
     - serious
     - The front end blocks the SPAD while calibrating; the late bin is
       held in reset through calibration and both bins are reset at the
       end.
     - Channel testbench with the SPAD firing through calibration: bin_errors
       0, 0, 0 and channel.late_at_done_mv -0.001, 0.000, -0.002 mV, met.
   * - R6
     - Reset release and cal_start are asynchronous to the search clock,
       so a runt edge or a live cal_start can stop the clock mid-trial.
     - serious
     - The receiver runs from reset until the search stops; two-flop reset
       synchroniser; cal_start synchronised and sampled once.
     - Channel testbench: calibration done in 5.12, 5.12, 5.12 us.  Reset released
       0.2 ns either side of a PHI crossing: code 33 and 5.991 mV both
       times (section 7).  Logic testbench: cal_start toggled during and
       after a search, reset during calibration and reset and cal_start
       at seeded random phases, no mismatch with the reference model.
       Flow: reset timed as an input, recovery slack 3.614 ns (slow) and
       removal slack 1.022 ns (fast) with the 5 % derate.
   * - R7
     - The matching budget of 1 % systematic and 1.3 % random leaves no
       room for the spread of a 30-sample estimate.
     - serious
     - M1 of 7 um2 of gate; 0.8 % systematic and 1.0 % random.
     - matching.step_diff_pct over 30 samples: \|mean\| + 3 sigma 3.96 % (mean -0.53 %, sigma 1.14 %), met.  Second
       30-seed set: \|mean\| + 3 sigma 3.56 % (mean -0.16 %, sigma 1.13 %, section 7).


2. Cases from a second reading of the plan
==========================================

A second reading of the plan and the specification raised five more cases,
found by reading alone.  Each was checked with the shortest run that shows
it.

The cases, their status and the run that shows each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - Case
     - Failing case
     - Status
     - Fix
     - Test or run, and result
   * - 1
     - Reset also cleared the trim, so a second frame counted untrimmed
       or repeated the search.
     - fixed
     - Reset clears the code only while cal_start is high; the cal_start
       synchroniser is emptied when the clock stops.
     - Frame testbench at typical: code 33 kept (change
       0), second-frame step 5.986 mV.
   * - 2
     - Nothing stopped counting during read, so the outputs moved while
       they were sampled.
     - fixed
     - The front end starts no event from the SPAD while read is high;
       a pulse already started finishes.
     - Frame testbench, SPAD firing through read: read drift 0.002 mV
       at typical; channel testbench, no blocked firing made an event at
       any corner.
   * - 3
     - The matching testbench omitted the comparator's coupling load,
       whose state after calibration was undefined.
     - fixed
     - With the comparator off, each coupling capacitor is shorted to its
       bin and the bin's MOS capacitor is off, on both bins alike.
     - The matching testbench carries the comparator and both followers
       in their state after calibration.
   * - 4
     - MIM and junction capacitance move independently, so the trim range
       can fail at a crossing of the two.
     - open
     - Cp carries a MIM share (1.5 um square) that tracks Cint.
     - Trim testbench at the crossings (section 6): spans met, but the
       resolution is 1.23 % at ff with high passives against 1.2 %
       (pending list).
   * - 5
     - Auto-zero release raced the first inject.
     - fixed
     - One cycle with auto-zero released and no inject before the burst;
       seven cycles of comparator warm-up before the first trial.
     - channel.cal_time_us 5.12, 5.12, 5.12 us (stretch limit 6 us).


3. Findings on the first landing and on converged runs
======================================================

The channel as it first ran was reviewed from its netlists and waveforms
and from runs made outside the project, first at the testbenches' own
options and then at converged ones.  Thirteen more findings came back.
Each is listed below with its fix and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R8
     - The channel ran at xtrtol = 7 and reltol = 3e-3, which simulated the
       1.92 ns select as 1.0 to 1.3 ns and the step 15 to 21 % low, so the
       channel's step, pretrim step and DNL were figures of the time step.
     - serious
     - Every transient testbench runs at trtol = 1 with an explicit largest
       step; reltol is 3e-4 where a bin step is measured and 1e-4 in the
       counter and rate testbenches (a step is 0.2 % of the bin's 3.3 V);
       KLU on the larger circuits.
     - ``make convergence``: each testbench against a copy with half the
       largest step and a third of its reltol (section 5).  At reltol =
       1e-3 the rate testbench's isolated step moved by 1.6 % against
       3e-4, which set the channel's reltol.  The channel's calibrated
       code is not converged, because a trial may fall within a code of
       the target (section 5, pending list).
   * - R9
     - The step grows by 1.4 % per 100 ps of select width at the latch's
       own width, so a width difference between bins, samples or kinds of
       event moves the step.
     - serious
     - Not closed.  Three changes were simulated (design notes 2.4);
       the selects of both bins and of both kinds of event come from one
       front-end pulse, and the drawn latch's two select drivers are laid
       alike (widths within 4 ps in the latch testbench).
     - counter.width_slope_pct 1.43, 1.37, 1.58 % at typical, slow_cold and
       fast_hot against 0.7 %, open in the pending list.  Select width
       difference between the bins 16.6 ps sigma (mean 0.5 ps) (matching testbench).
   * - R10
     - The step calibrated in a 50 MHz inject burst differed from the step
       of isolated and Poisson photon events by up to 2.4 % at slow_cold,
       because Vs creeps in a burst.
     - serious
     - Vs buffer tail doubled to 30 times its bias branch (8.6 uA at
       typical), which moves Vs by 0.11 mV in a burst (vs_buffer
       testbench).
     - rate testbench (photon path, Vs path, code 32, reltol 1e-4): burst
       error -0.004, -0.052, -0.084 % and Poisson error -0.027, -0.160,
       -0.011 % at typical, slow_cold and fast_hot, limit 0.5 %.
   * - R11
     - The 64 counts came every 40 ns at one phase, so no interval
       dependence could show.
     - moderate
     - The channel counts seeded Poisson firings at random phases inside
       the early half, clear of both crossings by 2 ns.
     - channel.step_mv 5.991, 5.938, 6.050 mV and channel.dnl_lsb 0.0066, 0.0056, 0.0044 LSB on that
       schedule.
   * - R12
     - CI took 162 CPU-minutes on the first landing and would not fit a
       2-core machine once converged.
     - serious
     - Shorter schedules (second frame and read hold in their own
       testbench at typical, 4 + 4 matching events, a compressed trial for
       the comparator's offset samples); ``.ci/run`` prints the time of
       every testbench and its own CPU time.
     - Section 8: 153 to 201.5 CPU-minutes for the whole of ``.ci/run``
       on this machine, with the model, the logic testbench, the flow and
       the rate testbench at reltol 1e-4; over the budget on its slowest
       pass (pending list).
   * - R13
     - The comparator's reference replica (250 fF) and the comparator
       testbench's stand-in bin no longer matched Cint.
     - moderate
     - The replica is Cint's own size (17.0 um square); the comparator
       testbench loads the comparator with both drawn counters and their
       followers.
     - comparator.trip_error_mv 0.00, -0.15, 0.46 mV and kick 0.037, 0.043, 0.124 mV at typical,
       slow_cold and fast_hot.
   * - R14, R15
     - A converged channel costs more than its budget, and the CPU table
       did not add up.
     - serious
     - Budget set from timed converged runs; every testbench listed.
     - Section 8.
   * - R16
     - Poisson firings cannot simply deliver 64 early counts: some land in
       the SPAD's dead time.
     - serious
     - Firings continue until 66 early events are certain for a dead time
       of up to 22 ns (the front end's is 16 to 20 ns); the channel
       testbench writes the event pulse, and the post script pairs each
       pulse with its firing.
     - Channel testbench: 95 events made and 67 firings lost in
       dead time at typical, no bin error.
   * - R17
     - A first reset with cal_start low leaves the code undefined.
     - serious
     - The rule that cal_start is high at the first reset is stated in
       the README's pin table and the datasheet.
     - Icarus reset test: a first reset with cal_start high, then a frame
       reset with cal_start low: no output unknown from the third cycle of
       the first reset, code kept.  Logic testbench, second-frame case: no
       mismatch.
   * - R18
     - A 5 % window for the code-32 step fails with a wiring-dominated Cp.
     - serious
     - Cint set from the extraction: 17.0 um square.
     - trim.step_code32_mv 5.981 mV at typical; trim rows at three
       corners as in R2; trim with Cint scaled by 0.8 and 1.25 in
       section 7.
   * - R19
     - A slowly recharging anode re-triggered the front end (43 events for
       32 firings in one matching sample).
     - serious
     - Hysteresis on the SPAD input: a keeper on the sense node re-arms the
       input only below about 0.59 V.
     - frontend testbench (200 kohm to 5 Mohm quench, 50 mV ripple on the
       SPAD return): no extra or missing event at three corners and over
       30 samples; matching.extra_events 0 in every sample.  Without the
       ripple the old front end made no extra event either at converged
       options; with it, it made one at 5 Mohm.
   * - R20
     - Bin matching failed on converged runs, and the late events of its
       testbench fired at the crossing itself.
     - serious
     - Late events 4 ns after their crossing, both bins 30 ns apart; the
       drawn latch's two select drivers laid alike.
     - matching.step_diff_pct over 30 samples \|mean\| + 3 sigma 3.96 % (mean -0.53 %, sigma 1.14 %), met; the
       matching testbench's select widths differ by 16.6 ps sigma (mean 0.5 ps) between the
       bins.


4. Drawn core
=============

The latch, the counter (one cell, placed twice) and the follower are drawn
by Magic Tcl scripts in ``layout/`` with the kit's device generators.  Each
has a configuration of kind analog in ``signoff/`` with one row on the
block alone, and the channel configuration simulates all three from their
extracted netlists.  The results of the sign-off run of section 8 are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 50

   * - Block
     - Area
     - Wiring
     - DRC, LVS
     - Own row
   * - latch
     - 384.6 um2
     - 87.7 fF
     - clean, match
     - latch_resolve 1.17, 1.54, 0.96 ns against 1.0 ns, not met (pending
       list); select widths of both bins within 4 ps
   * - counter
     - 508.1 um2
     - 19.5 fF
     - clean, match
     - counter_pedestal -0.033, -0.015, -0.056 mV, met
   * - follower
     - 121.0 um2
     - 16.0 fF
     - clean, match
     - follower_settling 392, 371, 437 ns, met

The input pair of the latch is four identical units a side in one
orientation with a dummy at each end, and its two halves are mirrored.  M1
is drawn once in the counter cell, so both bins carry the same device.  The
planted layout fault moves the via that joins one input device to its
x-node track onto that device's source, which shorts the node to the tail;
the latch configuration's fault check finds it by LVS.


5. Convergence
==============

``make convergence`` runs each testbench at typical as committed and again
with its largest time step halved and its reltol divided by three, and
compares every figure that a row judges.  The channel is also run as
committed and refined with its code pins tied to code 33.  A figure is converged when the
two differ by less than a tenth of its row's tolerance: 0.3 % for a step,
1 ps for the bin boundary, and otherwise a tenth of the row's half window
or of a one-sided limit.  A testbench whose rows are all mismatch rows is
compared on its first sample.  The design moved while the pairs were run,
so each line names the revision that it ran.

The figures, both values and the verdict are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 13 13 10 10 12 12

   * - Figure
     - As committed
     - Refined
     - Difference
     - Allowed
     - Verdict
     - Revision
   * - counter.first_step_error_pct
     - 0.047247
     - 0.0435856
     - -0.00366
     - 0.2
     - converged
     - ab07c30
   * - counter.pedestal_mv
     - -0.033
     - -0.033
     - +0
     - 0.1
     - converged
     - ab07c30
   * - counter.residue_mv
     - 0.001
     - 0.001
     - +0
     - 0.05
     - converged
     - ab07c30
   * - counter.step_mv
     - 6.87875
     - 6.883
     - +0.00425
     - 0.02064
     - converged
     - ab07c30
   * - counter.width_slope_pct
     - 1.43009
     - 1.42561
     - -0.00448
     - 0.07
     - converged
     - ab07c30
   * - receiver.delay_ns
     - 1.68687
     - 1.68668
     - -0.00019
     - 0.2
     - converged
     - ab07c30
   * - receiver.off_na
     - 5.36935
     - 5.41572
     - +0.0464
     - 1
     - converged
     - ab07c30
   * - level_up.delay_ns
     - 0.682202
     - 0.682178
     - -2.4e-05
     - 0.1
     - converged
     - ab07c30
   * - bias.i_core_ua
     - 0.991267
     - 0.991267
     - +0
     - 0.2
     - converged
     - ab07c30
   * - vs_buffer.burst_mv
     - 0.1088
     - 0.0899
     - -0.0189
     - 0.1
     - converged
     - ab07c30
   * - vs_buffer.phase_margin_deg
     - 74.9079
     - 74.9079
     - +0
     - 6
     - converged
     - ab07c30
   * - latch.resolve_ns
     - 1.26211
     - 1.26185
     - -0.00026
     - 0.1
     - converged
     - 625573f
   * - channel.bin_errors
     - 0
     - 0
     - +0
     - 0
     - converged
     - 44bd37c
   * - channel.code_change
     - 0
     - 0
     - +0
     - 0
     - converged
     - 44bd37c
   * - channel.dnl_lsb
     - 0.00579436
     - 0.00502524
     - -0.000769
     - 0.05
     - reported (codes apart)
     - 44bd37c
   * - channel.frame2_step_mv
     - 5.98962
     - 5.93869
     - -0.0509
     - 0.024
     - reported (codes apart)
     - 44bd37c
   * - channel.idle_ua
     - 14.3931
     - 14.39
     - -0.0031
     - 2
     - converged
     - 44bd37c
   * - channel.late_at_done_mv
     - -0.001
     - -0.001
     - +0
     - 0.1
     - converged
     - 44bd37c
   * - channel.read_drift_mv
     - 0.527
     - 0.497
     - -0.03
     - 0.1
     - converged
     - 44bd37c
   * - channel.step_mv
     - 6.00092
     - 5.95059
     - -0.0503
     - 0.018
     - reported (codes apart)
     - 44bd37c
   * - channel.step_pretrim_mv
     - 5.92028
     - 5.93809
     - +0.0178
     - 0.01776
     - NOT CONVERGED
     - 44bd37c
   * - channel.code
     - 33
     - 32
     - -1
     - 1
     - converged (trial 6 margin -0.495 mV, shift +0.569 mV)
     - 44bd37c
   * - channel.trial_fall_mv_6 margin
     - -0.495
     - 0.074
     - +0.569
     - 
     - reported
     - 44bd37c
   * - channel.bin_errors (code 33 forced)
     - 0
     - 0
     - +0
     - 0
     - converged
     - 44bd37c
   * - channel.code_change (code 33 forced)
     - 0
     - 0
     - +0
     - 0
     - converged
     - 44bd37c
   * - channel.dnl_lsb (code 33 forced)
     - 0.00587562
     - 0.00496332
     - -0.000912
     - 0.05
     - converged
     - 44bd37c
   * - channel.frame2_step_mv (code 33 forced)
     - 5.9892
     - 6.00555
     - +0.0164
     - 0.024
     - converged
     - 44bd37c
   * - channel.idle_ua (code 33 forced)
     - 14.393
     - 14.3908
     - -0.0022
     - 2
     - converged
     - 44bd37c
   * - channel.late_at_done_mv (code 33 forced)
     - -0.001
     - -0.001
     - +0
     - 0.1
     - converged
     - 44bd37c
   * - channel.read_drift_mv (code 33 forced)
     - 0.529
     - 0.539
     - +0.01
     - 0.1
     - converged
     - 44bd37c
   * - channel.step_mv (code 33 forced)
     - 6.00087
     - 6.0174
     - +0.0165
     - 0.018
     - converged
     - 44bd37c
   * - channel.step_pretrim_mv (code 33 forced)
     - 5.98472
     - 6.00228
     - +0.0176
     - 0.01795
     - converged
     - 44bd37c
   * - rate.burst_error_pct
     - -0.00594777
     - -0.0313308
     - -0.0254
     - 0.05
     - converged
     - fe249f2
   * - rate.burst_step_mv
     - 5.95344
     - 5.95887
     - +0.00543
     - 0.01786
     - converged
     - fe249f2
   * - rate.isolated_step_mv
     - 5.9538
     - 5.96074
     - +0.00694
     - 0.01786
     - converged
     - fe249f2
   * - rate.poisson_error_pct
     - -0.0522879
     - -0.0427162
     - +0.00957
     - 0.05
     - converged
     - fe249f2
   * - rate.poisson_step_mv
     - 5.95068
     - 5.95819
     - +0.00751
     - 0.01785
     - converged
     - fe249f2
   * - frontend.extra_events
     - 0
     - 0
     - +0
     - 0
     - converged
     - 8c0d7fc
   * - frontend.missing_events
     - 0
     - 0
     - +0
     - 0
     - converged
     - 8c0d7fc
   * - frontend.width_ns
     - 2.33036
     - 2.33356
     - +0.0032
     - 0.05
     - converged
     - 8c0d7fc
   * - crossing.split_events
     - 0
     - 0
     - +0
     - 0
     - converged
     - 8c0d7fc
   * - comparator_offset.trip_error_mv (sample 1)
     - 1.32284
     - 1.32491
     - +0.00207
     - 0.1
     - converged
     - fe249f2
   * - comparator.kick_mv
     - 0.037
     - 0.038
     - +0.001
     - 0.02
     - converged
     - fe249f2
   * - comparator.trip_error_mv
     - 0.0829532
     - 0.0874179
     - +0.00446
     - 0.1
     - converged
     - fe249f2
   * - matching.extra_events (sample 1)
     - 0
     - 0
     - +0
     - 0
     - converged
     - 2694d05
   * - matching.step_diff_pct (sample 1)
     - 0.723922
     - 0.697865
     - -0.0261
     - 0.5
     - converged
     - 2694d05
   * - boundary.offset_ps (sample 1)
     - -608.89
     - -608.89
     - +0
     - 1
     - converged
     - 5071398
   * - trim.lsb_pct
     - 1.13829
     - 1.1331
     - -0.00519
     - 0.12
     - converged
     - 2694d05
   * - trim.monotonic
     - 1
     - 1
     - +0
     - 0.1
     - converged
     - 2694d05
   * - trim.span_down_pct
     - 35.1771
     - 35.2576
     - +0.0805
     - 3
     - converged
     - 2694d05
   * - trim.span_up_pct
     - 35.135
     - 34.8545
     - -0.28
     - 3
     - converged
     - 2694d05
   * - energy.event_pj
     - 1.05469
     - 1.05288
     - -0.00181
     - 0.1
     - converged
     - 2694d05
   * - droop.droop_lsb
     - 0.017
     - 0.0171667
     - +0.000167
     - 0.05
     - converged
     - 2694d05
   * - follower.settle_ns
     - 392.076
     - 393.117
     - +1.04
     - 100
     - converged
     - 50effec
   * - model.late_mismatch_pct
     - 0.0395756
     - 0.0190965
     - -0.0205
     - 0.08
     - converged
     - 50effec
   * - model.step_error_pct
     - 0.0238
     - 0.0547
     - +0.0309
     - 0.2
     - converged
     - 50effec

Rows marked "reported (codes apart)" are the channel's figures that
follow from its calibrated code, which a refinement can move by one
(R28).  The channel calibrated to code 33 as committed and 32 refined: the
sixth trial, which tested code 33 in both runs, saw the early bin fall by
191.505 mV and 192.074 mV, so it lay 0.495 mV from 192 mV and the
refinement moved it by 0.569 mV.  With both runs forced to code 33 the
calibrated step moved by 0.27 %, the second frame's step by 0.27 % and
the step before trim by 0.29 %, each within the 0.3 % allowed.  In the
runs that calibrated, the step before trim moved by 0.301 % (0.0178 mV
against 0.01776 mV), so it is not converged and stands on the pending
list.  Every trial's fall moved by 0.47 to 0.60 mV, about 0.3 %, so these
steps sit on the limit and any change of the channel's schedule or solver
must run this pair again.

The rate testbench runs at reltol 1e-4, because at 3e-4 its steps moved by
0.39 % and its errors by 0.08 and 0.07 % against the 0.05 % allowed.  The
boundary testbench's offset no longer moves with the time step (design
notes 8.4), and its ten-step bisection ends on a bracket under 1 ps.  The
model bench refines its own decks (``--refine``).  Its judged figures are
converged, and its 50 MHz burst error, which is printed but not judged, is
not (design notes 7.3).


6. Corner crossings
===================

Each block's shortest testbenches were run once at the crossings of the
specified ranges by ``make crossings`` (revision 6271dc2): fast transistors at
1.71 V, 3.135 V and 70 C; slow transistors with low passives at 0 C; fast
transistors with high passives at the high supplies and 70 C; and slow
transistors at the low supplies and 70 C.  The generated table is kept in
``doc/crossings/table.md``.  Every block kept working.  Three rows missed
at a crossing; the first is now met and the other two are on the pending
list:

* the trim resolution was 1.28 % at ff with high passives, against
  1.2 %, and 1.23 % with the mended Vs sweep (design notes 4.9); with the
  sweep on the sparse solver it is 1.111 % (design notes 4.10, ``signoff
  sim doc/crossings/crossings.toml trim`` on the working tree of b8a61ae
  before its commit), met;
* the event is 3.26 ns wide at ss, 1.71 V and 70 C, against 2 to 3 ns;
* the counter's width slope is 1.46 to 1.65 %, as at the corners.

The rate testbench's two rows read not measured in that table, because its schedule was regenerated while the run went on.  Run again at the four crossings on revision fb2f0a3: burst error -0.33 to -0.004 % and Poisson error -0.21 to +0.005 %, met.


7. One-off runs
===============

The review's one-off runs are made by ``make records`` and are not part of
CI.  Their results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Result
   * - Trim with Cint scaled by 0.8 and 1.25 (``make records``, every block as its schematic, three corners)
     - All trim rows met at the three corners with Cint x 0.8 (span down 31.0 to 34.9 %, up 31.2 to 33.6 %, resolution 1.12 to 1.18 %; 6.36 to 6.57 mV at code 32) and with Cint x 1.25 (spans as before, resolution 0.74 to 0.78 %).  With Cint x 1.25 the largest step, at code 63, is 5.61 to 5.70 mV, under 5.76 mV, so the search could not reach 6.0 mV; these runs use the counter's schematic, whose Cp is smaller than the drawn one's, so they overstate that case and understate the 0.8 case.
   * - Reset released 0.2 ns before and after a PHI crossing (channel at typical, ``make records``, revision 643e113)
     - both calibrated to code 33 in 5.102 us and counted 5.991 mV with a DNL of 0.0062 LSB, no bin error, late bin within 0.001 mV of vdd33 at cal_done, met
   * - Matching over a second set of 30 seeds (``make records``, seed 2, revision 643e113)
     - mean -0.16 %, sigma 1.13 %, \|mean\| + 3 sigma 3.56 %, no extra event, met
   * - Model bench at a case of its own (typical, ``benches/model.py --code 12 --seed 7 --events 6``, revision ab9a3f3)
     - model 4.618 mV against 4.640 mV from the transistors at code 12, -0.46 %, within the 2 % of its row
   * - Every one of the 64 codes in one transient (typical, revision b9659f3)
     - span down 35.1 %, span up 35.4 %, resolution 1.14 %, monotonic, 5.84 mV at code 32, met


8. Runs
=======

The figures of sections 8 and 10 come from ``.ci/run`` on a clean clone
of revision 50effec, beside the shared folder and with an empty home
folder, on the 8-core development machine, unless another run is named.
It ended SIGNOFF OPEN for the channel and the latch and SIGNOFF PASS for
the counter and the follower.  Every failing row is on the pending list,
the rows out of reach name their three records, and the four planted
faults were caught.  Sections 1 to 4 and 9 quote the same kind of run on
revision b8a61ae, before the testbenches and the follower of section 10
changed.  In the 50effec run the channel calibrated to codes 33, 35 and 27
at typical, slow_cold and fast_hot and counted 6.001, 5.949 and 5.993 mV
(5.991, 5.938 and 6.050 mV at codes 33, 35 and 28 in the b8a61ae run), and
the rows that the README and the datasheet list are those of the 50effec
run.

That run took 59 minutes and 237 CPU-minutes (235.2 user, 1.9 system, from
the shell's own count) against the 120 CPU-minutes of a 2-core CI machine.
The channel's four convergence runs shared the machine with it for its
first 45 minutes.  A clean clone of 36597d9, with the same code and
nothing else on the machine, took 52 minutes and 238 CPU-minutes (236.3
user, 1.8 system) for the same counts, so the machine's speed set that
day's figure, not the load: its channel runs took 44 CPU-minutes each,
where the b8a61ae run took 27 for as many time points.  Those runs were
over 120 CPU-minutes and each channel run over 25 minutes.  Clean clones
of 44bd37c and 9d81709, with nothing else running, took 99.8 and 88.3
CPU-minutes (22.4 and 20.0 minutes) for 5 % more time points, with each
channel run under 20 minutes, so the limits held on those runs.  The
machine ran a channel time point in 5 to 6 ms there against 10 to 17 ms
before, so a slower day can still take the sign-off past 120 minutes.
Clean clones of 476165c, 9bb163c and f4c1728 took 119.2, 123.8 and 119.4
CPU-minutes (27.9, 29.0 and 28.3 minutes) for the same counts, with
channel runs of 22.4 to 25.7 minutes.  The last two each had a channel
run over 25 minutes, so the sign-off time is back on the pending list
(design notes 8.10).  The time of each testbench in the 50effec run is
listed below, from the start of each run to its log's last line,
with the time points (rejected ones included) and Newton iterations that
its runs' ``rusage all`` blocks report.  Each run is one ngspice thread,
so its minutes are close to its CPU time where it did not wait for a
core, but they move with the machine's speed and load, and the counts do
not.

.. list-table::
   :header-rows: 1
   :widths: 28 8 14 14 18 18

   * - Testbench
     - Runs
     - Minutes in all
     - Minutes a run
     - Time points
     - Newton iterations
   * - counter/counter
     - 3
     - 1.0
     - 0.33
     - 216,541
     - 596,492
   * - follower/follower
     - 3
     - 0.1
     - 0.02
     - 4,636
     - 9,933
   * - latch/latch
     - 3
     - 0.5
     - 0.17
     - 28,626
     - 68,338
   * - todrik/bias
     - 3
     - 0.1
     - 0.02
     - 3,088
     - 6,345
   * - todrik/boundary
     - 30
     - 11.9
     - 0.40
     - 169,989
     - 588,505
   * - todrik/channel
     - 3
     - 153.2
     - 51.06
     - 460,899
     - 1,705,020
   * - todrik/comparator
     - 3
     - 1.2
     - 0.41
     - 25,351
     - 65,988
   * - todrik/comparator_offset
     - 30
     - 5.2
     - 0.17
     - 68,040
     - 227,447
   * - todrik/counter
     - 3
     - 1.3
     - 0.42
     - 216,541
     - 596,492
   * - todrik/crossing
     - 3
     - 12.9
     - 4.31
     - 52,125
     - 168,534
   * - todrik/droop
     - 1
     - 1.1
     - 1.10
     - 8,923
     - 27,321
   * - todrik/energy
     - 1
     - 3.9
     - 3.91
     - 14,906
     - 47,200
   * - todrik/flow
     - 1
     - 5.6
     - 5.57
     - no ngspice
     - 
   * - todrik/follower
     - 3
     - 0.0
     - 0.02
     - 4,646
     - 10,377
   * - todrik/frontend
     - 33
     - 10.9
     - 0.33
     - 236,181
     - 599,758
   * - todrik/level_up
     - 3
     - 0.1
     - 0.03
     - 30,060
     - 62,305
   * - todrik/logic
     - 1
     - 0.0
     - 0.04
     - no ngspice
     - 
   * - todrik/matching
     - 30
     - 22.1
     - 0.74
     - 49,829
     - 193,656
   * - todrik/model
     - 3
     - 13.4
     - 4.48
     - 33,871
     - 130,047
   * - todrik/rate
     - 3
     - 29.0
     - 9.65
     - 88,351
     - 310,577
   * - todrik/receiver
     - 3
     - 0.1
     - 0.02
     - 14,665
     - 33,997
   * - todrik/trim
     - 3
     - 7.9
     - 2.64
     - 17,000
     - 71,833
   * - todrik/vs_buffer
     - 3
     - 5.7
     - 1.89
     - 28,122
     - 89,128
   * - all testbenches
     - 
     - 287.1
     - 
     - 1,772,390
     - 5,609,293

The channel's three runs take 26 % of the time points but 117 of the 205
minutes spent loading device models, because the channel's matrix has
3,395 equations.  The accepted points of the nominal run are split by
phase below (channel testbench, same run).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Phase
     - Accepted points
     - Simulated time
   * - reset and warm-up
     - 2,316
     - 0 to 0.32 us
   * - each calibration trial
     - 12,663 to 13,563 (77,239 in six)
     - 0.8 us each
   * - end of calibration and idle window
     - 1,799
     - 5.22 to 5.75 us
   * - first frame: 75 events
     - 26,794
     - 5.75 to 8.96 us
   * - read (620 ns, the corners 150 ns)
     - 2,580
     - 8.96 to 9.58 us
   * - frame reset and second frame, nominal run only
     - 7,110
     - 9.58 to 10.46 us

The run also rejected 43,007 time points (27 %), which cost Newton
iterations like accepted ones (design notes 8.2).  Calibration is two
thirds of every channel run: 192 injects at about 400 time points each,
which the search's six trials of 32 injects need at every corner.  The
per-run counts of the testbenches changed for the sign-off time are
listed below, before and after (typical, or one mismatch sample).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Testbench
     - Time points before
     - Time points after
     - Change
   * - channel, nominal run
     - 158,018
     - 160,845 with the second frame and long read
     - the frame testbench, a second calibration, is gone
   * - rate
     - 34,878
     - 29,490
     - 4 isolated and 10 Poisson events instead of 6 and 16
   * - frontend
     - 14,722
     - 7,163
     - 
   * - crossing
     - 31,879
     - 17,514
     - 
   * - comparator
     - 26,114
     - 7,421
     - 
   * - comparator_offset, a sample
     - 19,570
     - 2,268
     - 
   * - matching, a sample
     - 3,666
     - 1,661
     - 
   * - boundary, a sample
     - 12,027
     - 5,666
     - one ngspice session instead of eight

The "before" figures are the committed testbenches of revision 00a47aa
run with ``rusage all`` added and the bin wires of R34, except the rate testbench, which was
counted with the schedule that fires no sooner than the dead time.


9. Model, search logic and flow
===============================

The model, the search's testbench and reset test, and its flow were
reviewed from their runs in the sign-off run of section 8.  The findings
are listed below with their fixes and the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R21
     - The model's counter parameters, read with Vs from a stiff bench
       source, gave 5.32 mV at the Vs of code 32 where the channel path
       gives 5.99 mV, because the Vs node moves with the discharge edge.
     - serious
     - The model's block runs use the channel's own Vs path, so Cp/Cint
       and the gate coupling are the effective values of that path
       (design notes 7.1).
     - model.step_error_pct 0.022, 0.030, -0.066 % at typical, slow_cold
       and fast_hot, within 2 %; -0.46 % at code 12 (section 7).
   * - R22
     - A step read from two bin levels near 3.3 V was quantised to 10 uV by
       ngspice's measure, and the late-over-early ratio read exactly 1.
     - moderate
     - Bins read against vdd33, figures printed at ten digits.
     - model.late_mismatch_pct 0.040, 0.069, 0.029 %, converged (section 5).
   * - R23
     - The inject gate drives only a port, so OpenSTA made no clock-gating
       check on it, and a glitch on inject would not have been seen.
     - moderate
     - The gating check is set as data checks on the gate's enable (design
       notes 7.5); the SDC stops the flow if inject is not one AND gate of
       the clock and the burst flop.
     - Flow at the slow and fast libraries: gate setup slack 7.361 ns and
       hold slack 0.433 ns.
   * - R24
     - The hazard that Cp is underestimated in the schematic was to be
       caught by the model's agreement after extraction.
     - serious
     - The model's block runs and its transistor run both use the
       extracted latch, counters and followers, so the agreement is judged
       on the extracted core.
     - model.step_error_pct as in R21; channel.step_mv 5.991, 5.938,
       6.050 mV on the extracted core.

Four planted faults come with their parts, one a part.  Each is a patch
that the sign-off applies to a copy of the project, and each is caught.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Patch
     - Slip
     - Caught by
   * - ``receiver_inputs_swapped``
     - the receiver's input pair wired to PHI and PHIB the wrong way round
     - receiver_delay (receiver testbench)
   * - ``latch_x1_via_on_source``
     - a via of the latch's input pair placed on the source strip
     - LVS of the latch
   * - ``late_bin_wire_estimate``
     - the late bin's wire estimate entered as 20 fF in place of 2 fF
     - model_late_mismatch (model bench)
   * - ``cal_start_sampled_live``
     - the search reads the cal_start pin in place of its synchronised copy
     - logic_bench (logic testbench)


10. Sign-off time, slice loads and the read kick
================================================

The landed channel was run again with every testbench's time points and
Newton iterations counted, and its slices and its read were compared with
the whole channel.  Five findings came back, and a start from zero
supplies gave a sixth (R36, design notes 4.11).  Their fixes and the runs
that cover them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R27
     - The test inputs that the project writes, the event schedules and
       their SPICE sources, stood in ``benches/``, and the README's results
       rows did not say whether a figure came from the schematic, the
       extracted core or the model.
     - moderate
     - The schedules and their PWL sources are in ``tests/cases/`` beside
       a note of their generator, and the README's results table has a
       source column.
     - ``tests/cases/README.rst``; README, section 3.
   * - R28
     - The channel calibrated to code 35 as committed and 34 refined, so a
       calibrated step could never converge closer than one code (1.1 %).
     - moderate
     - The channel is judged on its continuous figures, the step before
       trim and the step of both runs forced to one code.  Their codes may
       differ by one where the trial that decided apart lay within the
       refinement's shift of 192 mV, and the table gives that margin.
     - ``make convergence`` on the channel of 44bd37c (section 5): codes 33
       and 32, the sixth trial 0.495 mV from 192 mV against a shift of
       0.569 mV; step at the forced code 33 0.27 % apart, converged; step
       before trim 0.301 % apart, not converged (pending list).
   * - R29
     - Clean-clone sign-off runs took 143 to 201.5 CPU-minutes on quiet
       days and 332 on a loaded one, against the 120 CPU-minutes that a
       2-core CI machine has, and the four-bin variant still has to be
       added.
     - serious
     - Each testbench's cost is kept as counts (time points, Newton
       iterations, matrix load time).  The second frame, the read kick and
       the read drift are in the nominal channel run, and the frame
       testbench is gone.  No firing falls in the SPAD's dead time.  The
       comparator's trip is interpolated instead of bisected, and the
       matching, boundary, front-end, crossing and rate schedules are
       shorter (design notes 8).
     - Section 8: 1,772,390 time points and 5,609,293 Newton iterations in
       all, 238 CPU-minutes on a quiet clean clone (36597d9), not met.
       Clean clones of 44bd37c and 9d81709, with 1,867,297 time points,
       took 99.8 and 88.3 CPU-minutes, each channel run under 20
       minutes, met on those runs.  Clean clones of 476165c, 9bb163c and
       f4c1728 took 119.2, 123.8 and 119.4 CPU-minutes, with channel
       runs up to 25.7 minutes, not met (pending list).
   * - R34
     - The slices left out the channel top's 6 fF from each bin to its
       follower and the comparator, so a photon-path slice at code 33
       counted 6.067 mV where the whole channel counted 5.985 to
       5.991 mV.
     - moderate
     - Every wire that a bin sees is in the subcircuit ``bin_wires`` of
       the photon path, which every testbench that holds the bins
       includes (design notes 8.8).
     - Trim testbench at typical: 6.0025 mV at code 33 (5.934 mV at code
       32), against the channel's 6.001 mV at code 33, 0.03 % apart
       (section 8 run).
   * - R35
     - Raising read pulled both bins down by 0.8 to 1.2 mV while the
       followers settled, and the read drift was measured only after it.
     - moderate
     - The nominal channel run reports the kick of each bin, and the
       follower's input device is 1 um wide instead of 2 um, which halves
       its channel charge (design notes 8.9).
     - channel.read_kick_mv 0.648 mV and read_kick_late_mv 0.435 mV at
       typical (1.209 and 0.808 mV with the old follower), read_drift_mv
       0.462 mV (section 8 run); follower_settling 392, 371 and 437 ns.
   * - R36
     - Reset released 0.1 us after power-up gave codes 48 and 32 at
       slow_cold and fast_hot before the Vs buffer's bias settled.
     - serious
     - Reset held 4 us after the supplies.
     - Channel testbench from 0 V (44bd37c): codes 33, 35, 27.
   * - R37
     - The datasheet promised the step after later supply or temperature
       changes, ±100 mV clock legs and 437 ns read settling taken from
       bins held by sources.
     - minor
     - Documents corrected.
     - None, documents only.
