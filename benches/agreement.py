"""Agreement bench: the eight DC inputs and three top inputs on the transistors and in the model, at one corner.

With the argument top it converts x = 506 to 511.75 in quarter-LSB steps on the transistors instead, in three
groups that each have their own dark and full-scale points, and prints every code, raw and corrected, and the
widths of codes 506 to 511. With top_model the model converts the same inputs.

With agreement12 the eight DC inputs are converted in 12-bit mode on both. With sweep12 the transistors convert
16 inputs an eighth of an LSB apart inside segment 4 and 16 across their lock change from 5 to 6, and the model
the latter and x = 150 to 158, which holds its own lock change.
"""

import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import post, stimulus  # noqa: E402
from measure import code12, top  # noqa: E402
from model import characterise  # noqa: E402

TOP_SCHEDULES = [f"top{group}" for group in range(1, stimulus.TOP_GROUPS + 1)]
MODEL_LOCK12 = [150 + n / 8 for n in range(65)]


def transistor_codes(folder, schedule):
    """Codes of the convert deck run on the stimulus of another schedule."""
    characterise.simulate("benches/convert.sp", folder, [],
                          replace={"build/stimulus/convert.spice": f"build/stimulus/{schedule}.spice"})
    rows = post.read_codes(folder / "codes.txt")
    expected = len(stimulus.SCHEDULES[schedule]()["xs"])
    if [row[0] for row in rows] != list(range(1, expected + 1)):
        raise characterise.RunError(f"{folder}/codes.txt: {len(rows)} conversions, expected {expected}")
    return [code for _, code, _ in rows]


def transistor_codes12(folder, schedule):
    """(role, x, D12, lock) of the 12-bit deck run on the stimulus of a schedule."""
    characterise.simulate("benches/convert12.sp", folder, [],
                          replace={"build/stimulus/agreement12.spice": f"build/stimulus/{schedule}.spice"})
    rows = code12.read_codes(folder / "codes.txt")
    plan = stimulus.SCHEDULES[schedule]()
    if len(rows) != len(plan["xs"]):
        raise characterise.RunError(f"{folder}/codes.txt: {len(rows)} conversions, expected {len(plan['xs'])}")
    return [(role, x, code, lock) for role, x, (_, code, lock, _) in zip(plan["roles"], plan["xs"], rows)]


def model_codes(folder, xs, mode12=False):
    """Model codes at the inputs xs, in 12-bit mode as D12 = 8 CODE + FRAC."""
    values = characterise.parameters(characterise.block_runs(folder))
    characterise.write_parameters(values, folder / "model.txt")
    inputs = folder / "inputs.txt"
    inputs.write_text("".join(f"{x}\n" for x in xs))
    image = characterise.compile_model(folder)
    output = characterise.convert(image, folder / "model.txt", folder / "model_codes.txt", f"+inputs={inputs}",
                                  *(["+mode12"] if mode12 else []))
    converted = []
    for line in output.read_text().splitlines()[1:]:
        if mode12:
            x, code, frac = line.split()
            converted.append((float(x), code12.EIGHTHS * int(code) + int(frac)))
        else:
            x, code = line.split()
            converted.append((float(x), int(code)))
    if len(converted) != len(xs) or any(abs(x - wanted) > 1e-6 for (x, _), wanted in zip(converted, xs)):
        raise characterise.RunError(f"{output}: {len(converted)} conversions, expected {len(xs)} at the listed inputs")
    return [code for _, code in converted]


def agreement(folder):
    plan = stimulus.agreement()
    with ThreadPoolExecutor(2) as pool:
        transistors = pool.submit(transistor_codes, folder / "column", "agreement")
        model = pool.submit(model_codes, folder, plan["xs"])
        rows = list(zip(plan["roles"], plan["xs"], transistors.result(), model.result()))

    # The locked row code_diff_lsb holds the eight DC inputs alone.
    pairs = {role: [(transistor, modelled) for name, _, transistor, modelled in rows if name == role]
             for role in ("input", "top")}
    if len(pairs["input"]) != len(stimulus.INPUTS) or len(pairs["top"]) != len(stimulus.TOP_AGREEMENT):
        raise characterise.RunError(f"{len(pairs['input'])} DC and {len(pairs['top'])} top conversions")
    differences = {role: top.largest_difference(*zip(*pairs[role])) for role in pairs}

    print(f"{'role':<6} {'x':>8} {'transistors':>11} {'model':>6}", file=sys.stderr)
    for role, x, transistor, modelled in rows:
        print(f"{role:<6} {x:8.3f} {transistor:11d} {modelled:6d}", file=sys.stderr)
    print(f"code_diff_lsb = {differences['input']}")
    print(f"top_diff_lsb = {differences['top']}")


def print_widths(widths):
    for code, width in widths.items():
        print(f"width_{code}_lsb = {width:.2f}")


def transistor_top(folder):
    with ThreadPoolExecutor(len(TOP_SCHEDULES)) as pool:
        runs = {schedule: pool.submit(transistor_codes, folder / schedule, schedule) for schedule in TOP_SCHEDULES}
        converted = {schedule: run.result() for schedule, run in runs.items()}

    # Each group is corrected with its own dark and full-scale points; the widths take the whole grid.
    inputs = []
    for schedule in TOP_SCHEDULES:
        plan = stimulus.SCHEDULES[schedule]()
        rows = list(zip(plan["roles"], plan["xs"], converted[schedule]))
        table, correction, _ = top.measure(rows)
        print(f"group {schedule}")
        top.report(table, correction, sys.stdout)
        inputs += [(x, code) for role, x, code in rows if role == "input"]
    if sorted(x for x, _ in inputs) != stimulus.TOP:
        raise ValueError("the groups do not cover the top inputs exactly once")
    print_widths(top.widths(inputs))


def model_top(folder):
    xs = stimulus.DARK + stimulus.TOP + stimulus.FULL
    roles = ["dark"] * len(stimulus.DARK) + ["input"] * len(stimulus.TOP) + ["full"] * len(stimulus.FULL)
    table, correction, widths = top.measure(list(zip(roles, xs, model_codes(folder, xs))))
    top.report(table, correction, sys.stdout)
    print_widths(widths)


def agreement12(folder):
    plan = stimulus.agreement12()
    # The column run takes one of three ngspice slots, so the block runs get two.
    characterise.JOBS = 2
    with ThreadPoolExecutor(2) as pool:
        transistors = pool.submit(transistor_codes12, folder / "column", "agreement12")
        model = pool.submit(model_codes, folder, plan["xs"], True)
        rows = [(x, code, lock, modelled) for (_, x, code, lock), modelled in zip(transistors.result(), model.result())]

    # Raw codes on both sides, as the 9-bit agreement compares them.
    print(f"{'x':>8} {'lock':>4} {'transistors':>11} {'model':>6}", file=sys.stderr)
    for x, code, lock, modelled in rows:
        print(f"{x:8.3f} {lock:4d} {code:11d} {modelled:6d}", file=sys.stderr)
    print(f"code12_diff_lsb12 = {code12.largest_difference([row[1] for row in rows], [row[3] for row in rows])}")


def sweep12(folder):
    schedules = [f"{name}12_{half}" for name in ("segment", "lock") for half in range(1, stimulus.HALVES + 1)]
    # The four column runs at once, the longest chain of the sign-off run, and the block runs one at
    # a time beside them.
    characterise.JOBS = 1
    with ThreadPoolExecutor(1) as model_pool, ThreadPoolExecutor(len(schedules)) as pool:
        model = model_pool.submit(model_codes, folder / "model", stimulus.LOCK12 + MODEL_LOCK12, True)
        runs = {schedule: pool.submit(transistor_codes12, folder / schedule, schedule) for schedule in schedules}
        converted = {schedule: run.result() for schedule, run in runs.items()}
        modelled = model.result()
    modelled, wide = modelled[:len(stimulus.LOCK12)], modelled[len(stimulus.LOCK12):]

    sweeps = {name: [row for schedule in schedules if schedule.startswith(name) for row in converted[schedule]
                     if row[0] == "input"] for name in ("segment", "lock")}
    if ([row[1] for row in sweeps["segment"]] != stimulus.SEGMENT12
            or [row[1] for row in sweeps["lock"]] != stimulus.LOCK12):
        raise ValueError("the halves do not cover the sweeps exactly once")

    print(f"{'sweep':<8} {'x':>8} {'lock':>4} {'transistors':>11} {'model':>6}", file=sys.stderr)
    for name, rows in sweeps.items():
        models = modelled if name == "lock" else [""] * len(rows)
        for (_, x, code, lock), other in zip(rows, models):
            print(f"{name:<8} {x:8.3f} {lock:4d} {code:11d} {other:>6}", file=sys.stderr)
    for schedule in schedules:
        _, x, code, _ = next(row for row in converted[schedule] if row[0] == "settle")
        print(f"{schedule}: the uncounted first conversion, at x {x:.3f}, read {code}", file=sys.stderr)

    # Each sweep is judged only if its lock behaves as chosen: constant inside the segment, and
    # one step up across the lock change.
    if len({lock for *_, lock in sweeps["segment"]}) != 1:
        raise ValueError(f"the lock changes inside the segment sweep: {[row[3] for row in sweeps['segment']]}")
    lock = code12.lock_change([(x, lock) for _, x, _, lock in sweeps["lock"]])
    before = max(x for _, x, _, step in sweeps["lock"] if step == lock)
    print(f"the lock moves from {lock} to {lock + 1} after x {before:.3f}", file=sys.stderr)

    figures = {
        "segment_fallback_lsb12": code12.fallback([(x, code) for _, x, code, _ in sweeps["segment"]]),
        "lock_fallback_lsb12": code12.fallback([(x, code) for _, x, code, _ in sweeps["lock"]]),
        "model_lock_fallback_lsb12": code12.fallback(list(zip(stimulus.LOCK12, modelled))),
        "model_wide_fallback_lsb12": code12.fallback(list(zip(MODEL_LOCK12, wide))),
    }
    for name, (size, where) in figures.items():
        if where is not None:
            print(f"{name}: {size} LSB12 reached at x {where:.3f}", file=sys.stderr)
    for name, (size, _) in figures.items():
        print(f"{name} = {size}")


MODES = {None: agreement, "top": transistor_top, "top_model": model_top, "agreement12": agreement12,
         "sweep12": sweep12}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    mode = argv[0] if len(argv) == 1 else None
    if len(argv) > 1 or mode not in MODES:
        print("usage: python3 benches/agreement.py [top | top_model | agreement12 | sweep12]", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        MODES[mode](folder)
    except (characterise.RunError, SystemExit, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
