#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py                    block runs of the model, and its check
# ----------------------------------------------------------------------------
"""Runs the block testbenches that the model takes its parameters from, then
a transistor run of the channel path at the model's calibrated code, and
prints the model's figures against it.

Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs in
$SIGNOFF_DIR.  --refine halves every largest time step and divides reltol by
three, for the convergence table.  --code, --seed and --events set the
transistor run's code (the model's calibrated code by default), the seed of
its firing times and their number, so other cases can be checked.

Usage: python3 benches/model.py [--refine] [--code N] [--seed N] [--events N]
"""

import argparse

import math
import os
import random
import re
import subprocess
import sys

sys.path.insert(0, os.getcwd())

from todrik import model  # noqa: E402

SEED = 20261221

# ---------------------------------------------------------------- timing
PERIOD = 20.0                  # ns, gating clock
RISE_CROSSING = 0.1875         # ns, PHI rises through PHIB
RESET_END = 40.0               # ns, bins released

# A block run fires the SPAD once in an early half and once in a late half,
# then injects once, 50 ns apart so that Vs has recovered between them.
SPAD_EARLY = 61.0
SPAD_LATE = 111.0
INJECT_RISE = 161.6875         # 1.5 ns after the PHI rise, as the search does
BLOCK_STOP = 200.0

# Vs after the first transfer is sampled at these delays from its select
KICK_DELAYS = (5, 10, 15, 20, 25, 30, 40)

# The transistor run fires at seeded random phases inside the early half,
# clear of both crossings by 2 ns, with a dead time of 25 ns plus an
# exponential wait of 15 ns mean: about 25 MHz of events, each counted.
CHECK_EVENTS = 10
CHECK_DEAD = 25.0
CHECK_WAIT = 15.0
CLEARANCE = 2.0

SECOND_CODE = 40               # second code of the gain run
BIN_LOWER = (0.4, 0.8)         # V, bin levels of the compression runs

# ---------------------------------------------------------------- decks
HEAD = """* Todrik model block run: @TITLE@
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/photon_path.spice
.include @ROOT@/spice/vs_path.spice
.include @ROOT@/benches/spad.spice
.include @ROOT@/benches/clocks.spice

vdd18  vdd18 0 {vdd}
vdd33  vdd33 0 {vdd33}
vlow   low   0 0
vhigh  high  0 {vdd}
"""

CODE_BITS = """* trim code from kit buffers
xb0 @B0@ 0 0 vdd18 vdd18 code0 sky130_fd_sc_hd__buf_2
xb1 @B1@ 0 0 vdd18 vdd18 code1 sky130_fd_sc_hd__buf_2
xb2 @B2@ 0 0 vdd18 vdd18 code2 sky130_fd_sc_hd__buf_2
xb3 @B3@ 0 0 vdd18 vdd18 code3 sky130_fd_sc_hd__buf_2
xb4 @B4@ 0 0 vdd18 vdd18 code4 sky130_fd_sc_hd__buf_2
xb5 @B5@ 0 0 vdd18 vdd18 code5 sky130_fd_sc_hd__buf_2
"""

# The code is a voltage decoded into six bits, so one DC sweep covers all.
VS_SWEEP = HEAD + """
vcode code 0 dc 32
bbit0 bit0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
bbit1 bit1 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 2) - 2 * floor((floor(v(code) + 0.5)) / 4))
bbit2 bit2 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 4) - 2 * floor((floor(v(code) + 0.5)) / 8))
bbit3 bit3 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 8) - 2 * floor((floor(v(code) + 0.5)) / 16))
bbit4 bit4 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 16) - 2 * floor((floor(v(code) + 0.5)) / 32))
bbit5 bit5 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 32) - 2 * floor((floor(v(code) + 0.5)) / 64))
""" + CODE_BITS.replace("@B0@", "bit0").replace("@B1@", "bit1").replace("@B2@", "bit2")\
    .replace("@B3@", "bit3").replace("@B4@", "bit4").replace("@B5@", "bit5") + """
xbias low low low ib_dac ib_buf ib_comp ib_fol_early ib_fol_late ib_rx vdd18 0 bias
xvs_path code0 code1 code2 code3 code4 code5 ib_dac ib_buf vs vdd18 0 vs_path
xload_rx ib_rx ib_rx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set numdgt=10
* Adjacent codes differ by under 1 % of Vs, so the sweep is solved to 1e-5
option reltol=@DC_RELTOL@ itl1=1000 itl2=1000
dc vcode 0 63 1
wrdata vs_sweep.txt v(vs) v(xvs_path.xdac.tap) v(xvs_path.vsref)
rusage all
.endc
.end
"""

# Channel path with both followers and the comparator parked, as after
# calibration.  Only the source of Vs differs between the decks.
PATH = """
xclocks phi phib gating_clocks
xfire  fire spad_fire
xspad  spad fire spad_bench
vinject_src inject_src 0 @INJECT@
xinj   inject_src 0 0 vdd18 vdd18 inject sky130_fd_sc_hd__buf_2
vreset reset_src 0 @RESET@
xrst   reset_src 0 0 vdd18 vdd18 reset_lv sky130_fd_sc_hd__buf_2
xup_e  reset_lv rst_early rst_early_b vdd18 vdd33 0 level_up
xup_l  reset_lv rst_late  rst_late_b  vdd18 vdd33 0 level_up
xblock low 0 0 vdd18 vdd18 spad_block sky130_fd_sc_hd__buf_2
xread  low 0 0 vdd18 vdd18 read       sky130_fd_sc_hd__buf_2

xbias  read low low ib_dac ib_buf ib_comp ib_fol_early ib_fol_late ib_rx vdd18 0 bias
xphoton spad inject spad_block read phi phib vs rst_early rst_early_b rst_late rst_late_b
+       vcap_early vcap_late vdd18 vdd33 0 photon_path
xfollow_early vcap_early out_early read ib_fol_early vdd33 0 follower
xfollow_late  vcap_late  out_late  read ib_fol_late  vdd33 0 follower
cout_early out_early 0 500f
cout_late  out_late  0 500f

vtarget_src target_src 0 {vdd33 - 0.192}
rtarget     target_src vtarget 1k
xup_zero   low autozero autozero_b vdd18 vdd33 0 level_up
xup_strobe low strobe   strobe_b   vdd18 vdd33 0 level_up
xup_enable low enable   enable_b   vdd18 vdd33 0 level_up
xcomp vcap_early vcap_late vtarget autozero autozero_b strobe strobe_b enable enable_b
+     ib_comp decision vdd33 vdd18 0 comparator
xload_rx ib_rx ib_rx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.subckt spad_fire fire
vfire fire 0 pwl(@FIRE@)
.ends spad_fire
"""

# Vs from the trim DAC and its buffer, as in the channel
CHANNEL_PATH = HEAD + CODE_BITS + PATH + """
xvs_path code0 code1 code2 code3 code4 code5 ib_dac ib_buf vs vdd18 0 vs_path
@IC@
.options reltol=@RELTOL@ trtol=1 klu
.tran 0.5n @STOP@n 0 @TMAX@n

.control
set num_threads=1
set numdgt=10
save v(vdd18) v(vdd33) v(vcap_early) v(vcap_late) v(xphoton.sel_early) v(xphoton.xearly.cp) v(vs)
run
@MEASURES@
rusage all
.endc
.end
"""

# diode loads on the bias outputs that no block of a small deck takes
BIAS_LOADS = """xload_dac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cmp ib_comp ib_comp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_fol ib_fol_late ib_fol_late 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_rx ib_rx ib_rx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"""

# Bin in reset (M0 on) for its kTC noise, in hold for its leakage and
# capacitance, and the follower reading a bin.  M2 is held off, because the
# kit gives a fully-on 5 V nfet negative thermal noise.
BIN = """* Todrik model block run: bin noise, leakage and capacitance
.include @HEADER@
.include @NETLIST@

vdd18  vdd18 0 {vdd}
vdd33  vdd33 0 {vdd33}
vlow   low   0 0
vvs    vs    0 dc @VS@ ac 1
vrst   rst   0 @RST@
vrstb  rstb  0 @RSTB@
xbias  low low low ib_dac ib_buf ib_comp ib_fol_early ib_fol_late ib_rx vdd18 0 bias
xcount low low vs rst rstb vcap vdd33 0 counter
xfollow vcap out low ib_fol_early vdd33 0 follower
cwire  vcap 0 2f
cout   out  0 500f
@BIAS_LOADS@
@HOLD@
.control
set num_threads=1
set numdgt=10
@ANALYSES@
rusage all
.endc
.end
"""

RESET_NOISE = """noise v(vcap) vvs dec 20 1 1e11
setplot noise2
let reset_noise_v = onoise_total
print reset_noise_v
"""

HOLD = """op
let leakage_a = -i(vhold)
print leakage_a
ac lin 1 1e6 1e6
let bin_capacitance_f = -imag(i(vhold)) / (2 * pi * 1e6)
print bin_capacitance_f
"""

FOLLOWER_NOISE = """* Todrik model block run: follower noise
.include @HEADER@
.include @NETLIST@

vdd18  vdd18 0 {vdd}
vdd33  vdd33 0 {vdd33}
vlow   low   0 0
vhigh  high  0 {vdd}
vin    vcap  0 dc {vdd33 - 0.4} ac 1
xbias  high low low ib_dac ib_buf ib_comp ib_fol_early ib_fol_late ib_rx vdd18 0 bias
xfollow vcap out high ib_fol_early vdd33 0 follower
cout   out  0 500f
@BIAS_LOADS@

.control
set num_threads=1
set numdgt=10
noise v(out) vin dec 20 1 1e11
setplot noise2
let follower_noise_v = onoise_total
print follower_noise_v
rusage all
.endc
.end
"""


def fail(message):
    print("model: " + message, file=sys.stderr)
    sys.exit(1)


def fill(text, **values):
    for key, value in values.items():
        text = text.replace("@" + key + "@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        fail("unfilled placeholders " + ", ".join(sorted(set(left))))
    return text


def fire_pwl(times):
    points = ["0 0"]
    for time in times:
        points.append("%.4fn 0 %.4fn 1 %.4fn 1 %.4fn 0" % (time, time + 0.05, time + 0.55,
                                                          time + 0.6))
    return " ".join(points)


def reset_pwl(released):
    if released:
        return "pwl(0 {vdd} %gn {vdd} %gn 0)" % (RESET_END, RESET_END + 0.2)
    return "pwl(0 0 1n 0)"


class Runner:
    def __init__(self, refine):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        values = [os.environ.get(name, "") for name in names]
        for name, value in zip(names, values):
            if not value:
                fail(name + " is not set")
        self.folder, self.header, self.netlist = values
        self.root = os.getcwd()
        self.refine = refine
        self.reltol = 1e-4 if refine else 3e-4
        self.dc_reltol = 1e-5 / 3 if refine else 1e-5
        self.tmax = 0.25 if refine else 0.5

    def deck(self, template, title, **values):
        return fill(template, TITLE=title, HEADER=self.header, NETLIST=self.netlist,
                    ROOT=self.root, BIAS_LOADS=BIAS_LOADS, RELTOL=self.reltol,
                    DC_RELTOL=self.dc_reltol, TMAX=self.tmax, **values)

    def run(self, name, text):
        deck = os.path.join(self.folder, "model_%s.sp" % name)
        with open(deck, "w") as handle:
            handle.write(text)
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder,
                                capture_output=True, text=True)
        with open(deck[:-3] + ".log", "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            fail("ngspice failed on %s" % deck)
        return result.stdout

    def figures(self, name, text, wanted):
        found = dict(re.findall(r"^(\w+) = (\S+)\s*$", self.run(name, text), re.M))
        values = {}
        for key in wanted:
            try:
                values[key] = float(found[key])
            except (KeyError, ValueError):
                fail("%s: no number for %s" % (name, key))
            if not math.isfinite(values[key]):
                fail("%s: %s is not finite" % (name, key))
        return values


# ---------------------------------------------------------------- block runs
def vs_sweep(runner):
    runner.run("vs", runner.deck(VS_SWEEP, "Vs at every code"))
    path = os.path.join(runner.folder, "vs_sweep.txt")
    rows = []
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if fields:
                    rows.append([float(field) for field in fields])
    except (OSError, ValueError) as error:
        fail("%s: %s" % (path, error))
    if len(rows) != model.CODES or any(len(row) != 6 for row in rows):
        fail("%s: expected %d codes of three voltages" % (path, model.CODES))
    return {
        "vs": [row[1] for row in rows],
        "tap": [row[3] for row in rows],
        "vsref": [row[5] for row in rows],
    }


def code_bits(code):
    return {"B%d" % bit: ("high" if code >> bit & 1 else "0") for bit in range(6)}


def supply_half():
    return ["meas tran supply find v(vdd18) at=1n", "let half = supply / 2"]


# Bins are read against vdd33, because a measure keeps six digits and a
# step is 0.2 % of the bin's level.
def drop(name, node, before, after):
    return ["let %s_rel = v(%s) - v(vdd33)" % (name, node),
            "meas tran %s_before find %s_rel at=%gn" % (name, name, before),
            "meas tran %s_after find %s_rel at=%gn" % (name, name, after),
            "let %s = 1000 * (%s_before - %s_after)" % (name, name, name),
            "let %s_mv = %s" % (name, name), "print %s_mv" % name]


def counter_run(runner, name, code, bin_drop=None):
    """Early and late SPAD steps, an inject step, Vend and the Vs kick."""
    released = bin_drop is None
    ic = ""
    if not released:
        ic = ".ic v(vcap_early)={vdd33 - %g} v(vcap_late)={vdd33 - %g}" % (bin_drop, bin_drop)
    measures = supply_half() + [
        "meas tran t_sel when v(xphoton.sel_early)=$&half rise=1",
        "let near_top = 0.9 * supply",
        "meas tran end_level find v(xphoton.xearly.cp) when v(xphoton.sel_early)=$&near_top fall=1",
        "meas tran vs_base avg v(vs) from=%gn to=%gn" % (SPAD_EARLY - 10, SPAD_EARLY - 1),
        "let end_level_v = end_level", "print end_level_v",
        "let vs_base_v = vs_base", "print vs_base_v",
    ]
    measures += drop("early_step", "vcap_early", SPAD_EARLY - 3, SPAD_LATE - 3)
    measures += drop("late_step", "vcap_late", SPAD_LATE - 3, INJECT_RISE - 3)
    measures += drop("inject_step", "vcap_early", INJECT_RISE - 3, BLOCK_STOP - 1)
    measures += ["meas tran bin_level find v(vcap_early) at=%gn" % (SPAD_EARLY - 3),
                 "let bin_level_v = bin_level", "print bin_level_v"]
    for delay in KICK_DELAYS:
        measures += ["let at_%d = t_sel + %de-9" % (delay, delay),
                     "meas tran vs_%d find v(vs) at=$&at_%d" % (delay, delay),
                     "let kick_%d = 1000 * (vs_%d - vs_base)" % (delay, delay),
                     "let kick_%d_mv = kick_%d" % (delay, delay), "print kick_%d_mv" % delay]
    inject = "pulse(0 {vdd} %gn 100p 100p 9.9n 1u 1)" % INJECT_RISE
    text = runner.deck(CHANNEL_PATH, "channel path " + name, RESET=reset_pwl(released),
                       FIRE=fire_pwl([SPAD_EARLY, SPAD_LATE]), INJECT=inject, IC=ic,
                       STOP=BLOCK_STOP, MEASURES="\n".join(measures), **code_bits(code))
    wanted = ["early_step_mv", "late_step_mv", "inject_step_mv", "end_level_v", "vs_base_v",
              "bin_level_v"] + ["kick_%d_mv" % delay for delay in KICK_DELAYS]
    values = runner.figures("counter_" + name, text, wanted)
    values["kick"] = [(float(d), values["kick_%d_mv" % d] / 1000.0) for d in KICK_DELAYS]
    return values


def bin_runs(runner, vs):
    reset = runner.deck(BIN, "bin noise", VS="%.6f" % vs, RST="{vdd33}", RSTB="0", HOLD="",
                        ANALYSES=RESET_NOISE)
    values = runner.figures("reset_noise", reset, ["reset_noise_v"])
    hold = runner.deck(BIN, "bin hold", VS="%.6f" % vs, RST="0", RSTB="{vdd33}",
                       HOLD="vhold vcap 0 dc {vdd33 - 0.4} ac 1", ANALYSES=HOLD)
    values.update(runner.figures("hold", hold, ["leakage_a", "bin_capacitance_f"]))
    follower = runner.deck(FOLLOWER_NOISE, "follower noise")
    values.update(runner.figures("follower_noise", follower, ["follower_noise_v"]))
    return {"reset_noise": values["reset_noise_v"], "follower_noise": values["follower_noise_v"],
            "leakage": values["leakage_a"], "bin_capacitance": values["bin_capacitance_f"]}


# ---------------------------------------------------------------- transistor check
def check_schedule(seed=SEED, events=CHECK_EVENTS):
    rng = random.Random(seed)
    times = []
    time = 60.0
    while len(times) < events:
        time += CHECK_DEAD + rng.expovariate(1.0 / CHECK_WAIT)
        # move into the next early window if the draw left it
        cycle = math.floor((time - RISE_CROSSING) / PERIOD)
        phase = time - RISE_CROSSING - cycle * PERIOD
        if phase < CLEARANCE:
            time += CLEARANCE - phase
        elif phase > PERIOD / 2 - CLEARANCE:
            time = RISE_CROSSING + (cycle + 1) * PERIOD + CLEARANCE + rng.uniform(0, 6.0)
        times.append(round(time, 4))
    return times


def check_run(runner, code, times):
    stop = times[-1] + 30.0
    measures = [
        "let early_rel = v(vcap_early) - v(vdd33)",
        "let late_rel = v(vcap_late) - v(vdd33)",
        "meas tran before find early_rel at=%gn" % (times[0] - 3),
        "meas tran after  find early_rel at=%gn" % (stop - 1),
        "meas tran late_before find late_rel at=%gn" % (times[0] - 3),
        "meas tran late_after  find late_rel at=%gn" % (stop - 1),
        "meas tran supply find v(vdd18) at=1n",
        "let half = supply / 2",
        "meas tran last_sel when v(xphoton.sel_early)=$&half rise=%d" % len(times),
        "let drop = 1000 * (before - after)",
        "let late_drop = 1000 * (late_before - late_after)",
        "let drop_mv = drop", "print drop_mv",
        "let late_drop_mv = late_drop", "print late_drop_mv",
        "let last_select_s = last_sel", "print last_select_s",
    ]
    text = runner.deck(CHANNEL_PATH, "channel path at the model's code", RESET=reset_pwl(True),
                       FIRE=fire_pwl(times), INJECT="0", IC="", STOP="%.1f" % stop,
                       MEASURES="\n".join(measures), **code_bits(code))
    values = runner.figures("check", text, ["drop_mv", "late_drop_mv", "last_select_s"])
    # the last firing made a select, and the late bin saw none of them
    if abs(values["late_drop_mv"]) > 1.0:
        fail("check: the late bin moved by %.3f mV" % values["late_drop_mv"])
    return values["drop_mv"] / len(times) / 1000.0


# ---------------------------------------------------------------- main
def main(argv):
    parser = argparse.ArgumentParser(description="model block runs and transistor check")
    parser.add_argument("--refine", action="store_true")
    parser.add_argument("--code", type=int, choices=range(model.CODES), metavar="0..63")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--events", type=int, default=CHECK_EVENTS)
    options = parser.parse_args(argv[1:])
    if options.events < 1:
        fail("--events must be 1 or more")
    runner = Runner(options.refine)

    sweep = vs_sweep(runner)
    counter = {"nominal": counter_run(runner, "nominal", model.MID_CODE),
               "second": counter_run(runner, "second", SECOND_CODE)}
    for below in BIN_LOWER:
        counter["bin_%g" % below] = counter_run(runner, "bin_%g" % below, model.MID_CODE, below)
    noise = bin_runs(runner, sweep["vs"][model.MID_CODE])

    try:
        parameters = model.Parameters.from_runs(sweep, counter, SECOND_CODE, BIN_LOWER, noise)
    except model.ModelError as error:
        fail(str(error))
    parameters.save(os.path.join(runner.folder, "model_parameters.json"))
    channel = model.Channel(parameters)
    calibrated = channel.calibrate()
    code = calibrated if options.code is None else options.code
    times = check_schedule(options.seed, options.events)
    predicted = channel.mean_step(code, [t * 1e-9 for t in times])
    measured = check_run(runner, code, times)

    print("# model parameters from block runs at this corner")
    for line in parameters.describe():
        print("# " + line)
    print("code_model = %d" % calibrated)
    if code != calibrated:
        print("# transistor run at code %d, from --code" % code)
    print("step_model_mv = %.4f" % (predicted * 1e3))
    print("step_transistor_mv = %.4f" % (measured * 1e3))
    print("step_error_pct = %.4f" % model.error_pct(predicted, measured))
    figures = channel.figures(code)
    print("# .noise estimates: ngspice has no periodic noise analysis")
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    print("# late-to-early ratio error against early counts, late counts half of them,")
    print("# both bins held %g us (rms from the .noise estimates)" % (model.HOLD_TIME * 1e6))
    for count, error, noise_pct in channel.ratio_errors(code):
        print("# %4d counts: %+.3f %% systematic, %.3f %% rms" % (count, error, noise_pct))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
