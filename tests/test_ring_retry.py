import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import ring  # noqa: E402
import spice  # noqa: E402

WAVE = "time input output supply\\n0 0 0 0\\n1e-12 0.1 0.2 1e-3\\n"

# a stand-in for ngspice: the deck's solver decides how the run ends, and every run is counted
SCRIPT = """#!/bin/sh
echo run >> runs.txt
if ! grep -q "klu" "$2"; then
    {fallback}
else
    {plain}
fi
"""
STALL = 'echo "doAnalyses: TRAN:  Timestep too small; time = 8.3e-10"; exit 1'
PASS = f'printf "{WAVE}" > wave.txt; exit 0'
OTHER = 'echo "Error: unknown subckt prescaler"; exit 1'


@pytest.fixture
def fake(tmp_path, monkeypatch):
    def install(plain, fallback):
        path = tmp_path / "bin" / "ngspice"
        path.parent.mkdir(exist_ok=True)
        path.write_text(SCRIPT.format(plain=plain, fallback=fallback))
        path.chmod(0o755)
        monkeypatch.setenv("PATH", f"{path.parent}:{os.environ['PATH']}")
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
        return tmp_path / "runs" / "prescaler_bench" / "case"
    return install


def deck():
    return f"* a deck\n{ring.OPTIONS}\n.end\n"


def runs(folder):
    return (folder / "runs.txt").read_text().count("run")


def test_a_run_that_passes_runs_once(fake):
    folder = fake(PASS, STALL)
    data = ring.simulate("case", deck())
    assert list(data) == ["time", "input", "output", "supply"] and runs(folder) == 1


def test_a_stalled_run_is_made_again_with_the_default_solver(fake, capsys):
    folder = fake(STALL, PASS)
    data = ring.simulate("case", deck())
    assert data["output"][-1] == pytest.approx(0.2) and runs(folder) == 2
    text = (folder / "deck.sp").read_text()
    assert ring.FALLBACK in text and "klu" not in text
    assert "run again without KLU" in capsys.readouterr().err


def test_a_stall_of_both_runs_fails(fake):
    folder = fake(STALL, STALL)
    with pytest.raises(spice.SimulationError, match="(?i)timestep too small"):
        ring.simulate("case", deck())
    assert runs(folder) == 2


def test_another_failure_is_not_run_again(fake):
    folder = fake(OTHER, PASS)
    with pytest.raises(spice.SimulationError):
        ring.simulate("case", deck())
    assert runs(folder) == 1
