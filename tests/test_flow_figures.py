# ==============================================================================
# test_flow_figures.py  Tests of the sequencer flow's figures
# ==============================================================================

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "figures.py"
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def layout(tmp_path, slow="slow.rpt", fast="fast.rpt"):
    """Flow folders filled from the hand-written cases."""
    reports, logs, sta = (tmp_path / name for name in ("reports", "logs", "sta"))
    for folder in (reports, logs, sta):
        folder.mkdir()
    shutil.copy(CASES / "5_route_drc.rpt", reports)
    shutil.copy(CASES / "5_2_route.log", logs)
    shutil.copy(CASES / slow, sta / "slow.rpt")
    shutil.copy(CASES / fast, sta / "fast.rpt")
    shutil.copy(CASES / "typ.rpt", sta)
    shutil.copy(CASES / "power.rpt", sta)
    return reports, logs, sta


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_known_answers(tmp_path):
    values = figures.figures(*layout(tmp_path))
    # two DRC entries, then one net and no pin in the last antenna check
    assert values["violations"] == 3
    assert values["setup_slack_slow_ns"] == pytest.approx(17.2345)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.0812)
    assert values["setup_slack_ns"] == pytest.approx(17.2345)
    assert values["hold_slack_ns"] == pytest.approx(0.0812)
    # 13.5 + 4 + 0.5 uW from the simulated activity, 27 + 13 + 0.2 uW propagated
    assert values["power_uw"] == pytest.approx(18.0)
    assert values["power_propagated_uw"] == pytest.approx(40.2)
    assert values["clk_to_sel_ns"] == pytest.approx(2.7655)


def test_worst_in_both_orders(tmp_path):
    values = figures.figures(*layout(tmp_path, slow="fast.rpt", fast="slow.rpt"))
    assert values["setup_slack_fast_ns"] == pytest.approx(17.2345)
    assert values["setup_slack_ns"] == pytest.approx(17.2345)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.0812)
    assert values["hold_slack_ns"] == pytest.approx(0.0812)
    assert values["clk_to_sel_ns"] == pytest.approx(1.0988)


def test_negative_slack():
    assert figures.worst_slack("worst slack max -0.0150\n", "max") == pytest.approx(-0.015)


def test_clean_drc_report():
    assert figures.drc_violations("") == 0


# ------------------------------------------------------------------------------
# Missing and garbled reports
# ------------------------------------------------------------------------------
def test_missing_report(tmp_path):
    reports, logs, sta = layout(tmp_path)
    (sta / "typ.rpt").unlink()
    with pytest.raises(figures.ReportError):
        figures.figures(reports, logs, sta)


def test_missing_power_report(tmp_path):
    reports, logs, sta = layout(tmp_path)
    (sta / "power.rpt").unlink()
    with pytest.raises(figures.ReportError):
        figures.figures(reports, logs, sta)


def test_missing_drc_report(tmp_path):
    reports, logs, sta = layout(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(figures.ReportError):
        figures.figures(reports, logs, sta)


@pytest.mark.parametrize("text", [
    "worst slack max n/a\nworst slack min 0.1\n",
    "worst slack min 0.1\n",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n",
])
def test_garbled_slack(text):
    with pytest.raises(figures.ReportError):
        figures.worst_slack(text, "max")


def test_missing_sel_port():
    text = (CASES / "slow.rpt").read_text().replace("sel[5] (output)", "sel[9] (output)")
    with pytest.raises(figures.ReportError):
        figures.sel_delay(text)


def test_garbled_power():
    text = (CASES / "typ.rpt").read_text().replace("4.0200e-05 100.0%", "8.0400e-05 100.0%")
    with pytest.raises(figures.ReportError):
        figures.total_power_uw(text)
    with pytest.raises(figures.ReportError):
        figures.total_power_uw("Total power unknown\n")


@pytest.mark.parametrize("old, new", [
    ("vcd         12000\n", ""),
    ("vcd         12000", "vcd             0"),
    ("unannotated     0", "unannotated    12"),
    ("1.8000e-05 100.0%", "3.6000e-05 100.0%"),
])
def test_garbled_simulated_power(old, new):
    text = (CASES / "power.rpt").read_text()
    assert old in text
    with pytest.raises(figures.ReportError):
        figures.simulated_power_uw(text.replace(old, new))


def test_propagated_power_is_not_simulated():
    with pytest.raises(figures.ReportError):
        figures.simulated_power_uw((CASES / "typ.rpt").read_text())


def test_garbled_drc_report():
    with pytest.raises(figures.ReportError):
        figures.drc_violations("  violation type: Short\n  something else\n")


def test_route_log_disagrees_with_drc_report(tmp_path):
    reports, logs, sta = layout(tmp_path)
    (reports / "5_route_drc.rpt").write_text("")
    with pytest.raises(figures.ReportError):
        figures.figures(reports, logs, sta)


def test_route_log_without_antenna_check():
    with pytest.raises(figures.ReportError):
        figures.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_command_fails_on_missing_report(tmp_path):
    reports, logs, sta = layout(tmp_path)
    (sta / "slow.rpt").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), str(reports), str(logs), str(sta)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
