"""Known answers of the sine code-density measurement, its refusal of bad records, and the model's memory."""

import math

import pytest

from measure import histogram, linearity
from model import characterise

SINE = histogram.Sine()


def record(transfer, sine=SINE):
    return [min(511, max(0, transfer(x))) for x in sine.inputs()]


def write(path, codes, sine=SINE):
    lines = ["# x code"] + [f"{x:.6f} {code}" for x, code in zip(sine.inputs(), codes)]
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp(transfer, first=-8.0, last=520.0, step=1.0 / 16.0):
    count = round((last - first) / step) + 1
    return [(first + n * step, min(511, max(0, transfer(first + n * step)))) for n in range(count)]


# KNOWN TRANSFERS
def test_ideal_quantizer_is_linear():
    figures, dnl, inl = histogram.measure(record(math.floor), SINE)
    assert max(abs(value) for value in dnl.values()) < 0.03
    assert max(abs(value) for value in inl.values()) < 0.02
    assert figures["missing_codes"] == 0
    assert len(dnl) == 510 and len(inl) == 511


def test_missing_code_reads_minus_one():
    figures, dnl, _ = histogram.measure(record(lambda x: 201 if 200 <= x < 202 else math.floor(x)), SINE)
    assert dnl[200] == pytest.approx(-1.0, abs=1e-9)
    assert dnl[201] == pytest.approx(1.0, abs=0.03)
    assert figures["dnl_min_lsb"] == pytest.approx(-1.0, abs=1e-9)
    assert figures["missing_codes"] == 1


@pytest.mark.parametrize("wide, narrow", [(50, 300), (300, 50)])
def test_wide_and_narrow_codes_in_either_order(wide, narrow):
    def transfer(x):
        # code `wide` takes half an LSB from its upper neighbour, code `narrow` gives half to its own
        if wide + 1 <= x < wide + 1.5:
            return wide
        if narrow <= x < narrow + 0.5:
            return narrow - 1
        return math.floor(x)
    figures, dnl, _ = histogram.measure(record(transfer), SINE)
    assert dnl[wide] == pytest.approx(0.5, abs=0.03)
    assert dnl[wide + 1] == pytest.approx(-0.5, abs=0.03)
    assert dnl[narrow] == pytest.approx(-0.5, abs=0.03)
    assert figures["dnl_max_lsb"] == pytest.approx(0.5, abs=0.03)
    assert figures["dnl_min_lsb"] == pytest.approx(-0.5, abs=0.03)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_bow_moves_the_middle_transitions(sign):
    def transfer(x):
        return math.floor(x + sign * 2.0 * (x - 8.0) * (x - 496.0) / (244.0 * 244.0))
    figures, _, inl = histogram.measure(record(transfer), SINE)
    assert inl[252] == pytest.approx(2.0 * sign, abs=0.05)
    worst = figures["inl_max_lsb"] if sign > 0 else figures["inl_min_lsb"]
    assert worst == pytest.approx(2.0 * sign, abs=0.05)


def test_gain_error_is_corrected():
    # Codes 3% narrow: uncorrected, the top transitions would sit 15 LSB off.
    figures, _, inl = histogram.measure(record(lambda x: math.floor((x + 8.0) / 1.03)), SINE)
    assert max(abs(value) for value in inl.values()) < 0.2
    assert figures["dnl_max_lsb"] < 0.05 and figures["dnl_min_lsb"] > -0.05


@pytest.mark.parametrize("transfer", [
    math.floor,
    lambda x: math.floor((x + 8.0) / 1.03),
    lambda x: math.floor(x + 1.5 * math.sin(x / 40.0)),
])
def test_agrees_with_the_ramp(transfer):
    _, ramp_dnl, ramp_inl = linearity.measure(ramp(transfer))
    _, dnl, inl = histogram.measure(record(transfer), SINE)
    # the ramp places each transition half a step early, and its widths are whole steps
    assert max(abs(dnl[code] - ramp_dnl[code]) for code in dnl) < 0.1
    assert max(abs(inl[code] - ramp_inl[code] - 1.0 / 32.0) for code in inl) < 0.08


# SINE AND RECORD
def test_sine_overdrives_both_ends_and_is_coherent():
    inputs = SINE.inputs()
    assert len(inputs) == 65536
    assert min(inputs) < 0.0 and max(inputs) > 512.0
    with pytest.raises(histogram.HistogramError):
        histogram.Sine(cycles=4096)


def test_sine_inside_the_range_fails():
    sine = histogram.Sine(amplitude=250.0)
    with pytest.raises(histogram.HistogramError):
        histogram.measure(record(math.floor, sine), sine)


def test_short_record_fails():
    with pytest.raises(histogram.HistogramError):
        histogram.measure(record(math.floor)[:-1], SINE)


def test_file_round_trip(tmp_path):
    path = write(tmp_path / "record.txt", record(math.floor))
    assert histogram.read_record(path, SINE) == record(math.floor)
    assert histogram.main([str(path)]) == 0


@pytest.mark.parametrize("mangle", [
    lambda lines: ["# code x"] + lines[1:],
    lambda lines: lines[:5] + ["1.0 2.5"] + lines[6:],
    lambda lines: lines[:5] + [lines[5].split()[0]] + lines[6:],
    lambda lines: lines[:5] + [lines[5].split()[0] + " 512"] + lines[6:],
    lambda lines: lines[:5] + ["nan 3"] + lines[6:],
    lambda lines: lines[:5] + lines[6:],
    lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:],
    lambda lines: lines[:1],
    lambda lines: [],
])
def test_bad_records_fail(tmp_path, mangle):
    good = write(tmp_path / "good.txt", record(math.floor)).read_text().splitlines()
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(mangle(good)) + "\n")
    with pytest.raises(histogram.HistogramError):
        histogram.read_record(path, SINE)
    assert histogram.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert histogram.main([str(tmp_path / "none.txt")]) == 1


# MODEL MEMORY
def test_model_memory_is_flat(tmp_path):
    # Before the model's forks were removed, 200 more conversions took about 65 MB more.
    image = characterise.compile_model(tmp_path)
    defaults = tmp_path / "defaults.txt"
    defaults.write_text("")
    peaks = []
    for count in (40, 240):
        output, peak = characterise.convert_measured(image, defaults, tmp_path / f"sweep_{count}.txt",
                                                     "+first=0", f"+last={(count - 1) / 16}", "+step=0.0625")
        assert len(output.read_text().splitlines()) == count + 1
        peaks.append(peak)
    assert 1.0 < peaks[0] < 100.0
    assert peaks[1] - peaks[0] < 5.0


def test_model_failure_raises(tmp_path):
    image = characterise.compile_model(tmp_path)
    with pytest.raises(characterise.RunError):
        characterise.convert_measured(image, tmp_path / "none.txt", tmp_path / "out.txt", "+first=0",
                                      "+last=1", "+step=0.5")
