#!/usr/bin/env python3
"""Draws the datasheet's curves from the data of one signoff run of signoff/pisvga.toml."""
import csv
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SIZE = (5.0, 3.2)


def table(path, columns):
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            try:
                values = [float(field) for field in fields]
            except ValueError:
                continue
            if len(values) < columns:
                raise ValueError(f"{path}: short line '{line.strip()}'")
            rows.append(values[:columns])
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def finish(figure, axes, path, source):
    axes.grid(True, which="both", linewidth=0.3)
    figure.text(0.99, 0.01, source, fontsize=6, ha="right", va="bottom", color="0.4")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


# GAIN AGAINST VCTL

def gain_plot(run, out, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = table(os.path.join(run, "spec", "gain", corner, "gain_sweep.txt"), 2)
        axes.plot([row[0] for row in rows], [row[1] for row in rows], label=corner)
    axes.set_xlabel("VCTL (V)")
    axes.set_ylabel("gain at 40 MHz (dB)")
    axes.legend(fontsize=7)
    finish(figure, axes, os.path.join(out, "gain_vs_vctl.png"), source)


# HIGH-PASS RESPONSE

def highpass_plot(run, out, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = table(os.path.join(run, "spec", "hp", corner, "hp_response.txt"), 3)
        magnitude = [20 * math.log10(math.hypot(row[1], row[2])) for row in rows]
        peak = max(magnitude)
        axes.semilogx([row[0] for row in rows], [value - peak for value in magnitude], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain relative to its peak (dB)")
    axes.set_ylim(-40, 3)
    axes.legend(fontsize=7)
    finish(figure, axes, os.path.join(out, "highpass.png"), source)


# INPUT NOISE

def noise_plot(run, out, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = table(os.path.join(run, "spec", "noise", corner, "noise_density.txt"), 2)
        axes.semilogx([row[0] for row in rows], [row[1] * 1e9 for row in rows], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/√Hz)")
    axes.legend(fontsize=7)
    finish(figure, axes, os.path.join(out, "input_noise.png"), source)


# OFFSET OVER THE SEEDS

def seed_values(run, row):
    values = {}
    with open(os.path.join(run, "spec", "values.csv")) as handle:
        for record in csv.DictReader(handle):
            if record["row"] == row and " sample " in record["where"]:
                values[int(record["where"].split()[-1])] = float(record["value"])
    if not values:
        raise ValueError(f"no per-seed values of {row}")
    return values


def offset_plot(run, out, source):
    before = seed_values(run, "trim_before")
    after = seed_values(run, "trim_search")
    seeds = sorted(before)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(seeds, [before[seed] for seed in seeds], "o", label="before trim")
    axes.plot(seeds, [after[seed] for seed in seeds], "s", label="after the search")
    axes.axhline(15, color="0.3", linewidth=0.8, linestyle="--")
    axes.set_xlabel("mismatch seed (tt)")
    axes.set_ylabel("|output offset| at 35 dB (mV)")
    axes.legend(fontsize=7)
    finish(figure, axes, os.path.join(out, "trim_offsets.png"), source)


def main():
    if len(sys.argv) != 4:
        print("usage: datasheet_plots.py RUN_FOLDER OUT_FOLDER 'source label'", file=sys.stderr)
        return 1
    run, out, source = sys.argv[1:]
    try:
        gain_plot(run, out, source)
        highpass_plot(run, out, source)
        noise_plot(run, out, source)
        offset_plot(run, out, source)
    except (OSError, ValueError) as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
