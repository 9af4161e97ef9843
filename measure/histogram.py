"""Code-density DNL and INL of a coherently sampled sine, after the ramp's two-point correction."""

import bisect
import math
import pathlib
import sys

from measure import codes, linearity

SAMPLES = 65536
CYCLES = 4093                 # prime, so coprime with SAMPLES
CENTRE = 256.0                # LSB
AMPLITUDE = 264.0             # LSB, 8 LSB beyond both ends of the range, as the ramp sweep
HEADER = ["x", "code"]
MATCH = 1e-5                  # LSB, the record prints x to six decimals


class HistogramError(ValueError):
    pass


# SINE
class Sine:
    def __init__(self, samples=SAMPLES, cycles=CYCLES, centre=CENTRE, amplitude=AMPLITUDE):
        if samples < 2 or cycles < 1 or math.gcd(samples, cycles) != 1:
            raise HistogramError(f"{cycles} cycles in {samples} samples is not coherent")
        if not amplitude > 0:
            raise HistogramError(f"amplitude {amplitude} is not positive")
        self.samples, self.cycles = samples, cycles
        self.centre, self.amplitude = centre, amplitude

    def inputs(self):
        # Half a sample of phase keeps every sample off the zero crossings and the peaks.
        phase = math.pi / self.samples
        return [self.centre + self.amplitude * math.sin(2.0 * math.pi * self.cycles * n / self.samples + phase)
                for n in range(self.samples)]

    def write(self, path):
        pathlib.Path(path).write_text("".join(f"{x!r}\n" for x in self.inputs()))
        return path


def read_record(path, sine):
    """Codes of a record written by the model bench, checked sample by sample against the sine."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise HistogramError(f"{path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("#") or lines[0].lstrip("#").split() != HEADER:
        raise HistogramError(f"{path}:1: expected the header '# {' '.join(HEADER)}'")

    expected = sine.inputs()
    rows = [(number, line) for number, line in enumerate(lines[1:], 2) if line.strip()]
    if len(rows) != len(expected):
        raise HistogramError(f"{path}: {len(rows)} conversions, expected {len(expected)}")
    record = []
    for (number, line), x_sine in zip(rows, expected):
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            x, code = float(words[0]), float(words[1])
        except ValueError:
            raise HistogramError(f"{path}:{number}: expected 'x code', got {line!r}") from None
        if not math.isfinite(x) or abs(x - x_sine) > MATCH:
            raise HistogramError(f"{path}:{number}: x = {words[0]} is not the sine's {x_sine:.6f}")
        if code != int(code) or not 0 <= code <= codes.TOP_CODE:
            raise HistogramError(f"{path}:{number}: code {words[1]} is not an integer in 0..{codes.TOP_CODE}")
        record.append(int(code))
    return record


# MEASUREMENT
def transitions(record, sine):
    """Input levels, in LSB, of the transitions into codes 1 to 511 from the cumulative histogram."""
    if len(record) != sine.samples:
        raise HistogramError(f"{len(record)} conversions, expected {sine.samples}")
    counts = [0] * (codes.TOP_CODE + 1)
    for code in record:
        if code != int(code) or not 0 <= code <= codes.TOP_CODE:
            raise HistogramError(f"code {code} is not an integer in 0..{codes.TOP_CODE}")
        counts[int(code)] += 1
    for end in (0, codes.TOP_CODE):
        if counts[end] == 0:
            raise HistogramError(f"no conversion gave code {end}, so the sine does not overdrive that end")

    # The sine's arcsine density is taken out by its inverse, the level below which the share of samples lies
    levels, below = {}, 0
    for code in range(1, codes.TOP_CODE + 1):
        below += counts[code - 1]
        levels[code] = sine.centre - sine.amplitude * math.cos(math.pi * below / sine.samples)
    return levels, counts


def correction(levels):
    """The ramp's two-point correction, its codes at the dark and full-scale inputs read from the transitions."""
    edges = [levels[code] for code in sorted(levels)]

    def code_at(x):
        return bisect.bisect_right(edges, x)

    return codes.Correction([(x, code_at(x)) for x in linearity.DARK],
                            [(x, code_at(x)) for x in linearity.FULL])


def measure(record, sine):
    """Figures and per-code DNL and INL, in LSB of the corrected scale, as measure.linearity gives them."""
    levels, counts = transitions(record, sine)
    fit = correction(levels)
    dnl = {code: fit.gain * (levels[code + 1] - levels[code]) - 1.0
           for code in range(linearity.FIRST_CODE, linearity.LAST_CODE + 1)}
    inl = {code: fit.gain * (levels[code] - fit.x_dark) + fit.code_dark - (code - 0.5)
           for code in range(linearity.FIRST_CODE, linearity.LAST_CODE + 2)}
    figures = {
        "dnl_max_lsb": max(dnl.values()),
        "dnl_min_lsb": min(dnl.values()),
        "inl_max_lsb": max(inl.values()),
        "inl_min_lsb": min(inl.values()),
        "missing_codes": sum(counts[code] == 0 for code in dnl),
    }
    return figures, dnl, inl


def record_figures(path):
    sine = Sine()
    return measure(read_record(path, sine), sine)[0]


def main(argv=None):
    return linearity.command("histogram", sys.argv[1:] if argv is None else argv, record_figures)


if __name__ == "__main__":
    sys.exit(main())
