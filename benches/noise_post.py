#!/usr/bin/env python3
# ==============================================================================
# noise_post.py  Conversion input noise from the int1 noise PSDs
# ==============================================================================
"""Turn the virtual-ground PSD of int1_noise into the input noise of a
conversion at N = 256 and N = 64.

This is an estimate built from .noise, since ngspice has no periodic noise
analysis. A cycle keeps the charge Cs (x - d Delta + v_g), so the amplifier's
noise enters each sample as the differential virtual ground v_g at the end of
phase 2. The wideband part of the v_g PSD is one sample's variance. The 1/f
part of v_g is correlated from sample to sample and passes through the
conversion's transfer function from 0.5 Hz up. Each sample also carries
4kT/Cs of switch noise and the charge that the virtual ground's current
noise puts on Cint in one cycle. That current shows as a/f^2 in the
input-referred PSD of v1, where a current density S_i gives a = S_i/(2 pi Cs)^2
and one cycle holds S_i T / 2 of charge, which is 2 pi^2 a T of input voltage.
"""

import math
import os
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
F_CLOCK = 1e6
F_LOW = 0.5
F_FIT = 1e3


# ------------------------------------------------------------------------------
# Conversion weights
# ------------------------------------------------------------------------------
def weights(n):
    """Weights W(k) = N - 1 - k of cycles k = 1 .. N-2, and M = (N-1)(N-2)/2."""
    k = np.arange(1, n - 1)
    w = (n - 1 - k).astype(float)
    m = (n - 1) * (n - 2) / 2.0
    return w, m


def transfer_power(freq, n):
    """|H(f)|^2 of the conversion, H(f) = sum W(k) exp(-j 2 pi f k T) / M."""
    w, m = weights(n)
    k = np.arange(1, n - 1)
    out = np.empty(len(freq))
    step = 4096
    for start in range(0, len(freq), step):
        f = freq[start:start + step]
        phase = np.exp(-2j * np.pi * np.outer(f, k) / F_CLOCK)
        out[start:start + step] = np.abs(phase @ w) ** 2 / m ** 2
    return out


# ------------------------------------------------------------------------------
# PSD parts
# ------------------------------------------------------------------------------
def check_psd(freq, psd, name):
    freq = np.asarray(freq, float)
    psd = np.asarray(psd, float)
    if freq.ndim != 1 or freq.shape != psd.shape or len(freq) < 2:
        raise ValueError(f"{name} PSD table is malformed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise ValueError(f"{name} PSD table holds non-finite values")
    if np.any(np.diff(freq) <= 0) or freq[0] > F_LOW or freq[-1] < 10 * F_CLOCK:
        raise ValueError(f"{name} PSD must rise in frequency and span 0.5 Hz to 10 MHz")
    if np.any(psd <= 0):
        raise ValueError(f"{name} PSD must be positive")
    return freq, psd


def floor_at_half_clock(freq, psd):
    return float(np.exp(np.interp(math.log(F_CLOCK / 2), np.log(freq), np.log(psd))))


def wideband_variance(freq, psd):
    """Sampled variance of the white part: the floor up to fclk/2, the PSD above."""
    floor = floor_at_half_clock(freq, psd)
    above = freq >= F_CLOCK / 2
    f_hi = np.concatenate(([F_CLOCK / 2], freq[above]))
    s_hi = np.concatenate(([floor], psd[above]))
    return floor * F_CLOCK / 2 + float(np.trapezoid(s_hi, f_hi))


def fit_excess(freq, psd):
    """Fit the excess over the floor on 0.5 Hz .. 1 kHz as a/f^2 + b/f."""
    floor = floor_at_half_clock(freq, psd)
    band = (freq >= F_LOW) & (freq <= F_FIT)
    if np.count_nonzero(band) < 3:
        raise ValueError("PSD has too few points between 0.5 Hz and 1 kHz")
    fb = freq[band]
    excess = np.clip(psd[band] - floor, 0.0, None)
    scale = np.maximum(excess, floor * 1e-3)
    basis = np.column_stack((1 / fb ** 2, 1 / fb)) / scale[:, None]
    coeff, _, _, _ = np.linalg.lstsq(basis, excess / scale, rcond=None)
    a, b = (max(float(c), 0.0) for c in coeff)
    return a, b


# ------------------------------------------------------------------------------
# Conversion noise
# ------------------------------------------------------------------------------
def conversion_noise(vg, v1, temp_c, cs, n):
    """Input noise (V rms) of one conversion of N cycles, with its parts.

    vg: (freq, PSD) of the differential virtual ground in phase 2 (V^2/Hz).
    v1: (freq, PSD) of v1 referred to the input, for the current noise.
    temp_c: temperature in C. cs: sampling capacitance per side (F).
    Returns a dict of V rms values (total, wideband, ktc, current, flicker)
    and the flicker density of v_g at 1 Hz (flicker_1hz, V/sqrt(Hz)).
    """
    freq_g, psd_g = check_psd(*vg, "v_g")
    freq_1, psd_1 = check_psd(*v1, "v1")
    if not cs > 0:
        raise ValueError("Cs must be positive")

    w, m = weights(n)
    gain_white = float(np.sum(w ** 2)) / m ** 2

    var_wide = wideband_variance(freq_g, psd_g)
    var_ktc = 4 * BOLTZMANN * (temp_c + 273.15) / cs
    a, _ = fit_excess(freq_1, psd_1)
    var_current = 2 * math.pi ** 2 * a / F_CLOCK

    # flicker of v_g through the conversion
    _, b = fit_excess(freq_g, psd_g)
    grid = np.geomspace(F_LOW, F_CLOCK / 2, 60000)
    var_flicker = float(np.trapezoid(b / grid * transfer_power(grid, n), grid))

    parts = {
        "wideband": var_wide * gain_white,
        "ktc": var_ktc * gain_white,
        "current": var_current * gain_white,
        "flicker": var_flicker,
    }
    result = {name: math.sqrt(value) for name, value in parts.items()}
    result["total"] = math.sqrt(sum(parts.values()))
    result["flicker_1hz"] = math.sqrt(b)
    return result


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
def read_psd(path):
    """Read a wrdata table: frequency and noise density (V/sqrt(Hz))."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] < 2:
        raise ValueError(f"{path}: expected two columns")
    return table[:, 0], table[:, 1] ** 2


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or temp is None:
        print("noise_post: SIGNOFF_DIR and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 2
    try:
        vg = read_psd(os.path.join(folder, "int1_noise_psd.txt"))
        v1 = read_psd(os.path.join(folder, "int1_noise_v1.txt"))
        with open(os.path.join(folder, "int1_noise_cs.txt")) as handle:
            cs = float(handle.read().split()[0])
        results = {n: conversion_noise(vg, v1, float(temp), cs, n) for n in (256, 64)}
    except (OSError, ValueError, IndexError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    print(f"noise_post: estimate from .noise plus kT/C, Cs {cs * 1e12:.4f} pF, {float(temp):g} C")
    print(f"flicker_1hz_uv = {results[256]['flicker_1hz'] * 1e6:.3f}")
    for n, parts in results.items():
        for name in ("flicker", "wideband", "ktc", "current"):
            print(f"vn{n}_{name}_uv = {parts[name] * 1e6:.3f}")
    print(f"vn256_uv = {results[256]['total'] * 1e6:.3f}")
    print(f"vn64_uv = {results[64]['total'] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
