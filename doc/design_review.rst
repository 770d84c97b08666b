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
Figures are from the schematic at the corner named, in the runs listed in
section 3.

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
     - Comparator testbench (250 fF MIM in place of the bin): trip error
       +0.18, -0.04 and +0.69 mV, kick 0.10, 0.10 and 0.17 mV at typical,
       slow_cold and fast_hot, met.  Offset over 30 samples: |mean| + 3 sigma
       2.4 mV (sigma 0.66 mV), not met.  channel.step_mv 5.72 mV at typical, not met
       (section 3 of the design notes and the pending list).
   * - R2
     - The untrimmed step moves over corners by more than a 6-bit trim
       can cover once M1's body effect is counted.
     - serious
     - Tap of a string across vdd18 shifted by a replica of M1; Cp keeps a
       MIM share that tracks Cint; Cint set for 6.0 mV at code 32.
     - channel.step_pretrim_mv 5.12, 5.06 and 5.05 mV (inside 4.6 to
       7.4 mV).  trim.lsb_pct 1.12, 1.04 and 1.13 %, span down 33.6, 34.4
       and 30.7 %, span up 35.2, 32.5 and 34.9 %, all met.  The run with
       Cint scaled by 0.8 and 1.25 is not made yet.
   * - R3
     - The reset pedestal of a long M0 biases the absolute calibration
       target by 2 to 8 %.
     - serious
     - Minimum-length M0 with a half-size dummy on the complementary
       reset; auto-zero after the bin is released.
     - counter.pedestal_mv -0.036 mV and counter.residue_mv -0.001 mV at
       typical, met at all three corners.
   * - R4
     - Release of the early bin's reset and the first inject share an edge,
       so a slow level shifter can leave 31 steps in a trial.
     - serious
     - One cycle between reset release and auto-zero release, and one more
       before the first inject (40 cycles a trial).
     - counter.first_step_error_pct +0.05 % at slow_cold; channel.step_mv
       5.82 mV at slow_cold, met.
   * - R5
     - SPAD events during calibration add counts to a trial or stay in the
       late bin.
     - serious
     - The front end blocks the SPAD while calibrating; the late bin is
       held in reset through calibration and both bins are reset at the
       end.
     - Channel testbench with the SPAD firing from 300 ns: bin_errors 0
       and channel.late_at_done_mv -0.001 mV at all three corners, met.
   * - R6
     - Reset release and cal_start are asynchronous to the search clock,
       so a runt edge or a live cal_start can stop the clock mid-trial.
     - serious
     - The receiver runs from reset until the search stops; two-flop reset
       synchroniser; cal_start synchronised and sampled once.
     - Channel testbench: reset and cal_start from pins with 200 ps edges,
       calibration done in 5.12 us at all three corners.  The logic
       testbench cases, the runs with reset released 0.2 ns either side of
       a crossing and the flow's recovery and removal checks belong to
       parts not built yet and are on the pending list.
   * - R7
     - The matching budget of 1 % systematic and 1.3 % random leaves no
       room for the spread of a 30-sample estimate.
     - serious
     - M1 of 7 um2 of gate; 0.8 % systematic and 1.0 % random.
     - matching.step_diff_pct over 30 samples: mean 1.6 %, sigma 2.3 %,
       |mean| + 3 sigma 8.4 %, not met.  The second 30-seed set is not a
       make target yet.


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
     - Channel testbench second frame: code 46 kept at typical (48 at
       slow_cold, 47 at fast_hot); channel.frame2_step_mv 5.74 mV at
       typical, which carries the calibration error of the step row.
   * - 2
     - Nothing stopped counting during read, so the outputs moved while
       they were sampled.
     - fixed
     - The front end starts no event from the SPAD while read is high;
       a pulse already started finishes.
     - Channel testbench, SPAD firing at 25 MHz through read:
       channel.read_drift_mv 0.002 mV at typical, and no blocked event
       moved a bin at any corner.
   * - 3
     - The matching testbench omitted the comparator's coupling load,
       whose state after calibration was undefined.
     - fixed
     - With the comparator off, each coupling capacitor is shorted to its
       bin and the bin's MOS capacitor is off, on both bins alike.
     - The matching testbench carries the comparator and both followers
       in their state after calibration; the comparator testbench gives
       the late-to-early load difference as 0.003 % (sigma 0.045 %) over
       30 samples.
   * - 4
     - MIM and junction capacitance move independently, so the trim range
       can fail at a crossing of the two.
     - open
     - Cp carries a MIM share (1.5 um square) that tracks Cint.
     - The trim run at the MIM against junction crossings is not made yet;
       it is on the pending list.
   * - 5
     - Auto-zero release raced the first inject.
     - fixed
     - One cycle with auto-zero released and no inject before the burst;
       seven cycles of comparator warm-up before the first trial.
     - channel.cal_time_us 5.12 us at all three corners (stretch limit
       6 us).


3. Runs
=======

Every figure above was made on the schematic (every leaf block as
transistors, no layout extracted yet) by ``signoff run
signoff/todrik.toml``, the check that ``.ci/run`` makes, on this revision.
That run took 28 minutes on 8 cores and 201 CPU-minutes.  The CPU time of
one run of each testbench, each with one ngspice thread, is listed below
from ``signoff sim`` runs of the same sources.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Testbench
     - Runs in the check
     - CPU time a run
   * - channel
     - three corners
     - 16 min at typical alone, about 20 min with the machine shared
   * - matching
     - 30 samples
     - about 100 s
   * - boundary
     - 30 samples
     - about 38 s
   * - comparator
     - three corners and 30 samples
     - about 56 s
   * - trim
     - three corners
     - about 2 min
   * - vs_buffer
     - three corners
     - about 1 min
   * - crossing
     - three corners
     - 42 s alone, 2 min shared
   * - droop, energy
     - one corner each
     - 31 s, 3.4 min shared
   * - counter, follower, receiver, level_up, bias
     - three corners
     - 2.5 to 11 s
