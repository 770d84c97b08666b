# ----------------------------------------------------------------------------
# channel_post.py                     bin errors, step and DNL of the channel
# ----------------------------------------------------------------------------
"""Reads the bins and event pulses written by a channel testbench.

Usage: python3 -m todrik.channel_post [--counts N] [--schedule EVENTS_CSV] [RUN_FOLDER]
"""

import csv
import os
import sys

import numpy as np

LATENCY_NS = 5.0         # an event pulse starts this soon after its firing
SETTLED_NS = 0.2         # bin sampled this long before a firing
AFTER_NS = 20.0          # the longest window of one event
EVENT_LEVEL = 0.9        # V, event pulse threshold
COUNTED = (0.5, 1.5)     # a counted bin moves by this many steps
STILL = 0.5              # an untouched bin moves by less than this
COUNTS = 64
JUDGED = ("early", "late", "crossing", "blocked", "frame2")
STOP_NS = 1.0            # a record ends this close to one of its schedule's stops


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
    """wrdata columns: time and value of the early bin, late bin, event pulse."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 6:
        raise MeasurementError(f"{path}: expected 6 columns of samples")
    time, early, late, pulse = data[:, 0] * 1e9, data[:, 1], data[:, 3], data[:, 5]
    if not np.all(np.diff(time) > 0):
        raise MeasurementError(f"{path}: time is not increasing")
    if not all(np.all(np.isfinite(column)) for column in (early, late, pulse)):
        raise MeasurementError(f"{path}: samples are not finite")
    return time, early, late, pulse


def pulse_starts(time, pulse):
    """Times (ns) at which the event pulse rises through EVENT_LEVEL."""
    high = pulse > EVENT_LEVEL
    rising = np.flatnonzero(~high[:-1] & high[1:])
    fraction = (EVENT_LEVEL - pulse[rising]) / (pulse[rising + 1] - pulse[rising])
    return time[rising] + fraction * (time[rising + 1] - time[rising])


def assign(firings, starts, begin):
    """Pairs each event pulse after 'begin' with the firing that made it.

    Returns the firings that made a pulse, in order, and the pulses that
    follow no firing (spurious events).
    """
    firings = [(at, kind) for at, kind in firings if at >= begin]
    made, spurious = [], []
    for start in starts[starts >= begin]:
        owners = [(at, kind) for at, kind in firings if at <= start <= at + LATENCY_NS]
        if owners:
            made.append(owners[-1])
        else:
            spurious.append(start)
    return sorted(set(made)), spurious


def event_drops(events, time, early, late, pulse, judged=JUDGED):
    """Fall of each bin across every event that a firing made, in volts.

    Each event's window runs from just before its firing to just before the
    next event's firing, so a firing lost in the SPAD's dead time adds its
    effect, if any, to the event before it.
    """
    times = [at for at, kind in events if kind in judged]
    if not times:
        raise MeasurementError("no counted events in the schedule")
    begin = min(times) - SETTLED_NS
    made, spurious = assign([(at, kind) for at, kind in events if kind in judged],
                            pulse_starts(time, pulse), begin)
    if not made:
        raise MeasurementError("no event pulse followed any firing")

    windows = []
    for index, (at, kind) in enumerate(made):
        end = made[index + 1][0] if index + 1 < len(made) else at + AFTER_NS
        lo, hi = at - SETTLED_NS, min(end - SETTLED_NS, at + AFTER_NS)
        if lo < time[0] or hi > time[-1]:
            raise MeasurementError(f"event at {at} ns lies outside the record")
        windows.append((at, kind,
                        np.interp(lo, time, early) - np.interp(hi, time, early),
                        np.interp(lo, time, late) - np.interp(hi, time, late)))
    return windows, spurious, begin


def recorded(events, time):
    """The events before the stop at which the record ends.

    A schedule may list several stops (kind 'stop'): a run may end at any
    of them, and firings after its end are not judged.  A record that ends
    at none of them is an error.
    """
    stops = [at for at, kind in events if kind == "stop"]
    if not stops:
        return events
    end = min(stops, key=lambda stop: abs(stop - time[-1]))
    if abs(end - time[-1]) > STOP_NS:
        raise MeasurementError(f"the record ends at {time[-1]:.1f} ns, at no stop "
                               f"of the schedule ({', '.join(f'{at:.1f}' for at in stops)})")
    return [(at, kind) for at, kind in events if at < end and kind != "stop"]


def measure(events, time, early, late, pulse, needed=COUNTS):
    events = recorded(events, time)
    windows, spurious, begin = event_drops(events, time, early, late, pulse)
    made = [(at, kind) for at, kind, _, _ in windows]

    counts = [early_drop for _, kind, early_drop, _ in windows if kind == "early"][:needed]
    if len(counts) < needed:
        raise MeasurementError(f"{len(counts)} early events, fewer than {needed}")
    step = float(np.mean(counts))
    if step <= 0:
        raise MeasurementError("the early bin did not fall")
    dnl = float(np.max(np.abs(np.array(counts) / step - 1.0)))

    errors = [(at, "spurious", float("nan"), float("nan")) for at in spurious]
    for at, kind, early_drop, late_drop in windows:
        if not classify(kind, early_drop / step, late_drop / step):
            errors.append((at, kind, early_drop / step, late_drop / step))

    frame2 = [early_drop for _, kind, early_drop, _ in windows if kind == "frame2"]
    late_steps = [late_drop for _, kind, _, late_drop in windows if kind == "late"]
    firings = sum(1 for at, kind in events if kind in ("early", "late") and at >= begin)
    return {
        "step_mv": step * 1e3,
        "dnl_lsb": dnl,
        "bin_errors": len(errors),
        "events_made": len(made),
        "firings_lost": firings - sum(1 for _, kind in made if kind in ("early", "late")),
        "late_step_mv": float(np.mean(late_steps)) * 1e3 if late_steps else float("nan"),
        "frame2_step_mv": float(np.mean(frame2)) * 1e3 if frame2 else float("nan"),
    }, errors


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
        return False
    raise MeasurementError(f"unknown event kind {kind}")


def main(argv):
    options = {"--counts": str(COUNTS), "--schedule": "tests/cases/channel_events.csv"}
    words = list(argv[1:])
    while words and words[0] in options:
        if len(words) < 2:
            print(f"channel_post: {words[0]} needs a value", file=sys.stderr)
            return 1
        key = words.pop(0)
        options[key] = words.pop(0)
    folder = words[0] if words else os.environ.get("SIGNOFF_DIR", ".")
    try:
        needed = int(options["--counts"])
        events = read_events(options["--schedule"])
        figures, errors = measure(events, *read_bins(os.path.join(folder, "bins.txt")),
                                  needed=needed)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1
    for at, kind, early_steps, late_steps in errors:
        print(f"# bin error at {at:.3f} ns ({kind}): early {early_steps:.2f}, "
              f"late {late_steps:.2f} steps")
    for name, value in figures.items():
        if value == value:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
