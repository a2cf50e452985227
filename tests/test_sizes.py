import os
import re
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import klayout.db as db
import pytest

from cacmatch import datasheet, layout, schematic, size
from cacmatch import plan as plans

from conftest import CASES, ROOT, SUMMARY, pin_labels, place

SIZES = [(bits, True) for bits in range(4, 13)] + [(5, False), (6, False), (9, False)]
# a few model sets and unit samples are enough to size a plan that is only placed here
SIZING = ["--kit", "ihp-sg13g2", "--vref", "1.2", "--ktc-max", "0.35m", "--dnl3s", "0.5",
          "--sets", "20", "--mc-samples", "40"]
ONE_THREAD = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
UNIT = re.compile(r"^XC([PN])(\d+|T)_\d+ TOP([PN]) B([PN])(?:<(\d+)>|(T)) cap_cmim ")


def name_of(bits, differential):
    return f"cdac{bits}" + ("" if differential else "se")


@dataclass
class Built:
    name: str
    bits: int
    differential: bool
    folder: object
    sized: subprocess.CompletedProcess
    placed: subprocess.CompletedProcess
    seconds: float


def size_and_place(root, bits, differential):
    name = name_of(bits, differential)
    folder = root / name
    environment = dict(os.environ, **ONE_THREAD)
    start = time.perf_counter()
    command = [sys.executable, "-m", "cacmatch", "size", *SIZING, "--bits", str(bits),
               *(["--diff"] if differential else []), "--name", name,
               "--out", str(folder / f"{name}.yaml"), "--build", str(folder / "size")]
    sized = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    placed = None
    if sized.returncode == 0:
        placed = place(folder / f"{name}.yaml", folder / "build")
    return Built(name, bits, differential, folder, sized, placed, time.perf_counter() - start)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("sizes")
    workers = len(os.sched_getaffinity(0))
    start = time.perf_counter()
    # the largest first, so that it does not finish last alone
    order = sorted(SIZES, key=lambda key: -key[0])
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {key: pool.submit(size_and_place, root, *key) for key in order}
        found = {key: run.result() for key, run in runs.items()}
    SUMMARY.append(f"sizes: {len(SIZES)} plans sized and placed in {time.perf_counter() - start:.0f} s of wall time "
                   f"on {workers} cores; the 12-bit plan alone took {found[12, True].seconds:.0f} s")
    return found


def ids(key):
    return name_of(*key)


def placed_plan(built, key):
    run = built[key]
    assert run.sized.returncode == 0, run.sized.stderr
    assert run.placed.returncode == 0, run.placed.stderr
    return plans.load(run.folder / f"{run.name}.yaml"), run.folder / "build"


@pytest.mark.parametrize("key", SIZES, ids=ids)
def test_every_view_is_written(built, key):
    plan, build = placed_plan(built, key)
    assert (plan.bits, plan.differential) == key
    assert (plan.columns, plan.rows) == (2 ** ((key[0] + 1) // 2), 2 ** (key[0] // 2))
    for suffix in ("_array.gds", "_array.spice", "_array.png", ".gds", ".spice"):
        path = build / f"{plan.name}{suffix}"
        assert path.is_file() and path.stat().st_size > 0, path


@pytest.mark.parametrize("key", SIZES, ids=ids)
def test_centroid_check_passes(built, key):
    plan, build = placed_plan(built, key)
    command = [sys.executable, "-m", "cacmatch", "centroid", str(build / f"{plan.cell}.gds"), "--rings", "2",
               "--cell", plan.cell]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "centroid check passed" in result.stdout
    sides = re.findall(r"^side ([PN]): (\d+) active units", result.stdout, re.M)
    assert sorted(sides) == sorted((letter, str(2 ** plan.bits)) for letter in schematic.sides(plan))


@pytest.mark.parametrize("key", SIZES, ids=ids)
def test_schematic_holds_every_unit_and_switch(built, key):
    plan, build = placed_plan(built, key)
    lines = (build / f"{plan.name}.spice").read_text().splitlines()
    units = Counter()
    for line in lines:
        found = UNIT.match(line)
        if found:
            letter, bit, top, bottom, code, termination = found.groups()
            assert letter == top == bottom, line
            assert bit == (code or termination), line
            units[letter, bit] += 1
    wanted = Counter()
    for letter in schematic.sides(plan):
        wanted[letter, "T"] = 1
        for bit in range(plan.bits):
            wanted[letter, str(bit)] = 2 ** bit
    assert units == wanted
    assert sum(units.values()) == len(schematic.sides(plan)) * 2 ** plan.bits
    # four switches on each bottom plate and one on each top plate
    devices = [line for line in lines if " sg13_lv_" in line]
    assert len(devices) == len(schematic.sides(plan)) * (4 * (plan.bits + 1) + 1)
    assert not [line for line in lines if re.search(r"\bm=", line)]


@pytest.mark.parametrize("key", SIZES, ids=ids)
def test_every_port_labelled_on_the_bottom_edge(built, key):
    plan, build = placed_plan(built, key)
    labels, bottom = pin_labels(build / f"{plan.name}.gds", plan.name)
    ports = schematic.block_ports(plan)
    assert ("TOPN" in ports) == plan.differential
    for port in ports:
        assert port in labels, port
        assert min(labels[port]) - bottom < 0.5, port
    # the trunks carry labels of their own, and nothing else is labelled
    trunks = {net for letter in schematic.sides(plan) for net in schematic.net_names(plan, letter).values()}
    assert set(labels) == set(ports) | trunks


def test_small_array_runs_its_switch_row_past_the_outer_edge(built):
    # the 6-bit row is longer than its array is wide, the 10-bit row fits under its array, where
    # the buses and the NWell start 0.3 um outside the array's edge
    reach = {}
    for bits in (6, 10):
        plan, build = placed_plan(built, (bits, True))
        gds = db.Layout()
        gds.read(str(build / f"{plan.name}.gds"))
        array = gds.cell(f"{plan.cell}_side").dbbox()
        reach[bits] = gds.cell(plan.name).dbbox().left - array.left
    assert reach[6] < -1.0
    assert reach[10] == pytest.approx(-0.3, abs=0.005)


@pytest.mark.parametrize("bits", [3, 13])
def test_size_refuses_bits_outside_the_range(tmp_path, bits):
    command = [sys.executable, "-m", "cacmatch", "size", *SIZING, "--bits", str(bits), "--diff",
               "--out", str(tmp_path / "plan.yaml"), "--build", str(tmp_path / "build")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert f"bits must be from 4 to 12 (got {bits})" in result.stderr
    assert not (tmp_path / "plan.yaml").exists()


def test_place_refuses_switches_of_other_bits(tmp_path):
    result = place(CASES / "plan_switches_of_ten_bits.yaml", tmp_path)
    assert result.returncode == 2
    assert "switches need one row for each bit from 0 to 8, then T" in result.stderr
    assert not list(tmp_path.iterdir())


def test_trunk_tracks_take_the_larger_of_the_least_and_the_need():
    # 6 bits need 4 tracks and get the least of 6, 12 bits need 8
    assert size.trunk_tracks(6, "2d") == layout.TRACKS
    assert size.trunk_tracks(12, "2d") == 8


@pytest.mark.parametrize("tracks", [5, 0])
def test_rules_refuse_an_odd_or_empty_track_count(tracks):
    plan = plans.load(ROOT / "designs" / "cdac10.yaml")
    with pytest.raises(layout.LayoutError, match="must be an even number"):
        layout.Rules(plan, tracks)


@pytest.mark.parametrize("key", SIZES, ids=ids)
def test_datasheet_reads_the_ports_and_switches(built, key):
    plan, build = placed_plan(built, key)
    table, (top_plan, top_switch) = datasheet.switches(plan, build / f"{plan.name}.spice")
    assert [bit for bit, _ in table] == [str(entry["bit"]) for entry in plan.switches["bits"]]
    assert top_plan == plan.switches["top_w_um"] and top_switch.model == "sg13_lv_nmos"
    labels = [label for label, *_ in datasheet.port_table(plan.bits, datasheet.LETTERS[plan.differential])]
    assert ("`TOPN`" in labels[0]) == plan.differential
