# ----------------------------------------------------------------------------
# cpu_report.py                  time of each sign-off bench, run by run
# ----------------------------------------------------------------------------
"""Sums the time of every simulation run that 'signoff run' left behind.

Each run is one ngspice process on one thread, so its wall time, from the
deck being written to the log's last line, is close to its CPU time on an
unloaded core.  Runs that waited for a core count their wait too, so the
figures are upper bounds.

Usage: python3 -m todrik.cpu_report build/signoff/NAME [...]
"""

import collections
import os
import sys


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


def bench_times(root):
    """Seconds and run count of each bench under root/spec/BENCH/RUN/."""
    spec = os.path.join(root, "spec")
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"{spec}: no bench runs")
    totals = collections.OrderedDict()
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        seconds, runs = 0.0, 0
        for run in sorted(os.listdir(path)):
            value = run_seconds(os.path.join(path, run))
            if value is not None:
                seconds += value
                runs += 1
        if runs:
            totals[bench] = (seconds, runs)
    return totals


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m todrik.cpu_report build/signoff/NAME [...]", file=sys.stderr)
        return 1
    grand = 0.0
    print(f"{'bench':34s} {'runs':>5s} {'minutes':>8s} {'per run':>8s}")
    for root in argv[1:]:
        try:
            totals = bench_times(root)
        except FileNotFoundError as error:
            print(f"cpu_report: {error}", file=sys.stderr)
            return 1
        for bench, (seconds, runs) in totals.items():
            name = f"{os.path.basename(root)}/{bench}"
            print(f"{name:34s} {runs:5d} {seconds / 60:8.1f} {seconds / runs / 60:8.2f}")
            grand += seconds
    print(f"{'all benches':34s} {'':5s} {grand / 60:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
