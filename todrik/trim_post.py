# ----------------------------------------------------------------------------
# trim_post.py                        trim span and resolution of the channel
# ----------------------------------------------------------------------------
"""Places every trim code on the steps simulated at codes 0, 32 and 63.

The step is linear in Vs to first order, so the step at code k is taken on
the straight line through the two simulated codes that bracket it, at the
Vs of code k from the DC sweep.  The departure of the middle code from the
line through the end codes is printed as curvature_pct.

Usage: python3 -m todrik.trim_post [RUN_FOLDER]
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


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        vs = read_vs(os.path.join(folder, "trim_vs.txt"))
        anchor_steps = read_steps(os.path.join(folder, "run.log"))
        steps, result = figures(vs, anchor_steps)
    except (MeasurementError, OSError) as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1
    for code in range(CODES):
        print(f"# code {code:2d}: Vs {vs[code] * 1e3:8.2f} mV, step {steps[code]:.4f} mV")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
