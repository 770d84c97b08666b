# ----------------------------------------------------------------------------
# test_channel_post.py                  known answers for the channel post script
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from todrik import channel_post

STEP = 6.0e-3


def synthetic(events, steps=None, swap=False, record_end=None, lost=()):
    """Bins that fall by one step 2 ns after each event of its kind, with a
    2.5 ns event pulse from 0.6 ns after each firing that is not lost."""
    end = record_end or events[-1][0] + 100.0
    time = np.arange(0.0, end, 0.5)
    early = np.full_like(time, 3.3)
    late = np.full_like(time, 3.3)
    pulse = np.zeros_like(time)
    for index, (at, kind) in enumerate(events):
        size = STEP if steps is None else steps[index]
        after = time >= at + 2.0
        to_early = kind in ("early", "frame2", "crossing")
        if swap:
            to_early = not to_early
        if kind in ("blocked", "calibration", "stop") or index in lost:
            continue
        pulse[(time >= at + 0.6) & (time < at + 3.1)] = 1.8
        if to_early:
            early[after] -= size
        else:
            late[after] -= size
    return time, early, late, pulse


def schedule(early=64, late=8, crossing=2, blocked=3):
    events, time = [], 100.0
    for kind, count in (("early", early), ("late", late),
                        ("crossing", crossing), ("blocked", blocked)):
        for _ in range(count):
            events.append((time, kind))
            time += 40.0
    return events


def test_known_step_and_no_errors():
    events = schedule()
    figures, errors = channel_post.measure(events, *synthetic(events))
    assert figures["step_mv"] == pytest.approx(6.0, rel=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["bin_errors"] == 0
    assert errors == []


def test_dnl_of_one_long_step_in_either_place():
    events = schedule()
    for place in (3, 60):
        steps = [STEP] * len(events)
        steps[place] = 1.3 * STEP
        figures, _ = channel_post.measure(events, *synthetic(events, steps))
        mean = (63 + 1.3) / 64
        assert figures["dnl_lsb"] == pytest.approx(1.3 / mean - 1.0, rel=1e-6)
        assert figures["step_mv"] == pytest.approx(6.0 * mean, rel=1e-6)


def test_double_step_is_an_error():
    events = schedule()
    steps = [STEP] * len(events)
    steps[66] = 2.0 * STEP
    figures, errors = channel_post.measure(events, *synthetic(events, steps))
    assert figures["bin_errors"] == 1
    assert errors[0][1] == "late"


def test_swapped_bins_are_errors():
    events = schedule(early=64, late=8, crossing=0, blocked=0)
    time, early, late, pulse = synthetic(events)
    # the early bin then stays still through the 64 early counts
    with pytest.raises(channel_post.MeasurementError):
        channel_post.measure(events, time, late, early, pulse)


def test_blocked_event_that_counts_is_an_error():
    events = schedule()
    time, early, late, pulse = synthetic(events)
    at = [t for t, kind in events if kind == "blocked"][1]
    early[time >= at + 2.0] -= STEP
    pulse[(time >= at + 0.6) & (time < at + 3.1)] = 1.8
    figures, errors = channel_post.measure(events, time, early, late, pulse)
    assert figures["bin_errors"] == 1
    assert errors[0][1] == "blocked"


def test_lost_firing_is_no_error_and_no_count():
    events = schedule(early=66)
    figures, errors = channel_post.measure(events, *synthetic(events, lost=(5, 30)))
    assert figures["bin_errors"] == 0
    assert figures["firings_lost"] == 2
    assert figures["step_mv"] == pytest.approx(6.0, rel=1e-6)


def test_firing_in_dead_time_keeps_its_window_whole():
    # a second firing 3 ns after an early one makes no pulse, and the step
    # of the first is still read whole
    events = schedule()
    events.insert(10, (events[9][0] + 3.0, "early"))
    figures, errors = channel_post.measure(events, *synthetic(events, lost=(10,)))
    assert figures["bin_errors"] == 0
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_spurious_pulse_is_an_error():
    events = schedule()
    time, early, late, pulse = synthetic(events)
    at = [t for t, kind in events if kind == "late"][2] + 12.0
    pulse[(time >= at) & (time < at + 2.5)] = 1.8
    late[time >= at + 1.5] -= STEP
    figures, errors = channel_post.measure(events, time, early, late, pulse)
    assert figures["bin_errors"] == 2
    assert {error[1] for error in errors} == {"spurious", "late"}


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(OSError):
        channel_post.read_bins(tmp_path / "bins.txt")
    garbled = tmp_path / "bins.txt"
    garbled.write_text("0 3.3 0 3.3 0 0\nnot numbers at all\n")
    with pytest.raises(channel_post.MeasurementError):
        channel_post.read_bins(garbled)
    schedule_file = tmp_path / "events.csv"
    schedule_file.write_text("when,what\n1,early\n")
    with pytest.raises(channel_post.MeasurementError):
        channel_post.read_events(schedule_file)
    assert channel_post.main(["post", "--schedule", str(schedule_file), str(tmp_path)]) == 1
    assert channel_post.main(["post", "--counts"]) == 1


def test_event_outside_record_fails():
    events = schedule(blocked=0)
    time, early, late, pulse = synthetic(events, record_end=events[-1][0] + 10.0)
    with pytest.raises(channel_post.MeasurementError):
        channel_post.measure(events, time, early, late, pulse)


def test_options_set_the_count_and_the_schedule(tmp_path):
    events = schedule(early=10, late=2, crossing=0, blocked=0)
    time, early, late, pulse = synthetic(events)
    columns = [time * 1e-9, early, time * 1e-9, late, time * 1e-9, pulse]
    np.savetxt(tmp_path / "bins.txt", np.column_stack(columns))
    path = tmp_path / "events.csv"
    path.write_text("time_ns,kind\n" + "".join(f"{at},{kind}\n" for at, kind in events))
    assert channel_post.main(["post", "--counts", "8", "--schedule", str(path), str(tmp_path)]) == 0
    assert channel_post.main(["post", "--schedule", str(path), str(tmp_path)]) == 1


def two_frames():
    """A first frame and its stop, then a second frame and its stop."""
    first = schedule(early=64, late=2, crossing=0, blocked=2)
    short_stop = first[-1][0] + 100.0
    second = [(short_stop + 400.0 + 40.0 * index, "frame2") for index in range(8)]
    long_stop = second[-1][0] + 100.0
    return first + second + [(short_stop, "stop"), (long_stop, "stop")], short_stop, long_stop


def test_record_to_the_first_stop_judges_the_first_frame():
    events, short_stop, _ = two_frames()
    time, early, late, pulse = synthetic(events, record_end=short_stop + 0.5)
    figures, errors = channel_post.measure(events, time, early, late, pulse)
    assert errors == []
    assert figures["step_mv"] == pytest.approx(6.0, rel=1e-6)
    assert figures["frame2_step_mv"] != figures["frame2_step_mv"]


def test_record_to_the_last_stop_judges_the_second_frame():
    events, _, long_stop = two_frames()
    steps = [STEP] * len(events)
    for index, (_, kind) in enumerate(events):
        if kind == "frame2":
            steps[index] = 1.1 * STEP
    time, early, late, pulse = synthetic(events, steps, record_end=long_stop + 0.5)
    figures, errors = channel_post.measure(events, time, early, late, pulse)
    assert errors == []
    assert figures["step_mv"] == pytest.approx(6.0, rel=1e-6)
    assert figures["frame2_step_mv"] == pytest.approx(6.6, rel=1e-6)


def test_record_ending_at_no_stop_fails():
    events, short_stop, long_stop = two_frames()
    for end in (short_stop - 30.0, (short_stop + long_stop) / 2, long_stop + 30.0):
        time, early, late, pulse = synthetic(events, record_end=end)
        with pytest.raises(channel_post.MeasurementError):
            channel_post.measure(events, time, early, late, pulse)
