import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import yaml

from cacmatch import cli, extracted, model, schematic, size, spice, theory
from cacmatch import pattern as patterns
from cacmatch import plan as plans
from cacmatch.kit import Kit

from conftest import CASES, ROOT, SPLIT_SIZING

SPEC = ROOT / "signoff" / "cdac10.limits.toml"
PLAN = ROOT / "designs" / "cdac10.yaml"
COMMAND = ["--kit", "ihp-sg13g2", "--bits", "10", "--vref", "1.2", "--diff", "--ktc-max", "0.35m", "--dnl3s", "0.5",
           "--loads", "designs/cdac10_loads.yaml", "--booster"]
LOADS = ROOT / "designs" / "cdac10_loads.yaml"
SPLIT_PLAN = ROOT / "designs" / "cdac12.yaml"


def run_size(*options, env=None, cwd=ROOT):
    command = [sys.executable, "-m", "cacmatch", "size", *options]
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, env=env)


def size_here(capsys, monkeypatch, *options):
    """The size command in this process, from the top of the tree: exit code, output and errors."""
    monkeypatch.chdir(ROOT)
    code = cli.main(["size", *options])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.fixture(scope="module")
def kit():
    return Kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def corners():
    return {c.name: c for c in size.read_spec(SPEC).corners}


# noise

@pytest.mark.parametrize("temp_c, bound_ff", [(0, 61.57), (27, 67.66), (85, 80.73)])
def test_ktc_bound_by_hand(temp_c, bound_ff):
    # 2 k T / (0.35 mV)^2, at 85 C 2 x 1.380649e-23 x 358.15 / 1.225e-7 = 80.73 fF
    assert size.ktc_bound(temp_c, 0.35e-3, True) == pytest.approx(bound_ff * 1e-15, rel=2e-4)
    assert size.ktc_bound(temp_c, 0.35e-3, False) == pytest.approx(bound_ff / 2 * 1e-15, rel=2e-4)


def test_noise_by_hand():
    # 1024 units of 5.720 fF at bcs, sqrt(2 k 358.15 / 5.857 pF) = 41.09 uV
    assert size.sampled_noise(85, 5.857e-12, True) == pytest.approx(41.09e-6, rel=2e-4)
    assert size.sampled_noise(85, 5.857e-12, False) == pytest.approx(41.09e-6 / math.sqrt(2), rel=2e-4)


def test_noise_limit_must_be_positive():
    with pytest.raises(size.SizeError, match="positive"):
        size.ktc_bound(27, 0, True)


# picking a worst

def test_worst_in_both_orders():
    assert size.worst({"tt": 1.0, "ss": 3.0, "ff": 2.0}) == "ss"
    assert size.worst({"ff": 2.0, "ss": 3.0, "tt": 1.0}) == "ss"
    assert size.worst({"ss": -1.0, "ff": -2.0}) == "ss"
    with pytest.raises(size.SizeError):
        size.worst({})


def test_first_meeting():
    grid = [1.0, 1.5, 2.0, 2.5]
    assert size.first_meeting(grid, lambda side: side >= 2.0) == 2
    assert size.first_meeting(grid, lambda side: side >= 0.5) == 0
    assert size.first_meeting(grid, lambda side: side >= 2.5) == 3
    assert size.first_meeting(grid, lambda side: side >= 3.0) is None


def test_candidates_start_on_the_step():
    grid = size.candidates(1.14, 2.0, 0.05)
    assert grid[0] == 1.15 and grid[-1] == 2.0 and len(grid) == 18


# matching model

def test_three_sigma_of_a_group():
    # 1, 2, 3 have mean 2 and sample sigma 1
    assert size.three_sigma(np.array([[1.0, 2.0, 3.0], [3.0, 2.0, 1.0]])).tolist() == [5.0, 5.0]


def test_batch_agrees_with_linearity():
    generator = np.random.default_rng(5)
    weights = 2.0 ** np.arange(6) * (1 + 0.03 * generator.standard_normal((50, 6)))
    dnl, inl = model.batch_worst(weights)
    for row, d, i in zip(weights, dnl, inl):
        one = model.linearity(row)
        assert d == np.abs(one[0]).max() and i == np.abs(one[1]).max()


def test_batch_by_hand():
    # rows in both orders: 1, 2, 4.5 gives 5/13 and 3/13; 1, 2, 2.5 misses code 3
    dnl, inl = model.batch_worst([[1, 2, 4.5], [1, 2, 2.5]])
    assert dnl == pytest.approx([5 / 13, 1.0])
    assert inl[0] == pytest.approx(3 / 13)
    dnl, _ = model.batch_worst([[1, 2, 2.5], [1, 2, 4.5]])
    assert dnl == pytest.approx([1.0, 5 / 13])


@pytest.mark.parametrize("weights", [[1, 2, 4], [[1, -2, 4]], [[1, float("nan"), 4]], [[1]], [["a", 2]]])
def test_garbled_batches_raise(weights):
    with pytest.raises(model.ModelError):
        model.batch_worst(weights)


@pytest.fixture(scope="module")
def draws():
    return size.Draws(6, True, 20, 3)


def test_just_past_a_step_picks_the_next_unit(draws):
    grid = size.candidates(1.15, 10, 0.05)
    chosen = size.least_matching_side(draws, 1.0, 0.3, 1.0, 0.1, grid)
    dnl, _ = draws.statistic(0.01 / chosen)
    assert size.least_matching_side(draws, 1.0, dnl + 0.1, 1.0, 0.1, grid) == chosen
    assert size.least_matching_side(draws, 1.0, dnl + 0.1 - 1e-6, 1.0, 0.1, grid) == round(chosen + 0.05, 6)


def test_just_past_a_step_on_inl(draws):
    grid = size.candidates(1.15, 10, 0.05)
    chosen = size.least_matching_side(draws, 1.0, 1.0, 0.2, 0.1, grid)
    _, inl = draws.statistic(0.01 / chosen)
    assert size.least_matching_side(draws, 1.0, 1.0, inl + 0.1, 0.1, grid) == chosen
    assert size.least_matching_side(draws, 1.0, 1.0, inl + 0.1 - 1e-6, 0.1, grid) == round(chosen + 0.05, 6)


def test_no_unit_meets(draws):
    with pytest.raises(size.SizeError, match="no unit up to 1.2 um"):
        size.least_matching_side(draws, 1.0, 0.11, 1.0, 0.1, [1.15, 1.2])


def test_differential_needs_the_smaller_unit():
    grid = size.candidates(1.15, 10, 0.05)
    one = size.least_matching_side(size.Draws(6, False, 20, 3), 2.0, 0.3, 1.0, 0.1, grid)
    two = size.least_matching_side(size.Draws(6, True, 20, 3), 2.0, 0.3, 1.0, 0.1, grid)
    assert two < one
    assert two == pytest.approx(one / math.sqrt(2), abs=0.15)


def test_differential_needs_the_smaller_unit_over_400_sets():
    grid = size.candidates(1.15, 10, 0.05)
    one = size.least_matching_side(size.Draws(6, False, 400, 3), 2.0, 0.3, 1.0, 0.1, grid)
    two = size.least_matching_side(size.Draws(6, True, 400, 3), 2.0, 0.3, 1.0, 0.1, grid)
    assert two == pytest.approx(one / math.sqrt(2), abs=0.05)


# energy

def test_energy_of_two_bits_by_hand():
    # units 1, 2 and a termination of 1, so 4 in all. Codes 0 and 1: the MSB up draws
    # 2 - 2 x 2 / 4 = 1, then the MSB down and bit 0 up draws 1 - 1 x (1 - 2) / 4 = 1.25.
    # Codes 2 and 3: 1, then bit 0 up draws 1 - 3 x (3 - 2) / 4 = 0.25. The mean is 1.75
    states = model.trial_states(2)
    termination = np.zeros(states.shape[:-1] + (1,), dtype=bool)
    energy = model.switching_energy([1, 2, 1], np.concatenate([states, termination], axis=-1))
    assert energy.tolist() == [2.25, 2.25, 1.25, 1.25]
    assert model.conventional_energy(2, False) == pytest.approx(1.75)


def test_energy_against_the_closed_form():
    # conventional switching, sum over i of 2^(N + 1 - 2i) (2^i - 1), 1363.33 at N = 10 for both sides
    closed = sum(2.0 ** (10 + 1 - 2 * i) * (2 ** i - 1) for i in range(1, 11))
    assert model.conventional_energy(10, False) == pytest.approx(closed / 2, rel=1e-9)
    assert model.conventional_energy(10, True) == pytest.approx(closed, rel=2e-6)


# settling and switches

def test_settling_counts():
    assert size.settle_constants(10) == pytest.approx((math.log(2048), math.log(4096)))


def test_router_sets_the_least_unit(kit):
    # the TopVia2 pad needs a pitch of 3.41 um, so 1.95 um is refused and 2.0 um is not
    assert not size.routable(kit, 1.95, 10, "2d")
    assert size.routable(kit, 2.0, 10, "2d")


def test_switch_time_constant_against_a_transient(kit, corners, tmp_path):
    # the MSB's NMOS of the plan discharges the MSB's capacitance at ss from 10 mV, and the
    # time to 1/e must match the on-resistance times the capacitance
    plan = plans.load(PLAN)
    width = plan.switches["bits"][-2]["down_w_um"]
    slow = corners["ss"]
    widths = {name: width for name in size.DEVICES}
    resistance = size.on_resistance(tmp_path, kit, slow, widths)["down"]
    capacitance = 3.5e-12
    tau = resistance * capacitance
    models = kit.path / "libs.tech" / "ngspice" / "models"
    deck = tmp_path / "discharge.sp"
    deck.write_text(f"""msb switch discharge at ss
.lib {models}/cornerMOSlv.lib mos_ss
.temp {slow.temp:g}
vgate gate 0 {slow.vdd:g}
xdown plate gate 0 0 sg13_lv_nmos w={width:g}u l=0.13u
cplate plate 0 {capacitance:g}
.ic v(plate)=0.01
.tran {tau / 400:g} {4 * tau:g} uic
.control
run
meas tran crossing when v(plate)={0.01 / math.e:.6g} fall=1
let fall = crossing
print fall
.endc
.end
""")
    log, _ = spice.run(deck, tmp_path / "discharge", transistors=True)
    assert spice.printed(log, ["fall"])["fall"] == pytest.approx(tau, rel=0.05)


def test_on_resistance_fails_on_a_missing_print(kit, corners, tmp_path, monkeypatch):
    monkeypatch.setattr(size.spice, "run", lambda deck, folder, transistors: ("r_down = 1\n", 0.1))
    with pytest.raises(size.SizeError, match="printed no r_up"):
        size.on_resistance(tmp_path, kit, corners["tt"], {name: 1.0 for name in size.DEVICES})


def test_on_resistance_fails_on_a_negative_value(kit, corners, tmp_path, monkeypatch):
    log = "".join(f"{name} = 1\n" for name in size.PRINTS).replace("r_top = 1", "r_top = -1")
    monkeypatch.setattr(size.spice, "run", lambda deck, folder, transistors: (log, 0.1))
    with pytest.raises(size.SizeError, match="-1.0 ohm for the top switch"):
        size.on_resistance(tmp_path, kit, corners["tt"], {name: 1.0 for name in size.DEVICES})


# the specification

def test_spec_corners(corners):
    assert list(corners) == ["tt", "ss", "ff"]
    assert (corners["ss"].process, corners["ss"].cap, corners["ss"].vdd, corners["ss"].temp) == ("ss", "wcs", 1.08, 0)
    assert corners["tt"].cap == "typ"


@pytest.mark.parametrize("case, message", [
    ("spec_garbled.toml", "is not valid TOML"),
    ("spec_no_corner.toml", "has no corner"),
    ("spec_no_vdd.toml", "corner ss is incomplete"),
])
def test_bad_specs_fail(case, message):
    with pytest.raises(size.SizeError, match=message):
        size.read_spec(CASES / case)


def test_missing_spec_fails(tmp_path):
    with pytest.raises(size.SizeError, match="does not exist"):
        size.read_spec(tmp_path / "none.toml")


# the committed plan and its figures

@pytest.fixture(scope="module")
def committed():
    return plans.load(PLAN)


def test_committed_plan_matches_its_generator(tmp_path):
    out = tmp_path / "cdac10.yaml"
    result = run_size(*COMMAND, "--out", str(out), "--build", str(tmp_path / "build"))
    assert result.returncode == 0, result.stderr
    assert out.read_text() == PLAN.read_text()
    assert PLAN.read_text().startswith("# generated by cacmatch size " + " ".join(COMMAND) + ";")
    assert "A_C from the kit: 1.000 %·um (ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib)" \
        in result.stdout
    assert "the rule 1/(2^(N/2)*3) allows sigma_u 1.042 %" in result.stdout


def test_committed_cdac8_plan_matches_its_generator(tmp_path):
    # the same specification at 8 bits, with the loads of its own extraction
    command = [("8" if word == "10" else word) for word in COMMAND[:-2]] + ["designs/cdac8_loads.yaml"]
    out = tmp_path / "cdac8.yaml"
    result = run_size(*command, "--out", str(out), "--build", str(tmp_path / "build"))
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (ROOT / "designs" / "cdac8.yaml").read_text()
    assert "limits from signoff/cdac8.limits.toml" in result.stdout


def test_readme_states_the_unit(committed):
    text = (ROOT / "README.md").read_text()
    assert f"`cap_cmim` of {committed.unit_w:.2f} µm by {committed.unit_l:.2f} µm" in text


def test_predicted_figures_by_hand(committed):
    predicted = committed.predicted
    side = committed.unit_w
    # 1.5 fF/um^2 and 40 aF/um at typ, area 0.9 and 1.1 times at bcs and wcs
    unit = {"tt": 1.5e-15 * side ** 2 + 40e-18 * 4 * side, "ss": 1.65e-15 * side ** 2 + 40e-18 * 4 * side,
            "ff": 1.35e-15 * side ** 2 + 40e-18 * 4 * side}
    temps = {"tt": 27, "ss": 0, "ff": 85}
    for corner, temp in temps.items():
        hand = math.sqrt(2 * 1.380649e-23 * (temp + 273.15) / (1024 * unit[corner]))
        assert predicted["noise_uv_rms"][corner] == pytest.approx(hand * 1e6, abs=0.006)
    assert predicted["area_um2"] == round(2 * (36 * committed.pitch) ** 2)
    assert predicted["energy_pj"] == pytest.approx(1363.33 * unit["tt"] * 1.2 ** 2 * 1e12, rel=1e-4)
    assert predicted["dnl_3sigma_lsb"] <= 0.5 and predicted["inl_3sigma_lsb"] <= 1.0


@pytest.mark.parametrize("design, bits", [("cdac10", 10), ("cdac8", 8)])
def test_switches_scale_with_the_load(design, bits):
    # the up and down switches with units and wiring, at the corner where the share is largest;
    # the input gate the same way in a plan with boosters (cdac10), else with the bit's units
    plan = plans.load(ROOT / "designs" / f"{design}.yaml")
    rows = plan.switches["bits"]
    msb = rows[-2]
    wiring = size.read_loads(ROOT / "designs" / f"{design}_loads.yaml", bits)
    side = plan.unit_w
    half = 2 ** (bits - 1)
    corner_units = [area * side ** 2 + 40e-18 * 4 * side for area in (1.35e-15, 1.5e-15, 1.65e-15)]
    for index, row in enumerate(rows):
        units = 1 if row["bit"] == "T" else 2 ** row["bit"]
        load = max((units * unit + wiring[index]) / (half * unit + wiring[bits - 1]) for unit in corner_units)
        for key in ("input_nmos_w_um", "input_pmos_w_um"):
            if plan.booster:
                assert row[key] == pytest.approx(max(msb[key] * load, 0.15), rel=0.01, abs=0.005)
            else:
                assert row[key] == pytest.approx(max(msb[key] * units / half, 0.15), abs=0.005)
        for key in ("up_w_um", "down_w_um"):
            assert row[key] == pytest.approx(max(msb[key] * load, 0.15), rel=0.01, abs=0.005)
    # the wiring triples the load of bit 7 and less than doubles the MSB's
    if design == "cdac10":
        assert rows[7]["down_w_um"] > 1.5 * msb["down_w_um"] / 4


@pytest.mark.parametrize("design, bits", [("cdac10", 10), ("cdac8", 8)])
def test_committed_loads_match_the_extraction(design, bits):
    netlist = ROOT / "build" / f"{design}_ext.spice"
    loads = ROOT / "designs" / f"{design}_loads.yaml"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; make test extracts it with signoff")
    found = extracted.bottom_wiring(netlist, design, bits)
    committed = size.read_loads(loads, bits)
    assert loads.read_text().startswith(f"# generated by cacmatch loads build/{design}_ext.spice")
    for bit, (now, then) in enumerate(zip(found, committed)):
        assert now == pytest.approx(then, rel=0.02, abs=0.2e-15), f"bit {bit}: run make loads and make plan"


def test_loads_by_hand():
    # BP<0>: 0.3 fF to TOPP and 1.5 fF to BP<1>; BP<1>: 0.5 + 0.2 + 1.5 fF; BPT: 0.3 fF;
    # the N side's are smaller, so the P side's are taken
    wiring = extracted.bottom_wiring(CASES / "array2_ext.spice", "array2", 2)
    assert wiring == pytest.approx([1.8e-15, 2.2e-15, 0.3e-15], abs=1e-21)


def test_loads_take_the_larger_side_in_either_order(tmp_path):
    swapped = (CASES / "array2_ext.spice").read_text()
    for a, b in (("BP", "BX"), ("BN", "BP"), ("BX", "BN"), ("TOPP", "TOPX"), ("TOPN", "TOPP"), ("TOPX", "TOPN")):
        swapped = swapped.replace(a, b)
    path = tmp_path / "array2_swapped.spice"
    path.write_text(swapped)
    assert extracted.bottom_wiring(path, "array2", 2) == pytest.approx([1.8e-15, 2.2e-15, 0.3e-15], abs=1e-21)


def test_loads_need_every_bottom_plate(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="has no net BP<2>"):
        extracted.bottom_wiring(CASES / "array2_ext.spice", "array2", 3)


@pytest.mark.parametrize("text, message", [
    ("bottom_wiring_ff: {0: 1.0, 1: 2.0, T: 0.5}\n", None),
    ("bottom_wiring_ff: {0: 1.0, 1: -0.01, T: 0.5}\n", "at least 0 fF"),
    ("bottom_wiring_ff: {0: 1.0, T: 0.5}\n", "bits 0 to 1 and T"),
    ("bottom_wiring_ff: {1: 2.0, 0: 1.0, T: 0.5}\n", "bits 0 to 1 and T"),
    ("bottom_wiring_ff: {0: 1.0, 1: two, T: 0.5}\n", "at least 0 fF"),
    ("bottom_wiring_ff: [1.0, 2.0, 0.5]\n", "bits 0 to 1 and T"),
    ("bottom_wiring_ff: {0: 1.0, 1: 2.0\n", "is not YAML"),
])
def test_loads_file(tmp_path, text, message):
    path = tmp_path / "loads.yaml"
    path.write_text(text)
    if message is None:
        assert size.read_loads(path, 2) == pytest.approx([1e-15, 2e-15, 0.5e-15])
    else:
        with pytest.raises(size.SizeError, match=message):
            size.read_loads(path, 2)


def test_missing_loads_file_fails(tmp_path):
    with pytest.raises(size.SizeError, match="cannot read"):
        size.read_loads(tmp_path / "none.yaml", 2)


# failures of the command

def fake_kit(tmp_path, library=None):
    """A PDK_ROOT whose ihp-sg13g2 is the real one but for the capacitor mismatch library."""
    real = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    kit = tmp_path / "pdk" / "ihp-sg13g2"
    (kit / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    (kit / "libs.tech" / "klayout").symlink_to(real / "libs.tech" / "klayout")
    (kit / "libs.tech" / "ngspice" / "osdi").symlink_to(real / "libs.tech" / "ngspice" / "osdi")
    for path in (real / "libs.tech" / "ngspice" / "models").iterdir():
        if path.name != "capacitors_mod_mismatch.lib":
            (kit / "libs.tech" / "ngspice" / "models" / path.name).symlink_to(path)
    if library:
        (kit / "libs.tech" / "ngspice" / "models" / "capacitors_mod_mismatch.lib").write_text(library.read_text())
    return dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"))


@pytest.mark.parametrize("case, message", [
    (None, "mismatch library missing"),
    ("mismatch_garbled.lib", "agauss line not parsed"),
    ("mismatch_unscaled.lib", "a scaling other than 1/sqrt(l*w*1e12)"),
])
def test_command_stops_on_a_bad_library(tmp_path, case, message):
    out = tmp_path / "plan.yaml"
    result = run_size(*COMMAND, "--out", str(out), "--build", str(tmp_path / "build"),
                      env=fake_kit(tmp_path, CASES / case if case else None))
    assert result.returncode == 2
    assert message in result.stderr and "Traceback" not in result.stderr
    assert not out.exists()


def test_command_stops_on_an_unknown_kit(tmp_path):
    out = tmp_path / "plan.yaml"
    result = run_size(*[("nokit" if word == "ihp-sg13g2" else word) for word in COMMAND], "--out", str(out))
    assert result.returncode == 2
    assert "unknown kit 'nokit'; known kits: ihp-sg13g2" in result.stderr
    assert not out.exists()


def test_command_stops_without_room_for_the_model(tmp_path):
    result = run_size(*COMMAND, "--systematic", "0.5", "--out", str(tmp_path / "plan.yaml"))
    assert result.returncode == 2
    assert "--dnl3s 0.5 LSB leaves nothing beyond the systematic allowance" in result.stderr


def test_a_failed_symbolic_check_stops_the_command(tmp_path, monkeypatch):
    monkeypatch.setattr(theory, "ARTICLE_SIGMA_PCT", "0.53")
    options = cli.parser().parse_args(["size", *COMMAND, "--build", str(tmp_path / "build")])
    with pytest.raises(size.SizeError, match="a symbolic check failed, so nothing was sized"):
        size.size(options)
    assert not (tmp_path / "build").exists()


def test_stated_path(tmp_path):
    out = tmp_path / "plan.yaml"
    result = run_size(*COMMAND, "--ac", "--sets", "20", "--out", str(out), "--build", str(tmp_path / "build"))
    assert result.returncode == 0, result.stderr
    assert "A_C stated: 2.000 %·um" in result.stdout
    plan = plans.load(out)
    assert plan.mismatch == {"ac_pct_um": 2.0, "source": "stated"}
    assert plan.unit_w > 2.0

    # the ideal mismatch sources live in the project's own decks, and the signed-off
    # schematic of the same plan holds cap_cmim units alone
    decks = list((tmp_path / "build" / "size" / "unit_mc").glob("*.sp"))
    assert any("agauss" in deck.read_text() for deck in decks)
    spice_file = schematic.write(plan, patterns.make(plan.bits, plan.centroid), tmp_path)
    instances = [line for line in spice_file.read_text().splitlines() if line.startswith("X")]
    assert len(instances) == 2048
    assert all(line.endswith(f"cap_cmim w={plan.unit_w:g}u l={plan.unit_l:g}u") for line in instances)
    assert "agauss" not in spice_file.read_text()


def test_plan_written_by_the_command_loads(committed):
    data = yaml.safe_load(PLAN.read_text())
    assert set(data) == set(plans.REQUIRED) | set(plans.OPTIONAL) - {"split"}
    assert committed.mismatch["source"] == "kit"
    assert set(yaml.safe_load(SPLIT_PLAN.read_text())) == set(plans.REQUIRED) | set(plans.OPTIONAL)


# the split array

SPLIT_COMMAND = ["--kit", "ihp-sg13g2", "--bits", "12", "--vref", "1.2", "--diff", "--ktc-max", "0.2m", "--dnl3s", "0.5",
                 "--split", "6"]


@pytest.fixture(scope="module")
def split_plan():
    return plans.load(SPLIT_PLAN)


def test_committed_split_plan_matches_its_generator():
    # conftest starts the run when this test is collected
    process = SPLIT_SIZING.get("process")
    assert process is not None, "the split plan's sizing was not started"
    assert process.wait() == 0, (SPLIT_SIZING["folder"] / "stderr").read_text()
    assert (SPLIT_SIZING["folder"] / "cdac12.yaml").read_text() == SPLIT_PLAN.read_text()
    assert SPLIT_SIZING["command"] == SPLIT_COMMAND
    assert SPLIT_PLAN.read_text().startswith("# generated by cacmatch size " + " ".join(SPLIT_COMMAND) + ";")
    assert "limits from signoff/cdac12.limits.toml" in (SPLIT_SIZING["folder"] / "stdout").read_text()


def test_split_noise_by_hand():
    # 1 pF on each plate and a bridge of 1 pF: kT / 2 pF from the upper switch, and kT / 1.5 pF from the
    # lower one divided by 4 on the way through the bridge, so kT / 1.5 pF in all
    kt = 1.380649e-23 * 300.15
    assert size.split_noise(27, 1e-12, 1e-12, 1e-12, False) == pytest.approx(math.sqrt(kt / 1.5e-12))
    assert size.split_noise(27, 1e-12, 1e-12, 1e-12, True) == pytest.approx(math.sqrt(2 * kt / 1.5e-12))


def test_split_plan_capacitances_by_hand(split_plan):
    split = split_plan.split
    cj = {"tt": 1.5e-15, "ss": 1.65e-15, "ff": 1.35e-15}
    for corner, area in cj.items():
        values = split["capacitance_ff"][corner]
        for key, (w, l) in {"upper_unit": (split_plan.unit_w, split_plan.unit_l),
                            "lower_unit": (split["lower_unit"]["w_um"], split["lower_unit"]["l_um"]),
                            "bridge": (split["bridge"]["w_um"], split["bridge"]["l_um"])}.items():
            assert values[key] == pytest.approx((area * w * l + 40e-18 * 2 * (w + l)) * 1e15, abs=1e-4)
    tt = split["capacitance_ff"]["tt"]
    assert tt["lower_unit"] == pytest.approx(tt["upper_unit"] / 32, rel=0.002)
    hand = tt["upper_unit"] * (63 * tt["lower_unit"] + tt["parasitic"]) / (64 * tt["lower_unit"] - tt["upper_unit"])
    assert tt["bridge"] == pytest.approx(hand, rel=1e-4)


def test_split_plan_predictions_by_hand(split_plan):
    split, predicted = split_plan.split, split_plan.predicted
    temps = {"tt": 27, "ss": 0, "ff": 85}
    for corner, temp in temps.items():
        values = {key: value * 1e-15 for key, value in split["capacitance_ff"][corner].items()}
        upper = 64 * values["upper_unit"]
        lower = 63 * values["lower_unit"] + values["parasitic"]
        kt = 1.380649e-23 * (temp + 273.15)
        floating = lower + values["bridge"] * upper / (values["bridge"] + upper)
        hand = math.sqrt(2 * kt * (1 / (upper + values["bridge"])
                                   + (values["bridge"] / (values["bridge"] + upper)) ** 2 / floating))
        assert predicted["noise_uv_rms"][corner] == pytest.approx(hand * 1e6, abs=0.006)
    # one ring of units round each 8 by 8 sub-array, and the bridge, on both sides
    side, lower = split_plan.unit_w, split["lower_unit"]["w_um"]
    bridge = split["bridge"]["w_um"] * split["bridge"]["l_um"]
    assert predicted["mim_area_um2"] == round(2 * (100 * side ** 2 + 100 * lower ** 2 + bridge))
    assert predicted["mim_area_um2"] < 174800
    assert predicted["dnl_3sigma_lsb"] <= 0.5 and predicted["inl_3sigma_lsb"] <= 1.0


def test_lower_span_by_hand(split_plan):
    tt = {key: value * 1e-15 for key, value in split_plan.split["capacitance_ff"]["tt"].items()}
    design = size.SplitDesign(27.85, 4.88, 39.265, 39.265, tt["upper_unit"], tt["lower_unit"], tt["bridge"],
                              tt["parasitic"])
    assert size.lower_span_error(design, 12, 6) == pytest.approx(split_plan.split["residual_lsb"]["tt"], abs=1e-5)
    lower_node = 63 * tt["lower_unit"] + tt["parasitic"]

    # a bridge 3 % larger moves the span by 63 * 0.03 * C_TL / (C_TL + C_B), about 0.9 LSB
    larger = size.SplitDesign(**{**design.__dict__, "bridge": 1.03 * tt["bridge"]})
    moved = size.lower_span_error(larger, 12, 6) - size.lower_span_error(design, 12, 6)
    hand = 63 * 0.03 * lower_node / (lower_node + tt["bridge"])
    assert moved == pytest.approx(hand, rel=0.03) and 0.85 < moved < 1.0

    # one more fF of parasitic takes 63 / (C_TL + C_B) LSB a farad, about 0.014 LSB
    more = size.SplitDesign(**{**design.__dict__, "parasitic": tt["parasitic"] + 1e-15})
    slope = size.lower_span_error(more, 12, 6) - size.lower_span_error(design, 12, 6)
    assert slope == pytest.approx(-63e-15 / (lower_node + tt["bridge"]), rel=0.01)
    assert -0.016 < slope < -0.012


def test_split_draws_without_mismatch_give_no_dnl(split_plan):
    draws = size.SplitDraws(8, 4, True, 2, 1)
    design = size.SplitDesign(10, 3.5, 14.0, 14.0, 16.0, 2.0, size.model.bridge_for(16.0, 2.0, 15, 0.1), 0.1)
    dnl, inl = draws.per_set(design, (0.0, 0.0, 0.0))
    assert np.abs(dnl).max() < 1e-9 and np.abs(inl).max() < 1e-9
    more = draws.statistic(design, (0.002, 0.01, 0.005))
    assert more == draws.statistic(design, (0.002, 0.01, 0.005)) and more[0] > 0


@pytest.mark.parametrize("options, message", [
    (["--split", "1"], "--split must leave from 2 lower bits to 10"),
    (["--split", "11"], "--split must leave from 2 lower bits to 10"),
    (["--split", "6", "--loads", "designs/cdac10_loads.yaml"], "--loads holds the wiring of a binary array"),
])
def test_split_command_refuses(tmp_path, capsys, monkeypatch, options, message):
    command = [word for word in SPLIT_COMMAND if word not in ("--split", "6")] + options
    code, _, errors = size_here(capsys, monkeypatch, *command, "--out", str(tmp_path / "plan.yaml"),
                                "--build", str(tmp_path / "build"))
    assert code == 2 and message in errors, errors
    assert not (tmp_path / "plan.yaml").exists()


def test_split_command_refuses_a_mim_area_above_the_kits_total(tmp_path, capsys, monkeypatch):
    # a stated A_C of 2 %·um needs an upper unit near 56 um, four times the MIM area
    code, output, errors = size_here(capsys, monkeypatch, *SPLIT_COMMAND, "--ac", "2", "--sets", "4", "--largest",
                                     "80", "--out", str(tmp_path / "p.yaml"), "--build", str(tmp_path / "build"))
    assert code == 2, output
    assert "with the dummy rings is above the kit's recommended total of 174800 um2 (MIM.gR)" in errors


def test_a_small_split_plan_sizes_and_loads(tmp_path, capsys, monkeypatch):
    # the limits of one corner, tt, which keeps the ngspice runs of the switches to a third
    out = tmp_path / "cdac8split.yaml"
    code, output, errors = size_here(capsys, monkeypatch, "--kit", "ihp-sg13g2", "--bits", "8", "--vref", "1.2",
                                     "--diff", "--ktc-max", "0.35m", "--dnl3s", "0.5", "--inl3s", "1.0",
                                     "--settle-ns", "40", "--split", "4", "--sets", "4", "--mc-samples", "40",
                                     "--name", "cdac8split", "--spec", str(CASES / "spec_no_sfdr.toml"),
                                     "--out", str(out), "--build", str(tmp_path / "build"))
    assert code == 0, errors
    plan = plans.load(out)
    assert plan.decisions == ["0", "1", "2", "3", "R", "4", "5", "6", "7"]
    assert plan.split["digital_weights"] == [128, 64, 32, 16, 16, 8, 4, 2, 1]
    assert "redundancy of each decision: 7 16, 6 16, 5 16, 4 16, R 0, 3 0, 2 0, 1 0, 0 0" in output
    values = plan.split["capacitance_ff"]["tt"]
    assert values["upper_unit"] / 16 < values["lower_unit"] and plan.split["lower_unit"]["w_um"] >= 1.14
