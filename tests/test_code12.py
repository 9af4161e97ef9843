"""Known answers of the 12-bit code measurements and their refusal of bad input."""

import math
import pathlib

import pytest

from benches import agreement, stimulus
from measure import code12, noise12
from model import characterise

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EIGHTHS = [100 + n / 8 for n in range(1, 17)]


def sweep(transfer, xs=EIGHTHS):
    return [(x, transfer(x)) for x in xs]


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


# READING
def test_codes_join_code_and_frac():
    rows = code12.read_codes(CASES / "codes12_ok.txt")
    assert [row[1] for row in rows] == [8 * 100 + 2, 8 * 100 + 3, 8 * 155 + 6, 8 * 155 + 5]
    assert [row[2] for row in rows] == [4, 4, 5, 6]
    assert rows[0][3] == pytest.approx(65.9953)


@pytest.mark.parametrize("case", ["codes12_nine_bit.txt", "codes12_frac_eight.txt", "codes12_stale_lock.txt",
                                  "codes12_fraction.txt", "codes12_nan.txt", "codes12_gap.txt",
                                  "codes12_missing.txt"])
def test_bad_codes_refused(case):
    with pytest.raises(code12.CodeError):
        code12.read_codes(CASES / case)


# FALL-BACK
def test_monotonic_sweep_has_no_fallback():
    assert code12.fallback(sweep(lambda x: math.floor(8 * x))) == (0, None)


def test_fallback_of_one_drop():
    codes = sweep(lambda x: math.floor(8 * x) - (3 if x >= 101 else 0))
    assert code12.fallback(codes) == (2, 101)


def test_fallback_counts_from_the_highest_code_below():
    # 10, 12, 11, 10: the largest step between neighbours is 1, the fall-back is 2
    assert code12.fallback([(1, 10), (2, 12), (3, 11), (4, 10)]) == (2, 4)


@pytest.mark.parametrize("codes, where", [([10, 13, 10, 11, 12, 11], 2), ([10, 11, 10, 11, 14, 11], 5)])
def test_fallback_takes_the_worse_drop_in_either_place(codes, where):
    assert code12.fallback(list(enumerate(codes))) == (3, where)


def test_fallback_refuses_unsorted_or_short_sweeps():
    with pytest.raises(code12.CodeError):
        code12.fallback([(2, 10), (1, 12)])
    with pytest.raises(code12.CodeError):
        code12.fallback([(1, 10), (1, 12)])
    with pytest.raises(code12.CodeError):
        code12.fallback([(1, 10)])


# LOCK CHANGE
def test_lock_change_found():
    assert code12.lock_change(sweep(lambda x: 5 if x < 101.3 else 6)) == 5


@pytest.mark.parametrize("locks", [[5, 5, 5, 5], [5, 6, 5, 6], [6, 6, 5, 5], [5, 5, 7, 7]])
def test_lock_change_refused_unless_once_upward(locks):
    with pytest.raises(code12.CodeError):
        code12.lock_change(list(enumerate(locks)))


# AGREEMENT
@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_in_either_order(order):
    transistors = [800, 1000, 2400, 4000][::order]
    model = [803, 992, 2401, 4000][::order]
    assert code12.largest_difference(transistors, model) == 8


def test_largest_difference_refuses_unequal_lists():
    with pytest.raises(code12.CodeError):
        code12.largest_difference([1, 2], [1])
    with pytest.raises(code12.CodeError):
        code12.largest_difference([], [])


# NOISE
def test_one_lsb12_of_noise():
    # 1.25 ns on a ramp of 37.5 mV in 320 ns is 146.5 uV
    figures = noise12.estimate(1.25 * 37.5 / 320 * 1000)
    assert figures["noise_time_ns"] == pytest.approx(1.25)
    assert figures["noise_lsb12"] == pytest.approx(1.0)
    assert figures["enob12"] == pytest.approx(12 - 0.5 * math.log2(13))


def test_noise_scales_with_the_input():
    assert noise12.estimate(2 * 146.484375)["noise_lsb12"] == pytest.approx(2.0)
    assert noise12.estimate(1e-3)["enob12"] == pytest.approx(12, abs=1e-6)


def test_noise_read_from_the_log():
    assert noise12.read_noise(CASES / "noise_log.txt") == pytest.approx(272.92258536)


@pytest.mark.parametrize("case", ["noise_log_missing.txt", "noise_log_nan.txt", "noise_log_twice.txt",
                                  "no_such_log.txt"])
def test_bad_noise_log_refused(case):
    with pytest.raises(ValueError):
        noise12.read_noise(CASES / case)


def test_noise_main_fails_on_a_bad_log(capsys):
    assert noise12.main([str(CASES / "noise_log_nan.txt")]) == 1
    assert noise12.main([str(CASES / "noise_log.txt")]) == 0
    assert "noise_lsb12 = 1.863" in capsys.readouterr().out


# 12-BIT SCHEDULES
@pytest.mark.parametrize("name, xs", [("segment12", stimulus.SEGMENT12), ("lock12", stimulus.LOCK12)])
def test_sweep_halves_cover_the_sweep_once(name, xs):
    counted = []
    for half in range(1, stimulus.HALVES + 1):
        plan = stimulus.SCHEDULES[f"{name}_{half}"]()
        assert plan["roles"][0] == "settle" and plan["xs"][0] == plan["xs"][1]
        assert set(plan["roles"][1:]) == {"input"}
        counted += plan["xs"][1:]
    assert counted == xs
    assert all(b - a == pytest.approx(0.125) for a, b in zip(xs, xs[1:])) and len(xs) == 16


def test_agreement12_takes_the_eight_inputs():
    assert stimulus.agreement12()["xs"] == stimulus.INPUTS


# 12-BIT BENCH
def codes12_file(folder, count):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["# index code frac lock valid_clocks"] + [f"{n} 100 5 4 66.0" for n in range(1, count + 1)]
    (folder / "codes.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("count, fails", [(8, True), (9, False), (10, True)])
def test_transistor_codes12_counted(tmp_path, monkeypatch, count, fails):
    monkeypatch.setattr(characterise, "simulate", lambda *arguments, **options: {})
    codes12_file(tmp_path, count)
    if fails:
        with pytest.raises(characterise.RunError):
            agreement.transistor_codes12(tmp_path, "segment12_1")
    else:
        rows = agreement.transistor_codes12(tmp_path, "segment12_1")
        assert [row[2] for row in rows] == [805] * count
        assert rows[0][0] == "settle" and rows[1][:2] == ("input", 100.125)


def test_model_codes12_join_code_and_frac(tmp_path, monkeypatch):
    def convert(image, model_file, output, *arguments):
        assert "+mode12" in arguments
        output.write_text("# x code frac\n" + "".join(f"{x:.6f} {math.floor(x)} {math.floor(8 * x) % 8}\n"
                                                      for x in stimulus.LOCK12))
        return output
    monkeypatch.setattr(characterise, "block_runs", lambda folder: {})
    monkeypatch.setattr(characterise, "parameters", lambda runs: {"gain1": 1.0})
    monkeypatch.setattr(characterise, "compile_model", lambda folder: folder / "model.vvp")
    monkeypatch.setattr(characterise, "convert", convert)
    assert agreement.model_codes(tmp_path, stimulus.LOCK12, True) == [math.floor(8 * x) for x in stimulus.LOCK12]


def fake_sweep(monkeypatch, segment, lock, locks, model):
    """sweep12 on made-up transistor and model transfers of x."""
    def transistors(folder, schedule):
        plan = stimulus.SCHEDULES[schedule]()
        transfer = segment if schedule.startswith("segment") else lock
        return [(role, x, transfer(x), locks(x)) for role, x in zip(plan["roles"], plan["xs"])]
    monkeypatch.setattr(agreement, "transistor_codes12", transistors)
    monkeypatch.setattr(agreement, "model_codes", lambda folder, xs, mode12: [model(x) for x in xs])
    monkeypatch.setattr(characterise, "JOBS", characterise.JOBS)


def test_sweep12_figures(tmp_path, monkeypatch, capsys):
    # the transistors' lock change inside the lock sweep, the model's above it
    fake_sweep(monkeypatch, lambda x: math.floor(8 * x), lambda x: math.floor(8 * x) - (3 if x >= 152.8 else 0),
               lambda x: 4 if x < 110 else (5 if x < 152.8 else 6),
               lambda x: math.floor(8 * x) - (2 if x >= 155.8 else 0))
    agreement.sweep12(tmp_path)
    out = capsys.readouterr().out
    assert figures(out) == {"segment_fallback_lsb12": 0, "lock_fallback_lsb12": 2, "model_lock_fallback_lsb12": 0,
                            "model_wide_fallback_lsb12": 1}


def test_sweep12_refuses_a_lock_sweep_without_its_change(tmp_path, monkeypatch):
    fake_sweep(monkeypatch, lambda x: math.floor(8 * x), lambda x: math.floor(8 * x),
               lambda x: 4 if x < 110 else 5, lambda x: math.floor(8 * x))
    with pytest.raises(ValueError):
        agreement.sweep12(tmp_path)
