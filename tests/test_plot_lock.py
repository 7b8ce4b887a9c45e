import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import plot_lock  # noqa: E402


def write_run(folder, step_at=12e-9, step=50e-12):
    t = 10e-9 + np.arange(12) * 2.5e-9
    for name in ("transistor", "model", "settling"):
        np.savetxt(folder / f"{name}.csv", np.column_stack([t, np.linspace(50e-12, -30e-12, t.size)]),
                   delimiter=",", header="time_s,error_s", comments="")
    (folder / "model.json").write_text(json.dumps({"step_at": step_at, "step": step}))
    return t


def test_step_read_as_written(tmp_path):
    t = write_run(tmp_path)
    assert plot_lock.read_step(tmp_path / "model.json", t) == (12e-9, 50e-12)


def test_step_outside_the_run_fails(tmp_path):
    t = write_run(tmp_path, step_at=5e-9)
    with pytest.raises(SystemExit):
        plot_lock.read_step(tmp_path / "model.json", t)


def test_negative_step_fails(tmp_path):
    t = write_run(tmp_path, step=-50e-12)
    with pytest.raises(SystemExit):
        plot_lock.read_step(tmp_path / "model.json", t)


def test_missing_or_garbled_step_fails(tmp_path):
    t = write_run(tmp_path)
    (tmp_path / "model.json").write_text("{\"step_at\": 1e-8}")
    with pytest.raises(SystemExit):
        plot_lock.read_step(tmp_path / "model.json", t)
    (tmp_path / "model.json").unlink()
    with pytest.raises(SystemExit):
        plot_lock.read_step(tmp_path / "model.json", t)


def test_plot_written(tmp_path):
    write_run(tmp_path)
    plot_lock.main(tmp_path, tmp_path / "lock.png")
    assert (tmp_path / "lock.png").stat().st_size > 1000
