import argparse
import sys
from pathlib import Path

from . import block, centroid, extracted, inspect, layout, mismatch, model, picture, schematic, sens, size, spice
from . import verify as verifier
from . import theory
from . import weights as bit_weights
from . import plan as plans
from .kit import KitError
from .pattern import PatternError

KEPT_OUT = ("--out", "--build")


def place(arguments):
    plan = plans.load(arguments.plan)
    plans.binary_only(plan, "cacmatch place")
    if arguments.centroid:
        plan.centroid = arguments.centroid
    if arguments.dummy_rings is not None:
        plan.dummy_rings = arguments.dummy_rings
    build = Path(arguments.build)
    build.mkdir(parents=True, exist_ok=True)
    array = layout.build(plan, build)
    written = [array.gds, schematic.write(plan, array.grid, build), picture.write(plan, array.grid, build)]
    if plan.switches:
        gds, devices = block.build(plan, array, build)
        written += [gds, schematic.write_block(plan, array.grid, devices, build)]
    print(f"pattern {plan.centroid}, {plan.columns} by {plan.rows} active units a side, "
          f"{plan.dummy_rings} dummy rings, pitch {array.rules.pitch:.3f} um, {array.rules.tracks} trunk tracks")
    for path in written:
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


def recorded(argv):
    """The sizing options as given, without the ones that only say where files go."""
    kept, skip = [], False
    for word in argv:
        if skip:
            skip = False
        elif word in KEPT_OUT:
            skip = True
        elif not word.startswith(tuple(f"{name}=" for name in KEPT_OUT)):
            kept.append(word)
    return " ".join(kept)


def voltage(text):
    try:
        return extracted.value(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a voltage such as 0.35m") from None


def capacitance(text):
    try:
        return extracted.value(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a capacitance such as 20f") from None


def size_plan(arguments):
    result = size.size(arguments)
    for line in result.lines:
        print(line)
    out = Path(arguments.out or f"designs/{arguments.name or f'cdac{arguments.bits}'}.yaml")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(result.plan)
    print(f"wrote {out}")
    return 0


def bottom_loads(arguments):
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    entries = size.write_loads(out, arguments.netlist, arguments.cell, arguments.bits, arguments.command_line)
    for bit, farad in entries.items():
        print(f"  bit {bit}: {farad:.1f} fF")
    print(f"wrote {out}")
    return 0


def measure_weights(arguments):
    if (arguments.top is None) != (arguments.bottom is None):
        raise bit_weights.WeightsError("--top and --bottom must be given together")
    if arguments.top is None:
        if arguments.termination:
            raise bit_weights.WeightsError("--termination needs --top and --bottom")
        sides = bit_weights.project_sides(10 if arguments.bits is None else arguments.bits)
    else:
        if arguments.bits is not None and arguments.bits != len(arguments.bottom):
            raise bit_weights.WeightsError(f"--bits {arguments.bits} but {len(arguments.bottom)} nets after --bottom")
        sides = [bit_weights.Side(arguments.top, arguments.bottom, arguments.termination)]
    result = bit_weights.measure(arguments.netlist, sides, arguments.corner, arguments.build)
    print(bit_weights.table(result))
    return 0


def sensitivity(arguments):
    for line in sens.run(arguments):
        print(line)
    return 0


def parser():
    parser = argparse.ArgumentParser(prog="cacmatch", description="capacitor DACs for SAR ADCs")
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

    sizer = commands.add_parser("size", help="size the unit, the array and the switches from a specification")
    sizer.add_argument("--kit", required=True)
    sizer.add_argument("--bits", type=int, required=True)
    sizer.add_argument("--vref", type=float, required=True)
    sizer.add_argument("--diff", dest="differential", action="store_true")
    sizer.add_argument("--ktc-max", type=voltage, required=True, help="sampled noise limit in V rms, as 0.35m")
    sizer.add_argument("--dnl3s", type=float, required=True, help="mean + 3 sigma of max |DNL| over 40 samples, LSB")
    sizer.add_argument("--inl3s", type=float, help="the same for INL; default from the specification")
    sizer.add_argument("--systematic", type=float, default=0.1, help="allowance for the layout's own error, LSB")
    sizer.add_argument("--ac", type=float, nargs="?", const=2.0,
                       help="stated A_C in %%·um instead of the kit's (2 when given bare)")
    sizer.add_argument("--spec", help="limits file; default signoff/NAME.limits.toml, else that of cdac10")
    sizer.add_argument("--settle-ns", type=float, help="MSB settling limit; default from the specification")
    sizer.add_argument("--loads", help="wiring capacitance of each bottom plate, as cacmatch loads writes it")
    sizer.add_argument("--track-ns", type=float, default=250.0, help="track phase for the input to settle in")
    sizer.add_argument("--booster", action="store_true",
                       help="bootstrapped input NMOS, one booster a side, sized for the SFDR row")
    sizer.add_argument("--margin", type=float, default=2.0, help="factor between each time budget and its use")
    sizer.add_argument("--sets", type=int, default=200, help="sets of 40 samples in the Monte Carlo model")
    sizer.add_argument("--mc-samples", type=int, default=200, help="ngspice samples of one unit for A_C")
    sizer.add_argument("--seed", type=int, default=1)
    sizer.add_argument("--step", type=float, default=0.05, help="unit side step, um")
    sizer.add_argument("--largest", type=float,
                       help="largest unit side tried, um; default 20, and 40 for the upper unit of a split array")
    sizer.add_argument("--dummy-rings", type=int, help="dummy rings round each array; default 2, and 1 for a split array")
    sizer.add_argument("--split", type=int, metavar="LOWER",
                       help="a split array: LOWER bits in the lower sub-array behind a bridge capacitor, the rest "
                            "and one redundant step in the upper sub-array, sampled through boosted switches")
    sizer.add_argument("--cp", type=capacitance,
                       help="parasitic of the lower top plate for the bridge of a split array, as 20f; "
                            "default an estimate of 20 fF until the extracted layout gives it")
    sizer.add_argument("--centroid", choices=["2d", "1d"], default="2d")
    sizer.add_argument("--name")
    sizer.add_argument("--out")
    sizer.add_argument("--build", default="build")
    sizer.set_defaults(run=size_plan)

    loader = commands.add_parser("loads", help="wiring capacitance of each bottom plate, from an extracted netlist")
    loader.add_argument("netlist")
    loader.add_argument("--cell", default="cdac10")
    loader.add_argument("--bits", type=int, default=10)
    loader.add_argument("--out", default="designs/cdac10_loads.yaml")
    loader.set_defaults(run=bottom_loads)

    weigher = commands.add_parser("weights", help="measure each bit weight of a netlist by ngspice charge sharing")
    weigher.add_argument("netlist")
    weigher.add_argument("--top", metavar="NET", help="top plate of a single-ended array named by --bottom")
    weigher.add_argument("--bottom", metavar="NET", nargs="+", help="bottom-plate nets of the bits, LSB first")
    weigher.add_argument("--termination", metavar="NET",
                         help="bottom plate of the termination unit, stepped and counted in the whole array; "
                              "without one the LSB is the sum of the bits over 2^N - 1")
    weigher.add_argument("--bits", type=int, help="bits of the project's names BP<k> and BN<k> (default 10)")
    weigher.add_argument("--corner", choices=list(bit_weights.CORNERS), default="tt")
    weigher.add_argument("--build", default="build/weights", help="folder of the deck and the ngspice log")
    weigher.set_defaults(run=measure_weights)

    checker = commands.add_parser("verify", help="run the sign-off of a plan's block and write its datasheet")
    checker.add_argument("plan")
    checker.add_argument("--build", default="build", help="folder of the placed block")
    checker.set_defaults(run=verifier.run)

    sweeper = commands.add_parser("sens", help="sensitivity of DNL, INL and SFDR to bit errors, mismatch and "
                                               "gradients, and for a split plan to its bridge, C_p and decisions")
    sweeper.add_argument("plan")
    sweeper.add_argument("--ac", type=float, help="A_C in %%·um, in place of the plan's")
    sweeper.add_argument("--spec", help="limits file; default signoff/NAME.limits.toml, else that of cdac10")
    sweeper.add_argument("--samples", type=int, default=2000, help="Monte Carlo samples, a multiple of 40")
    sweeper.add_argument("--seed", type=int, default=1)
    sweeper.add_argument("--cycles", type=int, default=401, help="sine cycles in the record, coprime to --points")
    sweeper.add_argument("--points", type=int, default=4096, help="samples in the record")
    sweeper.add_argument("--out", default="build/sens")
    sweeper.set_defaults(run=sensitivity)
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser().parse_args(argv)
    arguments.command_line = recorded(argv[1:])
    try:
        return arguments.run(arguments)
    except (plans.PlanError, KitError, PatternError, layout.LayoutError, size.SizeError, mismatch.MismatchError,
            theory.TheoryError, spice.SpiceError, model.ModelError, extracted.ExtractedError,
            bit_weights.WeightsError, sens.SensError, verifier.VerifyError) as error:
        print(f"cacmatch {arguments.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
