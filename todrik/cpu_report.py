# ----------------------------------------------------------------------------
# cpu_report.py            time and simulator counts of each sign-off bench
# ----------------------------------------------------------------------------
"""Sums the time and the simulator's work of every run that 'signoff run' left.

Each run is one ngspice process on one thread, so its wall time, from the
deck being written to the log's last line, is close to its CPU time on an
unloaded core.  Runs that waited for a core count their wait too, so the
minutes are upper bounds.  The counts do not move with the machine: time
points and Newton iterations are read from the 'rusage all' blocks that
every deck prints once for each circuit it simulates (before each reset
and at its end), in every .log file of the run's folder.

Usage: python3 -m todrik.cpu_report build/signoff/NAME [...]
"""

import collections
import glob
import os
import re
import sys

COUNTS = {
    "points": re.compile(r"^Transient timepoints = (\d+)\s*$", re.M),
    "iterations": re.compile(r"^Total iterations = (\d+)\s*$", re.M),
    "load_s": re.compile(r"^Matrix load time = ([-+0-9.eE]+)\s*$", re.M),
}

# Benches that run no ngspice (RTL in Icarus, the stock flow)
NO_SPICE = ("logic", "flow")


class ReportError(Exception):
    pass


def run_seconds(folder):
    """Seconds from the start of one run folder's deck or command to its log.

    A deck run leaves run.sp and run.log; a command bench leaves
    command.log.cmd and command.log.
    """
    for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
        first, last = os.path.join(folder, start), os.path.join(folder, end)
        if os.path.isfile(first) and os.path.isfile(last):
            return max(0.0, os.path.getmtime(last) - os.path.getmtime(first))
    return None


def run_counts(folder):
    """Time points, iterations and matrix load seconds of one run folder,
    summed over every 'rusage all' block in its logs; None where it has none."""
    totals = dict.fromkeys(COUNTS, 0.0)
    blocks = 0
    for path in sorted(glob.glob(os.path.join(folder, "*.log"))):
        with open(path, errors="replace") as handle:
            text = handle.read()
        found = {name: [float(value) for value in pattern.findall(text)]
                 for name, pattern in COUNTS.items()}
        sizes = {len(values) for values in found.values()}
        if len(sizes) != 1:
            raise ReportError(f"{path}: an incomplete rusage block")
        blocks += sizes.pop()
        for name, values in found.items():
            totals[name] += sum(values)
    return totals if blocks else None


def bench_times(root):
    """Seconds, run count and counts of each bench under root/spec/BENCH/RUN/.

    The counts are None for a bench that runs no ngspice; a simulated bench
    whose runs print no counts is an error.
    """
    spec = os.path.join(root, "spec")
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"{spec}: no bench runs")
    totals = collections.OrderedDict()
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        seconds, runs, counts = 0.0, 0, dict.fromkeys(COUNTS, 0.0)
        for run in sorted(os.listdir(path)):
            folder = os.path.join(path, run)
            value = run_seconds(folder)
            if value is None:
                continue
            seconds += value
            runs += 1
            found = run_counts(folder)
            if found is None:
                if bench not in NO_SPICE:
                    raise ReportError(f"{folder}: no rusage counts in its logs")
                continue
            for name in counts:
                counts[name] += found[name]
        if runs:
            totals[bench] = (seconds, runs, None if bench in NO_SPICE else counts)
    return totals


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m todrik.cpu_report build/signoff/NAME [...]", file=sys.stderr)
        return 1
    grand, points, iterations = 0.0, 0.0, 0.0
    print(f"{'bench':30s} {'runs':>5s} {'minutes':>8s} {'per run':>8s} "
          f"{'points':>10s} {'iterations':>11s} {'load min':>9s}")
    for root in argv[1:]:
        try:
            totals = bench_times(root)
        except (FileNotFoundError, ReportError) as error:
            print(f"cpu_report: {error}", file=sys.stderr)
            return 1
        for bench, (seconds, runs, counts) in totals.items():
            name = f"{os.path.basename(root)}/{bench}"
            line = f"{name:30s} {runs:5d} {seconds / 60:8.1f} {seconds / runs / 60:8.2f}"
            if counts is None:
                line += f" {'no ngspice':>10s}"
            else:
                line += (f" {counts['points']:10.0f} {counts['iterations']:11.0f}"
                         f" {counts['load_s'] / 60:9.1f}")
                points += counts["points"]
                iterations += counts["iterations"]
            print(line)
            grand += seconds
    print(f"{'all benches':30s} {'':5s} {grand / 60:8.1f} {'':8s} {points:10.0f} {iterations:11.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
