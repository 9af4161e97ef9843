"""Known answers of the top-of-range measurement and its refusal of bad tables."""

import math
import pathlib
import subprocess
import sys

import pytest

from benches import agreement, stimulus
from measure import top
from model import characterise

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

DARK = [7.625, 7.875, 8.125, 8.375]
FULL = [495.625, 495.875, 496.125, 496.375]
QUARTER = [506 + n / 4 for n in range(24)]


def table(path, transfer, inputs=QUARTER, order=1):
    rows = [("dark", x) for x in DARK] + [("input", x) for x in inputs] + [("full", x) for x in FULL]
    lines = [f"{role} {x} {transfer(x)} 66.000" for role, x in rows[::order]]
    path.write_text("# role x code valid_clocks\n" + "\n".join(lines) + "\n")
    return path


def run(path):
    return subprocess.run([sys.executable, "-m", "measure.top", str(path)], capture_output=True, text=True, cwd=ROOT)


def widths(text):
    return {int(name.split("_")[1]): float(value)
            for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def late_510(x):
    """Code 510 empty, 511 from x = 510."""
    return 511 if x >= 510 else math.floor(x)


def late_509(x):
    """The 508-509 edge half an LSB late: code 508 is 1.5 LSB wide and 509 half an LSB."""
    return 508 if 508 <= x < 509.5 else math.floor(x)


# WIDTHS
def test_ideal_widths():
    assert top.widths([(x, math.floor(x)) for x in QUARTER]) == {code: 1.0 for code in range(506, 512)}


def test_half_lsb_grid_same_widths():
    halves = [506 + n / 2 for n in range(12)]
    assert top.widths([(x, math.floor(x)) for x in halves]) == {code: 1.0 for code in range(506, 512)}


def test_empty_code():
    assert top.widths([(x, late_510(x)) for x in QUARTER]) == {506: 1.0, 507: 1.0, 508: 1.0, 509: 1.0,
                                                                510: 0.0, 511: 2.0}


def test_late_edge_direction():
    result = top.widths([(x, late_509(x)) for x in QUARTER])
    assert (result[508], result[509]) == (1.5, 0.5)


@pytest.mark.parametrize("points", [
    [],
    [(506.0, 506)],
    [(506.0, 506), (506.0, 506)],
    [(506.0, 506), (506.25, 506), (506.75, 506)],
])
def test_grid_refused(points):
    with pytest.raises(ValueError):
        top.widths(points)


# CORRECTION
def test_corrected_codes():
    rows = [("dark", x, math.floor(x) + 3) for x in DARK] + [("full", x, math.floor(x) + 3) for x in FULL]
    rows += [("input", x, math.floor(x) + 3) for x in (506.0, 506.25)]
    result, correction, _ = top.measure(rows)
    assert correction.gain == pytest.approx(1.0)
    estimates = {(role, x): estimate for role, x, _, estimate in result}
    assert estimates[("input", 506.0)] == pytest.approx(506.5)
    assert estimates[("dark", 7.625)] == pytest.approx(7.5)
    assert len(result) == 10


# DIFFERENCE
def test_largest_difference_in_either_order_and_sign():
    assert top.largest_difference([508, 509, 511], [508, 510, 510]) == 1
    assert top.largest_difference([511, 509, 508], [509, 510, 508]) == 2
    assert top.largest_difference([508, 509, 511], [508, 509, 509]) == 2
    assert top.largest_difference([508, 509, 509], [508, 509, 511]) == 2


@pytest.mark.parametrize("first, second", [([], []), ([508, 509], [508, 509, 510]), ([508, 509, 510], [508])])
def test_largest_difference_refused(first, second):
    with pytest.raises(ValueError):
        top.largest_difference(first, second)


# COMMAND LINE
def test_command_line_ideal(tmp_path):
    result = run(table(tmp_path / "conversions.txt", math.floor))
    assert result.returncode == 0, result.stderr
    assert widths(result.stdout) == {code: 1.0 for code in range(506, 512)}
    assert "input 511.750 511 511.500 -0.250".split() in [line.split() for line in result.stdout.splitlines()]


def test_command_line_rows_in_either_order(tmp_path):
    forward = run(table(tmp_path / "forward.txt", late_510))
    backward = run(table(tmp_path / "backward.txt", late_510, order=-1))
    assert forward.returncode == backward.returncode == 0
    assert forward.stdout == backward.stdout
    assert widths(forward.stdout)[510] == 0.0


def test_command_line_uneven_grid(tmp_path):
    result = run(table(tmp_path / "conversions.txt", math.floor, inputs=QUARTER[:5] + QUARTER[6:]))
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "measure.top" in result.stderr


@pytest.mark.parametrize("name", ["bad_header.txt", "bad_short.txt", "bad_number.txt", "bad_code_high.txt",
                                  "bad_nan.txt", "bad_role.txt", "no_dark.txt", "no_full.txt", "no_input.txt",
                                  "convert_swapped.txt", "missing.txt"])
def test_command_line_refuses(name):
    result = run(CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""


# AGREEMENT BENCH COUNTS

def codes_file(folder, count):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["# index code valid_clocks"] + [f"{n} 100 66.0" for n in range(1, count + 1)]
    (folder / "codes.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("schedule, count, fails", [("agreement", 10, True), ("agreement", 11, False),
                                                   ("agreement", 12, True), ("top2", 15, True),
                                                   ("top2", 16, False), ("top2", 17, True)])
def test_transistor_conversions_counted(tmp_path, monkeypatch, schedule, count, fails):
    monkeypatch.setattr(characterise, "simulate", lambda *arguments, **options: {})
    codes_file(tmp_path, count)
    if fails:
        with pytest.raises(characterise.RunError):
            agreement.transistor_codes(tmp_path, schedule)
    else:
        assert agreement.transistor_codes(tmp_path, schedule) == [100] * count


@pytest.mark.parametrize("written, fails", [
    (stimulus.agreement()["xs"], False),
    (stimulus.agreement()["xs"][:-1], True),
    (stimulus.agreement()["xs"] + [510.25], True),
    (stimulus.agreement()["xs"][:8] + [508.25, 510.25, 509.25], True),
])
def test_model_conversions_counted(tmp_path, monkeypatch, written, fails):
    def convert(image, model_file, output, *arguments):
        output.write_text("# x code\n" + "".join(f"{x:.6f} {math.floor(x)}\n" for x in written))
        return output

    monkeypatch.setattr(characterise, "block_runs", lambda folder: {})
    monkeypatch.setattr(characterise, "parameters", lambda runs: {"gain1": 1.0})
    monkeypatch.setattr(characterise, "compile_model", lambda folder: folder / "model.vvp")
    monkeypatch.setattr(characterise, "convert", convert)
    xs = stimulus.agreement()["xs"]
    if fails:
        with pytest.raises(characterise.RunError):
            agreement.model_codes(tmp_path, xs)
    else:
        assert agreement.model_codes(tmp_path, xs) == [math.floor(x) for x in xs]


def test_agreement_schedule_keeps_the_eight_inputs():
    plan = stimulus.agreement()
    assert [x for x, role in zip(plan["xs"], plan["roles"]) if role == "input"] == stimulus.INPUTS
    assert [x for x, role in zip(plan["xs"], plan["roles"]) if role == "top"] == [508.25, 509.25, 510.25]


def test_top_groups_cover_the_grid_once():
    inputs = []
    for schedule in agreement.TOP_SCHEDULES:
        plan = stimulus.SCHEDULES[schedule]()
        assert [x for x, role in zip(plan["xs"], plan["roles"]) if role == "dark"] == DARK
        assert [x for x, role in zip(plan["xs"], plan["roles"]) if role == "full"] == FULL
        inputs += [x for x, role in zip(plan["xs"], plan["roles"]) if role == "input"]
    assert sorted(inputs) == QUARTER


def test_transistor_top_joins_the_groups(tmp_path, monkeypatch, capsys):
    def codes(folder, schedule):
        return [late_510(x) for x in stimulus.SCHEDULES[schedule]()["xs"]]

    monkeypatch.setattr(agreement, "transistor_codes", codes)
    agreement.transistor_top(tmp_path)
    assert widths(capsys.readouterr().out) == {506: 1.0, 507: 1.0, 508: 1.0, 509: 1.0, 510: 0.0, 511: 2.0}
