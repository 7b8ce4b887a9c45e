import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
import spice  # noqa: E402

END = 83e-9
LOG = "doAnalyses: TRAN:  Timestep too small; time = {t}, timestep = 2e-24: trouble with xdut.xvco.xq1\n"


def test_failure_at_the_end_counts():
    assert loop.failed_at_end(LOG.format(t="8.30008e-08"), END)


def test_failure_before_the_end_does_not_count():
    assert not loop.failed_at_end(LOG.format(t="8.29e-08"), END)


def test_any_earlier_failure_spoils_the_run():
    log = LOG.format(t="4.1e-08") + LOG.format(t="8.30008e-08")
    assert not loop.failed_at_end(log, END)
    assert not loop.failed_at_end(LOG.format(t="8.30008e-08") + LOG.format(t="4.1e-08"), END)


def test_a_log_without_that_failure_does_not_count():
    assert not loop.failed_at_end("Error: The operating point could not be simulated successfully.\n", END)
    assert not loop.failed_at_end("Timestep too small; time = garbled\n", END)
    assert not loop.failed_at_end("", END)


def fake_run(tmp_path, monkeypatch, failure_time, last_time):
    def run(text, path, minutes=30, name="deck.sp"):
        (path / "loop.txt").write_text(f"time v(x)\n0 0\n{last_time / 2:.6e} 1\n{last_time:.6e} 0\n")
        (path / (name + ".log")).write_text(LOG.format(t=f"{failure_time:.6e}"))
        raise spice.SimulationError("ngspice failed (exit 1): Timestep too small")
    monkeypatch.setattr(spice, "run", run)


def test_run_reaching_its_end_is_returned(tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch, 83.0008e-9, 83.0008e-9)
    waves = loop.run_to("* deck", tmp_path, END, 1)
    assert waves["time"][-1] == pytest.approx(83.0008e-9)


def test_run_failing_before_its_end_fails(tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch, 60e-9, 60e-9)
    with pytest.raises(spice.SimulationError):
        loop.run_to("* deck", tmp_path, END, 1)


def test_waveform_short_of_the_end_fails(tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch, 83.0008e-9, 70e-9)
    with pytest.raises(spice.SimulationError, match="before"):
        loop.run_to("* deck", tmp_path, END, 1)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    def run(text, path, minutes=30, name="deck.sp"):
        (path / (name + ".log")).write_text(LOG.format(t="8.30008e-08"))
        raise spice.SimulationError("ngspice failed")
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="missing"):
        loop.run_to("* deck", tmp_path, END, 1)
