"""Runs the self-checking Icarus testbench of column_ctrl, one case at a time."""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "column_ctrl.sv", ROOT / "tests" / "ctrl_tb.sv"]

ZERO_DELAY_MISS = (
    "fine sample n is taken n + 1 clocks after RAMPF starts to cancel about 10 ns of "
    "comparator delay, so a zero-delay comparator reads exactly one code high "
    "(sweep_zero checks that shift); the two-point correction removes it"
)

CASES = [
    "reset",
    "gated",
    "continuous",
    "sweep_10ns",
    "sweep_zero",
    pytest.param("sweep_zero_exact", marks=pytest.mark.xfail(reason=ZERO_DELAY_MISS, strict=True)),
    "sweep_12ns",
    "sweep_band",
    "offset",
    "mismatch",
    "r1_late",
    "r1_band",
    "range",
    "pd_h5",
    "pd_h40",
    "pd_decision",
    "pd_glitch",
    "rst_conv",
]

FINAL = re.compile(r"^ctrl_tb: (\d+) checks, (\d+) failures$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    folder = tmp_path_factory.mktemp("ctrl")
    output = folder / "ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests"), "-o", str(output),
                    *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    return output


def test_rtl_compiles_alone(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus Verilog is not installed")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "ctrl.vvp"), str(SOURCES[0])],
                   check=True, capture_output=True, text=True)


@pytest.mark.parametrize("case", CASES)
def test_case(image, case):
    run = subprocess.run(["vvp", "-n", str(image), f"+case={case}"],
                         capture_output=True, text=True, cwd=image.parent)
    lines = run.stdout.splitlines()
    failed = [line for line in lines if line.startswith("FAIL")]
    totals = [FINAL.match(line) for line in lines if FINAL.match(line)]
    problems = []

    if run.returncode != 0:
        problems.append(f"vvp exited with {run.returncode}: {run.stderr.strip()}")
    if not totals:
        problems.append("no final 'ctrl_tb: N checks, M failures' line")
    elif int(totals[-1].group(2)) != 0 or int(totals[-1].group(1)) == 0:
        problems.append(totals[-1].group(0))
    if "reset_unknowns = 0" not in lines:
        problems.append("outputs unknown in reset")

    for figure in filter(None, map(FIGURE.match, lines)):
        if not figure.group(2).isdigit():
            problems.append(f"unknown value: {figure.group(0)}")

    assert not problems and not failed, "\n".join(problems + failed[:20])
