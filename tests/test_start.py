# ----------------------------------------------------------------------------
# test_start.py    committed string nodesets match their generator
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("prefix, name", [("xdut.", "start.inc"), ("", "start_wired.inc")])
def test_include_is_current(prefix, name):
    written = subprocess.run([sys.executable, str(ROOT / "benches" / "start.py"), prefix, name],
                             capture_output=True, text=True, check=True).stdout
    assert (ROOT / "benches" / name).read_text() == written


def test_taps_follow_the_ideal_ratio():
    text = (ROOT / "benches" / "start.inc").read_text()
    assert ".nodeset v(xdut.xfb.tap[206])={vnom*206/666}" in text
    assert ".nodeset v(xdut.fbn)={vnom*332.5/666}" in text
    assert ".nodeset v(xdut.xfb.tap[333])={vnom*333/666}" in text
    assert ".nodeset v(xdut.xfb.tap[379])={vnom*379/666}" in text


def test_only_drawn_string_nodes_start():
    text = (ROOT / "benches" / "start.inc").read_text()
    netlist = (ROOT / "xschem" / "fb_ladder.sch").read_text()
    assert "tap[205]" not in text and "tap[238]" not in text
    assert "tap[316]" not in text and "tap[380]" not in text
    assert "lab=tap[379]}" in netlist and "lab=tap[206]}" in netlist


def test_selector_nodes_follow_the_idle_code():
    text = (ROOT / "benches" / "start.inc").read_text()
    # pins low: code[3:0] low picks the even leaf, code[4] high picks tree_3[1]
    assert ".nodeset v(xdut.xfb.tree12_0[0])={vnom*348/666}" in text
    assert ".nodeset v(xdut.xfb.tree12_4)={vnom*332/666}" in text
    assert ".nodeset v(xdut.xfb.tree18_4)={vnom*221/666}" in text


def test_range_shifter_follows_sel18():
    text = (ROOT / "benches" / "start_wired.inc").read_text()
    assert ".nodeset v(xfb.code[5])={min(vdd - 0.1, 2.8) * vsel}" in text
    assert ".nodeset v(xfb.code[0])=0" in text
