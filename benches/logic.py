#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/column_ctrl.sv", "model/column_model.sv", "model/ramp_source.sv", "benches/logic_tb.sv"]
TOTALS = re.compile(r"^logic_tb: (\d+) checks, (\d+) failures$")
READS = re.compile(r"^logic_tb: phase words read at least \S+ ns after their falls \((\d+) reads\)$")
FIGURES = ("failures", "reset_unknowns")


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "logic_tb.vvp"

    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests"), "-o", str(image),
                               *(str(ROOT / source) for source in SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode:
        fail(f"iverilog stopped with status {compiled.returncode}\n{compiled.stderr}")

    # Extra arguments go to vvp, for example +case=sweep or +model=FILE
    run = subprocess.run(["vvp", "-n", str(image), *sys.argv[1:]], capture_output=True, text=True,
                         cwd=folder)
    (folder / "logic.log").write_text(run.stdout + run.stderr)
    lines = run.stdout.splitlines()
    errors = [line for line in lines + run.stderr.splitlines() if re.match(r"(VVP )?ERROR|FATAL", line)]
    if run.returncode or errors:
        fail(f"vvp stopped with status {run.returncode}\n" + "\n".join(errors + [run.stderr.strip()]))

    # Totals and figures, each exactly once
    totals = [match for match in map(TOTALS.match, lines) if match]
    figures = {}
    for name in FIGURES:
        values = [line.split(" = ")[1] for line in lines if line.startswith(f"{name} = ")]
        if len(values) != 1 or not values[0].isdigit():
            fail(f"no single count of {name} in {folder / 'logic.log'}")
        figures[name] = int(values[0])
    if len(totals) != 1 or int(totals[0].group(1)) == 0:
        fail(f"no final line of checks in {folder / 'logic.log'}")
    if int(totals[0].group(2)) != figures["failures"]:
        fail("the failure counts disagree")
    reads = [match for match in map(READS.match, lines) if match]
    if len(reads) != 1 or int(reads[0].group(1)) == 0:
        fail(f"no single count of phase word reads in {folder / 'logic.log'}")

    failed = [line for line in lines if line.startswith("FAIL")]
    for line in failed[:20]:
        print(line)
    if len(failed) > 20:
        print(f"... {len(failed) - 20} more in {folder / 'logic.log'}")
    for line in lines:
        if line.startswith("logic_tb:"):
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
