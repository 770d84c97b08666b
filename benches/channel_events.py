#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# channel_events.py                 SPAD schedules of the channel testbenches
# ----------------------------------------------------------------------------
"""Writes the avalanche schedules of benches/channel.sp and benches/frame.sp.

Run from the project root: python3 benches/channel_events.py
"""

import csv
import math
import random

SEED = 20261220
PERIOD = 20.0                 # ns, 50 MHz gating clock
RISE_CROSSING = 0.1875        # ns, PHI rises through PHIB
FALL_CROSSING = 10.1875       # ns, PHI falls through PHIB
FIRE_WIDTH = 0.5              # ns, avalanche until quench

# Firings keep clear of both crossings by the front end's latency (under
# 1.5 ns at every corner) plus 0.5 ns, so each lands in a known bin.
CLEARANCE = 2.0               # ns
WINDOW = PERIOD / 2 - 2 * CLEARANCE

# The front end re-arms once the anode has recharged below its lower
# threshold, 16 to 20 ns after a firing at the corners.  One firing a window
# on average counts 25 MHz of events for a 20 ns dead time, and a schedule
# runs until its counts are certain for a dead time of up to DEAD_TIME.
FIRINGS_PER_WINDOW = 1.0
DEAD_TIME = 22.0              # ns

# ---------------------------------------------------------------- timelines
CHANNEL = {
    "reset_rise": 5.0, "reset_fall": 105.0,
    "count_start": 5800.0,        # after cal_done and the idle window
    "early_counts": 66,           # 64 needed, two spare
    "late_counts": 6,
    "stop_after_read": 150.0,
}
FRAME = {
    "reset_rise": 5.0, "reset_fall": 105.0,
    "count_start": 5400.0,        # first frame, a few counts
    "early_counts": 8,
    "frame2_reset": 5800.0,       # reset with cal_start low keeps the trim
    "frame2_counts": 20,
    "stop_after_read": 620.0,
}


def window_start(cycle, half):
    crossing = RISE_CROSSING if half == "early" else FALL_CROSSING
    return cycle * PERIOD + crossing + CLEARANCE


def poisson_firings(rng, start, half, events_wanted, kind):
    """Firings at random phases inside one half of each cycle from 'start'.

    The number of firings in a window is Poisson.  Firings go on until
    'events_wanted' of them fall at least DEAD_TIME after the last such
    one, so that many events are made whatever the dead time up to that.
    Returns the firings and the time after the last window used.
    """
    firings, counted, last = [], 0, -math.inf
    cycle = math.ceil(start / PERIOD)
    while counted < events_wanted:
        count = poisson(rng, FIRINGS_PER_WINDOW)
        begin = window_start(cycle, half)
        for phase in sorted(rng.uniform(0.0, WINDOW) for _ in range(count)):
            firings.append((begin + phase, kind))
            if begin + phase - last >= DEAD_TIME:
                counted, last = counted + 1, begin + phase
        cycle += 1
    return firings, cycle * PERIOD


def poisson(rng, mean):
    limit, product, count = math.exp(-mean), rng.random(), 0
    while product > limit:
        product *= rng.random()
        count += 1
    return count


def calibration_firings(rng, end):
    firings, time = [], 300.0
    while time < end:
        firings.append((time, "calibration"))
        time += rng.uniform(300.0, 600.0)
    return firings


def crossing_firings(start):
    """Firings at and near both crossings: either bin, but exactly one."""
    firings = []
    offsets = [-0.05, 0.0, 0.05]
    cycle = math.ceil(start / PERIOD) + 1
    for index, offset in enumerate(offsets):
        crossing = RISE_CROSSING if index % 2 == 0 else FALL_CROSSING
        firings.append((cycle * PERIOD + crossing + offset, "crossing"))
        cycle += 2
    return firings, cycle * PERIOD


def read_firings(rng, read_rise, stop):
    """The SPAD keeps firing while read is high: none of these may count."""
    firings, cycle = [], math.ceil((read_rise + 20.0) / PERIOD)
    while cycle * PERIOD + PERIOD < stop:
        half = "early" if cycle % 2 else "late"
        firings.append((window_start(cycle, half) + rng.uniform(0.0, WINDOW), "blocked"))
        cycle += 2
    return firings


def channel_schedule():
    rng = random.Random(SEED)
    timeline = CHANNEL
    firings = calibration_firings(rng, 5000.0)

    early, time = poisson_firings(rng, timeline["count_start"], "early",
                                  timeline["early_counts"], "early")
    late, time = poisson_firings(rng, time, "late", timeline["late_counts"], "late")
    crossing, time = crossing_firings(time)
    read_rise = time + 40.0
    stop = read_rise + timeline["stop_after_read"]
    firings += early + late + crossing + read_firings(rng, read_rise, stop)

    params = {"reset_rise": timeline["reset_rise"], "reset_fall": timeline["reset_fall"],
              "idle_from": timeline["count_start"] - 500.0,
              "idle_to": timeline["count_start"] - 50.0,
              "read_rise": read_rise, "stop_time": stop}
    return sorted(firings), params


def frame_schedule():
    rng = random.Random(SEED + 1)
    timeline = FRAME
    firings = calibration_firings(rng, 5000.0)

    early, _ = poisson_firings(rng, timeline["count_start"], "early",
                               timeline["early_counts"], "early")
    frame2, time = poisson_firings(rng, timeline["frame2_reset"] + 200.0, "early",
                                   timeline["frame2_counts"], "frame2")
    read_rise = time + 40.0
    stop = read_rise + timeline["stop_after_read"]
    firings += early + frame2 + read_firings(rng, read_rise, stop)

    params = {"reset_rise": timeline["reset_rise"], "reset_fall": timeline["reset_fall"],
              "frame2_reset": timeline["frame2_reset"],
              "read_rise": read_rise, "stop_time": stop}
    return sorted(firings), params


def rate_schedule():
    """Burst of 32 injects, isolated SPAD events, then Poisson SPAD events,
    each from a reset bin."""
    rng = random.Random(SEED + 2)
    injects = [(cycle * PERIOD + RISE_CROSSING + 1.5, "burst") for cycle in range(3, 35)]

    isolated, cycle = [], 43
    for _ in range(6):
        isolated.append((window_start(cycle, "early") + rng.uniform(0.0, WINDOW), "isolated"))
        cycle += 5
    poisson_start = (cycle + 5) * PERIOD
    photons, stop = poisson_firings(rng, poisson_start, "early", 16, "poisson")

    params = {"burst_start": injects[0][0] - 1.5, "isolated_reset": 43 * PERIOD - 90.0,
              "poisson_reset": poisson_start - 90.0, "stop_time": stop + 20.0}
    return injects, isolated + photons, params


def write(name, firings, params):
    with open(f"benches/{name}_events.csv", "w", newline="") as handle:
        handle.write("# generated by benches/channel_events.py\n")
        writer = csv.writer(handle)
        writer.writerow(["time_ns", "kind"])
        for time, kind in firings:
            writer.writerow([f"{time:.4f}", kind])

    with open(f"benches/{name}_spad.spice", "w") as handle:
        handle.write("* generated by benches/channel_events.py\n")
        handle.write(f"* {len(firings)} avalanches, seed {SEED}\n")
        handle.write(f".subckt {name}_fire fire\n")
        handle.write("vfire fire 0 pwl(\n+ 0 0\n")
        for time, _ in firings:
            handle.write(f"+ {time - 0.05:.4f}n 0 {time:.4f}n 1 "
                         f"{time + FIRE_WIDTH:.4f}n 1 {time + FIRE_WIDTH + 0.05:.4f}n 0\n")
        handle.write("+ )\n")
        handle.write(f".ends {name}_fire\n")
        handle.write(".param " + " ".join(f"{key}={value:.4f}n"
                                          for key, value in params.items()) + "\n")


def main():
    write("channel", *channel_schedule())
    write("frame", *frame_schedule())

    injects, firings, params = rate_schedule()
    write("rate", firings, params)
    with open("benches/rate_events.csv", "a", newline="") as handle:
        csv.writer(handle).writerows([f"{time:.4f}", kind] for time, kind in injects)


if __name__ == "__main__":
    main()
