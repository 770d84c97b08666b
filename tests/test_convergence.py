# ----------------------------------------------------------------------------
# test_convergence.py             refined decks and the convergence verdict
# ----------------------------------------------------------------------------

import pytest

from todrik import convergence

DECK = """* title
.options reltol=1e-3 trtol=1 klu
.tran 0.5n {first + 16 * 40n} 0 0.5n
.control
  tran 10p 262n 0 20p
option reltol=1e-6
.endc
"""


def test_refined_deck_halves_every_largest_step_and_tightens_reltol():
    text = convergence.refine(DECK, "deck")
    assert ".options reltol=0.000333 trtol=1 klu" in text
    assert ".tran 0.5n {first + 16 * 40n} 0 2.5e-10" in text
    assert "  tran 10p 262n 0 1e-11" in text
    # a control-section option is the deck's own, for one analysis
    assert "option reltol=1e-6" in text


@pytest.mark.parametrize("deck", [
    ".options reltol=1e-3\n.tran 1n 10u\n",
    ".tran 1n 10u 0 1n\n",
    ".options reltol=1e-3\n.op\n",
])
def test_deck_without_largest_step_reltol_or_transient_fails(deck):
    with pytest.raises(convergence.ConvergenceError):
        convergence.refine(deck, "deck")


def test_verdict_in_both_directions():
    config = {"spec": [{"figure": "bench.width_ns", "min": 2.0, "max": 3.0}]}
    rows = convergence.compare(config, "bench", {"width_ns": 2.50, "other": 1.0},
                               {"width_ns": 2.54, "other": 7.0})
    verdicts = {row[0]: row[5] for row in rows}
    assert verdicts["bench.width_ns"] == "converged"
    assert verdicts["bench.other"] == "reported"
    rows = convergence.compare(config, "bench", {"width_ns": 2.56}, {"width_ns": 2.50})
    assert rows[0][5] == "NOT CONVERGED"


def test_relative_tolerance_of_a_step():
    rows = convergence.compare({"spec": []}, "channel", {"step_mv": 6.0}, {"step_mv": 6.017})
    assert rows[0][5] == "converged"
    rows = convergence.compare({"spec": []}, "channel", {"step_mv": 6.019}, {"step_mv": 6.0})
    assert rows[0][5] == "NOT CONVERGED"


def test_missing_refined_figure_fails():
    with pytest.raises(convergence.ConvergenceError):
        convergence.compare({"spec": []}, "bench", {"a": 1.0}, {})


def test_deciding_trial_is_the_first_bit_apart():
    assert convergence.deciding_trial(35, 35) is None
    assert convergence.deciding_trial(35, 34) == 6
    assert convergence.deciding_trial(34, 35) == 6
    assert convergence.deciding_trial(31, 32) == 1
    assert convergence.deciding_trial(40, 44) == 4


def test_codes_one_apart_converge_only_within_the_shift():
    base = {"code": 35.0, "trial_fall_mv_6": 192.10}
    within = {"code": 34.0, "trial_fall_mv_6": 191.95}
    rows = convergence.search_rows("channel", base, within)
    assert rows[0][5].startswith("converged")
    assert rows[1][1] == pytest.approx(0.10)
    assert rows[1][3] == pytest.approx(-0.15)
    # a margin larger than the shift cannot flip the decision
    outside = {"code": 34.0, "trial_fall_mv_6": 192.05}
    assert convergence.search_rows("channel", base, outside)[0][5].startswith("NOT CONVERGED")
    # two codes apart never converge, however small the margin
    far = {"code": 37.0, "trial_fall_mv_4": 191.0}
    assert convergence.search_rows("channel", {"code": 35.0, "trial_fall_mv_4": 192.01},
                                   far)[0][5].startswith("NOT CONVERGED")
    assert convergence.search_rows("channel", {"code": 33.0}, {"code": 33.0})[0][5] == "converged"


def test_codes_apart_without_trial_falls_fail():
    with pytest.raises(convergence.ConvergenceError):
        convergence.search_rows("channel", {"code": 35.0}, {"code": 34.0})


def test_forced_channel_ties_every_code_pin():
    top = "".join(f"xout_code{bit} b_code{bit}       vss vss vdd18 vdd18 code{bit} buf\n"
                  for bit in range(6)) + "xout_done  b_cal_done vss\n"
    tied = convergence.forced_channel(top, 37)
    assert "xout_code0 vdd18" in tied and "xout_code2 vdd18" in tied
    assert "xout_code5 vdd18" in tied and "xout_code1 vss" in tied
    assert "xout_code3 vss" in tied and "xout_code4 vss" in tied
    assert "xout_done  b_cal_done" in tied
    with pytest.raises(convergence.ConvergenceError):
        convergence.forced_channel(top, 64)
    with pytest.raises(convergence.ConvergenceError):
        convergence.forced_channel(top.replace("b_code3", "d_code3"), 37)
