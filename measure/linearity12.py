import math
import sys

from measure import codes, linearity

EIGHTHS = 8                          # LSB12 in one LSB
FIRST_CODE, LAST_CODE = 8, 4087      # codes judged for DNL; the 9-bit clamps hold the others
FINEST_STEP = 1.0 / 64.0             # LSB, an eighth of an LSB12
HEADER = ["x", "code", "frac"]


def read_transfer(path):
    """(x, D12) pairs of a 12-bit sweep, x in LSB rising in equal steps of at most 1/64 LSB."""
    points = []
    for number, line, (x, code, frac) in linearity.read_columns(path, HEADER):
        if (not math.isfinite(x) or code != int(code) or frac != int(frac)
                or not 0 <= code <= codes.TOP_CODE or not 0 <= frac < EIGHTHS):
            raise linearity.TransferError(f"{path}:{number}: bad point {line!r}")
        points.append((x, EIGHTHS * int(code) + int(frac)))
    linearity.check_sweep(points, path, FINEST_STEP)
    return points


def edges(points, step):
    """Transition into every code up to the highest reached, in LSB12 of input.

    A code's transition is midway between the last point below it and the first at or above it.
    After a backward step the codes given again keep the transitions where they were first reached,
    so the code below the step is widened by the size of the step and no code is counted twice.
    """
    found = {}
    highest = -1
    for x, code in points:
        if code > highest:
            for skipped in range(highest + 1, code + 1):
                found[skipped] = EIGHTHS * (x - step / 2.0)
            highest = code
    return found


def fallback(points):
    """Largest drop of the code below the highest code given at a lower input, its x, and the drops."""
    worst, where, drops = 0, None, 0
    highest = points[0][1]
    for (_, before), (x, code) in zip(points, points[1:]):
        if code < before:
            drops += 1
        if highest - code > worst:
            worst, where = highest - code, x
        highest = max(highest, code)
    return worst, where, drops


def measure(points):
    """Figures, and DNL and INL by code, in LSB12 of the corrected scale."""
    step = linearity.check_sweep(points, finest=FINEST_STEP)
    fit = linearity.correction(points, step)
    x_dark, gain = EIGHTHS * fit.x_dark, fit.gain / EIGHTHS

    transitions = edges(points, step)
    if points[0][1] >= FIRST_CODE or LAST_CODE + 1 not in transitions:
        raise linearity.TransferError(f"the sweep from code {points[0][1]} to {max(transitions)} does not span "
                                      f"codes {FIRST_CODE} to {LAST_CODE + 1}")
    dnl = {code: gain * (transitions[code + 1] - transitions[code]) - 1.0
           for code in range(FIRST_CODE, LAST_CODE + 1)}
    inl = {code: gain * (transitions[code] - x_dark) + fit.code_dark - (code - 0.5)
           for code in range(FIRST_CODE, LAST_CODE + 2)}
    missing = sum(1 for code in range(FIRST_CODE, LAST_CODE + 1) if transitions[code] == transitions[code + 1])
    worst, where, drops = fallback(points)

    figures = {
        "dnl12_max_lsb": max(dnl.values()),
        "dnl12_min_lsb": min(dnl.values()),
        "inl12_max_lsb": max(inl.values()),
        "inl12_min_lsb": min(inl.values()),
        "fallback_lsb12": float(worst),
        "fallback_x_lsb": where,
        "backward_steps": drops,
        "missing_codes": missing,
    }
    return figures, dnl, inl


def write_table(path, dnl, inl):
    linearity.write_table(path, dnl, inl, header="# code dnl12_lsb inl12_lsb")


def main(argv=None):
    return linearity.command("linearity12", sys.argv[1:] if argv is None else argv,
                             lambda path: measure(read_transfer(path))[0])


if __name__ == "__main__":
    sys.exit(main())
