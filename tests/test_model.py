import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import phase  # noqa: E402

# benches/loop.py takes the name loop, so the model is loaded from its path
spec = importlib.util.spec_from_file_location("model_loop", ROOT / "model" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


@pytest.fixture(scope="module")
def late(tmp_path_factory):
    return loop.run({"error": 100e-12}, tmp_path_factory.mktemp("late"))


@pytest.fixture(scope="module")
def early(tmp_path_factory):
    return loop.run({"error": -100e-12, "stop": 40e-9}, tmp_path_factory.mktemp("early"))


def test_starts_from_the_requested_error(late, early):
    assert late["error"][0] == pytest.approx(100e-12, abs=3e-12)
    assert early["error"][0] == pytest.approx(-100e-12, abs=3e-12)


def test_late_feedback_is_pulled_in(late):
    first = late["error"][:10]
    assert np.all(np.diff(first) < 0)
    assert first[-1] < 0.5 * first[0]


def test_early_feedback_is_held_back(early):
    first = early["error"][:10]
    assert np.all(np.diff(first) > 0)
    assert first[-1] > 0.5 * first[0]


def test_locks_within_300_ns(late):
    assert late["fb"][-1] < 300e-9
    assert np.all(late["counts"] == 31)
    assert phase.locked(late["error"], late["counts"], 31) == 1
    assert loop.settling_time(late["time"], late["error"], 5e-12) < 200e-9


def test_damping_follows_the_linear_loop(late):
    times, errors = late["time"], late["error"]
    linear = loop.linear_error(late["params"], times, errors[0])
    assert phase.agreement_pct(times, errors, times, linear, errors[0]) < 20
    assert errors.min() == pytest.approx(linear.min(), rel=0.3)
    crossing = times[np.argmax(errors < 0)] - times[0]
    assert crossing == pytest.approx(times[np.argmax(linear < 0)] - times[0], rel=0.2)


def test_linear_loop_of_half_the_gain_is_told_apart(late):
    times, errors = late["time"], late["error"]
    weak = dict(late["params"], icp=late["params"]["icp"] / 2)
    linear = loop.linear_error(weak, times, errors[0])
    assert phase.agreement_pct(times, errors, times, linear, errors[0]) > 20


def test_drawn_filter_gives_the_same_response(tmp_path):
    ideal = loop.run({"error": -100e-12, "stop": 40e-9, "filter": loop.filter_design.drawn()}, tmp_path / "ideal")
    drawn = loop.run({"error": -100e-12, "stop": 40e-9, "filter": "lf"}, tmp_path / "drawn")
    size = min(drawn["error"].size, ideal["error"].size)
    assert size >= 14
    assert np.max(np.abs(drawn["error"][:size] - ideal["error"][:size])) < 2e-12


def test_bad_parameters_raise(tmp_path):
    with pytest.raises(ValueError):
        loop.run({"icp": -1e-6}, tmp_path)
    with pytest.raises(ValueError):
        loop.run({"kvco_hz": 450e6}, tmp_path)
    with pytest.raises(ValueError):
        loop.run({"filter": {"r1": 9e3}}, tmp_path)
    with pytest.raises(ValueError):
        loop.run({"error": 5e-9}, tmp_path)
    with pytest.raises(ValueError):
        loop.run({"filter": "nofilter"}, tmp_path)
    with pytest.raises(ValueError):
        loop.run({"vtune": float("nan")}, tmp_path)


def test_broken_source_fails_the_build(tmp_path, monkeypatch):
    (tmp_path / "model").mkdir()
    for name in loop.MODULES:
        (tmp_path / "model" / f"{name}.va").write_text("module broken(a); endmodule garbage\n")
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    monkeypatch.setattr(loop, "BUILD", tmp_path / "build")
    with pytest.raises(RuntimeError):
        loop.build()
