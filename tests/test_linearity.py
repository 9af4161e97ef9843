"""Known answers of the DNL, INL and range measurement, and its refusal of bad sweeps."""

import math

import pytest

from measure import linearity

STEP = 1.0 / 16.0


def sweep(transfer, first=-8.0, last=520.0, step=STEP):
    count = round((last - first) / step) + 1
    return [(first + n * step, min(511, max(0, transfer(first + n * step)))) for n in range(count)]


def write(path, points, header="# x code"):
    path.write_text("\n".join([header] + [f"{x} {code}" for x, code in points]) + "\n")
    return path


def test_ideal_converter_is_linear():
    figures, dnl, inl = linearity.measure(sweep(math.floor))
    assert figures["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dnl_min_lsb"] == pytest.approx(0.0, abs=1e-9)
    # transitions fall between grid points, half a step early
    assert figures["inl_max_lsb"] == pytest.approx(-STEP / 2, abs=1e-9)
    assert figures["inl_min_lsb"] == pytest.approx(-STEP / 2, abs=1e-9)
    assert figures["range_low_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["range_high_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert len(dnl) == 510 and len(inl) == 511
    assert figures["missing_codes"] == 0


@pytest.mark.parametrize("wide, narrow", [(50, 300), (300, 50)])
def test_wide_and_narrow_codes_in_either_order(wide, narrow):
    def transfer(x):
        # code `wide` takes half an LSB from its upper neighbour, code `narrow` gives half to its own
        if wide + 1 <= x < wide + 1.5:
            return wide
        if narrow <= x < narrow + 0.5:
            return narrow - 1
        return math.floor(x)
    figures, dnl, _ = linearity.measure(sweep(transfer))
    assert dnl[wide] == pytest.approx(0.5, abs=0.01)
    assert dnl[narrow] == pytest.approx(-0.5, abs=0.01)
    assert figures["dnl_max_lsb"] == pytest.approx(0.5, abs=0.01)
    assert figures["dnl_min_lsb"] == pytest.approx(-0.5, abs=0.01)


def test_missing_code_reads_minus_one():
    figures, dnl, _ = linearity.measure(sweep(lambda x: 201 if 200 <= x < 202 else math.floor(x)))
    assert dnl[200] == pytest.approx(-1.0, abs=0.01)
    assert dnl[201] == pytest.approx(1.0, abs=0.01)
    assert figures["missing_codes"] == 1


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_bow_moves_the_middle_transitions(sign):
    # A parabola through the two correction points reads the middle codes 2 LSB low (or high), so
    # their transitions lie 2 LSB above (or below) the corrected line.
    def transfer(x):
        return math.floor(x + sign * 2.0 * (x - 8.0) * (x - 496.0) / (244.0 * 244.0))
    figures, _, inl = linearity.measure(sweep(transfer))
    assert inl[252] == pytest.approx(2.0 * sign, abs=0.1)
    worst = figures["inl_max_lsb"] if sign > 0 else figures["inl_min_lsb"]
    assert worst == pytest.approx(2.0 * sign, abs=0.1)


def test_fixed_offset_loses_the_top_of_the_range():
    figures, _, _ = linearity.measure(sweep(lambda x: math.floor(x + 3.0)))
    assert figures["range_high_lsb"] == pytest.approx(-3.0, abs=1e-9)
    assert figures["range_low_lsb"] == pytest.approx(-3.0, abs=1e-9)
    assert figures["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_gain_error_moves_only_the_top_end():
    figures, _, _ = linearity.measure(sweep(lambda x: math.floor(8 + (x - 8) * 1.01)))
    assert abs(figures["range_low_lsb"]) < 0.1
    assert figures["range_high_lsb"] == pytest.approx(-5.1, abs=0.1)


def test_file_round_trip(tmp_path):
    path = write(tmp_path / "transfer.txt", sweep(math.floor))
    points = linearity.read_transfer(path)
    assert linearity.measure(points)[0]["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert linearity.main([str(path)]) == 0


@pytest.mark.parametrize("mangle", [
    lambda lines: ["# code x"] + lines[1:],
    lambda lines: lines[:5] + ["1.0 2.5"] + lines[6:],
    lambda lines: lines[:5] + ["1.0"] + lines[6:],
    lambda lines: lines[:5] + ["nan 3"] + lines[6:],
    lambda lines: lines[:5] + lines[6:],
    lambda lines: lines[:1] + lines[1::2],
    lambda lines: lines[:1],
])
def test_bad_sweeps_fail(tmp_path, mangle):
    good = write(tmp_path / "good.txt", sweep(math.floor)).read_text().splitlines()
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(mangle(good)) + "\n")
    with pytest.raises(linearity.TransferError):
        linearity.measure(linearity.read_transfer(path))
    assert linearity.main([str(path)]) == 1


def test_sweep_without_a_correction_point_fails():
    with pytest.raises(linearity.TransferError):
        linearity.measure(sweep(math.floor, first=10.0))


def test_missing_file_fails(tmp_path):
    assert linearity.main([str(tmp_path / "none.txt")]) == 1
