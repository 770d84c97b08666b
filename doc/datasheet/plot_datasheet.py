#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py                    curves of the datasheet from a run
# ----------------------------------------------------------------------------
"""Draws the datasheet's curves from the folders of one sign-off run.

Usage, from the project root (make datasheet):
  python3 doc/datasheet/plot_datasheet.py SPEC_FOLDER "RUN NAME"

SPEC_FOLDER is build/signoff/todrik/spec after `signoff run
signoff/todrik.toml`.  The model's curves are computed from the parameters
that its bench saved at each corner (model_parameters.json), the points from
the logs of the trim, rate, model and boundary testbenches.  RUN NAME is
printed under every plot.
"""

import csv
import glob
import os
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

sys.path.insert(0, os.getcwd())

from todrik import model  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
TRIM_LINE = re.compile(r"^# code\s+(\d+): Vs\s+[-0-9.]+ mV, step ([0-9.]+) mV", re.M)
BOUNDARY_LINE = re.compile(r"^step at ([-0-9.]+) ps: early ([-0-9.]+) mV, late ([-0-9.]+) mV",
                           re.M)


class PlotError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise PlotError(f"{path}: {error}") from error


def figures(path):
    found = {name: float(value) for name, value in FIGURE.findall(read(path))}
    if not found:
        raise PlotError(f"{path}: no figures")
    return found


def channel(spec, corner):
    path = os.path.join(spec, "model", corner, "model_parameters.json")
    try:
        return model.Channel(model.Parameters.load(path))
    except model.ModelError as error:
        raise PlotError(str(error)) from error


def footer(figure, run):
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=7, color="0.4")


def save(figure, name):
    path = os.path.join(HERE, name)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print("wrote " + os.path.relpath(path))


# ---------------------------------------------------------------- curves
def step_against_code(spec, run):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    codes = np.arange(model.CODES)
    for corner in CORNERS:
        colour = COLOURS[corner]
        modelled = channel(spec, corner)
        axes.plot(codes, [modelled.step(int(code)) * 1e3 for code in codes], color=colour,
                  label=f"{corner}, model")
        trim = {int(code): float(step) for code, step in
                TRIM_LINE.findall(read(os.path.join(spec, "trim", corner, "post.log")))}
        if len(trim) != model.CODES:
            raise PlotError(f"trim {corner}: {len(trim)} codes in post.log")
        axes.plot(list(trim), list(trim.values()), ".", color=colour, markersize=3,
                  label=f"{corner}, trim testbench")
        check = figures(os.path.join(spec, "model", corner, "command.log"))
        axes.plot(check["code_model"], check["step_transistor_mv"], "o", mfc="none",
                  color=colour, markersize=8)
    axes.axhspan(5.76, 6.24, color="0.9", zorder=0, label="calibrated step, ±4 %")
    axes.set_xlabel("trim code")
    axes.set_ylabel("step (mV)")
    axes.set_title("Step against trim code (circles: transistor run at the model's code)",
                   fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    footer(figure, run)
    figure.tight_layout()
    save(figure, "step_vs_code.png")


def bin_against_count(spec, run):
    figure, (levels_axes, inl_axes) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True,
                                                   gridspec_kw={"height_ratios": [2, 1]})
    counts = np.arange(model.FULL_WELL + 1)
    for corner in CORNERS:
        modelled = channel(spec, corner)
        code = modelled.calibrate()
        levels = np.array(modelled.staircase(code))
        lsb = levels[-1] / model.FULL_WELL
        levels_axes.plot(counts, 3.3 - levels, color=COLOURS[corner],
                         label=f"{corner}, code {code}")
        inl_axes.plot(counts, (levels - lsb * counts) / lsb, color=COLOURS[corner])
    levels_axes.set_ylabel("bin below vdd33 = 3.3 V (V)")
    levels_axes.set_title("Bin against photon count, model at the calibrated code", fontsize=9)
    levels_axes.legend(fontsize=7)
    levels_axes.grid(alpha=0.3)
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("counts")
    inl_axes.grid(alpha=0.3)
    footer(figure, run)
    figure.tight_layout()
    save(figure, "bin_vs_count.png")


def ratio_against_count(spec, run):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    counts = [2, 4, 6, 8, 12, 16, 24, 32, 48, 64, 96, 128]
    for corner in CORNERS:
        modelled = channel(spec, corner)
        rows = modelled.ratio_errors(modelled.calibrate(), counts)
        errors = np.array([error for _, error, _ in rows])
        spread = np.array([rms for _, _, rms in rows])
        axes.plot(counts, errors, color=COLOURS[corner], label=f"{corner}, systematic")
        axes.fill_between(counts, errors - spread, errors + spread, color=COLOURS[corner],
                          alpha=0.12)
    axes.set_xscale("log", base=2)
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.set_xlabel("early counts (late counts half of them)")
    axes.set_ylabel("late-to-early ratio error (%)")
    axes.set_title("Ratio error against photon count, model (bands: rms from .noise estimates)",
                   fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    footer(figure, run)
    figure.tight_layout()
    save(figure, "ratio_vs_count.png")


def boundary(spec, run):
    points, offsets = [], []
    for log in sorted(glob.glob(os.path.join(spec, "boundary", "typical_sample_*", "command.log"))):
        text = read(log)
        points += [tuple(map(float, row)) for row in BOUNDARY_LINE.findall(text)]
        offsets += [value for name, value in FIGURE.findall(text) if name == "offset_ps"]
    if not points or not offsets:
        raise PlotError("boundary: no bisection runs found")
    points = np.array(points)
    offsets = np.array([float(value) for value in offsets])
    figure, (steps_axes, spread_axes) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    steps_axes.plot(points[:, 0], points[:, 1], ".", color="tab:blue", label="early bin")
    steps_axes.plot(points[:, 0], points[:, 2], ".", color="tab:orange", label="late bin")
    steps_axes.set_ylabel("bin step (mV)")
    steps_axes.set_title("Bin of an avalanche against its time from the PHI falling crossing",
                         fontsize=9)
    steps_axes.legend(fontsize=7)
    steps_axes.grid(alpha=0.3)
    spread_axes.hist(offsets, bins=12, color="0.5")
    spread_axes.set_xlabel("avalanche time from the crossing (ps)")
    spread_axes.set_ylabel("samples")
    spread_axes.set_title(f"Boundary over {len(offsets)} mismatch samples: mean "
                          f"{offsets.mean():.0f} ps, sigma {offsets.std(ddof=1):.1f} ps",
                          fontsize=9)
    spread_axes.grid(alpha=0.3)
    footer(figure, run)
    figure.tight_layout()
    save(figure, "bin_boundary.png")


def step_against_rate(spec, run):
    figure, (rate_axes, interval_axes) = plt.subplots(2, 1, figsize=(6.4, 5.0))
    rates = np.array([1, 2, 5, 10, 15, 20, 25, 30, 35, 40])
    intervals = np.arange(20, 61, 1)
    for corner in CORNERS:
        colour = COLOURS[corner]
        modelled = channel(spec, corner)
        code = modelled.calibrate()
        isolated = modelled.step(code)
        errors = [model.error_pct(modelled.mean_step(code, model.poisson_train(rate * 1e6)),
                                  isolated) for rate in rates]
        rate_axes.plot(rates, errors, color=colour, label=f"{corner}, model, Poisson")
        bench = figures(os.path.join(spec, "rate", corner, "post.log"))
        rate_axes.plot([25.0], [bench["poisson_error_pct"]], "o", mfc="none", color=colour)
        rate_axes.plot([50.0], [bench["burst_error_pct"]], "s", mfc="none", color=colour)
        pairs = [modelled.steps(code, [0.0, interval * 1e-9]) for interval in intervals]
        interval_axes.plot(intervals, [error_pair(pair) for pair in pairs], color=colour,
                           label=corner)
    rate_axes.set_xlabel("event rate (MHz)")
    rate_axes.set_ylabel("step against isolated (%)")
    rate_axes.set_title("Step against event rate (circles: rate testbench, Poisson; "
                        "squares: 50 MHz inject burst)", fontsize=8)
    rate_axes.legend(fontsize=7)
    rate_axes.grid(alpha=0.3)
    interval_axes.set_xlabel("interval from the previous event (ns)")
    interval_axes.set_ylabel("second step (%)")
    interval_axes.set_title("Second of two events against their interval, model", fontsize=9)
    interval_axes.grid(alpha=0.3)
    footer(figure, run)
    figure.tight_layout()
    save(figure, "step_vs_rate.png")


def parameter_table(spec, run):
    """The model's parameters and figures at each corner, as an rst table."""
    rows = [("Vtap at code 32 (V)", lambda c, f: c.p.tap[model.MID_CODE], "%.4f"),
            ("Vshift at code 32, replica (V)",
             lambda c, f: c.p.tap[model.MID_CODE] - c.p.vsref[model.MID_CODE], "%.4f"),
            ("Vos at code 32, buffer (mV)",
             lambda c, f: 1e3 * (c.p.vs[model.MID_CODE] - c.p.vsref[model.MID_CODE]), "%+.2f"),
            ("Vs at code 32 (V)", lambda c, f: c.p.vs[model.MID_CODE], "%.4f"),
            ("Cp/Cint", lambda c, f: c.p.gain, "%.5f"),
            ("Vend (V)", lambda c, f: c.p.end_level, "%.4f"),
            ("dVg, gate coupling (mV)", lambda c, f: 1e3 * c.p.coupling, "%+.3f"),
            ("c1, compression (1/V)", lambda c, f: c.p.compression[0], "%+.4f"),
            ("c2, compression (1/V²)", lambda c, f: c.p.compression[1], "%+.4f"),
            ("r, inject step over SPAD step", lambda c, f: c.p.inject_ratio, "%.5f"),
            ("late step over early step", lambda c, f: c.p.late_ratio, "%.5f"),
            ("h(20 ns), Vs after one transfer (mV)", lambda c, f: 1e3 * c.kick(20e-9), "%+.3f"),
            ("bin capacitance (fF)", lambda c, f: 1e15 * c.p.bin_capacitance, "%.1f"),
            ("bin leakage in hold (pA)", lambda c, f: 1e12 * c.p.leakage, "%.2f"),
            ("reset kTC noise, .noise estimate (mV rms)",
             lambda c, f: 1e3 * c.p.reset_noise, "%.3f"),
            ("follower noise, .noise estimate (mV rms)",
             lambda c, f: 1e3 * c.p.follower_noise, "%.3f"),
            ("calibrated code, model", lambda c, f: f["code_model"], "%d"),
            ("step at that code, model (mV)", lambda c, f: f["step_model_mv"], "%.3f"),
            ("step at that code, transistors (mV)", lambda c, f: f["step_transistor_mv"], "%.3f"),
            ("model against transistors (%)", lambda c, f: f["step_error_pct"], "%+.3f"),
            ("INL over 128 counts (LSB)", lambda c, f: f["inl_lsb"], "%.3f"),
            ("droop over 20 µs (LSB)", lambda c, f: f["droop_lsb"], "%.4f")]
    columns = []
    for corner in CORNERS:
        found = figures(os.path.join(spec, "model", corner, "command.log"))
        columns.append((channel(spec, corner), found))
    lines = [".. generated by doc/datasheet/plot_datasheet.py from " + run, "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter"] + ["     - " + corner for corner in CORNERS]
    for label, value, form in rows:
        lines.append("   * - " + label)
        lines += ["     - " + form % value(*column) for column in columns]
    write_rst("model_parameters.rst", lines)


RATIO_LINE = re.compile(r"^#\s+(\d+) counts: ([-+0-9.]+) % systematic, ([0-9.]+) % rms", re.M)


def ratio_table(spec, run):
    """The model's late-to-early ratio errors at each corner, as an rst table."""
    columns = {}
    for corner in CORNERS:
        rows = RATIO_LINE.findall(read(os.path.join(spec, "model", corner, "command.log")))
        if not rows:
            raise PlotError(f"model {corner}: no ratio errors in command.log")
        columns[corner] = {int(count): (error, rms) for count, error, rms in rows}
    counts = sorted(columns["typical"])
    lines = [".. generated by doc/datasheet/plot_datasheet.py from " + run, "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Early counts"]
    lines += [f"     - {corner}: systematic, rms (%)" for corner in CORNERS]
    for count in counts:
        lines.append(f"   * - {count}")
        lines += [f"     - {columns[corner][count][0]}, {columns[corner][count][1]}"
                  for corner in CORNERS]
    write_rst("ratio_errors.rst", lines)


def write_rst(name, lines):
    path = os.path.join(HERE, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("wrote " + os.path.relpath(path))


def rows_of(config):
    """Spec rows of a configuration and the files it includes, in order."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    include = data.get("include")
    for path in ([include] if isinstance(include, str) else include or []):
        rows += rows_of(path)
    return rows + data.get("spec", [])


# testbenches that hold no drawn cell
SCHEMATIC_ONLY = ("frontend", "receiver", "bias", "level_up")


def source(bench, netlists):
    if bench == "model":
        return "model"
    if bench in ("logic", "flow"):
        return "RTL"
    if bench in SCHEMATIC_ONLY:
        return "schematic"
    return "extracted core" if "schematic" in netlists else "extracted"


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"≥ {low:g}" if low is not None else f"≤ {high:g}" if high is not None else "reported"


def results_table(spec, run, config="signoff/todrik.toml"):
    values = {}
    try:
        with open(os.path.join(spec, "values.csv"), newline="") as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record["row"], []).append(record)
    except (OSError, KeyError) as error:
        raise PlotError(f"values.csv: {error}") from error
    statuses = {}
    for line in read(os.path.join(spec, "table.md")).splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 8:
            statuses.setdefault(cells[0], cells[7].replace(" on the schematic", ""))
    lines = [".. generated by doc/datasheet/plot_datasheet.py from " + run, "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 34 12 9 9 9 13 14", "",
             "   * - Row (figure)", "     - Limit", "     - typical", "     - slow_cold",
             "     - fast_hot", "     - Source", "     - Status"]
    for row in rows_of(config):
        records = values.get(row["name"], [])
        by_corner = {record["where"]: record for record in records}
        cells = []
        for corner in CORNERS:
            record = by_corner.get(corner)
            cells.append(f"{float(record['value']):.4g}" if record else "")
        sampled = [record for record in records if "samples" in record["where"]]
        if sampled:
            cells[0] = ", ".join(f"{float(record['value']):.4g}" for record in sampled) + \
                " (" + sampled[0]["where"].split(", ", 1)[1] + ")"
        each = [float(record["value"]) for record in records
                if record["where"].startswith("typical sample")]
        if each:
            cells[0] = f"{min(each):.4g} to {max(each):.4g} ({len(each)} samples)"
        netlists = {record["netlist"] for record in records}
        unit = row.get("unit", "")
        lines.append(f"   * - {row.get('about', row['name'])} (``{row['figure']}``)")
        lines.append(f"     - {limit(row)} {unit}")
        lines += [f"     - {cell}" for cell in cells]
        lines.append(f"     - {source(row['figure'].split('.')[0], netlists)}")
        lines.append(f"     - {statuses.get(row.get('about', ''), 'not in the run')}")
    write_rst("results.rst", lines)


def error_pair(pair):
    return model.error_pct(pair[1], pair[0])


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    spec, run = argv[1], argv[2]
    try:
        step_against_code(spec, run)
        bin_against_count(spec, run)
        ratio_against_count(spec, run)
        boundary(spec, run)
        step_against_rate(spec, run)
        parameter_table(spec, run)
        ratio_table(spec, run)
        results_table(spec, run)
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
