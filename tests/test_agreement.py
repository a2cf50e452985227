import math
import shutil

import numpy as np
import pytest

from cacmatch import agreement, model, size, spice

from conftest import CASES, ROOT, SUMMARY

CASE = CASES / "cdac8_ideal.spice"
BUILD = ROOT / "build" / "agreement"


@pytest.fixture(scope="session")
def case():
    return agreement.read_case(CASE)


@pytest.fixture(scope="session")
def compared():
    """Every row of the agreement table, run once, and printed at the end of the session."""
    shutil.rmtree(BUILD, ignore_errors=True)
    rows, timing = agreement.compare(CASE, BUILD)
    SUMMARY.append(f"agreement of the tool with ngspice on {CASE.name}\n{agreement.table(rows, timing)}")
    return {row.key: row for row in rows}


def assert_agrees(row):
    assert row.agrees, f"{row.figure}: predicted {row.predicted:.6g}, simulated {row.simulated:.6g} {row.unit}, " \
                       f"band {row.band} ({row.note})"


def test_case_is_its_generator_output():
    assert CASE.read_text() == agreement.case_text()


def test_case_as_read(case):
    assert case.bits == 8
    assert case.total() == pytest.approx(256 * 10e-15)
    assert case.branches["7"].ohms == {"up": 301.0, "down": 201.0, "input": 101.0}
    assert case.branches["0"].ohms == {"up": 9601.0, "down": 6401.0, "input": 3201.0}
    assert case.top_ohms == 51.0


def test_weights_without_mismatch(compared):
    assert_agrees(compared["weights"])


@pytest.mark.parametrize("figure", ["DNL", "INL"])
def test_linearity_for_fixed_unit_errors(compared, figure):
    assert_agrees(compared[figure.lower()])


def test_sampled_noise(compared):
    assert_agrees(compared["noise"])


def test_sampled_noise_with_the_switches_as_drawn(case, tmp_path):
    assert_agrees(agreement.noise_row(case, tmp_path, drawn=True))


def test_ngspice_closes_a_switch_in_ac(tmp_path):
    # 1 kohm into 1 pF through a closed switch: a gain of 0.99998 at 1 MHz and sqrt(kT/C) = 64.36 uV
    log, _ = spice.run(CASES / "switch_ac.sp", tmp_path)
    values = spice.printed(log, ["gain", "vn"])
    assert values["gain"] == pytest.approx(1 / math.sqrt(1 + (2 * math.pi * 1e6 * 1e3 * 1e-12) ** 2), rel=1e-4)
    assert values["vn"] == pytest.approx(math.sqrt(size.BOLTZMANN * 300.15 / 1e-12), rel=0.01)


def test_settling(compared):
    assert_agrees(compared["settling"])


def test_switching_energy(compared):
    assert_agrees(compared["energy"])


def test_monte_carlo_inside_the_model_interval(compared):
    assert_agrees(compared["monte_carlo"])


# predictions against hand figures

def test_closed_form_energy():
    # one bit and its termination: the bit rises to VREF while the top plate rises by VREF / 2,
    # so it draws C VREF / 2 from VREF, C VREF^2 / 2
    assert agreement.closed_form_energy(1) == 0.5
    for bits in (3, 8, 10):
        assert agreement.closed_form_energy(bits) == pytest.approx(model.conventional_energy(bits, False), rel=1e-12)


def test_settling_of_one_pole():
    # 1 kohm into 1 pF in series with 1 pF held at 1 mohm: one pole of 0.5 ns, a step of 0.5 V,
    # inside 1 mV after ln(500) time constants
    time = model.step_settling([1e3, 1e-3], [1e-12, 1e-12], 0, 0, 1.0, 1e-3)
    assert time == pytest.approx(0.5e-9 * math.log(500), rel=1e-5)
    # the same with 1 pF from the top plate to ground: 2/3 ns, a step of 1/3 V
    time = model.step_settling([1e3, 1e-3], [1e-12, 1e-12], 1e-12, 0, 1.0, 1e-3)
    assert time == pytest.approx(2e-9 / 3 * math.log(1 / 3e-3), rel=1e-5)


def test_settling_swaps_with_the_stepped_branch():
    # the slower branch stepped settles later than the faster one
    slow = model.step_settling([2e3, 1e3], [1e-12, 1e-12], 0.1e-12, 0, 1.0, 1e-3)
    fast = model.step_settling([2e3, 1e3], [1e-12, 1e-12], 0.1e-12, 1, 1.0, 1e-3)
    assert slow > fast
    assert model.step_settling([1e3, 2e3], [1e-12, 1e-12], 0.1e-12, 1, 1.0, 1e-3) == pytest.approx(slow)


@pytest.mark.parametrize("ohms, farads, grounded, stepped", [
    ([1e3], [1e-12], 0, 0), ([1e3, 1e3], [1e-12], 0, 0), ([1e3, -1e3], [1e-12, 1e-12], 0, 0),
    ([1e3, 1e3], [1e-12, 0], 0, 0), ([1e3, 1e3], [1e-12, 1e-12], -1e-12, 0), ([1e3, 1e3], [1e-12, 1e-12], 0, 2)])
def test_settling_refuses_a_garbled_network(ohms, farads, grounded, stepped):
    with pytest.raises(model.ModelError):
        model.step_settling(ohms, farads, grounded, stepped, 1.0, 1e-3)


def test_predicted_weights_with_unit_errors(case):
    errors = {"c7_0": 0.5}
    weights = agreement.predicted_weights(case, errors)
    assert weights[7] == pytest.approx(128.5 / 256.5)
    assert weights[0] == pytest.approx(1 / 256.5)


def test_model_interval_is_ordered():
    low, high = agreement.model_interval(8, 0.01, sets=200)
    assert 0 < low < high


# checks of the harness

@pytest.mark.parametrize("simulated, predicted, worst", [([1.0, 2.1, 4.0], [1.0, 2.0, 4.0], 1),
                                                         ([1.1, 2.0, 4.0], [1.0, 2.0, 4.0], 0),
                                                         ([1.0, 2.0, 4.4], [1.0, 2.0, 4.0], 2)])
def test_worst_apart_in_both_orders(simulated, predicted, worst):
    assert agreement.worst_apart(simulated, predicted) == worst


@pytest.mark.parametrize("simulated, predicted", [([1.0], [1.0, 2.0]), ([], []), ([1.0], [0.0]),
                                                  ([float("nan")], [1.0])])
def test_worst_apart_refuses_garbled_figures(simulated, predicted):
    with pytest.raises(agreement.AgreementError):
        agreement.worst_apart(simulated, predicted)


def test_band_just_past_its_limit():
    assert agreement.relative(1.0499, 1.0) <= agreement.BANDS["noise"] < agreement.relative(1.0501, 1.0)
    assert agreement.relative(0.9501, 1.0) <= agreement.BANDS["noise"] < agreement.relative(0.9499, 1.0)
    with pytest.raises(agreement.AgreementError):
        agreement.relative(1.0, 0.0)


def test_levels_give_the_model_linearity():
    weights = np.array([1.0, 2.1, 3.9, 8.05])
    levels = model.levels(weights)
    order = np.argsort(levels)
    dnl, inl = agreement.levels_linearity(levels[order])
    want_dnl, want_inl = model.linearity(weights)
    assert np.allclose(dnl, want_dnl) and np.allclose(inl, want_inl)


@pytest.mark.parametrize("levels", [[0.0, 1.0, 3.0, 2.0, 4.0], [0.0, 1.0, 2.0, float("nan"), 4.0], [0.0, 1.0],
                                    [0.0, 0.0, 1.0, 2.0, 3.0]])
def test_levels_refused_when_not_rising(levels):
    with pytest.raises(agreement.AgreementError):
        agreement.levels_linearity(levels)


def settling_record(folder, times, values):
    np.savetxt(folder / "settling.txt", np.column_stack([times, values]))


def test_settling_read_from_a_record(tmp_path):
    # one pole of 1 ns from 0 to 0.5 V at 10 ns: inside 1 mV after ln(500) ns
    times = np.linspace(0, 40e-9, 40001)
    values = np.where(times < 10e-9, 0, 0.5 * (1 - np.exp(-(times - 10e-9) / 1e-9)))
    settling_record(tmp_path, times, values)
    assert agreement.measured_settling(tmp_path, 10e-9, 0.5, 1e-3) == pytest.approx(math.log(500) * 1e-9, rel=1e-3)


def test_settling_refuses_a_short_record(tmp_path):
    times = np.linspace(0, 15e-9, 15001)
    settling_record(tmp_path, times, np.where(times < 10e-9, 0, 0.5 * (1 - np.exp(-(times - 10e-9) / 1e-9))))
    with pytest.raises(agreement.AgreementError):
        agreement.measured_settling(tmp_path, 10e-9, 0.5, 1e-3)


def test_settling_refuses_a_missing_step(tmp_path):
    times = np.linspace(0, 40e-9, 4001)
    settling_record(tmp_path, times, np.zeros_like(times))
    with pytest.raises(agreement.AgreementError):
        agreement.measured_settling(tmp_path, 10e-9, 0.5, 1e-3)


def test_settling_refuses_a_garbled_record(tmp_path):
    (tmp_path / "settling.txt").write_text("0 0.1\n1e-9 volts\n")
    with pytest.raises(agreement.AgreementError):
        agreement.measured_settling(tmp_path, 10e-9, 0.5, 1e-3)
    with pytest.raises(agreement.AgreementError):
        agreement.measured_settling(tmp_path / "missing", 10e-9, 0.5, 1e-3)


def test_waveform_refused_when_it_goes_back():
    assert agreement.pwl([(0, 0), (0, 0), (1e-9, 1.2)]) == "pwl(0 0 1e-09 1.2)"
    with pytest.raises(agreement.AgreementError):
        agreement.pwl([(0, 0), (2e-9, 1.2), (1e-9, 0)])
    with pytest.raises(agreement.AgreementError):
        agreement.pwl([(0, 0), (1e-9, 1.2), (1e-9, 0)])


def garbled(tmp_path, old, new):
    path = tmp_path / "case.spice"
    text = CASE.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("c7_127 top b7 10f\n", "", "b7 holds 127 units"),
    ("rupt vrefp nupt", "rupt vcm nupt", "bt is switched to vcm"),
    ("rtop vcm ntop", "rtop vdd ntop", "ends on vdd"),
    ("c0_0 top b0 10f", "c0_0 top b0 ten", "no value"),
    (".model low sw vt=-0.6 vh=0 ron=1 roff=1e+12", ".model low sw vt=-0.6", "vt, ron and roff"),
    ("sdn3 ndn3 b3 dn3 0 high", "sdn3 ndn3 b3 dn3 0 closed", "no .model closed"),
    ("rin5 vin nin5 400", "lin5 vin nin5 4n", "unparsed line"),
    (".ends cdac8_ideal", "", "no complete .subckt"),
    ("rdn2 vrefn ndn2 6400\nsdn2 ndn2 b2 dn2 0 high\n", "", "b2 has no down switch"),
])
def test_garbled_case_refused(tmp_path, old, new, message):
    with pytest.raises(agreement.AgreementError, match=message):
        agreement.read_case(garbled(tmp_path, old, new))


def test_missing_case_refused(tmp_path):
    with pytest.raises(agreement.AgreementError, match="does not exist"):
        agreement.read_case(tmp_path / "nothing.spice")


def test_linearised_cell_follows_the_controls(case):
    text = agreement.linearised(case, agreement.sampling_controls(case.bits))
    assert "rsin7 nin7 b7 1\n" in text and "rsdn7 ndn7 b7 1e+12" in text and "rsup7 nup7 b7 1e+12" in text
    assert "rstop ntop top 1\n" in text and ".model" not in text
    controls = dict(agreement.sampling_controls(case.bits), up7=0.0, sample=0.0)
    text = agreement.linearised(case, controls)
    assert "rsup7 nup7 b7 1\n" in text and "rsin7 nin7 b7 1e+12" in text
    with pytest.raises(agreement.AgreementError, match="control"):
        agreement.linearised(case, {"sample": 1.2})
