import shutil

import numpy as np
import pytest

from cacmatch import model, split_agreement
from cacmatch.agreement import AgreementError

from conftest import CASES, ROOT, SUMMARY

CASE = CASES / "cdac12_split_ideal.spice"
BUILD = ROOT / "build" / "split_agreement"


@pytest.fixture(scope="session")
def case():
    return split_agreement.read_case(CASE)


@pytest.fixture(scope="session")
def compared():
    """Every row of the split table, run once, and printed at the end of the session."""
    shutil.rmtree(BUILD, ignore_errors=True)
    rows, runs = split_agreement.compare(CASE, BUILD)
    SUMMARY.append(f"agreement of the split model with ngspice on {CASE.name}\n{split_agreement.table(rows, runs)}")
    return {row.key: row for row in rows}


def assert_agrees(row):
    assert row.agrees, f"{row.figure}: predicted {row.predicted:.6g}, simulated {row.simulated:.6g} {row.unit}, " \
                       f"band {row.band} ({row.note})"


def test_case_is_its_generator_output(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert CASE.read_text() == split_agreement.case_text()


def test_case_as_read(case):
    assert [len(case.units[name]) for name in split_agreement.UPPER] == [1, 1, 2, 4, 8, 16, 32]
    assert [len(case.units[name]) for name in split_agreement.LOWER] == [1, 2, 4, 8, 16, 32]
    upper_unit = case.units["r"][0][1]
    lower_unit = case.units["0"][0][1]
    bridge = model.bridge_for(upper_unit, lower_unit, 63, case.parasitic[1])
    assert case.bridge[1] == pytest.approx(bridge, rel=1e-3)
    assert case.parasitic[1] == pytest.approx(20e-15)
    for name in split_agreement.NAMES:
        for role in ("up", "down", "input"):
            tau = case.ohms[name][role] * case.capacitance(name)
            assert tau == pytest.approx(split_agreement.TAU, rel=1e-3)


# rows of the table

def test_weights_without_unit_errors(compared):
    assert_agrees(compared["weights"])


@pytest.mark.parametrize("figure", ["DNL", "INL"])
def test_linearity_for_fixed_unit_errors(compared, figure):
    assert_agrees(compared[figure.lower()])


def test_levels_of_the_first_seven_decisions(compared):
    assert_agrees(compared["levels"])


def test_lower_span_against_the_parasitic(compared):
    assert_agrees(compared["parasitic"])


# predictions

def test_level_states_give_the_thresholds(case):
    weights = split_agreement.predicted_weights(case)
    states = split_agreement.level_states()
    summed = [sum(weights[index] for index in plates) for plates in states]
    assert len(states) == 127
    assert np.allclose(summed, split_agreement.predicted_levels(weights), rtol=1e-12, atol=0)
    assert all(5 in plates for plates in states[:63]) and not any(5 in plates for plates in states[63:])


def test_hand_slope_at_the_plan_sizes(case):
    slope = split_agreement.hand_slope(case) * 1e-15
    assert -0.02 < slope < -0.01


def test_unit_errors_are_fixed(case):
    errors = split_agreement.unit_errors(case)
    assert len(errors) == 127
    assert errors == split_agreement.unit_errors(case)


# the reader

def test_missing_case_refused(tmp_path):
    with pytest.raises(AgreementError, match="does not exist"):
        split_agreement.read_case(tmp_path / "nothing.spice")


@pytest.mark.parametrize("name, message", [
    ("cdac12_split_garbled.spice", "unparsed line"),
    ("cdac12_split_no_bridge.spice", "one bridge capacitor"),
    ("cdac12_split_no_parasitic.spice", "one parasitic capacitor"),
    ("cdac12_split_unit_missing.spice", "b11 holds 31 units, not 32"),
])
def test_garbled_case_refused(name, message):
    with pytest.raises(AgreementError, match=message):
        split_agreement.read_case(CASES / name)


# bands and worst picks

def test_weight_just_past_its_band(case):
    predicted = split_agreement.predicted_weights(case)
    inside, outside = predicted.copy(), predicted.copy()
    inside[3] *= 1 + 0.5e-4
    outside[3] *= 1 + 2e-4
    assert split_agreement.weights_row(predicted, inside).agrees
    assert not split_agreement.weights_row(predicted, outside).agrees


@pytest.mark.parametrize("moved, named", [(0, "bit 0"), (12, "bit 11")])
def test_worst_weight_in_both_orders(case, moved, named):
    predicted = split_agreement.predicted_weights(case)
    simulated = predicted * (1 + 2e-5)
    simulated[moved] = predicted[moved] * (1 + 4e-5)
    assert split_agreement.weights_row(simulated, predicted).figure.startswith(f"weight of {named},")


def test_linearity_just_past_its_band(case):
    predicted = split_agreement.predicted_weights(case)
    lsb = predicted[6] / 64
    inside, outside = predicted.copy(), predicted.copy()
    inside[7] += 0.005 * lsb
    outside[7] += 0.02 * lsb
    assert all(row.agrees for row in split_agreement.linearity_rows(inside, predicted))
    assert not split_agreement.linearity_rows(outside, predicted)[0].agrees


@pytest.mark.parametrize("got, want, code", [([0.1, 0.5, 0.2], [0.1, 0.2, 0.2], 2),
                                             ([0.5, 0.1, 0.2], [0.2, 0.1, 0.2], 1),
                                             ([0.1, 0.2, -0.5], [0.1, 0.2, 0.2], 3)])
def test_furthest_code_in_both_orders(got, want, code):
    assert split_agreement.furthest_code(got, want) == code


@pytest.mark.parametrize("got, want", [([0.1], [0.1, 0.2]), ([], []), ([float("nan")], [0.1])])
def test_furthest_code_refuses_garbled_figures(got, want):
    with pytest.raises(AgreementError):
        split_agreement.furthest_code(got, want)


def test_levels_just_past_their_band():
    predicted = np.arange(1.0, 128.0)
    inside, outside = predicted.copy(), predicted.copy()
    inside[40] += 0.009
    outside[40] += 0.011
    assert split_agreement.levels_row(inside, predicted, 1.0).agrees
    row = split_agreement.levels_row(outside, predicted, 1.0)
    assert not row.agrees and row.figure.startswith("level 41 of 127")


@pytest.mark.parametrize("moved", [3, 120])
def test_furthest_level_in_both_orders(moved):
    predicted = np.arange(1.0, 128.0)
    simulated = predicted + 0.001
    simulated[moved] += 0.002
    assert split_agreement.levels_row(simulated, predicted, 1.0).figure.startswith(f"level {moved + 1} of 127")


def test_slope_just_past_its_band():
    hand = -0.015e15
    assert split_agreement.parasitic_row((63.0, 63.0 - 2 * 0.015 * 1.09), (19e-15, 21e-15), hand).agrees
    assert not split_agreement.parasitic_row((63.0, 63.0 - 2 * 0.015 * 1.11), (19e-15, 21e-15), hand).agrees
    assert not split_agreement.parasitic_row((63.0, 63.0 - 2 * 0.015 * 0.89), (19e-15, 21e-15), hand).agrees
