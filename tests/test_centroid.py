import subprocess
import sys

import gdstk
import pytest

from cacmatch import centroid, inspect, pattern

from conftest import CASES, ROOT, patched_package, place


def synthetic_side(codes, rings=2, letter="P"):
    """A side built from a grid of codes (column, row), with complete dummy rings."""
    count = codes.shape[0]
    bits = int(codes.max())
    side = inspect.Side(letter, 1.0, 1.0, (0.0, 0.0), [], [])
    for a in range(count):
        for b in range(count):
            code = int(codes[a, b])
            name = "T" if code == bits else code
            unit = inspect.Unit(a, b, 1, 1, f"TOP{letter}", f"B{letter}<{code}>", a, b)
            side.units.append(unit)
            side.bits.setdefault(name, []).append(unit)
            side.grid[(a, b)] = unit
    for a in range(-rings, count + rings):
        for b in range(-rings, count + rings):
            if (a, b) not in side.grid:
                unit = inspect.Unit(a, b, 1, 1, "VSS", "VSS", a, b)
                side.dummies.append(unit)
                side.grid[(a, b)] = unit
    side.active_box = (0, 0, count - 1, count - 1)
    return side


def msb_moved(steps):
    """The 10-bit pattern with one MSB unit traded with the next unit `steps` columns away."""
    grid = pattern.make(10, "2d")
    for a in range(32 - steps):
        for b in range(32):
            if grid[a, b] == 9 and grid[a + steps, b] not in (9, 0, 10):
                grid[a, b], grid[a + steps, b] = grid[a + steps, b], grid[a, b]
                return grid
    raise AssertionError("no such pair")


def msb_faults(faults):
    return [f for f in faults if "weight 9 centroid" in f]


def test_clean_pattern_passes():
    rows, faults = centroid.check({"P": synthetic_side(pattern.make(10, "2d"))}, 2)
    assert faults == []
    assert len(rows) == 11


def test_msb_just_past_the_limit_fails():
    # 6 / 512 = 0.0117 pitch
    rows, faults = centroid.check({"P": synthetic_side(msb_moved(6))}, 2)
    assert len(msb_faults(faults)) == 1
    row = [r for r in rows if r.code == 9][0]
    assert row.dx == pytest.approx(6 / 512)


def test_msb_just_inside_the_limit_passes():
    # 5 / 512 = 0.0098 pitch
    rows, faults = centroid.check({"P": synthetic_side(msb_moved(5))}, 2)
    assert msb_faults(faults) == []


def single_unit_at(offset_column, offset_row):
    grid = pattern.make(4, "2d")
    # bit 0 sits at (1, 2); the centre is (1.5, 1.5)
    target = (int(1.5 + offset_column), int(1.5 + offset_row))
    (a, b) = [(a, b) for a in range(4) for b in range(4) if grid[a, b] == 0][0]
    grid[a, b], grid[target] = grid[target], grid[a, b]
    return grid


def test_single_unit_inside_its_limit():
    # 0.707 pitch against 0.75
    rows, faults = centroid.check({"P": synthetic_side(single_unit_at(-0.5, 0.5))}, 2)
    assert not [f for f in faults if "weight 0 centroid" in f]


def test_single_unit_past_its_limit():
    # the next place out is 1.58 pitch
    rows, faults = centroid.check({"P": synthetic_side(single_unit_at(-0.5, 1.5))}, 2)
    assert [f for f in faults if "weight 0 centroid" in f]


def test_fewer_rings_than_asked_fail():
    side = synthetic_side(pattern.make(4, "2d"), rings=1)
    assert inspect.complete_rings(side) == 1
    assert not centroid.check({"P": side}, 1)[1]
    assert any("1 complete dummy rings, fewer than 2" in f for f in centroid.check({"P": side}, 2)[1])


@pytest.mark.parametrize("broken, expected", [(1, 0), (2, 1)])
def test_rings_count_from_the_inside(broken, expected):
    # a gap in the inner ring leaves none counted, a gap in the outer one leaves one
    side = synthetic_side(pattern.make(4, "2d"), rings=2)
    gap = side.grid.pop((-broken, 0))
    side.dummies.remove(gap)
    assert inspect.complete_rings(side) == expected


def test_wrong_unit_count_fails():
    grid = pattern.make(4, "2d")
    grid[grid == 2] = 3
    rows, faults = centroid.check({"P": synthetic_side(grid)}, 2)
    assert "side P: weight 2 has no units" in faults
    assert "side P: weight 3 has 12 units, not 8" in faults


def test_no_sides_fail():
    assert centroid.check({}, 2)[1]


def test_off_grid_axis_fails():
    with pytest.raises(inspect.InspectError, match="off the 3.44 um grid"):
        inspect.axis_grid([0.0, 3.44, 6.88, 10.4], "x", "case")


def test_hand_worked_moved_unit(tmp_path):
    # In the 4 by 4 pattern, bit 3 (8 units) has columns 0, 1, 2, 3, 1, 2, 3, 0 about the
    # centre 1.5. The patch trades its unit at (0, 0) for the bit 2 unit at (3, 0): bit 3's
    # columns then add to 15, so its centroid moves by 15 / 8 - 1.5 = 0.375 pitch; bit 2's
    # columns (3, 0, 3, 0) become (0, 0, 3, 0), so it moves by 3 / 4 - 1.5 = -0.75 pitch.
    # Side N is drawn mirrored, so its offsets change sign in x.
    package = patched_package(tmp_path / "copy", CASES / "moved_unit4.patch")
    result = place(CASES / "cdac4.yaml", tmp_path / "build", package_root=package)
    assert result.returncode == 0, result.stderr
    gds = tmp_path / "build" / "cdac4_array.gds"
    rows, faults = centroid.check(inspect.read(gds), 2)
    table = {(r.side, r.code): (r.dx, r.dy) for r in rows}
    assert table[("P", 3)] == pytest.approx((0.375, 0.0))
    assert table[("P", 2)] == pytest.approx((-0.75, 0.0))
    assert table[("N", 3)] == pytest.approx((-0.375, 0.0))
    assert table[("N", 2)] == pytest.approx((0.75, 0.0))
    assert table[("P", 1)] == pytest.approx((0.0, 0.0))

    command = [sys.executable, "-m", "cacmatch", "centroid", str(gds)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "FAULT side P: weight 3 centroid is 0.3750 pitch" in result.stdout


def test_unit_off_the_grid_fails(tmp_path):
    package = patched_package(tmp_path / "copy", CASES / "offgrid_unit4.patch")
    result = place(CASES / "cdac4.yaml", tmp_path / "build", package_root=package)
    assert result.returncode == 0, result.stderr
    with pytest.raises(inspect.InspectError, match="off the"):
        inspect.read(tmp_path / "build" / "cdac4_array.gds")


def test_clean_layout_passes_on_the_command_line(cdac10_build):
    command = [sys.executable, "-m", "cacmatch", "centroid", str(cdac10_build / "cdac10_array.gds"), "--rings", "2"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.rstrip().endswith("centroid check passed")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(inspect.InspectError, match="does not exist"):
        inspect.read(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a GDS stream\n" * 10)
    with pytest.raises(inspect.InspectError):
        inspect.read(path)


def test_layout_without_labels_fails(tmp_path):
    from cases.unlabelled_unit import draw

    path = draw(tmp_path / "unlabelled.gds")
    with pytest.raises(inspect.InspectError, match="no labels"):
        inspect.read(path)


def test_layout_without_units_fails(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("empty")
    cell.add(gdstk.rectangle((0, 0), (3, 3), layer=67, datatype=0))
    cell.add(gdstk.Label("VSS", (1, 1), layer=67, texttype=25))
    library.write_gds(str(tmp_path / "empty.gds"))
    with pytest.raises(inspect.InspectError, match="no MIM units"):
        inspect.read(tmp_path / "empty.gds")
