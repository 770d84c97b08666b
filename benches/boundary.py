#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# boundary.py                      bin boundary by bisection of the event time
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys

CROSSING_NS = 10.1875
EARLY_PS = -1000.0
LATE_PS = 0.0
STEPS = 8

DECK = """* boundary bisection step
.include {header}
.include {netlist}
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
vfire fire 0 pwl(0 0 {fire}n 0 {fire_top}n 1 {fire_end}n 1 {fire_off}n 0)
xspad spad fire spad_bench
rinject inject     vss 1k
rblock  spad_block vss 1k
rread   read       vss 1k

vrst_in rst_in 0 pulse({{vdd33}} 0 5n 200p 200p 1 2)
xrstb rst_in rstb vdd33 vss driver33
xrst  rstb   rst  vdd33 vss driver33

xfront spad inject spad_block read event vdd18 vss frontend
xlatch event phi phib sel_early sel_late discharge vdd18 vss latch
xearly sel_early discharge vs rst rstb bin_early vdd33 vss counter
xlate  sel_late  discharge vs rst rstb bin_late  vdd33 vss counter
csel_early sel_early 0 10f
csel_late  sel_late  0 10f
cbin_early bin_early 0 2f
cbin_late  bin_late  0 2f

.options reltol=1e-3 trtol=1

.control
set num_threads=1
save v(bin_early) v(bin_late)
tran 5p 14.6n 0 10p
meas tran early_before find v(bin_early) at=8n
meas tran early_after find v(bin_early) at=14.5n
meas tran late_before find v(bin_late) at=8n
meas tran late_after find v(bin_late) at=14.5n
let early_drop = 1000*(early_before - early_after)
let late_drop = 1000*(late_before - late_after)
echo "early_drop = $&early_drop"
echo "late_drop = $&late_drop"
.endc
.end
"""


def fail(message):
    print("boundary: " + message, file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    values = [os.environ.get(name, "") for name in names]
    for name, value in zip(names, values):
        if not value:
            fail(name + " is not set")
    return values


# The decision moves by about 20 ps between a 50 ps and a 10 ps largest time
# step, so every run is held to 10 ps.
def decide(offset_ps, run, folder, header, netlist):
    fire = CROSSING_NS + offset_ps / 1000.0
    text = DECK.format(header=header, netlist=netlist, root=os.getcwd(),
                       fire="%.4f" % fire, fire_top="%.4f" % (fire + 0.05),
                       fire_end="%.4f" % (fire + 0.5), fire_off="%.4f" % (fire + 0.55))
    deck = os.path.join(folder, "boundary_%02d.sp" % run)
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                            capture_output=True, text=True)
    with open(deck[:-3] + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        fail("ngspice failed on %s" % deck)
    drops = dict(re.findall(r"^(early_drop|late_drop) = (\S+)$", result.stdout, re.M))
    if len(drops) != 2:
        fail("no bin drops in the log of %s" % deck)
    early, late = float(drops["early_drop"]), float(drops["late_drop"])
    if max(early, late) < 1.0:
        fail("no bin moved at %.1f ps" % offset_ps)
    print("run %d at %.1f ps: early %.3f mV, late %.3f mV" % (run, offset_ps, early, late))
    return early > late


def main():
    folder, header, netlist = environment()

    early, late = EARLY_PS, LATE_PS
    seen = set()
    for run in range(STEPS):
        middle = (early + late) / 2
        if decide(middle, run, folder, header, netlist):
            early = middle
            seen.add("early")
        else:
            late = middle
            seen.add("late")

    # a flip outside the bracket shows as one bin only
    if seen != {"early", "late"}:
        fail("every run went %s, so the flip lies outside %g to %g ps"
             % (seen.pop(), EARLY_PS, LATE_PS))
    print("offset_ps = %.2f" % ((early + late) / 2))


if __name__ == "__main__":
    main()
