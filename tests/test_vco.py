import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice  # noqa: E402
import tuning  # noqa: E402
import oscillator  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_a_point_that_reaches_the_end_is_complete():
    assert oscillator.complete(CASES / "vco_point_complete.txt")


def test_a_point_cut_short_is_not_complete():
    assert not oscillator.complete(CASES / "vco_point_cut.txt")


def test_a_missing_point_is_not_complete(tmp_path):
    assert not oscillator.complete(tmp_path / "point0.txt")


def test_frequency_of_a_stored_point():
    wave = spice.table(CASES / "vco_point_complete.txt")
    assert tuning.frequency(wave["time"], wave["v(tankp)-v(tankn)"]) == pytest.approx(12.3e9, rel=1e-4)
