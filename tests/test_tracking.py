import math

import numpy as np
import pytest

from cacmatch import spice, tracking
from cacmatch.weights import CORNERS

from conftest import CASES, ROOT, SUMMARY

CASE = CASES / "tg_sweep.sp"
BENCH = ROOT / "tests" / "fixtures" / "cdac10_sfdr_ss_post.txt"

# a made-up held tau of the SFDR testbench's sine at 1.08 V
MIDDLE = 0.54
AMPLITUDE = 0.54 * 10 ** (-1 / 20)
FREQUENCY = 484375.0
TAU0 = 5e-9
TAU2 = 40e-9


def quadratic(tau2, tau1=0.0):
    return lambda volts: TAU0 + tau1 * (volts - MIDDLE) + tau2 * (volts - MIDDLE) ** 2


def made_up_plate(tau, load=1e-12):
    volts = np.linspace(0, 2 * MIDDLE, 1001)
    return tracking.Plate("made_up", load, 0.0, volts, tau(volts) / load)


@pytest.fixture(scope="module")
def ss(tmp_path_factory):
    found = tracking.estimate("ss", build=tmp_path_factory.mktemp("sweeps"), case=CASE, numerical=False)
    bench = spice.printed(BENCH.read_text(), ["hd3_dbc"])["hd3_dbc"]
    SUMMARY.append(f"tracking HD3 at ss: closed form {found.hd3_closed:.2f} dBc, Taylor at VCM "
                   f"{found.hd3_taylor:.2f} dBc, bench {bench:.2f} dBc")
    return found, bench


def test_closed_form_at_ss_against_the_bench(ss):
    found, bench = ss
    assert found.hd3_closed == pytest.approx(bench, abs=6.0)


def test_closed_form_on_a_made_up_tau():
    tau0, tau2 = tracking.tau_terms(quadratic(TAU2, tau1=10e-9), MIDDLE, AMPLITUDE)
    assert tau2 == pytest.approx(TAU2, rel=1e-9)
    assert tau0 == pytest.approx(TAU0, rel=1e-9)
    hand = 20 * math.log10(AMPLITUDE ** 2 * 2 * math.pi * FREQUENCY * TAU2 / 4)
    assert tracking.hd3_closed(tau2, AMPLITUDE, FREQUENCY) == pytest.approx(hand, abs=1e-9)


def test_integration_on_a_made_up_tau_agrees_with_the_closed_form():
    plate = made_up_plate(quadratic(TAU2, tau1=10e-9))
    _, third = tracking.harmonics(tracking.held_record([plate], MIDDLE, AMPLITUDE, FREQUENCY))
    assert third == pytest.approx(tracking.hd3_closed(TAU2, AMPLITUDE, FREQUENCY), abs=0.5)


def test_twice_the_tau2_is_six_db_more():
    once = tracking.hd3_closed(TAU2, AMPLITUDE, FREQUENCY)
    twice = tracking.hd3_closed(2 * TAU2, AMPLITUDE, FREQUENCY)
    assert twice - once == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert round(twice - once, 2) == 6.02


def test_flat_tau_gives_no_third_harmonic():
    _, tau2 = tracking.tau_terms(quadratic(0.0), MIDDLE, AMPLITUDE)
    assert tracking.hd3_closed(tau2, AMPLITUDE, FREQUENCY) < -150
    plate = made_up_plate(quadratic(0.0))
    _, third = tracking.harmonics(tracking.held_record([plate], MIDDLE, AMPLITUDE, FREQUENCY))
    assert third < -150


def test_missing_sweep_output_fails(tmp_path):
    silent = tmp_path / "tg_sweep.sp"
    silent.write_text("".join(line for line in CASE.read_text().splitlines(keepends=True)
                              if not line.startswith("wrdata")))
    with pytest.raises(tracking.TrackingError, match="wrote no"):
        tracking.sweep(tmp_path / "run", "ss", 0.15, 0.15, case=silent)


@pytest.mark.parametrize("text, message", [
    ("", "must begin with"),
    ("v-sweep vin\n0 0\n", "must begin with"),
    ("v-sweep vin ohms\n0 0 51.4\n", "at least"),
    ("v-sweep vin ohms\n" + "0 0 nan\n" * 200, "not finite"),
    ("v-sweep vin ohms\n" + "0 0 51.4 7\n" * 200, "at least"),
    ("v-sweep vin ohms\n" + "0 0 ohms\n" * 200, "not a number"),
])
def test_garbled_sweep_output_fails(tmp_path, text, message):
    output = tmp_path / "tg_sweep.txt"
    output.write_text(text)
    with pytest.raises(tracking.TrackingError, match=message):
        tracking.read_sweep(output, CORNERS["ss"][3])


def test_sweep_that_stops_short_fails(tmp_path):
    output = tmp_path / "tg_sweep.txt"
    rows = "".join(f"{v:.4f} {v * 0.9:.6f} 100\n" for v in np.linspace(0, 1, 201))
    output.write_text("v-sweep vin ohms\n" + rows)
    with pytest.raises(tracking.TrackingError, match="rather than"):
        tracking.read_sweep(output, 1.08)
