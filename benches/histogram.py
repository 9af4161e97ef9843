"""Sine-wave code-density records in the model, beside the ramp sweeps of the model bench at the same corner.

Each argument is a model bench run folder of signoff sim (spec/model/CORNER). Its three parameter
files, at minus three sigma, zero and plus three sigma of the CMP1-CMP2 difference, each convert one
record of 65,536 samples, and its three ramp sweeps are measured again beside them.
"""

import argparse
import pathlib
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import histogram, linearity  # noqa: E402
from model import characterise  # noqa: E402

CASES = {"minus": "transfer_minus.txt", "nominal": "transfer.txt", "plus": "transfer_plus.txt"}
FIGURES = ["dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb", "missing_codes"]
BENCH_FIGURE = re.compile(r"^(\w+) = (\S+)$")


def bench_figures(run):
    """Figures that the model bench printed, which show that it ran to the end."""
    log = run / "command.log"
    try:
        lines = log.read_text().splitlines()
    except OSError as error:
        raise characterise.RunError(f"{log}: {error.strerror}") from None
    figures = {}
    for line in lines:
        match = BENCH_FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in ("dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb") if name not in figures]
    if missing:
        raise characterise.RunError(f"{log}: no {', '.join(missing)}, so the model bench did not finish")
    return figures


def corner(run, folder):
    """Ramp and sine figures of the three cases at one corner, and the peak memory of each record."""
    printed = bench_figures(run)
    folder.mkdir(parents=True, exist_ok=True)
    sine = histogram.Sine()
    inputs = sine.write(folder / "sine.txt")
    image = characterise.compile_model(folder)

    with ThreadPoolExecutor(len(CASES)) as pool:
        futures = {name: pool.submit(characterise.convert_measured, image, run / f"model_{name}.txt",
                                     folder / f"record_{name}.txt", f"+inputs={inputs}")
                   for name in CASES}
        records = {name: future.result() for name, future in futures.items()}

    results = {}
    for name, transfer in CASES.items():
        ramp = linearity.measure(linearity.read_transfer(run / transfer))
        sine_result = histogram.measure(histogram.read_record(records[name][0], sine), sine)
        results[name] = {"ramp": ramp, "sine": sine_result}

    # The bench's printed worst must be what its sweeps give now, or the folder was not its run.
    worst_ramp = min(result["ramp"][0]["dnl_min_lsb"] for result in results.values())
    if abs(worst_ramp - printed["dnl_min_lsb"]) > 5e-4:
        raise characterise.RunError(f"{run}: the sweeps give DNL {worst_ramp:.4f}, the bench printed "
                                    f"{printed['dnl_min_lsb']:.4f}")

    nominal = results["nominal"]
    lines = ["# code ramp_dnl_lsb sine_dnl_lsb ramp_inl_lsb sine_inl_lsb"]
    for code in sorted(nominal["sine"][2]):
        dnl = (f"{nominal['ramp'][1][code]:.4f} {nominal['sine'][1][code]:.4f}" if code in nominal["sine"][1]
               else "- -")
        lines.append(f"{code} {dnl} {nominal['ramp'][2][code]:.4f} {nominal['sine'][2][code]:.4f}")
    (folder / "linearity.txt").write_text("\n".join(lines) + "\n")
    return results, {name: peak for name, (_, peak) in records.items()}


def worst(figures):
    return {
        "dnl_max_lsb": max(entry["dnl_max_lsb"] for entry in figures),
        "dnl_min_lsb": min(entry["dnl_min_lsb"] for entry in figures),
        "inl_max_lsb": max(entry["inl_max_lsb"] for entry in figures),
        "inl_min_lsb": min(entry["inl_min_lsb"] for entry in figures),
        "missing_codes": max(entry["missing_codes"] for entry in figures),
    }


def report(name, results, peaks):
    print(f"corner {name}: {histogram.SAMPLES} samples, {histogram.CYCLES} cycles, "
          f"x = {histogram.CENTRE:g} +- {histogram.AMPLITUDE:g} LSB")
    print(f"{'case':8} {'source':6} " + " ".join(f"{figure:>13}" for figure in FIGURES))
    rows = [(case, source, result[source][0]) for case, result in results.items() for source in ("ramp", "sine")]
    rows += [("worst", source, worst([result[source][0] for result in results.values()]))
             for source in ("ramp", "sine")]
    for case, source, figures in rows:
        cells = [f"{figures[figure]:13.3f}" if isinstance(figures[figure], float) else f"{figures[figure]:13d}"
                 for figure in FIGURES]
        print(f"{case:8} {source:6} " + " ".join(cells))
    print("peak resident memory of the records: " + ", ".join(f"{case} {peak:.1f} MB" for case, peak in peaks.items()))
    for figure in FIGURES[:4]:
        value = worst([result["sine"][0] for result in results.values()])[figure]
        print(f"{name}.sine_{figure} = {value:.4f}")
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", type=pathlib.Path, help="model bench run folders, spec/model/CORNER")
    parser.add_argument("--out", type=pathlib.Path, required=True, help="folder of the records")
    arguments = parser.parse_args(argv)

    peak = 0.0
    try:
        for run in arguments.runs:
            results, peaks = corner(run, arguments.out / run.name)
            report(run.name, results, peaks)
            peak = max(peak, *peaks.values())
    except (characterise.RunError, ValueError, KeyError) as error:
        print(f"histogram: {error}", file=sys.stderr)
        return 1

    own = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024.0
    if not own > 0:
        print("histogram: no peak resident memory of this process", file=sys.stderr)
        return 1
    print(f"histogram_memory_mb = {peak:.1f}")
    print(f"histogram_python_memory_mb = {own:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
