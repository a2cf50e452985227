"""Reads a capacitor array back from its GDS alone.

The kit's connectivity has no MIM or Vmim layer, so the nets are traced here:
the top plate through MIM, Vmim and TopMetal1, the bottom plate from Metal5 down
the via stack to the labelled trunk.
"""

import re
from collections import defaultdict, namedtuple
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from .kit import Kit


class InspectError(Exception):
    pass


STACK = ["metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
         "topvia1", "topmetal1", "topvia2", "topmetal2"]
LABELLED = ["metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
BIT_NET = re.compile(r"^B([PN])(?:<(\d+)>|(T))$")
TOP_NET = re.compile(r"^TOP([PN])$")


@dataclass(eq=False)
class Unit:
    x: float
    y: float
    width: float
    height: float
    top: str
    bottom: str
    column: int = None
    row: int = None
    branch: tuple = None            # a Branch for each Via4 on the plate


@dataclass
class Side:
    letter: str
    pitch_x: float
    pitch_y: float
    origin: tuple
    units: list                     # active units
    dummies: list
    bits: dict = field(default_factory=dict)    # code -> [Unit], code 'T' for the termination
    grid: dict = field(default_factory=dict)    # (column, row) -> Unit, dummies included
    active_box: tuple = None                    # column and row range of the active units

    @property
    def centre(self):
        c0, r0, c1, r1 = self.active_box
        return ((c0 + c1) / 2, (r0 + r1) / 2)


def load(gds, kit_name="ihp-sg13g2", cell=None):
    path = Path(gds)
    if not path.is_file():
        raise InspectError(f"layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InspectError(f"layout {path} could not be read: {error}") from None
    if cell is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise InspectError(f"layout {path} has {len(tops)} top cells; name one")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise InspectError(f"layout {path} has no cell {cell}")
    return layout, top, Kit(kit_name)


def trace(layout, top, kit):
    """Nets of the flattened layout, with the kit's stack plus MIM, Vmim and TopMetal1."""
    flat = layout.dup()
    flat_top = flat.cell(top.name)
    flat_top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))

    def index(name, purpose="drw"):
        number, datatype = kit.layer(name, purpose)
        return flat.layer(number, datatype)

    layers = {name: l2n.make_layer(index(name), name) for name in STACK}
    layers["mim"] = l2n.make_layer(index("mim"), "mim")
    layers["vmim"] = l2n.make_layer(index("vmim"), "vmim")
    for lower, via, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
        l2n.connect(layers[lower])
        l2n.connect(layers[via])
        l2n.connect(layers[lower], layers[via])
        l2n.connect(layers[via], layers[upper])
    l2n.connect(layers[STACK[-1]])
    l2n.connect(layers["mim"])
    l2n.connect(layers["vmim"])
    l2n.connect(layers["mim"], layers["vmim"])
    l2n.connect(layers["vmim"], layers["topmetal1"])
    for name in LABELLED:
        text = l2n.make_text_layer(index(name, "text"), f"{name}_text")
        l2n.connect(layers[name], text)
    l2n.extract_netlist()
    return flat, flat_top, l2n, layers


def net_name(net):
    if net is None:
        return None
    name = net.name
    return name if name else None


def read(gds, kit_name="ihp-sg13g2", cell=None):
    layout, top, kit = load(gds, kit_name, cell)
    flat, flat_top, l2n, layers = trace(layout, top, kit)
    dbu = flat.dbu

    mim = db.Region(flat_top.begin_shapes_rec(flat.layer(*kit.layer("mim")))).merged()
    if mim.is_empty():
        raise InspectError(f"layout {gds} has no MIM units")
    labels = 0
    for name in LABELLED:
        labels += db.Texts(flat_top.begin_shapes_rec(flat.layer(*kit.layer(name, "text")))).count()
    if labels == 0:
        raise InspectError(f"layout {gds} has no labels, so no unit can be grouped by net")

    units = []
    for polygon in mim.each():
        box = polygon.bbox()
        centre = box.center()
        point = db.DPoint(centre.x * dbu, centre.y * dbu)
        top_net = net_name(l2n.probe_net(layers["mim"], point))
        bottom_net = net_name(l2n.probe_net(layers["metal5"], point))
        units.append(Unit(point.x, point.y, box.width() * dbu, box.height() * dbu, top_net, bottom_net))

    branches(flat, flat_top, kit, units, dbu)
    return group(units, gds)


Stub = namedtuple("Stub", "layer length width bends")
Via = namedtuple("Via", "layer count sizes")
Landing = namedtuple("Landing", "layer width near far along")
Branch = namedtuple("Branch", "stub via landing")


def shapes(flat, top, kit, name):
    return db.Region(top.begin_shapes_rec(flat.layer(*kit.layer(name))))


def bounds(polygons):
    if not polygons:
        return np.zeros((0, 4), dtype=np.int64)
    return np.array([[p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top] for p in polygons])


def holder(polygons, boxes, point):
    candidates = np.flatnonzero((boxes[:, 0] <= point.x) & (point.x <= boxes[:, 2])
                                & (boxes[:, 1] <= point.y) & (point.y <= boxes[:, 3]))
    for index in candidates:
        if polygons[index].inside(point):
            return polygons[index]
    return None


def edges(polygon, via):
    """Edges of the largest run of a shape through a via, across (x) and along (y)."""
    box = polygon.bbox()
    centre = via.center()
    left, right, bottom, top = box.left, box.right, box.bottom, box.top
    shape = db.Region(polygon)
    for gap in (db.Region(db.Box(box.left, via.bottom, box.right, via.top)) - shape).each():
        if gap.bbox().center().x < centre.x:
            left = max(left, gap.bbox().right)
        else:
            right = min(right, gap.bbox().left)
    for gap in (db.Region(db.Box(via.left, box.bottom, via.right, box.top)) - shape).each():
        if gap.bbox().center().y < centre.y:
            bottom = max(bottom, gap.bbox().top)
        else:
            top = min(top, gap.bbox().bottom)
    return left, right, bottom, top


def branches(flat, top, kit, units, dbu):
    """Each plate's branch: the Metal4 stub under its Via4, the Via3 at the far end and the Metal3 landing."""
    enclosure = kit.rule("Mim_c")
    # The landing is the Metal3 width across the trunk at the Via3 and the via's enclosure on the
    # stub side and the far side, and along the trunk the enclosure at both ends clipped at the
    # endcap rule Vn_c1, so a via at a trunk end drawn to the rule measures like one mid-trunk.
    endcap = round(kit.rule("Vn_c1") / dbu)
    centres = np.array([(u.x, u.y) for u in units])
    halves = np.array([(u.width / 2 + enclosure, u.height / 2 + enclosure) for u in units])

    metal4 = list(shapes(flat, top, kit, "metal4").merged().each())
    metal3 = list(shapes(flat, top, kit, "metal3").merged().each())
    # vias as drawn and not merged, so a via drawn twice counts twice
    vias = list(shapes(flat, top, kit, "via3").each())
    metal4_boxes = bounds(metal4)
    metal3_boxes = bounds(metal3)
    via_centres = np.array([(v.bbox().center().x, v.bbox().center().y) for v in vias]).reshape(-1, 2)

    def um(value):
        return round(value * dbu, 4)

    def measure(stub):
        box = stub.bbox()
        # turn a vertical stub onto x, so x runs along the stub and across the trunk
        turn = db.Trans(db.Trans.M45) if box.height() > box.width() else db.Trans()
        turned = stub.transformed(turn).bbox()
        inside = np.flatnonzero((via_centres[:, 0] >= box.left) & (via_centres[:, 0] <= box.right)
                                & (via_centres[:, 1] >= box.bottom) & (via_centres[:, 1] <= box.top))
        sizes, landings = [], []
        for index in inside:
            centre = vias[index].bbox().center()
            if not stub.inside(centre):
                continue
            landing = holder(metal3, metal3_boxes, centre)
            if landing is None:
                continue
            via = vias[index].bbox().transformed(turn)
            left, right, bottom, top = edges(landing.transformed(turn), via)
            enclosures = (via.left - left, right - via.right)
            near, far = enclosures if turned.center().x < via.center().x else enclosures[::-1]
            along = sorted(min(value, endcap) for value in (via.bottom - bottom, top - via.top))
            sizes.append((um(via.width()), um(via.height())))
            landings.append(Landing("metal3", um(right - left), um(near), um(far), tuple(um(v) for v in along)))
        return Branch(
            Stub("metal4", um(max(box.width(), box.height())), um(min(box.width(), box.height())),
                 max(0, (stub.num_points_hull() - 4) // 2)),
            Via("via3", len(sizes), tuple(sorted(sizes))),
            tuple(sorted(landings)),
        )

    found = defaultdict(list)
    for via in shapes(flat, top, kit, "via4").each():
        centre = via.bbox().center()
        x, y = centre.x * dbu, centre.y * dbu
        inside = np.flatnonzero((np.abs(centres[:, 0] - x) <= halves[:, 0]) & (np.abs(centres[:, 1] - y) <= halves[:, 1]))
        if len(inside) != 1:
            continue
        stub = holder(metal4, metal4_boxes, centre)
        if stub is not None:
            found[int(inside[0])].append(measure(stub))
    for index, unit in enumerate(units):
        pieces = found.get(index)
        unit.branch = tuple(sorted(pieces)) if pieces else None


def axis_grid(values, name, gds):
    ordered = sorted(set(round(v, 4) for v in values))
    if len(ordered) == 1:
        return ordered[0], None
    steps = [b - a for a, b in zip(ordered, ordered[1:])]
    pitch = min(steps)
    origin = ordered[0]
    for value in ordered:
        steps_from_origin = (value - origin) / pitch
        if abs(steps_from_origin - round(steps_from_origin)) > 1e-3:
            raise InspectError(f"layout {gds}: a unit at {name} = {value} um is off the {pitch} um grid")
    return origin, pitch


def group(units, gds):
    by_side = defaultdict(list)
    for unit in units:
        match = TOP_NET.match(unit.top or "")
        if match:
            by_side[match.group(1)].append(unit)
        elif unit.top == "VSS" or unit.bottom == "VSS" or unit.top == unit.bottom:
            by_side["dummy"].append(unit)
        else:
            raise InspectError(f"layout {gds}: the unit at ({unit.x:.3f}, {unit.y:.3f}) has its top plate "
                               f"on {unit.top or 'an unlabelled net'}")
    if not any(letter in by_side for letter in "PN"):
        raise InspectError(f"layout {gds}: no unit has its top plate on a labelled TOPP or TOPN")

    sides = {}
    dummies = by_side.pop("dummy", [])
    for letter, members in sorted(by_side.items()):
        origin_x, pitch_x = axis_grid([u.x for u in members], "x", gds)
        origin_y, pitch_y = axis_grid([u.y for u in members], "y", gds)
        pitch_x = pitch_x or pitch_y
        pitch_y = pitch_y or pitch_x
        if pitch_x is None:
            raise InspectError(f"layout {gds}: side {letter} has a single unit, so no grid can be inferred")
        side = Side(letter, pitch_x, pitch_y, (origin_x, origin_y), [], [])
        for unit in members:
            unit.column = round((unit.x - origin_x) / pitch_x)
            unit.row = round((unit.y - origin_y) / pitch_y)
            match = BIT_NET.match(unit.bottom or "")
            if not match or match.group(1) != letter:
                raise InspectError(f"layout {gds}: side {letter} unit at ({unit.x:.3f}, {unit.y:.3f}) has its "
                                   f"bottom plate on {unit.bottom or 'an unlabelled net'}")
            code = match.group(2) if match.group(2) is not None else "T"
            side.bits.setdefault(code if code == "T" else int(code), []).append(unit)
            side.units.append(unit)
            side.grid[(unit.column, unit.row)] = unit
        columns = [u.column for u in side.units]
        rows = [u.row for u in side.units]
        side.active_box = (min(columns), min(rows), max(columns), max(rows))
        sides[letter] = side

    # each dummy belongs to the side whose active units are nearest, and sits on its grid
    for unit in dummies:
        def distance(side):
            x0 = side.origin[0] + side.active_box[0] * side.pitch_x
            x1 = side.origin[0] + side.active_box[2] * side.pitch_x
            return max(x0 - unit.x, unit.x - x1, 0)
        side = min(sides.values(), key=lambda s: (distance(s), s.letter))
        column = (unit.x - side.origin[0]) / side.pitch_x
        row = (unit.y - side.origin[1]) / side.pitch_y
        if abs(column - round(column)) > 1e-3 or abs(row - round(row)) > 1e-3:
            raise InspectError(f"layout {gds}: the dummy at ({unit.x:.3f}, {unit.y:.3f}) is off the grid")
        unit.column = round(column)
        unit.row = round(row)
        side.dummies.append(unit)
        side.grid[(unit.column, unit.row)] = unit
    return sides


def centroid_offset(side, code):
    """Offset of a bit's centroid from the centre of the active units, in pitches (x, y)."""
    members = side.bits[code]
    cx, cy = side.centre
    mean_column = sum(u.column for u in members) / len(members)
    mean_row = sum(u.row for u in members) / len(members)
    return mean_column - cx, mean_row - cy


def point_image(side, unit):
    cx, cy = side.centre
    return side.grid.get((round(2 * cx - unit.column), round(2 * cy - unit.row)))


def quadrants(side, code):
    """Unit counts of a bit in the four quadrants about the centre of the active units."""
    cx, cy = side.centre
    counts = {(True, True): 0, (False, True): 0, (False, False): 0, (True, False): 0}
    for unit in side.bits[code]:
        counts[(unit.column > cx, unit.row > cy)] += 1
    return [counts[(True, True)], counts[(False, True)], counts[(False, False)], counts[(True, False)]]


def complete_rings(side):
    """How many rings of dummies surround the active units without a gap, counted from inside."""
    c0, r0, c1, r1 = side.active_box
    rings = 0
    while True:
        k = rings + 1
        ring = [(c, r) for c in range(c0 - k, c1 + k + 1) for r in (r0 - k, r1 + k)]
        ring += [(c, r) for r in range(r0 - k + 1, r1 + k) for c in (c0 - k, c1 + k)]
        if all(position in side.grid and side.grid[position] in side.dummies for position in ring):
            rings = k
        else:
            return rings


def nets_at(gds, layer, points, kit_name="ihp-sg13g2", cell=None):
    """Names of the nets on a layer at the given points (um), None where there is no shape."""
    layout, top, kit = load(gds, kit_name, cell)
    flat, flat_top, l2n, layers = trace(layout, top, kit)
    if layer not in layers:
        raise InspectError(f"layer {layer} is not traced")
    return [net_name(l2n.probe_net(layers[layer], db.DPoint(x, y))) for x, y in points]
