import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump_sweep  # noqa: E402
import spice  # noqa: E402


def test_mismatch_known_values():
    percent, worst = pump_sweep.mismatch({"up": [404e-6, 396e-6], "down": [396e-6, 400e-6]})
    assert percent[0] == pytest.approx(2.0, rel=1e-9)
    assert percent[1] == pytest.approx(-100 * 4 / 398, rel=1e-9)
    assert worst == pytest.approx(2.0, rel=1e-9)


def test_mismatch_worst_in_either_order():
    small = (401e-6, 399e-6)
    large = (396e-6, 404e-6)
    for pair in ((small, large), (large, small)):
        table = {"up": [p[0] for p in pair], "down": [p[1] for p in pair]}
        assert pump_sweep.mismatch(table)[1] == pytest.approx(-2.0, rel=1e-9)


def test_mismatch_rejects_bad_currents():
    with pytest.raises(ValueError):
        pump_sweep.mismatch({"up": [400e-6], "down": [400e-6, 401e-6]})
    with pytest.raises(ValueError):
        pump_sweep.mismatch({"up": [np.nan], "down": [400e-6]})
    with pytest.raises(ValueError):
        pump_sweep.mismatch({"up": [-1e-6], "down": [-1e-6]})
    with pytest.raises(ValueError):
        pump_sweep.mismatch({"up": [], "down": []})


def test_linear_range():
    table = {"out": np.array([0.3, 0.6, 0.85, 0.85]), "rep": np.array([0.295, 0.57, 0.835, 0.845]),
             "vbn": np.array([0.4, 0.4, 0.4, 1.05])}
    assert list(pump_sweep.linear(table)) == [True, False, True, False]


def write_sweep(path, columns):
    names = ["v-sweep", "dc1.net", "dc1.rep", "dc1.vbn", "dc2.up"][:columns]
    rows = [[0.3, 1e-6, 0.29, 0.35, 400e-6], [0.35, -2e-6, 0.34, 0.35, 402e-6]]
    text = " ".join(names) + "\n" + "\n".join(" ".join(str(v) for v in row[:columns]) for row in rows)
    path.write_text(text + "\n")


def test_sweep_table_derives_the_down_current(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, 5)
    table = pump_sweep.sweep_table(path)
    assert np.allclose(table["down"], [399e-6, 404e-6])
    assert np.allclose(table["out"], [0.3, 0.35])


def test_sweep_table_missing_or_garbled(tmp_path):
    with pytest.raises(spice.SimulationError):
        pump_sweep.sweep_table(tmp_path / "none.txt")
    path = tmp_path / "short.txt"
    write_sweep(path, 4)
    with pytest.raises(spice.SimulationError):
        pump_sweep.sweep_table(path)
