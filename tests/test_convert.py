# ------------------------------------------------------------------------------
# test_convert.py  Tests of the conversion bench's arithmetic
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import convert  # noqa: E402

VDD = 1.2


def levels(code):
    word = code & ((1 << 18) - 1)
    return [VDD if word >> bit & 1 else 0.0 for bit in range(17, -1, -1)]


# ------------------------------------------------------------------------------
# Result arithmetic
# ------------------------------------------------------------------------------
def test_weight_sums_of_both_modes():
    assert convert.weight_sum(64) == 1953
    assert convert.weight_sum(256) == 32385


def test_decode_signed_codes():
    assert convert.decode(levels(4687), VDD) == 4687
    assert convert.decode(levels(-4687), VDD) == -4687
    assert convert.decode(levels(-1), VDD) == -1
    assert convert.decode(levels(129540), VDD) == 129540


def test_decode_rejects_a_level_between_rails():
    bits = levels(5)
    bits[3] = 0.6
    with pytest.raises(convert.ConversionError):
        convert.decode(bits, VDD)


def test_decode_rejects_a_short_word():
    with pytest.raises(convert.ConversionError):
        convert.decode(levels(5)[1:], VDD)


def test_volts_full_scale():
    assert convert.volts(4 * 1953, 64) == pytest.approx(0.5)
    assert convert.volts(-129540, 256) == pytest.approx(-0.5)


def test_error_of_the_nearest_codes_at_n64():
    # 0.3 V is 4687.2 codes at N = 64, so the nearest code is 12.8 uV low
    codes = {"xm": -4687, "x0": 0, "xp": 4687}
    assert convert.error_mv(codes, 64) == pytest.approx(0.0128, abs=1e-4)


def test_error_removes_the_zero_code():
    codes = {"xm": -4687 + 300, "x0": 300, "xp": 4687 + 300}
    assert convert.error_mv(codes, 64) == pytest.approx(0.0128, abs=1e-4)


def test_error_takes_the_worse_side_in_both_orders():
    high_positive = {"xm": -4687, "x0": 0, "xp": 4687 + 10}
    high_negative = {"xm": -4687 - 10, "x0": 0, "xp": 4687}
    step = 10 * 0.5 / (4 * 1953) * 1e3
    assert convert.error_mv(high_positive, 64) == pytest.approx(step - 0.0128, abs=1e-4)
    assert convert.error_mv(high_negative, 64) == pytest.approx(step - 0.0128, abs=1e-4)
    swapped = {"xm": 4687, "x0": 0, "xp": -4687}
    assert convert.error_mv(swapped, 64) > 500


def test_error_needs_all_three_codes():
    with pytest.raises(convert.ConversionError):
        convert.error_mv({"xm": -4687, "xp": 4687}, 64)


def test_model_difference_at_n64():
    # 3 LSB of 64.0 uV at -0.3 V is the largest difference
    codes = {"xm": -4687, "x0": 0, "xp": 4687}
    model = {"xm": -4690, "x0": 1, "xp": 4687}
    assert convert.model_diff_mv(codes, model, 64) == pytest.approx(0.192, abs=1e-3)


def test_model_difference_takes_the_worse_input_in_both_orders():
    codes = {"xm": -4687, "x0": 0, "xp": 4687}
    assert convert.model_diff_mv(codes, {"xm": -4686, "x0": 0, "xp": 4692}, 64) == \
        pytest.approx(0.320, abs=1e-3)
    assert convert.model_diff_mv(codes, {"xm": -4692, "x0": 0, "xp": 4686}, 64) == \
        pytest.approx(0.320, abs=1e-3)
    # the sign of the difference does not matter
    assert convert.model_diff_mv(codes, {"xm": -4682, "x0": 0, "xp": 4687}, 64) == \
        pytest.approx(0.320, abs=1e-3)


def test_model_difference_needs_every_input():
    codes = {"xm": -4687, "x0": 0, "xp": 4687}
    with pytest.raises(convert.ConversionError):
        convert.model_diff_mv(codes, {"xm": -4687, "xp": 4687}, 64)
    with pytest.raises(convert.ConversionError):
        convert.model_diff_mv({"x0": 0}, codes, 64)


def test_power_sign_and_scale():
    assert convert.power_uw(-100e-6, 1.2) == pytest.approx(120.0)


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------
def test_read_log_takes_measures():
    text = "t_done              =  7.753e-05\nb_r0 = 1.2 targ= 3\ngincr_done\n"
    values = convert.read_log(text)
    assert values["t_done"] == pytest.approx(7.753e-05)
    assert values["b_r0"] == pytest.approx(1.2)


@pytest.mark.parametrize("text", [
    "t_done = 1e-6\n",
    "Error: measure b_r0 failed\ngincr_done\n",
    "doAnalyses: TRAN:  Timestep too small\ngincr_done\n",
])
def test_read_log_rejects_broken_runs(text):
    with pytest.raises(convert.ConversionError):
        convert.read_log(text)


def test_reset_levels_pick_the_worst_in_both_orders():
    def run(cm, tail):
        values = {}
        for cycle in convert.PROBE_CYCLES:
            values.update({f"vcmi_{cycle}": 0.3, f"ota1_vgp_{cycle}": 0.3 + cm, f"ota1_vgn_{cycle}": 0.3 + cm,
                           f"ota1_tail_{cycle}": tail, f"ota2_vgp_{cycle}": 0.3, f"ota2_vgn_{cycle}": 0.3,
                           f"ota2_tail_{cycle}": 0.9})
        return values
    for order in ((0.005, -0.012), (-0.012, 0.005)):
        runs = {"xm": run(order[0], 0.95), "x0": run(order[1], 0.85)}
        levels_found = convert.reset_levels(runs, 1.2)
        assert levels_found["ota1_cm_mv"] == pytest.approx(-12.0)
        assert levels_found["ota1_vsd_min_v"] == pytest.approx(0.25)


def test_main_fails_without_signoff_environment():
    process = subprocess.run([sys.executable, str(ROOT / "benches/convert.py"), "64"], cwd=ROOT,
                             env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert process.returncode != 0
    assert " = " not in process.stdout


# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------
DIVIDER = ("divider\nv1 a 0 1\nr1 a b {top}\nr2 b 0 3k\n"
           ".control\nop\nprint v(b)\n.endc\n.end\n")


def test_runs_return_each_log(tmp_path):
    # 1 V over 1k and 3k gives 0.75 V, over 3k and 3k gives 0.5 V.
    logs = convert.run_decks(tmp_path, {"one": DIVIDER.format(top="1k"),
                                        "two": DIVIDER.format(top="3k")})
    assert set(logs) == {"one", "two"}
    assert "v(b) = 7.500000e-01" in logs["one"]
    assert "v(b) = 5.000000e-01" in logs["two"]
    assert (tmp_path / "two" / "run.sp").exists()


def test_failed_run_raises(tmp_path):
    broken = "broken\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(convert.ConversionError, match="exited 1 on bad"):
        convert.run_decks(tmp_path, {"good": DIVIDER.format(top="1k"), "bad": broken})


# ------------------------------------------------------------------------------
# Time-step guard
# ------------------------------------------------------------------------------
def guard_points(tmp_path, settings="deck"):
    """Accepted time points of a deck that holds the guard and nothing else."""
    deck = "\n".join(["guard alone", *convert.guard_lines(settings),
                      ".control", "tran 20n 2.2u 0 20n", f"wrdata {tmp_path}/points v(guard)",
                      ".endc", ".end"]) + "\n"
    logs = convert.run_decks(tmp_path, {"guard": deck})
    assert "timestep too small" not in logs["guard"].lower()
    times = [float(line.split()[0]) * 1e9 for line in (tmp_path / "points").read_text().split("\n")
             if line.strip()]
    return sorted(times)


def test_guard_puts_a_point_every_2ns_across_the_window_of_both_periods(tmp_path):
    times = guard_points(tmp_path)
    for period in (0, 1000):
        # every corner from 510 to 560 ns is a time point, and no step there exceeds 2 ns
        for corner in range(510, 561, 2):
            assert min(abs(t - period - corner) for t in times) < 1e-3
        inside = [t for t in times if period + 510 <= t <= period + 560]
        assert max(b - a for a, b in zip(inside, inside[1:])) <= 2.0 + 1e-6
        # away from the window the 20 ns step limit alone sets the points
        outside = [t for t in times if period + 600 <= t <= period + 990]
        assert max(b - a for a, b in zip(outside, outside[1:])) > 15


def test_reference_settings_have_no_guard(tmp_path):
    assert convert.guard_lines("reference") == []


def test_converter_decks_carry_the_guard_of_their_settings():
    deck = convert.circuit(64, 0.3, "h.spice", "n.spice", ROOT, "deck")
    reference = convert.circuit(64, 0.3, "h.spice", "n.spice", ROOT, "reference")
    assert set(convert.guard_lines("deck")) <= set(deck)
    assert not any(line.startswith("vguard") for line in reference)


@pytest.mark.parametrize("guard", [(900, 1100, 2), (560, 510, 2), (510, 560, 0), (-5, 20, 2)])
def test_guard_refuses_a_window_outside_one_period(monkeypatch, guard):
    monkeypatch.setitem(convert.SETTINGS, "deck", dict(convert.SETTINGS["deck"], guard_ns=guard))
    with pytest.raises(convert.ConversionError, match="guard window"):
        convert.guard_lines("deck")
