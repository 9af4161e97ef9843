"""Comparator noise of the noise bench as time on the fine ramp and as LSB12, with the ENOB it leaves in 12 bits.

The figures are an estimate from .noise, since the devices make no noise in a transient run.
"""

import math
import os
import pathlib
import re
import sys

FINE_SLOPE = 37.5 / 320.0     # mV/ns, one coarse step in 32 clocks
LSB12_NS = 1.25
BITS = 12
FIGURE = "x_rms_uv"           # referred to X, where the fine ramp moves
LINE = re.compile(rf"^{FIGURE} = (\S+)$")


def read_noise(path):
    """The noise referred to X, in uV rms, from the log of a noise run."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    values = [match.group(1) for match in map(LINE.match, (line.strip() for line in lines)) if match]
    if len(values) != 1:
        raise ValueError(f"{path}: {len(values)} lines '{FIGURE} = ...', expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f"{path}: {FIGURE} {values[0]!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{path}: {FIGURE} {values[0]} is not a positive number")
    return value


def estimate(noise_uv):
    """Time on the fine ramp (ns rms), LSB12 rms and the ENOB of an ideal 12-bit quantizer with that noise.

    The fine ramp is taken at its source slope. At X it is about 1% slower (the fine-range gain),
    which is below the accuracy of the estimate.
    """
    time_ns = noise_uv / 1000.0 / FINE_SLOPE
    lsb12 = time_ns / LSB12_NS
    enob = BITS - 0.5 * math.log2(1.0 + 12.0 * lsb12 ** 2)
    return {"noise_time_ns": time_ns, "noise_lsb12": lsb12, "enob12": enob}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        figures = estimate(read_noise(path))
    except ValueError as error:
        print(f"measure.noise12: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
