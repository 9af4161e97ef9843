"""DNL, INL and range ends of a swept transfer curve, after two-point correction."""

import math
import pathlib
import sys

from measure import codes

DARK = [7.625, 7.875, 8.125, 8.375]
FULL = [495.625, 495.875, 496.125, 496.375]
FIRST_CODE, LAST_CODE = 1, 510      # codes judged for DNL; code 0 and 511 hold the clamps
RANGE_CODES = (1, 511)
FINEST_STEP = 1.0 / 16.0
HEADER = ["x", "code"]


class TransferError(ValueError):
    pass


def read_columns(path, header):
    """(line number, line, values) for each line of numbers under the header, as many as the header names."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TransferError(f"{path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("#") or lines[0].lstrip("#").split() != header:
        raise TransferError(f"{path}:1: expected the header '# {' '.join(header)}'")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != len(header):
                raise ValueError
            values = [float(word) for word in words]
        except ValueError:
            raise TransferError(f"{path}:{number}: expected '{' '.join(header)}', got {line!r}") from None
        rows.append((number, line, values))
    return rows


def read_transfer(path):
    """(x, code) pairs of a sweep, x rising in equal steps of at most 1/16 LSB."""
    points = []
    for number, line, (x, code) in read_columns(path, HEADER):
        if not math.isfinite(x) or code != int(code) or not 0 <= code <= codes.TOP_CODE:
            raise TransferError(f"{path}:{number}: bad point {line!r}")
        points.append((x, int(code)))
    check_sweep(points, path)
    return points


def check_sweep(points, where="sweep", finest=FINEST_STEP):
    if len(points) < 2:
        raise TransferError(f"{where}: fewer than two points")
    step = points[1][0] - points[0][0]
    if not 0 < step <= finest + 1e-12:
        raise TransferError(f"{where}: step {step} LSB is not in (0, {finest}]")
    for (x0, _), (x1, _) in zip(points, points[1:]):
        if abs(x1 - x0 - step) > 1e-6:
            raise TransferError(f"{where}: uneven step between x = {x0} and {x1}")
    return step


def code_at(points, x, step):
    index = round((x - points[0][0]) / step)
    if not 0 <= index < len(points) or abs(points[index][0] - x) > 1e-6:
        raise TransferError(f"the sweep has no point at x = {x}")
    return points[index][1]


def correction(points, step):
    return codes.Correction([(x, code_at(points, x, step)) for x in DARK],
                            [(x, code_at(points, x, step)) for x in FULL])


def measure(points):
    """Figures and per-code DNL and INL, both in LSB of the corrected scale."""
    step = check_sweep(points)
    fit = correction(points, step)

    widths = [0] * (codes.TOP_CODE + 1)
    for _, code in points:
        widths[code] += 1
    missing = [code for code in range(FIRST_CODE, LAST_CODE + 1) if widths[code] == 0]
    if points[0][1] > FIRST_CODE or points[-1][1] < LAST_CODE + 1:
        raise TransferError(f"the sweep from code {points[0][1]} to {points[-1][1]} does not span "
                            f"codes {FIRST_CODE} to {LAST_CODE + 1}")
    dnl = {code: widths[code] * step * fit.gain - 1.0 for code in range(FIRST_CODE, LAST_CODE + 1)}

    # A transition is midway between the last point below the code and the first at or above it.
    inl = {}
    for code in range(FIRST_CODE, LAST_CODE + 2):
        first = next(x for x, value in points if value >= code)
        transition = first - step / 2.0
        inl[code] = fit.gain * (transition - fit.x_dark) + fit.code_dark - (code - 0.5)

    # Where the correction places the edges of codes 1 and 511, against x = 1 and 511
    ends = {code: fit.x_dark + (code - 0.5 - fit.code_dark) / fit.gain - code for code in RANGE_CODES}

    figures = {
        "dnl_max_lsb": max(dnl.values()),
        "dnl_min_lsb": min(dnl.values()),
        "inl_max_lsb": max(inl.values()),
        "inl_min_lsb": min(inl.values()),
        "range_low_lsb": ends[RANGE_CODES[0]],
        "range_high_lsb": ends[RANGE_CODES[1]],
        "missing_codes": len(missing),
    }
    return figures, dnl, inl


def write_table(path, dnl, inl, header="# code dnl_lsb inl_lsb"):
    lines = [header]
    lines += [f"{code} {dnl[code]:.4f} {inl[code]:.4f}" for code in sorted(dnl)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def command(name, argv, figures_of):
    """Prints the figures of the one transfer file in argv; the exit status of a command line."""
    if len(argv) != 1:
        print(f"usage: python3 -m measure.{name} TRANSFER", file=sys.stderr)
        return 2
    try:
        figures = figures_of(argv[0])
    except ValueError as error:
        print(f"measure.{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}" if isinstance(value, float) else f"{figure} = {value}")
    return 0


def main(argv=None):
    return command("linearity", sys.argv[1:] if argv is None else argv,
                   lambda path: measure(read_transfer(path))[0])


if __name__ == "__main__":
    sys.exit(main())
