"""Model bench: block runs at the corner, then the real-number model over the whole range.

DNL and INL are the worst over a CMP2 offset of minus three sigma, zero and plus three sigma of the
CMP1-CMP2 difference that the seeded slices give at this corner. range_error_lsb is the worst distance
of the corrected edges of codes 1 and 511 from x = 1 and 511, which the project's row model_range holds
to 1.5 LSB. model_memory_mb is the peak resident memory of the largest vvp sweep.

At the corners where the model judges linearity the same three cases also sweep x = -1 to 513 in
12-bit mode. DNL12 and INL12 are the worst of the three, and fallback_lsb12 is the largest backward
step of the 12-bit code at zero offset difference.
"""

import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import linearity, linearity12  # noqa: E402
from model import characterise  # noqa: E402

FIRST, LAST, STEP = -8.0, 520.0, 1.0 / 16.0
FIRST12, LAST12, STEP12 = -1.0, 513.0, 1.0 / 64.0
SIGMAS = {"minus": -3.0, "nominal": 0.0, "plus": 3.0}
SWEEPS = 6                           # vvp processes at once
CORNERS12 = ("ss_cold", "ff_hot")    # the 12-bit rows' corners


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_CORNER" not in os.environ:
        print("model: SIGNOFF_CORNER is not set", file=sys.stderr)
        return 1
    wide = os.environ["SIGNOFF_CORNER"] in CORNERS12
    try:
        runs = characterise.block_runs(folder, seeds=characterise.SEEDS)
        values = characterise.parameters(runs)
        sigma = characterise.offset_sigma(runs)
        image = characterise.compile_model(folder)

        cases = {}
        for name, multiple in SIGMAS.items():
            case = dict(values, offset2_mv=values["offset2_mv"] + multiple * sigma)
            characterise.write_parameters(case, folder / f"model_{name}.txt")
            cases[name] = folder / f"model_{name}.txt"
        sweep = [f"+first={FIRST}", f"+last={LAST}", f"+step={STEP}"]
        sweep12 = ["+mode12", f"+first={FIRST12}", f"+last={LAST12}", f"+step={STEP12}"]
        with ThreadPoolExecutor(SWEEPS) as pool:
            # the nominal 9-bit sweep is transfer.txt, which the datasheet's plots read
            outputs12 = {name: pool.submit(characterise.convert_measured, image, path,
                                           folder / ("transfer12.txt" if name == "nominal" else f"transfer12_{name}.txt"),
                                           *sweep12)
                         for name, path in cases.items() if wide}
            outputs = {name: pool.submit(characterise.convert_measured, image, path,
                                         folder / ("transfer.txt" if name == "nominal" else f"transfer_{name}.txt"),
                                         *sweep)
                       for name, path in cases.items()}
            sweeps = {name: future.result() for name, future in outputs.items()}
            sweeps12 = {name: future.result() for name, future in outputs12.items()}
        results = {name: linearity.measure(linearity.read_transfer(output)) for name, (output, _) in sweeps.items()}
        results12 = {name: linearity12.measure(linearity12.read_transfer(output))
                     for name, (output, _) in sweeps12.items()}
        memory = max(peak for _, peak in [*sweeps.values(), *sweeps12.values()])
    except (characterise.RunError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    linearity.write_table(folder / "linearity.txt", *results["nominal"][1:])
    if wide:
        linearity12.write_table(folder / "linearity12.txt", *results12["nominal"][1:])

    for name, (figures, _, _) in results.items():
        text = ", ".join(f"{key} {value:.3f}" for key, value in figures.items())
        print(f"case {name} ({SIGMAS[name]:+.0f} sigma): {text}", file=sys.stderr)
    for name, (figures, _, _) in results12.items():
        text = ", ".join(f"{key} {value:.3f}" if isinstance(value, float) else f"{key} {value}"
                         for key, value in figures.items())
        print(f"case {name} ({SIGMAS[name]:+.0f} sigma), 12-bit: {text}", file=sys.stderr)
    worst = {
        "dnl_max_lsb": max(figures["dnl_max_lsb"] for figures, _, _ in results.values()),
        "dnl_min_lsb": min(figures["dnl_min_lsb"] for figures, _, _ in results.values()),
        "inl_max_lsb": max(figures["inl_max_lsb"] for figures, _, _ in results.values()),
        "inl_min_lsb": min(figures["inl_min_lsb"] for figures, _, _ in results.values()),
        "range_error_lsb": max(abs(figures[end]) for figures, _, _ in results.values()
                               for end in ("range_low_lsb", "range_high_lsb")),
    }
    if wide:
        worst.update({
            "dnl12_max_lsb": max(figures["dnl12_max_lsb"] for figures, _, _ in results12.values()),
            "dnl12_min_lsb": min(figures["dnl12_min_lsb"] for figures, _, _ in results12.values()),
            "inl12_max_lsb": max(figures["inl12_max_lsb"] for figures, _, _ in results12.values()),
            "inl12_min_lsb": min(figures["inl12_min_lsb"] for figures, _, _ in results12.values()),
            "fallback_lsb12": results12["nominal"][0]["fallback_lsb12"],
            "fallback_minus_lsb12": results12["minus"][0]["fallback_lsb12"],
            "fallback_plus_lsb12": results12["plus"][0]["fallback_lsb12"],
        })
    for name, value in values.items():
        print(f"parameter {name} {value:.5g}", file=sys.stderr)
    print(f"offset_sigma_mv = {sigma:.4f}")
    print(f"model_memory_mb = {memory:.1f}")
    for name, value in worst.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
