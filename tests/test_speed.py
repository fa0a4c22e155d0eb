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
