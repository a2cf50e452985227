import argparse
import csv
import functools
import subprocess
import sys

import numpy as np
import pytest

from cacmatch import model, pattern, sens
from cacmatch import plan as plans

from conftest import CASES, ROOT

PITCH = 3.44
LIMITS = {"dnl": 0.25, "inl": 0.25}
PNG = b"\x89PNG\r\n\x1a\n"
SPLIT = CASES / "split12.yaml"


def sens_command(*arguments, cwd=ROOT):
    command = [sys.executable, "-m", "cacmatch", "sens", *map(str, arguments)]
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True)


@functools.cache
def placed(centroid):
    return pattern.make(10, centroid)


def gradient(centroid, shape, differential=True):
    grid = placed(centroid)
    shapes = sens.fields(grid, PITCH, differential, shape)
    return grid, shapes, sens.moments(grid, 10, shapes)


def test_linear_gradient_on_the_1d_pattern_acts_through_bit_0():
    grid, _, moment = gradient("1d", "y")
    column, row = np.argwhere(grid == 0)[0]
    offset = (row - (grid.shape[0] - 1) / 2) * PITCH
    # every other bit is point-symmetric, and the termination sits at the point
    # image of bit 0, so only bit 0 is off, by e0 = g * y0. Its transitions move
    # by e0 on odd codes and the endpoint fit keeps the LSB, so max |INL| = |e0|.
    # bit 0 sits in row 31 of 32, y0 = 15.5 * 3.44 = 53.32 um
    assert offset == pytest.approx(15.5 * PITCH)
    slopes = np.array([-2500.0, 100.0, 1000.0, 4000.0])
    _, inl = model.batch_worst(sens.gradient_weights(10, moment, slopes))
    assert inl == pytest.approx(np.abs(slopes) * 1e-6 * offset, rel=1e-9)


def test_gradient_tolerance_against_the_centroid_offsets():
    found = {}
    for centroid in ("2d", "1d"):
        grid, shapes, moment = gradient(centroid, "y")
        row = np.argwhere(grid == 0)[0][1]
        offset = abs(row - (grid.shape[0] - 1) / 2) * PITCH
        found[centroid] = sens.gradient_tolerance(10, moment, shapes, LIMITS, centroid, "y").slope
        assert found[centroid] == pytest.approx(0.25 / (1e-6 * offset), rel=1e-6)
    assert found["2d"] / found["1d"] == pytest.approx(31.0)


@pytest.mark.parametrize("centroid", ["2d", "1d"])
def test_mirrored_sides_cancel_a_gradient_in_x(centroid):
    _, shapes, moment = gradient(centroid, "x")
    assert sens.gradient_tolerance(10, moment, shapes, LIMITS, centroid, "x").slope is None
    _, shapes, moment = gradient(centroid, "x", differential=False)
    assert sens.gradient_tolerance(10, moment, shapes, LIMITS, centroid, "x").slope == pytest.approx(145349, rel=1e-4)


@pytest.mark.parametrize("centroid", ["2d", "1d"])
def test_bowl_tolerance_just_past_the_limit(centroid):
    _, shapes, moment = gradient(centroid, "bowl")
    found = sens.gradient_tolerance(10, moment, shapes, LIMITS, centroid, "bowl")
    index = ("dnl", "inl").index(found.binding)
    slopes = found.sign * found.slope * np.array([1, 1.001])
    at, past = model.batch_worst(sens.gradient_weights(10, moment, slopes))[index]
    assert at <= 0.25 < past


@pytest.mark.parametrize("bit", [0, 5, 9])
def test_allowed_error_just_past_each_limit(bit):
    allowed = sens.allowed_error(10, bit, {"dnl": 0.25, "inl": 0.3})
    for index, (name, limit) in enumerate((("dnl", 0.25), ("inl", 0.3))):
        error = allowed.signs[name] * allowed.errors[name]
        figures = model.batch_worst(sens.bit_weights(10, bit, [error, error * 1.001]))[index]
        assert figures[0] <= limit < figures[1]


def test_binding_limit_in_both_orders():
    # the MSB moves DNL by its whole error at the major carry, INL by about half of it
    assert sens.allowed_error(10, 9, {"dnl": 0.25, "inl": 0.25}).binding == "dnl"
    assert sens.allowed_error(10, 9, {"dnl": 0.25, "inl": 0.1}).binding == "inl"
    assert sens.lesser({"dnl": 0.25, "inl": 0.5}) == "dnl"
    assert sens.lesser({"dnl": 0.5, "inl": 0.25}) == "inl"


def test_binding_sign_in_both_orders():
    assert sens.lesser({-1: 0.3, 1: 0.2}) == 1
    assert sens.lesser({-1: 0.2, 1: 0.3}) == -1
    assert sens.lesser({-1: None, 1: 0.3}) == 1
    assert sens.lesser({-1: 0.3, 1: None}) == -1
    assert sens.lesser({-1: 0.3, 1: 0.3}) == -1
    with pytest.raises(sens.SensError):
        sens.lesser({})


def test_worst_sample_in_both_orders():
    assert sens.worst_sample([0.9, 0.1, 0.2, 0.3]) == 0
    assert sens.worst_sample([0.1, 0.2, 0.3, 0.9]) == 3
    assert sens.worst_sample([0.4, 0.9, 0.9]) == 1
    for garbled in ([], [0.1, float("nan")], [[0.1, 0.2]]):
        with pytest.raises(sens.SensError):
            sens.worst_sample(garbled)


def test_worst_code_in_both_orders():
    # DNL and INL arrays start at code 1
    assert sens.worst_code([-0.4, 0.1, 0.2]) == 1
    assert sens.worst_code([0.1, 0.2, -0.4]) == 3
    assert sens.worst_code([0.1, 0.3, -0.3]) == 2
    with pytest.raises(sens.SensError):
        sens.worst_code([])


def test_variance_shares_of_a_binary_array():
    # the error of bit k has a variance of 2^k units, so it takes about
    # 2^k / (2^N - 1) of the spread, 512 / 1023 = 0.5005 for the MSB
    spread = sens.mismatch(10, True, 0.005, 800, 1, model.sine(61, 256), 61)
    assert spread.shares.sum() == pytest.approx(1.0)
    assert spread.shares[-1] == pytest.approx(512 / 1023, abs=0.03)
    assert np.allclose(spread.shares, 2.0 ** np.arange(10) / 1023, atol=0.03)


def test_tolerance_fails_when_the_figure_starts_past_the_limit():
    with pytest.raises(sens.SensError, match="no error at all"):
        sens.tolerance(lambda values: np.full(len(values), 0.3), 0.25, np.array([0.1, 0.2]))


def test_tolerance_fails_when_a_weight_vanishes_first():
    with pytest.raises(sens.SensError, match="vanishes"):
        sens.tolerance(lambda values: np.where(np.asarray(values) > 0.15, np.inf, 0.0), 0.25, np.array([0.1, 0.2]))


def test_reach_takes_the_farther_unit_in_both_orders():
    near, far = np.array([1.0, -2.0]), np.array([-4.0, 3.0])
    assert sens.reach([near, far], 1) == sens.reach([far, near], 1) == pytest.approx(2.5e5)
    assert sens.reach([near, far], -1) == sens.reach([far, near], -1) == pytest.approx(1e6 / 3)
    assert sens.reach([np.array([1.0, 4.0])], -1) == pytest.approx(2.5e5)
    assert sens.reach([np.array([1.0, 4.0])], 1) == float("inf")


@pytest.mark.parametrize("arguments, message", [
    ([CASES / "no_such_plan.yaml"], "does not exist"),
    ([CASES / "plan_garbled.yaml"], "is not valid YAML"),
    ([CASES / "cdac4.yaml"], "no mismatch A_C"),
    ([CASES / "cdac4.yaml", "--ac", "1", "--spec", CASES / "spec_no_inl_nominal.toml"], "row inl_nominal"),
    ([CASES / "cdac4.yaml", "--ac", "1", "--spec", CASES / "spec_garbled.toml"], "not valid TOML"),
    ([CASES / "cdac4.yaml", "--ac", "-1"], "--ac must be positive"),
    ([CASES / "cdac4.yaml", "--ac", "1", "--samples", "100"], "multiple of 40"),
    ([CASES / "cdac4.yaml", "--ac", "1", "--cycles", "1024"], "share a factor"),
])
def test_bad_inputs_fail(arguments, message, tmp_path):
    result = sens_command(*arguments, "--out", tmp_path)
    assert result.returncode == 2
    assert message in result.stderr
    assert not list(tmp_path.iterdir())


def test_spec_without_an_sfdr_row(tmp_path):
    result = sens_command(CASES / "cdac4.yaml", "--ac", "1", "--samples", "80", "--cycles", "61", "--points", "256",
                          "--spec", CASES / "spec_no_sfdr.toml", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "no sfdr row" in result.stdout and "no inl_3sigma row" in result.stdout


def test_command_on_cdac10(tmp_path):
    result = sens_command(ROOT / "designs" / "cdac10.yaml", "--samples", "80", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    written = {tmp_path / name for name in ("cdac10_sens.csv", "cdac10_sens_bits.png", "cdac10_sens_worst.png",
                                            "cdac10_sens_spectrum.png")}
    assert {line.split(" ", 1)[1] for line in result.stdout.splitlines() if line.startswith("wrote ")} \
        == {str(path) for path in written}
    for path in written - {tmp_path / "cdac10_sens.csv"}:
        assert path.read_bytes()[:8] == PNG
    with (tmp_path / "cdac10_sens.csv").open() as handle:
        rows = list(csv.reader(handle))
    assert tuple(rows[0]) == sens.COLUMNS
    assert {row[0] for row in rows[1:]} == {"bit", "mismatch", "gradient_x", "gradient_y", "gradient_bowl"}
    assert sum(row[0] == "mismatch" for row in rows) == 80
    assert "2d (plan)" in result.stdout and "31.0" in result.stdout


def test_positions_of_a_rectangle_from_its_centre():
    # 5 bits: 8 columns by 4 rows, so x runs from -3.5 to 3.5 pitches and y from -1.5 to 1.5
    grid = pattern.make(5, "2d")
    x, y = sens.positions(grid, 2.0)
    assert x.shape == y.shape == (8, 4)
    assert (x.min(), x.max(), y.min(), y.max()) == (-7.0, 7.0, -3.0, 3.0)
    assert x[0, 3] == -7.0 and y[0, 3] == 3.0


def test_linear_gradient_on_a_rectangle_acts_through_bit_0():
    # on the 5-bit 2d rectangle bit 0 sits at column 3, row 2, half a pitch above the centre
    # and the termination at its point image, so a gradient g in y errs bit 0 by g * 0.5 pitch
    grid = pattern.make(5, "2d")
    shapes = sens.fields(grid, PITCH, True, "y")
    moment = sens.moments(grid, 5, shapes)
    slopes = np.array([1000.0, -3000.0])
    _, inl = model.batch_worst(sens.gradient_weights(5, moment, slopes))
    assert inl == pytest.approx(np.abs(slopes) * 1e-6 * 0.5 * PITCH, rel=1e-9)


# the split array

@functools.cache
def every_input():
    return sens.decision_inputs(4096)


@pytest.mark.parametrize("sign", [-1, 1])
def test_upper_decision_error_of_32_lsb_is_corrected_and_no_more(sign):
    # bit 11 is decision 12 of 13, least significant first, and its window of 64 LSB
    # is centred by the level shift of 32 LSB
    split = model.split(12, 6)
    assert list(sens.wrong_codes(split, 12, [sign * 32.0, sign * 32.01], every_input())) == [0, 1]
    assert sens.decision_tolerance(split, 12, every_input(), 128)[sign] == pytest.approx(32.0, abs=1e-6)


def test_no_error_is_corrected_without_r():
    plain = model.binary(12)
    assert np.all(sens.wrong_codes(plain, 11, [-0.01, 0.01], every_input()) > 0)
    found = sens.decision_tolerance(plain, 11, every_input(), 128)
    assert found[-1] == pytest.approx(0.0, abs=1e-6) and found[1] == pytest.approx(0.0, abs=1e-6)


def test_r_has_no_redundancy():
    split = model.split(12, 6)
    assert np.all(sens.wrong_codes(split, 6, [-0.01, 0.01], every_input()) > 0)
    found = sens.decision_tolerance(split, 6, every_input(), 128)
    assert found[-1] == pytest.approx(0.0, abs=1e-6) and found[1] == pytest.approx(0.0, abs=1e-6)


def test_lesser_decision_error_in_both_orders():
    # with no level shift bit 11 may only be decided late, by the whole window of 64 LSB;
    # holding all six lower bits up raises its level by 63 LSB, which leaves 63 LSB early and 1 late
    split = model.split(12, 6)
    unshifted = model.Scheme(digital=split.digital, codes=split.codes)
    held = model.Scheme(digital=split.digital, codes=split.codes, held=tuple(range(6)), release=6)
    found = sens.decision_tolerance(unshifted, 12, every_input(), 128)
    assert found == {-1: pytest.approx(0.0, abs=1e-6), 1: pytest.approx(64.0, abs=1e-6)}
    assert sens.lesser(found) == -1
    found = sens.decision_tolerance(held, 12, every_input(), 128)
    assert found == {-1: pytest.approx(63.0, abs=1e-6), 1: pytest.approx(1.0, abs=1e-6)}
    assert sens.lesser(found) == 1


def test_decision_error_within_the_window_keeps_dnl_at_zero():
    dnl, inl = sens.decision_worst(model.split(12, 6), 12, [-32.0, 32.0, 33.0])
    assert list(dnl) == pytest.approx([0.0, 0.0, 1.0]) and inl[:2] == pytest.approx([0.0, 0.0])


@pytest.mark.parametrize("sweep, scans", [
    ("bridge", {-1: sens.BRIDGE_SCAN, 1: sens.BRIDGE_SCAN}),
    ("parasitic", sens.parasitic_scans(20.0)),
])
def test_bridge_and_parasitic_just_past_their_allowed_values(sweep, scans):
    plan = plans.load(SPLIT)
    weigh = functools.partial(getattr(sens, f"{sweep}_weights"), sens.split_design(plan), 12, 6)
    errors, signs = sens.allowed_of(weigh, plan.scheme, LIMITS, scans)
    for index, name in enumerate(LIMITS):
        error = signs[name] * errors[name]
        figures = sens.worst_figures(weigh([error, error * 1.001]), plan.scheme)[index]
        assert figures[0] <= 0.25 < figures[1]


def test_parasitic_moves_the_lower_span_as_planned():
    # about 0.015 LSB a fF, so 0.25 LSB of DNL lies about 16 fF from the plan's parasitic
    plan = plans.load(SPLIT)
    assert sens.span_per_femtofarad(sens.split_design(plan), 12, 6) == pytest.approx(-0.0157, abs=0.001)


@pytest.mark.parametrize("name, error, message", [
    ("split12_missing.yaml", plans.PlanError, "does not exist"),
    ("split12_truncated.yaml", plans.PlanError, "not valid YAML"),
    ("split12_garbled.yaml", plans.PlanError, "needs positive"),
    ("split12_no_tt.yaml", sens.SensError, "no capacitances at tt"),
])
def test_bad_split_plan_fails(name, error, message, tmp_path):
    options = argparse.Namespace(plan=CASES / name, ac=None, spec=ROOT / "signoff" / "cdac12.limits.toml",
                                 samples=80, seed=1, cycles=61, points=256, out=tmp_path)
    with pytest.raises(error, match=message):
        sens.run(options)
    assert not list(tmp_path.iterdir())
