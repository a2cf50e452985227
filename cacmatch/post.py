import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from .model import ModelError, linearity

PRINTED = re.compile(r"\s*([a-z_][\w.]*)\s*=\s*(.*?)\s*$", re.IGNORECASE)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
AGREEMENT = 1e-6

# repeated carries of one bit give the same error to within rounding, so the
# first code within this much of the worst is reported
TIE = 1e-9


class PostError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PostError(message)


def weights_from_steps(p_steps, n_steps):
    """Differential bit weights in LSB from the steps of each side, termination last."""
    try:
        sides = np.array([p_steps, n_steps], dtype=float)
    except (TypeError, ValueError):
        raise PostError("both sides need the same number of steps, all numbers") from None
    if sides.ndim != 2 or sides.shape[1] < 2:
        raise PostError("each side needs one step a bit and the termination step last")
    if not np.all(np.isfinite(sides)) or np.any(sides <= 0):
        raise PostError("every step must be positive and finite")
    bits = sides.shape[1] - 1
    shares = sides[:, :-1] / sides.sum(axis=1, keepdims=True)
    return 2.0 ** bits * shares.mean(axis=0)


def read_log(option):
    if option:
        path = Path(option)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        raise PostError("SIGNOFF_DIR is not set and no --log is given")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise PostError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise PostError(f"{path} is empty")
    return text


def printed(text, names):
    found = {}
    for line in text.splitlines():
        if line.lstrip().lower().startswith(("error", "fatal")):
            raise PostError(f"ngspice failed: {line.strip()}")
        match = PRINTED.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if name in found:
            raise PostError(f"{name} is printed twice")
        if not NUMBER.fullmatch(value):
            raise PostError(f"{name} is not a number: {value!r}")
        found[name] = float(value)
        if found[name] <= 0:
            raise PostError(f"{name} must be positive, got {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise PostError(f"the log lacks {', '.join(missing)}")
    return found


def worst(values):
    size = np.abs(values)
    index = int(np.flatnonzero(size >= size.max() - TIE)[0])
    return float(size.max()), index + 1


def check_linearity(arguments):
    bits = arguments.bits
    if not 2 <= bits <= 16:
        raise PostError(f"--bits must be 2 to 16, got {bits}")
    text = read_log(arguments.log)

    # weights and steps
    weight_names = [f"w{bit}" for bit in range(bits)]
    p_names = [f"sp{bit}" for bit in range(bits)] + ["spt"]
    n_names = [f"sn{bit}" for bit in range(bits)] + ["snt"]
    values = printed(text, weight_names + p_names + n_names)
    weights = np.array([values[name] for name in weight_names])
    expected = weights_from_steps([values[name] for name in p_names], [values[name] for name in n_names])
    error = np.abs(weights / expected - 1)
    if error.max() > AGREEMENT:
        bit = int(np.argmax(error))
        raise PostError(f"w{bit} = {weights[bit]:.7g} but the steps give {expected[bit]:.7g}")

    # worst codes
    dnl, inl = linearity(weights)
    dnl_max, dnl_code = worst(dnl)
    inl_max, inl_code = worst(inl)
    print(f"dnl_max_lsb = {dnl_max:.6e}")
    print(f"dnl_code = {dnl_code}")
    print(f"inl_max_lsb = {inl_max:.6e}")
    print(f"inl_code = {inl_code}")


def main(argv=None):
    parser = Parser(prog="python3 -m cacmatch.post")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("linearity", help="max |DNL| and |INL| from the linearity testbench")
    bench.add_argument("--log", help="ngspice output to read instead of $SIGNOFF_DIR/run.log")
    bench.add_argument("--bits", type=int, default=10)
    try:
        arguments = parser.parse_args(argv)
        check_linearity(arguments)
    except (PostError, ModelError) as error:
        print(f"cacmatch post: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
