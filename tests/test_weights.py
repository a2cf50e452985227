import io
import re
from contextlib import redirect_stderr, redirect_stdout

import numpy as np
import pytest

from cacmatch import cli, extracted, spice
from cacmatch import weights as bit_weights

import test_linearity_bench as linearity_bench
from conftest import CASES

PAIR = CASES / "weights_pair.spice"
FLAT = CASES / "weights_flat.spice"
BITS = 10
FLAT_NETS = ["--top", "top", "--bottom", "b0", "b1", "--termination", "bt"]

LVS = CASES / "klayout_lvs_cdac4se_array.cir"
UNLABELLED = CASES / "klayout_lvs_cdac4se_array_unlabelled.cir"
SCHEMATIC = CASES / "cdac4se_array_schematic.spice"
LVS_NETS = ["--top", "TOPP", "--bottom", "BP<0>", "BP<1>", "BP<2>", "BP<3>", "--termination", "BPT"]
HAND = CASES / "weights_klayout.cir"


def command(folder, netlist, *options):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = cli.main(["weights", str(netlist), "--build", str(folder), *options])
    return code, out.getvalue(), err.getvalue()


def table(out):
    """Weight of each bit and of the termination, and the worst DNL and INL lines, from the printed table."""
    rows = [line.split() for line in out.splitlines() if re.match(r"^(\d+|t)\s", line)]
    weights = np.array([float(row[-2]) for row in rows if row[0] != "t"])
    termination = [float(row[-2]) for row in rows if row[0] == "t"]
    worst = [line for line in out.splitlines() if line.startswith("max |")]
    return weights, termination, worst


def refused(folder, netlist, words, *options):
    code, out, err = command(folder, netlist, *options)
    assert code == 2 and not out
    assert words in err, err


# hand arithmetic

def test_pair_against_the_hand_arithmetic(tmp_path):
    # cmim_core takes w and l in um, CJ * w * l + CJSW * 2 * (w + l)
    model = extracted.unit_model()
    unit = model.cj * 2 * 2 + model.cjsw * 2 * (2 + 2)       # 6.32 fF
    wide = model.cj * 3 * 2 + model.cjsw * 2 * (3 + 2)       # 9.40 fF

    # side P: bit 1 is one unit with m=2 and 0.5 fF of wiring to TOPP, the termination is 3 um wide;
    # TOPP to VSS and bp[0] to bp[1] drop out, so the array is 6.32 + 13.14 + 9.40 = 28.86 fF
    side_p = np.array([unit, 2 * unit + 0.5e-15, wide])
    # side N: bit 1 is two units and the termination one unit with m=2, 6.32 + 12.64 + 12.64 = 31.6 fF
    side_n = np.array([unit, 2 * unit, 2 * unit])
    share_p = 4 * side_p / side_p.sum()                       # 0.875953, 1.821206, 1.302841
    share_n = 4 * side_n / side_n.sum()                       # 0.8, 1.6, 1.6

    code, out, err = command(tmp_path / "pair", PAIR, "--bits", "2")
    assert code == 0, err
    weights, termination, _ = table(out)
    assert np.max(np.abs(weights - (share_p[:2] + share_n[:2]) / 2)) < 1e-4    # 0.837977, 1.710603
    assert termination[0] == pytest.approx((share_p[2] + share_n[2]) / 2, abs=1e-4)

    # side P alone, then without its termination, whose bottom plate then floats
    code, out, err = command(tmp_path / "side", PAIR, "--top", "TOPP", "--bottom", "BP<0>", "BP<1>",
                             "--termination", "BPT")
    assert code == 0, err
    assert np.max(np.abs(table(out)[0] - share_p[:2])) < 1e-4
    code, out, err = command(tmp_path / "bits", PAIR, "--top", "TOPP", "--bottom", "BP<0>", "BP<1>")
    assert code == 0, err
    assert np.max(np.abs(table(out)[0] - 3 * side_p[:2] / side_p[:2].sum())) < 1e-4    # 0.974306, 2.025694


def test_flat_netlist(tmp_path):
    # three equal units, m=2 on bit 1, so exactly 1 and 2 LSB
    code, out, err = command(tmp_path, FLAT, *FLAT_NETS)
    assert code == 0, err
    weights, termination, worst = table(out)
    assert np.max(np.abs(weights - [1, 2])) < 1e-4 and termination[0] == pytest.approx(1, abs=1e-4)
    assert worst == ["max |DNL| = 0.000000 LSB at code 1", "max |INL| = 0.000000 LSB at code 1"]


# limits

def with_step(monkeypatch, value):
    """ngspice as it is, but with the step of b0 replaced in its log."""
    run = spice.run

    def patched(deck, folder, transistors=False):
        log, wall = run(deck, folder, transistors)
        return re.sub(r"^step0_0 = .*$", f"step0_0 = {value}", log, flags=re.M), wall
    monkeypatch.setattr(spice, "run", patched)


def test_weight_just_above_zero_passes(tmp_path, monkeypatch):
    with_step(monkeypatch, "1e-12")
    code, out, err = command(tmp_path, FLAT, *FLAT_NETS)
    assert code == 0, err
    assert 0 < table(out)[0][0] < 1e-10


@pytest.mark.parametrize("value", ["0", "-1e-12"])
def test_weight_at_or_below_zero_fails(tmp_path, monkeypatch, value):
    with_step(monkeypatch, value)
    refused(tmp_path, FLAT, "b0 moves top by", *FLAT_NETS)


def test_missing_measurement_fails(tmp_path, monkeypatch):
    with_step(monkeypatch, "nan")
    refused(tmp_path, FLAT, "ngspice printed no step0_0", *FLAT_NETS)


@pytest.mark.parametrize("weights, dnl, dnl_code, inl, inl_code", [
    # bit 2 high by e: code 3 is wider by e, and the endpoint LSB is (6 + e) / 6,
    # so DNL 5e / (6 + e) at code 3 and INL 3e / (6 + e) at code 4
    ([1, 2, 4.12], 0.6 / 6.12, 3, 0.36 / 6.12, 4),
    # bit 1 high by e: code 3 is narrower by e, so DNL -7e / (6 + e) at code 3 and INL 5e / (6 + e) at code 2
    ([1, 2.12, 4], 0.84 / 6.12, 3, 0.6 / 6.12, 2),
])
def test_worst_codes_in_either_order(weights, dnl, dnl_code, inl, inl_code):
    assert bit_weights.worst_codes(weights) == (
        (pytest.approx(dnl, abs=1e-9), dnl_code), (pytest.approx(inl, abs=1e-9), inl_code))


# refused netlists

def test_netlist_without_the_top_net(tmp_path):
    refused(tmp_path, FLAT, "the top level has no net TOPP", "--bits", "2")


def test_netlist_without_a_bottom_net(tmp_path):
    refused(tmp_path, PAIR, "weights_pair has no net BP<2>", "--top", "TOPP", "--bottom", "BP<0>", "BP<2>")


def test_garbled_line(tmp_path):
    refused(tmp_path, CASES / "weights_garbled.spice", "weights_garbled.spice:4: garbled setting 'w='", "--bits", "2")


def test_ngspice_error(tmp_path):
    refused(tmp_path, CASES / "weights_unknown_model.spice", "unknown subckt", "--bits", "2")


@pytest.mark.parametrize("name, words", [
    ("weights_klayout_no_model", "unparsed line 'C$2 TOPP \\$3 w=2u l=2u A=4p P=8u m=2'"),
    ("weights_klayout_bad_width", "'two' is no value in 'C$2 TOPP \\$3 cap_cmim w=two l=2u A=4p P=8u m=2'"),
])
def test_garbled_unit_line(tmp_path, name, words):
    refused(tmp_path, CASES / f"{name}.cir", f"{name}.cir:4: {words}",
            "--top", "TOPP", "--bottom", "BP<0>", "\\$3", "--termination", "BPT")


# the kit's KLayout LVS netlists

def test_klayout_lvs_against_the_schematic(tmp_path):
    code, out, err = command(tmp_path / "lvs", LVS, *LVS_NETS)
    assert code == 0, err
    weights, termination, _ = table(out)
    measured = np.append(weights, termination)
    code, out, err = command(tmp_path / "schematic", SCHEMATIC, *LVS_NETS)
    assert code == 0, err
    weights, termination, _ = table(out)
    expected = np.append(weights, termination)

    assert np.max(np.abs(measured / expected - 1)) < 1e-4, (measured, expected)
    assert np.allclose(measured, [1, 2, 4, 8, 1], atol=1e-4)


@pytest.mark.parametrize("net", ["\\$8", "$8"])
def test_klayout_lvs_unlabelled_net(tmp_path, net):
    code, out, err = command(tmp_path, UNLABELLED, "--top", "TOPP", "--bottom", net, *LVS_NETS[4:])
    assert code == 0, err
    weights, termination, _ = table(out)
    assert np.max(np.abs(weights - 2.0 ** np.arange(4))) < 1e-4 and termination[0] == pytest.approx(1, abs=1e-4)


def test_unit_with_m_counts_m_times(tmp_path):
    # the unit on \$3 has m=2
    code, out, err = command(tmp_path, HAND, "--top", "TOPP", "--bottom", "BP<0>", "\\$3", "--termination", "BPT")
    assert code == 0, err
    weights, termination, _ = table(out)
    assert np.max(np.abs(weights - [1, 2])) < 1e-4 and termination[0] == pytest.approx(1, abs=1e-4)


@pytest.mark.parametrize("net", ["\\$3", "$3"])
def test_escaped_net(tmp_path, net):
    code, out, err = command(tmp_path, HAND, "--top", "TOPP", "--bottom", "BP<0>", net, "--termination", "BPT")
    assert code == 0, err
    assert re.search(r"^1\s+\\\$3\s", out, re.M), out


def test_dummy_is_left_out(tmp_path):
    code, out, err = command(tmp_path, HAND, "--top", "TOPP", "--bottom", "BP<0>", "\\$3", "--termination", "BPT")
    assert code == 0, err
    units = [line.split()[0] for line in (tmp_path / "weights_klayout_weights.spice").read_text().splitlines()
             if line.startswith("X")]
    assert units == ["XC$1", "XC$2", "XC$3"]


# the extracted block

@pytest.fixture(scope="module")
def block(netlist, tmp_path_factory):
    code, out, err = command(tmp_path_factory.mktemp("weights"), netlist)
    assert code == 0, err
    return table(out)[0]


@pytest.fixture(scope="module")
def bench(netlist, tmp_path_factory):
    return linearity_bench.weights(tmp_path_factory.mktemp("bench"))[0]


def test_block_against_the_summed_capacitances(block, netlist):
    difference = block - linearity_bench.summed_weights(netlist)
    assert np.max(np.abs(difference)) < 0.005, np.round(difference, 4).tolist()


def test_block_against_the_linearity_bench(block, bench):
    difference = block - bench
    assert np.max(np.abs(difference)) < 0.005, np.round(difference, 4).tolist()


def test_gross_errors_would_be_caught(block, bench, netlist, tmp_path):
    # a factor of two on any weight moves it by at least 1 LSB
    for weights in (block, bench, linearity_bench.summed_weights(netlist)):
        assert np.allclose(weights, 2.0 ** np.arange(BITS), atol=0.05)

    # the bottom plates of side P measured on the top plate of side N are refused or far off
    bottoms = [f"BP<{bit}>" for bit in range(BITS)]
    code, out, err = command(tmp_path, netlist, "--top", "TOPN", "--bottom", *bottoms, "--termination", "BPT")
    if code == 0:
        assert not np.allclose(table(out)[0], 2.0 ** np.arange(BITS), atol=0.05)
    else:
        assert code == 2 and "moves TOPN by" in err, err
