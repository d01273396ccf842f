#!/usr/bin/env python3
"""Datasheet plots from a signoff run: $PYTHON_EXE doc/plots.py RUN_SPEC_FOLDER COMMIT

RUN_SPEC_FOLDER is build/signoff/sicard/spec of a whole run; the PNGs go to
doc/ and each names the commit of the run in its corner.
"""

import csv
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_hot"]
OUT = os.path.dirname(os.path.abspath(__file__))


def table(path):
    """Whitespace columns with a header line of names."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise SystemExit(f"plots: {path} holds no data")
    names = lines[0]
    rows = [[float(word) for word in line] for line in lines[1:]]
    return names, rows


def values(spec):
    """Worst figure a row and corner from values.csv."""
    result = {}
    with open(os.path.join(spec, "values.csv")) as handle:
        for row in csv.DictReader(handle):
            try:
                result[(row["row"], row["where"])] = float(row["value"])
            except ValueError:
                continue
    return result


def stamp(axes, commit):
    axes.annotate(f"run at {commit}", (1, 0), xycoords="figure fraction", ha="right", va="bottom",
                  fontsize=7, color="0.4")


def settling(spec, commit):
    """Residue through p2 of the full-scale step (cycle 2, -0.499 to +0.499 V) at the worst corner."""
    figures = values(spec)
    worst = max(CORNERS, key=lambda corner: figures.get(("residue", corner), -1))
    names, rows = table(os.path.join(spec, "stage", worst, "stage.dat"))
    outp, outn = names.index("v(outp)"), names.index("v(outn)")
    ideal = 4 * 0.499 - 1.5
    start, stop = 125e-9, 148.9e-9
    times, errors, residues = [], [], []
    for row in rows:
        if start <= row[0] <= stop:
            times.append((row[0] - 100e-9) * 1e9)
            residue = row[outp] - row[outn]
            residues.append(residue)
            errors.append(max(abs(residue - ideal) * 1e3, 1e-3))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    top.plot(times, residues)
    top.axhline(ideal, color="0.5", linestyle="--", linewidth=0.8)
    top.set_ylabel("residue (V)")
    top.set_title(f"Amplify phase after a full-scale step, {worst} (extracted core)")
    bottom.semilogy(times, errors)
    bottom.axhline(2.0, color="red", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("|error| (mV)")
    bottom.set_xlabel("time in the cycle (ns)")
    bottom.set_ylim(1e-3, 1e3)
    stamp(bottom, commit)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "settling.png"), dpi=100)


def loop(spec, commit):
    """Loop gain and phase at every corner, switches and both followers in the loop."""
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    for corner in CORNERS:
        path = os.path.join(spec, "loop", corner, "loop_gain.dat")
        with open(path) as handle:
            rows = [[float(word) for word in line.split()] for line in handle
                    if line.strip() and not line.startswith("#")]
        if not rows:
            raise SystemExit(f"plots: {path} holds no data")
        frequencies = [row[0] for row in rows]
        top.semilogx(frequencies, [row[1] for row in rows], label=corner)
        bottom.semilogx(frequencies, [row[2] for row in rows], label=corner)
    top.axhline(0, color="0.5", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.set_title("Amplify-state loop (extracted core)")
    top.legend(fontsize=8)
    bottom.axhline(-180 + 55, color="red", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylim(-300, 30)
    stamp(bottom, commit)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "loop.png"), dpi=100)


def model_residue(spec, commit):
    """Model against transistors at the 32 levels, typical."""
    folder = os.path.join(spec, "model", "typical")
    with open(os.path.join(folder, "levels", "levels.dat")) as handle:
        transistors = [[float(word) for word in line.split()[:3]] for line in handle
                       if line.strip() and not line.startswith("#")]
    with open(os.path.join(folder, "levels_model.txt")) as handle:
        model = [[float(word) for word in line.split()[:3]] for line in handle if line.strip()]
    if len(transistors) != 32 or len(model) != 32:
        raise SystemExit("plots: the level record does not hold 32 levels")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    top.plot([row[0] for row in model], [row[2] for row in model], "-", color="0.6", label="model")
    top.plot([row[0] for row in transistors], [row[2] for row in transistors], "o", markersize=4,
             label="transistors")
    top.set_ylabel("residue (V)")
    top.set_title("Residue at 32 levels, typical")
    top.legend(fontsize=8)
    bottom.plot([row[0] for row in model], [(m[2] - t[2]) * 1e3 for m, t in zip(model, transistors)], "o-",
                markersize=4)
    bottom.axhline(1.0, color="red", linestyle="--", linewidth=0.8)
    bottom.axhline(-1.0, color="red", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("model - transistors (mV)")
    bottom.set_xlabel("input (V, differential)")
    stamp(bottom, commit)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "model_residue.png"), dpi=100)


def spectrum(spec, commit):
    """Output spectrum of the model's 2 MHz record at typical, dB against full scale."""
    import numpy

    path = os.path.join(spec, "model", "typical", "sine_2mhz.txt")
    with open(path) as handle:
        words = [float(line.split()[3]) for line in handle if line.strip()]
    if len(words) < 1024:
        raise SystemExit(f"plots: {path} is short")
    record = numpy.array(words) - numpy.mean(words)
    bins = numpy.abs(numpy.fft.rfft(record)) / (len(record) / 2)
    level = 20 * numpy.log10(numpy.maximum(bins, 1e-12) / 512.0)
    frequencies = numpy.arange(len(bins)) * 20.0 / len(record)
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(frequencies[1:], level[1:], linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-130, 5)
    axes.set_title(f"Model output, 2 MHz at -0.5 dBFS, {len(record)} points, typical")
    stamp(axes, commit)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "spectrum.png"), dpi=100)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: doc/plots.py RUN_SPEC_FOLDER COMMIT")
    spec, commit = sys.argv[1], sys.argv[2]
    settling(spec, commit)
    loop(spec, commit)
    model_residue(spec, commit)
    spectrum(spec, commit)


if __name__ == "__main__":
    main()
