import math
import pathlib

import pytest

from measure import linearity, linearity12

CASES = pathlib.Path(__file__).resolve().parent / "cases"
STEP = 1.0 / 64.0


def sweep(transfer, first=-1.0, last=513.0, step=STEP):
    """Points (x, D12) of a transfer given in LSB12 of input, clamped as the column clamps."""
    count = round((last - first) / step) + 1
    return [(first + n * step, min(4095, max(0, transfer(8.0 * (first + n * step))))) for n in range(count)]


def shifted(at, size):
    """The ideal quantizer, shifted back by size LSB12 from input at (LSB12) upward."""
    return lambda x: math.floor(x - size) if x >= at else math.floor(x)


def write(path, points, header="# x code frac"):
    path.write_text("\n".join([header] + [f"{x:.6f} {code // 8} {code % 8}" for x, code in points]) + "\n")
    return path


# KNOWN ANSWERS
def test_ideal_quantizer_is_linear():
    figures, dnl, inl = linearity12.measure(sweep(math.floor))
    assert figures["dnl12_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dnl12_min_lsb"] == pytest.approx(0.0, abs=1e-9)
    # Each correction point sits on the lower edge of its code, so the corrected line lies half an
    # LSB12 low, and the transitions fall between grid points, half a step early.
    assert figures["inl12_max_lsb"] == pytest.approx(0.5 - 1.0 / 16.0, abs=1e-9)
    assert figures["inl12_min_lsb"] == pytest.approx(0.5 - 1.0 / 16.0, abs=1e-9)
    assert figures["fallback_lsb12"] == 0
    assert figures["backward_steps"] == 0
    assert figures["missing_codes"] == 0
    assert len(dnl) == 4080 and len(inl) == 4081


def test_missing_code_reads_minus_one():
    figures, dnl, _ = linearity12.measure(sweep(lambda x: 1001 if 1000 <= x < 1002 else math.floor(x)))
    assert dnl[1000] == pytest.approx(-1.0, abs=1e-3)
    assert dnl[1001] == pytest.approx(1.0, abs=1e-3)
    assert dnl[999] == pytest.approx(0.0, abs=1e-3)
    assert figures["missing_codes"] == 1
    assert figures["fallback_lsb12"] == 0


def test_backward_step_widens_the_code_below_it():
    figures, dnl, inl = linearity12.measure(sweep(shifted(1604.5, 3)))
    assert figures["fallback_lsb12"] == 3
    assert figures["fallback_x_lsb"] == pytest.approx(1604.5 / 8)
    assert figures["backward_steps"] == 1
    # Code 1604 is left at input 1604.5 and next exceeded at 1608, so it is 4 LSB12 wide, and
    # codes 1601 to 1603, given again above the step, keep their first widths.
    assert dnl[1604] == pytest.approx(3.0, abs=0.01)
    assert all(dnl[code] == pytest.approx(0.0, abs=0.01) for code in (1601, 1602, 1603, 1605))
    assert figures["dnl12_max_lsb"] == pytest.approx(3.0, abs=0.01)
    assert inl[1605] - inl[1604] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1)])
def test_largest_of_two_backward_steps_in_either_order(first, second):
    def transfer(x):
        return math.floor(x - (first if x >= 800.5 else 0) - (second if x >= 2400.5 else 0))
    figures, dnl, _ = linearity12.measure(sweep(transfer))
    assert figures["fallback_lsb12"] == 3
    assert figures["fallback_x_lsb"] == pytest.approx((800.5 if first == 3 else 2400.5) / 8)
    assert figures["backward_steps"] == 2
    assert dnl[800] == pytest.approx(first, abs=0.01)
    assert dnl[2400 - first] == pytest.approx(second, abs=0.01)


def test_fallback_counts_from_the_highest_code_so_far():
    # Two drops of one LSB12 on successive points leave the code two below its highest.
    def transfer(x):
        return math.floor(x - (1 if x >= 1604.5 else 0) - (1 if x >= 1604.625 else 0))
    figures, _, _ = linearity12.measure(sweep(transfer))
    assert figures["backward_steps"] == 2
    assert figures["fallback_lsb12"] == 2


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_bow_moves_the_middle_transitions(sign):
    # A parabola through the correction points reads the middle codes 16 LSB12 low (or high), so
    # their transitions lie 16 LSB12 above (or below) the corrected line.
    def transfer(x):
        return math.floor(x + sign * 16.0 * (x - 64.0) * (x - 3968.0) / (1952.0 * 1952.0))
    figures, _, inl = linearity12.measure(sweep(transfer))
    assert inl[2016] == pytest.approx(16.0 * sign, abs=1.0)
    worst = figures["inl12_max_lsb"] if sign > 0 else figures["inl12_min_lsb"]
    assert worst == pytest.approx(16.0 * sign, abs=1.0)


def test_gain_error_is_corrected():
    # Uncorrected, 1% of gain would put the top transitions 39 LSB12 off the line.
    figures, _, _ = linearity12.measure(sweep(lambda x: math.floor(64 + (x - 64) * 1.01)))
    assert figures["fallback_lsb12"] == 0
    assert figures["dnl12_max_lsb"] < 0.15 and figures["dnl12_min_lsb"] > -0.15
    assert figures["inl12_max_lsb"] < 1.0 and figures["inl12_min_lsb"] > -0.1


# FILES
def test_file_round_trip(tmp_path):
    written = sweep(shifted(1604.5, 2))
    points = linearity12.read_transfer(write(tmp_path / "transfer12.txt", written))
    assert [code for _, code in points] == [code for _, code in written]
    assert [x for x, _ in points] == pytest.approx([x for x, _ in written], abs=1e-6)
    path = tmp_path / "transfer12.txt"
    assert linearity12.measure(points)[0]["fallback_lsb12"] == 2
    assert linearity12.main([str(path)]) == 0


@pytest.mark.parametrize("name", ["transfer12_short.txt", "transfer12_nine_bit.txt", "transfer12_bad_frac.txt",
                                  "transfer12_cut_line.txt"])
def test_bad_cases_fail(name):
    with pytest.raises(linearity.TransferError):
        linearity12.measure(linearity12.read_transfer(CASES / name))
    assert linearity12.main([str(CASES / name)]) == 1


@pytest.mark.parametrize("mangle", [
    lambda lines: lines[:5] + ["0.0 0 7.5"] + lines[6:],
    lambda lines: lines[:5] + ["0.0 512 0"] + lines[6:],
    lambda lines: lines[:5] + ["inf 0 0"] + lines[6:],
    lambda lines: lines[:5] + lines[6:],
    lambda lines: lines[:1] + lines[1::2],
])
def test_garbled_sweeps_fail(tmp_path, mangle):
    good = write(tmp_path / "good.txt", sweep(math.floor)).read_text().splitlines()
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(mangle(good)) + "\n")
    with pytest.raises(linearity.TransferError):
        linearity12.measure(linearity12.read_transfer(path))


def test_sweep_short_of_the_top_fails():
    with pytest.raises(linearity.TransferError):
        linearity12.measure(sweep(lambda x: min(math.floor(x), 4087)))


def test_sweep_must_start_below_the_first_judged_code():
    assert linearity12.measure(sweep(math.floor, first=0.875))[0]["missing_codes"] == 0
    with pytest.raises(linearity.TransferError):
        linearity12.measure(sweep(math.floor, first=1.0))


def test_sweep_without_a_correction_point_fails():
    with pytest.raises(linearity.TransferError):
        linearity12.measure(sweep(math.floor, first=10.0))


def test_nine_bit_reader_refuses_a_twelve_bit_file(tmp_path):
    path = write(tmp_path / "transfer12.txt", sweep(math.floor))
    with pytest.raises(linearity.TransferError):
        linearity.read_transfer(path)


def test_missing_file_fails(tmp_path):
    assert linearity12.main([str(tmp_path / "none.txt")]) == 1
