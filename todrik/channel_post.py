# ----------------------------------------------------------------------------
# channel_post.py                     bin errors, step and DNL of the channel
# ----------------------------------------------------------------------------
"""Reads the bins written by benches/channel.sp and the event schedule.

Usage: python3 -m todrik.channel_post [RUN_FOLDER] [EVENTS_CSV]
"""

import csv
import os
import sys

import numpy as np

BEFORE_NS = 5.0          # bin sampled this long before the avalanche
AFTER_NS = 20.0          # and this long after it
COUNTED = (0.5, 1.5)     # a counted bin moves by this many steps
STILL = 0.5              # an untouched bin moves by less than this


class MeasurementError(Exception):
    pass


def read_events(path):
    with open(path) as handle:
        rows = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(rows)
    if reader.fieldnames != ["time_ns", "kind"]:
        raise MeasurementError(f"{path}: expected columns time_ns,kind")
    events = []
    for row in reader:
        try:
            events.append((float(row["time_ns"]), row["kind"]))
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"{path}: bad row {row}") from error
    if not events:
        raise MeasurementError(f"{path}: no events")
    return events


def read_bins(path):
    """wrdata columns: time, early bin, time, late bin."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 4:
        raise MeasurementError(f"{path}: expected 4 columns of samples")
    time, early, late = data[:, 0] * 1e9, data[:, 1], data[:, 3]
    if not np.all(np.diff(time) > 0):
        raise MeasurementError(f"{path}: time is not increasing")
    if not (np.all(np.isfinite(early)) and np.all(np.isfinite(late))):
        raise MeasurementError(f"{path}: samples are not finite")
    return time, early, late


def bin_drops(time, early, late, at):
    """Fall of each bin across an avalanche at time 'at' (ns), in volts."""
    lo, hi = at - BEFORE_NS, at + AFTER_NS
    if lo < time[0] or hi > time[-1]:
        raise MeasurementError(f"event at {at} ns lies outside the record")
    return (np.interp(lo, time, early) - np.interp(hi, time, early),
            np.interp(lo, time, late) - np.interp(hi, time, late))


def classify(kind, early_steps, late_steps):
    """True where the event landed as its kind requires."""
    counted = lambda steps: COUNTED[0] < steps < COUNTED[1]
    still = lambda steps: abs(steps) < STILL
    if kind in ("early", "frame2"):
        return counted(early_steps) and still(late_steps)
    if kind == "late":
        return counted(late_steps) and still(early_steps)
    if kind == "crossing":
        return ((counted(early_steps) and still(late_steps))
                or (counted(late_steps) and still(early_steps)))
    if kind == "blocked":
        return still(early_steps) and still(late_steps)
    raise MeasurementError(f"unknown event kind {kind}")


def measure(events, time, early, late):
    drops = [(at, kind, *bin_drops(time, early, late, at))
             for at, kind in events if kind != "calibration"]

    counts = [early_drop for _, kind, early_drop, _ in drops if kind == "early"][:64]
    if len(counts) < 64:
        raise MeasurementError("fewer than 64 early-bin counts in the schedule")
    step = float(np.mean(counts))
    if step <= 0:
        raise MeasurementError("the early bin did not fall")
    dnl = float(np.max(np.abs(np.array(counts) / step - 1.0)))

    frame2 = [early_drop for _, kind, early_drop, _ in drops if kind == "frame2"]
    late_steps = [late_drop for _, kind, _, late_drop in drops if kind == "late"]

    errors = []
    for at, kind, early_drop, late_drop in drops:
        if not classify(kind, early_drop / step, late_drop / step):
            errors.append((at, kind, early_drop / step, late_drop / step))

    return {
        "step_mv": step * 1e3,
        "dnl_lsb": dnl,
        "bin_errors": len(errors),
        "late_step_mv": float(np.mean(late_steps)) * 1e3 if late_steps else float("nan"),
        "frame2_step_mv": float(np.mean(frame2)) * 1e3 if frame2 else float("nan"),
    }, errors


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    schedule = argv[2] if len(argv) > 2 else "benches/channel_events.csv"
    try:
        events = read_events(schedule)
        time, early, late = read_bins(os.path.join(folder, "bins.txt"))
        figures, errors = measure(events, time, early, late)
    except (MeasurementError, OSError) as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1
    for at, kind, early_steps, late_steps in errors:
        print(f"# bin error at {at:.3f} ns ({kind}): early {early_steps:.2f}, "
              f"late {late_steps:.2f} steps")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
