"""12-bit codes of the column decks: reading, fall-back, lock change and agreement with the model."""

import math

from measure import codes, linearity, linearity12

EIGHTHS = linearity12.EIGHTHS
TOP_CODE = codes.TOP_CODE
STEPS = 16
HEADER = ["index", "code", "frac", "lock", "valid_clocks"]


class CodeError(ValueError):
    pass


def read_codes(path):
    """Rows (index, D12, lock, valid_clocks) that a 12-bit deck printed, with D12 = 8 CODE + FRAC."""
    try:
        columns = linearity.read_columns(path, HEADER)
    except linearity.TransferError as error:
        raise CodeError(str(error)) from None

    rows = []
    for number, line, (index, code, frac, lock, clocks) in columns:
        if not all(map(math.isfinite, (index, code, frac, lock, clocks))):
            raise CodeError(f"{path}:{number}: value not finite in {line!r}")
        if any(value != int(value) for value in (index, code, frac, lock)):
            raise CodeError(f"{path}:{number}: index, code, frac and lock must be integers in {line!r}")
        # A lock outside 1..16 is what a failed lock measure leaves behind.
        if not (0 <= code <= TOP_CODE and 0 <= frac < EIGHTHS and 1 <= lock <= STEPS and clocks > 0):
            raise CodeError(f"{path}:{number}: value out of range in {line!r}")
        rows.append((int(index), EIGHTHS * int(code) + int(frac), int(lock), clocks))

    if [row[0] for row in rows] != list(range(1, len(rows) + 1)):
        raise CodeError(f"{path}: conversions not numbered 1 to {len(rows)}")
    return rows


def rising(points):
    """Codes of (x, D12) points, refused unless x rises strictly."""
    if len(points) < 2:
        raise CodeError(f"{len(points)} conversions, a sweep needs at least two")
    for (x0, _), (x1, _) in zip(points, points[1:]):
        if not x1 > x0:
            raise CodeError(f"input x = {x1} does not rise from {x0}")
    return [code for _, code in points]


def fallback(points):
    """Largest drop of D12 below the highest D12 at a lower input, in LSB12, and the input where it
    is reached; 0 and None for a monotonic sweep."""
    rising(points)
    worst, where, _ = linearity12.fallback(points)
    return worst, where


def lock_change(points):
    """The lock A where a sweep of (x, lock) moves once from A to A + 1, else CodeError."""
    locks = rising(points)
    changes = [(before, after) for before, after in zip(locks, locks[1:]) if after != before]
    if len(changes) != 1 or changes[0][1] != changes[0][0] + 1:
        raise CodeError(f"the lock does not move once from A to A + 1 across the sweep: {locks}")
    return changes[0][0]


def largest_difference(first, second):
    """Largest |a - b| over two equally long lists of D12."""
    if len(first) != len(second):
        raise CodeError(f"{len(first)} codes against {len(second)}")
    if not first:
        raise CodeError("no codes to compare")
    return max(abs(a - b) for a, b in zip(first, second))
