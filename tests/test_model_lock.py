"""The model's comparator at the forced lock of step 16: the dip of X and the falling fine ramp."""

import pytest

from model import characterise

TOP = [506.0 + 0.25 * n for n in range(24)]
MIDDLE = [100.25, 250.5, 333.75, 470.0]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return characterise.compile_model(tmp_path_factory.mktemp("model"))


def codes(image, folder, name, parameters, xs):
    model_file = folder / f"{name}.txt"
    model_file.write_text("".join(f"{key} {value}\n" for key, value in parameters.items()))
    inputs = folder / f"{name}_inputs.txt"
    inputs.write_text("".join(f"{x}\n" for x in xs))
    output = characterise.convert(image, model_file, folder / f"{name}_codes.txt", f"+inputs={inputs}")
    rows = [line.split() for line in output.read_text().splitlines()[1:]]
    assert [float(x) for x, _ in rows] == pytest.approx(xs)
    return [int(code) for _, code in rows]


def first_511(xs, converted):
    return min(x for x, code in zip(xs, converted) if code == 511)


def test_dip_moves_the_top_down_and_nothing_else(image, tmp_path):
    plain = codes(image, tmp_path, "plain", {}, TOP + MIDDLE)
    dipped = codes(image, tmp_path, "dipped", {"dip1_top_mvns": 40.0, "dip1_mid_mvns": 40.0}, TOP + MIDDLE)
    # A dip only delays a pending rise, so no code can fall, and the top reads 511 sooner.
    assert all(after >= before for before, after in zip(plain, dipped))
    assert first_511(TOP, dipped[:len(TOP)]) < first_511(TOP, plain[:len(TOP)])
    # Below the top step CMP1 has decided before its lock, so the dip changes nothing there.
    assert dipped[len(TOP):] == plain[len(TOP):]


def test_slower_comparator_loses_the_top_sooner(image, tmp_path):
    # The rise integrates an overdrive that the fine ramp takes down, so more charge reads 511 sooner.
    fast = codes(image, tmp_path, "fast", {"step_charge": 5.0}, TOP)
    slow = codes(image, tmp_path, "slow", {"step_charge": 120.0}, TOP)
    assert first_511(TOP, slow) < first_511(TOP, fast)
    # With a comparator ten times faster than the drawn one the top codes each convert.
    assert {507, 508, 509, 510} <= set(fast)
