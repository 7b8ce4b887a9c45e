import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump_post  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ICP = 400e-6


def line(error, lags=(-40e-12, -13e-12, 13e-12, 40e-12)):
    """Runs of a pump whose net charge is zero at error, with the charge rising at ICP."""
    return [(lag, ICP * (lag - error)) for lag in lags]


def log(errors, times=(2.5, 6.1, 5.9, 6.0)):
    text = ["Circuit: * pump static phase error"]
    text += [f"elapsed time since last call (seconds) = {times[0]:.3f}"]
    for level, error, cpu in zip(pump_post.LEVELS, errors, times[1:]):
        text.append(f"elapsed time since last call (seconds) = {cpu:.3f}")
        text += [f"pump_charge {level} {lag:.6e} {charge:.6e}" for lag, charge in line(error)]
    return "\n".join(text) + "\n"


def test_zero_lag_known_answer():
    assert pump_post.zero_lag(line(7e-12)) == pytest.approx(7e-12, abs=1e-16)
    assert pump_post.zero_lag(line(-11e-12)) == pytest.approx(-11e-12, abs=1e-16)


def test_zero_lag_in_any_order():
    runs = line(5e-12)
    assert pump_post.zero_lag(runs[::-1]) == pytest.approx(5e-12, abs=1e-16)
    assert pump_post.zero_lag([runs[2], runs[0], runs[3], runs[1]]) == pytest.approx(5e-12, abs=1e-16)


def test_zero_lag_takes_the_rising_crossing():
    # net charge rises through zero at -20 ps, then falls back under zero at +30 ps
    runs = [(-40e-12, -4e-15), (-13e-12, 1e-15), (13e-12, 2e-15), (40e-12, -1e-15)]
    assert pump_post.zero_lag(runs) == pytest.approx(-40e-12 + 4 / 5 * 27e-12, abs=1e-16)


def test_zero_lag_extrapolates_a_short_way():
    runs = line(-55e-12)
    assert pump_post.zero_lag(runs) == pytest.approx(-55e-12, abs=1e-16)
    runs = line(60e-12)
    assert pump_post.zero_lag(runs) == pytest.approx(60e-12, abs=1e-16)


def test_zero_lag_refuses_a_distant_zero():
    with pytest.raises(ValueError):
        pump_post.zero_lag(line(-200e-12))


def test_zero_lag_refuses_a_flat_or_falling_end():
    with pytest.raises(ValueError):
        pump_post.zero_lag([(-40e-12, -3e-15), (-13e-12, -2e-15), (13e-12, -2.5e-15), (40e-12, -3e-15)])
    with pytest.raises(ValueError):
        pump_post.zero_lag([(-40e-12, 3e-15), (40e-12, -3e-15)])


def test_zero_lag_needs_distinct_runs():
    with pytest.raises(ValueError):
        pump_post.zero_lag([(5e-12, 1e-15)])
    with pytest.raises(ValueError):
        pump_post.zero_lag([(5e-12, 1e-15), (5e-12, 2e-15)])


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert pump_post.worst([3e-12, -7e-12]) == -7e-12
    assert pump_post.worst([-7e-12, 3e-12]) == -7e-12
    assert pump_post.worst([7e-12, -3e-12]) == 7e-12
    assert pump_post.worst([-3e-12, 7e-12]) == 7e-12
    with pytest.raises(ValueError):
        pump_post.worst([])


def test_report_known_answer():
    figures = dict(entry.split(" = ") for entry in pump_post.report(log((4e-12, -9e-12, 6e-12))))
    assert float(figures["static_error_ps_300mv"]) == pytest.approx(4.0, abs=0.01)
    assert float(figures["static_error_ps_575mv"]) == pytest.approx(-9.0, abs=0.01)
    assert float(figures["static_error_ps_850mv"]) == pytest.approx(6.0, abs=0.01)
    assert float(figures["static_error_ps"]) == pytest.approx(9.0, abs=0.01)
    assert float(figures["pump_elapsed_s"]) == pytest.approx(20.5, abs=0.05)


def test_report_worst_in_both_orders():
    first = dict(entry.split(" = ") for entry in pump_post.report(log((12e-12, -3e-12, 1e-12))))
    second = dict(entry.split(" = ") for entry in pump_post.report(log((1e-12, -3e-12, -12e-12))))
    assert float(first["static_error_ps"]) == pytest.approx(12.0, abs=0.01)
    assert float(second["static_error_ps"]) == pytest.approx(12.0, abs=0.01)


def test_report_from_a_stored_log():
    figures = dict(entry.split(" = ") for entry in pump_post.report((CASES / "pump_run.log").read_text()))
    assert float(figures["static_error_ps"]) == pytest.approx(7.5, abs=0.01)


def test_report_rejects_a_missing_level():
    text = "\n".join(row for row in log((1e-12, 2e-12, 3e-12)).splitlines() if not row.startswith("pump_charge 0.85"))
    with pytest.raises(ValueError):
        pump_post.report(text)


def test_report_rejects_a_missing_offset():
    rows = log((1e-12, 2e-12, 3e-12)).splitlines()
    rows.remove(next(row for row in rows if row.startswith("pump_charge 0.575")))
    with pytest.raises(ValueError):
        pump_post.report("\n".join(rows))


def test_report_rejects_an_ngspice_error():
    text = log((1e-12, 2e-12, 3e-12)) + "Error: measure  charge  integ : out of interval\n"
    with pytest.raises(ValueError):
        pump_post.report(text)


def test_report_rejects_a_missing_cpu_time():
    text = "\n".join(row for row in log((1e-12, 2e-12, 3e-12)).splitlines() if not row.startswith("elapsed"))
    with pytest.raises(ValueError):
        pump_post.report(text)


def test_report_rejects_garbled_numbers():
    text = log((1e-12, 2e-12, 3e-12)).replace("pump_charge 0.3 -4", "pump_charge 0.3 -x4", 1)
    with pytest.raises(ValueError):
        pump_post.report(text)


def test_zero_lag_at_zero():
    assert np.isclose(pump_post.zero_lag(line(0.0)), 0.0, atol=1e-18)
