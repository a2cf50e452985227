import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cacmatch import post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def write_log(path, weights):
    # both sides alike but for their scale, each topped up to 2^N units by its termination
    units = np.append(weights, 2 ** len(weights) - np.sum(weights))
    names = [*range(len(weights)), "t"]
    lines = [f"{side}{name} = {unit * scale:.12e}"
             for side, scale in (("sp", 1.2e-3), ("sn", 1.1e-3)) for name, unit in zip(names, units)]
    lines += [f"w{bit} = {weight:.12e}" for bit, weight in enumerate(weights)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, log, *options):
    code = post.main(["linearity", "--log", str(log), *options])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, err


def with_errors(errors):
    weights = 2.0 ** np.arange(10)
    for bit, error in errors.items():
        weights[bit] += error
    return weights


def test_nominal_log_through_signoff_dir(tmp_path):
    shutil.copy(CASES / "linearity_nominal.out", tmp_path / "run.log")
    result = subprocess.run([sys.executable, "-m", "cacmatch.post", "linearity"], cwd=ROOT,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:4] == ["dnl_max_lsb = 3.315312e-02", "dnl_code = 63",
                                             "inl_max_lsb = 3.787261e-02", "inl_code = 812"]


@pytest.mark.parametrize("error, above", [(0.25, False), (0.251, True), (-0.25, False), (-0.251, True)])
def test_dnl_limit(tmp_path, capsys, error, above):
    # MSB off by e: code 511 is 1 + e wide and the endpoint LSB is (1022 + e) / 1022,
    # so DNL there is (1 + e) * 1022 / (1022 + e) - 1 = 1021 e / (1022 + e), about e
    code, figures, err = run(capsys, write_log(tmp_path / "run.log", with_errors({9: error})))
    assert code == 0, err
    assert figures["dnl_max_lsb"] == pytest.approx(abs(1021 * error / (1022 + error)), rel=1e-6)
    assert (figures["dnl_max_lsb"] > 0.25) == above
    assert figures["dnl_code"] == 511


@pytest.mark.parametrize("error, above", [(0.5, False), (0.501, True), (-0.499, False), (-0.5, True)])
def test_inl_limit(tmp_path, capsys, error, above):
    # MSB off by e: code 512 starts at 512 + e, so INL there is
    # (511 + e) * 1022 / (1022 + e) - 511 = 511 e / (1022 + e), about e / 2
    code, figures, err = run(capsys, write_log(tmp_path / "run.log", with_errors({9: error})))
    assert code == 0, err
    assert figures["inl_max_lsb"] == pytest.approx(abs(511 * error / (1022 + error)), rel=1e-6)
    assert (figures["inl_max_lsb"] > 0.25) == above
    assert figures["inl_code"] == 512


@pytest.mark.parametrize("msb, bit8, dnl, dnl_code", [(0.3, 0.1, 204 / 1022.4, 511), (0.1, 0.3, 306.2 / 1022.4, 255)])
def test_larger_error_is_worst(tmp_path, capsys, msb, bit8, dnl, dnl_code):
    # codes 255 and 767 are 1 + bit8 wide, code 511 is 1 + msb - bit8, LSB 1022.4 / 1022.
    # 0.3 and 0.1 give 1.2 * 1022 / 1022.4 - 1 = 204 / 1022.4 at 511 over about 0.1 at 255.
    # swapped, 1.3 * 1022 / 1022.4 - 1 = 306.2 / 1022.4 at 255 over about -0.2 at 511
    code, figures, err = run(capsys, write_log(tmp_path / "run.log", with_errors({9: msb, 8: bit8})))
    assert code == 0, err
    assert figures["dnl_max_lsb"] == pytest.approx(dnl, rel=1e-6)
    assert figures["dnl_code"] == dnl_code


def test_three_bits_by_hand(capsys):
    # weights 1, 2.25, 4 give transitions 1, 2.25, 3.25, 4, 5, 6.25, 7.25 and LSB 6.25 / 6 = 25/24.
    # widths 1.25, 1, 0.75, 1, 1.25, 1 times 24/25 less 1 give DNL 0.2, -0.04, -0.28, -0.04, 0.2, -0.04.
    # (T - 1) * 24/25 - (c - 1) gives INL 0, 0.2, 0.16, -0.12, -0.16, 0.04, 0
    code, figures, err = run(capsys, CASES / "linearity_three_bits.out", "--bits", "3")
    assert code == 0, err
    assert figures["dnl_max_lsb"] == pytest.approx(0.28, abs=1e-6)
    assert figures["dnl_code"] == 3
    assert figures["inl_max_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert figures["inl_code"] == 2


def test_weights_from_steps():
    # side P high on bit 0 where side N is low, so the mean is exactly 1, 2.25, 4
    weights = post.weights_from_steps([0.108, 0.217, 0.4, 0.075], [0.069, 0.17475, 0.3, 0.05625])
    assert np.allclose(weights, [1, 2.25, 4])
    with pytest.raises(post.PostError):
        post.weights_from_steps([1, 2, 1], [1, 2])


@pytest.mark.parametrize("case, reason", [
    ("truncated", "the log lacks w9"),
    ("garbled", "w3 is not a number: '8.001.3'"),
    ("duplicate", "w5 is printed twice"),
    ("negative", "w2 must be positive"),
    ("error", "ngspice failed: Error: no such vector"),
    ("disagree", "w7 = 255.9974 but the steps give 128.0184"),
])
def test_bad_log_fails(capsys, case, reason):
    code, figures, err = run(capsys, CASES / f"linearity_{case}.out")
    assert code == 2 and not figures
    assert err.startswith(f"cacmatch post: {reason}") and err.count("\n") == 1


@pytest.mark.parametrize("old, new, reason", [
    ("w4 = 1.600670e+01", "w4 = nan", "w4 is not a number"),
    ("w4 = 1.600670e+01", "w4 = inf", "w4 is not a number"),
    ("w4 = 1.600670e+01", "w4 = 0.0", "w4 must be positive"),
    ("snt = 1.170498e-03", "snt = -1.170498e-03", "snt must be positive"),
])
def test_bad_value_fails(tmp_path, capsys, old, new, reason):
    text = (CASES / "linearity_nominal.out").read_text()
    assert old in text
    (tmp_path / "run.log").write_text(text.replace(old, new))
    code, figures, err = run(capsys, tmp_path / "run.log")
    assert code == 2 and err.startswith(f"cacmatch post: {reason}")


def test_missing_or_empty_log_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["linearity"]) == 2
    assert capsys.readouterr().err.startswith("cacmatch post: cannot read")

    (tmp_path / "run.log").write_text("\n")
    assert post.main(["linearity"]) == 2
    assert "run.log is empty" in capsys.readouterr().err

    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["linearity"]) == 2
    assert capsys.readouterr().err == "cacmatch post: SIGNOFF_DIR is not set and no --log is given\n"
