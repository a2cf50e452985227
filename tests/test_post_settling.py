import shutil
import subprocess
import sys
from math import asin, log, pi

import numpy as np
import pytest

from cacmatch import post

from conftest import CASES, ROOT

STEP = 10e-12
RAMP = 40e-12
VDD = 1.2
VREF = 1.2
SWING = VREF / 2
LSB = VREF / 1024
BAND = LSB / 4
START = 1e-9


def gate(time, instant, rises):
    ramp = np.clip((time - instant) / RAMP + 0.5, 0, 1)
    return VDD * (ramp if rises else 1 - ramp)


def plate(time, instant, tau, rises):
    # sampled at mid-range, then a quarter of VREF away for the state ahead of the MSB edge
    sense = 1 if rises else -1
    elapsed = np.maximum(time - instant, 0)
    values = 0.6 - sense * SWING / 2 + sense * SWING * (1 - np.exp(-elapsed / tau))
    return np.where(time < instant / 2, 0.6, values)


def bench(end=20e-9, tau_p=0.5e-9, tau_n=0.5e-9, gate_p=START, gate_n=START):
    time = np.arange(0, end + STEP / 2, STEP)
    vectors = {"topp": plate(time, gate_p, tau_p, True), "topn": plate(time, gate_n, tau_n, False),
               "upp9": gate(time, gate_p, False), "dnn9": gate(time, gate_n, True),
               "vrefp": np.full_like(time, VREF), "vrefn": np.zeros_like(time)}
    return time, vectors


CLEAN_LOG = "Circuit: * settling\nngspice-45 done\n"


def write(folder, time, vectors):
    # the layout of ngspice wrdata, time ahead of every vector
    lines = ["".join(f" {number:.8e} " for name in vectors for number in (time[row], vectors[name][row]))
             for row in range(len(time))]
    (folder / "settling.txt").write_text("\n".join(lines) + "\n")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    return tmp_path


def run(capsys, *options):
    code = post.main(["settling", *options])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, err


def exponential_settling(tau):
    return tau * log(SWING / BAND)


def test_through_signoff_dir(tmp_path):
    write(tmp_path, *bench())
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    result = subprocess.run([sys.executable, "-m", "cacmatch.post", "settling"], cwd=ROOT,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["settle_p_ns", "settle_n_ns", "msb_settle_ns"]


@pytest.mark.parametrize("tau_p, tau_n", [(0.6e-9, 0.4e-9), (0.4e-9, 0.6e-9)])
def test_exponentials_and_the_later_side(folder, capsys, tau_p, tau_n):
    # the N gate crosses 50 ps after the P gate and starts the clock for both sides
    later = START + 50e-12
    write(folder, *bench(tau_p=tau_p, tau_n=tau_n, gate_n=later))
    code, figures, err = run(capsys)
    assert code == 0, err
    settle_p = START + exponential_settling(tau_p) - later
    settle_n = exponential_settling(tau_n)
    assert figures["settle_p_ns"] == pytest.approx(settle_p * 1e9, abs=STEP * 1e9)
    assert figures["settle_n_ns"] == pytest.approx(settle_n * 1e9, abs=STEP * 1e9)
    assert figures["msb_settle_ns"] == max(figures["settle_p_ns"], figures["settle_n_ns"])
    assert (figures["msb_settle_ns"] == figures["settle_p_ns"]) == (tau_p > tau_n)


@pytest.mark.parametrize("side", ["topp", "topn"])
@pytest.mark.parametrize("height", [0.24, 0.26])
def test_ringing_tail(folder, capsys, side, height):
    # lobes of 1, 0.5 and the given height in LSB after the step has died away,
    # each a half sine 0.4 ns wide, so the band is left for the last time on
    # the falling side of the 0.5 lobe or of the last one
    width = 0.4e-9
    time, vectors = bench(tau_p=0.1e-9, tau_n=0.1e-9)
    sense = 1 if side == "topp" else -1
    for index, lobe in enumerate([1, 0.5, height]):
        begin = 5e-9 + index * width
        inside = (time >= begin) & (time <= begin + width)
        vectors[side][inside] += sense * (-1) ** index * lobe * LSB * np.sin(pi * (time[inside] - begin) / width)
    write(folder, time, vectors)
    code, figures, err = run(capsys)
    assert code == 0, err
    if height < 0.25:
        instant = 5e-9 + width * (2 - asin(0.5) / pi)
    else:
        instant = 5e-9 + width * (3 - asin(0.25 / height) / pi)
    name = "settle_p_ns" if side == "topp" else "settle_n_ns"
    assert figures[name] == pytest.approx((instant - START) * 1e9, abs=STEP * 1e9)


def swap_gates(time, vectors):
    vectors["upp9"], vectors["dnn9"] = vectors["dnn9"], vectors["upp9"]


def hold_gate(time, vectors):
    vectors["dnn9"][:] = 0


def weak_plate(time, vectors):
    vectors["topp"] = np.where(time < START, vectors["topp"], 0.3 + (vectors["topp"] - 0.3) / 5)


def falling_plate(time, vectors):
    vectors["topp"] = 1.2 - vectors["topp"]


def hold_vref(time, vectors):
    vectors["vrefp"][:] = 0


@pytest.mark.parametrize("change, reason", [
    (swap_gates, "upp9 rises from 0 V to 1.2 V, it must fall"),
    (hold_gate, "dnn9 never crosses half its swing"),
    (weak_plate, "topp steps by 120 mV, it must rise by at least 150 mV"),
    (falling_plate, "topp steps by -600 mV, it must rise"),
    (hold_vref, "vrefp must end above vrefn"),
])
def test_bad_waveform_fails(folder, capsys, change, reason):
    time, vectors = bench()
    change(time, vectors)
    write(folder, time, vectors)
    code, figures, err = run(capsys)
    assert code == 2 and not figures
    assert err.startswith(f"cacmatch post: {reason}") and err.count("\n") == 1


def short_record(folder):
    # the record stops 1.5 settling times after the edge
    write(folder, *bench(end=START + 1.5 * exponential_settling(0.5e-9)))


def five_vectors(folder):
    time, vectors = bench()
    del vectors["vrefn"]
    write(folder, time, vectors)


def time_disagrees(folder):
    write(folder, *bench())
    lines = (folder / "settling.txt").read_text().splitlines(keepends=True)
    fields = lines[150].split()
    fields[6] = f"{float(fields[6]) + 1e-12:.8e}"
    lines[150] = " " + "  ".join(fields) + " \n"
    (folder / "settling.txt").write_text("".join(lines))


def time_repeats(folder):
    write(folder, *bench())
    lines = (folder / "settling.txt").read_text().splitlines(keepends=True)
    (folder / "settling.txt").write_text("".join(lines[:40] + lines[39:]))


def ngspice_error(folder):
    write(folder, *bench())
    (folder / "run.log").write_text("Circuit: * settling\nError: no such vector upp9\nngspice-45 done\n")


def log_missing(folder):
    write(folder, *bench())
    (folder / "run.log").unlink()


def from_cases(name):
    return lambda folder: shutil.copy(CASES / name, folder / "settling.txt")


@pytest.mark.parametrize("prepare, reason", [
    (lambda folder: None, "cannot read {folder}/settling.txt: No such file or directory"),
    (lambda folder: (folder / "settling.txt").write_text("\n"), "{folder}/settling.txt is empty"),
    (from_cases("settling_garbled.txt"), "{folder}/settling.txt line 4 holds '8.4290245le-01', not a number"),
    (from_cases("settling_truncated.txt"), "{folder}/settling.txt is truncated"),
    (five_vectors, "{folder}/settling.txt has 10 columns, 12 expected"),
    (time_disagrees, "{folder}/settling.txt line 151: the time of dnn9 disagrees"),
    (time_repeats, "{folder}/settling.txt line 41: time does not increase"),
    (short_record, "topp is undecided"),
    (ngspice_error, "ngspice failed: Error: no such vector upp9"),
    (log_missing, "cannot read {folder}/run.log: No such file or directory"),
], ids=["missing", "empty", "garbled", "truncated", "columns", "disagree", "repeat", "short", "error", "no log"])
def test_bad_file_fails(folder, capsys, prepare, reason):
    prepare(folder)
    code, figures, err = run(capsys)
    assert code == 2 and not figures
    assert err.startswith("cacmatch post: " + reason.format(folder=folder)) and err.count("\n") == 1


def test_options(folder, capsys):
    # a band of 1 LSB in a 256 level DAC is 16 times as wide, so it is left ln(16) tau earlier
    write(folder, *bench())
    code, figures, err = run(capsys, "--levels", "256", "--band", "1")
    assert code == 0, err
    assert figures["settle_p_ns"] == pytest.approx((exponential_settling(0.5e-9) - 0.5e-9 * log(16)) * 1e9,
                                                   abs=STEP * 1e9)
    assert run(capsys, "--band", "0")[0] == 2
    assert run(capsys, "--levels", "1")[0] == 2
