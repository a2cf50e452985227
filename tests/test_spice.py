import pytest

from cacmatch import spice


def test_printed_values():
    text = "step = 5.9563148431e-01\nbottom = 1.2e+00\nother = 3\n"
    assert spice.printed(text, ["step", "bottom"]) == {"step": pytest.approx(0.59563148431), "bottom": 1.2}
    with pytest.raises(spice.SpiceError, match="no drift"):
        spice.printed(text, ["step", "drift"])
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.printed(text + "step = 1\n", ["step"])
    with pytest.raises(spice.SpiceError, match="no step"):
        spice.printed("step = nan\n", ["step"])


def test_transistor_decks_load_the_kit_models():
    assert "psp103.osdi" in spice.spiceinit(True)
    assert "osdi" not in spice.spiceinit(False)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(spice.SpiceError, match="is not installed"):
        spice.spiceinit(True)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(tmp_path / "deck.sp", tmp_path)
