import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import transfer  # noqa: E402

ICP, KVCO, N = 400e-6, 450e6, 31
R1, C1 = 9e3, 11e-12
F = np.geomspace(1e3, 1e10, 1401)


def zero_and_integrator(f=F):
    s = 2j * np.pi * f
    return (1 + s * R1 * C1) / (s * C1)


def second_order(icp=ICP):
    """Crossover and phase margin of a pump into R1 C1 alone, in closed form."""
    a = icp * KVCO / N
    w2 = (a**2 * R1**2 + math.sqrt(a**4 * R1**4 + 4 * a**2 / C1**2)) / 2
    w = math.sqrt(w2)
    return w / (2 * math.pi), math.degrees(math.atan(w * R1 * C1))


# closed forms

def test_open_loop_matches_closed_form():
    s = 2j * np.pi * F
    expected = ICP * KVCO * (1 + s * R1 * C1) / (N * s * s * C1) * np.exp(-s * 1e-9)
    got = transfer.open_loop(F, zero_and_integrator(), ICP, KVCO, N, 1e-9)
    assert np.allclose(got, expected, rtol=1e-12)


def test_margin_of_second_order_loop():
    g = transfer.open_loop(F, zero_and_integrator(), ICP, KVCO, N, 0.0)
    f_c, pm = transfer.margin(F, g)
    f_exact, pm_exact = second_order()
    assert f_c == pytest.approx(f_exact, rel=2e-3)
    assert pm == pytest.approx(pm_exact, abs=0.05)


def test_factor_of_two_in_pump_current_shows():
    g = transfer.open_loop(F, zero_and_integrator(), 2 * ICP, KVCO, N, 0.0)
    f_c, pm = transfer.margin(F, g)
    assert f_c == pytest.approx(second_order(2 * ICP)[0], rel=2e-3)
    assert f_c / second_order()[0] > 1.3


def test_delay_costs_its_phase_at_crossover():
    delay = 1.65e-9
    f_0, pm_0 = transfer.margin(F, transfer.open_loop(F, zero_and_integrator(), ICP, KVCO, N, 0.0))
    f_d, pm_d = transfer.margin(F, transfer.open_loop(F, zero_and_integrator(), ICP, KVCO, N, delay))
    assert f_d == pytest.approx(f_0, rel=1e-9)
    assert pm_0 - pm_d == pytest.approx(360 * f_0 * delay, abs=0.05)


def test_first_order_loop_transfers():
    f_c = 8e6
    g = f_c / (1j * F)
    closed = transfer.closed_loop(g)
    assert np.allclose(closed, 1 / (1 + 1j * F / f_c))
    assert np.allclose(transfer.error_transfer(g), (1j * F / f_c) / (1 + 1j * F / f_c))
    assert np.allclose(closed + transfer.error_transfer(g), 1)
    f_3db, peak = transfer.bandwidth_3db(F, g)
    assert f_3db == pytest.approx(f_c, rel=1e-3)
    assert peak == pytest.approx(0, abs=1e-6)


def test_tuning_transfer_is_vco_integration_inside_the_loop():
    g = 8e6 / (1j * F)
    got = transfer.tuning_transfer(F, g, KVCO)
    low = F < 1e5
    high = F > 1e9
    assert np.allclose(np.abs(got[high]), KVCO / F[high], rtol=1e-4)
    assert np.allclose(np.abs(got[low]), KVCO / 8e6, rtol=1e-3)
    assert np.angle(got[high][-1]) == pytest.approx(-math.pi / 2, abs=1e-3)


def test_peaking_of_second_order_loop():
    g = transfer.open_loop(F, zero_and_integrator(), ICP, KVCO, N, 0.0)
    f_3db, peak = transfer.bandwidth_3db(F, g)
    h = np.abs(g / (1 + g))
    assert peak == pytest.approx(20 * math.log10(h.max()), abs=1e-9)
    assert peak > 0.5
    assert f_3db > second_order()[0]


# picking the judged crossover

@pytest.mark.parametrize("values, expected", [
    ([5.0, 8.0], 5.0),
    ([7.0, 11.0], 11.0),
    ([6.5, 9.0], 6.5),
    ([7.0, 9.6], 9.6),
    ([5.5, 10.2], 5.5),
    ([5.9, 10.6], 10.6),
])
def test_judged_crossover_in_both_orders(values, expected):
    assert transfer.judged_crossover(values, 6.0, 10.0) == expected
    assert transfer.judged_crossover(values[::-1], 6.0, 10.0) == expected


# bad input

def test_grid_must_rise():
    with pytest.raises(transfer.TransferError):
        transfer.open_loop(F[::-1], zero_and_integrator(F[::-1]), ICP, KVCO, N, 0.0)


def test_garbled_transimpedance_fails():
    z = zero_and_integrator()
    z[100] = np.nan
    with pytest.raises(transfer.TransferError):
        transfer.open_loop(F, z, ICP, KVCO, N, 0.0)
    with pytest.raises(transfer.TransferError):
        transfer.open_loop(F, z[:-1], ICP, KVCO, N, 0.0)


def test_no_crossing_in_grid_fails():
    g = transfer.open_loop(F, zero_and_integrator(), ICP * 1e-9, KVCO, N, 0.0)
    with pytest.raises(transfer.TransferError):
        transfer.margin(F, g)


def test_bad_gain_values_fail():
    for icp, kvco, n, delay in ((0.0, KVCO, N, 0.0), (ICP, -KVCO, N, 0.0), (ICP, KVCO, N, -1e-9),
                                (ICP, math.nan, N, 0.0)):
        with pytest.raises(transfer.TransferError):
            transfer.open_loop(F, zero_and_integrator(), icp, kvco, n, delay)
    with pytest.raises(transfer.TransferError):
        transfer.judged_crossover([], 6.0, 10.0)


# bands that serve the output range

class FakeCurves:
    def __init__(self, offset):
        self.offset = offset
        self.asked = []

    def measure(self, band, vtunes):
        self.asked += [(band, v) for v in vtunes]
        return [self.offset + 0.14e9 * band + 0.6e9 * (v - 0.30) for v in vtunes]


def serving(offset):
    from concurrent.futures import ThreadPoolExecutor
    sys.path.insert(0, str(ROOT / "benches"))
    import model_bench
    curves = FakeCurves(offset)
    with ThreadPoolExecutor(2) as pool:
        return model_bench.serving_bands(curves, pool), curves, model_bench


@pytest.mark.parametrize("offset", [10.6e9, 11.2e9, 11.75e9])
def test_walk_finds_every_serving_band(offset):
    bands, curves, bench = serving(offset)
    expected = [b for b in range(16)
                if curves.measure(b, [0.85])[0] >= 11.90e9 and curves.measure(b, [0.30])[0] <= 12.50e9]
    assert bands == expected


def test_no_serving_band_fails():
    sys.path.insert(0, str(ROOT / "benches"))
    import model_bench
    for offset in (8e9, 14e9):
        with pytest.raises(model_bench.spice.SimulationError):
            serving(offset)
