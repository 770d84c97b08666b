# ----------------------------------------------------------------------------
# test_cpu_report.py                    bench time summed from run folders
# ----------------------------------------------------------------------------

import os

import pytest

from todrik import cpu_report


def make_run(folder, seconds):
    os.makedirs(folder)
    deck, log = os.path.join(folder, "run.sp"), os.path.join(folder, "run.log")
    for path in (deck, log):
        open(path, "w").close()
    os.utime(deck, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def test_sums_runs_of_each_bench(tmp_path):
    make_run(tmp_path / "spec" / "trim" / "typical", 120.0)
    make_run(tmp_path / "spec" / "trim" / "fast_hot", 60.0)
    make_run(tmp_path / "spec" / "counter" / "typical", 6.0)
    os.makedirs(tmp_path / "spec" / "counter" / "slow_cold")
    totals = cpu_report.bench_times(str(tmp_path))
    assert totals["trim"] == pytest.approx((180.0, 2))
    assert totals["counter"] == pytest.approx((6.0, 1))


def test_command_bench_runs_count(tmp_path):
    folder = tmp_path / "spec" / "boundary" / "typical_sample_1"
    os.makedirs(folder)
    for name, when in (("command.log.cmd", 1000.0), ("command.log", 1042.0)):
        open(folder / name, "w").close()
        os.utime(folder / name, (when, when))
    assert cpu_report.bench_times(str(tmp_path))["boundary"] == pytest.approx((42.0, 1))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu_report.bench_times(str(tmp_path / "none"))
    assert cpu_report.main(["cpu_report", str(tmp_path / "none")]) == 1
