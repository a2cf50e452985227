import argparse
import sys
from pathlib import Path

from . import centroid, inspect, layout, picture, schematic
from . import plan as plans
from .kit import KitError
from .pattern import PatternError


def place(arguments):
    plan = plans.load(arguments.plan)
    if arguments.centroid:
        plan.centroid = arguments.centroid
    if arguments.dummy_rings is not None:
        plan.dummy_rings = arguments.dummy_rings
    build = Path(arguments.build)
    build.mkdir(parents=True, exist_ok=True)
    gds, grid, colours, rules = layout.build(plan, build)
    spice = schematic.write(plan, grid, build)
    png = picture.write(plan, grid, build)
    print(f"pattern {plan.centroid}, {plan.side} by {plan.side} active units a side, "
          f"{plan.dummy_rings} dummy rings, pitch {rules.pitch:.3f} um")
    for path in (gds, spice, png):
        print(f"wrote {path}")
    return 0


def check_centroid(arguments):
    try:
        sides = inspect.read(arguments.gds, arguments.kit, arguments.cell)
    except inspect.InspectError as error:
        print(f"cacmatch centroid: FAULT {error}", file=sys.stderr)
        return 1
    rows, faults = centroid.check(sides, arguments.rings)
    print(centroid.table(rows))
    for letter, side in sorted(sides.items()):
        print(f"side {letter}: {len(side.units)} active units, {len(side.dummies)} dummies, "
              f"{inspect.complete_rings(side)} complete dummy rings, pitch {side.pitch_x:.3f} by {side.pitch_y:.3f} um")
    for fault in faults:
        print(f"FAULT {fault}")
    print("centroid check failed" if faults else "centroid check passed")
    return 1 if faults else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cacmatch", description="binary capacitor DACs for SAR ADCs")
    commands = parser.add_subparsers(dest="command", required=True)

    placer = commands.add_parser("place", help="place and route the capacitor arrays of a plan")
    placer.add_argument("plan")
    placer.add_argument("--centroid", choices=["2d", "1d"])
    placer.add_argument("--dummy-rings", type=int)
    placer.add_argument("--build", default="build")
    placer.set_defaults(run=place)

    checker = commands.add_parser("centroid", help="check the centroid of every weight and the dummy rings, from the GDS alone")
    checker.add_argument("gds")
    checker.add_argument("--rings", type=int, default=2)
    checker.add_argument("--kit", default="ihp-sg13g2")
    checker.add_argument("--cell")
    checker.set_defaults(run=check_centroid)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (plans.PlanError, KitError, PatternError, layout.LayoutError) as error:
        print(f"cacmatch {arguments.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
