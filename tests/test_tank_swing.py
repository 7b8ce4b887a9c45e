import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import tank_swing  # noqa: E402

FREQUENCY = 12.2e9
STEP = 1.5e-12


def window():
    return np.arange(1.0e-9, 1.6e-9, STEP)


def write(path, time, differential, name="v(tankp)-v(tankn)"):
    lines = [f" time {name} i(vcc) i(vdd)"]
    lines += [f" {t:.8e} {v:.8e} -6.0e-03 -1.0e-06" for t, v in zip(time, differential)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("side", [0.15, 0.3])
def test_sine_gives_its_peak_a_side(side):
    time = window()
    differential = 2 * side * np.sin(2 * np.pi * FREQUENCY * time + 0.4)
    assert tank_swing.peak_a_side(time, differential) == pytest.approx(side, rel=3e-3)


def test_offset_between_the_sides_is_not_swing():
    time = window()
    differential = 0.05 + 0.6 * np.sin(2 * np.pi * FREQUENCY * time)
    assert tank_swing.peak_a_side(time, differential) == pytest.approx(0.3, rel=3e-3)


def test_loaded_and_unloaded_cycles_are_averaged():
    time = window()
    phase = 2 * np.pi * FREQUENCY * time
    cycle = np.floor(phase / (2 * np.pi))
    # every other cycle 0.28 and 0.32 V a side, so the largest cycle alone would read 0.32
    differential = np.where(cycle % 2 == 0, 0.56, 0.64) * np.sin(phase)
    assert tank_swing.peak_a_side(time, differential) == pytest.approx(0.3, rel=5e-3)


def test_partial_cycles_at_the_ends_are_left_out():
    time = window()
    differential = 0.6 * np.sin(2 * np.pi * FREQUENCY * time)
    # a large excursion before the first rising crossing stays out
    differential[:3] = 2.0
    assert tank_swing.peak_a_side(time, differential) == pytest.approx(0.3, rel=3e-3)


def test_too_few_cycles_fail():
    time = np.arange(1.0e-9, 1.0e-9 + 2.5 / FREQUENCY, STEP)
    with pytest.raises(tank_swing.SwingError, match="whole cycles"):
        tank_swing.peak_a_side(time, 0.6 * np.sin(2 * np.pi * FREQUENCY * time))


def test_a_dead_tank_fails():
    time = window()
    with pytest.raises(tank_swing.SwingError):
        tank_swing.peak_a_side(time, np.full(time.size, 1e-3))


def test_bad_samples_fail():
    time = window()
    differential = 0.6 * np.sin(2 * np.pi * FREQUENCY * time)
    differential[40] = np.nan
    with pytest.raises(tank_swing.SwingError, match="finite"):
        tank_swing.peak_a_side(time, differential)
    with pytest.raises(tank_swing.SwingError, match="time"):
        tank_swing.peak_a_side(time[::-1], 0.6 * np.sin(2 * np.pi * FREQUENCY * time))


def test_point_file_is_read(tmp_path):
    time = window()
    path = write(tmp_path / "point0.txt", time, 0.5 * np.sin(2 * np.pi * FREQUENCY * time))
    assert tank_swing.read(path) == pytest.approx(0.25, rel=3e-3)


def test_missing_point_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        tank_swing.read(tmp_path / "point0.txt")


def test_garbled_point_file_fails(tmp_path):
    path = tmp_path / "point0.txt"
    path.write_text(" time v(tankp)-v(tankn) i(vcc) i(vdd)\n 1e-9 0.1 -6e-3\n 2e-9 0.2 -6e-3\n")
    with pytest.raises(spice.SimulationError):
        tank_swing.read(path)


def test_point_file_of_another_signal_fails(tmp_path):
    time = window()
    path = write(tmp_path / "point0.txt", time, 0.5 * np.sin(2 * np.pi * FREQUENCY * time), name="v(tankp)")
    with pytest.raises(tank_swing.SwingError, match="column"):
        tank_swing.read(path)


def test_measure_runs_the_corners_band_at_vmid(monkeypatch, tmp_path):
    calls = []

    def sweep(band, vtunes, name=None, run=None, temp=None):
        calls.append((band, vtunes, name, run, temp))
        time = window()
        write(spice.folder(name) / "point0.txt", time, 0.6 * np.sin(2 * np.pi * FREQUENCY * time))
        return [12.2], [30.0], None

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(tank_swing.oscillator, "sweep", sweep)
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    for key in ("SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_HBT"):
        monkeypatch.setenv(key, "wcs")
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    monkeypatch.setenv("SIGNOFF_VDD33", "3.135")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert tank_swing.measure(-40.0) == pytest.approx(0.3, rel=3e-3)
    assert calls == [(12, [tank_swing.tuning.MID], "tank_swing_-40c", tank_swing.oscillator.LONG, -40.0)]
    assert tank_swing.oscillator.LONG.settle == "1.0n" and tank_swing.oscillator.LONG.stop == "1.6n"


def test_netlist_without_the_vco_fails_before_any_run(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt prescaler INP INN\n.ends prescaler\n.SUBCKT pcount A B\n.ends pcount\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(tank_swing.oscillator, "sweep", lambda *args, **options: calls.append(args))
    with pytest.raises(tank_swing.SwingError, match="no vco, bias, drv"):
        tank_swing.measure()
    assert calls == []


def test_missing_cells():
    text = ".subckt VCO a b\n.ends\n  .subckt bias c\n.ends\n.subckt prescaler d\n.ends\n.subckt drv e\n.ends\n"
    assert tank_swing.missing_cells(text) == []
    assert tank_swing.missing_cells(text.replace("drv", "driver")) == ["drv"]
