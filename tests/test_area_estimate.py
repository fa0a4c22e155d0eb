# ------------------------------------------------------------------------------
# test_area_estimate.py  Device area sums through the hierarchy
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import area_estimate  # noqa: E402

NETLIST = """
.subckt leaf a b vss wn=1u
xm a b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends leaf
.subckt top a b vss
xc a b cap_cmim w=10u l=10u
xr a b vss rppd w=0.5u l=20u
x1 a b vss leaf
x2 a b vss leaf wn=3u
cw a 0 5f
.ends top
"""


def test_areas_by_kind(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text(NETLIST)
    totals = area_estimate.area(area_estimate.read([path]), "top")
    assert totals["mim"] == pytest.approx(100.0)
    # 0.5 x (20 + 2 x 0.86)
    assert totals["rppd"] == pytest.approx(10.86)
    # widths 1 and 3, each over 0.13 + 2 x 0.48
    assert totals["mos"] == pytest.approx(4 * 1.09)


def test_unknown_subcircuit_fails(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text(NETLIST.replace("x1 a b vss leaf", "x1 a b vss nokit_leaf"))
    with pytest.raises(area_estimate.AreaError):
        area_estimate.area(area_estimate.read([path]), "top")


def test_garbled_size_fails(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text(NETLIST.replace("w=10u l=10u", "w=ten l=10u"))
    with pytest.raises(area_estimate.AreaError):
        area_estimate.area(area_estimate.read([path]), "top")
