"""Datasheet plots of adc4 from the run folders of a `signoff run signoff/adc4.toml`.

Usage: python3 doc/plots/plots.py RUN_SPEC_FOLDER OUT_FOLDER
RUN_SPEC_FOLDER is build/signoff/adc4/spec (or a signoff sim's spec folder); the adc bench's
linearity.txt and the model bench's codes_47.txt are read from the folders below it.
"""
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_keyed(path):
    table = {}
    ended = False
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            if line == "end":
                ended = True
                continue
            name, index, value = line.split()
            table.setdefault(name, []).append((int(index), float(value)))
    if not ended:
        raise SystemExit(f"{path} ends before its end line")
    return table


def label_of(path, spec):
    # folders below the bench's are its corner and sample
    parts = os.path.relpath(os.path.dirname(path), spec).split(os.sep)
    return " ".join(parts[1:])


def runs(spec, bench, name):
    found = sorted(glob.glob(os.path.join(spec, bench, "**", name), recursive=True))
    if not found:
        raise SystemExit(f"no {name} below {os.path.join(spec, bench)}")
    return found


def linearity(spec, out):
    figure, (dnl_axis, inl_axis) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for path in runs(spec, "adc", "linearity.txt"):
        table = read_keyed(path)
        label = label_of(path, spec)
        codes, values = zip(*table["dnl_after"])
        dnl_axis.plot(codes, values, marker="o", markersize=3, label=label)
        codes, values = zip(*table["inl_after"])
        inl_axis.plot(codes, values, marker="o", markersize=3, label=label)
    for axis, limit, name in ((dnl_axis, 0.7, "DNL"), (inl_axis, 0.75, "INL")):
        axis.axhline(limit, color="red", linewidth=0.8)
        axis.axhline(-limit, color="red", linewidth=0.8)
        axis.set_ylabel(f"{name} (LSB)")
        axis.grid(True, linewidth=0.3)
    inl_axis.set_xlabel("code")
    dnl_axis.legend(fontsize=6, ncol=3)
    dnl_axis.set_title("After calibration, transistors (adc bench, deck 2)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "linearity.png"), dpi=100)


def calibration(spec, out):
    figure, (offset_axis, dnl_axis) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    befores, afters = [], []
    for path in runs(spec, "adc", "linearity.txt"):
        table = read_keyed(path)
        befores += [value for _, value in table["offset_before"]]
        afters += [value for _, value in table["offset_after"]]
        label = label_of(path, spec)
        codes, values = zip(*table["dnl_before"])
        dnl_axis.plot(codes, values, color="grey", linewidth=0.8)
        codes, values = zip(*table["dnl_after"])
        dnl_axis.plot(codes, values, color="tab:blue", linewidth=0.8)
    bins = np.arange(-3.0, 3.01, 0.25)
    offset_axis.hist(befores, bins=bins, color="grey", label="all 60, before")
    offset_axis.hist(afters, bins=bins, color="tab:blue", label="15 assigned, after")
    offset_axis.set_xlabel("trip less its threshold (LSB)")
    offset_axis.set_ylabel("comparators, all runs")
    offset_axis.legend(fontsize=7)
    dnl_axis.axhline(0.7, color="red", linewidth=0.8)
    dnl_axis.axhline(-0.7, color="red", linewidth=0.8)
    dnl_axis.set_xlabel("code")
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_title("grey: before (first of each group), blue: after", fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "calibration.png"), dpi=100)


def spectrum(spec, out):
    paths = [path for path in runs(spec, "model", "codes_47.txt") if os.sep + "tt" in path]
    path = paths[0]
    with open(path) as handle:
        codes = np.array([float(line.split()[1]) for line in handle if line.startswith("code ")])
    if len(codes) != 4096:
        raise SystemExit(f"{path} holds {len(codes)} codes")
    window = codes - codes.mean()
    power = np.abs(np.fft.rfft(window)) ** 2
    power /= power.max()
    frequency = np.arange(len(power)) * 400.0 / len(codes)
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(frequency, 10 * np.log10(power + 1e-12), linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-80, 5)
    axis.set_title(f"Model, 4,096 conversions of a 46.97 MHz full-scale sine ({label_of(path, spec)})",
                   fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "spectrum_47.png"), dpi=100)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    spec, out = sys.argv[1:]
    linearity(spec, out)
    calibration(spec, out)
    spectrum(spec, out)


if __name__ == "__main__":
    main()
