#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# channel_events.py                 SPAD schedules of the channel testbenches
# ----------------------------------------------------------------------------
"""Writes the avalanche schedules of benches/channel.sp and benches/rate.sp
into tests/cases/.

Run from the project root: python3 benches/channel_events.py
"""

import csv
import math
import random

SEED = 20261220
CASES = "tests/cases"
PERIOD = 20.0                 # ns, 50 MHz gating clock
RISE_CROSSING = 0.1875        # ns, PHI rises through PHIB
FALL_CROSSING = 10.1875       # ns, PHI falls through PHIB
FIRE_WIDTH = 0.5              # ns, avalanche until quench

# Firings keep clear of both crossings by the front end's latency (under
# 1.5 ns at every corner) plus 0.5 ns, so each lands in a known bin.
CLEARANCE = 2.0               # ns
WINDOW = PERIOD / 2 - 2 * CLEARANCE

# The front end re-arms once the anode has recharged below its lower
# threshold, 16 to 20 ns after a firing at the corners.  A SPAD cannot fire
# again before that, so no firing is scheduled within DEAD_TIME of the last
# one and every firing is an event.  1.4 firings a window on average, less
# those in the dead time, give a mean event interval of 40 ns (25 MHz) over
# a long schedule; the channel's first frame averages 42 ns with its seed.
FIRINGS_PER_WINDOW = 1.4
DEAD_TIME = 22.0              # ns

# ---------------------------------------------------------------- timelines
# The corner runs stop after a short read.  The nominal run goes on past
# that stop: a longer read for the kick and the drift of the held bins,
# then a frame reset with cal_start low, which keeps the trim, and a
# second frame.
CHANNEL = {
    "power_ramp": 200.0,          # both rails from 0 V
    "startup_wait": 4000.0,       # reset release after both rails are in range
    "counting": 5695.0,           # from reset release, after cal_done and the idle window
    "early_counts": 66,           # 64 needed, two spare
    "late_counts": 6,
    "short_read": 150.0,
    "long_read": 620.0,
    "frame2_reset": 100.0,
    "frame2_counts": 16,
}


class Schedule:
    """Firings in time order, each kept DEAD_TIME after the one before."""

    def __init__(self, rng):
        self.rng = rng
        self.firings = []
        self.last = -math.inf

    def fire(self, at, kind):
        if at - self.last < DEAD_TIME:
            return False
        self.firings.append((at, kind))
        self.last = at
        return True

    def poisson(self, start, half, events_wanted, kind):
        """Events at random phases inside one half of each cycle from 'start'.

        The number of firings a window could hold is Poisson; those inside
        the dead time of the last event are never fired.  Returns the time
        after the last window used.
        """
        counted = 0
        cycle = math.ceil(start / PERIOD)
        while counted < events_wanted:
            begin = window_start(cycle, half)
            count = poisson(self.rng, FIRINGS_PER_WINDOW)
            for phase in sorted(self.rng.uniform(0.0, WINDOW) for _ in range(count)):
                if counted < events_wanted and self.fire(begin + phase, kind):
                    counted += 1
            cycle += 1
        return cycle * PERIOD

    def crossings(self, start):
        """Firings at and near both crossings: either bin, but exactly one."""
        cycle = math.ceil(start / PERIOD) + 1
        for index, offset in enumerate([-0.05, 0.0, 0.05]):
            crossing = RISE_CROSSING if index % 2 == 0 else FALL_CROSSING
            while not self.fire(cycle * PERIOD + crossing + offset, "crossing"):
                cycle += 1
            cycle += 2
        return cycle * PERIOD

    def blocked(self, start, stop):
        """The SPAD keeps firing while read is high: none of these may count."""
        cycle = math.ceil(start / PERIOD)
        while cycle * PERIOD + PERIOD < stop:
            half = "early" if cycle % 2 else "late"
            self.fire(window_start(cycle, half) + self.rng.uniform(0.0, WINDOW), "blocked")
            cycle += 2

    def calibration(self, start, end):
        time = start
        while time < end:
            self.fire(time, "calibration")
            time += self.rng.uniform(300.0, 600.0)


def window_start(cycle, half):
    crossing = RISE_CROSSING if half == "early" else FALL_CROSSING
    return cycle * PERIOD + crossing + CLEARANCE


def poisson(rng, mean):
    limit, product, count = math.exp(-mean), rng.random(), 0
    while product > limit:
        product *= rng.random()
        count += 1
    return count


def channel_schedule(startup_wait=CHANNEL["startup_wait"]):
    timeline = dict(CHANNEL, startup_wait=startup_wait)
    schedule = Schedule(random.Random(SEED))
    release = timeline["power_ramp"] + timeline["startup_wait"]
    count_start = release + timeline["counting"]
    schedule.calibration(release + 195.0, release + 4895.0)

    # first frame and its read
    time = schedule.poisson(count_start, "early", timeline["early_counts"], "early")
    time = schedule.poisson(time, "late", timeline["late_counts"], "late")
    time = schedule.crossings(time)
    read_rise = time + 40.0
    short_stop = read_rise + timeline["short_read"]
    read_fall = read_rise + timeline["long_read"]
    schedule.blocked(read_rise + 20.0, read_fall)

    # second frame, nominal run only
    frame2_reset = read_fall + 40.0
    frame2_release = frame2_reset + timeline["frame2_reset"]
    time = schedule.poisson(frame2_release + 100.0, "early", timeline["frame2_counts"], "frame2")
    long_stop = time + 20.0

    params = {"power_ramp": timeline["power_ramp"], "startup_wait": timeline["startup_wait"],
              "idle_from": count_start - 500.0,
              "idle_to": count_start - 50.0,
              "read_rise": read_rise, "short_stop": short_stop,
              "read_fall": read_fall, "frame2_reset": frame2_reset,
              "frame2_release": frame2_release, "long_stop": long_stop}
    stops = [(short_stop, "stop"), (long_stop, "stop")]
    return schedule.firings, params, stops


def rate_schedule():
    """Burst of 32 injects, isolated SPAD events, then Poisson SPAD events,
    each from a reset bin."""
    schedule = Schedule(random.Random(SEED + 2))
    injects = [(cycle * PERIOD + RISE_CROSSING + 1.5, "burst") for cycle in range(3, 35)]

    cycle = 43
    for _ in range(4):
        schedule.fire(window_start(cycle, "early") + schedule.rng.uniform(0.0, WINDOW),
                      "isolated")
        cycle += 5
    poisson_start = (cycle + 5) * PERIOD
    stop = schedule.poisson(poisson_start, "early", 10, "poisson")

    params = {"burst_start": injects[0][0] - 1.5, "isolated_reset": 43 * PERIOD - 90.0,
              "poisson_reset": poisson_start - 90.0, "stop_time": stop + 20.0}
    return injects, schedule.firings, params


def write(name, firings, params, extra=(), folder=CASES):
    with open(f"{folder}/{name}_events.csv", "w", newline="") as handle:
        handle.write("# generated by benches/channel_events.py\n")
        writer = csv.writer(handle)
        writer.writerow(["time_ns", "kind"])
        for time, kind in sorted(list(firings) + list(extra)):
            writer.writerow([f"{time:.4f}", kind])

    with open(f"{folder}/{name}_spad.spice", "w") as handle:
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
    firings, params, stops = channel_schedule()
    write("channel", firings, params, extra=stops)
    injects, firings, params = rate_schedule()
    write("rate", firings, params, extra=injects)


if __name__ == "__main__":
    main()
