# ----------------------------------------------------------------------------
# rate_post.py                 burst and Poisson steps against isolated steps
# ----------------------------------------------------------------------------
"""Reads the bins and event pulses written by benches/rate.sp.

Usage: python3 -m todrik.rate_post [RUN_FOLDER] [EVENTS_CSV]
"""

import os
import sys

import numpy as np

from todrik.channel_post import MeasurementError, event_drops, read_bins, read_events

KINDS = ("burst", "isolated", "poisson")


def measure(events, time, early, late, pulse):
    windows, spurious, _ = event_drops(events, time, early, late, pulse, judged=KINDS)
    if spurious:
        raise MeasurementError(f"{len(spurious)} event pulses follow no firing or inject")
    steps = {}
    for kind in KINDS:
        drops = [early_drop for _, name, early_drop, _ in windows if name == kind]
        if not drops:
            raise MeasurementError(f"no {kind} events were made")
        steps[kind] = float(np.mean(drops))
    if steps["isolated"] <= 0:
        raise MeasurementError("the isolated events did not lower the bin")
    late_moved = max(abs(late_drop) for _, _, _, late_drop in windows)
    return {
        "burst_step_mv": steps["burst"] * 1e3,
        "isolated_step_mv": steps["isolated"] * 1e3,
        "poisson_step_mv": steps["poisson"] * 1e3,
        "burst_error_pct": (steps["burst"] / steps["isolated"] - 1.0) * 100.0,
        "poisson_error_pct": (steps["poisson"] / steps["isolated"] - 1.0) * 100.0,
        "late_moved_mv": late_moved * 1e3,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    schedule = argv[2] if len(argv) > 2 else "tests/cases/rate_events.csv"
    try:
        figures = measure(read_events(schedule), *read_bins(os.path.join(folder, "bins.txt")))
    except (MeasurementError, OSError) as error:
        print(f"rate_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
