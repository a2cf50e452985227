import subprocess
import sys
from math import hypot

import pytest

from cacmatch import post

from conftest import CASES, ROOT

HEADER = "Circuit: * cdac10 noise testbench on the extracted block\n\nNo. of Data Rows : 401\n"


def values(p=0.3, n=0.2, band=None, wide=None):
    band = hypot(p, n) if band is None else band
    wide = band * 1.001 if wide is None else wide
    return {"vn_p_mv": p, "vn_n_mv": n, "vn_band_mv": band, "vn_wide_mv": wide}


def write_log(path, figures, extra=""):
    lines = [f"{name} = {value:.12e}" for name, value in figures.items()]
    path.write_text(HEADER + "\n".join(lines) + "\n" + extra + "ngspice-45 done\n")
    return path


def run(capsys, log):
    code = post.main(["noise", "--log", str(log)])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, err


def test_through_signoff_dir(tmp_path):
    write_log(tmp_path / "run.log", values(0.25, 0.25))
    result = subprocess.run([sys.executable, "-m", "cacmatch.post", "noise"], cwd=ROOT,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "vn_diff_mv = 3.535534e-01\n"


@pytest.mark.parametrize("p, n", [(0.3, 0.2), (0.2, 0.3)])
def test_unequal_sides(tmp_path, capsys, p, n):
    code, figures, err = run(capsys, write_log(tmp_path / "run.log", values(p, n)))
    assert code == 0, err
    assert figures == {"vn_diff_mv": pytest.approx(hypot(p, n), rel=1e-6)}


@pytest.mark.parametrize("ratio, reason", [
    (1 - 5e-7, None),
    (1 - 2e-6, "vn_wide_mv = 0.3605544 is below vn_band_mv = 0.3605551"),
    (1.0099, None),
    (1.0101, "vn_wide_mv is 1.01 % above vn_band_mv, so the integration range misses part of the noise"),
])
def test_integration_range(tmp_path, capsys, ratio, reason):
    band = hypot(0.3, 0.2)
    code, figures, err = run(capsys, write_log(tmp_path / "run.log", values(band=band, wide=band * ratio)))
    if reason:
        assert code == 2 and not figures
        assert err.startswith(f"cacmatch post: {reason}") and err.count("\n") == 1
    else:
        assert code == 0, err
        assert figures["vn_diff_mv"] == pytest.approx(band, rel=1e-6)


@pytest.mark.parametrize("power, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_sides_add_in_power(tmp_path, capsys, power, passes):
    # sides of 0.6 and 0.8 mV add to 1 mV squared
    code, figures, err = run(capsys, write_log(tmp_path / "run.log", values(0.6, 0.8, band=power ** 0.5)))
    if passes:
        assert code == 0, err
    else:
        assert code == 2 and not figures
        assert err == (f"cacmatch post: vn_band_mv squared is {(power - 1) * 100:+.3g} % off vn_p_mv squared "
                       "plus vn_n_mv squared, but the two sides are independent\n")


def changed(name, value):
    return lambda path: write_log(path, {**values(), name: value})


def duplicated(path):
    write_log(path, values(), extra="vn_n_mv = 2.000000e-01\n")


def without(name):
    return lambda path: write_log(path, {key: value for key, value in values().items() if key != name})


def ngspice_error(path):
    write_log(path, values(), extra="Error: vn_wide_mv: no such vector\n")


def from_cases(name):
    return lambda path: path.write_text((CASES / name).read_text())


@pytest.mark.parametrize("prepare, reason", [
    (without("vn_band_mv"), "the log lacks vn_band_mv"),
    (from_cases("noise_truncated.out"), "the log lacks vn_wide_mv"),
    (duplicated, "vn_n_mv is printed twice"),
    (from_cases("noise_garbled.out"), "vn_band_mv is not a number: '3.605551e-01vn_wide_mv = 3.607354e-01'"),
    (changed("vn_p_mv", -0.3), "vn_p_mv must be positive"),
    (changed("vn_wide_mv", 0.0), "vn_wide_mv must be positive"),
    (changed("vn_n_mv", float("inf")), "vn_n_mv is not a number: 'inf'"),
    (changed("vn_band_mv", float("nan")), "vn_band_mv is not a number: 'nan'"),
    (ngspice_error, "ngspice failed: Error: vn_wide_mv: no such vector"),
], ids=["missing", "truncated", "duplicated", "garbled", "negative", "zero", "infinite", "nan", "error"])
def test_bad_log_fails(tmp_path, capsys, prepare, reason):
    prepare(tmp_path / "run.log")
    code, figures, err = run(capsys, tmp_path / "run.log")
    assert code == 2 and not figures
    assert err.startswith(f"cacmatch post: {reason}") and err.count("\n") == 1


def test_missing_or_empty_log_fails(tmp_path, capsys):
    code, figures, err = run(capsys, tmp_path / "run.log")
    assert code == 2 and err.startswith("cacmatch post: cannot read")

    (tmp_path / "run.log").write_text("\n")
    code, figures, err = run(capsys, tmp_path / "run.log")
    assert code == 2 and err.endswith("run.log is empty\n")
