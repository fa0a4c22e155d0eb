# ==============================================================================
# test_noise_post.py  Tests of the int1 noise post script
# ==============================================================================

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "noise_post.py"
spec = importlib.util.spec_from_file_location("noise_post", SCRIPT)
noise_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_post)

K = 1.380649e-23
T = 1e-6
FREQ = np.geomspace(0.5, 1e9, 400)
QUIET = FREQ, np.where(FREQ <= 5e6, 1e-24, 1e-36)

# sqrt(sum W(k)^2) / M, summed by hand for W(k) = N-1-k, k = 1..N-2
WHITE_GAIN = {256: 0.07238, 64: 0.14606}


# ------------------------------------------------------------------------------
# Independent references
# ------------------------------------------------------------------------------
def cosine_integral(x):
    """Ci(x) for x > 0: power series up to 20, asymptotic series above."""
    if x <= 20:
        total, term, k = 0.0, 1.0, 0
        while True:
            k += 1
            term *= -x * x / ((2 * k - 1) * (2 * k))
            total += term / (2 * k)
            if abs(term) < 1e-18:
                break
        return 0.5772156649015329 + math.log(x) + total
    f = g = 0.0
    term_f, term_g = 1.0 / x, 1.0 / x ** 2
    for k in range(8):
        f += term_f
        g += term_g
        term_f *= -(2 * k + 1) * (2 * k + 2) / x ** 2
        term_g *= -(2 * k + 2) * (2 * k + 3) / x ** 2
    return f * math.sin(x) - g * math.cos(x)


def flicker_variance_in_time(b, n, f_low=0.5, f_high=0.5e6):
    """Variance of sum W(k) v(kT) / M for v with PSD b/f on [f_low, f_high].

    Uses the autocorrelation R(tau) = b (Ci(2 pi f_high tau) - Ci(2 pi f_low tau)),
    summed over every pair of cycles, so no |H(f)|^2 appears.
    """
    k = np.arange(1, n - 1)
    w = n - 1 - k
    m = (n - 1) * (n - 2) / 2
    lag = np.arange(0, n - 2)
    corr = [b * math.log(f_high / f_low)]
    for step in lag[1:]:
        tau = step * T
        corr.append(b * (cosine_integral(2 * math.pi * f_high * tau)
                         - cosine_integral(2 * math.pi * f_low * tau)))
    total = 0.0
    for i in range(len(w)):
        for j in range(len(w)):
            total += w[i] * w[j] * corr[abs(i - j)]
    return total / m ** 2


def test_cosine_integral_reference():
    # Ci(1) = 0.337403922900968, Ci(30) = -0.033032417282071
    assert cosine_integral(1.0) == pytest.approx(0.337403922900968, abs=1e-12)
    assert cosine_integral(30.0) == pytest.approx(-0.033032417282071, abs=1e-9)


# ------------------------------------------------------------------------------
# Parts of the estimate
# ------------------------------------------------------------------------------
def test_weights_match_the_conversion():
    for n in (256, 64):
        w, m = noise_post.weights(n)
        assert len(w) == n - 2
        assert w[0] == n - 2 and w[-1] == 1
        assert m == pytest.approx(np.sum(w))
        assert math.sqrt(np.sum(w ** 2)) / m == pytest.approx(WHITE_GAIN[n], rel=1e-4)


def test_transfer_passes_dc_and_falls_above_the_conversion_rate():
    power = noise_post.transfer_power(np.array([1e-3, 10 * 1e6 / 64]), 64)
    assert power[0] == pytest.approx(1.0, rel=1e-6)
    assert power[1] < 0.01


@pytest.mark.parametrize("n", [256, 64])
@pytest.mark.parametrize("edge", [2e6, 5e6])
def test_white_virtual_ground_is_one_sample(n, edge):
    # S0 up to a sharp edge: one sample has variance S0 * edge
    s0 = 1e-16
    vg = FREQ, np.where(FREQ <= edge, s0, s0 * 1e-12)
    result = noise_post.conversion_noise(vg, QUIET, 27.0, 2e-12, n)
    assert result["wideband"] == pytest.approx(math.sqrt(s0 * edge) * WHITE_GAIN[n], rel=0.03)
    assert result["flicker"] < 0.01 * result["wideband"]
    assert result["current"] < 0.01 * result["wideband"]


def test_ktc_follows_temperature_and_capacitance():
    vg = FREQ, np.where(FREQ <= 5e6, 1e-18, 1e-30)
    cold = noise_post.conversion_noise(vg, QUIET, 0.0, 2.2e-12, 64)["ktc"]
    hot = noise_post.conversion_noise(vg, QUIET, 70.0, 1.8e-12, 256)["ktc"]
    assert cold == pytest.approx(math.sqrt(4 * K * 273.15 / 2.2e-12) * WHITE_GAIN[64], rel=1e-3)
    assert hot == pytest.approx(math.sqrt(4 * K * 343.15 / 1.8e-12) * WHITE_GAIN[256], rel=1e-3)


@pytest.mark.parametrize("n, ratio", [(256, 8.32), (64, 9.76)])
def test_flicker_matches_a_time_domain_sum(n, ratio):
    # v_g with b/f and a floor whose 1/f tail at fclk/2 is 1% of it
    b = (2.8e-6) ** 2
    floor = 100 * b / 5e5
    vg = FREQ, np.where(FREQ <= 5e6, floor, floor * 1e-12) + b / FREQ
    result = noise_post.conversion_noise(vg, QUIET, 27.0, 2e-12, n)
    expected = flicker_variance_in_time(b, n)
    assert expected == pytest.approx(ratio * b, rel=0.01)
    assert result["flicker"] ** 2 == pytest.approx(expected, rel=0.03)
    assert result["flicker_1hz"] == pytest.approx(2.8e-6, rel=0.01)


def test_virtual_ground_current_is_folded_per_cycle():
    # a white current S_i on Cs shows as S_i/(2 pi Cs f)^2 at the input.
    # One cycle holds a charge of variance S_i T / 2.
    cs, s_i = 2e-12, 1e-27
    v1 = FREQ, np.where(FREQ <= 5e6, 1e-16, 1e-28) + s_i / (2 * math.pi * cs * FREQ) ** 2
    vg = FREQ, np.where(FREQ <= 5e6, 1e-18, 1e-30)
    result = noise_post.conversion_noise(vg, v1, 27.0, cs, 256)
    per_sample = math.sqrt(s_i * T / 2) / cs
    assert result["current"] == pytest.approx(per_sample * WHITE_GAIN[256], rel=0.05)
    assert result["flicker"] < 0.1 * result["current"]


def test_total_adds_the_parts_in_power():
    vg = FREQ, np.where(FREQ <= 5e6, 4e-16, 4e-28) + 6e-12 / FREQ
    result = noise_post.conversion_noise(vg, QUIET, 27.0, 2e-12, 256)
    parts = [result[name] for name in ("wideband", "ktc", "current", "flicker")]
    assert result["total"] == pytest.approx(math.sqrt(sum(p * p for p in parts)), rel=1e-9)


@pytest.mark.parametrize("bad", ["short", "negative", "unsorted", "nan", "narrow"])
@pytest.mark.parametrize("which", ["vg", "v1"])
def test_malformed_psd_is_refused(bad, which):
    psd = np.full(len(FREQ), 1e-16)
    freq = FREQ.copy()
    if bad == "short":
        freq, psd = freq[:1], psd[:1]
    elif bad == "negative":
        psd[10] = -1e-16
    elif bad == "unsorted":
        freq = freq[::-1]
    elif bad == "nan":
        psd[5] = np.nan
    else:
        keep = freq <= 1e6
        freq, psd = freq[keep], psd[keep]
    good = FREQ, np.full(len(FREQ), 1e-16)
    vg, v1 = ((freq, psd), good) if which == "vg" else (good, (freq, psd))
    with pytest.raises(ValueError):
        noise_post.conversion_noise(vg, v1, 27.0, 2e-12, 256)


# ------------------------------------------------------------------------------
# Script in a run folder
# ------------------------------------------------------------------------------
def run_script(folder, temp="27"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_TEMP", None)
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def table(psd):
    return "".join(f"{f:.8e} {math.sqrt(p):.8e}\n" for f, p in zip(FREQ, psd))


def write_case(folder, vg_text=None, v1_text=None, cs_text="2e-12\n"):
    white = np.where(FREQ <= 5e6, 1e-16, 1e-28)
    (folder / "int1_noise_psd.txt").write_text(table(white) if vg_text is None else vg_text)
    (folder / "int1_noise_v1.txt").write_text(table(white) if v1_text is None else v1_text)
    (folder / "int1_noise_cs.txt").write_text(cs_text)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


def test_script_prints_the_figures(tmp_path):
    write_case(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert {"vn256_uv", "vn64_uv", "flicker_1hz_uv", "vn256_flicker_uv"} <= set(values)
    # 1e-16 V^2/Hz over 5 MHz is 22.36 uV a sample
    assert float(values["vn256_wideband_uv"]) == pytest.approx(22.36 * WHITE_GAIN[256], rel=0.03)
    assert float(values["vn64_uv"]) > float(values["vn256_uv"]) > 0


def test_missing_files_fail(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_v1_table_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "int1_noise_v1.txt").unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_garbled_table_fails(tmp_path):
    write_case(tmp_path, vg_text="frequency noise\nnot numbers here\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_garbled_capacitance_fails(tmp_path):
    write_case(tmp_path, cs_text="\n")
    result = run_script(tmp_path)
    assert result.returncode != 0


def test_missing_temperature_fails(tmp_path):
    write_case(tmp_path)
    result = run_script(tmp_path, temp=None)
    assert result.returncode != 0
