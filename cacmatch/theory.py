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


# the split array

C_H, C_L, C_B, C_p, V = sp.symbols("C_H C_L C_B C_p V", positive=True)
K = sp.Symbol("K", positive=True, integer=True)


def top_steps(lower):
    """Change of the upper top plate when one upper unit, and when one lower unit, steps by V.

    Charge balance on both floating top plates: the upper one holds 2^(N-K) units in all, the lower
    one 2^K - 1 units and C_p, and the bridge joins them. Only the difference from the sampled state
    is written, so the charge on each plate stays zero.
    """
    top, inner = sp.symbols("v_top v_inner")
    upper_total = sp.Symbol("C_T", positive=True)
    lower_total = (2 ** lower - 1) * C_L + C_p

    def solve(upper_step, lower_step):
        balance = [sp.Eq(upper_total * top - upper_step + C_B * (top - inner), 0),
                   sp.Eq(lower_total * inner - lower_step + C_B * (inner - top), 0)]
        return sp.solve(balance, [top, inner], dict=True)[0][top]

    return solve(C_H * V, 0), solve(0, C_L * V)


def check_bridge(lower):
    lower = whole("lower bits", lower)
    upper_step, lower_step = top_steps(lower)
    solutions = sp.solve(sp.Eq(lower_step * 2 ** lower, upper_step), C_B)
    if len(solutions) != 1:
        raise TheoryError(f"the charge balance gives {len(solutions)} bridges, not one")
    bridge = sp.simplify(solutions[0])
    formula = C_H * ((2 ** lower - 1) * C_L + C_p) / (2 ** lower * C_L - C_H)
    if sp.simplify(bridge - formula) != 0:
        raise TheoryError(f"the charge balance gives the bridge {bridge}, not {formula}")

    # the bridge is positive only while the lower unit is more than C_H / 2^K
    denominator = sp.denom(sp.together(formula))
    if sp.solve(sp.Eq(denominator, 0), C_L) != [C_H / 2 ** lower] or not sp.diff(denominator, C_L).is_positive:
        raise TheoryError(f"the bridge's denominator {denominator} does not change sign at C_L = C_H / {2 ** lower}")

    # with no parasitic the lower units and the bridge are least at C_L = C_H / 2^(K - 1)
    total = ((2 ** lower - 1) * C_L + formula).subs(C_p, 0)
    least = [root for root in sp.solve(sp.diff(total, C_L), C_L) if sp.simplify(root - C_H / 2 ** lower) > 0]
    if least != [C_H / 2 ** (lower - 1)]:
        raise TheoryError(f"the lower units and the bridge are least at {least}, not at C_H / {2 ** (lower - 1)}")
    at_least = sp.simplify(formula.subs({C_p: 0, C_L: C_H / 2 ** (lower - 1)}) / C_H)
    return Result("bridge",
                  f"the charge balance of the lower top plate gives C_B = C_H ({2 ** lower - 1} C_L + C_p) / "
                  f"({2 ** lower} C_L - C_H), positive only for C_L > C_H / {2 ** lower}; the lower units and "
                  f"the bridge are least at C_L = C_H / {2 ** (lower - 1)}, where C_B is {at_least} C_H with no "
                  f"parasitic",
                  float(at_least), "C_H")


def split_digital(bits, lower):
    """Digital weights of a split array in the order decided: the upper bits, R, then the lower bits."""
    return ([2 ** bit for bit in range(bits - 1, lower - 1, -1)] + [2 ** lower]
            + [2 ** bit for bit in range(lower - 1, -1, -1)])


def check_redundancy(bits, lower):
    bits, lower = whole("bits", bits), whole("lower bits", lower)
    if not 2 <= lower < bits - 1:
        raise TheoryError(f"a split array of {bits} bits needs from 2 to {bits - 2} lower bits, got {lower}")

    # every upper bit k: the later upper bits, R and the lower bits add to 2^k + 2^K - 1
    j = sp.Symbol("j", integer=True, nonnegative=True)
    later = sp.Sum(2 ** j, (j, K, k - 1)).doit() + 2 ** K + sp.Sum(2 ** j, (j, 0, K - 1)).doit()
    slack = sp.simplify(1 + later - 2 ** k)
    if sp.simplify(slack - 2 ** K) != 0:
        raise TheoryError(f"the redundancy of an upper bit is {slack}, not 2^K")

    weights = split_digital(bits, lower)
    slacks = [1 + sum(weights[index + 1:]) - weight for index, weight in enumerate(weights)]
    expected = [2 ** lower] * (bits - lower) + [0] * (lower + 1)
    for index, weight in enumerate(weights):
        if weight > sum(weights[index + 1:]) + 1:
            raise TheoryError(f"weight {weight}, decision {index + 1}, is more than the later ones plus one")
    if slacks != expected or slacks[:bits - lower] != [int(slack.subs(K, lower))] * (bits - lower):
        raise TheoryError(f"the redundancy of the {len(weights)} decisions is {slacks}, not {expected}")
    if sum(weights) != 2 ** bits + 2 ** lower - 1:
        raise TheoryError(f"the {len(weights)} weights add to {sum(weights)}, not 2^N + 2^K - 1")
    return Result("redundancy",
                  f"the {len(weights)} weights {', '.join(map(str, weights))} add to {sum(weights)} and each is at "
                  f"most the later ones plus one; every upper bit keeps a redundancy of 2^K = {2 ** lower}, so a "
                  f"level shift of {2 ** (lower - 1)} LSB corrects a decision error of up to "
                  f"{2 ** (lower - 1)} LSB either way, while R and the lower bits keep none",
                  float(2 ** (lower - 1)), "LSB")


def split_checks(bits, lower):
    return [check_bridge(lower), check_redundancy(bits, lower)]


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
