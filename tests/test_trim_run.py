# ----------------------------------------------------------------------------
# test_trim_run.py    stalled ngspice runs of the trim bench
# ----------------------------------------------------------------------------

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def trim(monkeypatch, tmp_path):
    spec = importlib.util.spec_from_file_location("trim", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "POLL_S", 0.1)
    monkeypatch.setattr(module, "STALL_POLLS", 10)
    tools = tmp_path / "bin"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return module, tools


def fake_ngspice(tools, body):
    script = tools / "ngspice"
    script.write_text(f"#!/usr/bin/env bash\n{body}\n")
    script.chmod(0o755)


def test_finished_run_keeps_its_output_and_code(trim, tmp_path):
    module, tools = trim
    fake_ngspice(tools, "echo search done; echo held = 1.2; exit 3")
    code, text = module.simulate(tmp_path)
    assert code == 3
    assert "held = 1.2" in text


def test_run_without_cpu_time_is_a_stall(trim, tmp_path):
    module, tools = trim
    fake_ngspice(tools, "echo search done; exec sleep 30")
    code, text = module.simulate(tmp_path)
    assert code is None
    assert "search done" in text


def test_busy_run_is_not_a_stall(trim, tmp_path):
    module, tools = trim
    fake_ngspice(tools, "end=$((SECONDS + 3)); while [ $SECONDS -lt $end ]; do :; done; exit 0")
    code, _ = module.simulate(tmp_path)
    assert code == 0
