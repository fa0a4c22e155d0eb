#!/usr/bin/env python3
# ==============================================================================
# noise_post.py  Conversion input noise from the int1 noise PSD
# ==============================================================================
"""Turn the input-referred PSD of int1_noise into the input noise of a
conversion at N = 256 and N = 64.

This is an estimate built from .noise, since ngspice has no periodic noise
analysis. Each cycle takes one sample of the amplifier noise and of the
switch kT/C noise. The white part of the PSD is folded into one sample
variance, and each sample reaches the result with the weight of its cycle.
The excess above the white floor below the clock rate is fitted on
0.5 Hz .. 1 kHz as a/f^2 + b/f. The b/f part is flicker noise and is passed
through the transfer function of the whole conversion from 0.5 Hz up. The
a/f^2 part is white current noise at the virtual ground (gate leakage of the
input pair), which .noise shows integrated on Cint as if it were an input
voltage. In the circuit that charge is integrated for one cycle, so it is
folded into the per-sample variance: a current density S_i gives S_i T / 2
of charge per cycle, which is 2 pi^2 a T of input voltage.
"""

import math
import os
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
F_CLOCK = 1e6
F_LOW = 0.5


def weights(n):
    """Weights W(k) = N - k - 1 of codes k = 1 .. N-2, and their sum M."""
    k = np.arange(1, n - 1)
    w = (n - k - 1).astype(float)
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


def log_interp(f_new, f, y):
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(y)))


def conversion_noise(freq, psd, temp_c, cs, n):
    """Input noise (V rms) of one conversion of N cycles.

    freq, psd: input-referred one-sided PSD (V^2/Hz) of the integrator.
    temp_c: temperature in C. cs: sampling capacitance per side (F).
    Returns (total, amplifier white, kT/C, virtual-ground current, flicker),
    each in V rms.
    """
    freq = np.asarray(freq, float)
    psd = np.asarray(psd, float)
    if freq.ndim != 1 or freq.shape != psd.shape or len(freq) < 2:
        raise ValueError("PSD table is malformed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise ValueError("PSD table holds non-finite values")
    if np.any(np.diff(freq) <= 0) or freq[0] > F_LOW or freq[-1] < 10 * F_CLOCK:
        raise ValueError("PSD must rise in frequency and span 0.5 Hz to 10 MHz")
    if np.any(psd <= 0) or cs <= 0:
        raise ValueError("PSD and Cs must be positive")

    w, m = weights(n)
    gain_white = float(np.sum(w ** 2)) / m ** 2

    # white floor, taken at half the clock rate
    floor = float(log_interp(np.array([F_CLOCK / 2]), freq, psd)[0])

    # sampled variance of the wideband part: floor up to fclk/2, PSD above
    above = freq >= F_CLOCK / 2
    f_hi = np.concatenate(([F_CLOCK / 2], freq[above]))
    s_hi = np.concatenate(([floor], psd[above]))
    var_white = floor * F_CLOCK / 2 + float(np.trapezoid(s_hi, f_hi))

    # kT/C of sampling and transfer, differential
    var_ktc = 4 * BOLTZMANN * (temp_c + 273.15) / cs

    # excess over the floor, fitted as a/f^2 + b/f by relative least squares
    band = (freq >= F_LOW) & (freq <= 1e3)
    if np.count_nonzero(band) < 3:
        raise ValueError("PSD has too few points between 0.5 Hz and 1 kHz")
    fb = freq[band]
    excess = np.clip(psd[band] - floor, 0.0, None)
    scale = np.maximum(excess, floor * 1e-3)
    basis = np.column_stack((1 / fb ** 2, 1 / fb)) / scale[:, None]
    coeff, _, _, _ = np.linalg.lstsq(basis, excess / scale, rcond=None)
    a, b = (max(float(c), 0.0) for c in coeff)

    # current noise at the virtual ground, one independent charge a cycle
    var_current = 2 * math.pi ** 2 * a / F_CLOCK

    # flicker through the conversion's transfer function
    grid = np.geomspace(F_LOW, F_CLOCK / 2, 60000)
    var_flicker = float(np.trapezoid(b / grid * transfer_power(grid, n), grid))

    total = math.sqrt((var_white + var_ktc + var_current) * gain_white + var_flicker)
    return (total, math.sqrt(var_white * gain_white), math.sqrt(var_ktc * gain_white),
            math.sqrt(var_current * gain_white), math.sqrt(var_flicker))


def read_psd(path):
    """Read the wrdata table: frequency and noise density (V/sqrt(Hz))."""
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
        freq, psd = read_psd(os.path.join(folder, "int1_noise_psd.txt"))
        with open(os.path.join(folder, "int1_noise_cs.txt")) as handle:
            cs = float(handle.read().split()[0])
        results = {n: conversion_noise(freq, psd, float(temp), cs, n) for n in (256, 64)}
    except (OSError, ValueError, IndexError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    print(f"noise_post: estimate from .noise plus kT/C, Cs {cs * 1e12:.4f} pF, {float(temp):g} C")
    for n, (total, white, ktc, current, flicker) in results.items():
        print(f"noise_post: N {n}: amplifier {white * 1e6:.2f} uV, kT/C {ktc * 1e6:.2f} uV, "
              f"gate current {current * 1e6:.2f} uV, flicker {flicker * 1e6:.2f} uV")
    print(f"vn256_uv = {results[256][0] * 1e6:.3f}")
    print(f"vn64_uv = {results[64][0] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
