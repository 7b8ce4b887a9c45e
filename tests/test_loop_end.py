import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spice  # noqa: E402
import wholedeck  # noqa: E402

END = 83e-9
PAUSED = ("1 : condition met: stop  when time > 4e-08\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"
          "2 : condition met: stop  when time > 8.3e-08\ndoAnalyses: pause requested\n\ntran simulation interrupted\n")
CORE = {node: 1.0 for node in wholedeck.PRESET_NODES + ["xdut.vmid"]}


def test_a_run_paused_by_its_own_conditions_is_fine():
    assert wholedeck.paused_fine(PAUSED)


def test_an_interruption_without_its_condition_is_not():
    assert not wholedeck.paused_fine(PAUSED + "tran simulation interrupted\n")
    assert not wholedeck.paused_fine("tran simulation interrupted\n")
    assert not wholedeck.paused_fine("")


def test_any_other_fault_spoils_a_paused_run():
    assert not wholedeck.paused_fine(PAUSED + "doAnalyses: TRAN:  Timestep too small; time = 5e-08\n")
    assert not wholedeck.paused_fine(PAUSED + "Error: no such vector v(xdut.vbn)\n")


def fake_run(monkeypatch, last_time, exit_code=0, placed=True, log=PAUSED, cpu="612.25\n"):
    def run(text, path, minutes=30, name="deck.sp"):
        assert f"stop when time > {wholedeck.PAUSE:.6e}" in text and "\nresume\n" in text
        if placed:
            (path / "place.json").write_text(json.dumps({"end": END, "release": 50e-9}))
        (path / "loop.txt").write_text(f"time v(x)\n0 0\n{last_time / 2:.6e} 1\n{last_time:.6e} 0\n")
        (path / (name + ".log")).write_text(log)
        if cpu is not None:
            (path / "cpu.txt").write_text(cpu)
        raise spice.SimulationError(f"ngspice failed (exit {exit_code}): tran simulation interrupted")
    monkeypatch.setattr(spice, "run", run)


def arguments(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "folder", lambda name: tmp_path)
    return dict(spice.TYPICAL), "* cells\n", {"band": 9, "icp": 3, "ptrim": 4}, CORE, 12, "run"


def test_run_reaching_its_end_is_returned(tmp_path, monkeypatch):
    fake_run(monkeypatch, 83.0008e-9)
    waves, placed, cpu = wholedeck.run(*arguments(tmp_path, monkeypatch))
    assert waves["time"][-1] == pytest.approx(83.0008e-9)
    assert placed["release"] == 50e-9
    assert cpu == 612.25
    assert json.loads((tmp_path / "settings.json").read_text()) == {"vdd": 1.2, "cycles": 12}


def test_waveform_short_of_the_end_fails(tmp_path, monkeypatch):
    fake_run(monkeypatch, 70e-9)
    with pytest.raises(spice.SimulationError, match="before"):
        wholedeck.run(*arguments(tmp_path, monkeypatch))


def test_failed_placement_fails_with_its_reason(tmp_path, monkeypatch):
    fake_run(monkeypatch, 40e-9, placed=False, log=PAUSED.split("2 :")[0] + "placement failed: too few FB edges\n")
    with pytest.raises(spice.SimulationError, match="placement failed: too few FB edges"):
        wholedeck.run(*arguments(tmp_path, monkeypatch))


def test_ngspice_exit_code_fails(tmp_path, monkeypatch):
    fake_run(monkeypatch, 83.0008e-9, exit_code=1)
    with pytest.raises(spice.SimulationError, match="exit 1"):
        wholedeck.run(*arguments(tmp_path, monkeypatch))


def test_time_step_failure_fails(tmp_path, monkeypatch):
    fake_run(monkeypatch, 83.0008e-9, log=PAUSED + "doAnalyses: TRAN:  Timestep too small; time = 6e-08\n")
    with pytest.raises(spice.SimulationError):
        wholedeck.run(*arguments(tmp_path, monkeypatch))


def test_missing_waveform_fails(tmp_path, monkeypatch):
    def run(text, path, minutes=30, name="deck.sp"):
        (path / "place.json").write_text(json.dumps({"end": END, "release": 50e-9}))
        (path / (name + ".log")).write_text(PAUSED)
        raise spice.SimulationError("ngspice failed (exit 0): tran simulation interrupted")
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="missing"):
        wholedeck.run(*arguments(tmp_path, monkeypatch))


def test_old_outputs_are_cleared_first(tmp_path, monkeypatch):
    (tmp_path / "place.json").write_text(json.dumps({"end": END, "release": 50e-9}))
    fake_run(monkeypatch, 40e-9, placed=False, log=PAUSED.split("2 :")[0])
    with pytest.raises(spice.SimulationError, match="not placed"):
        wholedeck.run(*arguments(tmp_path, monkeypatch))


@pytest.mark.parametrize("cpu", [None, "", "garbled\n"])
def test_run_without_its_cpu_time_fails(tmp_path, monkeypatch, cpu):
    fake_run(monkeypatch, 83.0008e-9, cpu=cpu)
    with pytest.raises(spice.SimulationError, match="CPU"):
        wholedeck.run(*arguments(tmp_path, monkeypatch))


STAT = "4242 (ngspice) R 4200 4242 4200 0 -1 4194304 9000 0 0 0 61000 250 30 20 20 0 1 0 100 1000 100"


def test_stat_line_gives_own_and_children_time():
    assert wholedeck.stat_seconds(STAT, 100) == pytest.approx((61000 + 250 + 30 + 20) / 100)
    assert wholedeck.stat_seconds(STAT.replace("(ngspice)", "(ng spice) x)"), 100) == pytest.approx(613.0)


def test_garbled_stat_line_fails():
    with pytest.raises((ValueError, IndexError)):
        wholedeck.stat_seconds("4242 (ngspice) R 4200", 100)


def test_the_run_writes_its_own_cpu_time(tmp_path):
    deck = ("* cpu\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
            f"shell {sys.executable} {ROOT / 'benches' / 'wholedeck.py'} cpu {tmp_path}\n.endc\n.end\n")
    (tmp_path / "deck.sp").write_text(deck)
    import subprocess
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    assert 0 <= float((tmp_path / "cpu.txt").read_text()) < 30
