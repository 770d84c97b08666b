# ----------------------------------------------------------------------------
# convergence.py               each bench against a refined copy of itself
# ----------------------------------------------------------------------------
"""Runs benches at typical as committed and refined, and tabulates them.

The refined copy halves the maximum time step of every transient and
divides the deck's reltol (its .options line) by three.  A figure is converged when
the two runs differ by less than a tenth of its row's tolerance.

The channel's calibrated code is quantized, so the channel is judged on its
continuous figures: the step before trim, and the step of both runs forced
to one code (--force-code).  Their codes may differ where the trial that
first decided differently lay closer to the target than the refinement
moved it; the table gives that margin.

Usage: python3 -m todrik.convergence [--jobs N] [--folder DIR] [--out FILE] [--tabulate]
       [--force-code N] BENCH [BENCH ...]
"""

import argparse
import concurrent.futures
import glob
import math
import os
import re
import subprocess
import sys
import tomllib

CONFIG = "signoff/todrik.toml"
FOLDER = "build/convergence"
RELTOL_FACTOR = 3.0
REFINE_OPTION = "--refine"

# The tolerance that the specification's wording fixes for these figures.
# Others take a tenth of their row's half window, or of a one-sided limit.
TOLERANCES = {
    "channel.step_mv": ("relative", 0.003),
    "channel.step_pretrim_mv": ("relative", 0.003),
    "frame.frame2_step_mv": ("relative", 0.003),
    "counter.step_mv": ("relative", 0.003),
    "rate.burst_step_mv": ("relative", 0.003),
    "rate.isolated_step_mv": ("relative", 0.003),
    "rate.poisson_step_mv": ("relative", 0.003),
    "boundary.offset_ps": ("absolute", 1.0),
}

# The search holds the early bin's fall in each trial against vdd33 - vtarget
TARGET_MV = 192.0
CODE_BITS = 6
FORCED = "channel_forced"
CODE_PIN = re.compile(r"^(xout_code(\d)\s+)b_code\d\b", re.MULTILINE)

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
TRAN = re.compile(r"^\s*\.?tran\s", re.IGNORECASE)
TOKEN = re.compile(r"\{[^}]*\}|\S+")
FIGURE = re.compile(r"^(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class ConvergenceError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)s?", text.strip(), re.IGNORECASE)
    if not match:
        raise ConvergenceError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1.0)


def refine(text, where):
    """The same deck with reltol tightened and every maximum step halved."""
    lines, trans, options = [], 0, 0
    for line in text.splitlines():
        if TRAN.match(line):
            indent = line[:len(line) - len(line.lstrip())]
            words = TOKEN.findall(line)
            if len(words) < 5:
                raise ConvergenceError(f"{where}: '{line.strip()}' has no maximum step")
            words[4] = f"{number(words[4]) / 2:.6g}"
            line = indent + " ".join(words)
            trans += 1
        elif re.match(r"^\s*\.options?\s", line, re.IGNORECASE) and "reltol" in line:
            line = re.sub(r"reltol\s*=\s*(\S+)",
                          lambda match: f"reltol={number(match.group(1)) / RELTOL_FACTOR:.3g}",
                          line)
            options += 1
        lines.append(line)
    if not trans:
        raise ConvergenceError(f"{where}: no transient analysis found")
    if not options:
        raise ConvergenceError(f"{where}: no reltol option to tighten")
    return "\n".join(lines) + "\n"


def forced_channel(text, code):
    """The channel top with its code pins tied to a fixed code, so the search
    still runs but the DAC holds that code."""
    if not 0 <= code < 2 ** CODE_BITS:
        raise ConvergenceError(f"code {code} is not a {CODE_BITS}-bit code")
    tied = CODE_PIN.sub(lambda match: match.group(1)
                        + ("vdd18" if code >> int(match.group(2)) & 1 else "vss"), text)
    if len(CODE_PIN.findall(text)) != CODE_BITS:
        raise ConvergenceError(f"the channel top has not {CODE_BITS} code buffers")
    return tied


def write_forced(benches, code):
    """Benches channel_forced and channel_forced_refined at one code."""
    with open("spice/channel.spice") as handle:
        top = os.path.abspath(os.path.join(FOLDER, "channel_forced.spice"))
        with open(top, "w") as out:
            out.write(forced_channel(handle.read(), code))
    bench = dict(benches["channel"])
    with open(bench["deck"]) as handle:
        text = handle.read()
    include = ".include $ROOT/spice/channel.spice"
    if include not in text:
        raise ConvergenceError(f"{bench['deck']} does not include the channel top")
    text = text.replace(include, f".include {top}")
    entries = []
    for name, deck_text in ((FORCED, text), (FORCED + "_refined", refine(text, bench["deck"]))):
        deck = os.path.join(FOLDER, name + ".sp")
        with open(deck, "w") as handle:
            handle.write(deck_text)
        entry = dict(bench, name=name, deck=deck, minutes=4 * bench.get("minutes", 30))
        entries.append(bench_entry(entry))
    return entries


def write_refined(config, names, force_code=None):
    os.makedirs(FOLDER, exist_ok=True)
    benches = {bench["name"]: bench for bench in config["bench"]}
    entries = [f'include = "{CONFIG}"\n']
    if force_code is not None:
        entries += write_forced(benches, force_code)
    for name in names:
        if name not in benches:
            raise ConvergenceError(f"no bench named {name} in {CONFIG}")
        bench = dict(benches[name])
        source = bench.get("deck") or bench["command"].split()[-1]
        bench["name"] = f"{name}_refined"
        with open(source) as handle:
            text = handle.read()
        # a command bench that writes its decks from templates refines them itself
        if "deck" not in bench and REFINE_OPTION in text:
            bench["command"] += " " + REFINE_OPTION
            bench["minutes"] = 4 * bench.get("minutes", 30)
            entries.append(bench_entry(bench))
            continue
        refined = os.path.join(FOLDER, os.path.basename(source))
        with open(refined, "w") as handle:
            handle.write(refine(text, source))
        # a finer run takes several times longer than its bench allows
        bench["minutes"] = 4 * bench.get("minutes", 30)
        if "deck" in bench:
            bench["deck"] = refined
        else:
            bench["command"] = bench["command"].replace(source, refined)
        entries.append(bench_entry(bench))
    path = os.path.join(FOLDER, "refined.toml")
    with open(path, "w") as handle:
        handle.write("# generated by todrik/convergence.py\n" + "\n".join(entries))
    return path


def bench_entry(bench):
    return "[[bench]]\n" + "".join(f"{key} = {toml_value(value)}\n" for key, value in bench.items())


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return str(value).lower() if isinstance(value, bool) else str(value)


def simulate(config_path, bench, samples, fresh=True):
    """Figures printed by each run of a bench at typical, by run folder.

    A bench whose rows are all mismatch rows runs only as samples, so it is
    asked for two, the fewest that 'signoff sim' takes; others run once.
    """
    out = os.path.join(FOLDER, "runs", bench)
    if fresh:
        subprocess.run(["signoff", "sim", config_path, bench, "--corner", "typical",
                        "--samples", str(samples), "-j", "1", "--out", out],
                       capture_output=True, text=True)
    runs = {}
    for folder in sorted(glob.glob(os.path.join(out, "spec", bench, "typical*"))):
        figures = {}
        for log in ("run.log", "post.log", "command.log"):
            path = os.path.join(folder, log)
            if os.path.isfile(path):
                with open(path) as handle:
                    for line in handle:
                        match = FIGURE.match(line)
                        if match:
                            figures[match.group(1)] = float(match.group(2))
        if figures:
            runs[os.path.basename(folder)] = figures
    if not runs:
        raise ConvergenceError(f"{bench} printed no figures under {out}")
    return runs


def same_run(base, refined, bench):
    """The nominal run where both have one, else their first sample."""
    for name in ("typical", "typical_sample_1"):
        if name in base and name in refined:
            return name, base[name], refined[name]
    raise ConvergenceError(f"{bench}: no run common to both ({sorted(base)}, {sorted(refined)})")


def tolerance(config, figure):
    if figure in TOLERANCES:
        return TOLERANCES[figure]
    for row in config.get("spec", []):
        if row.get("figure") != figure or row.get("stretch"):
            continue
        low, high = row.get("min"), row.get("max")
        if low is not None and high is not None:
            return ("absolute", (high - low) / 20.0)
        bound = high if high is not None else low
        return ("absolute", abs(bound) / 10.0)
    return None


def compare(config, bench, base, refined):
    rows = []
    for key in sorted(base):
        if key not in refined:
            raise ConvergenceError(f"{bench}.{key} is missing from the refined run")
        figure = f"{bench}.{key}"
        difference = refined[key] - base[key]
        limit = tolerance(config, figure)
        if limit is None:
            verdict, allowed = "reported", float("nan")
        else:
            kind, size = limit
            allowed = size * abs(base[key]) if kind == "relative" else size
            verdict = "converged" if abs(difference) <= allowed else "NOT CONVERGED"
        rows.append((figure, base[key], refined[key], difference, allowed, verdict))
    return rows


def deciding_trial(code, other):
    """The trial (1 for the MSB) at which two searches first decided apart."""
    if code == other:
        return None
    return CODE_BITS + 1 - (int(code) ^ int(other)).bit_length()


def search_rows(bench, base, refined):
    """Rows for a calibrated code and the margin of the trial that set it.

    Equal codes are converged.  Codes one apart are converged where the
    first trial that decided apart lay within the refinement's shift of the
    target, since any shift of that size flips that decision.
    """
    code, other = base["code"], refined["code"]
    trial = deciding_trial(code, other)
    if trial is None:
        return [(f"{bench}.code", code, other, 0.0, 0.0, "converged")]
    key = f"trial_fall_mv_{trial}"
    if key not in base or key not in refined:
        raise ConvergenceError(f"{bench}.{key} is missing, so the codes' margin is unknown")
    margin = base[key] - TARGET_MV
    shift = refined[key] - base[key]
    explained = abs(other - code) == 1 and abs(margin) <= abs(shift)
    verdict = (f"converged (trial {trial} margin {margin:+.3f} mV, shift {shift:+.3f} mV)"
               if explained else f"NOT CONVERGED (trial {trial} margin {margin:+.3f} mV, "
               f"shift {shift:+.3f} mV)")
    return [(f"{bench}.code", code, other, other - code, 1.0 if explained else 0.0, verdict),
            (f"{bench}.{key} margin", margin, refined[key] - TARGET_MV, shift, float("nan"),
             "reported")]


def run_pair(config, refined_path, bench, fresh=True):
    rows = [row for row in config.get("spec", []) if row.get("figure", "").startswith(bench + ".")]
    samples = 2 if rows and all(row.get("samples") for row in rows) else 0
    # both at once, so that both read the same built layouts
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        base = pool.submit(simulate, config_path_of(bench), bench, samples, fresh)
        finer = pool.submit(simulate, refined_path, f"{bench}_refined", samples, fresh)
        base, finer = base.result(), finer.result()
    run, base, finer = same_run(base, finer, bench)
    if bench in ("channel", FORCED) and "code" in base:
        return channel_rows(config, bench, base, finer)
    return [(f"{figure} ({run})" if run != "typical" else figure, *rest)
            for figure, *rest in compare(config, bench, base, finer)]


def channel_rows(config, bench, base, refined):
    """The channel's figures, with its quantized ones judged as such.

    With the codes apart, the calibrated step and what follows from the code
    are reported only; a forced-code pair judges the step.
    """
    name = "channel"
    base = {key: value for key, value in base.items() if not key.startswith("points_")}
    refined = {key: value for key, value in refined.items() if not key.startswith("points_")}
    rows = compare(config, name, base, refined)
    if bench == FORCED:
        return [(f"{figure} (code {int(base['code'])} forced)", *rest)
                for figure, *rest in rows if not figure.endswith(".code")]
    coded = search_rows(name, base, refined)
    if base["code"] != refined["code"]:
        quantized = {f"{name}.{key}" for key in ("step_mv", "dnl_lsb", "frame2_step_mv")}
        rows = [(figure, *rest[:4], "reported (codes apart)") if figure in quantized
                else (figure, *rest) for figure, *rest in rows]
    return [row for row in rows if row[0] != f"{name}.code"] + coded


def config_path_of(bench):
    return os.path.join(FOLDER, "refined.toml") if bench == FORCED else CONFIG


def table(rows):
    lines = ["| Figure | As committed | Refined | Difference | Allowed | Verdict |",
             "|---|---|---|---|---|---|"]
    for figure, base, refined, difference, allowed, verdict in rows:
        shown = "" if math.isnan(allowed) else f"{allowed:.4g}"
        if math.isnan(base):
            lines.append(f"| {figure} | | | | | {verdict} |")
            continue
        lines.append(f"| {figure} | {base:.6g} | {refined:.6g} | {difference:+.3g} "
                     f"| {shown} | {verdict} |")
    return "\n".join(lines) + "\n"


def main(argv):
    global FOLDER
    parser = argparse.ArgumentParser(prog="convergence")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default=FOLDER,
                        help="where the refined decks and both runs go")
    parser.add_argument("--out", help="the table, by default FOLDER/table.md")
    parser.add_argument("--force-code", type=int,
                        help="also run the channel at this code, as committed and refined")
    parser.add_argument("--tabulate", action="store_true",
                        help="tabulate the runs already in the run folders, run nothing")
    parser.add_argument("benches", nargs="+")
    arguments = parser.parse_args(argv[1:])
    FOLDER = arguments.folder
    arguments.out = arguments.out or os.path.join(FOLDER, "table.md")

    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    with open(config["include"], "rb") as handle:
        config["spec"] = config.get("spec", []) + tomllib.load(handle).get("spec", [])
    try:
        refined_path = write_refined(config, arguments.benches, arguments.force_code)
    except ConvergenceError as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1

    def attempt(bench):
        try:
            return run_pair(config, refined_path, bench, not arguments.tabulate)
        except ConvergenceError as error:
            print(f"convergence: {error}", file=sys.stderr)
            return [(f"{bench} (no figures)", math.nan, math.nan, math.nan, math.nan, "FAILED")]

    benches = list(arguments.benches)
    if arguments.force_code is not None:
        benches.append(FORCED)
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        rows = [row for result in pool.map(attempt, benches) for row in result]
    text = table(rows)
    with open(arguments.out, "w") as handle:
        handle.write(text)
    print(text)
    return 1 if any(row[5].startswith(("NOT CONVERGED", "FAILED")) for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
