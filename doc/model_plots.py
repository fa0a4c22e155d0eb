#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_plots.py  Datasheet plots from a model bench run
# ------------------------------------------------------------------------------
"""Usage: model_plots.py RUN_FOLDER DOC_FOLDER

RUN_FOLDER is the run folder of the model bench at one corner, which holds
sndr.txt, inl_uv.txt, inl_fixed_uv.txt and their level files.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import model  # noqa: E402

N = 256
RATE = model.F_CLOCK / N


def codes(folder, name):
    path = Path(folder, f"{name}.txt")
    levels = Path(folder, f"{name}_levels.txt")
    count = len(levels.read_text().split()) if levels.exists() else model.SINE_CONVERSIONS
    values, _ = model.read_model_output(path, count)
    return np.array([model.code_volts(code, N) for code in values])


def spectrum(folder, target):
    volts = codes(folder, "sndr")
    window = np.kaiser(len(volts), 20.0)
    power = np.abs(np.fft.rfft((volts - volts.mean()) * window)) ** 2
    full_scale = (model.SINE_PEAK * window.sum() / 2) ** 2
    frequency = np.arange(len(power)) * RATE / len(volts)

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), lw=0.7)
    axes.set_xscale("log")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dB re 0.4 V peak)")
    axes.set_title(f"Model output, N = 256, SNDR {model.sndr_db(volts, model.SINE_CYCLES):.1f} dB")
    axes.set_ylim(-180, 10)
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def inl(folder, target):
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for name, label in (("inl_fixed_uv", "fixed selection"), ("inl_uv", "Smart-DEM")):
        levels = np.array([float(value) for value in
                           Path(folder, f"{name}_levels.txt").read_text().split()])
        volts = codes(folder, name)
        slope, intercept = np.polyfit(levels, volts, 1)
        error = 1e6 * (volts - (slope * levels + intercept))
        axes.plot(levels, error, marker=".", ms=3, lw=0.7,
                  label=f"{label}, {np.max(np.abs(error)):.1f} uV")
    axes.set_xlabel("Input (V)")
    axes.set_ylabel("INL (uV)")
    axes.set_title("Model DC INL, N = 256, 0.2% element mismatch")
    axes.legend(fontsize=8)
    axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    folder, doc = Path(argv[1]), Path(argv[2])
    try:
        spectrum(folder, doc / "model_spectrum.png")
        inl(folder, doc / "model_inl.png")
    except (OSError, ValueError, model.ModelError) as error:
        print(f"model_plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
