import contextlib
import io
import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from cacmatch import extracted, post, size, spice
from cacmatch import plan as plans
from cacmatch.kit import Kit

import test_linearity_bench as linearity_bench
from conftest import EXTRACTED as NETLIST, ROOT

BOLTZMANN = 1.380649e-23
CORNERS = linearity_bench.CORNERS


def deck(bench, corner, folder, design="cdac10", netlist=NETLIST):
    title, _, body = (ROOT / "benches" / design / f"{bench}.sp").read_text().partition("\n")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(f"{title}\n{linearity_bench.header(corner, netlist)}{body}")
    return path


def run(bench, corner, folder, design="cdac10", netlist=NETLIST):
    log, _ = spice.run(deck(bench, corner, folder, design, netlist), folder, transistors=True)
    return log


@pytest.fixture(scope="module")
def runs(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    jobs = [("settling", "ss")] + [("noise", corner) for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        started = {job: pool.submit(run, *job, folder / f"{job[0]}_{job[1]}") for job in jobs}
        return {job: (started[job].result(), folder / f"{job[0]}_{job[1]}") for job in jobs}


def top_plate(corner, netlist=NETLIST, design="cdac10", bits=10):
    _, cap, _, _, _ = CORNERS[corner]
    sides = extracted.read(netlist, design, bits, model=extracted.unit_model(corner=cap))
    return {letter: side.top_total for letter, side in sides.items()}


def settling_by_hand(folder, netlist=NETLIST, design="cdac10", bits=10):
    """ln(2^(N+1)) time constants of the MSB's slower switch at ss, in ns, with its units and wiring."""
    plan = plans.load(ROOT / "designs" / f"{design}.yaml")
    msb = plan.switches["bits"][-2]
    corners = {c.name: c for c in size.read_spec(ROOT / "signoff" / f"{design}.limits.toml").corners}
    widths = {"down": msb["down_w_um"], "up": msb["up_w_um"], "input_nmos": msb["input_nmos_w_um"],
              "input_pmos": msb["input_pmos_w_um"], "top": plan.switches["top_w_um"]}
    resistance = size.on_resistance(folder / "switches", Kit("ihp-sg13g2"), corners["ss"], widths)
    unit = extracted.unit_model(corner="cap_wcs").capacitance(plan.unit_w * 1e-6, plan.unit_l * 1e-6)
    load = 2 ** (bits - 1) * unit + extracted.bottom_wiring(netlist, design, bits)[bits - 1]
    return size.settle_constants(bits)[0] * max(resistance["down"], resistance["up"]) * load * 1e9


@pytest.mark.parametrize("corner", list(CORNERS))
def test_noise_against_kt_over_c(runs, corner):
    # the charge held on each top plate has kT/C_top of variance, C_top summed from the units
    # and the plain capacitors of the extracted netlist; the kit's PMOS gives more than thermal
    # noise at zero drain voltage, which the input gates add
    log, _ = runs[("noise", corner)]
    values = post.printed(log, ["vn_p_mv", "vn_n_mv", "vn_band_mv", "vn_wide_mv"])
    kelvin = CORNERS[corner][3] + 273.15
    tops = top_plate(corner)
    hand = math.sqrt(BOLTZMANN * kelvin * (1 / tops["P"] + 1 / tops["N"])) * 1e3
    assert values["vn_band_mv"] == pytest.approx(hand, rel=0.10)
    for letter in "pn":
        side = math.sqrt(BOLTZMANN * kelvin / tops[letter.upper()]) * 1e3
        assert values[f"vn_{letter}_mv"] == pytest.approx(side, rel=0.10)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_noise_band_covers_the_sampling_network(runs, corner):
    log, _ = runs[("noise", corner)]
    values = post.printed(log, ["vn_band_mv", "vn_wide_mv"])
    assert abs(values["vn_wide_mv"] / values["vn_band_mv"] - 1) < 0.01


def test_noise_shares_sum_to_the_array(runs):
    # the shares C_k / C_total of one side add up to the array over the whole top plate
    log, _ = runs[("noise", "tt")]
    tops = top_plate("tt")
    sides = extracted.read(NETLIST, "cdac10", 10)
    for letter in "pn":
        share = spice.printed(log, [f"share_{letter}"])[f"share_{letter}"]
        side = sides[letter.upper()]
        assert share == pytest.approx(side.array_total / tops[letter.upper()], abs=0.002)


def test_settling_against_the_switch_time_constant(runs):
    # ln(2048) time constants of the MSB's slower switch at ss, measured on the kit's models,
    # with the MSB's units and the wiring of its bottom plate from the extracted netlist
    _, folder = runs[("settling", "ss")]
    figures = post_settling(folder)
    assert size.settle_constants(10)[0] == pytest.approx(math.log(2048))
    assert figures["msb_settle_ns"] == pytest.approx(settling_by_hand(folder), rel=0.30)


def test_settling_meets_its_margin(runs):
    _, folder = runs[("settling", "ss")]
    figures = post_settling(folder)
    assert figures["msb_settle_ns"] < 30
    assert abs(figures["settle_p_ns"] - figures["settle_n_ns"]) < 10


def post_settling(folder, bits=10):
    values = {}
    arguments = ["settling", "--bits", str(bits), "--data", str(folder / "settling.txt"),
                 "--log", str(folder / "ngspice.log")]
    for line in capture(arguments).splitlines():
        name, _, number = line.partition(" = ")
        values[name.strip()] = float(number)
    return values


def capture(arguments):
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        code = post.main(arguments)
    assert code == 0
    return out.getvalue()
