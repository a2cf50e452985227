import dataclasses
import re
import struct
import subprocess
import sys

import numpy as np
import pytest

from cacmatch import inspect, layout, pattern, picture
from cacmatch import plan as plans
from cacmatch.kit import Kit

from cases.branch_faults import plant
from conftest import CASES, ROOT, place

BITS = 10


def codes():
    return list(range(BITS)) + ["T"]


def weight(code):
    return 1 if code == "T" else 2 ** code


def test_both_sides_are_found(cdac10_sides):
    assert sorted(cdac10_sides) == ["N", "P"]


@pytest.mark.parametrize("letter", ["P", "N"])
def test_unit_count_of_every_bit(cdac10_sides, letter):
    side = cdac10_sides[letter]
    assert sorted(side.bits, key=str) == sorted(codes(), key=str)
    for code in codes():
        assert len(side.bits[code]) == weight(code), code
    assert len(side.units) == 1024


@pytest.mark.parametrize("letter", ["P", "N"])
def test_bits_are_point_symmetric(cdac10_sides, letter):
    side = cdac10_sides[letter]
    for code in codes():
        for unit in side.bits[code]:
            image = inspect.point_image(side, unit)
            assert image is not None and image in side.units
            image_bit = [c for c in codes() if image in side.bits[c]][0]
            if weight(code) >= 2:
                assert image_bit == code
            else:
                # the single units are each other's images
                assert image_bit == {0: "T", "T": 0}[code]


@pytest.mark.parametrize("letter", ["P", "N"])
def test_centroids_at_the_centre(cdac10_sides, letter):
    side = cdac10_sides[letter]
    for code in codes():
        dx, dy = inspect.centroid_offset(side, code)
        if weight(code) >= 2:
            assert abs(dx) <= 0.01 and abs(dy) <= 0.01, code
        else:
            assert abs(dx) == pytest.approx(0.5) and abs(dy) == pytest.approx(0.5)


@pytest.mark.parametrize("letter", ["P", "N"])
def test_quadrant_balance(cdac10_sides, letter):
    side = cdac10_sides[letter]
    for code in codes():
        if weight(code) >= 4:
            counts = inspect.quadrants(side, code)
            assert counts == [weight(code) // 4] * 4, (code, counts)


@pytest.mark.parametrize("letter", ["P", "N"])
def test_central_positions_hold_the_smallest_bits(cdac10_sides, letter):
    side = cdac10_sides[letter]
    centre = {side.grid[(c, r)] for c in (15, 16) for r in (15, 16)}
    assert centre == set(side.bits[0] + side.bits["T"] + side.bits[1])


@pytest.mark.parametrize("letter", ["P", "N"])
def test_two_complete_dummy_rings(cdac10_sides, letter):
    side = cdac10_sides[letter]
    assert inspect.complete_rings(side) == 2
    assert len(side.dummies) == 36 * 36 - 32 * 32
    for unit in side.dummies:
        assert unit.top == "VSS" and unit.bottom == "VSS"


@pytest.mark.parametrize("letter", ["P", "N"])
def test_branches_equal_within_each_bit(cdac10_sides, letter):
    side = cdac10_sides[letter]
    for code in codes():
        branches = [unit.branch for unit in side.bits[code]]
        assert all(branch is not None and len(branch) == 1 for branch in branches), code
        for part in inspect.Branch._fields:
            assert len({getattr(branch[0], part) for branch in branches}) == 1, (code, part)
        assert len(set(branches)) == 1, code
        stub, via, landing = branches[0][0]
        assert stub.layer == "metal4" and stub.length > stub.width > 0 and stub.bends == 0
        assert via.layer == "via3" and via.count == 1
        (land,) = landing
        assert land.layer == "metal3" and land.near > 0 and land.far > 0 and min(land.along) > 0


def test_dummies_have_no_branch(cdac10_sides):
    for side in cdac10_sides.values():
        assert all(unit.branch is None for unit in side.dummies)


def test_sides_are_mirror_images(cdac10_sides):
    p, n = cdac10_sides["P"], cdac10_sides["N"]
    last = p.active_box[2]
    for code in codes():
        mirrored = {(last - u.column, u.row) for u in p.bits[code]}
        assert mirrored == {(u.column, u.row) for u in n.bits[code]}, code


def test_pitch_follows_the_rules(cdac10_sides):
    kit = Kit("ihp-sg13g2")
    expected = 2.0 + 2 * kit.rule("Mim_c") + kit.rule("Mn_e")
    for side in cdac10_sides.values():
        assert side.pitch_x == pytest.approx(expected, abs=1e-6)
        assert side.pitch_y == pytest.approx(expected, abs=1e-6)


def test_every_port_is_labelled_in_the_top_cell(cdac10_build):
    import klayout.db as db

    spice = (cdac10_build / "cdac10_array.spice").read_text()
    ports = re.search(r"^\.subckt cdac10_array (.*)$", spice, re.M).group(1).split()
    layout = db.Layout()
    layout.read(str(cdac10_build / "cdac10_array.gds"))
    top = layout.cell("cdac10_array")
    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text.string)
    assert set(ports) <= labels
    for code in range(BITS):
        assert f"BP<{code}>" in labels and f"BN<{code}>" in labels


def test_schematic_lists_every_active_unit(cdac10_build):
    lines = (cdac10_build / "cdac10_array.spice").read_text().splitlines()
    units = [line for line in lines if line.startswith("X")]
    assert len(units) == 2048
    for line in units:
        fields = line.split()
        assert fields[3] == "cap_cmim"
        assert fields[1] in ("TOPP", "TOPN")
        assert not any(field.startswith("m=") for field in fields)
    for letter in "PN":
        for code in codes():
            net = f"B{letter}T" if code == "T" else f"B{letter}<{code}>"
            assert sum(1 for line in units if line.split()[2] == net) == weight(code)


PNG = b"\x89PNG\r\n\x1a\n"


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == PNG and data[12:16] == b"IHDR"
    return struct.unpack(">II", data[16:24])


def test_picture_is_a_png(cdac10_build):
    assert (cdac10_build / "cdac10_array.png").read_bytes()[:8] == PNG


def test_picture_grows_with_the_array(cdac10_build, cdac4_gds):
    small = png_size(cdac4_gds.with_name("cdac4_array.png"))
    large = png_size(cdac10_build / "cdac10_array.png")
    assert large[0] > small[0] and large[1] > small[1]


def test_rectangle_picture(tmp_path):
    plan = plans.load(CASES / "plan_nine_bits.yaml")
    grid = pattern.make(plan.bits, "2d")
    assert grid.shape == (32, 16)
    out = picture.write(plan, grid, tmp_path)
    assert out == tmp_path / "cdac9_array.png"
    width, height = png_size(out)
    assert width > 2 * height


def test_picture_legend_and_mirrored_side():
    plan = plans.load(CASES / "plan_nine_bits.yaml")
    grid = pattern.make(plan.bits, "2d")
    chart = picture.render(grid, plan.bits, plan.dummy_rings, plan.differential, plan.cell)
    (legend,) = chart.legends
    assert [text.get_text() for text in legend.get_texts()] == [f"bit {bit}" for bit in range(8, -1, -1)] + ["T", "dummy"]
    sides = [axes.collections[0].get_array().reshape(20, 36) for axes in chart.get_axes()]
    assert [axes.get_title() for axes in chart.get_axes()] == ["side P", "side N"]
    assert np.array_equal(sides[0][2:18, 2:34], grid.T)
    assert np.array_equal(sides[1], sides[0][:, ::-1])
    assert (sides[0][[0, 1, 18, 19], :] == plan.bits + 1).all()


def test_one_dimensional_pattern(tmp_path):
    result = place(ROOT / "designs" / "cdac10.yaml", tmp_path, "--centroid", "1d", "--dummy-rings", "2")
    assert result.returncode == 0, result.stderr
    sides = inspect.read(tmp_path / "cdac10_array.gds")
    side = sides["P"]
    for code in codes():
        assert len(side.bits[code]) == weight(code)
        assert len({unit.branch for unit in side.bits[code]}) == 1
    # row-wise ABBA: every row of the MSB repeats the first one
    rows = {}
    for unit in side.bits[9]:
        rows.setdefault(unit.row, set()).add(unit.column)
    assert len(set(map(frozenset, rows.values()))) == 1
    assert inspect.complete_rings(side) == 2


def test_dummy_rings_option(tmp_path):
    result = place(CASES / "cdac4.yaml", tmp_path, "--dummy-rings", "1")
    assert result.returncode == 0, result.stderr
    sides = inspect.read(tmp_path / "cdac4_array.gds")
    assert all(inspect.complete_rings(side) == 1 for side in sides.values())


def gap_points(side, horizontal):
    """Centres of the gaps between neighbouring active plates of a side, in um."""
    c0, r0, c1, r1 = side.active_box
    points = []
    for column in range(c0, c1 + 1):
        for row in range(r0, r1 + 1):
            x = side.origin[0] + column * side.pitch_x
            y = side.origin[1] + row * side.pitch_y
            if horizontal and row < r1:
                points.append((x, y + side.pitch_y / 2))
            if not horizontal and column < c1:
                points.append((x + side.pitch_x / 2, y))
    return points


def test_trunks_are_shielded_under_every_plate_gap(cdac10_build, cdac10_sides):
    gds = cdac10_build / "cdac10_array.gds"
    for side in cdac10_sides.values():
        column_gaps = gap_points(side, horizontal=False)
        row_gaps = gap_points(side, horizontal=True)
        assert len(column_gaps) == len(row_gaps) == 31 * 32
        assert set(inspect.nets_at(gds, "metal3", column_gaps)) == {"VSS"}
        assert set(inspect.nets_at(gds, "metal4", row_gaps)) == {"VSS"}


def test_branch_lengths_against_the_rules(cdac10_sides):
    # a branch runs from the Via4 at the plate centre to the Via3 on its track, with the
    # endcap enclosure beyond both vias: offset + via + 2 endcaps. The tracks sit at 1, 2 and 3
    # track pitches each side of the centre, 0.425 um apart for a 2 um unit:
    # 0.425 + 0.19 + 0.1 = 0.715, 0.85 + 0.29 = 1.14, 1.275 + 0.29 = 1.565 um.
    # The stub is 1.05 * 0.144 / 0.715 = 0.2115 um wide for the area rule on the shortest one,
    # rounded up to 0.22 um. The trunk is 0.19 + 4 * 0.005 = 0.21 um wide, so the Via3 has
    # 0.01 um of Metal3 each side across it, and along it the endcap 0.05 um
    kit = Kit("ihp-sg13g2")
    size = kit.rule("Vn_a")
    endcap = kit.rule("Vn_c1")
    extra = size + 2 * endcap
    allowed = {round(step * 0.425 + extra, 4) for step in (1, 2, 3)}
    assert allowed == {0.715, 1.14, 1.565}
    pieces = [unit.branch[0] for side in cdac10_sides.values() for unit in side.units]
    assert {piece.stub.length for piece in pieces} <= allowed
    assert {unit.branch[0].stub.length for unit in cdac10_sides["P"].bits[9]} == {0.715}
    assert {piece.stub.width for piece in pieces} == {0.22}
    assert {piece.via for piece in pieces} == {inspect.Via("via3", 1, ((size, size),))}
    landings = {piece.landing for piece in pieces}
    assert landings == {(inspect.Landing("metal3", 0.21, 0.01, 0.01, (endcap, endcap)),)}
    assert 0.01 >= kit.rule("Vn_c")


@pytest.mark.parametrize("side, refused", [(1.95, True), (1.97, False)])
def test_topvia2_pad_sets_a_least_pitch(side, refused):
    # the 1.9 um pad beside a 1.64 um strap needs 0.95 + 0.82 + 1.64 = 3.41 um, so side 1.97
    plan = plans.load(ROOT / "designs" / "cdac10.yaml")
    plan.unit_w = plan.unit_l = side
    plan.pitch = round(side + 1.44, 6)
    if refused:
        with pytest.raises(layout.LayoutError, match="TopVia2 pad"):
            layout.Rules(plan)
    else:
        assert layout.Rules(plan).pitch == pytest.approx(3.41)


@pytest.fixture(scope="module")
def cdac4_gds(tmp_path_factory):
    build = tmp_path_factory.mktemp("cdac4")
    result = place(CASES / "cdac4.yaml", build)
    assert result.returncode == 0, result.stderr
    return build / "cdac4_array.gds"


def planted(gds, tmp_path, fault):
    """The clean sides, the unit of bit 2 whose branch is changed, and the changed layout."""
    sides = inspect.read(gds)
    unit = min(sides["P"].bits[2], key=lambda u: (u.column, u.row))
    return sides, unit, plant(gds, tmp_path / f"{fault}.gds", unit.x, unit.y, fault)


def measured(gds, units):
    layout, top, kit = inspect.load(gds)
    copies = [dataclasses.replace(unit, branch=None) for unit in units]
    inspect.branches(layout, top, kit, copies, layout.dbu)
    return copies


def across(piece):
    (landing,) = piece.landing
    return landing.width, landing.near, landing.far


def test_cdac4_branches_equal_within_each_bit(cdac4_gds):
    for side in inspect.read(cdac4_gds).values():
        for code, units in side.bits.items():
            assert len({unit.branch for unit in units}) == 1, code
            assert None not in {unit.branch for unit in units}


@pytest.mark.parametrize("fault, parts, change", [
    ("via_doubled", {"via", "landing"}, lambda piece: piece.via.count == 2),
    ("landing_narrow", {"landing"}, lambda piece: across(piece) == (0.205, 0.01, 0.005)),
    ("via_off_centre", {"landing"}, lambda piece: across(piece) == (0.21, 0.015, 0.005)),
    ("stub_longer", {"stub"}, lambda piece: piece.stub.length == 0.815),
], ids=["via_doubled", "landing_narrow", "via_off_centre", "stub_longer"])
def test_changed_branch_makes_its_bit_unequal(cdac4_gds, tmp_path, fault, parts, change):
    clean, unit, gds = planted(cdac4_gds, tmp_path, fault)
    sides = inspect.read(gds)
    bit = sides["P"].bits[2]
    assert len({other.branch for other in bit}) == 2
    changed = sides["P"].grid[(unit.column, unit.row)]
    assert [other for other in bit if other.branch != unit.branch] == [changed]
    (before,), (after,) = unit.branch, changed.branch
    assert {part for part in inspect.Branch._fields if getattr(before, part) != getattr(after, part)} == parts
    assert change(after)
    for letter, side in sides.items():
        for code, units in side.bits.items():
            if (letter, code) != ("P", 2):
                assert {other.branch for other in units} == {clean[letter].bits[code][0].branch}, (letter, code)


def test_missing_via3_makes_its_bit_unequal(cdac4_gds, tmp_path):
    # the plate floats without its Via3, so the reader refuses it and the branches are
    # measured against the units of the clean layout
    clean, unit, gds = planted(cdac4_gds, tmp_path, "via_missing")
    with pytest.raises(inspect.InspectError, match="bottom plate on an unlabelled net"):
        inspect.read(gds)
    bit = clean["P"].bits[2]
    branches = {(other.column, other.row): other.branch for other in measured(gds, bit)}
    assert len(set(branches.values())) == 2
    (piece,) = branches.pop((unit.column, unit.row))
    assert piece.stub == unit.branch[0].stub
    assert piece.via == inspect.Via("via3", 0, ()) and piece.landing == ()
    assert set(branches.values()) == {unit.branch}


def test_missing_branch_shows_as_none(cdac4_gds, tmp_path):
    clean, unit, gds = planted(cdac4_gds, tmp_path, "stub_missing")
    with pytest.raises(inspect.InspectError, match="bottom plate on an unlabelled net"):
        inspect.read(gds)
    branches = {(other.column, other.row): other.branch for other in measured(gds, clean["P"].bits[2])}
    assert branches.pop((unit.column, unit.row)) is None
    assert set(branches.values()) == {unit.branch}


def test_two_placements_at_once(tmp_path):
    # the kit's PCell loader writes and deletes fixed-name files in the temporary folder,
    # and two builds at once once lost one of them
    command = [sys.executable, "-m", "cacmatch", "place", str(ROOT / "designs" / "cdac10.yaml")]
    runs = [subprocess.Popen(command + ["--build", str(tmp_path / name)], cwd=ROOT,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            for name in ("first", "second")]
    for run in runs:
        _, error = run.communicate(timeout=600)
        assert run.returncode == 0, error
    for name in ("first", "second"):
        assert (tmp_path / name / "cdac10.gds").is_file()
        assert not list((tmp_path / name / "cells").glob("klayout-*"))
