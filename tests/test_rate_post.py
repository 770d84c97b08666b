# ----------------------------------------------------------------------------
# test_rate_post.py                  known answers for the rate post script
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from todrik import rate_post
from todrik.channel_post import MeasurementError

STEP = 6.0e-3


def record(events, sizes):
    """Early bin falling by each event's size 2 ns after it, with pulses."""
    time = np.arange(0.0, events[-1][0] + 100.0, 0.5)
    early = np.full_like(time, 3.3)
    late = np.full_like(time, 3.3)
    pulse = np.zeros_like(time)
    for (at, kind), size in zip(events, sizes):
        early[time >= at + 2.0] -= size
        pulse[(time >= at + 0.6) & (time < at + 3.1)] = 1.8
    return time, early, late, pulse


def schedule():
    events = [(100.0 + 20.0 * index, "burst") for index in range(32)]
    events += [(1000.0 + 100.0 * index, "isolated") for index in range(8)]
    events += [(2000.0 + 40.0 * index, "poisson") for index in range(24)]
    return events


def sizes(events, burst, poisson):
    scale = {"burst": burst, "isolated": 1.0, "poisson": poisson}
    return [STEP * scale[kind] for _, kind in events]


def test_known_errors_of_either_sign():
    events = schedule()
    for burst, poisson in ((0.99, 1.004), (1.006, 0.995)):
        figures = rate_post.measure(events, *record(events, sizes(events, burst, poisson)))
        assert figures["isolated_step_mv"] == pytest.approx(6.0, rel=1e-9)
        assert figures["burst_error_pct"] == pytest.approx((burst - 1) * 100, abs=1e-6)
        assert figures["poisson_error_pct"] == pytest.approx((poisson - 1) * 100, abs=1e-6)


def test_missing_kind_and_spurious_pulse_fail():
    events = [event for event in schedule() if event[1] != "poisson"]
    with pytest.raises(MeasurementError):
        rate_post.measure(events, *record(events, sizes(events, 1.0, 1.0)))
    events = schedule()
    time, early, late, pulse = record(events, sizes(events, 1.0, 1.0))
    pulse[(time >= 1050.0) & (time < 1052.5)] = 1.8
    with pytest.raises(MeasurementError):
        rate_post.measure(events, time, early, late, pulse)


def test_missing_input_fails(tmp_path):
    assert rate_post.main(["post", str(tmp_path), str(tmp_path / "none.csv")]) == 1
