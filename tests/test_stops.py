# ------------------------------------------------------------------------------
# test_stops.py  Tests of the stop deck's levels and log reading
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stops  # noqa: E402


def pwl_value(text, time_ns):
    """Value of a pwl(...) source at a time, by linear interpolation."""
    words = text[len("pwl("):-1].split()
    points = [(float(words[i][:-1]), float(words[i + 1])) for i in range(0, len(words), 2)]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time_ns <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time_ns - t0) / (t1 - t0)
    return points[-1][1]


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------
def test_levels_repeat_for_a_seed_and_differ_between_seeds():
    assert stops.levels(3, 50) == stops.levels(3, 50)
    assert stops.levels(3, 50) != stops.levels(4, 50)
    assert len(stops.levels(3, 50)) == 50


def test_levels_stay_within_the_span_and_use_it():
    values = [value for pair in stops.levels(1, 2000) for value in pair]
    assert max(abs(value) for value in values) <= 0.15
    assert max(values) > 0.14 and min(values) < -0.14


def test_sides_carry_the_level_around_the_common_mode():
    # Cycle 0 holds +0.1 V until 700 ns, cycle 1 holds -0.05 V from 710 ns.
    values = [0.1, -0.05, 0.12]
    plus, minus = stops.pwl(values, +1), stops.pwl(values, -1)
    assert pwl_value(plus, 500) - pwl_value(minus, 500) == pytest.approx(0.1)
    assert pwl_value(plus, 1500) - pwl_value(minus, 1500) == pytest.approx(-0.05)
    assert pwl_value(plus, 2500) - pwl_value(minus, 2500) == pytest.approx(0.12)
    assert (pwl_value(plus, 1500) + pwl_value(minus, 1500)) / 2 == pytest.approx(0.3)
    assert pwl_value(plus, 699) == pytest.approx(0.35)
    assert pwl_value(plus, 710) == pytest.approx(0.275)


def test_pwl_needs_levels():
    with pytest.raises(stops.StopError):
        stops.pwl([], +1)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_settings_are_the_converter_decks(monkeypatch):
    monkeypatch.setitem(stops.convert.SETTINGS, "deck", {"options": "klu reltol=1e-3", "max_step_ns": 5,
                                                          "guard_ns": (520, 524, 2)})
    monkeypatch.setitem(stops.convert.SETTINGS, "reference", {"options": "klu", "max_step_ns": 20})
    deck, stop = stops.deck(1, "deck", "h.spice", "n.spice", ROOT, cycles=10)
    assert stop == pytest.approx(11.0)
    assert ".options klu reltol=1e-3" in deck
    assert "tran 5n 11.0u 0 5n uic" in deck
    assert "vguard guard 0 pwl(0 0 520n 0 522n 1 524n 0 1000n 0) r=0" in deck
    reference, _ = stops.deck(1, "reference", "h.spice", "n.spice", ROOT, cycles=10)
    assert "reltol" not in reference and ".options klu" in reference
    assert "tran 20n 11.0u 0 20n uic" in reference
    assert "vguard" not in reference


def test_deck_rejects_unknown_settings():
    with pytest.raises(stops.StopError):
        stops.deck(1, "fast", "h.spice", "n.spice", ROOT)


def test_arguments():
    assert stops.arguments([]) == ("deck", 300, [1, 2, 3, 4])
    assert stops.arguments(["reference", "--cycles", "20", "7", "9"]) == ("reference", 20, [7, 9])
    for bad in (["fast"], ["deck", "--cycles"], ["deck", "--cycles", "x"], ["deck", "a"]):
        with pytest.raises(stops.StopError):
            stops.arguments(bad)


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------
STOPPED = """doAnalyses: TRAN:  Timestep too small; time = 1.435300e-04, timestep = 1.25e-19: trouble with node "xclk.n30"
tran simulation(s) aborted
last_time = 1.4353e-04
gincr_stops_done
"""
FINISHED = "last_time = 3.01e-04\ngincr_stops_done\n"


def test_stopped_run_and_its_place_in_the_cycle():
    result = stops.read_stop(STOPPED, 301.0)
    assert result == {"finished": False, "stop_us": pytest.approx(143.53)}
    assert stops.into_cycle_ns(result["stop_us"]) == pytest.approx(530.0)


def test_stop_without_a_time_takes_the_last_point():
    text = "doAnalyses: TRAN:  Timestep too small\nlast_time = 2.45e-05\ngincr_stops_done\n"
    assert stops.read_stop(text, 301.0) == {"finished": False, "stop_us": pytest.approx(24.5)}


def test_finished_run():
    assert stops.read_stop(FINISHED, 301.0) == {"finished": True, "stop_us": pytest.approx(301.0)}


@pytest.mark.parametrize("text", [
    "last_time = 3.01e-04\n",
    "gincr_stops_done\n",
    "last_time = garbled\ngincr_stops_done\n",
    "last_time = 1.2e-04\ngincr_stops_done\n",
])
def test_broken_logs_raise(text):
    with pytest.raises(stops.StopError):
        stops.read_stop(text, 301.0)


def test_earliest_stop_in_both_orders():
    early = {"finished": False, "stop_us": 24.5}
    late = {"finished": False, "stop_us": 143.5}
    done = {"finished": True, "stop_us": 301.0}
    assert stops.earliest({"a": early, "b": late, "c": done}) == 24.5
    assert stops.earliest({"a": late, "b": early, "c": done}) == 24.5
    assert stops.earliest({"a": done}) is None


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
DIVIDER = ("divider\nv1 a 0 1\nr1 a b {top}\nr2 b 0 3k\n"
           ".control\nop\nprint v(b)\n.endc\n.end\n")


def test_runs_two_at_a_time_return_each_log(tmp_path):
    # 1 V over 1k and 3k gives 0.75 V, over 3k and 3k 0.5 V, over 9k and 3k 0.25 V.
    logs = stops.run_limited(tmp_path, {"one": DIVIDER.format(top="1k"),
                                        "two": DIVIDER.format(top="3k"),
                                        "three": DIVIDER.format(top="9k")}, jobs=2)
    assert "v(b) = 7.500000e-01" in logs["one"]
    assert "v(b) = 5.000000e-01" in logs["two"]
    assert "v(b) = 2.500000e-01" in logs["three"]
