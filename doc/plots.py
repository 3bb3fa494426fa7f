"""Draws the datasheet curves from the last whole signoff run and the loop waveform record.

Run from the project's root after `make test` and `make record-waveform`:
    PYTHONPATH=. build/venv/bin/python doc/plots.py
It reads build/signoff/ohmmeter/spec and build/records/waveform and writes the PNG files
under doc/img, which are committed.
"""

import csv
import pathlib
import re
import sys

import matplotlib
import matplotlib.ticker
import numpy as np

from ohmmeter import ntc
from ohmmeter.waveform import read_wrdata

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SPEC = pathlib.Path("build/signoff/ohmmeter/spec")
WAVEFORM = pathlib.Path("build/records/waveform/spec/waveform/tt/loop_waveform.dat")
IMAGES = pathlib.Path("doc/img")
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_low_rc", "ff_hot_high_rc", "ff_hot_low_supply_high_rc"]
RATIO_ROWS = {"ratio_20k": 20, "ratio_50k": 50, "conversion": 60, "ratio_200k": 200}


def values():
    with open(SPEC / "values.csv") as handle:
        return list(csv.DictReader(handle))


def finish(figure, axes, name, **legend):
    axes.legend(**{"fontsize": 7, **legend})
    figure.tight_layout()
    figure.savefig(IMAGES / name)


def model_range(corner):
    data = np.loadtxt(SPEC / "model" / corner / "range.txt", skiprows=2)
    return data[:, 0], data[:, 1]


def ratio_error(rows):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        points = sorted((RATIO_ROWS[row["row"]], float(row["value"]))
                        for row in rows if row["row"] in RATIO_ROWS and row["where"] == corner)
        axes.plot(*zip(*points), marker="o", linestyle="none", color=colour, label=corner)
        resistance, error = model_range(corner)
        axes.plot(resistance / 1e3, error, color=colour, linewidth=1)
    axes.axhspan(-1.5, 1.5, color="0.92", zorder=0)
    axes.set_xscale("log")
    axes.set_xticks([20, 50, 100, 200], ["20", "50", "100", "200"])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("sensor (kOhm)")
    axes.set_ylabel("ratio error (% of reading)")
    axes.set_ylim(-2.5, 2)
    axes.grid(True, which="both", alpha=0.3)
    finish(figure, axes, "ratio_error.png", title="points: transistors, lines: model", title_fontsize=7)


def conversion_range():
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        resistance, error = model_range(corner)
        celsius = [ntc.ntc_celsius(r) for r in resistance]
        axes.plot(celsius, error, label=corner)
    axes.axhspan(-1.5, 1.5, color="0.92", zorder=0)
    axes.set_xlabel("NTC temperature (C), 100 kOhm at 25 C, B = 3950 K")
    axes.set_ylabel("model ratio error (%)")
    axes.grid(True, alpha=0.3)
    finish(figure, axes, "conversion_range.png")


def period_residual():
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        text = (SPEC / "intercept" / corner / "post.log").read_text()
        periods = {int(k): float(v) for k, v in re.findall(r"period_(\d+)k_ns = (\S+)", text)}
        slope = float(re.search(r"slope_ns_per_kohm = (\S+)", text).group(1))
        resistances = sorted(periods)
        axes.plot(resistances, [periods[r] - slope * r for r in resistances], marker="o", label=corner)
    axes.axhspan(-3, 3, color="0.92", zorder=0)
    axes.set_xlabel("sensor (kOhm)")
    axes.set_ylabel("period less slope x R (ns)")
    axes.grid(True, alpha=0.3)
    finish(figure, axes, "period_residual.png", fontsize=8)


def thresholds():
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, colour in (("tt", "C0"), ("ss_cold", "C1"), ("ff_hot", "C2")):
        data = read_wrdata(SPEC / "comp_thresholds" / corner / "thresholds.dat")
        time, vin, vout = data["time"], data["v(xdut.prot_in)"], data["v(xdut.prot_out)"]
        rising = (time > 2e-6) & (time < 22e-6)
        falling = (time > 24e-6) & (time < 44e-6)
        axes.plot(vin[rising], vout[rising], color=colour, label=f"{corner}, input rising")
        axes.plot(vin[falling], vout[falling], color=colour, linestyle="--", label=f"{corner}, input falling")
    axes.set_xlabel("decision stage input (V)")
    axes.set_ylabel("decision stage output (V)")
    axes.grid(True, alpha=0.3)
    finish(figure, axes, "thresholds.png")


def loop_waveform():
    data = read_wrdata(WAVEFORM)
    time = (data["time"] - data["time"][0]) * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    upper.plot(time, data["v(xchip.vo)"], label="VO")
    upper.plot(time, data["v(sum)"], label="SUM")
    upper.set_ylabel("V")
    upper.legend(fontsize=8, loc="upper right")
    upper.grid(True, alpha=0.3)
    lower.plot(time, data["v(xchip.pol)"], label="POL")
    lower.plot(time, data["v(drvs)"], label="DRVS")
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("V")
    lower.legend(fontsize=8, loc="upper right")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(IMAGES / "loop_waveform.png")


def main():
    IMAGES.mkdir(parents=True, exist_ok=True)
    ratio_error(values())
    period_residual()
    conversion_range()
    thresholds()
    loop_waveform()
    return 0


if __name__ == "__main__":
    sys.exit(main())
