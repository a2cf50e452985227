import copy
from pathlib import Path

import gdstk
import numpy as np
import pytest

from cacmatch import extracted, report, spice
from cacmatch.kit import Kit

CASES = Path(__file__).parent / "cases"
FF = 1e-15


@pytest.fixture(scope="module")
def kit():
    return Kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def array2():
    return extracted.read(CASES / "array2_ext.spice", "array2", 2)


def test_hand_unit():
    # 1.5 fF/um^2 x 4 um^2 + 40 aF/um x 8 um
    assert report.hand_unit(2, 2) == pytest.approx(6.32 * FF)


def test_included_netlist(tmp_path):
    assert report.included(CASES / "array2_step.sp") == (CASES / "array2_ext.spice").resolve()
    with pytest.raises(report.ReportError, match="exactly one netlist, found 2"):
        report.included(CASES / "array2_step_two_netlists.sp")
    with pytest.raises(report.ReportError, match="does not exist"):
        report.included(tmp_path / "none.sp")


def test_bench_deck_includes_the_extracted_netlist():
    assert report.included(report.DECK) == (report.ROOT / "build" / "cdac10_array_ext.spice").resolve()


def test_step_against_the_summed_capacitances(array2, tmp_path):
    # bit 1 of side P steps 1 V onto a floating top plate of 29.58 fF, of which
    # bit 1 is 13.34 fF, so the step is 13.34 / 29.58 = 0.45098 V
    values = report.step(CASES / "array2_step.sp", tmp_path)
    p = array2["P"]
    assert p.bits[1].total / p.top_total == pytest.approx(13.34 / 29.58)
    assert values["bottom"] == pytest.approx(1.0)
    assert values["weight"] == pytest.approx(p.bits[1].total / p.top_total, rel=1e-5)
    assert abs(values["topn_end"]) < 1e-9
    assert (tmp_path / "ngspice.log").is_file()


def test_step_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(spice.SpiceError, match="Could not find include file"):
        report.step(CASES / "array2_step_no_netlist.sp", tmp_path)


def test_step_fails_on_a_missing_print(tmp_path):
    with pytest.raises(spice.SpiceError, match="no topn_end"):
        report.step(CASES / "array2_step_short.sp", tmp_path)


def strapped_layout(kit, path, via=True, label=True):
    leaf = gdstk.Cell("strap")
    leaf.add(gdstk.rectangle((0, 0), (20, 1.64), *kit.layer("topmetal1")))
    if via:
        leaf.add(gdstk.rectangle((4.5, 0.5), (5.1, 1.1), *kit.layer("topvia2")))
    leaf.add(gdstk.rectangle((4, -10), (5.6, 1.5), *kit.layer("topmetal2")))
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(leaf, (100, 50)))
    if label:
        top.add(gdstk.Label("TOPP", (104.8, 41), layer=kit.layer("topmetal2", "text")[0],
                            texttype=kit.layer("topmetal2", "text")[1]))
    library = gdstk.Library()
    library.add(top, leaf)
    library.write_gds(str(path))
    return path


def test_flat_copy_moves_the_label_onto_topmetal1(kit, tmp_path):
    source = strapped_layout(kit, tmp_path / "in.gds")
    out = report.flat_copy(source, "top", kit, tmp_path / "out.gds", "straps", strip_lead=True)
    cell = gdstk.read_gds(str(out)).cells[0]
    assert cell.name == "straps" and not cell.references
    layers = {(p.layer, p.datatype) for p in cell.polygons}
    assert layers == {kit.layer("topmetal1")}
    (label,) = cell.labels
    assert (label.text, (label.layer, label.texttype)) == ("TOPP", kit.layer("topmetal1", "text"))
    assert label.origin == pytest.approx((104.8, 50.8))

    kept = report.flat_copy(source, "top", kit, tmp_path / "full.gds", "full")
    layers = {(p.layer, p.datatype) for p in gdstk.read_gds(str(kept)).cells[0].polygons}
    assert kit.layer("topmetal2") in layers and kit.layer("topvia2") in layers


def test_flat_copy_fails_on_broken_layouts(kit, tmp_path):
    with pytest.raises(report.ReportError, match="does not exist"):
        report.flat_copy(tmp_path / "none.gds", "top", kit, tmp_path / "out.gds", "straps", True)
    source = strapped_layout(kit, tmp_path / "in.gds")
    with pytest.raises(report.ReportError, match="no cell other"):
        report.flat_copy(source, "other", kit, tmp_path / "out.gds", "straps", True)
    no_via = strapped_layout(kit, tmp_path / "no_via.gds", via=False)
    with pytest.raises(report.ReportError, match="0 TopVia2 cuts for 1"):
        report.flat_copy(no_via, "top", kit, tmp_path / "out.gds", "straps", True)
    no_label = strapped_layout(kit, tmp_path / "no_label.gds", label=False)
    with pytest.raises(report.ReportError, match="no TopMetal2 label"):
        report.flat_copy(no_label, "top", kit, tmp_path / "out.gds", "straps", True)


def test_same_extraction_limits(array2):
    assert report.same_extraction(array2, array2) == []
    wiring = array2["P"].top_wiring
    for factor, faults in [(1.0011, 1), (0.9989, 1), (1.0009, 0), (0.9991, 0)]:
        other = copy.deepcopy(array2)
        other["P"].wiring["VSS"] += (factor - 1) * wiring
        assert len(report.same_extraction(array2, other)) == faults
        assert len(report.same_extraction(other, array2)) == faults
    other = copy.deepcopy(array2)
    other["N"].bits[1].units = 3
    assert report.same_extraction(array2, other) == ["BN<1> has 2 units against 3"]
    other = copy.deepcopy(array2)
    other["N"].bits[0].coupling *= 1.1
    assert report.same_extraction(array2, other)[0].startswith("BN<0> has")


def test_linearity_rows_keep_the_sign():
    # the hand-worked 3-bit cases of test_model
    assert report.linearity_row("high", [1, 2, 4.5]) == ["high", "+0.385", 3, "+0.231", 4]
    assert report.linearity_row("low", [1, 2, 3.5]) == ["low", "-0.455", 3, "-0.273", 4]


def test_differential_mean(array2):
    sides = {"P": array2["P"], "N": copy.deepcopy(array2["P"])}
    for bit in sides["N"].bits + [sides["N"].termination]:
        bit.unit_total *= 2
        bit.coupling *= 2
    expected = np.array(array2["P"].weights()) / array2["P"].array_total
    assert report.differential(sides) == pytest.approx(expected)
    sides["N"] = array2["N"]
    mean = (expected + np.array(array2["N"].weights()) / array2["N"].array_total) / 2
    assert report.differential(sides) == pytest.approx(mean)


def test_unit_ac_against_the_hand_figure(tmp_path):
    assert spice.unit_ac(tmp_path, 2, 2) == pytest.approx(6.32 * FF, rel=1e-4)
    assert spice.unit_ac(tmp_path, 2.2, 2) == pytest.approx(6.936 * FF, rel=1e-4)


def test_magic_fails_on_a_missing_layout(tmp_path):
    with pytest.raises(report.ReportError, match="Magic did not extract"):
        report.magic(tmp_path / "none.gds", "none", tmp_path)


@pytest.mark.parametrize("order", [("TOPP", "TOPN"), ("TOPN", "TOPP")])
def test_flat_copy_labels_the_nearest_cut(kit, tmp_path, order):
    leaf = gdstk.Cell("strap")
    leaf.add(gdstk.rectangle((0, 0), (20, 1.64), *kit.layer("topmetal1")))
    leaf.add(gdstk.rectangle((4.5, 0.5), (5.1, 1.1), *kit.layer("topvia2")))
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(leaf, (0, 0)), gdstk.Reference(leaf, (60, 0)))
    number, texttype = kit.layer("topmetal2", "text")
    for name, x in zip(order, (4.8, 64.8)):
        top.add(gdstk.Label(name, (x, -9), layer=number, texttype=texttype))
    library = gdstk.Library()
    library.add(top, leaf)
    library.write_gds(str(tmp_path / "two.gds"))
    out = report.flat_copy(tmp_path / "two.gds", "top", kit, tmp_path / "out.gds", "straps", True)
    labels = {label.text: label.origin for label in gdstk.read_gds(str(out)).cells[0].labels}
    assert labels[order[0]] == pytest.approx((4.8, 0.8))
    assert labels[order[1]] == pytest.approx((64.8, 0.8))
