import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tuning

WINDOW = [0.30, 0.4375, 0.575, 0.7125, 0.85]


def linear(base, slope=0.5):
    return (list(WINDOW), [base + slope * (v - 0.30) for v in WINDOW])


def ladder(bases):
    return [linear(base) for base in bases]


def uneven_time(stop, count, seed=1):
    rng = np.random.default_rng(seed)
    step = rng.uniform(0.5, 1.5, count)
    return np.concatenate([[0.0], np.cumsum(step)]) * stop / step.sum()


def test_frequency_of_sine():
    time = uneven_time(2e-9, 3000)
    assert tuning.frequency(time, np.sin(2 * np.pi * 12e9 * time)) == pytest.approx(12e9, rel=1e-4)


def test_frequency_ignores_polarity_and_duty():
    time = uneven_time(2e-9, 4000)
    wave = np.sin(2 * np.pi * 11.3e9 * time) - 0.5
    assert tuning.frequency(time, wave) == pytest.approx(11.3e9, rel=1e-4)
    assert tuning.frequency(time, -wave) == pytest.approx(11.3e9, rel=1e-4)


def test_frequency_without_oscillation_fails():
    time = uneven_time(2e-9, 1000)
    with pytest.raises(ValueError):
        tuning.frequency(time, 0.1 * np.exp(-time / 1e-10))


@pytest.mark.parametrize("time, signal", [
    (np.arange(10.0), np.arange(9.0)),
    (np.arange(10.0)[::-1], np.sin(np.arange(10.0))),
    (np.arange(10.0), np.full(10, np.nan)),
    ([], []),
])
def test_frequency_garbled_input_fails(time, signal):
    with pytest.raises(ValueError):
        tuning.frequency(time, signal)


def test_average_with_uneven_steps():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert tuning.average(time, [2.0, 2.0, 6.0, 6.0]) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        tuning.average([0.0], [1.0])


def test_ladder_figures():
    curves = ladder([11.0 + 0.1 * k for k in range(16)])
    assert tuning.coverage(curves) == pytest.approx((11.0, 12.775))
    assert tuning.overlaps(curves) == pytest.approx([1.75] * 15)
    assert tuning.spans(curves) == pytest.approx([2.75] * 16)
    assert tuning.kvco(curves[3]) == pytest.approx(0.5)
    assert tuning.edges(curves[2]) == pytest.approx((11.2, 11.475))


def test_kvco_keeps_sign():
    vtune, freq = linear(12.0, slope=-0.3)
    assert tuning.kvco((vtune, freq)) == pytest.approx(-0.3)


def test_kvco_uses_points_beside_vmid():
    freq = [11.0, 11.1, 11.3, 11.4, 11.41]
    assert tuning.kvco((WINDOW, freq)) == pytest.approx(0.3 / 0.275)


@pytest.mark.parametrize("where", [0, 14])
def test_smallest_overlap_found_at_either_end(where):
    bases = [11.0 + 0.1 * k for k in range(16)]
    for k in range(where + 1, 16):
        bases[k] += 0.2
    overlaps = tuning.overlaps(ladder(bases))
    assert min(overlaps) == pytest.approx(-0.025 / 0.3)
    assert int(np.argmin(overlaps)) == where


@pytest.mark.parametrize("wide", [0, 1])
def test_span_counts_larger_neighbour_step(wide):
    bases = [11.0, 11.1, 11.3] if wide else [11.0, 11.2, 11.3]
    spans = tuning.spans(ladder(bases))
    outer = [2.75, 1.375] if wide else [1.375, 2.75]
    assert spans == pytest.approx([outer[0], 1.375, outer[1]])


@pytest.mark.parametrize("first", [True, False])
def test_coverage_keeps_longest_piece_around_a_gap(first):
    short = [11.0, 11.1]
    long = [12.0 + 0.1 * k for k in range(6)]
    bases = short + long if first else [11.0 + 0.1 * k for k in range(6)] + [12.0, 12.1]
    low, high = tuning.coverage(ladder(bases))
    if first:
        assert (low, high) == pytest.approx((12.0, 12.775))
    else:
        assert (low, high) == pytest.approx((11.0, 11.775))


def test_bands_out_of_order_fail():
    with pytest.raises(ValueError):
        tuning.overlaps(ladder([11.2, 11.1, 11.3]))


@pytest.mark.parametrize("curve", [
    ([0.30, 0.575], [11.0, 11.1]),
    ([0.30, 0.50, 0.85], [11.0, 11.1, 11.2]),
    ([0.35, 0.575, 0.85], [11.0, 11.1, 11.2]),
    ([0.30, 0.575, 0.85], [11.0, float("nan"), 11.2]),
    ([0.30, 0.575, 0.85], [11.0, 11.1]),
    ([0.575, 0.30, 0.85], [11.0, 11.1, 11.2]),
])
def test_bad_curve_fails(curve):
    with pytest.raises(ValueError):
        tuning.coverage([linear(11.0), curve])


def test_csv_round_trip(tmp_path):
    curves = ladder([11.0, 11.1, 11.2])
    tuning.write(tmp_path / "tuning.csv", curves)
    again = tuning.read(tmp_path / "tuning.csv")
    assert len(again) == 3
    assert again[2][1] == pytest.approx(curves[2][1])


@pytest.mark.parametrize("text", [
    "",
    "band,vtune_v\n0,0.3\n",
    "band,vtune_v,freq_ghz\n0,0.3,eleven\n",
    "band,vtune_v,freq_ghz\n0,0.30,11.0\n0,0.575,11.1\n0,0.85,11.2\n2,0.30,11.2\n2,0.575,11.3\n2,0.85,11.4\n",
])
def test_garbled_csv_fails(tmp_path, text):
    path = tmp_path / "tuning.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        tuning.read(path)


def test_missing_csv_fails(tmp_path):
    with pytest.raises(ValueError):
        tuning.read(tmp_path / "absent.csv")


def test_vtune_for_target():
    curve = (WINDOW, [12.0, 12.2, 12.3, 12.35, 12.38])
    assert tuning.vtune_for(curve, 12.25) == pytest.approx(0.50625)
    assert tuning.vtune_for(curve, 12.0) == pytest.approx(0.30)


@pytest.mark.parametrize("freq, target", [
    ([12.0, 12.2, 12.3, 12.35, 12.38], 12.4),
    ([12.0, 12.2, 12.3, 12.35, 12.38], 11.9),
    ([12.38, 12.35, 12.3, 12.2, 12.0], 12.25),
    ([12.0, 12.2, 12.2, 12.35, 12.38], 12.3),
])
def test_vtune_for_out_of_reach_fails(freq, target):
    with pytest.raises(ValueError):
        tuning.vtune_for((WINDOW, freq), target)


CASES = Path(__file__).resolve().parent / "cases"
FINE = [0.30 + 0.06875 * k for k in range(9)]


def integrated(slope_at, points=FINE, start=12.0):
    """A band whose local gain in GHz/V is slope_at(vtune), integrated on a fine grid."""
    fine = np.linspace(points[0], points[-1], 20001)
    steps = 0.5 * (slope_at(fine[1:]) + slope_at(fine[:-1])) * np.diff(fine)
    freq = start + np.concatenate(([0], np.cumsum(steps)))
    return list(points), list(np.interp(points, fine, freq))


# local gain

def test_local_gain_of_a_parabola():
    # f = 12 + 0.5 v + 0.2 v^2, so the slope is 0.5 + 0.4 v
    band = (FINE, [12 + 0.5 * v + 0.2 * v * v for v in FINE])
    low, mid, high = tuning.local_kvco(band)
    assert low == pytest.approx(0.62, rel=1e-6)
    assert mid == pytest.approx(0.73, rel=1e-6)
    assert high == pytest.approx(0.84, rel=1e-6)


def test_ratio_is_the_same_for_a_slope_that_rises_or_falls():
    rising = integrated(lambda v: 0.3 + 0.4 * (v - 0.30) / 0.55)
    falling = integrated(lambda v: 0.7 - 0.4 * (v - 0.30) / 0.55)
    assert tuning.kvco_ratio(rising) == pytest.approx(0.7 / 0.3, rel=1e-3)
    assert tuning.kvco_ratio(falling) == pytest.approx(0.7 / 0.3, rel=1e-3)


def test_ratio_of_a_straight_band_is_one():
    assert tuning.kvco_ratio((FINE, [11 + 0.45 * v for v in FINE])) == pytest.approx(1.0)


def test_ratio_fails_where_the_band_turns_over():
    band = (FINE, [12 + 0.4 * v - 0.6 * v * v for v in FINE])
    with pytest.raises(ValueError):
        tuning.kvco_ratio(band)


def test_local_gain_needs_the_point():
    band = ([0.30, 0.50, 0.85], [11.8, 11.9, 12.1])
    with pytest.raises(ValueError):
        tuning.local_kvco(band)


# band choice

def test_serving_bands_meet_the_output_range():
    bands = [([0.30, 0.575, 0.85], [f0, f0 + 0.15, f0 + 0.3]) for f0 in (11.3, 11.6, 11.95, 12.3, 12.6)]
    assert tuning.serving(bands) == [1, 2, 3]


def test_nearest_band_at_vmid_in_both_orders():
    low = ([0.30, 0.575, 0.85], [11.8, 11.95, 12.1])
    high = ([0.30, 0.575, 0.85], [11.9, 12.08, 12.2])
    assert tuning.nearest([low, high], 12.0) == 0
    assert tuning.nearest([low, high], 12.05) == 1
    assert tuning.nearest([high, low], 12.0) == 1


# coverage and file

def test_coverage_and_overlap_of_two_bands():
    bands = tuning.read(CASES / "tuning_two_bands.csv")
    assert tuning.coverage(bands) == pytest.approx((11.80, 12.25))
    assert tuning.overlaps(bands) == pytest.approx([1.0])


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        tuning.read(CASES / "tuning_garbled.csv")


def test_file_without_vmid_fails():
    with pytest.raises(ValueError):
        tuning.read(CASES / "tuning_no_mid.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        tuning.read(tmp_path / "tuning.csv")
