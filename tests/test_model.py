# ------------------------------------------------------------------------------
# test_model.py  Tests of the model bench's measurements and the model
# ------------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import model  # noqa: E402

SUM_DECK = (ROOT / "spice" / "gincr_sum.sp").read_text()


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------
COUNT = model.SINE_CONVERSIONS
CYCLES = model.SINE_CYCLES


def tone(amplitude, cycles, phase=0.3, count=COUNT):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) + phase)


@pytest.mark.parametrize("amplitude, sigma", [(0.4, 10e-6), (0.2, 10e-6), (0.4, 40e-6)])
def test_sndr_of_a_sine_in_white_noise(amplitude, sigma):
    # one draw of 7813 samples spreads the noise power by 1.6%, 0.07 dB
    expected = 10 * math.log10(amplitude ** 2 / 2 / sigma ** 2)
    noise = np.random.default_rng(3).normal(0.0, sigma, COUNT)
    assert model.sndr_db(tone(amplitude, CYCLES) + noise, CYCLES) == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("harmonic, expected", [(0.4e-3, 60.0), (0.8e-3, 53.979)])
def test_sndr_counts_a_harmonic(harmonic, expected):
    # 20 log10(0.4 / harmonic), no noise
    samples = tone(0.4, CYCLES) + tone(harmonic, 2 * CYCLES, phase=1.1)
    assert model.sndr_db(samples, CYCLES) == pytest.approx(expected, abs=0.02)


def test_sndr_counts_a_drift_inside_the_dc_lobe():
    # three cycles over the record, where a windowed FFT's DC lobe lies: 80 dB
    drift = tone(40e-6, 3 / COUNT, phase=0.7)
    assert model.sndr_db(tone(0.4, CYCLES) + drift, CYCLES) == pytest.approx(80.0, abs=0.05)


def test_sndr_ignores_an_offset():
    noise = np.random.default_rng(4).normal(0.0, 10e-6, COUNT)
    plain = model.sndr_db(tone(0.4, CYCLES) + noise, CYCLES)
    assert model.sndr_db(tone(0.4, CYCLES) + noise + 0.01, CYCLES) == pytest.approx(plain, abs=0.01)


def test_sndr_at_the_wrong_frequency_is_poor():
    noise = np.random.default_rng(5).normal(0.0, 10e-6, COUNT)
    assert model.sndr_db(tone(0.4, CYCLES) + noise, CYCLES * 1.01) < 20


@pytest.mark.parametrize("samples, cycles", [([], CYCLES), (None, CYCLES), ([0.1] * 20, CYCLES),
                                             ([0.0, math.nan] * 512, CYCLES),
                                             (["0.1", "a"] * 512, CYCLES),
                                             (np.zeros((2, 512)), CYCLES),
                                             (np.ones(1024), CYCLES),
                                             (tone(0.4, CYCLES), 0.0), (tone(0.4, CYCLES), 0.5),
                                             (tone(0.4, CYCLES), "fast")])
def test_sndr_refuses_missing_or_broken_input(samples, cycles):
    with pytest.raises(model.ModelError):
        model.sndr_db(samples, cycles)


# ------------------------------------------------------------------------------
# INL
# ------------------------------------------------------------------------------
def test_inl_of_a_bowed_curve():
    # For c x^2 on n even steps across +-a, the least-squares line is the mean
    # c a^2 (n+1)/(3(n-1)), so the worst distance is at the ends.
    a, n, c = 0.4, 64, 1e-3
    levels = np.linspace(-a, a, n)
    mean = a ** 2 * (n + 1) / (3 * (n - 1))
    expected = c * max(a ** 2 - mean, mean)
    for sign in (1, -1):
        measured = 1.002 * levels - 3e-3 + sign * c * levels ** 2
        assert model.inl_volts(levels, measured) == pytest.approx(expected, rel=1e-6)


def test_inl_worst_end_in_both_orders():
    # The sign of the cubic moves the worst point to the other end, and the
    # size must depend neither on it nor on the order of the levels.
    levels = np.linspace(-0.4, 0.4, 64)
    bent = levels + 1e-3 * levels ** 3 + 2e-4 * levels ** 2
    mirrored = levels - 1e-3 * levels ** 3 + 2e-4 * levels ** 2
    forward = model.inl_volts(levels, bent)
    assert model.inl_volts(levels[::-1], bent[::-1]) == pytest.approx(forward, rel=1e-9)
    assert model.inl_volts(levels, mirrored) == pytest.approx(forward, rel=1e-9)


def test_inl_of_a_straight_line_is_zero():
    levels = np.linspace(-0.4, 0.4, 64)
    assert model.inl_volts(levels, 0.99 * levels + 1e-3) < 1e-12


@pytest.mark.parametrize("levels, measured", [([0.1, 0.2], [0.1, 0.2]),
                                              ([0.1, 0.2, 0.3], [0.1, 0.2]),
                                              ([0.1, 0.2, 0.3], [0.1, math.nan, 0.3])])
def test_inl_refuses_short_or_broken_input(levels, measured):
    with pytest.raises(model.ModelError):
        model.inl_volts(levels, measured)


# ------------------------------------------------------------------------------
# Integrator figures
# ------------------------------------------------------------------------------
def run_integrator(a, g, offset, drive):
    values = [0.0]
    for u in drive:
        values.append(a * values[-1] + g * (u + offset))
    return values[:-1], values[1:]


def test_fit_recovers_gain_leakage_and_offset():
    drive = [0.5, 0, 0, 0, 0, -0.5, -0.5, 0, 0, 0, 0]
    before, after = run_integrator(0.9988, 0.4963, -2.5e-6, drive)
    leak, gain, offset = model.fit_integrator(before, after, drive)
    assert leak == pytest.approx(1.2e-3, rel=1e-6)
    assert gain == pytest.approx(0.4963, rel=1e-9)
    assert offset == pytest.approx(-2.5e-6, rel=1e-6)


def test_fit_keeps_the_sign_of_a_doubled_gain():
    drive = [0.15, 0, 0, 0, 0, -0.15, -0.15, 0, 0, 0, 0]
    before, after = run_integrator(0.998, 2.0, 0.0, drive)
    assert model.fit_integrator(before, after, drive)[1] == pytest.approx(2.0)
    before, after = run_integrator(0.998, -1.0, 0.0, drive)
    assert model.fit_integrator(before, after, drive)[1] == pytest.approx(-1.0)


def test_fit_refuses_a_run_that_fixes_nothing():
    with pytest.raises(model.ModelError):
        model.fit_integrator([0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0])
    with pytest.raises(model.ModelError):
        model.fit_integrator([0, 1], [1, 2], [1, 1])


def test_settle_error_of_a_single_pole():
    # band^(window / t_settle) for a pole that reaches band at t_settle
    assert model.settle_error(100.0, 1e-3, 435.0) == pytest.approx(1e-3 ** 4.35, rel=1e-9)
    assert model.settle_error(435.0, 1e-2, 435.0) == pytest.approx(1e-2)
    with pytest.raises(model.ModelError):
        model.settle_error(-5.0, 1e-3, 435.0)


def test_settled_figures_reproduce_the_measured_update():
    leak, gain, error = 1e-3, 0.5, 0.01
    leak_settled, gain_settled = model.settled(leak, gain, error)
    v_old, u = 0.2, 0.1
    target = (1 - leak_settled) * v_old + gain_settled * u
    assert target - error * (target - v_old) == pytest.approx((1 - leak) * v_old + gain * u)


# ------------------------------------------------------------------------------
# Summing network and parameter files
# ------------------------------------------------------------------------------
def test_summing_gains_of_the_netlist():
    assert model.summing_gains(SUM_DECK) == pytest.approx((4.0, 2.0))
    fewer = SUM_DECK.replace("xc1p4  sump  l1p", "* xc1p4  sump  l1p").replace(
        "xc1n4  sumn  l1n", "* xc1n4  sumn  l1n")
    assert model.summing_gains(fewer) == pytest.approx((3.0, 2.0))


def test_summing_gains_refuse_a_netlist_without_the_block():
    with pytest.raises(model.ModelError):
        model.summing_gains("* nothing here\n")


def test_swing_is_the_smaller_extreme_in_both_orders():
    rising = [-0.25, 0.0, 0.25, 0.5, 0.52, 0.52]
    falling = [0.52, 0.27, 0.02, -0.23, -0.48, -0.56, -0.56]
    assert model.swing(rising, falling) == pytest.approx(0.52)
    mirrored_rising = [-0.25, 0.0, 0.25, 0.5, 0.6, 0.6]
    mirrored_falling = [0.6, 0.35, 0.1, -0.15, -0.4, -0.48, -0.48]
    assert model.swing(mirrored_rising, mirrored_falling) == pytest.approx(0.48)


@pytest.mark.parametrize("rising, falling", [
    ([-0.25, 0.0, 0.25, 0.5, 0.75], [0.75, 0.5, 0.3, 0.3]),      # never clips going up
    ([0.0, -0.25, -0.5, -0.5], [-0.5, -0.75, -0.8, -0.8]),       # steps the wrong way
    ([0.0, 0.25, 0.5, 0.5], [0.5, 0.25, 0.2, 0.2]),             # clips above zero
    ([0.0, 0.25, 0.5], [0.5, -0.25, -0.5, -0.5]),               # too short
    ([0.0, 0.25, math.nan, 0.5], [0.5, 0.25, -0.5, -0.5]),
    ([0.0, 0.25, "high", 0.5], [0.5, 0.25, -0.5, -0.5]),
])
def test_swing_refuses_a_run_that_did_not_clip_or_is_broken(rising, falling):
    with pytest.raises(model.ModelError):
        model.swing(rising, falling)


def test_noise_figures_per_sample():
    # sqrt(sum W^2)/M = 0.07238 at N = 256, summed by hand
    parts = {"wideband": 3e-6, "ktc": 4e-6, "current": 0.0, "flicker_1hz": 2.5e-6}
    figures = model.noise_figures(parts)
    assert figures["noise_white"] == pytest.approx(5e-6 / 0.07238, rel=1e-3)
    assert figures["flicker_1hz"] == 2.5e-6


def nominal():
    figures = {name: 0.0 for name in model.FIGURES}
    figures.update(int1_gain=0.5, int2_gain=1.0, sum_v1=4.0, sum_v2=2.0,
                   noise_white=100e-6, flicker_1hz=2e-6, int1_swing=0.5, int2_swing=0.5)
    for i in range(1, 9):
        figures[f"threshold_{i}"] = (i - 4.5) * model.DELTA
    return figures


def test_parameter_file_round_trip(tmp_path):
    model.write_params(tmp_path / "p.txt", nominal())
    assert model.read_params(tmp_path / "p.txt") == pytest.approx(nominal())


@pytest.mark.parametrize("text", ["int1_gain 0.5\n", "int1_gain half\n", "gain 0.5\n"])
def test_parameter_file_missing_or_garbled(tmp_path, text):
    lines = "".join(f"{k} {v}\n" for k, v in nominal().items() if k != "int1_gain")
    (tmp_path / "p.txt").write_text(lines + text if text != "int1_gain 0.5\n" else lines)
    with pytest.raises(model.ModelError):
        model.read_params(tmp_path / "p.txt")


def test_write_refuses_a_missing_figure(tmp_path):
    figures = nominal()
    del figures["threshold_8"]
    with pytest.raises(model.ModelError):
        model.write_params(tmp_path / "p.txt", figures)


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def ideal_code(x, n):
    return x * 4 * model.weight_sum(n) / model.VREF


def test_nominal_model_converts_dc(tmp_path):
    inputs = [-0.3, 0.0, 0.3, 0.39]
    codes = model.dc_codes(64, inputs, tmp_path, None)
    for x, code in zip(inputs, codes):
        assert abs(code - ideal_code(x, 64)) < 2


def test_model_with_corner_file_converts_dc(tmp_path):
    figures = nominal()
    figures["int2_gain"] = 0.99
    model.write_params(tmp_path / "p.txt", figures)
    codes = model.dc_codes(64, [-0.3, 0.3], tmp_path, tmp_path / "p.txt")
    assert codes[0] < 0 < codes[1]
    assert abs(codes[1] - ideal_code(0.3, 64)) < 2


def test_model_clamps_over_range_inputs_and_recovers(tmp_path):
    # full scale is 4 M = 7812 at N = 64, and the integrators reset between
    # conversions, so 0.1 V after 0.6 V reads as ever
    figures = nominal()
    figures.update(int1_swing=0.3, int2_swing=0.2)
    model.write_params(tmp_path / "p.txt", figures)
    inputs = [0.45, 0.6, -0.6, 0.1]
    codes, peaks = model.run_model(tmp_path, "over", tmp_path / "p.txt", 64, levels=inputs,
                                   noise=False, mismatch=0.0)
    assert abs(codes[0] - ideal_code(0.45, 64)) < 2
    assert codes[1:3] == [7812, -7812]
    assert abs(codes[3] - ideal_code(0.1, 64)) < 2
    assert peaks["v1_peak"] == pytest.approx(0.3)
    assert peaks["v2_peak"] == pytest.approx(0.2)

    # without the clamp the first integrator runs far past it
    figures.update(int1_swing=10.0, int2_swing=10.0)
    model.write_params(tmp_path / "p.txt", figures)
    _, peaks = model.run_model(tmp_path, "free", tmp_path / "p.txt", 64, levels=inputs,
                               noise=False, mismatch=0.0)
    assert peaks["v1_peak"] > 1.0


def test_verilator_and_icarus_give_the_same_output(tmp_path):
    # The model bench runs the model in Verilator; the logic and flow benches
    # run it in Icarus. A short sine with noise, DAC mismatch and Smart-DEM on,
    # from a corner file with a leaky, offset second integrator, must write
    # the same codes and peaks in both.
    figures = nominal()
    figures.update(int2_leak=0.01, int2_offset=2e-3, int1_settle_error=1e-3)
    model.write_params(tmp_path / "p.txt", figures)
    sine = (0.35, 0.05 * model.F_CLOCK / 64, 12)
    codes, peaks = model.run_model(tmp_path, "v", tmp_path / "p.txt", 64, sine=sine)
    assert len(set(codes)) == 12

    image = tmp_path / "i.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    f"-DMODEL_PARAMS=\"{tmp_path / 'p.txt'}\""]
                   + [str(ROOT / source) for source in model.SOURCES], check=True)
    subprocess.run(["vvp", "-n", str(image), f"+out={tmp_path / 'i.txt'}", "+n=64",
                    f"+amplitude={sine[0]}", f"+frequency={sine[1]}", f"+conversions={sine[2]}"],
                   check=True, capture_output=True)
    assert (tmp_path / "i.txt").read_text() == (tmp_path / "v.txt").read_text()


def test_model_refuses_a_swing_of_zero(tmp_path):
    figures = nominal()
    figures["int2_swing"] = 0.0
    model.write_params(tmp_path / "p.txt", figures)
    with pytest.raises(model.ModelError, match="swing"):
        model.dc_codes(64, [0.1], tmp_path, tmp_path / "p.txt")


def test_model_refuses_a_file_that_lacks_a_figure(tmp_path):
    lines = "".join(f"{k} {v}\n" for k, v in nominal().items() if k != "sum_v2")
    (tmp_path / "p.txt").write_text(lines)
    with pytest.raises(model.ModelError, match="sum_v2"):
        model.dc_codes(64, [0.1], tmp_path, tmp_path / "p.txt")


def test_model_refuses_a_garbled_file(tmp_path):
    lines = "".join(f"{k} {v}\n" for k, v in nominal().items()) + "int1_leak\n"
    (tmp_path / "p.txt").write_text(lines)
    with pytest.raises(model.ModelError):
        model.dc_codes(64, [0.1], tmp_path, tmp_path / "p.txt")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("argv", [["model.py", "dc", "65", "0.1"], ["model.py", "dc", "64", "zero"],
                                  ["model.py", "dc", "64"], ["model.py", "sweep"]])
def test_command_line_refuses_bad_arguments(argv):
    assert model.main(argv) == 1


def test_bench_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["model.py"]) == 1
    assert model.main(["model.py", "dc", "64", "0.1"]) == 1
