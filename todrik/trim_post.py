# ----------------------------------------------------------------------------
# trim_post.py                        trim span and resolution of the channel
# ----------------------------------------------------------------------------
"""Places every trim code on the steps simulated at codes 0, 32 and 63.

The step is linear in Vs to first order, so the step at code k is taken on
the straight line through the two simulated codes that bracket it, at the
Vs of code k from the DC sweep.  The departure of the middle code from the
line through the end codes is printed as curvature_pct.

With --full it reads benches/trim_full.sp instead, which simulates eight
injects at every code, and takes each code's step from the bin itself.

Usage: python3 -m todrik.trim_post [--full] [RUN_FOLDER]
"""

import os
import re
import sys

import numpy as np

CODES = 64
ANCHORS = (0, 32, 63)
NOMINAL_STEP_MV = 6.0
STEP_LINE = re.compile(r"^step_code(\d+)_mv = ([-+0-9.eE]+)\s*$")


class MeasurementError(Exception):
    pass


def read_vs(path):
    """wrdata of the DC sweep: code, Vs."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from error
    if data.shape != (CODES, 2):
        raise MeasurementError(f"{path}: expected {CODES} codes of Vs")
    if not np.allclose(data[:, 0], np.arange(CODES)) or not np.all(np.isfinite(data[:, 1])):
        raise MeasurementError(f"{path}: garbled sweep")
    return data[:, 1]


def read_steps(path):
    steps = {}
    with open(path) as handle:
        for line in handle:
            match = STEP_LINE.match(line.strip())
            if match:
                steps[int(match.group(1))] = float(match.group(2))
    if sorted(steps) != list(ANCHORS):
        raise MeasurementError(f"{path}: steps at codes {sorted(steps)}, "
                               f"expected {list(ANCHORS)}")
    return steps


def steps_by_code(vs, anchor_steps):
    steps = np.empty(CODES)
    for low, high in zip(ANCHORS[:-1], ANCHORS[1:]):
        if vs[high] == vs[low]:
            raise MeasurementError(f"Vs does not move from code {low} to {high}")
        slope = (anchor_steps[high] - anchor_steps[low]) / (vs[high] - vs[low])
        codes = np.arange(low, high + 1)
        steps[codes] = anchor_steps[low] + slope * (vs[codes] - vs[low])
    return steps


def figures(vs, anchor_steps):
    steps = steps_by_code(vs, anchor_steps)
    if np.any(steps <= 0):
        raise MeasurementError("a code gives no step")
    middle = steps[32]
    line = anchor_steps[0] + (anchor_steps[63] - anchor_steps[0]) * (
        (vs[32] - vs[0]) / (vs[63] - vs[0]))
    return steps, {
        "span_down_pct": (middle - steps.min()) / middle * 100,
        "span_up_pct": (steps.max() - middle) / middle * 100,
        "lsb_pct": np.max(np.abs(np.diff(steps))) / NOMINAL_STEP_MV * 100,
        "monotonic": float(np.all(np.diff(steps) > 0)),
        "curvature_pct": (middle - line) / middle * 100,
    }


# ---------------------------------------------------------------- full transient
CODE_NS = 300.0           # one code: reset, settle, eight injects
BEFORE_NS = 119.5         # bin read before the first inject
AFTER_NS = 295.0          # and after the last
INJECTS = 8


def full_steps(path):
    """Step of every code (mV) from the early bin of the full transient."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: expected time and bin columns")
    time, early = data[:, 0] * 1e9, data[:, 1]
    if time[-1] < (CODES - 1) * CODE_NS + AFTER_NS:
        raise MeasurementError(f"{path}: the record ends before the last code")
    starts = np.arange(CODES) * CODE_NS
    before = np.interp(starts + BEFORE_NS, time, early)
    after = np.interp(starts + AFTER_NS, time, early)
    return (before - after) / INJECTS * 1e3


def full_figures(steps):
    if np.any(steps <= 0):
        raise MeasurementError("a code gives no step")
    middle = steps[32]
    return {
        "span_down_pct": (middle - steps.min()) / middle * 100,
        "span_up_pct": (steps.max() - middle) / middle * 100,
        "lsb_pct": np.max(np.abs(np.diff(steps))) / NOMINAL_STEP_MV * 100,
        "monotonic": float(np.all(np.diff(steps) > 0)),
        "step_code32_mv": middle,
    }


def main(argv):
    full = len(argv) > 1 and argv[1] == "--full"
    words = argv[2:] if full else argv[1:]
    folder = words[0] if words else os.environ.get("SIGNOFF_DIR", ".")
    try:
        if full:
            steps = full_steps(os.path.join(folder, "trim_full.txt"))
            vs, result = None, full_figures(steps)
        else:
            vs = read_vs(os.path.join(folder, "trim_vs.txt"))
            anchor_steps = read_steps(os.path.join(folder, "run.log"))
            steps, result = figures(vs, anchor_steps)
    except (MeasurementError, OSError) as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1
    for code in range(CODES):
        where = "" if vs is None else f"Vs {vs[code] * 1e3:8.2f} mV, "
        print(f"# code {code:2d}: {where}step {steps[code]:.4f} mV")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
