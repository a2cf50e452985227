import argparse
import sys
from pathlib import Path

from . import layout, picture, schematic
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cacmatch", description="binary capacitor DACs for SAR ADCs")
    commands = parser.add_subparsers(dest="command", required=True)

    placer = commands.add_parser("place", help="place and route the capacitor arrays of a plan")
    placer.add_argument("plan")
    placer.add_argument("--centroid", choices=["2d", "1d"])
    placer.add_argument("--dummy-rings", type=int)
    placer.add_argument("--build", default="build")
    placer.set_defaults(run=place)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (plans.PlanError, KitError, PatternError, layout.LayoutError) as error:
        print(f"cacmatch {arguments.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
