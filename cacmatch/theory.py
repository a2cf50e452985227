import math
import numbers
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal, InvalidOperation
from functools import cache

import sympy as sp
from sympy.physics import units
from sympy.physics.units.systems.si import SI, dimsys_SI


class TheoryError(Exception):
    pass


# figures quoted in section 2.1 of "Why CDAC capacitor matching is the most
# underestimated step in SAR ADC design", as printed there
ARTICLE_BITS = 12
ARTICLE_SIGMA_PCT = "0.52"
ARTICLE_AC = "2"            # %.um
ARTICLE_SIDE_UM = "14.8"

LIMIT_BITS = 10
LIMIT_TOLERANCE = 0.001     # LSB
MSB_BITS = (4, 10, 12, 16)

N = sp.Symbol("N", positive=True, integer=True)
M = sp.Symbol("M", positive=True, integer=True)
k = sp.Symbol("k", integer=True, nonnegative=True)
W, L, S, A_C, sigma, sigma_u = sp.symbols("W L S A_C sigma sigma_u", positive=True)


@dataclass(frozen=True)
class Result:
    name: str
    statement: str
    figure: float
    unit: str


# relations

def pelgrom(ac, w, l):
    return ac / sp.sqrt(w * l)


def parallel(unit_sigma, count):
    return unit_sigma / sp.sqrt(count)


def rule(bits):
    return 1 / (2 ** (bits / sp.Integer(2)) * 3)


@cache
def carry_sigma():
    """Sigma of the DNL at the major carry, in LSB, for a relative unit sigma sigma_u."""
    msb = 2 ** (N - 1)
    lower = sp.Sum(2 ** k, (k, 0, N - 2)).doit()
    variance = msb * sigma_u ** 2 + lower * sigma_u ** 2
    return sp.sqrt(sp.simplify(variance))


@cache
def side_of_square():
    solutions = sp.solve(sp.Eq(pelgrom(A_C, S, S), sigma), S)
    if len(solutions) != 1:
        raise TheoryError(f"the Pelgrom relation gives {len(solutions)} sides for a square unit, not one")
    return solutions[0]


# inputs

def number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TheoryError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TheoryError(f"{name} must be finite, got {value}")
    return value


def positive(name, value):
    value = number(name, value)
    if value <= 0:
        raise TheoryError(f"{name} must be positive, got {value:g}")
    return value


def whole(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise TheoryError(f"{name} must be a whole number of at least 1, got {value!r}")
    return int(value)


def quoted(name, text):
    try:
        value = Decimal(str(text))
    except InvalidOperation:
        raise TheoryError(f"the article's {name} '{text}' is not a number") from None
    if not value.is_finite() or value <= 0:
        raise TheoryError(f"the article's {name} '{text}' is not a positive number")
    return value


def agrees(value, figure):
    """True when value rounds to the quoted figure at the digits it was printed with."""
    return Decimal(repr(float(value))).quantize(figure, rounding=ROUND_HALF_UP) == figure


def dimension(quantity):
    return units.Dimension(SI.get_dimensional_expr(quantity))


# checks

def check_rule():
    figure = quoted("sigma", ARTICLE_SIGMA_PCT)
    sigma_rule = rule(ARTICLE_BITS)
    percent = 100 * sigma_rule
    if not agrees(percent, figure):
        raise TheoryError(f"the rule at N = {ARTICLE_BITS} gives {sigma_rule} = {float(percent):.4f} %, "
                          f"which does not round to the article's {figure} %")
    return Result("rule",
                  f"1/(2^(N/2)*3) at N = {ARTICLE_BITS} is {sigma_rule} = {float(percent):.3f} %, "
                  f"which agrees with the article's {figure} %",
                  float(percent), "%")


def check_units():
    ac = sp.Rational(str(quoted("A_C", ARTICLE_AC))) * units.percent * units.micrometer
    unit_sigma = sp.Rational(str(quoted("sigma", ARTICLE_SIGMA_PCT))) * units.percent
    quantity = (ac / unit_sigma) ** 2
    if not dimsys_SI.equivalent_dims(dimension(quantity), units.length ** 2):
        raise TheoryError(f"(A_C/sigma)^2 has the dimension {dimension(quantity)}, not an area")

    area = units.convert_to(quantity, units.micrometer ** 2) / units.micrometer ** 2
    side = units.convert_to(sp.sqrt(quantity), units.micrometer) / units.micrometer
    figure = quoted("side", ARTICLE_SIDE_UM)
    claim = dimension(sp.Rational(str(figure)) * units.micrometer)
    if agrees(side, figure):
        note = f"This agrees with the article's {figure} um side"
    elif agrees(area, figure) and not dimsys_SI.equivalent_dims(claim, dimension(quantity)):
        note = f"The article's {figure} um side is a unit error, because {figure} is the area in um^2"
    else:
        raise TheoryError(f"the article's {figure} um side is neither the side {float(side):.2f} um "
                          f"nor the area {float(area):.2f} um^2 of (A_C/sigma)^2")
    return Result("worked example",
                  f"(A_C/sigma)^2 = {float(area):.2f} um^2 is an area and the unit side is "
                  f"{float(side):.2f} um. {note}.",
                  float(side), "um")


def check_carry_limit():
    dnl = 3 * carry_sigma().subs(sigma_u, rule(N))
    expected = sp.sqrt(2 ** N - 1) / 2 ** (N / 2)
    if sp.simplify(dnl ** 2 - expected ** 2) != 0:
        raise TheoryError(f"3 sigma of the major-carry DNL at the rule is {dnl}, not {expected}")

    # sympy's limit recurses without end on the form above, so the positive
    # expression is rebuilt from its expanded square first
    limit = sp.limit(sp.sqrt(sp.expand(dnl ** 2)), N, sp.oo)
    value = float(dnl.subs(N, LIMIT_BITS))
    if limit != 1:
        raise TheoryError(f"3 sigma of the major-carry DNL at the rule tends to {limit} LSB, not 1 LSB")
    if abs(value - 1) > LIMIT_TOLERANCE:
        raise TheoryError(f"3 sigma of the major-carry DNL at the rule is {value:.5f} LSB at N = {LIMIT_BITS}, "
                          f"more than {LIMIT_TOLERANCE:.1%} from 1 LSB")
    return Result("unit limit",
                  f"with sigma_u at the rule, 3 sigma of the major-carry DNL is sqrt(2^N - 1)/2^(N/2), "
                  f"{value:.4f} LSB at N = {LIMIT_BITS} and 1 LSB as N grows, so the rule is a factor of two "
                  f"weaker than 0.5 LSB at three sigma",
                  value, "LSB")


def check_msb():
    solved = sp.solve(parallel(sigma_u, 2 ** (N - 1)) < rule(N), sigma_u)
    if not (isinstance(solved, sp.StrictLessThan) and solved.lhs == sigma_u):
        raise TheoryError(f"the MSB reading of the rule solves to {solved}, not an upper bound on sigma_u")
    bound = sp.simplify(solved.rhs)
    if N in bound.free_symbols:
        raise TheoryError(f"the MSB bound {bound} on sigma_u depends on N")
    if sp.simplify(bound - 1 / (3 * sp.sqrt(2))) != 0:
        raise TheoryError(f"the MSB bound on sigma_u is {bound}, not 1/(3*sqrt(2))")

    for bits in MSB_BITS:
        value = float(rule(bits)) * math.sqrt(2 ** (bits - 1))
        if not math.isclose(value, float(bound), rel_tol=1e-12):
            raise TheoryError(f"the MSB bound at N = {bits} is {value:.6f}, not {float(bound):.6f}")
    return Result("msb limit",
                  f"with 2^(N-1) units in the MSB the rule bounds sigma_u by {bound} = "
                  f"{100 * float(bound):.1f} % for every N",
                  100 * float(bound), "%")


def check_parallel():
    split = parallel(pelgrom(A_C, W, L), M)
    merged = pelgrom(A_C, M * W, L)
    difference = sp.simplify(split - merged)
    if difference != 0:
        raise TheoryError(f"M units of W by L in parallel differ from one unit of M*W*L by {difference}")
    return Result("parallel units",
                  "M units of W by L in parallel have the sigma of one unit of area M*W*L",
                  float(difference), "%")


CHECKS = (check_rule, check_units, check_carry_limit, check_msb, check_parallel)


def checks():
    return [check() for check in CHECKS]


# sizing

def rule_sigma(bits):
    return float(rule(whole("bits", bits)))


def carry_unit_limit(bits, dnl3s, systematic, differential):
    """Relative unit sigma at which three sigma of the major-carry DNL is dnl3s - systematic LSB."""
    bits = whole("bits", bits)
    dnl3s = positive("dnl3s", dnl3s)
    systematic = number("systematic", systematic)
    if systematic < 0:
        raise TheoryError(f"systematic must not be negative, got {systematic:g}")
    if not isinstance(differential, bool):
        raise TheoryError(f"differential must be true or false, got {differential!r}")
    if dnl3s <= systematic:
        raise TheoryError(f"a DNL of {dnl3s:g} LSB at three sigma leaves nothing for mismatch "
                          f"after {systematic:g} LSB of systematic error")

    spread = carry_sigma().subs({N: bits, sigma_u: 1})
    # the two sides average, so their random part is sqrt(2) smaller
    if differential:
        spread = spread / sp.sqrt(2)
    return (dnl3s - systematic) / float(3 * spread)


def pelgrom_side(ac_pct_um, sigma_pct):
    ac = positive("A_C", ac_pct_um)
    unit_sigma = positive("sigma", sigma_pct)
    return float(side_of_square().subs({A_C: ac, sigma: unit_sigma}))


def pelgrom_sigma(ac_pct_um, w_um, l_um):
    ac = positive("A_C", ac_pct_um)
    return float(pelgrom(ac, positive("W", w_um), positive("L", l_um)))
