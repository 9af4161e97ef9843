"""Writes the timed sources of the column benches: staircase, fine ramp, column input, PD and RST_N."""

import argparse
import functools
import pathlib

CLOCK = 10e-9
LSB = 0.6 / 512
STEP = 32 * LSB
VREF = 0.5
EDGE = 1e-9
DIGITAL_EDGE = 200e-12
RESET_RELEASE = 2.5 * CLOCK  # a falling clock edge
FIRST_HOLD = RESET_RELEASE + 30 * CLOCK
CONTINUOUS = 95
GATED = 100

DARK = [7.625, 7.875, 8.125, 8.375]
FULL = [495.625, 495.875, 496.125, 496.375]
INPUTS = [37.4, 63.75, 125.9, 160.25, 289.3, 319.75, 448.25, 472.6]
TOP = [506 + n / 4 for n in range(24)]       # quarter-LSB grid up to 511.75
TOP_GROUPS = 3
TOP_AGREEMENT = [508.25, 509.25, 510.25]

# 12-BIT SWEEPS
# Inside segment 4 CMP1 decides throughout, 8 LSB from either lock change. On the extracted core at
# tt the lock moves from 5 to 6 between x = 152.5 and 153.0 (a 12-bit run of x = 150.5 to 154 in
# half-LSB steps), about 3 LSB below the model's x = 155.8, so the lock sweep is centred on the
# transistors' change. Each sweep runs as two halves, and each half starts with a conversion that is
# not counted, so that none of the counted ones starts from the operating point.
SEGMENT12 = [100 + n / 8 for n in range(1, 17)]
LOCK12 = [151.875 + n / 8 for n in range(16)]
HALVES = 2


def vin(x):
    return 0.2 + x * LSB


# SCHEDULES
def function():
    """Continuous mode, PD low, the input stepped after each hold."""
    xs = [20.5, 490.5, 150.5, 380.5, 256.5]
    holds = [FIRST_HOLD + CONTINUOUS * CLOCK * n for n in range(len(xs))]
    return dict(holds=holds, xs=xs, roles=["input"] * len(xs), pd=[], end=holds[-1] + 80 * CLOCK)


def gated(xs, roles):
    """One power-gated conversion per input, PD raised after VALID and released 10 clocks before the hold."""
    holds = [FIRST_HOLD + GATED * CLOCK * n for n in range(len(xs))]
    pd = [(0.0, holds[0] - 10 * CLOCK)] + [(h + 68 * CLOCK, h + GATED * CLOCK - 10 * CLOCK) for h in holds[:-1]]
    return dict(holds=holds, xs=xs, roles=roles, pd=pd, end=holds[-1] + 80 * CLOCK)


def convert():
    return gated(DARK + INPUTS + FULL, ["dark"] * 4 + ["input"] * 8 + ["full"] * 4)


def agreement():
    return gated(INPUTS + TOP_AGREEMENT, ["input"] * 8 + ["top"] * 3)


def agreement12():
    return gated(INPUTS, ["input"] * len(INPUTS))


def sweep12(xs, half):
    size = len(xs) // HALVES
    part = xs[(half - 1) * size:half * size]
    return gated(part[:1] + part, ["settle"] + ["input"] * len(part))


def top(group):
    """One of three groups of the top inputs, each with its own dark and full-scale points.

    A run of 16 conversions, as long as the convert bench, ends well inside signoff's 30-minute run
    limit. All 24 inputs in one run of 32 conversions did not end within it on a loaded machine.
    """
    size = len(TOP) // TOP_GROUPS
    xs = TOP[(group - 1) * size:group * size]
    return gated(DARK + xs + FULL, ["dark"] * 4 + ["input"] * len(xs) + ["full"] * 4)


def wake():
    """Conversions held 100 ns after PD falls, each against a settled continuous-mode conversion of the same input.

    The first wakes from the operating point with PD high, which the deck starts with the comparators'
    floating nodes and the S1 and S2 bootstrap capacitors fully leaked (PD high from power-up). It is a
    full-scale calibration point, where unboosted S1 and S2 would read short. The others wake after
    1.2 us of PD that follows settled conversions.
    """
    xs, roles, pd = [495.875, 495.875], ["wake", "reference"], []
    holds = [FIRST_HOLD, FIRST_HOLD + CONTINUOUS * CLOCK]
    pd.append((0.0, holds[0] - 10 * CLOCK))
    for x in (100.5, 400.5):
        for role in ("settle", "reference"):
            holds.append(holds[-1] + CONTINUOUS * CLOCK)
            xs.append(x)
            roles.append(role)
        hold = holds[-1] + 200 * CLOCK
        pd.append((holds[-1] + 68 * CLOCK, hold - 10 * CLOCK))
        holds.append(hold)
        xs.append(x)
        roles.append("wake")
    return dict(holds=holds, xs=xs, roles=roles, pd=pd, end=holds[-1] + 80 * CLOCK)


def supply():
    """Three continuous conversions, then PD for 1.3 us."""
    xs = [256.5] * 3
    holds = [FIRST_HOLD + CONTINUOUS * CLOCK * n for n in range(3)]
    start = holds[-1] + 68 * CLOCK
    return dict(holds=holds, xs=xs, roles=["input"] * 3, pd=[(start, start + 1.3e-6)], end=start + 1.3e-6)


def waveform():
    """One power-gated conversion at the bottom of segment 10, where both comparators fall in the fine phase."""
    hold = FIRST_HOLD
    return dict(holds=[hold], xs=[289.3], roles=["input"], pd=[(0.0, hold - 10 * CLOCK)], end=hold + 80 * CLOCK)


SCHEDULES = {"function": function, "convert": convert, "wake": wake, "supply": supply, "waveform": waveform,
             "agreement": agreement, "top1": lambda: top(1), "top2": lambda: top(2), "top3": lambda: top(3),
             "agreement12": agreement12}
SCHEDULES.update({f"segment12_{half}": functools.partial(sweep12, SEGMENT12, half) for half in range(1, HALVES + 1)})
SCHEDULES.update({f"lock12_{half}": functools.partial(sweep12, LOCK12, half) for half in range(1, HALVES + 1)})


# WAVEFORMS
def staircase(holds):
    points = [(0.0, 0.2)]
    for hold in holds:
        for k in range(1, 17):
            start = hold + (2 * k - 1.5) * CLOCK
            points += [(start, 0.2 + (k - 1) * STEP), (start + EDGE, 0.2 + k * STEP)]
        back = hold + 33 * CLOCK
        points += [(back, 0.2 + 16 * STEP), (back + EDGE, 0.2)]
    return points


def fine_ramp(holds):
    points = [(0.0, VREF)]
    for hold in holds:
        start, stop = hold + 32.5 * CLOCK, hold + 64.5 * CLOCK
        back = hold + 70 * CLOCK
        points += [(start, VREF), (stop, VREF - STEP), (back, VREF - STEP), (back + EDGE, VREF)]
    return points


def column_input(holds, xs):
    points = [(0.0, vin(xs[0]))]
    for hold, before, after in zip(holds, xs, xs[1:]):
        step = hold + 2 * CLOCK
        points += [(step, vin(before)), (step + EDGE, vin(after))]
    return points


def digital(intervals, level_inside, edge=DIGITAL_EDGE):
    """A signal at level_inside within each (start, stop) and at the other level elsewhere."""
    high, low = "{vddd}", "0"
    inside, outside = (high, low) if level_inside else (low, high)
    points = [(0.0, inside if intervals and intervals[0][0] <= 0 else outside)]
    for start, stop in intervals:
        if start > 0:
            points += [(start - edge / 2, outside), (start + edge / 2, inside)]
        points += [(stop - edge / 2, inside), (stop + edge / 2, outside)]
    return points


def pwl(name, node, points):
    body = "\n".join(f"+ {time * 1e9:.4f}n {value if isinstance(value, str) else f'{value:.7f}'}" for time, value in points)
    return f"{name} {node} 0 pwl(\n{body})"


def write(bench, path):
    plan = SCHEDULES[bench]()
    lines = [f"* Generated by benches/stimulus.py {bench}: do not edit.",
             f".csparam t_end={plan['end'] * 1e9:.3f}n",
             f".csparam nconv={len(plan['holds'])}",
             *(f".csparam hold{n}={hold * 1e9:.3f}n" for n, hold in enumerate(plan["holds"], 1)),
             pwl("vstair", "stair_src", staircase(plan["holds"])),
             pwl("vfine", "fine_src", fine_ramp(plan["holds"])),
             pwl("vpixel", "pixel_src", column_input(plan["holds"], plan["xs"])),
             pwl("vpd", "pd_src", digital(plan["pd"], True)),
             pwl("vrst", "rst_src", digital([(0.0, RESET_RELEASE)], False))]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(SCHEDULES))
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    write(args.bench, args.output)


if __name__ == "__main__":
    main()
