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
    assert ".nodeset v(xdut.xfb.tap[1])={vnom*1/666}" in text
    assert ".nodeset v(xdut.fbn)={vnom*333/666}" in text
    assert ".nodeset v(xdut.xfb.tap[665])={vnom*665/666}" in text
    assert "tap[333]" not in text and "tap[666]" not in text
