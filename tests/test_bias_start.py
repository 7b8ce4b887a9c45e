import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bias_dc  # noqa: E402
import spice  # noqa: E402

STEP = 10e-12
TIME = np.arange(0, 200e-9, STEP)
FINAL = 1.093


def decay(sign=1.0, tau=5e-9, size=0.1):
    return FINAL + sign * size * np.exp(-TIME / tau)


def test_decay_from_above():
    settled = bias_dc.settle_time(TIME, decay(), 2e-3, FINAL)
    assert settled == pytest.approx(5e-9 * np.log(50), abs=2 * STEP)


def test_decay_from_below():
    settled = bias_dc.settle_time(TIME, decay(-1.0), 2e-3, FINAL)
    assert settled == pytest.approx(5e-9 * np.log(50), abs=2 * STEP)


def test_tolerance_scales():
    settled = bias_dc.settle_time(TIME, decay(), 4e-3, FINAL)
    assert settled == pytest.approx(5e-9 * np.log(25), abs=2 * STEP)


def test_last_excursion_counts():
    # a large early swing and a small late one, in both orders
    late = np.full_like(TIME, FINAL)
    late[(TIME > 10e-9) & (TIME < 12e-9)] += 0.2
    late[(TIME > 30e-9) & (TIME < 31e-9)] -= 3e-3
    assert bias_dc.settle_time(TIME, late, 2e-3, FINAL) == pytest.approx(31e-9, abs=2 * STEP)
    early = np.full_like(TIME, FINAL)
    early[(TIME > 10e-9) & (TIME < 12e-9)] -= 3e-3
    early[(TIME > 30e-9) & (TIME < 31e-9)] += 0.2
    assert bias_dc.settle_time(TIME, early, 2e-3, FINAL) == pytest.approx(31e-9, abs=2 * STEP)


def test_always_inside():
    wave = FINAL + 1e-3 * np.sin(TIME / 3e-9)
    assert bias_dc.settle_time(TIME, wave, 2e-3, FINAL) == 0.0


def test_unsettled_wave_fails():
    with pytest.raises(ValueError):
        bias_dc.settle_time(TIME, decay(tau=100e-9), 2e-3, FINAL)


@pytest.mark.parametrize("time, wave, tolerance, final", [
    (TIME[:-1], decay(), 2e-3, FINAL),
    (TIME, np.where(TIME > 50e-9, np.nan, decay()), 2e-3, FINAL),
    (TIME[::-1], decay(), 2e-3, FINAL),
    (TIME, decay(), 0.0, FINAL),
    (TIME, decay(), 2e-3, float("nan")),
    (TIME[:1], decay()[:1], 2e-3, FINAL),
])
def test_garbled_input_fails(time, wave, tolerance, final):
    with pytest.raises(ValueError):
        bias_dc.settle_time(time, wave, tolerance, final)


def waves(shift=None):
    shift = shift or {}
    found = {"time": TIME}
    for name, (node, _) in bias_dc.START_NODES.items():
        wave = np.full_like(TIME, 1.0)
        wave[TIME < shift.get(name, 0.0)] += 0.05
        found[node] = wave
    return found


OPERATING = {key: 1.0 for _, key in bias_dc.START_NODES.values()}


def test_start_settle_keeps_each_node():
    found = bias_dc.start_settle(waves({"vbn": 12e-9, "vbvar": 47e-9}), OPERATING)
    assert found["vbn"] == pytest.approx(12, abs=0.02)
    assert found["vbvar"] == pytest.approx(47, abs=0.02)
    assert found["ibcp"] == 0.0 and found["vmid"] == 0.0
    found = bias_dc.start_settle(waves({"vbn": 47e-9, "vbvar": 12e-9}), OPERATING)
    assert found["vbn"] == pytest.approx(47, abs=0.02)
    assert found["vbvar"] == pytest.approx(12, abs=0.02)


def test_start_settle_judges_against_operating_point():
    # a line that sits 5 mV from its operating point never settles
    operating = dict(OPERATING, vmid_v=1.005)
    with pytest.raises(ValueError):
        bias_dc.start_settle(waves(), operating)


def test_start_settle_missing_node_fails():
    found = waves()
    del found["v(vbvar)"]
    with pytest.raises(spice.SimulationError):
        bias_dc.start_settle(found, OPERATING)


def test_start_settle_missing_operating_point_fails():
    operating = dict(OPERATING)
    del operating["ibcp_gate_v"]
    with pytest.raises(spice.SimulationError):
        bias_dc.start_settle(waves(), operating)


def test_start_deck_ramps_and_presets():
    deck = bias_dc.start_deck(bias_dc.CORNERS["slow"], 0.587)
    assert "vsup33 vdd33 0 pwl(0 0 1n 3.135)" in deck
    assert "vsup vdd 0 pwl(0 0 1n 1.14)" in deck
    assert ".ic v(vmid)=0.58700 v(vcp)=0.58700 v(vfilter)=0.58700" in deck
    assert f".tran 20p {bias_dc.START_STOP_NS}n" in deck
    assert "wrdata start.txt v(vbn) v(ibcp) v(vmid) v(vbvar)" in deck
    assert ".subckt bias" in deck


def test_missing_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "folder", lambda name: tmp_path)
    monkeypatch.setattr(spice, "run", lambda deck, path: "vbn_v = 1.09\n")
    with pytest.raises(spice.SimulationError):
        bias_dc.measure("tt_dc", "deck", ["vbn_v", "tail_ua"])
