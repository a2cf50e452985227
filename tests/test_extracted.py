import shutil
from pathlib import Path

import pytest

from cacmatch import extracted

CASES = Path(__file__).parent / "cases"

FF = 1e-15


@pytest.fixture(scope="module")
def unit():
    return extracted.unit_model()


def test_kit_model_matches_the_hand_figures(unit):
    # cmim_core at cap_typ: 1.5 fF/um^2 and 40 aF/um, so 2 um x 2 um is 6.0 + 0.32 fF
    assert unit.cj == pytest.approx(1.5e-15)
    assert unit.cjsw == pytest.approx(40e-18)
    assert unit.scale == pytest.approx(1e-6)
    assert unit.capacitance(2e-6, 2e-6) == pytest.approx(6.32 * FF)
    assert unit.capacitance(2.2e-6, 2e-6) == pytest.approx(6.936 * FF)


def test_corner_expression():
    # cap_wcs sets cap_carea = 1.1*1.5E-15
    assert extracted.unit_model(corner="cap_wcs").cj == pytest.approx(1.65e-15)


def test_small_array(unit):
    sides = extracted.read(CASES / "array2_ext.spice", "array2", 2, model=unit)
    p = sides["P"]
    # side P: bit 0 is 6.32 + 0.3, bit 1 is 2 x 6.32 + 0.5 + 0.2 (two capacitors
    # on one pair), the termination 6.32 + 0.3, so the LSB is 26.58 / 4 = 6.645 fF
    assert [b.units for b in p.bits] == [1, 2]
    assert [b.total / FF for b in p.bits] == pytest.approx([6.62, 13.34])
    assert p.bits[1].coupling / FF == pytest.approx(0.7)
    assert p.termination.total / FF == pytest.approx(6.62)
    assert p.lsb / FF == pytest.approx(6.645)
    assert p.errors() == pytest.approx([(6.62 - 6.645) / 6.645, (13.34 - 13.29) / 6.645])
    # top plate: four units and 0.3 + 0.7 + 0.3 to the bottom plates, 2 to VSS, 1 to the substrate;
    # Cw6 between two bottom plates is not on the top net
    assert p.top_units / FF == pytest.approx(25.28)
    assert p.top_wiring / FF == pytest.approx(4.3)
    assert p.top_total / FF == pytest.approx(29.58)
    assert p.wiring["VSS"] / FF == pytest.approx(2.0)

    n = sides["N"]
    # side N: one unit of bit 1 is 2.2 um wide, 6.6 + 0.336 = 6.936 fF
    assert n.bits[1].unit_total / FF == pytest.approx(6.32 + 6.936)
    assert n.bits[1].unit_capacitance / FF == pytest.approx((6.32 + 6.936) / 2)
    assert n.bits[1].total / FF == pytest.approx(6.32 + 6.936 + 0.6)
    assert n.top_total / FF == pytest.approx(3 * 6.32 + 6.936 + 3.2)


def test_inner_nets_named_as_magic_names_them(unit, tmp_path):
    # bottom plates that are no port of the cell come out of Magic as bp[k] and bpt
    ports = extracted.read(CASES / "array2_ext.spice", "array2", 2, model=unit)
    inner = extracted.read(CASES / "array2_inner_ext.spice", "array2", 2, model=unit)
    for letter in "PN":
        assert [b.total for b in inner[letter].bits] == pytest.approx([b.total for b in ports[letter].bits])
        assert inner[letter].termination.total == pytest.approx(ports[letter].termination.total)
        assert inner[letter].top_total == pytest.approx(ports[letter].top_total)
    assert inner["P"].bits[1].net == "bp[1]"

    # one net under both names is refused rather than half counted
    both = tmp_path / "array2_both.spice"
    text = (CASES / "array2_inner_ext.spice").read_text()
    both.write_text(text.replace("X2 TOPP bp[1] cap_cmim", "X2 TOPP BP<1> cap_cmim"))
    with pytest.raises(extracted.ExtractedError, match=r"has both BP<1> and bp\[1\]"):
        extracted.read(both, "array2", 2, model=unit)


def test_single_side(unit):
    sides = extracted.read(CASES / "array2_ext.spice", "array2", 2, letters=("P",), model=unit)
    assert list(sides) == ["P"]


@pytest.mark.parametrize("text, farad", [("2u", 2e-6), ("6.5023e-16", 6.5023e-16), ("1meg", 1e6),
                                         ("1m", 1e-3), ("0.3f", 0.3e-15), ("1.5p", 1.5e-12)])
def test_values(text, farad):
    assert extracted.value(text) == pytest.approx(farad)


@pytest.mark.parametrize("text", ["fifty", "", "1..5", "e-15"])
def test_garbled_values(text):
    with pytest.raises(ValueError):
        extracted.value(text)


@pytest.mark.parametrize("case, says", [
    ("array2_bad_device.spice", "cap_cmim needs two nodes, w and l"),
    ("array2_bad_capacitor.spice", "unparsed line"),
    ("array2_bad_value.spice", "not a SPICE number"),
    ("array2_unknown_line.spice", "unparsed line 'Lstray"),
    ("array2_no_ends.spice", "no .ends"),
    ("array2_no_net.spice", "no net BN<1>"),
    ("array2_no_unit.spice", "no cap_cmim unit joins BN<1>"),
])
def test_broken_netlists_fail(unit, case, says):
    with pytest.raises(extracted.ExtractedError, match=f".*{says}"):
        extracted.read(CASES / case, "array2", 2, model=unit)


def test_missing_file_and_subcircuit(unit, tmp_path):
    with pytest.raises(extracted.ExtractedError, match="does not exist"):
        extracted.read(tmp_path / "none.spice", "array2", 2, model=unit)
    with pytest.raises(extracted.ExtractedError, match="no subcircuit array3"):
        extracted.read(CASES / "array2_ext.spice", "array3", 2, model=unit)


def test_more_bits_than_the_netlist_has(unit):
    with pytest.raises(extracted.ExtractedError, match="no net BP<2>"):
        extracted.read(CASES / "array2_ext.spice", "array2", 3, model=unit)


def test_model_files_missing_or_garbled(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="model file missing"):
        extracted.unit_model(folder=tmp_path)
    source = extracted.kit_path("ihp-sg13g2") / extracted.MODEL_DIR
    for name in ("cornerCAP.lib", "capacitors_mod.lib"):
        shutil.copy(source / name, tmp_path / name)
    with pytest.raises(extracted.ExtractedError, match="no section .LIB cap_none"):
        extracted.unit_model(folder=tmp_path, corner="cap_none")
    models = tmp_path / "capacitors_mod.lib"
    models.write_text(models.read_text().replace("CJSW=40E-18", ""))
    with pytest.raises(extracted.ExtractedError, match="no CJSW"):
        extracted.unit_model(folder=tmp_path)


def test_floating_annotation_of_magic(unit):
    # Magic's own runs mark the substrate capacitor with a bare **FLOATING
    plain = extracted.read(CASES / "array2_ext.spice", "array2", 2, model=unit)["P"]
    marked = extracted.read(CASES / "array2_floating.spice", "array2", 2, model=unit)["P"]
    assert marked.top_total == pytest.approx(plain.top_total)
    assert marked.wiring == pytest.approx(plain.wiring)


def test_other_trailing_words_fail(unit):
    with pytest.raises(extracted.ExtractedError, match="unparsed line 'Cw5"):
        extracted.read(CASES / "array2_bad_annotation.spice", "array2", 2, model=unit)
