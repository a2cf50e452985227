import subprocess
import sys

import pytest

from cacmatch import plan as plans
from cacmatch.kit import Kit, KitError

from conftest import CASES, ROOT


def test_the_committed_plan_loads():
    plan = plans.load(ROOT / "designs" / "cdac10.yaml")
    assert (plan.bits, plan.columns, plan.rows, plan.positions) == (10, 32, 32, (36, 36))
    assert plan.pitch == pytest.approx(plans.min_pitch(plan.kit, plan.unit_w))


@pytest.mark.parametrize("case, message", [
    ("plan_nokit.yaml", "unknown kit 'nokit'; known kits: ihp-sg13g2"),
    ("plan_garbled.yaml", "is not valid YAML"),
    ("plan_list.yaml", "does not hold a mapping"),
    ("plan_no_bits.yaml", "has no 'bits'"),
    ("plan_bits_text.yaml", "'bits' has the wrong type"),
    ("plan_three_bits.yaml", "bits must be from 4 to 12 (got 3)"),
    ("plan_thirteen_bits.yaml", "bits must be from 4 to 12 (got 13)"),
    ("plan_pitch_short.yaml", "below the rule minimum 3.440 um"),
    ("plan_unit_narrow.yaml", "below the MIM width rule"),
    ("plan_rfcmim.yaml", "is not cap_cmim"),
    ("plan_switch_narrow.yaml", "bit 3 input_nmos_w_um 0.145 is below the active width rule 0.15 um"),
    ("plan_switch_rows.yaml", "switches need one row for each bit from 0 to 9, then T"),
    ("plan_switch_short.yaml", "switch length 0.125 is below the gate length rule 0.13 um"),
    ("plan_booster_text.yaml", "switches booster must be true or false (got 'yes')"),
    ("plan_mismatch_source.yaml", "mismatch source must be kit or stated"),
])
def test_bad_plans_fail_clearly(case, message):
    with pytest.raises(plans.PlanError, match=message.replace("(", r"\(").replace(")", r"\)")):
        plans.load(CASES / case)


def test_missing_plan_fails(tmp_path):
    with pytest.raises(plans.PlanError, match="does not exist"):
        plans.load(tmp_path / "absent.yaml")


def test_odd_bits_give_a_wide_rectangle():
    plan = plans.load(CASES / "plan_nine_bits.yaml")
    assert (plan.bits, plan.columns, plan.rows, plan.positions) == (9, 32, 16, (36, 20))


def test_least_unit_is_accepted():
    plan = plans.load(CASES / "plan_unit_least.yaml")
    assert plan.unit_w == pytest.approx(1.14)


@pytest.mark.parametrize("case", ["plan_nokit.yaml", "plan_garbled.yaml"])
def test_command_line_reports_the_plan_error(case, tmp_path):
    result = subprocess.run([sys.executable, "-m", "cacmatch", "place", str(CASES / case), "--build", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith("cacmatch place: plan ")
    assert "Traceback" not in result.stderr
    assert not list(tmp_path.iterdir())


def test_kit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit("ihp-sg13g2")


def test_kit_missing_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="is not installed"):
        Kit("ihp-sg13g2")


def test_rules_come_from_the_kit():
    kit = Kit("ihp-sg13g2")
    assert kit.rule("Mim_c") == pytest.approx(0.6)
    assert kit.rule("Mn_e") == pytest.approx(0.24)
    assert kit.layer("mim") == (36, 0)
    with pytest.raises(KitError, match="rule NoSuchRule"):
        kit.rule("NoSuchRule")
