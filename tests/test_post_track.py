from math import log

import numpy as np
import pytest

from cacmatch import post

STEP = 10e-12
VREF = 1.2
BITS = 10
# a quarter of the differential LSB, the band that the post holds by default
BAND = 0.25 * 2 * VREF / 2 ** BITS
START = 20e-9
CLEAN_LOG = "Circuit: * track\nngspice-45 done\n"


def record(end=80e-9, tau_p=1e-9, tau_n=1e-9, swing=VREF, offset=0.0):
    """An input of side P that crosses the middle of its step from VREFN to VREFP at START, and the
    error of each side that starts there at the step's full size and decays with its own time
    constant."""
    time = np.arange(0, end + STEP / 2, STEP)
    elapsed = np.maximum(time - START, 0)
    ramp = np.clip((time - START) / 0.5e-9 + 0.5, 0, 1)
    after = time > START
    error_p = np.where(after, -swing * np.exp(-elapsed / tau_p), 0.0) + offset
    error_n = np.where(after, swing * np.exp(-elapsed / tau_n), 0.0)
    return time, {"vinp": swing * ramp, "ep": error_p, "en": error_n,
                  "vrefp": np.full_like(time, VREF), "vrefn": np.zeros_like(time)}


def write(folder, time, vectors, names=("vinp", "ep", "en", "vrefp", "vrefn")):
    lines = ["".join(f" {number:.10e} " for name in names for number in (time[row], vectors[name][row]))
             for row in range(len(time))]
    (folder / "track.txt").write_text("\n".join(lines) + "\n")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    return tmp_path


def run(capsys, *options):
    code = post.main(["track", *options])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, err


def test_settling_of_one_pole(capsys, folder):
    # both sides decay together, so the differential error starts at twice the swing
    write(folder, *record(tau_p=1e-9, tau_n=1e-9))
    code, figures, err = run(capsys)
    assert code == 0, err
    assert figures["track_settle_ns"] == pytest.approx(1.0 * log(2 * VREF / BAND), rel=2e-3)


def test_slower_side_sets_the_figure_in_either_order(capsys, folder):
    write(folder, *record(tau_p=2e-9, tau_n=1e-9))
    first = run(capsys)[1]["track_settle_ns"]
    write(folder, *record(tau_p=1e-9, tau_n=2e-9))
    second = run(capsys)[1]["track_settle_ns"]
    assert first == pytest.approx(second, rel=1e-6)
    # the slower side alone leaves the band last, after 2 ns times log(swing/band)
    assert first == pytest.approx(2.0 * log(VREF / BAND), rel=5e-3)


@pytest.mark.parametrize("share, settle", [(1.02, 20e-9), (0.98, 5e-9)])
def test_band_edge_either_side(capsys, folder, share, settle):
    # an error that leaves the full step 5 ns after the input's edge and then sits just outside or
    # just inside the band until 20 ns after it
    time, vectors = record()
    elapsed = time - START
    plateau = np.where(elapsed < 20e-9, -share * BAND, 0.0)
    vectors["ep"] = np.where(elapsed < 0, 0.0, np.where(elapsed < 5e-9, -VREF, plateau))
    vectors["en"] = np.zeros_like(time)
    write(folder, time, vectors)
    code, figures, err = run(capsys)
    assert code == 0, err
    assert figures["track_settle_ns"] == pytest.approx(settle * 1e9, abs=0.02)


def test_a_static_offset_does_not_count(capsys, folder):
    write(folder, *record(offset=3e-3))
    code, figures, err = run(capsys)
    assert code == 0, err
    assert figures["track_settle_ns"] == pytest.approx(1.0 * log(2 * VREF / BAND), rel=2e-3)


def test_single_side(capsys, folder):
    write(folder, *record(tau_p=1e-9), names=("vinp", "ep", "vrefp", "vrefn"))
    code, figures, err = run(capsys, "--sides", "1")
    assert code == 0, err
    assert figures["track_settle_ns"] == pytest.approx(1.0 * log(VREF / (0.25 * VREF / 2 ** BITS)), rel=2e-3)


def test_undecided_when_the_record_ends_too_soon(capsys, folder):
    write(folder, *record(end=30e-9, tau_p=1e-9, tau_n=1e-9))
    code, figures, err = run(capsys)
    assert code == 2 and "undecided" in err


def test_small_step_refused(capsys, folder):
    write(folder, *record(swing=0.5))
    code, figures, err = run(capsys)
    assert code == 2 and "steps by" in err


def test_falling_input_refused(capsys, folder):
    time, vectors = record()
    vectors["vinp"] = VREF - vectors["vinp"]
    write(folder, time, vectors)
    code, figures, err = run(capsys)
    assert code == 2 and "it must rise" in err


def test_missing_record(capsys, folder):
    code, figures, err = run(capsys)
    assert code == 2 and "track.txt" in err


def test_truncated_record(capsys, folder):
    write(folder, *record())
    text = (folder / "track.txt").read_text()
    (folder / "track.txt").write_text(text[:len(text) // 2])
    code, figures, err = run(capsys)
    assert code == 2 and "truncated" in err


def test_garbled_record(capsys, folder):
    write(folder, *record())
    lines = (folder / "track.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (folder / "track.txt").write_text("\n".join(lines) + "\n")
    code, figures, err = run(capsys)
    assert code == 2 and "not a number" in err


def test_missing_column(capsys, folder):
    write(folder, *record(), names=("vinp", "ep", "vrefp", "vrefn"))
    code, figures, err = run(capsys)
    assert code == 2 and "columns" in err


def test_ngspice_error_in_the_log(capsys, folder):
    write(folder, *record())
    (folder / "run.log").write_text("Circuit: * track\nError: no such vector ep\n")
    code, figures, err = run(capsys)
    assert code == 2
