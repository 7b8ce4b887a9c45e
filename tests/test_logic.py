import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_figure_read_from_its_own_line():
    log = "FAIL a: b at 1.0 us\nchecks = 12\nfailures = 3\n"
    assert logic.figure(log, "failures") == 3
    assert logic.figure(log, "checks") == 12


def test_figure_missing_fails():
    with pytest.raises(logic.BenchError):
        logic.figure("checks = 12\n", "failures")


def test_figure_garbled_or_repeated_fails():
    with pytest.raises(logic.BenchError):
        logic.figure("failures = two\n", "failures")
    with pytest.raises(logic.BenchError):
        logic.figure("failures = 0\nfailures = 1\n", "failures")
    with pytest.raises(logic.BenchError):
        logic.figure("unknown_failures = 0\n", "failures")


def test_simulation_log(tmp_path):
    log = logic.simulate("logic_pass", [CASES / "logic_pass.sv"], tmp_path)
    assert logic.figure(log, "failures") == 2


def test_compile_error_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="compile"):
        logic.simulate("logic_broken", [CASES / "logic_broken.sv"], tmp_path)


def test_stopped_simulation_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="exit code"):
        logic.simulate("logic_fatal", [CASES / "logic_fatal.sv"], tmp_path)
