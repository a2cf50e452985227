import math

import pytest
import sympy as sp

from cacmatch import theory


@pytest.fixture(scope="module")
def results():
    return {result.name: result for result in theory.checks()}


def test_every_check_passes(results):
    assert list(results) == ["rule", "worked example", "unit limit", "msb limit", "parallel units"]


def test_rule_at_twelve_bits(results):
    assert theory.rule(12) == sp.Rational(1, 192)
    assert theory.rule_sigma(12) == pytest.approx(1 / 192)
    assert results["rule"].figure == pytest.approx(0.521, abs=5e-4)


def test_worked_example_is_an_area(results):
    ac = 2 * sp.physics.units.percent * sp.physics.units.micrometer
    quantity = (ac / (sp.Rational("0.52") * sp.physics.units.percent)) ** 2
    assert theory.dimension(quantity) == theory.dimension(sp.physics.units.micrometer ** 2)
    area = sp.physics.units.convert_to(quantity, sp.physics.units.micrometer ** 2)
    assert float(area / sp.physics.units.micrometer ** 2) == pytest.approx(14.79, abs=5e-3)
    assert results["worked example"].figure == pytest.approx(3.85, abs=5e-3)
    assert "14.8 um side is a unit error" in results["worked example"].statement


def test_carry_dnl_by_hand():
    # N = 3: the MSB has 4 units, bits 1 and 0 have 3, so 7 units switch
    assert sp.simplify(theory.carry_sigma().subs(theory.N, 3) - sp.sqrt(7) * theory.sigma_u) == 0
    assert sp.simplify(theory.carry_sigma() - sp.sqrt(2 ** theory.N - 1) * theory.sigma_u) == 0


def test_rule_holds_one_lsb(results):
    assert results["unit limit"].figure == pytest.approx(1, abs=1e-3)
    assert results["unit limit"].figure == pytest.approx(math.sqrt(1023) / 32)
    dnl = 3 * theory.carry_sigma().subs(theory.sigma_u, theory.rule(theory.N))
    assert sp.limit(sp.sqrt(sp.expand(dnl ** 2)), theory.N, sp.oo) == 1


def test_msb_bound_does_not_depend_on_n(results):
    for bits in (4, 10, 12, 16):
        assert theory.rule_sigma(bits) * math.sqrt(2 ** (bits - 1)) == pytest.approx(0.2357, abs=5e-5)
    bound = sp.simplify(theory.rule(theory.N) * sp.sqrt(2 ** (theory.N - 1)))
    assert theory.N not in bound.free_symbols
    assert results["msb limit"].figure == pytest.approx(23.6, abs=0.05)


def test_parallel_units(results):
    assert results["parallel units"].figure == 0
    split = theory.parallel(theory.pelgrom(theory.A_C, theory.W, theory.L), theory.M)
    assert sp.simplify(split - theory.A_C / sp.sqrt(theory.M * theory.W * theory.L)) == 0
    # four 2 um by 2 um units against one unit of 16 um^2
    assert theory.pelgrom_sigma(1.0, 2, 2) / math.sqrt(4) == pytest.approx(theory.pelgrom_sigma(1.0, 8, 2))


def test_pelgrom_figures():
    assert theory.pelgrom_side(1.0, 0.5) == pytest.approx(2.0)
    assert theory.pelgrom_sigma(1.0, 2, 2) == pytest.approx(0.5)


@pytest.mark.parametrize("name, value", [
    ("ARTICLE_SIGMA_PCT", "0.53"),
    ("ARTICLE_BITS", 11),
    ("ARTICLE_SIDE_UM", "15.8"),
    ("LIMIT_BITS", 4),
    ("ARTICLE_SIGMA_PCT", "about half"),
])
def test_wrong_article_figure_fails(monkeypatch, name, value):
    monkeypatch.setattr(theory, name, value)
    with pytest.raises(theory.TheoryError):
        theory.checks()


def test_carry_unit_limit_edges():
    with pytest.raises(theory.TheoryError):
        theory.carry_unit_limit(10, 0.3, 0.3, False)
    hair = theory.carry_unit_limit(10, 0.3 + 1e-9, 0.3, False)
    assert 0 < hair < 1e-9
    single = theory.carry_unit_limit(10, 0.5, 0.1, False)
    assert single == pytest.approx(0.4 / (3 * math.sqrt(1023)))
    assert theory.carry_unit_limit(10, 0.5, 0.1, True) / single == pytest.approx(math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("call", [
    lambda: theory.rule_sigma("12"),
    lambda: theory.rule_sigma(-3),
    lambda: theory.rule_sigma(10.5),
    lambda: theory.carry_unit_limit(10, "half", 0.1, False),
    lambda: theory.carry_unit_limit(10, -0.5, 0.1, False),
    lambda: theory.carry_unit_limit(10, 0.5, -0.1, False),
    lambda: theory.carry_unit_limit(10, 0.5, 0.1, "yes"),
    lambda: theory.carry_unit_limit(10, float("nan"), 0.1, False),
    lambda: theory.pelgrom_side(None, 0.5),
    lambda: theory.pelgrom_side(1.0, -0.5),
    lambda: theory.pelgrom_sigma(1.0, 0, 2),
    lambda: theory.pelgrom_sigma(1.0, 2, "2um"),
])
def test_garbled_input_fails(call):
    with pytest.raises(theory.TheoryError):
        call()


# the split array

def test_split_checks_pass():
    results = {result.name: result for result in theory.split_checks(12, 6)}
    assert list(results) == ["bridge", "redundancy"]
    assert results["bridge"].figure == pytest.approx(63 / 32)
    assert results["redundancy"].figure == 32
    assert "2048, 1024, 512, 256, 128, 64, 64, 32, 16, 8, 4, 2, 1 add to 4159" in results["redundancy"].statement


def test_top_steps_by_hand():
    # one upper unit of 1 on 64 units in all, no bridge: the top plate moves by V / 64 of C_T
    upper_step, lower_step = theory.top_steps(6)
    values = {theory.C_H: 1, theory.C_L: sp.Rational(1, 32), theory.C_p: 0, theory.V: 1,
              sp.Symbol("C_T", positive=True): 64}
    ratio = sp.simplify((lower_step / upper_step).subs(values))
    # the lower plate holds 63/32 and the bridge B: a lower unit reaches the top as (1/32) B / (63/32 + B)
    bridge = sp.Symbol("C_B", positive=True)
    assert sp.simplify(ratio - sp.Rational(1, 32) * bridge / (sp.Rational(63, 32) + bridge)) == 0


def test_split_digital_weights():
    assert theory.split_digital(12, 6) == [2048, 1024, 512, 256, 128, 64, 64, 32, 16, 8, 4, 2, 1]
    assert theory.split_digital(8, 4) == [128, 64, 32, 16, 16, 8, 4, 2, 1]
    assert theory.check_redundancy(8, 4).figure == 8


@pytest.mark.parametrize("bits, lower", [(12, 1), (12, 11), (12, 12)])
def test_a_split_without_two_upper_and_two_lower_bits_fails(bits, lower):
    with pytest.raises(theory.TheoryError, match="needs from 2 to 10 lower bits"):
        theory.check_redundancy(bits, lower)
