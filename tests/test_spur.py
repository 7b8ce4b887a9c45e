import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spur_post  # noqa: E402

F_REF = 400e6


def ripple(amplitude, slope=0.0, harmonic=0.0, cycles=10, step=5e-12):
    t = np.arange(0, cycles / F_REF, step)
    v = 0.575 + slope * t + amplitude * np.sin(2 * np.pi * F_REF * t + 0.7)
    v += harmonic * np.cos(4 * np.pi * F_REF * t)
    return t, v


def write_run(folder, amplitude, frequencies=((0.525, 12.2124e9), (0.625, 12.2713e9)), offset=-7.4e-12, cpu=5):
    rows = ["Circuit: * reference spur from the VTUNE ripple"]
    for level, frequency in frequencies:
        rows.append("elapsed time since last call (seconds) = 14.0")
        rows.append(f"spur_frequency {level} {frequency:.6e}")
    rows += ["elapsed time since last call (seconds) = 7.0"] * (cpu - len(frequencies))
    rows.append(f"spur_lock_offset {offset:.6e}")
    (folder / "run.log").write_text("\n".join(rows) + "\n")
    t, v = ripple(amplitude)
    table = "\n".join(f" {a:.8e}  {b:.8e}" for a, b in zip(t, v))
    (folder / "ripple.txt").write_text(" time            v(vtune)\n" + table + "\n")


def test_amplitude_known_answer():
    assert spur_post.amplitude(*ripple(1e-3)) == pytest.approx(1e-3, rel=1e-3)


def test_amplitude_ignores_a_ramp_and_a_harmonic():
    assert spur_post.amplitude(*ripple(1e-3, slope=2e5, harmonic=3e-3)) == pytest.approx(1e-3, rel=2e-3)


def test_amplitude_needs_enough_cycles():
    with pytest.raises(ValueError):
        spur_post.amplitude(*ripple(1e-3, cycles=5))


def test_amplitude_rejects_garbled_input():
    t, v = ripple(1e-3)
    v[10] = np.nan
    with pytest.raises(ValueError):
        spur_post.amplitude(t, v)
    with pytest.raises(ValueError):
        spur_post.amplitude(t[::-1], v)


def test_spur_known_answer():
    # 600 MHz/V and 0.8 mV of ripple give a modulation index of 1.2e-3, so each sideband is 6e-4
    assert spur_post.spur_dbc(600e6, 0.8e-3) == pytest.approx(20 * math.log10(6e-4), abs=1e-9)
    assert spur_post.spur_dbc(600e6, 1.6e-3) - spur_post.spur_dbc(600e6, 0.8e-3) == pytest.approx(6.0206, abs=1e-4)


def test_spur_rejects_nonsense():
    with pytest.raises(ValueError):
        spur_post.spur_dbc(0, 1e-3)
    with pytest.raises(ValueError):
        spur_post.spur_dbc(600e6, -1e-3)


def test_gain_from_two_points_in_either_order():
    assert spur_post.gain([(0.525, 12.0e9), (0.625, 12.06e9)]) == pytest.approx(600e6)
    assert spur_post.gain([(0.625, 12.06e9), (0.525, 12.0e9)]) == pytest.approx(600e6)


def test_gain_rejects_a_falling_or_missing_curve():
    with pytest.raises(ValueError):
        spur_post.gain([(0.525, 12.06e9), (0.625, 12.0e9)])
    with pytest.raises(ValueError):
        spur_post.gain([(0.525, 12.0e9)])


def test_report_known_answer(tmp_path):
    write_run(tmp_path, 0.8e-3)
    figures = dict(entry.split(" = ") for entry in spur_post.report((tmp_path / "run.log").read_text(), tmp_path / "ripple.txt"))
    kvco = (12.2713e9 - 12.2124e9) / 0.1
    assert float(figures["kvco_mhz_per_v"]) == pytest.approx(kvco / 1e6, abs=0.1)
    assert float(figures["ripple_400_uv"]) == pytest.approx(800, abs=1)
    assert float(figures["ref_spur_dbc"]) == pytest.approx(20 * math.log10(kvco * 0.8e-3 / 800e6), abs=0.02)
    assert float(figures["spur_elapsed_s"]) == pytest.approx(49.0)


def test_report_fails_without_a_ripple_file(tmp_path):
    write_run(tmp_path, 0.8e-3)
    (tmp_path / "ripple.txt").unlink()
    with pytest.raises(ValueError):
        spur_post.report((tmp_path / "run.log").read_text(), tmp_path / "ripple.txt")


def test_report_fails_on_a_garbled_ripple_file(tmp_path):
    write_run(tmp_path, 0.8e-3)
    (tmp_path / "ripple.txt").write_text(" time            v(vtune)\n 1.0e-9\n")
    with pytest.raises(ValueError):
        spur_post.report((tmp_path / "run.log").read_text(), tmp_path / "ripple.txt")


def test_report_fails_without_a_lock_offset(tmp_path):
    write_run(tmp_path, 0.8e-3, offset=-90e-12)
    with pytest.raises(ValueError):
        spur_post.report((tmp_path / "run.log").read_text(), tmp_path / "ripple.txt")


def test_report_fails_on_a_missing_vco_run(tmp_path):
    write_run(tmp_path, 0.8e-3, frequencies=((0.525, 12.2124e9),))
    with pytest.raises(ValueError):
        spur_post.report((tmp_path / "run.log").read_text(), tmp_path / "ripple.txt")
