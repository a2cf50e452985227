import numpy as np
import pytest

from cacmatch import post

VREF = 1.2


def held(second=0.0, third=0.0, amplitude=VREF * 10 ** (-1 / 20), cycles=31, samples=64):
    """A held sine with harmonics given as amplitudes relative to the fundamental."""
    phase = 2 * np.pi * cycles * np.arange(samples) / samples + 0.4
    return amplitude * (np.sin(phase) + second * np.sin(2 * phase + 0.7) + third * np.sin(3 * phase + 1.1)) + 0.02


def log_text(record, vref=VREF):
    # ngspice print gives seven significant digits
    lines = ["No. of Data Rows : 1"]
    lines += [f"h{index} = {value:.6e}" for index, value in enumerate(record)]
    lines.append(f"vref = {vref:.6e}")
    lines.append("vdd_pj = 3.660000e-01")
    return "\n".join(lines) + "\n"


def run(capsys, log, *options):
    code = post.main(["sfdr", "--log", str(log), *options])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, err


@pytest.mark.parametrize("level, above", [(66.05, True), (65.95, False)])
def test_third_harmonic_at_the_limit(tmp_path, capsys, level, above):
    # a3 = a1 * 10^(-level / 20), so 20 log10(a1 / a3) is the level itself
    (tmp_path / "run.log").write_text(log_text(held(third=10 ** (-level / 20))))
    code, figures, err = run(capsys, tmp_path / "run.log")
    assert code == 0, err
    assert figures["sfdr_db"] == pytest.approx(level, abs=0.01)
    assert (figures["sfdr_db"] > 66) == above
    assert figures["hd3_dbc"] == pytest.approx(-level, abs=0.01)
    assert figures["spur_bin"] == 29


@pytest.mark.parametrize("second, third, spur_bin", [(-70, -75, 2), (-75, -70, 29)])
def test_larger_harmonic_sets_sfdr(tmp_path, capsys, second, third, spur_bin):
    record = held(second=10 ** (second / 20), third=10 ** (third / 20))
    (tmp_path / "run.log").write_text(log_text(record))
    code, figures, err = run(capsys, tmp_path / "run.log")
    assert code == 0, err
    assert figures["hd2_dbc"] == pytest.approx(second, abs=0.01)
    assert figures["hd3_dbc"] == pytest.approx(third, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(70, abs=0.01)
    assert figures["spur_bin"] == spur_bin
    assert figures["signal_dbfs"] == pytest.approx(-1, abs=1e-4)


def test_harmonic_bin_by_hand():
    # 31 k mod 64 is 62, 29, 60, 27, which fold to 2, 29, 4, 27
    assert [post.harmonic_bin(order, 31, 64) for order in (2, 3, 4, 5)] == [2, 29, 4, 27]
    assert post.harmonic_bin(1, 31, 64) == 31


@pytest.mark.parametrize("cycles, reason", [(30, "share a factor"), (32, "cycles must lie between"),
                                            (33, "cycles must lie between"), (0, "cycles must lie between")])
def test_incoherent_options_refused(tmp_path, capsys, cycles, reason):
    (tmp_path / "run.log").write_text(log_text(held()))
    code, figures, err = run(capsys, tmp_path / "run.log", "--cycles", str(cycles), "--samples", "64")
    assert code == 2 and not figures
    assert reason in err


def edit(text, name, new, keep=False):
    """Put `new` in place of the line of `name`, or ahead of it with `keep`."""
    lines = text.splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith(f"{name} = "))
    lines[index:index + 1] = [*new, lines[index]] if keep else new
    return "\n".join(lines) + "\n"


def truncated(text):
    return "".join(line for line in text.splitlines(True) if not line.startswith("h") or int(line[1:3]) <= 40)


@pytest.mark.parametrize("change, reason", [
    (lambda text: "", "is empty"),
    (truncated, "the log lacks 23 of the 64 held samples, h41 first"),
    (lambda text: edit(text, "h5", ["h5 = nan"]), "h5 is not a number: 'nan'"),
    (lambda text: edit(text, "h5", ["h5 = 1.2.3"]), "h5 is not a number: '1.2.3'"),
    (lambda text: edit(text, "h8", ["h7 = 1.000000e-01"], keep=True), "h7 is printed twice"),
    (lambda text: edit(text, "vref", ["h64 = 1.000000e-01"], keep=True), "h64 is printed but --samples 64"),
    (lambda text: edit(text, "h3", ["Error: no such vector v(held)"], keep=True), "ngspice failed: Error"),
    (lambda text: edit(text, "vref", []), "the log lacks vref"),
    (lambda text: edit(text, "vref", ["vref = -1.2"]), "vref must be positive"),
])
def test_bad_log_fails(tmp_path, capsys, change, reason):
    (tmp_path / "run.log").write_text(change(log_text(held(third=1e-3))))
    code, figures, err = run(capsys, tmp_path / "run.log")
    assert code == 2 and not figures
    assert err.startswith("cacmatch post: ") and reason in err and err.count("\n") == 1


def test_missing_log_fails(tmp_path, capsys):
    code, figures, err = run(capsys, tmp_path / "run.log")
    assert code == 2 and not figures
    assert err.startswith("cacmatch post: cannot read")


def test_record_without_the_sine_fails(tmp_path, capsys):
    # the fifth harmonic folds to bin 27 and outgrows the fundamental
    phase = 2 * np.pi * 31 * np.arange(64) / 64
    (tmp_path / "run.log").write_text(log_text(0.1 * np.sin(phase) + 0.3 * np.sin(5 * phase)))
    code, _, err = run(capsys, tmp_path / "run.log")
    assert code == 2 and "the largest bin is 27" in err

    # a stuck output holds only its offset
    (tmp_path / "run.log").write_text(log_text(np.full(64, 0.1)))
    code, _, err = run(capsys, tmp_path / "run.log")
    assert code == 2 and "no power at the signal bin" in err


DEVICES = ["* stress device xminnp9 sg13_lv_nmos xdut.bp[9] sample vinp",
           "* stress device xminpp9 sg13_lv_pmos xdut.bp[9] sample_b vinp"]


def stressed(tmp_path, first, second):
    # the kit rates every low-voltage device at 1.6 V across each pair of terminals
    values = {"xminnp9": first, "xminpp9": second}
    lines = [f"{quantity}_{name} = {volts if quantity == 'vgd' else 0.5:.6e}"
             for name, volts in values.items() for quantity in ("vgs", "vgd", "vds")]
    (tmp_path / "run.log").write_text(log_text(held(third=1e-4)) + "\n".join(lines) + "\n")
    (tmp_path / "run.sp").write_text("sfdr deck\n.end\n" + "\n".join(DEVICES) + "\n")
    return tmp_path / "run.log", tmp_path / "run.sp"


@pytest.mark.parametrize("first, second", [(1.2, 1.4), (1.4, 1.2)])
def test_stress_takes_the_largest_device_voltage(tmp_path, capsys, first, second):
    log, deck = stressed(tmp_path, first, second)
    code, figures, err = run(capsys, log, "--stress", "--deck", str(deck))
    assert code == 0, err
    assert figures["stress_max_v"] == pytest.approx(1.4)
    assert figures["stress_margin_v"] == pytest.approx(0.2)


@pytest.mark.parametrize("volts, code", [(1.599, 0), (1.601, 2)])
def test_stress_just_past_the_rating_fails(tmp_path, capsys, volts, code):
    log, deck = stressed(tmp_path, volts, 1.0)
    assert run(capsys, log, "--stress", "--deck", str(deck))[0] == code


def test_stress_without_device_lines_fails(tmp_path, capsys):
    log, deck = stressed(tmp_path, 1.0, 1.0)
    deck.write_text("sfdr deck\n.end\n")
    code, _, err = run(capsys, log, "--stress", "--deck", str(deck))
    assert code == 2 and "lists no '* stress device' lines" in err


def test_stress_with_a_device_missing_from_the_log_fails(tmp_path, capsys):
    log, deck = stressed(tmp_path, 1.0, 1.0)
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "xminpp9" not in line) + "\n")
    code, _, err = run(capsys, log, "--stress", "--deck", str(deck))
    assert code == 2 and "xminpp9" in err


@pytest.mark.parametrize("line, words", [("", "0 values of vdd_pj"), ("vdd_pj = abc\n", "is not a number"),
                                         ("vdd_pj = 1.0\nvdd_pj = 1.0\n", "2 values of vdd_pj")])
def test_energy_from_vdd_missing_or_garbled_fails(tmp_path, capsys, line, words):
    text = log_text(held(third=1e-4)).replace("vdd_pj = 3.660000e-01\n", line)
    (tmp_path / "run.log").write_text(text)
    code, _, err = run(capsys, tmp_path / "run.log")
    assert code == 2 and words in err


def test_energy_from_vdd_is_printed(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_text(held(third=1e-4)))
    code, figures, err = run(capsys, tmp_path / "run.log")
    assert code == 0, err
    assert figures["vdd_energy_pj"] == pytest.approx(0.366)
