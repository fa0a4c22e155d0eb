# ------------------------------------------------------------------------------
# test_logic.py  Tests of the logic bench's log parsing
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

LOGIC = ("mismatches", "checked")
RESET = ("reset_unknowns",)


# ------------------------------------------------------------------------------
# Known-answer logs
# ------------------------------------------------------------------------------
def test_clean_log():
    text = (CASES / "logic_clean.log").read_text()
    assert logic.parse(text, LOGIC) == {"mismatches": 0, "checked": 1147}


def test_fault_log_counts_mismatches():
    text = (CASES / "logic_fault.log").read_text()
    assert logic.parse(text, LOGIC) == {"mismatches": 73691, "checked": 1147}


def test_reset_log_counts_unknown_bits():
    text = (CASES / "reset_unknown.log").read_text()
    assert logic.parse(text, RESET) == {"reset_unknowns": 2}


# ------------------------------------------------------------------------------
# Missing and garbled logs
# ------------------------------------------------------------------------------
def test_empty_log_fails():
    with pytest.raises(logic.BenchError, match="mismatches printed 0 times"):
        logic.parse("", LOGIC)


def test_missing_figure_fails():
    text = (CASES / "logic_clean.log").read_text().replace("checked = 1147\n", "")
    with pytest.raises(logic.BenchError, match="checked printed 0 times"):
        logic.parse(text, LOGIC)


@pytest.mark.parametrize("garbled", ["mismatches = -3", "mismatches = 1.5",
                                     "mismatches = 12x", "mismatches =", "mismatches = x"])
def test_garbled_figure_fails(garbled):
    text = (CASES / "logic_clean.log").read_text().replace("mismatches = 0", garbled)
    with pytest.raises(logic.BenchError):
        logic.parse(text, LOGIC)


def test_repeated_figure_fails():
    text = (CASES / "logic_clean.log").read_text() + "mismatches = 0\n"
    with pytest.raises(logic.BenchError, match="printed 2 times"):
        logic.parse(text, LOGIC)


def test_error_line_fails():
    text = "ERROR: quantizer level 8 never seen\n" + (CASES / "logic_clean.log").read_text()
    with pytest.raises(logic.BenchError, match="level 8"):
        logic.parse(text, LOGIC)


# ------------------------------------------------------------------------------
# Sequencer instance in the model
# ------------------------------------------------------------------------------
def test_sequencer_instance_found():
    source = "module m;\n  gincr_seq sequencer (\n    .clkd (clkd));\nendmodule\n"
    assert logic.sequencer_instance(source) == "sequencer"


def test_sequencer_instance_missing_or_doubled_fails():
    with pytest.raises(logic.BenchError, match="0 gincr_seq"):
        logic.sequencer_instance("module m;\nendmodule\n")
    doubled = "  gincr_seq a (.clkd(c));\n  gincr_seq b (.clkd(c));\n"
    with pytest.raises(logic.BenchError, match="2 gincr_seq"):
        logic.sequencer_instance(doubled)


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "MODEL", ROOT / "model" / "absent.sv")
    with pytest.raises(logic.BenchError, match="missing"):
        logic.run(tmp_path)
