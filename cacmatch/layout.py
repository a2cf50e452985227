import json
import math
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import pattern as patterns


class LayoutError(Exception):
    pass


TRACKS = 6


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


def snap_up(value, grid):
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


def snap_down(value, grid):
    return round(math.floor(value / grid + 1e-9) * grid, 6)


class Rules:
    """Every dimension the generator draws, from the plan and the kit's rule file."""

    def __init__(self, plan, tracks=TRACKS):
        kit = plan.kit
        grid = kit.grid
        self.grid = grid
        self.side = plan.unit_w
        self.pitch = plan.pitch
        self.enclosure = kit.rule("Mim_c")
        self.plate_half = self.side / 2 + self.enclosure
        self.plate_space = kit.rule("Mn_e")

        self.via = kit.rule("Vn_a")
        self.via_end = kit.rule("Vn_c1")
        self.via_side = kit.rule("Vn_c")
        self.metal_width = kit.rule("Mn_a")
        self.metal_space = kit.rule("Mn_b")
        self.metal_area = kit.rule("Mn_d")

        # trunk tracks under the plate, half of them each side of the centre via
        # widths are even multiples of the grid, so a shape centred on a grid point stays on it
        if tracks < 2 or tracks % 2:
            raise LayoutError(f"the trunk tracks under a plate must be an even number, not {tracks}")
        self.tracks = tracks
        self.track_width = snap_up(self.via + 4 * self.via_side, 2 * grid)
        reach = self.plate_half - self.track_width / 2 - self.metal_space
        self.track_pitch = snap_down(reach / (tracks // 2), grid)
        if self.track_pitch < self.track_width + self.metal_space:
            raise LayoutError(
                f"unit side {self.side} um leaves no room for {tracks} trunk tracks under the plate")
        self.track_offsets = []
        for step in range(1, tracks // 2 + 1):
            self.track_offsets += [step * self.track_pitch, -step * self.track_pitch]

        # branch stub on Metal4, wide enough for the area rule on the shortest one
        shortest = self.track_pitch + self.via + 2 * self.via_end
        self.branch_width = max(self.track_width,
                                snap_up(1.05 * self.metal_area / shortest, 2 * grid))

        self.bus_width = snap_up(1.5 * self.metal_width, 2 * grid)
        self.bus_pitch = snap_up(self.bus_width + 1.4 * self.metal_space, grid)

        self.tm1_width = kit.rule("TM1_a")
        self.tm1_space = kit.rule("TM1_b")
        self.tv1 = kit.rule("TV1_a")
        self.tv1_in_m5 = kit.rule("TV1_c")
        self.tv1_in_tm1 = kit.rule("TV1_d")
        self.tv1_space = kit.rule("TV1_b")
        self.tm1_to_mim = kit.rule("Mim_e")
        self.tv2 = kit.rule("TV2_a")
        self.tv2_in_tm1 = kit.rule("TV2_c")
        self.tv2_in_tm2 = kit.rule("TV2_d")
        self.tm2_width = kit.rule("TM2_a")

        # the TopVia2 landing pad sits on a strap row, so it sets a least pitch of its own
        pad = self.tv2 + 2 * self.tv2_in_tm1
        if self.pitch - pad / 2 - self.tm1_width / 2 < self.tm1_space - 1e-9:
            raise LayoutError(f"pitch {self.pitch} um leaves less than the TopMetal1 space between the "
                              f"TopVia2 pad and the next strap")

        # outer margin of the dummy rings, where TopVia1 ties the VSS TopMetal1 to the Metal5 sheet
        self.tv1_offset = snap_up(self.tm1_to_mim + self.tv1 / 2 + self.tv1_in_m5, grid)
        self.margin = snap_up(self.tv1_offset + self.tv1 / 2 + self.tv1_in_tm1, grid)
        self.side_gap = snap_up(2 * self.tm1_space, grid)

        # VSS shields under the plate gaps: Metal3 under the column gaps, Metal4 under the row gaps
        self.shield3 = snap_down(self.pitch - self.side - 2 * self.enclosure, 2 * grid)
        self.shield4 = snap_up(self.shield3 + 2 * self.via_end + self.metal_space, 2 * grid)
        outer_track = max(self.track_offsets) + self.track_width / 2
        if self.pitch / 2 - self.shield3 / 2 - outer_track < self.metal_space - 1e-9:
            raise LayoutError("no room for the Metal3 shield beside the outer trunk track")


@dataclass
class SideInfo:
    exits: dict = field(default_factory=dict)   # code -> (x, y) of the pin end of its trunk
    top_exit: tuple = None
    vss_point: tuple = None
    box: tuple = None


def kit_cells(plan, build, wanted, name):
    """Static copies of the kit's SG13_dev PCells, made by KLayout in one run and read back.

    wanted maps a cell name to (pcell, parameters). The kit's PCell loader writes and
    deletes fixed-name files in the temporary folder, so every run gets a folder of its own.
    """
    folder = Path(build) / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{name}.gds"
    klayout = shutil.which("klayout")
    if klayout is None:
        raise LayoutError("klayout, which runs the kit's PCells, is not on PATH")
    listing = folder / f"{name}.json"
    listing.write_text(json.dumps([[cell, pcell, parameters] for cell, (pcell, parameters) in wanted.items()]))
    script = Path(__file__).with_name("pcells.py")
    with tempfile.TemporaryDirectory(prefix="klayout-", dir=folder) as scratch:
        environment = dict(os.environ, KLAYOUT_PATH=str(plan.kit.klayout_path), TMPDIR=scratch)
        command = [klayout, "-zz", "-r", str(script), "-rd", f"cells={listing}", "-rd", f"out={out}"]
        result = subprocess.run(command, env=environment, capture_output=True, text=True)
    if result.returncode != 0 or not out.is_file():
        raise LayoutError(f"the kit's PCells failed: {result.stderr.strip() or result.stdout.strip()}")
    library = gdstk.read_gds(str(out))
    found = {cell.name: cell for cell in library.cells}
    missing = sorted(set(wanted) - set(found))
    if missing:
        raise LayoutError(f"the PCell output {out} has no cell {', '.join(missing)}")
    return {cell: found[cell] for cell in wanted}


def unit_cell(plan, build):
    """The kit's cmim PCell at the plan's size."""
    name = f"cmim_{plan.unit_w:.2f}".replace(".", "u")
    parameters = {"w": f"{plan.unit_w}u", "l": f"{plan.unit_l}u"}
    return kit_cells(plan, build, {name: ("cmim", parameters)}, name)[name]


class Side:
    def __init__(self, plan, rules, grid, colours, unit, name):
        self.plan = plan
        self.rules = rules
        self.grid = grid
        self.colours = colours
        self.unit = unit
        self.cell = gdstk.Cell(name)
        self.info = SideInfo()
        kit = plan.kit
        self.layer = {
            layer: kit.layer(layer) for layer in
            ("metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
             "topvia1", "topmetal1", "topvia2", "topmetal2")
        }
        self.rings = plan.dummy_rings
        self.columns, self.rows = grid.shape
        self.count_x = self.columns + 2 * self.rings
        self.count_y = self.rows + 2 * self.rings

    def rect(self, layer, x0, y0, x1, y1):
        g = self.rules.grid
        number, datatype = self.layer[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1), g), snap(min(y0, y1), g)),
                                      (snap(max(x0, x1), g), snap(max(y0, y1), g)),
                                      layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def corner(self, i):
        return i * self.rules.pitch

    def centre(self, i):
        return i * self.rules.pitch + self.rules.side / 2

    def build(self):
        self.place_units()
        self.draw_branches()
        self.draw_trunks()
        self.draw_top_plate()
        if self.rings:
            self.draw_shields()
            self.draw_dummy_wiring()
        self.info.box = self.cell.bounding_box()
        return self.cell, self.info

    def place_units(self):
        for i in range(self.count_x):
            for j in range(self.count_y):
                self.cell.add(gdstk.Reference(self.unit, (self.corner(i), self.corner(j))))

    def track_x(self, a, code):
        return self.centre(a + self.rings) + self.rules.track_offsets[self.colours[code]]

    def draw_branches(self):
        r = self.rules
        reach = r.via / 2 + r.via_end
        for a in range(self.columns):
            for b in range(self.rows):
                code = int(self.grid[a, b])
                x = self.centre(a + self.rings)
                y = self.centre(b + self.rings)
                xt = self.track_x(a, code)
                sense = 1 if xt > x else -1
                self.square("via4", x, y, r.via)
                self.rect("metal4", x - sense * reach, y - r.branch_width / 2,
                          xt + sense * reach, y + r.branch_width / 2)
                self.square("via3", xt, y, r.via)

    def draw_trunks(self):
        r = self.rules
        codes = sorted(set(int(c) for c in self.grid.reshape(-1)))
        columns = {code: sorted(set(int(a) for a in range(self.columns) if (self.grid[a] == code).any()))
                   for code in codes}

        # bit buses run under the bottom dummy rows, the largest bit highest
        shared = [code for code in sorted(codes, key=lambda c: -self.weight(c)) if len(columns[code]) > 1]
        top = self.corner(self.rings) - r.enclosure - r.plate_space - r.bus_pitch / 2
        bus_y = {code: snap(top - n * r.bus_pitch, r.grid) for n, code in enumerate(shared)}
        lowest = min(bus_y.values()) if bus_y else top
        outer = self.corner(0) - r.enclosure - r.margin if self.rings else lowest - r.bus_pitch
        self.edge = min(outer, lowest - r.bus_pitch)

        order = sorted(codes, key=lambda c: -self.weight(c))
        for n, code in enumerate(order):
            wanted = (n + 0.5) * self.columns / len(order)
            exit_column = min(columns[code], key=lambda a: (abs(a + 0.5 - wanted), a))
            reach = r.via / 2 + r.via_end
            for a in columns[code]:
                rows = [b for b in range(self.rows) if self.grid[a, b] == code]
                x = self.track_x(a, code)
                top_y = self.centre(max(rows) + self.rings) + reach
                if a == exit_column:
                    bottom_y = self.edge
                else:
                    bottom_y = bus_y[code] - reach
                self.rect("metal3", x - r.track_width / 2, bottom_y, x + r.track_width / 2, top_y)
                if code in bus_y:
                    self.square("via2", x, bus_y[code], r.via)
            if code in bus_y:
                xs = [self.track_x(a, code) for a in columns[code]]
                self.rect("metal2", min(xs) - reach, bus_y[code] - r.bus_width / 2,
                          max(xs) + reach, bus_y[code] + r.bus_width / 2)
            self.info.exits[code] = (self.track_x(exit_column, code), self.edge)

    def weight(self, code):
        return 0.5 if code == self.plan.bits else 2 ** code

    def draw_top_plate(self):
        r = self.rules
        inset = (r.side - r.tm1_width) / 2
        first = self.corner(self.rings)
        last = self.corner(self.rings + self.columns - 1) + r.side
        for b in range(self.rows):
            y = self.centre(b + self.rings)
            self.rect("topmetal1", first + inset, y - r.tm1_width / 2, last - inset, y + r.tm1_width / 2)

        # spines over the first and last active columns join the straps. A spine adds coupling
        # to the plates under it, which makes up for the shorter strap over those edge units
        spines = [0, self.columns - 1]
        bottom = self.centre(self.rings) - r.tm1_width / 2
        top = self.centre(self.rings + self.rows - 1) + r.tm1_width / 2
        for a in spines:
            x = self.centre(a + self.rings)
            self.rect("topmetal1", x - r.tm1_width / 2, bottom, x + r.tm1_width / 2, top)

        # the top plate leaves on TopMetal2 from the spine nearer the other side
        x = self.centre(spines[-1] + self.rings)
        y = self.centre(self.rings)
        pad = r.tv2 + 2 * r.tv2_in_tm1
        self.square("topmetal1", x, y, pad)
        self.square("topvia2", x, y, r.tv2)
        self.rect("topmetal2", x - r.tm2_width / 2, self.edge, x + r.tm2_width / 2,
                  y + r.tv2 / 2 + r.tv2_in_tm2)
        self.info.top_exit = (x, self.edge)

    def draw_shields(self):
        """A VSS mesh under every gap between active plates, tied to the ring sheet."""
        r = self.rules
        first = self.rings
        gaps_x = [self.corner(i) - r.enclosure - r.plate_space / 2 for i in range(first, first + self.columns + 1)]
        gaps_y = [self.corner(j) - r.enclosure - r.plate_space / 2 for j in range(first, first + self.rows + 1)]
        # the Metal4 lines reach under the inner dummies, where Via4 ties them to the sheet
        near = self.centre(first - 1)
        far = self.centre(first + self.columns)
        reach = r.via / 2 + r.via_end
        for x in gaps_x:
            self.rect("metal3", x - r.shield3 / 2, gaps_y[0] - r.shield4 / 2,
                      x + r.shield3 / 2, gaps_y[-1] + r.shield4 / 2)
        for y in gaps_y:
            self.rect("metal4", near - reach, y - r.shield4 / 2, far + reach, y + r.shield4 / 2)
            for x in gaps_x:
                self.square("via3", x, y, r.via)
            for x in (near, far):
                self.square("via4", x, y, r.via)

    def draw_dummy_wiring(self):
        r = self.rules
        low = self.corner(0) - r.enclosure - r.margin
        right = self.corner(self.count_x - 1) + r.side + r.enclosure + r.margin
        high = self.corner(self.count_y - 1) + r.side + r.enclosure + r.margin
        inner_low = self.corner(self.rings) - r.enclosure - r.plate_space
        inner_right = self.corner(self.rings + self.columns - 1) + r.side + r.enclosure + r.plate_space
        inner_high = self.corner(self.rings + self.rows - 1) + r.side + r.enclosure + r.plate_space

        # Metal5 sheet over the rings, clear of the active plates by the wide-metal space
        outer = gdstk.rectangle((low, min(low, self.edge)), (right, high))
        hole = gdstk.rectangle((inner_low, inner_low), (inner_right, inner_high))
        number, datatype = self.layer["metal5"]
        for polygon in gdstk.boolean(outer, hole, "not", layer=number, datatype=datatype):
            self.cell.add(polygon)

        # VSS TopMetal1: a frame over the outer ring and a strap or stub over every other dummy
        half = r.tm1_width / 2
        left_edge = self.centre(0) + half
        right_edge = self.centre(self.count_x - 1) - half
        self.rect("topmetal1", low, self.centre(0) - half, left_edge, self.centre(self.count_y - 1) + half)
        self.rect("topmetal1", right_edge, self.centre(0) - half, right, self.centre(self.count_y - 1) + half)
        for j in range(self.count_y):
            y = self.centre(j)
            if j < self.rings or j >= self.rings + self.rows:
                self.rect("topmetal1", low, y - half, right, y + half)
            else:
                self.rect("topmetal1", low, y - half, self.centre(self.rings - 1) + half, y + half)
                self.rect("topmetal1", self.centre(self.rings + self.columns) - half, y - half,
                          right, y + half)

        # TopVia1 down to the sheet in the margin, one a row on both sides
        for j in range(self.count_y):
            y = self.centre(j)
            self.square("topvia1", self.corner(0) - r.tv1_offset, y, r.tv1)
            self.square("topvia1", self.corner(self.count_x - 1) + r.side + r.tv1_offset, y, r.tv1)
        self.info.vss_point = (low + r.margin / 2, min(low, self.edge) + r.margin / 2)


@dataclass
class Array:
    """The placed array of a plan: the cell of one side and what the cells built on it need."""
    plan: object
    rules: Rules
    grid: object
    colours: dict
    unit: object
    cell: object
    info: SideInfo
    axis: float
    gds: Path


def build(plan, build_dir):
    """The arrays of a plan, both sides mirrored about the axis, written as a GDS of their own."""
    grid = patterns.make(plan.bits, plan.centroid)
    tracks = patterns.tracks_needed(grid, plan.bits)
    rules = Rules(plan, max(TRACKS, tracks))
    colours = patterns.track_colours(grid, plan.bits, rules.tracks)
    unit = unit_cell(plan, build_dir)

    side_cell, info = Side(plan, rules, grid, colours, unit, f"{plan.cell}_side").build()
    axis = snap(info.box[1][0] + rules.side_gap / 2, rules.grid)

    top = gdstk.Cell(plan.cell)
    arrays(top, plan, rules, side_cell, info, axis, pins=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, side_cell, unit)
    out = Path(build_dir) / f"{plan.cell}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    return Array(plan=plan, rules=rules, grid=grid, colours=colours, unit=unit, cell=side_cell, info=info,
                 axis=axis, gds=out)


def arrays(top, plan, rules, side_cell, info, axis, pins):
    """Both arrays in a top cell with the labels of their trunks, and with pins when they stand alone."""
    (_, y0), (x1, y1) = info.box
    top.add(gdstk.Reference(side_cell, (0, 0)))
    sides = [("P", lambda x: x)]
    if plan.differential:
        top.add(gdstk.Reference(side_cell, (2 * axis, 0), rotation=math.pi, x_reflection=True))
        sides.append(("N", lambda x: 2 * axis - x))

    kit = plan.kit
    for letter, place in sides:
        for code, (x, y) in info.exits.items():
            name = f"B{letter}T" if code == plan.bits else f"B{letter}<{code}>"
            label(top, kit, "metal3", name, place(x), y + rules.track_width)
        if pins:
            x, y = info.top_exit
            label(top, kit, "topmetal2", f"TOP{letter}", place(x), y + rules.tm2_width / 2)
    if plan.dummy_rings and plan.differential:
        # the two Metal5 sheets are joined across the gap, so VSS is one piece
        number, datatype = kit.layer("metal5")
        top.add(gdstk.rectangle((x1, y0), (2 * axis - x1, y1), layer=number, datatype=datatype))
    if plan.dummy_rings and pins:
        x, y = info.vss_point
        label(top, kit, "metal5", "VSS", x, y)


def label(cell, kit, layer, text, x, y):
    number, datatype = kit.layer(layer, "text")
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
