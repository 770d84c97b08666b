# ----------------------------------------------------------------------------
# test_model.py                     known answers of the channel model
# ----------------------------------------------------------------------------
import json
import math

import pytest

from todrik import model


def parameters(**changes):
    """A channel whose step is 3.0 + 0.1 * code mV, with nothing else."""
    values = dict(
        vs=[0.5 - 0.001 * code for code in range(model.CODES)],
        tap=[1.5 - 0.001 * code for code in range(model.CODES)],
        vsref=[0.5 - 0.001 * code for code in range(model.CODES)],
        gain=0.1, end_level=0.53, coupling=0.0, compression=(0.0, 0.0),
        late_ratio=1.0, inject_ratio=1.0,
        kick=[(5e-9, 0.0), (40e-9, 0.0)], kick_swing=0.1,
        reset_noise=1e-4, follower_noise=2e-4, leakage=1e-12, bin_capacitance=500e-15,
    )
    values.update(changes)
    return model.Parameters(**values)


# ---------------------------------------------------------------- equations
def test_step_of_the_linear_channel():
    channel = model.Channel(parameters())
    assert channel.step(0) == pytest.approx(3.0e-3)
    assert channel.step(30) == pytest.approx(6.0e-3)


def test_twice_the_gain_gives_twice_the_step():
    single = model.Channel(parameters())
    double = model.Channel(parameters(gain=0.2))
    for code in (0, 17, 63):
        assert double.step(code) == pytest.approx(2 * single.step(code))


def test_a_higher_vs_lowers_the_step():
    channel = model.Channel(parameters())
    assert channel.step(30, vs_shift=0.001) == pytest.approx(5.9e-3)
    assert channel.step(30, vs_shift=-0.001) == pytest.approx(6.1e-3)


def test_calibration_keeps_the_largest_code_within_the_target():
    # steps of 3.05 + 0.1 * code mV: 32 of them stay within 192 mV up to code 29
    assert model.Channel(parameters(end_level=0.5305)).calibrate() == 29
    # injects 2 % weaker than SPAD events let the search go one code higher
    assert model.Channel(parameters(end_level=0.5305, inject_ratio=0.98)).calibrate() == 30


def test_a_kick_lowers_the_steps_that_follow():
    kicked = model.Channel(parameters(kick=[(5e-9, 0.002), (40e-9, 0.001)]))
    steps = kicked.steps(30, [0.0, 20e-9])
    assert steps[0] == pytest.approx(6.0e-3)
    assert steps[1] < steps[0]


def test_compression_through_two_points():
    c1, c2 = model.quadratic_through([(0.4, 0.99), (0.8, 0.96)])
    assert 1 + c1 * 0.4 + c2 * 0.16 == pytest.approx(0.99)
    assert 1 + c1 * 0.8 + c2 * 0.64 == pytest.approx(0.96)


def test_no_compression_gives_no_inl():
    assert model.Channel(parameters()).inl(30) == pytest.approx(0.0, abs=1e-9)


def test_compression_gives_inl():
    channel = model.Channel(parameters(compression=(-0.05, 0.0)))
    assert abs(channel.inl(30)) > 0.1


def test_droop_of_a_known_leak():
    # 1 pA for 20 us on 500 fF is 40 uV
    assert model.Channel(parameters()).droop() == pytest.approx(40e-6)


def test_read_noise_adds_in_quadrature():
    channel = model.Channel(parameters(reset_noise=3e-4, follower_noise=4e-4))
    assert channel.read_noise() == pytest.approx(5e-4)


# ---------------------------------------------------------------- signs and worsts
def test_error_sign():
    assert model.error_pct(2.0, 1.0) == pytest.approx(100.0)
    assert model.error_pct(1.0, 2.0) == pytest.approx(-50.0)


def test_worst_is_picked_in_both_orders():
    assert model.worst([0.5, -2.0]) == -2.0
    assert model.worst([-2.0, 0.5]) == -2.0
    assert model.worst([2.0, -0.5]) == 2.0
    assert model.worst([-0.5, 2.0]) == 2.0


def test_late_bin_mismatch_shows_in_the_ratio():
    equal = model.Channel(parameters(leakage=0.0))
    low = model.Channel(parameters(leakage=0.0, late_ratio=0.98))
    assert equal.ratio_errors(30, (64,))[0][1] == pytest.approx(0.0, abs=1e-9)
    assert low.ratio_errors(30, (64,))[0][1] == pytest.approx(-2.0)


# ---------------------------------------------------------------- bad input
def test_missing_input_fails(tmp_path):
    data = parameters().__dict__.copy()
    del data["gain"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.Parameters.load(str(path))


def test_garbled_input_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"vs": [0.3, 0.2')
    with pytest.raises(model.ModelError):
        model.Parameters.load(str(path))


def test_short_sweep_fails():
    with pytest.raises(model.ModelError):
        parameters(vs=[0.3] * 10)


def test_not_a_number_fails():
    with pytest.raises(model.ModelError):
        parameters(gain=math.nan)
    with pytest.raises(model.ModelError):
        parameters(end_level="high")


def test_a_code_outside_the_range_fails():
    with pytest.raises(model.ModelError):
        model.Channel(parameters()).step(64)


def test_saved_parameters_load_back(tmp_path):
    path = tmp_path / "parameters.json"
    parameters(end_level=0.5305).save(str(path))
    assert model.Channel(model.Parameters.load(str(path))).calibrate() == 29
