# ------------------------------------------------------------------------------
# test_speed.py  Tests of the simulation-speed benchmark's arithmetic
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import speed  # noqa: E402

# ------------------------------------------------------------------------------
# A converter of known size
# ------------------------------------------------------------------------------
# Counted by hand: comparators 2 x 3, drivers 2 x 2, rest of int1 3,
# clock generator 4, int2 1 + summing 1 + bias 2.
NETLIST = """
.subckt gincr_comp a b vdd vss
xm1 a b vdd vdd sg13_lv_pmos w=1u l=0.13u
xm2 a b vss vss sg13_lv_nmos
+ w=1u l=0.13u
* xm9 a b vss vss sg13_lv_nmos
xm3 b a vss vss sg13_lv_nmos w=1u ; xm4 in a comment
xc1 a vss cap_cmim w=5u l=5u
.ends gincr_comp
.subckt gincr_quant a b vdd vss
xc0 a b vdd vss gincr_comp
xc1 b a vdd vss gincr_comp
xr1 a b vss rppd w=0.5u l=10u
.ends gincr_quant
.subckt gincr_int1_drv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends gincr_int1_drv
.subckt gincr_int1 a y vdd vss
xdrv0 a y vdd vss gincr_int1_drv
xdrv1 a y vdd vss gincr_int1_drv
xm1 a y vss vss sg13_lv_nmos w=1u l=1u
xm2 a y vss vss sg13_lv_nmos w=1u l=1u
xm3 a y vdd vdd sg13_lv_pmos w=1u l=1u
.ends gincr_int1
.subckt gincr_clkgen a y vdd vss
xm1 a y vss vss sg13_lv_nmos
xm2 a y vss vss sg13_lv_nmos
xm3 a y vdd vdd sg13_lv_pmos
xm4 a y vdd vdd sg13_lv_pmos
.ends gincr_clkgen
.subckt gincr_int2 a y vdd vss
xm1 a y vss vss sg13_lv_nmos
.ends gincr_int2
.subckt gincr_sum a y vdd vss
xm1 a y vss vss sg13_lv_nmos
xc1 a y cap_cmim w=1u l=1u
.ends gincr_sum
.subckt gincr_bias a y vdd vss
xm1 a y vss vss sg13_lv_nmos
xm2 a y vdd vdd sg13_lv_pmos
.ends gincr_bias
.subckt gincr a y vdd vss
xbias a y vdd vss gincr_bias
xclk a y vdd vss gincr_clkgen
xint1 a y vdd vss gincr_int1
xint2 a y vdd vss gincr_int2
xsum a y vdd vss gincr_sum
xquant a y vdd vss gincr_quant
.ends gincr
"""


def test_device_count_by_block():
    total, blocks = speed.block_counts(speed.subcircuits(NETLIST))
    assert total == 21
    assert blocks == {"comparators": 6, "dac_drivers": 4, "int1_rest": 3,
                      "clock_generator": 4, "int2_sum_bias": 4}


def test_flat_first_integrator_is_counted_whole():
    text = NETLIST.replace("xdrv0 a y vdd vss gincr_int1_drv\nxdrv1 a y vdd vss gincr_int1_drv\n",
                           "X0 a y vdd vdd sg13_lv_pmos w=0.6u l=0.13u\n"
                           "X1 a y vss vss sg13_lv_nmos w=0.3u l=0.13u\n")
    total, blocks = speed.block_counts(speed.subcircuits(text))
    assert total == 19
    assert blocks == {"comparators": 6, "int1": 5, "clock_generator": 4, "int2_sum_bias": 4}


def test_unknown_master_fails():
    text = NETLIST.replace("xm1 a y vss vss sg13_lv_nmos\n.ends gincr_int2",
                           "xm1 a y vss vss sg13_lv_nfet\n.ends gincr_int2")
    with pytest.raises(speed.SpeedError, match="unknown master"):
        speed.block_counts(speed.subcircuits(text))


def test_unclosed_subcircuit_fails():
    with pytest.raises(speed.SpeedError, match="never closed"):
        speed.subcircuits(NETLIST.replace(".ends gincr\n", ""))


def test_missing_top_fails():
    with pytest.raises(speed.SpeedError, match="not defined"):
        speed.block_counts(speed.subcircuits(NETLIST.replace("gincr a y vdd vss\n", "top a y vdd vss\n")))


# ------------------------------------------------------------------------------
# rusage counters
# ------------------------------------------------------------------------------
def rusage(seconds, load, accepted, rejected, iterations, end=True):
    text = (f"Transient iterations = {iterations}\n"
            f"Accepted timepoints = {accepted}\n"
            f"Rejected timepoints = {rejected}\n"
            f"Transient analysis time = {seconds}\n"
            f"Transient load time = {load}\n")
    return text + ("gincr_speed_done\n" if end else "")


SHORT = rusage(10, 8, 100, 10, 400)
LONG = rusage(60, 50, 2100, 210, 7400)


def test_cost_of_ten_cycles():
    # 50 s over 10 cycles; 2000 accepted and 200 rejected points; 7000
    # iterations over 2200 points; 42 of 50 s in device load.
    figures = speed.per_cycle(speed.read_rusage(SHORT), speed.read_rusage(LONG), 10)
    assert figures["sec_per_cycle"] == pytest.approx(5.0)
    assert figures["accepted_per_cycle"] == pytest.approx(200.0)
    assert figures["rejected_pct"] == pytest.approx(100 * 200 / 2200)
    assert figures["iterations_per_point"] == pytest.approx(7000 / 2200)
    assert figures["load_share_pct"] == pytest.approx(84.0)


def test_runs_in_the_wrong_order_fail():
    with pytest.raises(speed.SpeedError, match="does not cost more"):
        speed.per_cycle(speed.read_rusage(LONG), speed.read_rusage(SHORT), 10)


def test_last_rusage_block_is_read():
    text = rusage(1, 1, 1, 1, 1, end=False) + SHORT
    assert speed.read_rusage(text)["accepted"] == 100


def test_unfinished_run_fails():
    with pytest.raises(speed.SpeedError, match="did not reach its end"):
        speed.read_rusage(rusage(10, 8, 100, 10, 400, end=False))


def test_missing_counter_fails():
    text = SHORT.replace("Rejected timepoints = 10\n", "")
    with pytest.raises(speed.SpeedError, match="Rejected timepoints"):
        speed.read_rusage(text)


def test_garbled_counter_fails():
    with pytest.raises(speed.SpeedError, match="reads"):
        speed.read_rusage(SHORT.replace("= 100\n", "= 1o0\n"))


def test_stopped_run_fails():
    with pytest.raises(speed.SpeedError, match="ngspice error"):
        speed.read_rusage("doAnalyses: TRAN:  Timestep too small\n" + SHORT)


# ------------------------------------------------------------------------------
# MOS evaluations and bursts
# ------------------------------------------------------------------------------
def test_mos_evaluations_a_cycle():
    # 7000 iterations over 10 cycles on 500 MOS
    short, long = speed.read_rusage(SHORT), speed.read_rusage(LONG)
    assert speed.mos_evaluations(500, short, long, 10) == pytest.approx(350000)


def quiet_cycles(start, cycles, edges):
    """Time points of cycles with 10 ns steps and, at each (phase, count),
    count points at 20 ps steps from that phase on."""
    times = [start - 10.0]
    for cycle in range(cycles):
        base = start + 1000.0 * cycle
        points = [base + step * 10.0 for step in range(100)]
        for phase, count in edges:
            points += [base + phase + 0.001 + 0.02 * k for k in range(count)]
        times += sorted(set(points))
    times.append(start + 1000.0 * cycles + 10.0)
    return times


def test_bursts_at_known_phases():
    # 30 points at 10 ns and 12 points at 530 ns in each of three cycles. The
    # first point of each burst follows a 10 ns grid point by 1 ps, itself
    # a short step, and the grid point after a burst is not.
    windows = speed.bursts(quiet_cycles(7000.0, 3, [(530.0, 12), (10.0, 30)]), 7000.0, 3)
    assert len(windows) == 2
    (first, last, points), (first2, last2, points2) = windows
    assert first == pytest.approx(10.001, abs=1e-6)
    assert last == pytest.approx(10.001 + 0.02 * 29, abs=1e-6)
    assert points == pytest.approx(30)
    assert first2 == pytest.approx(530.001, abs=1e-6)
    assert last2 - first2 == pytest.approx(0.02 * 11, abs=1e-6)
    assert points2 == pytest.approx(12)


def test_sparse_short_steps_are_no_burst():
    # 3 short steps a cycle stay below the 5 points that make a burst
    assert speed.bursts(quiet_cycles(7000.0, 4, [(300.0, 3)]), 7000.0, 4) == []


def test_points_that_miss_the_cycles_fail():
    with pytest.raises(speed.SpeedError, match="do not cover"):
        speed.bursts(quiet_cycles(7000.0, 2, []), 7000.0, 3)


def test_points_file_is_read_in_ns():
    times = speed.read_points(" 7.0e-06  0.0\n 7.5e-06 1.2\n")
    assert times == pytest.approx([7000.0, 7500.0])


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two"),
    ("7e-6 0\n7e-6x 0\n", "reads"),
    ("7e-6 0\n8e-6\n", "column"),
    ("8e-6 0\n7e-6 0\n", "do not increase"),
])
def test_garbled_points_fail(text, message):
    with pytest.raises(speed.SpeedError, match=message):
        speed.read_points(text)
