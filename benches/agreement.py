"""Agreement bench: the eight DC inputs and three top inputs on the transistors and in the model, at one corner.

With the argument top it converts x = 506 to 511.75 in quarter-LSB steps on the transistors instead, in three
groups that each have their own dark and full-scale points, and prints every code, raw and corrected, and the
widths of codes 506 to 511. With top_model the model converts the same inputs.
"""

import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import post, stimulus  # noqa: E402
from measure import top  # noqa: E402
from model import characterise  # noqa: E402

TOP_SCHEDULES = [f"top{group}" for group in range(1, stimulus.TOP_GROUPS + 1)]


def transistor_codes(folder, schedule):
    """Codes of the convert deck run on the stimulus of another schedule."""
    characterise.simulate("benches/convert.sp", folder, [],
                          replace={"build/stimulus/convert.spice": f"build/stimulus/{schedule}.spice"})
    rows = post.read_codes(folder / "codes.txt")
    expected = len(stimulus.SCHEDULES[schedule]()["xs"])
    if [row[0] for row in rows] != list(range(1, expected + 1)):
        raise characterise.RunError(f"{folder}/codes.txt: {len(rows)} conversions, expected {expected}")
    return [code for _, code, _ in rows]


def model_codes(folder, xs):
    values = characterise.parameters(characterise.block_runs(folder))
    characterise.write_parameters(values, folder / "model.txt")
    inputs = folder / "inputs.txt"
    inputs.write_text("".join(f"{x}\n" for x in xs))
    image = characterise.compile_model(folder)
    output = characterise.convert(image, folder / "model.txt", folder / "model_codes.txt", f"+inputs={inputs}")
    converted = []
    for line in output.read_text().splitlines()[1:]:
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


MODES = {None: agreement, "top": transistor_top, "top_model": model_top}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    mode = argv[0] if len(argv) == 1 else None
    if len(argv) > 1 or mode not in MODES:
        print("usage: python3 benches/agreement.py [top | top_model]", file=sys.stderr)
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
