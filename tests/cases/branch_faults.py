import klayout.db as db

from cacmatch.kit import Kit

FAULTS = ["via_missing", "via_doubled", "landing_narrow", "via_off_centre", "stub_longer", "stub_missing"]


def plant(source, target, x, y, fault, kit_name="ihp-sg13g2"):
    """A flat copy of a layout with the branch of the unit centred at (x, y) um changed."""
    kit = Kit(kit_name)
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    step = round(kit.grid / layout.dbu)
    metal3, via3, metal4 = (top.shapes(layout.layer(*kit.layer(name))) for name in ("metal3", "via3", "metal4"))

    def holding(shapes, point):
        return next(shape for shape in shapes.each() if shape.polygon.inside(point))

    # the stub holds the Via4 at the plate centre, the Via3 sits at its far end on the trunk
    centre = db.DPoint(x, y).to_itype(layout.dbu)
    stub = holding(metal4, centre)
    box = stub.bbox()
    via = next(shape for shape in via3.each() if box.contains(shape.bbox().center()))
    cut = via.bbox()
    trunk = holding(metal3, cut.center())
    sense = 1 if cut.center().x > centre.x else -1

    if fault == "via_missing":
        via3.erase(via)
    elif fault == "via_doubled":
        via3.insert(cut)
    elif fault == "landing_narrow":
        # one grid step off the far side of the trunk, over the via only
        edge = trunk.bbox().right if sense > 0 else trunk.bbox().left
        notch = db.Box(edge - sense * step, cut.bottom - 2 * step, edge, cut.top + 2 * step)
        narrowed = db.Region(trunk.polygon) - db.Region(notch)
        metal3.erase(trunk)
        metal3.insert(narrowed)
    elif fault == "via_off_centre":
        via3.erase(via)
        via3.insert(cut.moved(sense * step, 0))
    elif fault == "stub_longer":
        extra = round(0.1 / layout.dbu)
        metal4.erase(stub)
        if sense > 0:
            metal4.insert(db.Box(box.left - extra, box.bottom, box.right, box.top))
        else:
            metal4.insert(db.Box(box.left, box.bottom, box.right + extra, box.top))
    elif fault == "stub_missing":
        metal4.erase(stub)
    else:
        raise ValueError(f"unknown branch fault {fault}")
    layout.write(str(target))
    return target
