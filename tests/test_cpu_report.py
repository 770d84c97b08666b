# ----------------------------------------------------------------------------
# test_cpu_report.py          bench time and counts summed from run folders
# ----------------------------------------------------------------------------

import os

import pytest

from todrik import cpu_report


def rusage(points, iterations, load):
    return (f"Total iterations = {iterations}\n"
            f"Transient timepoints = {points}\n"
            f"Accepted timepoints = {points}\n"
            f"Matrix load time = {load}\n")


def make_run(folder, seconds, log_text=rusage(1000, 3000, 1.5)):
    os.makedirs(folder)
    deck, log = os.path.join(folder, "run.sp"), os.path.join(folder, "run.log")
    open(deck, "w").close()
    with open(log, "w") as handle:
        handle.write(log_text)
    os.utime(deck, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def test_sums_runs_of_each_bench(tmp_path):
    make_run(tmp_path / "spec" / "trim" / "typical", 120.0, rusage(700, 2100, 6.0))
    make_run(tmp_path / "spec" / "trim" / "fast_hot", 60.0, rusage(300, 900, 3.0))
    make_run(tmp_path / "spec" / "counter" / "typical", 6.0)
    os.makedirs(tmp_path / "spec" / "counter" / "slow_cold")
    totals = cpu_report.bench_times(str(tmp_path))
    seconds, runs, counts = totals["trim"]
    assert (seconds, runs) == pytest.approx((180.0, 2))
    assert counts == pytest.approx({"points": 1000, "iterations": 3000, "load_s": 9.0})
    assert totals["counter"][:2] == pytest.approx((6.0, 1))


def test_every_block_of_a_log_counts(tmp_path):
    # one block before each reset and one at the end of the deck
    make_run(tmp_path / "spec" / "comparator" / "typical", 10.0,
             rusage(400, 800, 0.5) + "reset\n" + rusage(100, 300, 0.25))
    counts = cpu_report.bench_times(str(tmp_path))["comparator"][2]
    assert counts == pytest.approx({"points": 500, "iterations": 1100, "load_s": 0.75})


def test_command_bench_runs_count(tmp_path):
    folder = tmp_path / "spec" / "boundary" / "typical_sample_1"
    os.makedirs(folder)
    for name, when in (("command.log.cmd", 1000.0), ("command.log", 1042.0)):
        open(folder / name, "w").close()
        os.utime(folder / name, (when, when))
    for step in range(2):
        with open(folder / f"boundary_{step:02d}.log", "w") as handle:
            handle.write(rusage(50 + step, 100, 0.1))
    seconds, runs, counts = cpu_report.bench_times(str(tmp_path))["boundary"]
    assert (seconds, runs) == pytest.approx((42.0, 1))
    assert counts["points"] == 101


def test_bench_without_ngspice_has_no_counts(tmp_path):
    make_run(tmp_path / "spec" / "logic" / "typical", 3.0, "mismatches = 0\n")
    assert cpu_report.bench_times(str(tmp_path))["logic"][2] is None


def test_missing_counts_fail(tmp_path):
    make_run(tmp_path / "spec" / "rate" / "typical", 30.0, "burst_error_pct = 0.1\n")
    with pytest.raises(cpu_report.ReportError):
        cpu_report.bench_times(str(tmp_path))
    assert cpu_report.main(["cpu_report", str(tmp_path)]) == 1


def test_garbled_counts_fail(tmp_path):
    make_run(tmp_path / "spec" / "rate" / "typical", 30.0,
             "Total iterations = 12\nTransient timepoints = 4\n")
    with pytest.raises(cpu_report.ReportError):
        cpu_report.bench_times(str(tmp_path))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu_report.bench_times(str(tmp_path / "none"))
    assert cpu_report.main(["cpu_report", str(tmp_path / "none")]) == 1
