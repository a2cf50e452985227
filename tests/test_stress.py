import pytest

from cacmatch import spice, stress

from conftest import CASES

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RATINGS = {model: dict.fromkeys(stress.QUANTITIES, 1.6) for model in MODELS}

# the nodes of tests/cases/stress_brackets.sp
DEVICES = [("xm1", "sg13_lv_nmos", "xdut.bp[9]", "vinp", "0"),
           ("xm2", "sg13_lv_pmos", "0", "xdut.bp[9]", "vcm")]


def values(**changes):
    table = {(name, quantity): 1.0 for name, *_ in DEVICES for quantity in stress.QUANTITIES}
    for label, volts in changes.items():
        quantity, name = label.split("_")
        table[(name, quantity)] = volts
    return table


def log_text(table):
    # ngspice print gives seven significant digits
    lines = ["Circuit: stress probe", "No. of Data Rows : 314"]
    lines += [f"{quantity}_{name} = {volts:.6e}" for (name, quantity), volts in table.items()]
    lines.append("Note: Simulation executed from .control section")
    return "\n".join(lines) + "\n"


# ratings

@pytest.mark.parametrize("model", MODELS)
def test_kit_ratings(model):
    assert stress.ratings(None, model) == dict.fromkeys(stress.QUANTITIES, 1.6)


PARM_SECTION = """.model {name} psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0
+ dlq           = '-1.3721e-08 -((1-pre_layout)*2e-08 )'
+ SWSOA = 'SWSOA'
+ VGS_MAX = {vgs} VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6
"""


def parm(folder, *sections):
    path = folder / "fake_parm.lib"
    path.write_text("* made-up parameter file\n\n" + "\n".join(
        PARM_SECTION.format(name=name, vgs=vgs) for name, vgs in sections))
    return path


def test_fake_sections_that_agree(tmp_path):
    path = parm(tmp_path, ("sg13g2_lv_nmos_psp", "1.6"), ("sg13g2_lv_nmos_psp_rf", "1.6"))
    assert stress.ratings(path, "sg13_lv_nmos") == dict.fromkeys(stress.QUANTITIES, 1.6)


# made-up parameter files, each broken in one way
@pytest.mark.parametrize("sections, message", [
    ([("sg13g2_lv_pmos_psp", "1.6"), ("nmoscl_psp", "1.6")], "no section of sg13_lv_nmos"),
    ([("sg13g2_lv_nmos_psp", "1.6"), ("sg13g2_lv_nmos_psp_rf", "1.5")],
     "VGS_MAX of sg13_lv_nmos is 1.6 V in sg13g2_lv_nmos_psp but 1.5 V in sg13g2_lv_nmos_psp_rf"),
    ([("sg13g2_lv_nmos_psp", "1.6v2")], "VGS_MAX of sg13g2_lv_nmos_psp is '1.6v2'"),
    ([("sg13g2_lv_nmos_psp", "-1.6")], "not a positive number"),
])
def test_broken_parm_file_fails(tmp_path, sections, message):
    with pytest.raises(stress.StressError, match=message):
        stress.ratings(parm(tmp_path, *sections), "sg13_lv_nmos")


def test_parm_file_without_a_parameter_fails(tmp_path):
    path = parm(tmp_path, ("sg13g2_lv_nmos_psp", "1.6"))
    path.write_text(path.read_text().replace("VDS_MAX = 1.6 ", ""))
    with pytest.raises(stress.StressError, match="sg13g2_lv_nmos_psp gives no VDS_MAX"):
        stress.ratings(path, "sg13_lv_nmos")


def test_missing_parm_file_fails(tmp_path):
    with pytest.raises(stress.StressError, match="cannot read"):
        stress.ratings(tmp_path / "none.lib", "sg13_lv_nmos")


# check

@pytest.mark.parametrize("quantity", stress.QUANTITIES)
@pytest.mark.parametrize("excess", [0.001, -0.001])
def test_rating_edge(quantity, excess):
    text = log_text(values(**{f"{quantity}_xm2": 1.6 + excess}))
    if excess > 0:
        with pytest.raises(stress.StressError, match=f"xm2 {quantity} = 1.601 V exceeds the rating of 1.6 V"):
            stress.check(text, DEVICES, RATINGS)
    else:
        result = stress.check(text, DEVICES, RATINGS)
        assert result.margin == pytest.approx(0.001, abs=1e-9)
        assert result.worst == ("xm2", quantity)
        assert result.largest[quantity] == (pytest.approx(1.599), "xm2")


@pytest.mark.parametrize("first, second, holder", [(1.3, 1.4, "xm2"), (1.4, 1.3, "xm1")])
def test_worst_device_in_either_order(first, second, holder):
    result = stress.check(log_text(values(vgd_xm1=first, vgd_xm2=second)), DEVICES, RATINGS)
    assert result.largest["vgd"] == (pytest.approx(1.4), holder)
    assert result.largest["vgs"] == (pytest.approx(1.0), "xm1")
    assert result.worst == (holder, "vgd")
    assert result.margin == pytest.approx(0.2)
    assert result.most == pytest.approx(1.4)


def missing(text):
    return text.replace("vds_xm1 = 1.000000e+00\n", "")


def duplicated(text):
    return text + "vgs_xm2 = 1.000000e+00\n"


def garbled(text):
    return text.replace("vgs_xm1 = 1.000000e+00", "vgs_xm1 = abc")


def truncated(text):
    return text[:text.index("vds_xm2") + 12]


def cut_short(text):
    return text[:text.index("vgs_xm2")]


def ngspice_error(text):
    return text.replace("No. of Data Rows", 'Error: RHS "vecmax(abs(v("xdut.bp[8]")))" invalid\nNo. of Data Rows')


def stranger(text):
    return text + "vgs_xm3 = 1.000000e+00\n"


@pytest.mark.parametrize("damage, message", [
    (missing, "the log lacks vds_xm1"),
    (duplicated, "vgs_xm2 is printed twice"),
    (garbled, "vgs_xm1 is not a number: 'abc'"),
    (truncated, "the log is truncated"),
    (cut_short, "the log lacks vgs_xm2, vgd_xm2, vds_xm2"),
    (ngspice_error, "ngspice failed: Error: RHS"),
    (stranger, "xm3 is not in the device list"),
])
def test_broken_log_fails(damage, message):
    with pytest.raises(stress.StressError, match=message):
        stress.check(damage(log_text(values())), DEVICES, RATINGS)


def test_negative_value_fails():
    with pytest.raises(stress.StressError, match="vds_xm2 is negative"):
        stress.check(log_text(values(vds_xm2=-0.1)), DEVICES, RATINGS)


def test_device_names_become_vector_names():
    with pytest.raises(stress.StressError, match="device name 'xdut.xm1'"):
        stress.control_lines([("xdut.xm1", "sg13_lv_nmos", "a", "b", "c")])


# ngspice

def test_bracketed_inner_node(tmp_path):
    deck = (CASES / "stress_brackets.sp").read_text()
    assert deck.count("\nrun\n") == 1
    deck = deck.replace("\nrun\n", "\nrun\n" + "\n".join(stress.control_lines(DEVICES)) + "\n")
    (tmp_path / "stress_brackets.sp").write_text(deck)
    log, _ = spice.run(tmp_path / "stress_brackets.sp", tmp_path)
    result = stress.check(log, DEVICES, RATINGS)

    # bp[9] = (3 vinp + vcm) / 4, and vinp, vcm = (1.2, -0.2) at 1 ns and (-0.6, 0.6) at 2 ns
    expected = {("xm1", "vgs"): 1.2, ("xm1", "vgd"): 0.35, ("xm1", "vds"): 0.85,
                ("xm2", "vgs"): 1.05, ("xm2", "vgd"): 0.85, ("xm2", "vds"): 0.6}
    for key, volts in expected.items():
        assert result.values[key] == pytest.approx(volts, abs=1e-6), key
    assert spice.printed(log, ["peak"])["peak"] == pytest.approx(0.85, abs=1e-6)
    assert result.largest["vgs"] == (pytest.approx(1.2, abs=1e-6), "xm1")
    assert result.margin == pytest.approx(0.4, abs=1e-6)


# command line

def test_command_line(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_text(values(vds_xm1=1.25)))
    (tmp_path / "devices.txt").write_text("\n".join(" ".join(device) for device in DEVICES) + "\n")
    code = stress.main(["--log", str(tmp_path / "run.log"), "--devices", str(tmp_path / "devices.txt")])
    out, err = capsys.readouterr()
    assert code == 0, err
    assert out == "stress_max_v = 1.250000e+00\nstress_margin_v = 3.500000e-01\n"


def test_command_line_failure(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_text(values(vgs_xm1=1.7)))
    (tmp_path / "devices.txt").write_text("xm1 sg13_lv_nmos xdut.bp[9] vinp 0\nxm2 sg13_lv_pmos 0 xdut.bp[9]\n")
    code = stress.main(["--log", str(tmp_path / "run.log"), "--devices", str(tmp_path / "devices.txt")])
    out, err = capsys.readouterr()
    assert code == 2 and not out
    assert err == f"cacmatch stress: {tmp_path / 'devices.txt'} line 2 has 4 fields, not name model drain gate source\n"

    (tmp_path / "devices.txt").write_text("\n".join(" ".join(device) for device in DEVICES) + "\n")
    code = stress.main(["--log", str(tmp_path / "run.log"), "--devices", str(tmp_path / "devices.txt")])
    out, err = capsys.readouterr()
    assert code == 2 and not out
    assert err == "cacmatch stress: xm1 vgs = 1.7 V exceeds the rating of 1.6 V of sg13_lv_nmos\n"
