"""Agreement bench: the eight DC inputs converted on the transistors and in the model, at one corner."""

import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import post, stimulus  # noqa: E402
from model import characterise  # noqa: E402


def transistor_codes(folder):
    characterise.simulate("benches/convert.sp", folder, [],
                          replace={"build/stimulus/convert.spice": "build/stimulus/agreement.spice"})
    rows = post.read_codes(folder / "codes.txt")
    if [row[0] for row in rows] != list(range(1, len(stimulus.INPUTS) + 1)):
        raise characterise.RunError(f"{folder}/codes.txt: {len(rows)} conversions, expected {len(stimulus.INPUTS)}")
    return [code for _, code, _ in rows]


def model_codes(folder):
    values = characterise.parameters(characterise.block_runs(folder))
    characterise.write_parameters(values, folder / "model.txt")
    inputs = folder / "inputs.txt"
    inputs.write_text("".join(f"{x}\n" for x in stimulus.INPUTS))
    image = characterise.compile_model(folder)
    output = characterise.convert(image, folder / "model.txt", folder / "model_codes.txt", f"+inputs={inputs}")
    codes = []
    for line in output.read_text().splitlines()[1:]:
        x, code = line.split()
        codes.append(int(code))
    if len(codes) != len(stimulus.INPUTS):
        raise characterise.RunError(f"{output}: {len(codes)} conversions, expected {len(stimulus.INPUTS)}")
    return codes


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        with ThreadPoolExecutor(2) as pool:
            transistors = pool.submit(transistor_codes, folder / "column")
            model = pool.submit(model_codes, folder)
            pairs = list(zip(stimulus.INPUTS, transistors.result(), model.result()))
    except (characterise.RunError, SystemExit, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    print(f"{'x':>8} {'transistors':>11} {'model':>6}", file=sys.stderr)
    for x, transistor, modelled in pairs:
        print(f"{x:8.3f} {transistor:11d} {modelled:6d}", file=sys.stderr)
    print(f"code_diff_lsb = {max(abs(transistor - modelled) for _, transistor, modelled in pairs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
