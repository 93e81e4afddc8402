#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

RUNS = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/topqcal/spec")
CORNERS = ["tt", "slow_cold", "fast_hot", "slow_cold_lowrc", "fast_hot_highrc"]
COLOURS = ["#1f5fbf", "#c03020", "#208040", "#a06000", "#7030a0"]
FONT = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf"


def load(path, columns):
    if not path.is_file():
        sys.exit(f"missing waveform file {path}; run make test first")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        sys.exit(f"{path} has {data.shape} values, expected {2 * columns} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def ticks(low, high):
    step = 10 ** np.floor(np.log10((high - low) / 4))
    for factor in (1, 2, 5, 10):
        if (high - low) / (step * factor) <= 6:
            step *= factor
            break
    first = np.ceil(low / step) * step
    return [round(v, 10) for v in np.arange(first, high + step / 1000, step)]


# PLOT ON IMAGEMAGICK
# matplotlib is not installed here, so each plot is a list of ImageMagick draw primitives.
class Plot:
    def __init__(self, title, xlabel, ylabel, xrange, yrange, size=(640, 400)):
        self.width, self.height = size
        self.left, self.right, self.top, self.bottom = 70, 20, 40, 55
        self.xrange, self.yrange = xrange, yrange
        self.draw = []
        self.legend = []
        self.text(self.width / 2, 22, title, 13, "center")
        self.text(self.left + self.plot_width() / 2, self.height - 12, xlabel, 12, "center")
        middle = self.top + self.plot_height() / 2 + 3.3 * len(ylabel)
        self.draw.append(f"-fill black -stroke none -font {FONT} -pointsize 12 "
                         f"-draw \"rotate 270 text {-middle:.0f},18 '{ylabel}'\"")
        self.axes()

    def plot_width(self):
        return self.width - self.left - self.right

    def plot_height(self):
        return self.height - self.top - self.bottom

    def x(self, value):
        low, high = self.xrange
        return self.left + (value - low) / (high - low) * self.plot_width()

    def y(self, value):
        low, high = self.yrange
        return self.top + (high - value) / (high - low) * self.plot_height()

    def text(self, x, y, words, size=11, align="left"):
        gravity = {"left": 0, "center": len(words) * size * 0.28}[align]
        self.draw.append(f"-fill black -stroke none -font {FONT} -pointsize {size} "
                         f"-draw \"text {x - gravity:.1f},{y:.1f} '{words}'\"")

    def axes(self):
        x0, x1, y0, y1 = self.left, self.left + self.plot_width(), self.top, self.top + self.plot_height()
        for value in ticks(*self.xrange):
            self.draw.append(f"-stroke '#dddddd' -draw \"line {self.x(value):.1f},{y0} {self.x(value):.1f},{y1}\"")
            self.text(self.x(value), y1 + 16, f"{value + 0:g}", 10, "center")
        for value in ticks(*self.yrange):
            self.draw.append(f"-stroke '#dddddd' -draw \"line {x0},{self.y(value):.1f} {x1},{self.y(value):.1f}\"")
            self.text(x0 - 8 - 6 * len(f"{value + 0:g}"), self.y(value) + 4, f"{value + 0:g}", 10)
        self.draw.append(f"-stroke black -fill none -draw \"rectangle {x0},{y0} {x1},{y1}\"")

    def line(self, xs, ys, colour, label=None, marks=False):
        keep = (xs >= self.xrange[0]) & (xs <= self.xrange[1])
        xs, ys = xs[keep], np.clip(ys[keep], *self.yrange)
        if len(xs) > 600:
            pick = np.linspace(0, len(xs) - 1, 600).astype(int)
            xs, ys = xs[pick], ys[pick]
        points = " ".join(f"{self.x(a):.1f},{self.y(b):.1f}" for a, b in zip(xs, ys))
        self.draw.append(f"-stroke '{colour}' -strokewidth 1.6 -fill none -draw \"polyline {points}\" -strokewidth 1")
        if marks:
            for a, b in zip(xs, ys):
                self.draw.append(f"-stroke '{colour}' -fill '{colour}' "
                                 f"-draw \"circle {self.x(a):.1f},{self.y(b):.1f} {self.x(a) + 2.5:.1f},{self.y(b):.1f}\"")
        if label:
            self.legend.append((label, colour))

    def save(self, path, corner="right"):
        x = self.left + self.plot_width() - 150 if corner == "right" else self.left + 12
        for k, (label, colour) in enumerate(self.legend):
            y = self.top + 16 + 16 * k
            self.draw.append(f"-stroke '{colour}' -strokewidth 2 -draw \"line {x},{y - 4} {x + 18},{y - 4}\" -strokewidth 1")
            self.text(x + 24, y, label, 10)
        command = f"convert -size {self.width}x{self.height} xc:white " + " ".join(self.draw) + f" {path}"
        subprocess.run(command, shell=True, check=True)


# SHAPED PULSE
def pulse_plot(mode, folder, path):
    plot = Plot(f"Shaped pulse for 150,000 e- at the locked corners, {mode} mode (extracted CSA)",
                "time after the charge (us)", "out above baseline (mV)", (-1, 25), (-100, 350))
    for corner, colour in zip(CORNERS, COLOURS):
        time, (out,) = load(RUNS / f"pulse/{folder.format(corner=corner)}/pulse_waves.dat", 1)
        plot.line(1e6 * time - 10, 1e3 * (out - out[0]), colour, corner)
    plot.save(path)


# CALIBRATION
def channel_plot():
    time, (csa_out, out, vref, done, *bits) = load(RUNS / "channel/tt/channel_waves.dat", 15)
    trim_bits, tcode_bits, tau_en = bits[:6], bits[6:10], bits[10]
    time = 1e6 * time
    plot = Plot("Calibration at tt: tcode, then out against vref and the trim code (extracted CSA)",
                "time after supply ramp start (us)", "out - vref (mV); codes", (0, 520), (-40, 40))
    plot.line(time, 1e3 * (out - vref), COLOURS[0], "out - vref")
    code = sum((bit > 0.9) * 2 ** (5 - k) for k, bit in enumerate(trim_bits))
    plot.line(time, code - 32.0, COLOURS[1], "trim code - 32")
    tcode = sum((bit > 0.9) * 2 ** (3 - k) for k, bit in enumerate(tcode_bits))
    plot.line(time, 2.0 * tcode, COLOURS[3], "2 x tcode")
    plot.line(time, -30.0 + 10.0 * (tau_en > 0.9), COLOURS[4], "tau_en (-20 = high)")
    plot.line(time, 20.0 * (done > 0.9), COLOURS[2], "done (20 = high)")
    plot.save("doc/channel_tt.png", "left")


# ENC AGAINST DETECTOR CAPACITANCE
def enc_plot():
    record = Path("records/enc_cdet.txt")
    if not record.is_file():
        sys.exit(f"missing {record}; run make record-enc-cdet first")
    points = {}
    for line in record.read_text().splitlines():
        found = re.match(r"enc (\w+) cdet=([0-9.]+)p ileak=([0-9.]+)n: .*\benc_e=([0-9.e+-]+)", line)
        if found:
            corner, cdet, leak, enc = found.groups()
            points.setdefault((corner, leak), []).append((float(cdet), float(enc)))
    if not points:
        sys.exit(f"no enc lines in {record}")
    plot = Plot("ENC against detector capacitance (extracted CSA, estimate from .noise)",
                "detector capacitance (pF)", "ENC (e- rms)", (0, 45), (0, 1400))
    for corner, colour in zip(CORNERS, COLOURS):
        for leak in ("1", "5"):
            if (corner, leak) in points:
                xs, ys = np.array(sorted(points[(corner, leak)])).T
                plot.line(xs, ys, colour, corner if leak == "1" else None, leak == "5")
    plot.text(plot.left + 12, plot.top + plot.plot_height() - 10, "lines 1 nA, dots 5 nA of leakage", 10)
    plot.save("doc/enc_cdet.png", "left")


if __name__ == "__main__":
    pulse_plot("2 us", "{corner}", "doc/pulse_corners.png")
    pulse_plot("1 us", "{corner}_tsel_1", "doc/pulse_corners_1us.png")
    channel_plot()
    enc_plot()
