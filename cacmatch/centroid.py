import math
from dataclasses import dataclass

from . import inspect

LIMIT = 0.01          # pitch, weights of two or more units
LIMIT_SINGLE = 0.75   # pitch, one-unit weights


@dataclass
class Row:
    side: str
    code: object
    units: int
    expected: int
    dx: float
    dy: float
    limit: float

    @property
    def offset(self):
        return math.hypot(self.dx, self.dy)

    @property
    def name(self):
        return "T" if self.code == "T" else str(self.code)


def expected_count(code):
    return 1 if code == "T" else 2 ** code


def check(sides, rings):
    """Rows of the centroid table, and the faults in the order they were found."""
    rows = []
    faults = []
    if not sides:
        return rows, ["no side with units on a labelled top plate"]
    for letter, side in sorted(sides.items()):
        if not side.units:
            faults.append(f"side {letter}: no active units")
            continue
        codes = [c for c in side.bits if c != "T"]
        bits = max(codes) + 1 if codes else 0
        wanted = list(range(bits)) + ["T"]
        for code in wanted:
            if code not in side.bits:
                faults.append(f"side {letter}: weight {code} has no units")
        for code in sorted(side.bits, key=lambda c: (c == "T", c if c != "T" else 0)):
            members = side.bits[code]
            dx, dy = inspect.centroid_offset(side, code)
            limit = LIMIT_SINGLE if expected_count(code) == 1 else LIMIT
            row = Row(letter, code, len(members), expected_count(code), dx, dy, limit)
            rows.append(row)
            if row.units != row.expected:
                faults.append(f"side {letter}: weight {row.name} has {row.units} units, not {row.expected}")
            if row.offset > limit:
                faults.append(f"side {letter}: weight {row.name} centroid is {row.offset:.4f} pitch from the "
                              f"centre (limit {limit})")
        sizes = {(round(u.width, 3), round(u.height, 3)) for u in side.units + side.dummies}
        if len(sizes) > 1:
            listed = ", ".join(f"{w:g} by {h:g} um" for w, h in sorted(sizes))
            faults.append(f"side {letter}: units of more than one size ({listed})")
        found = inspect.complete_rings(side)
        if found < rings:
            faults.append(f"side {letter}: {found} complete dummy rings, fewer than {rings}")
    return rows, faults


def table(rows):
    lines = ["side  weight  units  expected  dx (pitch)  dy (pitch)  offset  limit"]
    for row in rows:
        lines.append(f"{row.side:<5} {row.name:>6}  {row.units:>5}  {row.expected:>8}  {row.dx:>10.4f}  "
                     f"{row.dy:>10.4f}  {row.offset:>6.4f}  {row.limit:>5}")
    return "\n".join(lines)
