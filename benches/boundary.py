#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# boundary.py                      bin boundary by bisection of the event time
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys

CROSSING_NS = 10.1875
EARLY_PS = -1000.0
LATE_PS = 0.0
STEPS = 10

RELTOL = 1e-4
TMAX_PS = 200

# The fire ramp (0 to 1 V in 50 ps) jumps across the switch's hysteresis band
# (0.4 to 0.6 V) at 30 ps, where the plain ramp reaches 0.6 V.  The plain ramp
# let the ideal switch close anywhere in the band, up to 6 ps early at a 10 ps
# step, so the boundary moved with the step.
FIRE_CORNERS = ((0.0, 0.0), (0.0299, 0.39), (0.0300, 0.61), (0.050, 1.0),
                (0.500, 1.0), (0.550, 0.0))

DECK = """* boundary bisection
.include {header}
.include {netlist}
.include {root}/spice/photon_path.spice
.include {root}/benches/spad.spice
.include {root}/benches/clocks.spice

.subckt driver33 in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends driver33

vdd18 vdd18 0 {{vdd}}
vdd33 vdd33 0 {{vdd33}}
vss   vss   0 0
vvs   vs_source 0 0.35
rvs   vs_source vs 1k
cvs   vs 0 100p

xclocks phi phib gating_clocks
.param fire = {crossing}n
vfire fire 0 pwl(0 0 {fire_corners})
xspad spad fire spad_bench
rinject inject     vss 1k
rblock  spad_block vss 1k
rread   read       vss 1k

vrst_in rst_in 0 pulse({{vdd33}} 0 5n 200p 200p 1 2)
xrstb rst_in rstb vdd33 vss driver33
xrst  rstb   rst  vdd33 vss driver33

xphoton spad inject spad_block read phi phib vs rst rstb rst rstb bin_early bin_late
+       vdd18 vdd33 vss photon_path

* The operating point can settle on the midpoint of the front end's set
* latch, which then fires at 0.5 ns.  Its output is held low there,
* because a nodeset did not keep it off the midpoint.
.ic v(xphoton.xfrontend.q)=0

.options reltol={reltol:g} trtol=1

.control
set num_threads=1
save v(bin_early) v(bin_late) v(xphoton.event)
let early_ps = {early_ps:g}
let late_ps = {late_ps:g}
let step = 0
while step < {steps}
  let offset_ps = (early_ps + late_ps) / 2
  let fire_at = {crossing}e-9 + offset_ps * 1e-12
  alterparam fire = $&fire_at
  reset
  tran 5p 14.6n 0 {tmax:g}p
  let watch_end = fire_at - 1p
  meas tran early_before find v(bin_early) at=8n
  meas tran early_after  find v(bin_early) at=14.5n
  meas tran late_before  find v(bin_late)  at=8n
  meas tran late_after   find v(bin_late)  at=14.5n
  meas tran event_before max  v(xphoton.event) from=0 to=$&watch_end
  let early_drop = 1000 * (early_before - early_after)
  let late_drop = 1000 * (late_before - late_after)
  echo "step $&step at $&offset_ps ps: early $&early_drop mV, late $&late_drop mV, event before $&event_before V"
  if early_drop > late_drop
    let early_ps = offset_ps
  else
    let late_ps = offset_ps
  end
  rusage all
  destroy all
  let step = step + 1
end
.endc
.end
"""

STEP = re.compile(r"^step (\d+) at (\S+) ps: early (\S+) mV, late (\S+) mV, "
                  r"event before (\S+) V\s*$", re.M)


def fail(message):
    print("boundary: " + message, file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    values = [os.environ.get(name, "") for name in names]
    for name, value in zip(names, values):
        if not value:
            fail(name + " is not set")
    return values


def steps(text, deck, vdd):
    """The bisection's steps from the log: offset, early and late drop (mV).

    The deck bisects on the bins; each step is checked here again, and an
    event before the avalanche, a step with no bin moved, a missing step or
    a failed measure fails the run.
    """
    if re.search(r"failed|^\s*error", text, re.I | re.M):
        fail("a measure failed or ngspice reported an error in %s" % deck)
    found = [(int(step), float(offset), float(early), float(late), float(event))
             for step, offset, early, late, event in STEP.findall(text)]
    if [step for step, *_ in found] != list(range(STEPS)):
        fail("%d of %d bisection steps in the log of %s" % (len(found), STEPS, deck))
    for step, offset, early, late, event in found:
        if event > vdd / 2:
            fail("the front end fired before the avalanche at %.2f ps" % offset)
        if max(early, late) < 1.0:
            fail("no bin moved at %.2f ps" % offset)
    return [(offset, early, late) for _, offset, early, late, _ in found]


def bisect(found):
    """The offset (ps) from the steps, each of which must halve the bracket."""
    early, late = EARLY_PS, LATE_PS
    seen = set()
    for offset, early_drop, late_drop in found:
        if abs(offset - (early + late) / 2) > 1e-3:
            fail("step at %.3f ps is not the middle of %.3f to %.3f ps" % (offset, early, late))
        if early_drop > late_drop:
            early = offset
            seen.add("early")
        else:
            late = offset
            seen.add("late")
        print("step at %.2f ps: early %.3f mV, late %.3f mV" % (offset, early_drop, late_drop))

    # a flip outside the bracket shows as one bin only
    if seen != {"early", "late"}:
        fail("every step went %s, so the flip lies outside %g to %g ps"
             % (seen.pop(), EARLY_PS, LATE_PS))
    return (early + late) / 2


def main(argv):
    parser = argparse.ArgumentParser(prog="boundary")
    parser.add_argument("--refine", action="store_true",
                        help="half the largest time step and a third of reltol")
    options = parser.parse_args(argv[1:])
    folder, header, netlist, vdd = environment()
    vdd = float(vdd)

    corners = " ".join("{fire + %gn} %g" % (time, value) for time, value in FIRE_CORNERS)
    text = DECK.format(header=header, netlist=netlist, root=os.getcwd(),
                       crossing=CROSSING_NS, fire_corners=corners,
                       early_ps=EARLY_PS, late_ps=LATE_PS, steps=STEPS,
                       reltol=RELTOL / 3 if options.refine else RELTOL,
                       tmax=TMAX_PS / 2 if options.refine else TMAX_PS)
    deck = os.path.join(folder, "boundary.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                            capture_output=True, text=True)
    with open(deck[:-3] + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        fail("ngspice failed on %s" % deck)
    print("offset_ps = %.2f" % bisect(steps(result.stdout, deck, vdd)))


if __name__ == "__main__":
    main(sys.argv)
