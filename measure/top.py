"""Codes at the top of the range on an even input grid, raw and after two-point correction."""

import sys

from measure import codes

ROLES = {"dark", "full", "input"}
WIDTH_CODES = range(506, 512)


def grid(points):
    """(x, code) inputs sorted by x, refused unless x rises in equal steps."""
    points = sorted(points)
    if len(points) < 2:
        raise ValueError(f"{len(points)} inputs, a grid needs at least two")
    step = points[1][0] - points[0][0]
    if not step > 0:
        raise ValueError(f"input x = {points[0][0]} is converted twice")
    for (x0, _), (x1, _) in zip(points, points[1:]):
        if abs(x1 - x0 - step) > 1e-6:
            raise ValueError(f"uneven step between x = {x0} and {x1}")
    return points, step


def widths(points):
    """Width in LSB of each of codes 506 to 511: the grid points that read the code, times the step."""
    points, step = grid(points)
    return {code: step * sum(value == code for _, value in points) for code in WIDTH_CODES}


def measure(rows):
    """Rows (role, x, code) to (role, x, code, x_hat) in rising x within each role, the correction and the widths."""
    points = {role: [(x, code) for name, x, code in rows if name == role] for role in ROLES}
    correction = codes.Correction(points["dark"], points["full"])
    inputs, _ = grid(points["input"])
    table = [(role, x, code, correction.estimate(code))
             for role in ("dark", "input", "full") for x, code in sorted(points[role])]
    return table, correction, widths(inputs)


def largest_difference(first, second):
    """Largest |a - b| over two equally long lists of codes."""
    if len(first) != len(second):
        raise ValueError(f"{len(first)} codes against {len(second)}")
    if not first:
        raise ValueError("no codes to compare")
    return max(abs(a - b) for a, b in zip(first, second))


def report(table, correction, stream):
    print(f"{'role':<6} {'x':>8} {'code':>5} {'x_hat':>9} {'error':>7}", file=stream)
    for role, x, code, estimate in table:
        print(f"{role:<6} {x:8.3f} {code:5d} {estimate:9.3f} {estimate - x:7.3f}", file=stream)
    print(f"gain {correction.gain:.5f}, dark code {correction.code_dark:.3f} at x {correction.x_dark:.3f}",
          file=stream)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else codes.default_table()
    try:
        rows = [(role, x, code) for role, x, code, _ in codes.read_table(path, ROLES)]
        table, correction, code_widths = measure(rows)
    except ValueError as error:
        print(f"measure.top: {error}", file=sys.stderr)
        return 1
    report(table, correction, sys.stdout)
    for code, width in code_widths.items():
        print(f"width_{code}_lsb = {width:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
