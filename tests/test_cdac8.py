import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from cacmatch import extracted, post, size, spice

import test_linearity_bench as linearity_bench
from conftest import ROOT, SUMMARY
import test_noise_settling as noise_settling
from test_noise_settling import BOLTZMANN, post_settling, settling_by_hand, top_plate

DESIGN = "cdac8"
BITS = 8
NETLIST = ROOT / "build" / f"{DESIGN}_ext.spice"
CORNERS = linearity_bench.CORNERS


def run(bench, corner, folder):
    return noise_settling.run(bench, corner, folder, DESIGN, NETLIST), folder


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; make test extracts it with signoff")
    folder = tmp_path_factory.mktemp(DESIGN)
    jobs = [("linearity", "tt"), ("settling", "ss")] + [("noise", corner) for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        started = {job: pool.submit(run, *job, folder / f"{job[0]}_{job[1]}") for job in jobs}
        return {job: started[job].result() for job in jobs}


def test_bench_weights_against_the_summed_capacitances(runs):
    log, _ = runs[("linearity", "tt")]
    found = spice.printed(log, [f"w{bit}" for bit in range(BITS)])
    weights = np.array([found[f"w{bit}"] for bit in range(BITS)])
    sides = extracted.read(NETLIST, DESIGN, BITS)
    shares = [np.array(side.weights()) / side.array_total for side in sides.values()]
    summed = 2 ** BITS * np.mean(shares, axis=0)
    # a factor of two, a swapped side or a swapped sense moves some weight by far more
    assert np.allclose(summed, 2.0 ** np.arange(BITS), atol=0.05)
    apart = weights - summed
    worst = int(np.argmax(np.abs(apart)))
    SUMMARY.append(f"cdac8 at tt: bench weights against the summed capacitances, at most {apart[worst]:+.4f} LSB "
                   f"apart (bit {worst})")
    assert np.max(np.abs(apart)) < 0.005, np.round(apart, 4).tolist()


@pytest.mark.parametrize("corner", list(CORNERS))
def test_noise_against_kt_over_c(runs, corner):
    # sqrt(2kT/C_top) for equal sides, C_top summed from the units and the plain capacitors
    log, _ = runs[("noise", corner)]
    values = post.printed(log, ["vn_p_mv", "vn_n_mv", "vn_band_mv", "vn_wide_mv"])
    kelvin = CORNERS[corner][3] + 273.15
    tops = top_plate(corner, NETLIST, DESIGN, BITS)
    hand = math.sqrt(BOLTZMANN * kelvin * (1 / tops["P"] + 1 / tops["N"])) * 1e3
    SUMMARY.append(f"cdac8 at {corner}: noise bench {values['vn_band_mv'] * 1e3:.2f} uV against sqrt(2kT/C_top) "
                   f"{hand * 1e3:.2f} uV with C_top {tops['P'] * 1e15:.0f} fF on side P")
    assert values["vn_band_mv"] == pytest.approx(hand, rel=0.10)
    assert abs(values["vn_wide_mv"] / values["vn_band_mv"] - 1) < 0.01


def test_settling_against_the_switch_time_constant(runs):
    # ln(2^(N+1)) time constants of the MSB's slower switch at ss, which takes a step of VREF/2
    # to within 0.25 LSB of VREF/2^N, with the MSB's units and the wiring of its bottom plate
    _, folder = runs[("settling", "ss")]
    figures = post_settling(folder, bits=BITS)
    assert size.settle_constants(BITS)[0] == pytest.approx(math.log(512))
    hand = settling_by_hand(folder, NETLIST, DESIGN, BITS)
    SUMMARY.append(f"cdac8 at ss: settling bench {figures['msb_settle_ns']:.2f} ns against ln(512) time constants "
                   f"{hand:.2f} ns")
    assert figures["msb_settle_ns"] == pytest.approx(hand, rel=0.30)
