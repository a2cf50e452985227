import pytest

from cacmatch import mismatch, spice
from cacmatch.mismatch import MismatchError

from conftest import CASES

SAMPLES = 200


@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    return mismatch.monte_carlo(tmp_path_factory.mktemp("kit"), 2, 2, samples=SAMPLES, seed=1)


def test_kit_value():
    read = mismatch.kit_ac("ihp-sg13g2")
    assert read.ac_pct_um == 1.0
    assert read.library == "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"
    assert read.parameter == "cap_carea_mm"
    assert read.parameter_line < read.applied_lines[0]


def test_other_values_parse():
    assert mismatch.kit_ac(models=CASES / "mismatch_double.lib").ac_pct_um == 2.0
    assert mismatch.kit_ac(models=CASES / "mismatch_swapped.lib").ac_pct_um == 1.0


@pytest.mark.parametrize("case, message", [
    ("mismatch_garbled", r"mismatch_garbled.lib:3: agauss line not parsed"),
    ("mismatch_nominal", r"mismatch_nominal.lib:3: agauss nominal is 2"),
    ("mismatch_unscaled", r"mismatch_unscaled.lib:4: .*unparsed"),
    ("mismatch_no_cmim", r"mismatch_no_cmim.lib: no cap_cmim subcircuit"),
    ("mismatch_never_applied", r"mismatch_never_applied.lib:3: cap_carea_mm is never applied"),
])
def test_bad_libraries_fail(case, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.kit_ac(models=CASES / f"{case}.lib")


def test_missing_library_and_kit(tmp_path):
    with pytest.raises(MismatchError, match="mismatch library missing: .*capacitors_mod_mismatch.lib"):
        mismatch.kit_ac(models=tmp_path)
    with pytest.raises(MismatchError, match="unknown kit 'nokit'; known kits: ihp-sg13g2"):
        mismatch.kit_ac("nokit")


def test_kit_monte_carlo(kit_run):
    read = mismatch.kit_ac().ac_pct_um
    assert kit_run.count == SAMPLES
    assert kit_run.mean == pytest.approx(6.32e-15, rel=0.01)
    assert mismatch.agrees(read, kit_run.ac_pct_um, SAMPLES)
    assert not mismatch.agrees(2 * read, kit_run.ac_pct_um, SAMPLES)
    assert not mismatch.agrees(read / 2, kit_run.ac_pct_um, SAMPLES)


def test_seed(kit_run, tmp_path):
    again = mismatch.monte_carlo(tmp_path / "again", 2, 2, samples=SAMPLES, seed=1)
    other = mismatch.monte_carlo(tmp_path / "other", 2, 2, samples=SAMPLES, seed=2)
    assert again.ac_pct_um == kit_run.ac_pct_um
    assert other.ac_pct_um != kit_run.ac_pct_um


def test_stated_monte_carlo(tmp_path):
    run = mismatch.monte_carlo(tmp_path, 2, 2, samples=SAMPLES, seed=1, ac=2.0)
    assert mismatch.agrees(2.0, run.ac_pct_um, SAMPLES)
    assert not mismatch.agrees(1.0, run.ac_pct_um, SAMPLES)
    deck = run.deck.read_text()
    assert "agauss(0, 0.01, 1)" in deck
    assert deck.count("cmismatch ") == 1 and deck.count(" 0 stated_unit\n") == SAMPLES
    assert " cap_typ\n" in deck and "cap_typ_mismatch" not in deck


def test_chi_square_table():
    assert mismatch.chi_square(0.975, 199) == pytest.approx(239.96, abs=0.05)
    assert mismatch.chi_square(0.025, 199) == pytest.approx(161.83, abs=0.05)
    low, high = mismatch.interval(1.0, 200)
    assert low == pytest.approx(0.911, abs=0.001)
    assert high == pytest.approx(1.109, abs=0.001)


def test_interval_ends():
    low, high = mismatch.interval(1.0, 200)
    assert mismatch.agrees(low * 1.001, 1.0, 200)
    assert not mismatch.agrees(low * 0.999, 1.0, 200)
    assert mismatch.agrees(high * 0.999, 1.0, 200)
    assert not mismatch.agrees(high * 1.001, 1.0, 200)


def test_interval_refuses():
    with pytest.raises(MismatchError, match="at least 3 samples"):
        mismatch.interval(1.0, 2)
    with pytest.raises(MismatchError, match="must be positive"):
        mismatch.interval(-1.0, 200)
    with pytest.raises(MismatchError, match="must be positive"):
        mismatch.agrees(-1.0, 1.0, 200)


def test_short_log_fails(monkeypatch, tmp_path):
    log = "average = 6.32e-15\nspread = 3.2e-17\n"
    monkeypatch.setattr(spice, "run", lambda deck, folder: (log, 0.1))
    with pytest.raises(spice.SpiceError, match="printed no count"):
        mismatch.monte_carlo(tmp_path, 2, 2)
    monkeypatch.setattr(spice, "run", lambda deck, folder: ("count = 199\n" + log, 0.1))
    with pytest.raises(MismatchError, match="counted 199 samples, not 200"):
        mismatch.monte_carlo(tmp_path, 2, 2)
