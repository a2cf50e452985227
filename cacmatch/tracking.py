import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import benches, extracted, model, post, size, spice
from . import plan as plans
from .weights import CORNERS

CASE = Path("tests/cases/tg_sweep.sp")
PLAN = Path("designs/cdac10.yaml")
LOADS = Path("designs/cdac10_loads.yaml")
BUILD = Path("build/tracking")
OUTPUT = "tg_sweep.txt"
COLUMNS = ["v-sweep", "vin", "ohms"]

# the sine and the phases of the SFDR testbench; the bottom plates track through the NMOS from
# SAMPLE rising to TOPSAMPLE falling
CYCLES = benches.CYCLES
SAMPLES = benches.SAMPLES
RATE = benches.RATE
FULL_SCALE = 10 ** (benches.FULL_SCALE_DB / 20)
TRACK = 1 / RATE - benches.CONVERSION - benches.TOP_OPENS - (benches.GAP + benches.PRETRACK)
STEP = 0.1e-9

# the least points a sweep must give, so that the grid resolves the dead zone of the gate
LEAST_POINTS = 101


class TrackingError(Exception):
    pass


@dataclass
class Plate:
    name: str
    units: float          # capacitance to the top plate, F
    wiring: float         # wiring capacitance of the bottom plate, F
    volts: np.ndarray
    ohms: np.ndarray

    def __post_init__(self):
        conductance = 1 / self.ohms
        steps = np.diff(self.volts) * (conductance[1:] + conductance[:-1]) / 2
        self.integral = np.concatenate([[0.0], np.cumsum(steps)])

    @property
    def load(self):
        return self.units + self.wiring

    def tau(self, volts):
        return np.interp(volts, self.volts, self.ohms) * self.load

    def current(self, source, plate):
        """Current through the gate for any drop, the integral of its conductance between the two ends."""
        return np.interp(source, self.volts, self.integral) - np.interp(plate, self.volts, self.integral)


# the sweep

def deck_text(corner, nmos_w, pmos_w, case=CASE):
    if corner not in CORNERS:
        raise TrackingError(f"unknown corner '{corner}'; known corners: {', '.join(CORNERS)}")
    mos, _, _, vdd, temperature = CORNERS[corner]
    try:
        text = Path(case).read_text()
    except OSError as error:
        raise TrackingError(f"cannot read {case}: {error.strerror}") from None
    replacements = [
        (r"^\* run at .*$", f"* run at {corner}, {vdd:g} V, {temperature:g} C"),
        (r"^(\.lib \S+/cornerMOSlv\.lib) \S+$", rf"\g<1> {mos}"),
        (r"^\.temp \S+$", f".temp {temperature:g}"),
        (r"^\.param vdd=\S+$", f".param vdd={vdd:g}"),
        (r"\bnmos_w=\S+", f"nmos_w={nmos_w:g}"),
        (r"\bpmos_w=\S+", f"pmos_w={pmos_w:g}"),
    ]
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise TrackingError(f"{case} must hold exactly one line matching '{pattern}', found {count}")
    return text


def read_sweep(path, vdd):
    """Input voltage and small-signal on-resistance of one gate, from the wrdata output of the sweep."""
    path = Path(path)
    if not path.is_file():
        raise TrackingError(f"the sweep wrote no {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise TrackingError(f"{path} must begin with the columns {' '.join(COLUMNS)}")
    rows = lines[1:]
    if len(rows) < LEAST_POINTS or any(len(row) != len(COLUMNS) for row in rows):
        raise TrackingError(f"{path} must hold at least {LEAST_POINTS} rows of {len(COLUMNS)} numbers")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise TrackingError(f"{path} holds a word that is not a number") from None
    volts, ohms = table[:, 1], table[:, 2]
    if not np.all(np.isfinite(table)):
        raise TrackingError(f"{path} holds a value that is not finite")
    if np.any(ohms <= 0):
        raise TrackingError(f"{path} gives an on-resistance that is not positive")
    if np.any(np.diff(volts) <= 0):
        raise TrackingError(f"the input voltage in {path} does not rise from row to row")
    if abs(volts[0]) > 1e-6 or abs(volts[-1] - vdd) > 1e-6:
        raise TrackingError(f"{path} sweeps {volts[0]:g} V to {volts[-1]:g} V rather than 0 V to {vdd:g} V")
    return volts, ohms


def sweep(folder, corner, nmos_w, pmos_w, case=CASE):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "tg_sweep.sp"
    deck.write_text(deck_text(corner, nmos_w, pmos_w, case))
    (folder / OUTPUT).unlink(missing_ok=True)
    try:
        spice.run(deck, folder, transistors=True)
    except spice.SpiceError as error:
        raise TrackingError(str(error)) from None
    return read_sweep(folder / OUTPUT, CORNERS[corner][3])


def top_ohms(folder, corner, plan):
    """Small-signal resistance of the top-plate switch at VCM, from the sizing deck."""
    mos, cap, _, vdd, temperature = CORNERS[corner]
    msb = plan.switches["bits"][plan.bits - 1]
    widths = {name: msb[f"{name}_w_um"] for name in size.DEVICES if name != "top"}
    widths["top"] = plan.switches["top_w_um"]
    point = size.Corner(name=corner, process=mos.removeprefix("mos_"), cap=cap, vdd=vdd, temp=temperature)
    try:
        return size.on_resistance(folder, plan.kit, point, widths, plan.booster)["top"]
    except size.SizeError as error:
        raise TrackingError(str(error)) from None


def plates(corner, plan_path=PLAN, loads_path=LOADS, build=BUILD, case=CASE):
    """Every bit's gate swept at a corner, LSB first and the termination last."""
    try:
        plan = plans.load(plan_path)
        wiring = size.read_loads(loads_path, plan.bits)
        unit = extracted.unit_model(corner=CORNERS[corner][1]).capacitance(plan.unit_w * 1e-6, plan.unit_l * 1e-6)
    except (plans.PlanError, size.SizeError, extracted.ExtractedError) as error:
        raise TrackingError(str(error)) from None
    entries = plan.switches.get("bits", [])
    if len(entries) != plan.bits + 1:
        raise TrackingError(f"{plan_path} lists {len(entries)} input gates for {plan.bits} bits and the termination")
    found = []
    for index, entry in enumerate(entries):
        name = str(entry["bit"])
        volts, ohms = sweep(Path(build) / corner / f"bit_{name}", corner,
                            entry["input_nmos_w_um"], entry["input_pmos_w_um"], case)
        units = 1 if index == plan.bits else 2 ** index
        found.append(Plate(name, units * unit, wiring[index], volts, ohms))
    return plan, found


# the closed form

def held_tau(plates, volts):
    """Time constant of the held charge: each plate's tau weighted by its share of the capacitance to the top plate."""
    total = sum(plate.units for plate in plates)
    return sum(plate.units / total * plate.tau(volts) for plate in plates)


def tau_terms(tau, middle, amplitude, points=4096):
    """tau0 and tau2 that give the held error's fundamental and third harmonic of a sine of this amplitude.

    The gate's resistance peaks sharply near mid-range, so a Taylor series at one point does
    not hold over the swing. The terms are instead the projections of the error onto the
    harmonics, which equal the coefficients for a tau that is exactly quadratic."""
    theta = 2 * np.pi * np.arange(points) / points
    swing = amplitude * np.sin(theta)
    even = (tau(middle + swing) + tau(middle - swing)) / 2
    first = 2 * np.mean(even * np.cos(theta) ** 2)
    third = 2 * np.mean(even * np.cos(theta) * np.cos(3 * theta))
    tau2 = -4 * third / amplitude ** 2
    tau0 = first - tau2 * amplitude ** 2 / 4
    return tau0, tau2


def taylor_tau2(tau, middle, span=0.02, points=41):
    """Half the second derivative of tau at mid-range, from a quadratic fit over +-span."""
    offsets = np.linspace(-span, span, points)
    return float(np.polyfit(offsets, tau(middle + offsets), 2)[0])


def hd3_closed(tau2, amplitude, frequency):
    """HD3 in dBc of a held sine whose lag is tau(x) dx/dt, both sides of the pair taken."""
    ratio = amplitude ** 2 * 2 * np.pi * frequency * abs(tau2) / 4
    return -math.inf if ratio == 0 else 20 * math.log10(ratio)


# the numerical check

def sine_record(corner):
    vdd = CORNERS[corner][3]
    frequency = CYCLES / SAMPLES * RATE
    return vdd / 2, vdd / 2 * FULL_SCALE, frequency


def held_record(plates, middle, amplitude, frequency, track=TRACK, step=STEP):
    """The held differential bottom-plate average of every sample, each plate tracked from its input.

    The top plate is taken as held at VCM, so the top-plate switch is left out."""
    instants = np.arange(SAMPLES) / RATE
    total = sum(plate.units for plate in plates)
    omega = 2 * np.pi * frequency

    def inputs(time):
        swing = amplitude * np.sin(omega * time)
        return np.stack([middle + swing, middle - swing])

    steps = int(round(track / step))
    start = instants - steps * step
    record = np.zeros(SAMPLES)
    for plate in plates:
        # the drop across the gate reaches tens of millivolts, as wide as its dead zone
        def slope(time, volts):
            return plate.current(inputs(time), volts) / plate.load

        volts = inputs(start)
        for index in range(steps):
            time = start + index * step
            k1 = slope(time, volts)
            k2 = slope(time + step / 2, volts + step / 2 * k1)
            k3 = slope(time + step / 2, volts + step / 2 * k2)
            k4 = slope(time + step, volts + step * k3)
            volts = volts + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        record += plate.units / total * (volts[0] - volts[1])
    return record


def harmonics(record):
    """SFDR and HD3 in dB of a record of the SFDR testbench's sine."""
    power = np.abs(np.fft.rfft(record)) ** 2
    third = post.harmonic_bin(3, CYCLES, SAMPLES)
    return model.sfdr(record, CYCLES), 10 * math.log10(power[third] / power[CYCLES])


# the estimate at a corner

@dataclass
class Estimate:
    corner: str
    tau0: float
    tau2: float
    taylor_tau2: float
    top_tau: float
    hd3_closed: float
    hd3_taylor: float
    hd3_numerical: float
    sfdr_numerical: float


def estimate(corner, plan_path=PLAN, loads_path=LOADS, build=BUILD, case=CASE, numerical=True):
    plan, found = plates(corner, plan_path, loads_path, build, case)
    middle, amplitude, frequency = sine_record(corner)

    # the top-plate switch carries the whole side's current at VCM, so it adds the same lag to every
    # plate. It enters tau0 only, because its resistance is taken at VCM and not against the input.
    top = top_ohms(Path(build) / corner / "top", corner, plan) * sum(plate.units for plate in found)

    def tau(volts):
        return held_tau(found, volts)

    tau0, tau2 = tau_terms(tau, middle, amplitude)
    local = taylor_tau2(tau, middle)
    if numerical:
        ratio, third = harmonics(held_record(found, middle, amplitude, frequency))
    else:
        ratio = third = math.nan
    return Estimate(corner, tau0 + top, tau2, local, top, hd3_closed(tau2, amplitude, frequency),
                    hd3_closed(local, amplitude, frequency), third, ratio)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cacmatch.tracking",
                                     description="HD3 of the input tracking of a CDAC, by hand and by integration")
    parser.add_argument("corners", nargs="*", default=["ss", "tt"])
    parser.add_argument("--plan", default=str(PLAN))
    parser.add_argument("--loads", default=str(LOADS))
    parser.add_argument("--build", default=str(BUILD))
    arguments = parser.parse_args(argv)
    try:
        for corner in arguments.corners:
            found = estimate(corner, arguments.plan, arguments.loads, arguments.build)
            print(f"{corner}: tau0 = {found.tau0 * 1e9:.3f} ns (top switch {found.top_tau * 1e9:.3f} ns), "
                  f"tau2 = {found.tau2 * 1e9:.3f} ns/V^2 (Taylor at VCM {found.taylor_tau2 * 1e9:.3f} ns/V^2)")
            print(f"{corner}: hd3_closed_dbc = {found.hd3_closed:.2f}, hd3_taylor_dbc = {found.hd3_taylor:.2f}, "
                  f"hd3_numerical_dbc = {found.hd3_numerical:.2f}, sfdr_numerical_db = {found.sfdr_numerical:.2f}")
    except (TrackingError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
