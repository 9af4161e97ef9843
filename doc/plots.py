"""Writes the plots in doc/ from simulation results.

conversion.png shows one conversion at x = 289.3 on the column with its extracted core at tt. It is read
from the waveform.txt that benches/waveform.sp writes in its run folder, made by
signoff sim crossings/waveform.toml waveform --corner tt --out build/waveform.
transfer.png shows the model's transfer curve, DNL and INL at ss_cold and ff_hot. It is read from the
transfer.txt and linearity.txt that the model bench writes in its run folder of each corner.
transfer12.png shows the model's 12-bit code across the lock change near x = 155.5, and its DNL12 and
INL12, from transfer12.txt and linearity12.txt of the same folders.

matplotlib is not installed with the project's tools, so the plots are drawn as shapes with klayout.db
and rendered by klayout.lay, as the layout pictures are.
"""

import argparse
import math
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CLOCK = 10e-9
CORNERS = ["ss_cold", "ff_hot"]
WAVEFORM = Path("build/waveform/spec/waveform/tt")
MODEL = Path("build/signoff/rajramp_column/spec/model")

BLACK, GREY, LIGHT = 0x000000, 0x808080, 0xdddddd
BLUE, ORANGE, GREEN, RED = 0x1f63b4, 0xe0760b, 0x2a9a2a, 0xc42020

FONT = db.TextGenerator.default_generator()
TEXT = 17    # pixels, the smallest at which the font's V and U differ


# DRAWING
class Figure:
    """A picture in pixel units, one layout layer a colour."""

    def __init__(self, width, height):
        self.width, self.height = width, height
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("plot")
        self.layers = {}

    def shapes(self, colour):
        if colour not in self.layers:
            self.layers[colour] = self.layout.layer(len(self.layers) + 1, 0)
        return self.top.shapes(self.layers[colour])

    def region(self, colour, region):
        self.shapes(colour).insert(region)

    def polyline(self, points, colour, width=1.5, clip=None):
        if len(points) < 2:
            return
        path = db.DPath([db.DPoint(x, y) for x, y in points], width)
        region = db.Region(path.to_itype(self.layout.dbu))
        if clip is not None:
            region &= db.Region(clip.to_itype(self.layout.dbu))
        self.region(colour, region)

    def text(self, string, x, y, colour=BLACK, size=TEXT, align="left", angle=0):
        scale = size / FONT.dheight()
        length = len(string) * FONT.dwidth() * scale
        shift = {"left": 0, "centre": -length / 2, "right": -length}[align]
        glyphs = FONT.text(string, self.layout.dbu, scale)
        move = db.DCplxTrans(1, angle, False, x, y) * db.DCplxTrans(shift, -size / 2)
        self.region(colour, glyphs.transformed(move.to_itrans(self.layout.dbu)))

    def save(self, target):
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("cell-box-visible", "false")
        index = view.show_layout(self.layout, False)
        view.select_cell(self.top.cell_index(), index)
        view.clear_layers()
        for colour, layer in self.layers.items():
            node = lay.LayerPropertiesNode()
            info = self.layout.get_info(layer)
            node.source = f"{info.layer}/{info.datatype}@{index + 1}"   # cellviews count from 1 here
            node.fill_color = node.frame_color = colour
            node.dither_pattern = 0
            node.width = 0
            view.insert_layer(view.end_layers(), node)
        view.max_hier()
        box = db.DBox(0, 0, self.width, self.height)
        view.zoom_box(box)
        view.save_image_with_options(str(target), self.width, self.height, 0, 3, 0, box, False)


def ticks(low, high, count=6):
    raw = (high - low) / count
    base = 10 ** math.floor(math.log10(raw))
    step = min((factor * base for factor in (1, 2, 5, 10) if factor * base >= raw))
    first = math.ceil(low / step - 1e-9)
    values = [index * step for index in range(first, math.floor(high / step + 1e-9) + 1)]
    decimals = max(0, -math.floor(math.log10(step) + 1e-9))
    return [(value, f"{value:.{decimals}f}") for value in values]


class Axes:
    """One panel: a frame in the figure with its data ranges."""

    def __init__(self, figure, box, xrange, yrange, xlabel="", ylabel="", yticks=None, legend="right"):
        self.figure, self.box = figure, box
        self.xrange, self.yrange = xrange, yrange
        for value, label in ticks(*xrange):
            x, _ = self.point(value, yrange[0])
            figure.polyline([(x, box.bottom), (x, box.top)], LIGHT, 1)
            figure.text(label, x, box.bottom - 20, align="centre")
        for value, label in (ticks(*yrange, 4) if yticks is None else yticks):
            _, y = self.point(xrange[0], value)
            figure.polyline([(box.left, y), (box.right, y)], LIGHT, 1)
            figure.text(label, box.left - 6, y, align="right")
        corners = [(box.left, box.bottom), (box.right, box.bottom), (box.right, box.top),
                   (box.left, box.top), (box.left, box.bottom)]
        figure.polyline(corners, BLACK, 1)
        if xlabel:
            figure.text(xlabel, box.center().x, box.bottom - 46, align="centre")
        if ylabel:
            figure.text(ylabel, box.left - 88, box.center().y, align="centre", angle=90)
        self.legend = box.left + 20 if legend == "left" else box.right - 150
        self.entries = 0

    def point(self, x, y):
        (x0, x1), (y0, y1) = self.xrange, self.yrange
        return (self.box.left + (x - x0) / (x1 - x0) * self.box.width(),
                self.box.bottom + (y - y0) / (y1 - y0) * self.box.height())

    def line(self, xs, ys, colour, label=None, width=1.5):
        self.figure.polyline([self.point(x, y) for x, y in zip(xs, ys)], colour, width, self.box)
        if label:
            x = self.legend
            y = self.box.top - 16 - 22 * self.entries
            self.figure.polyline([(x, y), (x + 24, y)], colour, 3)
            self.figure.text(label, x + 32, y)
            self.entries += 1


# INPUTS
def read_columns(path, names):
    """Rows of numbers under a header line that names them, as wrdata writes with wr_vecnames."""
    if not path.exists():
        raise SystemExit(f"{path} is missing: make plots runs the waveform bench first")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if header[:1] != ["time"] or any(name not in header for name in names):
        raise SystemExit(f"{path}: header {header} lacks time or one of {names}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SystemExit(f"{path}:{number}: not a row of numbers: {line!r}")
        if len(values) != len(header):
            raise SystemExit(f"{path}:{number}: {len(values)} values under {len(header)} names")
        for name, value in zip(header, values):
            columns[name].append(value)
    if len(columns["time"]) < 100:
        raise SystemExit(f"{path}: only {len(columns['time'])} rows")
    return columns


def read_table(path, width):
    """Lines of exactly `width` numbers; lines starting with # are comments."""
    if not path.exists():
        raise SystemExit(f"{path} is missing: the model bench writes it in its run folder of the sign-off run")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SystemExit(f"{path}:{number}: not a row of numbers: {line!r}")
        if len(values) != width:
            raise SystemExit(f"{path}:{number}: expected {width} numbers, got {line!r}")
        rows.append(values)
    if not rows:
        raise SystemExit(f"{path}: no data")
    return [list(column) for column in zip(*rows)]


def falling(times, values, level):
    for index in range(1, len(values)):
        if values[index - 1] > level >= values[index]:
            before, after = values[index - 1], values[index]
            return times[index - 1] + (before - level) / (before - after) * (times[index] - times[index - 1])
    raise SystemExit("no hold found: AZ never falls in the waveform")


# PLOTS
def conversion(folder, target):
    names = ["v(vin)", "v(rampc)", "v(xcol.x1)", "v(xcol.x2)", "v(xcol.cmp1)", "v(xcol.cmp2)",
             "v(xcol.lock)", "v(xcol.az)"]
    wave = read_columns(folder / "waveform.txt", names)
    supply = max(wave["v(xcol.az)"])
    hold = falling(wave["time"], wave["v(xcol.az)"], supply / 2)
    clocks = [(time - hold) / CLOCK for time in wave["time"]]
    span = (math.floor(clocks[0]), 72)

    figure = Figure(900, 820)
    left, right = 120, 870

    # STAIRCASE AND PLATES
    coarse = Axes(figure, db.DBox(left, 530, right, 770), span, (0.15, 0.85), ylabel="V")
    coarse.line(clocks, wave["v(rampc)"], GREY, "RAMPC")
    coarse.line(clocks, wave["v(xcol.x1)"], BLUE, "X1")
    coarse.line(clocks, wave["v(xcol.x2)"], ORANGE, "X2")
    coarse.line(clocks, wave["v(vin)"], BLACK, "VIN", 1)

    # FINE PHASE
    level = wave["v(vin)"][-1]
    fine = Axes(figure, db.DBox(left, 310, right, 490), span, (level - 0.05, level + 0.05), ylabel="V")
    fine.line(clocks, wave["v(xcol.x1)"], BLUE, "X1")
    fine.line(clocks, wave["v(xcol.x2)"], ORANGE, "X2")
    fine.line(clocks, wave["v(vin)"], BLACK, "VIN", 1)

    # LOGIC LEVELS
    lanes = [("CMP1", "v(xcol.cmp1)", BLUE), ("CMP2", "v(xcol.cmp2)", ORANGE), ("LOCK", "v(xcol.lock)", GREEN)]
    labels = [(len(lanes) - 1 - index + 0.4, name) for index, (name, _, _) in enumerate(lanes)]
    logic = Axes(figure, db.DBox(left, 90, right, 270), span, (-0.2, len(lanes)), "clocks from the hold",
                 yticks=labels)
    for index, (_, node, colour) in enumerate(lanes):
        base = len(lanes) - 1 - index
        logic.line(clocks, [base + 0.8 * value / supply for value in wave[node]], colour)

    figure.text("x = 289.3, tt, extracted core", left, 798)
    figure.save(target)


def transfer(folder, target):
    data = {}
    for corner in CORNERS:
        data[corner] = (read_table(folder / corner / "transfer.txt", 2),
                        read_table(folder / corner / "linearity.txt", 3))
    colours = dict(zip(CORNERS, [BLUE, RED]))

    figure = Figure(900, 820)
    left, right = 120, 870

    # TRANSFER CURVE
    curve = Axes(figure, db.DBox(left, 540, right, 770), (-16, 528), (-16, 528), "x (LSB)", "code", legend="left")
    for corner, ((xs, codes), _) in data.items():
        curve.line(xs, codes, colours[corner], corner)

    # DNL AND INL
    dnl_peak = max(max(abs(value) for value in lines[1]) for _, lines in data.values())
    inl_peak = max(max(abs(value) for value in lines[2]) for _, lines in data.values())
    dnl_range = max(1.0, math.ceil(dnl_peak * 1.2 * 4) / 4)
    inl_range = max(2.0, math.ceil(inl_peak * 1.2 * 2) / 2)
    dnl = Axes(figure, db.DBox(left, 320, right, 480), (0, 512), (-dnl_range, dnl_range), ylabel="DNL (LSB)")
    inl = Axes(figure, db.DBox(left, 90, right, 250), (0, 512), (-inl_range, inl_range), "code", "INL (LSB)")
    for corner, (_, (codes, dnls, inls)) in data.items():
        dnl.line(codes, dnls, colours[corner], width=1)
        inl.line(codes, inls, colours[corner], width=1)
    for axes, limit in ((dnl, 0.8), (inl, 1.5)):
        for sign in (1, -1):
            axes.line([0, 512], [sign * limit] * 2, GREY, None, 1)

    figure.text("model, nominal offsets", left, 798)
    figure.save(target)


def transfer12(folder, target):
    data = {}
    for corner in CORNERS:
        xs, codes, fracs = read_table(folder / corner / "transfer12.txt", 3)
        data[corner] = ([(x, 8 * code + frac) for x, code, frac in zip(xs, codes, fracs) if 154 <= x <= 157.5],
                        read_table(folder / corner / "linearity12.txt", 3))
    colours = dict(zip(CORNERS, [BLUE, RED]))

    figure = Figure(900, 820)
    left, right = 120, 870

    # LOCK CHANGE
    low = min(code for points, _ in data.values() for _, code in points)
    high = max(code for points, _ in data.values() for _, code in points)
    curve = Axes(figure, db.DBox(left, 540, right, 770), (154, 157.5), (8 * math.floor(low / 8), 8 * math.ceil(high / 8)),
                 "x (LSB)", "CODE12", legend="left")
    for corner, (points, _) in data.items():
        curve.line([x for x, _ in points], [code for _, code in points], colours[corner], corner, 1)

    # DNL12 AND INL12
    dnl_peak = max(max(abs(value) for value in lines[1]) for _, lines in data.values())
    inl_peak = max(max(abs(value) for value in lines[2]) for _, lines in data.values())
    dnl_range = max(1.0, math.ceil(dnl_peak * 1.2))
    inl_range = max(2.0, math.ceil(inl_peak * 1.2))
    dnl = Axes(figure, db.DBox(left, 320, right, 480), (0, 4096), (-dnl_range, dnl_range), ylabel="DNL12 (LSB12)")
    inl = Axes(figure, db.DBox(left, 90, right, 250), (0, 4096), (-inl_range, inl_range), "CODE12", "INL12 (LSB12)")
    for corner, (_, (codes, dnls, inls)) in data.items():
        dnl.line(codes, dnls, colours[corner], width=1)
        inl.line(codes, inls, colours[corner], width=1)
    for sign in (1, -1):
        dnl.line([0, 4096], [sign * 0.8] * 2, GREY, None, 1)

    figure.text("model, 12-bit mode, nominal offsets", left, 798)
    figure.save(target)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("plots", nargs="*", help="conversion, transfer, transfer12, or all (default)")
    parser.add_argument("--waveform", type=Path, default=WAVEFORM, help="run folder of the waveform bench")
    parser.add_argument("--model", type=Path, default=MODEL, help="folder of the model bench's corner folders")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    plots = {"conversion": lambda: conversion(args.waveform, args.out / "conversion.png"),
             "transfer": lambda: transfer(args.model, args.out / "transfer.png"),
             "transfer12": lambda: transfer12(args.model, args.out / "transfer12.png")}
    for name in args.plots or plots:
        if name not in plots:
            parser.error(f"no plot called {name}")
        plots[name]()


if __name__ == "__main__":
    main()
