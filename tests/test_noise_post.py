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
FREQ = np.geomspace(0.5, 1e9, 400)


def test_weights_match_the_conversion():
    # sqrt(sum W^2)/M is 0.0724 at N=256 and 0.146 at N=64
    for n, ratio in ((256, 0.0724), (64, 0.146)):
        w, m = noise_post.weights(n)
        assert len(w) == n - 2
        assert m == pytest.approx(np.sum(w))
        assert math.sqrt(np.sum(w ** 2)) / m == pytest.approx(ratio, abs=5e-4)


def test_transfer_passes_dc_and_falls_above_the_conversion_rate():
    power = noise_post.transfer_power(np.array([1e-3, 10 * 1e6 / 64]), 64)
    assert power[0] == pytest.approx(1.0, rel=1e-6)
    assert power[1] < 0.01


def test_white_floor_with_a_sharp_band_edge():
    # floor S0 up to 5 MHz, then far below: sampled variance S0 * 5 MHz
    s0 = 1e-16
    psd = np.where(FREQ <= 5e6, s0, s0 * 1e-12)
    total, white, ktc, current, flicker = noise_post.conversion_noise(FREQ, psd, 27.0, 2e-12, 256)
    w, m = noise_post.weights(256)
    gain = math.sqrt(np.sum(w ** 2)) / m
    assert white == pytest.approx(math.sqrt(s0 * 5e6) * gain, rel=0.03)
    assert ktc == pytest.approx(math.sqrt(4 * K * 300.15 / 2e-12) * gain, rel=1e-6)
    assert current < 0.01 * white and flicker < 0.01 * white
    assert total == pytest.approx(math.hypot(white, ktc), rel=0.01)


def test_ktc_follows_temperature_and_capacitance():
    psd = np.where(FREQ <= 5e6, 1e-18, 1e-30)
    cold = noise_post.conversion_noise(FREQ, psd, 0.0, 2.2e-12, 64)[2]
    hot = noise_post.conversion_noise(FREQ, psd, 70.0, 1.8e-12, 64)[2]
    assert hot / cold == pytest.approx(math.sqrt(343.15 / 273.15 * 2.2 / 1.8), rel=1e-6)


def test_flicker_is_weighted_by_the_conversion():
    # pure b/f excess: compare with a direct integral of b/f |H|^2
    floor, b = 1e-16, 1e-10
    psd = floor + b / FREQ
    result = noise_post.conversion_noise(FREQ, psd, 27.0, 2e-12, 64)
    grid = np.geomspace(0.5, 5e5, 200000)
    expected = math.sqrt(np.trapezoid(b / grid * noise_post.transfer_power(grid, 64), grid))
    assert result[4] == pytest.approx(expected, rel=0.05)
    assert result[3] < 0.05 * result[4]


def test_virtual_ground_current_is_folded_per_cycle():
    # a/f^2 from a white current S_i on Cs: one charge of S_i T/2 a cycle
    floor, cs, s_i = 1e-18, 2e-12, 1e-29
    a = s_i / (2 * math.pi * cs) ** 2
    psd = floor + a / FREQ ** 2
    result = noise_post.conversion_noise(FREQ, psd, 27.0, cs, 256)
    w, m = noise_post.weights(256)
    per_sample = math.sqrt(s_i * 1e-6 / 2) / cs
    assert result[3] == pytest.approx(per_sample * math.sqrt(np.sum(w ** 2)) / m, rel=0.05)
    assert result[4] < 0.2 * result[3]


@pytest.mark.parametrize("bad", ["short", "negative", "unsorted", "nan"])
def test_malformed_psd_is_refused(bad):
    psd = np.full(len(FREQ), 1e-16)
    freq = FREQ.copy()
    if bad == "short":
        freq, psd = freq[:1], psd[:1]
    elif bad == "negative":
        psd[10] = -1e-16
    elif bad == "unsorted":
        freq = freq[::-1]
    else:
        psd[5] = np.nan
    with pytest.raises(ValueError):
        noise_post.conversion_noise(freq, psd, 27.0, 2e-12, 256)


def run_script(folder, temp="27"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_TEMP", None)
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def write_case(folder, psd_text, cs_text="2e-12\n"):
    (folder / "int1_noise_psd.txt").write_text(psd_text)
    (folder / "int1_noise_cs.txt").write_text(cs_text)


def good_table():
    density = np.sqrt(np.where(FREQ <= 5e6, 1e-16, 1e-28))
    return "".join(f"{f:.8e} {d:.8e}\n" for f, d in zip(FREQ, density))


def test_script_prints_both_figures(tmp_path):
    write_case(tmp_path, good_table())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(figures) == {"vn256_uv", "vn64_uv"}
    assert float(figures["vn64_uv"]) > float(figures["vn256_uv"]) > 0


def test_missing_files_fail(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_garbled_table_fails(tmp_path):
    write_case(tmp_path, "frequency noise\nnot numbers here\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_garbled_capacitance_fails(tmp_path):
    write_case(tmp_path, good_table(), cs_text="\n")
    result = run_script(tmp_path)
    assert result.returncode != 0


def test_missing_temperature_fails(tmp_path):
    write_case(tmp_path, good_table())
    result = run_script(tmp_path, temp=None)
    assert result.returncode != 0
