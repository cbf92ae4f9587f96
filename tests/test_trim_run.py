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


@pytest.fixture
def bench(trim, monkeypatch, tmp_path):
    module, tools = trim
    folder = tmp_path / "run"
    folder.mkdir()
    library = tmp_path / "trim_sar_cosim.so"
    library.write_text("")
    monkeypatch.setattr(module, "SAR_LIBRARY", library)
    monkeypatch.setattr(module, "ROOT", tmp_path)
    monkeypatch.setattr(module, "SAR_SOURCES", ())
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(folder)), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_VDD", "3.3"), ("SIGNOFF_VDDL", "1.2")):
        monkeypatch.setenv(name, value)
    return module, tools, folder


def test_stall_fails_the_sample_after_one_run(bench, tmp_path):
    module, tools, folder = bench
    fake_ngspice(tools, f"echo run >> {tmp_path}/runs; echo search done; exec sleep 30")
    with pytest.raises(module.TrimError, match="stalled"):
        module.main()
    assert (tmp_path / "runs").read_text() == "run\n"
    assert "search done" in (folder / "trim.log").read_text()


def test_missing_library_fails(bench):
    module, tools, _ = bench
    module.SAR_LIBRARY.unlink()
    fake_ngspice(tools, "exit 0")
    with pytest.raises(module.TrimError, match="make sar"):
        module.main()
