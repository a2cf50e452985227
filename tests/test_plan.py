import subprocess
import sys

import pytest

from cacmatch import benches, cli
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


# split plans

def test_the_committed_split_plan_loads():
    plan = plans.load(ROOT / "designs" / "cdac12.yaml")
    assert plan.is_split and plan.lower_bits == 6
    assert plan.decisions == ["0", "1", "2", "3", "4", "5", "R", "6", "7", "8", "9", "10", "11"]
    assert plan.scheme.digital == (1, 2, 4, 8, 16, 32, 64, 64, 128, 256, 512, 1024, 2048)
    assert (plan.scheme.held, plan.scheme.release, plan.scheme.codes) == ((5,), 6, 4096)
    assert [row["bit"] for row in plan.switches["bits"]] == [0, 1, 2, 3, 4, 5, "R", 6, 7, 8, 9, 10, 11]
    for values in plan.split["capacitance_ff"].values():
        assert values["lower_unit"] > values["upper_unit"] / 64


def test_a_split_plan_written_for_the_tests_loads():
    plan = plans.load(CASES / "plan_split.yaml")
    assert plan.split["digital_weights"][0] == 2048 and not plan.switches


def test_a_weight_at_the_redundancy_rule_is_accepted():
    plan = plans.load(CASES / "plan_split_weight_at_rule.yaml")
    assert plan.scheme.digital[-1] == 2112


def test_a_lower_unit_just_above_the_upper_over_64_is_accepted():
    assert plans.load(CASES / "plan_split_lower_above_limit.yaml").split["capacitance_ff"]["ss"]["lower_unit"] == 20.001


@pytest.mark.parametrize("case, message", [
    ("plan_split_weight_past_rule.yaml", "digital weight 2113 of decision 11 breaks the redundancy rule, since it is "
                                         "more than the sum of the later weights plus one (2112)"),
    ("plan_split_lower_at_limit.yaml", "at ss the lower unit of 20 fF is at most the upper unit of 1280 fF over 64"),
    ("plan_split_weights_text.yaml", "split digital_weights must be 13 positive whole numbers"),
    ("plan_split_twelve_weights.yaml", "split digital_weights must be 13 positive whole numbers"),
    ("plan_split_bridge_too_large.yaml", "split bridge of 5626 um2 is above the kit's largest MIM device, 5625 um2"),
])
def test_bad_split_plans_fail_clearly(case, message):
    with pytest.raises(plans.PlanError, match=message.replace("(", r"\(").replace(")", r"\)")):
        plans.load(CASES / case)


@pytest.mark.parametrize("main, command, name", [
    (cli.main, ["place", "--build"], "cacmatch place"),
    (cli.main, ["verify", "--build"], "cacmatch verify"),
    (benches.main, ["--out"], "python -m cacmatch.benches"),
])
def test_the_binary_commands_refuse_a_split_plan(tmp_path, capsys, monkeypatch, main, command, name):
    monkeypatch.chdir(ROOT)
    assert main([*command[:-1], str(CASES / "plan_split.yaml"), command[-1], str(tmp_path)]) == 2
    errors = capsys.readouterr().err
    assert f"is a split array, and {name} does not build split arrays yet" in errors
    assert not list(tmp_path.iterdir())
