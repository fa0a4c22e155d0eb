# ------------------------------------------------------------------------------
# test_model_plots.py  Datasheet plot script on missing and garbled runs
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "model_plots.py"


def run(folder, doc):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(doc)],
                          capture_output=True, text=True)


def test_missing_run_fails(tmp_path):
    result = run(tmp_path / "none", tmp_path)
    assert result.returncode == 1
    assert not (tmp_path / "model_spectrum.png").exists()


def test_garbled_codes_fail(tmp_path):
    (tmp_path / "sndr.txt").write_text("0 12\n1 twelve\n")
    result = run(tmp_path, tmp_path)
    assert result.returncode == 1
    assert "unparsed" in result.stderr
