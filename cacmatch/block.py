import math
from pathlib import Path

import gdstk

from . import booster, switches
from .layout import arrays, label, snap
from .switches import Pin


def draw_shared_pins(top, plan, half, axis):
    """Pins of the buses both halves share, on the P half beside the axis."""
    kit = plan.kit
    pitch = 0.84
    reach = 0.19 / 2 + 0.05
    pins = []
    for n, name in enumerate(switches.shared_buses(plan)):
        x = snap(axis - 1.0 - n * pitch, kit.grid)
        y = half.bus_y[name]
        number, datatype = kit.layer("metal3")
        top.add(gdstk.rectangle((x - 0.1, half.bottom), (x + 0.1, y + reach), layer=number, datatype=datatype))
        number, datatype = kit.layer("via2")
        top.add(gdstk.rectangle((x - 0.095, y - 0.095), (x + 0.095, y + 0.095), layer=number, datatype=datatype))
        pins.append(Pin(name, "metal3", x, half.bottom))
    return pins


def mirrored(name):
    return name[:2] + "N" + name[3:] if name[:2] in ("UP", "DN") else name[:-1] + "N"


def build(plan, array, build_dir):
    """The block on the placed array: the switch half under side P, and its mirror image under side N."""
    devices = switches.switch_devices(plan)
    cells = switches.device_cells(plan, build_dir, devices)
    parts = []
    drawn = None
    if plan.booster:
        # the ports and inner nets are labelled in the block with the side's names
        drawn, parts = booster.draw(plan, build_dir, f"{plan.name}_booster")
        marks = {text.text: tuple(text.origin) for text in drawn.labels}
        drawn.remove(*drawn.labels)
        parts.append(drawn)
        drawn = switches.Booster(drawn, marks)
    half = switches.Switches(plan, array, devices, cells, "P", drawn).build()
    axis = array.axis
    whole = gdstk.Cell(plan.name)
    arrays(whole, plan, array.rules, array.cell, array.info, axis, pins=False)
    whole.add(gdstk.Reference(half.cell, (0, 0)))
    if plan.differential:
        whole.add(gdstk.Reference(half.cell, (2 * axis, 0), rotation=math.pi, x_reflection=True))
    kit = plan.kit
    for pin in half.pins:
        label(whole, kit, pin.layer, pin.name, pin.x, pin.y + 0.1)
        if plan.differential:
            label(whole, kit, pin.layer, mirrored(pin.name), 2 * axis - pin.x, pin.y + 0.1)
    for pin in draw_shared_pins(whole, plan, half, axis):
        label(whole, kit, pin.layer, pin.name, pin.x, pin.y + 0.1)
    for net in half.nets:
        label(whole, kit, net.layer, net.name, net.x, net.y)
        if plan.differential:
            label(whole, kit, net.layer, mirrored(net.name), 2 * axis - net.x, net.y)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(whole, array.cell, array.unit, half.cell, *cells.values(), *parts)
    out = Path(build_dir) / f"{plan.name}.gds"
    library.write_gds(str(out))
    return out, devices
