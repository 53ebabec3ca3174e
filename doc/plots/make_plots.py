#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_plots.py  Datasheet plots from a sign-off run
# ----------------------------------------------------------------------------
# Reads the osc, startup and spectrum records of a whole
# `signoff run signoff/gauq.toml` (build/signoff/gauq, or the run folder given
# as the argument), and writes the PNGs beside this file. Needs matplotlib,
# which the tests do not.

import csv
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
SPEC = Path(sys.argv[1]) / "spec" if len(sys.argv) > 1 else ROOT / "build/signoff/gauq/spec"
OUT = Path(__file__).resolve().parent
CORNERS = ("ss_cold", "tt", "ss_hot", "ff_hot")


def frequency_by_code():
    """Frequency of every osc run without mismatch, by corner and code. A run
    that printed no frequency (its operating point failed) is left out and
    named on the standard error."""
    table = {corner: {} for corner in CORNERS}
    for folder in sorted((SPEC / "osc").iterdir()):
        match = re.fullmatch(r"(\w+?)_code_(\d+)", folder.name)
        if not match or match[1] not in table:
            continue
        log = folder / "post.log"
        found = re.search(r"freq_mhz = ([0-9.eE+-]+)", log.read_text()) if log.exists() else None
        if not found:
            print(f"make_plots.py: no frequency in {folder.name}, left out", file=sys.stderr)
            continue
        table[match[1]][int(match[2])] = float(found[1])
    if not any(table.values()):
        sys.exit(f"make_plots.py: no osc run in {SPEC / 'osc'}")
    return table


def plot_frequency(table):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        codes = sorted(table[corner])
        axes.plot(codes, [table[corner][code] for code in codes], marker=".", label=corner)
    axes.axhspan(3.0, 6.0, color="0.9", label="3 to 6 MHz")
    axes.set_xlabel("CODE")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Frequency against code, extracted all-pass section")
    axes.grid(True)
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT / "frequency_vs_code.png", dpi=80)


def plot_waveforms():
    # the last 700 ns of the run, after it has settled from EN
    data = np.loadtxt(SPEC / "osc/tt_code_16/osc.dat", skiprows=1)
    time = (data[:, 0] - data[-1, 0]) * 1e9 + 700
    keep = time >= 0
    figure, (analog, digital) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    analog.plot(time[keep], data[keep, 1], label="I")
    analog.plot(time[keep], data[keep, 2], label="Q")
    analog.set_ylabel("V")
    analog.legend(loc="upper right")
    analog.grid(True)
    for offset, (column, name) in enumerate(zip(range(3, 7), ("PH0", "PH90", "PH180", "PH270"))):
        digital.plot(time[keep], data[keep, column] + 1.5 * offset, label=name)
    digital.set_yticks([0.6 + 1.5 * k for k in range(4)], ["PH0", "PH90", "PH180", "PH270"])
    digital.set_xlabel("time (ns)")
    digital.grid(True)
    analog.set_title("tt, code 16, extracted all-pass section")
    figure.tight_layout()
    figure.savefig(OUT / "waveforms_tt_code16.png", dpi=80)


def plot_startup():
    data = np.loadtxt(SPEC / "startup/tt_code_0/startup.dat", skiprows=1)
    time = data[:, 0] * 1e6
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for offset, (column, name) in enumerate(zip(range(1, 6), ("EN", "PH0", "PH90", "PH180", "PH270"))):
        axes.plot(time, data[:, column] + 1.5 * (4 - offset), linewidth=0.6)
    axes.set_yticks([0.6 + 1.5 * k for k in range(5)], ["PH270", "PH180", "PH90", "PH0", "EN"])
    axes.set_xlabel("time (us)")
    axes.set_title("Start-up after EN, tt, code 0")
    axes.grid(True)
    figure.tight_layout()
    figure.savefig(OUT / "startup_tt_code0.png", dpi=80)


def plot_spectrum():
    data = np.loadtxt(SPEC / "spectrum/tt_code_16/spectrum.dat", skiprows=1)
    time, signal = data[:, 0], data[:, 1]
    grid = np.linspace(time[0], time[-1], 2 ** 14)
    values = np.interp(grid, time, signal)
    values = (values - values.mean()) * np.hanning(len(values))
    magnitude = np.abs(np.fft.rfft(values))
    freqs = np.fft.rfftfreq(len(values), grid[1] - grid[0]) * 1e-6
    level = 20 * np.log10(magnitude / magnitude.max() + 1e-12)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(freqs, level, linewidth=0.8)
    axes.set_xlim(0, 40)
    axes.set_ylim(-90, 5)
    axes.axhline(-25, color="0.5", linestyle="--", label="-25 dBc")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title("Spectrum of I, tt, code 16, Hann window")
    axes.grid(True)
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT / "spectrum_tt_code16.png", dpi=80)


if __name__ == "__main__":
    plot_frequency(frequency_by_code())
    plot_waveforms()
    plot_startup()
    plot_spectrum()
