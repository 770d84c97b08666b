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
