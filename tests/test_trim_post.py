# ----------------------------------------------------------------------------
# test_trim_post.py                       known answers for the trim post script
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from todrik import trim_post


GAIN = 6.0 / 0.35


def anchors(vs):
    """The step is GAIN x (0.70 V - Vs) at the simulated codes."""
    return {code: GAIN * (0.70 - vs[code]) for code in trim_post.ANCHORS}


def linear_trim(vs_step=-3.8e-3, vs32=0.35):
    vs = vs32 + vs_step * (np.arange(64) - 32)
    return vs, anchors(vs)


def test_linear_trim_known_answer():
    vs, steps = linear_trim()
    result = trim_post.figures(vs, steps)[1]
    per_code = 3.8 / 350 * 100
    assert result["span_down_pct"] == pytest.approx(32 * per_code, rel=1e-9)
    assert result["span_up_pct"] == pytest.approx(31 * per_code, rel=1e-9)
    assert result["lsb_pct"] == pytest.approx(per_code, rel=1e-9)
    assert result["monotonic"] == 1.0
    assert result["curvature_pct"] == pytest.approx(0.0, abs=1e-9)


def test_reversed_trim_is_not_monotonic_and_spans_swap():
    vs, steps = linear_trim(vs_step=+3.8e-3)
    result = trim_post.figures(vs, steps)[1]
    assert result["monotonic"] == 0.0
    assert result["span_down_pct"] == pytest.approx(31 * 3.8 / 350 * 100, rel=1e-9)


def test_widest_code_step_found_in_either_half():
    for code in (10, 50):
        vs, _ = linear_trim()
        vs[code:] -= 2 * 3.8e-3
        result = trim_post.figures(vs, anchors(vs))[1]
        assert result["lsb_pct"] == pytest.approx(3 * 3.8 / 350 * 100, rel=1e-3)


def test_curved_step_has_curvature():
    vs, steps = linear_trim()
    steps[32] *= 1.02
    result = trim_post.figures(vs, steps)[1]
    assert result["curvature_pct"] == pytest.approx(2.0 / 1.02, rel=1e-6)


def test_missing_garbled_and_incomplete_inputs_fail(tmp_path):
    assert trim_post.main(["post", str(tmp_path)]) == 1
    sweep = tmp_path / "trim_vs.txt"
    sweep.write_text("".join(f"{code} {0.47 - 0.0038 * code}\n" for code in range(64)))
    (tmp_path / "run.log").write_text("step_code0_mv = 4.1\nstep_code32_mv = 6.0\n")
    assert trim_post.main(["post", str(tmp_path)]) == 1
    (tmp_path / "run.log").write_text("step_code0_mv = 4.1\nstep_code32_mv = 6.0\n"
                                      "step_code63_mv = 7.9\n")
    assert trim_post.main(["post", str(tmp_path)]) == 0
    sweep.write_text("0 0.4\n1 nonsense\n")
    assert trim_post.main(["post", str(tmp_path)]) == 1


def full_record(steps_mv, path):
    """Early bin of the full transient: eight equal drops at each code."""
    time = np.arange(0.0, 64 * 300.0, 0.5)
    early = np.full_like(time, 3.3)
    for code, step in enumerate(steps_mv):
        start = code * 300.0
        for inject in range(8):
            early[time >= start + 123.0 + 20.0 * inject] -= step * 1e-3
        early[time >= start + 300.0] = 3.3
    np.savetxt(path, np.column_stack([time * 1e-9, early]))


def test_full_transient_known_steps(tmp_path):
    steps = 4.0 + 0.07 * np.arange(64)
    steps[40] += 0.02
    full_record(steps, tmp_path / "trim_full.txt")
    read = trim_post.full_steps(tmp_path / "trim_full.txt")
    assert read == pytest.approx(steps, abs=1e-9)
    result = trim_post.full_figures(read)
    assert result["lsb_pct"] == pytest.approx(0.09 / 6.0 * 100, rel=1e-6)
    assert result["span_down_pct"] == pytest.approx(0.07 * 32 / steps[32] * 100, rel=1e-6)
    assert result["monotonic"] == 1.0


def test_full_transient_short_or_missing_record_fails(tmp_path):
    np.savetxt(tmp_path / "trim_full.txt", np.column_stack([[0.0, 1e-6], [3.3, 3.2]]))
    with pytest.raises(trim_post.MeasurementError):
        trim_post.full_steps(tmp_path / "trim_full.txt")
    assert trim_post.main(["post", "--full", str(tmp_path / "none")]) == 1
