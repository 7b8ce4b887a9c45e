import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"


# search replica

def test_search_settles_on_the_nearer_neighbour():
    chosen, visited = model_bench.search(lambda c: 100 * c, 8, 4, 15, 430)
    assert visited == [8, 4, 6, 5, 4]
    assert chosen == 4


def test_search_keeps_the_tested_code_when_it_is_nearer():
    chosen, visited = model_bench.search(lambda c: 100 * c, 8, 4, 15, 480)
    assert visited == [8, 4, 6, 5, 4]
    assert chosen == 5


def test_search_at_the_top_steps_down():
    chosen, visited = model_bench.search(lambda c: 100 * c, 8, 4, 15, 2000)
    assert visited == [8, 12, 14, 15, 14]
    assert chosen == 15


def test_search_at_the_bottom_counts_code_one():
    chosen, visited = model_bench.search(lambda c: 100 * c, 8, 4, 15, -50)
    assert visited == [8, 4, 2, 1, 0]
    assert chosen == 0


# PTRIM search on the ring's free-running runs

def ring_table(monkeypatch, tmp_path, ghz):
    """The ring's divide-by-2 frequency per PTRIM code in place of its runs, and the codes that were run."""
    run = []

    def free_running(vbn, code, divide, temp=None):
        run.append(code)
        return ghz(code), 0.01

    monkeypatch.setattr(model_bench.ring, "bias_vbn", lambda folder, temp=None: 1.0)
    monkeypatch.setattr(model_bench.ring, "free_running", free_running)
    monkeypatch.setattr(model_bench, "folder", lambda name: tmp_path)
    return run


# codes of 5.2 % from 0.7 to 1.5 times the delay, each table with its nearest code 2 % off 6.1 GHz
@pytest.mark.parametrize("nearest, off", [(0, 0.98), (3, 1.02), (7, 0.98), (8, 1.02), (12, 0.98), (15, 1.02)])
def test_ring_search_picks_the_nearest_of_sixteen_codes(monkeypatch, tmp_path, nearest, off):
    run = ring_table(monkeypatch, tmp_path, lambda code: off * 6.1 * (1.5 / 0.7) ** ((nearest - code) / 15))
    vbn, ring_hz, ptrim = model_bench.ring_search()
    assert ptrim == nearest
    assert vbn == 1.0
    assert run[0] == 7
    assert len(run) == len(set(run)) <= 5
    assert sorted(ring_hz) == sorted(run)
    assert ring_hz[nearest] == pytest.approx(off * 6.1e9)


def test_ring_search_prefers_the_nearer_count_over_the_nearer_frequency_ratio(monkeypatch, tmp_path):
    # 1041 counts is 6.0996 GHz: code 9 counts 1051 and code 10 counts 1030, so code 9 is kept
    table = {code: 7.0 - 0.1 * code for code in range(16)}
    table.update({9: 6.158, 10: 6.035})
    ring_table(monkeypatch, tmp_path, table.get)
    assert model_bench.ring_search()[2] == 9
    table.update({9: 6.180, 10: 6.040})
    assert model_bench.ring_search()[2] == 10


# window counts

def test_ring_count_at_the_aimed_frequency():
    assert model_bench.ring_count(6.1e9) == pytest.approx(1041.07, abs=0.01)


def test_band_count_inside_the_edges_follows_the_ratio():
    edges = (11.1e9, 13.3e9, 6.1e9)
    assert model_bench.band_count(12.4e9, 31, edges, 6.1e9) == pytest.approx(1024, abs=0.01)
    assert model_bench.band_count(12.0e9, 30, edges, 6.1e9) == pytest.approx(1024, abs=0.01)


def test_band_count_outside_the_edges_is_pulled_in():
    edges = (11.7e9, 12.7e9, 6.1e9)
    above = model_bench.band_count(13.5e9, 31, edges, 6.1e9)
    below = model_bench.band_count(11.0e9, 31, edges, 6.1e9)
    assert 1024 * 12.2 / 12.4 < above < 1024 * 13.5 / 12.4
    assert 1024 * 11.0 / 12.4 < below < 1024 * 12.2 / 12.4


# stand-ins

def test_fill_extends_the_line_through_the_measured_codes():
    filled = model_bench.fill({3: 6.4e9, 5: 5.8e9}, range(8))
    assert sorted(filled) == [0, 1, 2, 4, 6, 7]
    assert filled[4] == pytest.approx(6.1e9)
    assert filled[0] == pytest.approx(7.3e9)


def test_ring_standins_keep_the_ratio_a_code():
    filled = model_bench.ring_standins({7: 6.1e9, 9: 6.1e9 / 1.05 ** 2})
    assert sorted(filled) == [c for c in range(16) if c not in (7, 9)]
    assert filled[8] == pytest.approx(6.1e9 / 1.05)
    assert filled[0] == pytest.approx(6.1e9 * 1.05 ** 7)
    assert filled[15] == pytest.approx(6.1e9 / 1.05 ** 8)


def test_ring_standins_of_a_steep_ring_stay_positive():
    # a straight line in frequency through these would reach -5.6 GHz at code 15
    filled = model_bench.ring_standins({1: 12.0e9, 2: 10.6e9})
    assert all(freq > 0 for freq in filled.values())
    assert filled[15] == pytest.approx(12.0e9 * (10.6 / 12.0) ** 14)


def test_ring_standins_from_one_code_fail():
    with pytest.raises(ValueError, match="two"):
        model_bench.ring_standins({7: 6.1e9})


def test_fill_from_one_code_fails():
    with pytest.raises(ValueError, match="two"):
        model_bench.fill({4: 6.1e9}, range(8))


@pytest.mark.parametrize("temp, far", [(27.0, 125.0), (125.0, -40.0), (-40.0, 125.0)])
def test_drift_is_measured_at_the_far_end(temp, far):
    assert model_bench.far_temperature(temp) == far


# codes that the logic counted

def test_held_values_leave_out_glitches_and_unknowns():
    times = [0.0, 2e-6, 2.005e-6, 4e-6, 6e-6]
    values = [8, 12, 10, np.nan, 9]
    assert model_bench.held_values(times, values, 8e-6) == {8, 10, 9}


def test_held_values_of_nothing_fail():
    with pytest.raises(ValueError):
        model_bench.held_values([], [], 1e-6)


def test_counted_codes_from_a_listing(tmp_path):
    shutil.copy(CASES / "coldstart_codes.txt", tmp_path / "codes.txt")
    bands, ptrims = model_bench.counted_codes(tmp_path, 20e-6)
    assert bands == {8, 12, 10}
    assert ptrims == {7, 11, 9}


def listing(tmp_path):
    run = tmp_path / "n30"
    run.mkdir()
    shutil.copy(CASES / "coldstart_codes.txt", run / "codes.txt")
    (run / "end.txt").write_text("run_end = 2.000000e-05\n")
    return {"runs": {30: {"band": 10}}}


def test_counted_codes_that_were_measured_pass(tmp_path):
    result = listing(tmp_path)
    model_bench.check_counted(result, tmp_path, {8, 10, 12}, {7, 9, 11}, {9, 10})


def test_counted_band_that_stands_in_fails(tmp_path):
    result = listing(tmp_path)
    with pytest.raises(spice.SimulationError, match=r"bands \[12\]"):
        model_bench.check_counted(result, tmp_path, {8, 10}, {7, 9, 11}, {9, 10})


def test_counted_ring_code_that_stands_in_fails(tmp_path):
    result = listing(tmp_path)
    with pytest.raises(spice.SimulationError, match=r"codes \[11\]"):
        model_bench.check_counted(result, tmp_path, {8, 10, 12}, {7, 9}, {9, 10})


def test_lock_outside_the_serving_bands_fails(tmp_path):
    result = listing(tmp_path)
    with pytest.raises(spice.SimulationError, match="band 10"):
        model_bench.check_counted(result, tmp_path, {8, 10, 12}, {7, 9, 11}, {8, 9})


def test_missing_listing_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        model_bench.counted_codes(tmp_path, 20e-6)


# lock edge check points

def test_edge_checks_reach_out_to_what_the_ramp_needs():
    low, high = model_bench.edge_checks(10.93, 13.91)
    assert low == [10.9, 11.1, 11.7]
    assert high == [14.0, 13.3, 12.7]


def test_edge_checks_inside_the_grid_stop_at_its_ends():
    low, high = model_bench.edge_checks(11.5, 12.9)
    assert low == [11.1, 11.7]
    assert high == [13.3, 12.7]


def test_far_edge_checks_fall_back_to_the_ratios_then_the_window():
    low, high = model_bench.far_edge_checks()
    assert low == [11.1, 11.7, 12.0, 12.4, 12.7]
    assert high == [13.3, 12.7, 12.4, 12.0, 11.7]


@pytest.mark.parametrize("points, edge", [([13.3, 12.7, 12.4, 12.0, 11.7], 12.0),
                                          ([11.1, 11.7, 12.0, 12.4, 12.7], 11.1),
                                          ([13.3, 12.7, 12.4], None)])
def test_outermost_takes_the_first_locked_point(points, edge):
    tried = []

    def locks(f):
        tried.append(f)
        return 11.05 < f < 12.05
    assert model_bench.outermost(points, locks) == edge
    assert tried == points[:points.index(edge) + 1] if edge else tried == points


def test_far_lock_check_runs_the_deck_at_that_temperature(monkeypatch):
    runs = []

    def simulate(name, deck):
        runs.append((name, deck))
        return {"time": np.arange(3.0), "input": np.zeros(3), "output": np.ones(3)}

    def judge(time_axis, signal, output, divide):
        assert divide == 3 and output[0] == 1
        return {"locked": len(runs) == 1}

    monkeypatch.setattr(model_bench.ring, "simulate", simulate)
    monkeypatch.setattr(model_bench.ring.lockcheck, "judge", judge)
    swings = {125.0: 0.25, -40.0: 0.31}
    monkeypatch.setattr(model_bench.feedback_path, "tank_peak", lambda temp=None: (swings[temp], None))
    assert model_bench.static_lock_at(0.97, 6, 12.4, 125.0) is True
    assert model_bench.static_lock_at(0.97, 6, 12.0, -40.0) is False
    (hot_name, hot), (cold_name, cold) = runs
    assert hot_name == "div3_125c_12.4" and cold_name == "div3_-40c_12.0"
    assert re.findall(r"^\.temp .*$", hot, re.M) == [".temp 125"]
    assert re.findall(r"^\.temp .*$", cold, re.M) == [".temp -40"]
    assert "sin(0 0.2500 1.24e+10 " in hot and "sin(0 0.3100 1.2e+10 " in cold
    assert "vbn VBN 0 pwl(0 0 1n 0.97000)" in hot


# filter operating points

def fake_solver(outcomes, calls):
    """A stand-in for spice.run that gives each option set its outcome: a VMID, or a failed op."""
    def run(deck, path, name="deck.sp", **_):
        options = next(line for line in deck.splitlines() if line.startswith(".options"))
        calls.append(options)
        vmid = outcomes[options[len(".options "):]]
        if vmid is None:
            (path / "seed.txt").write_text(".ic v(vmid) = -nan\n")
            raise spice.SimulationError("DC solution failed")
        (path / "seed.txt").write_text(f".ic v(vmid) = {vmid}\n.ic v(vcp) = 0.3\n")
        return ""
    return run


def test_seed_moves_to_the_next_option_set_after_a_failed_op(tmp_path, monkeypatch):
    calls = []
    first, second, third = model_bench.SEED_OPTIONS
    monkeypatch.setattr(model_bench, "filter_circuit", lambda band, code: "")
    monkeypatch.setattr(spice, "run", fake_solver({first: None, second: 0.587, third: 0.5}, calls))
    state = model_bench.seed_point(9, 3, 0.3, False, tmp_path)
    assert state == {"vmid": 0.587, "vcp": 0.3}
    assert calls == [f".options {first}", f".options {second}"]


def test_seed_with_the_bandgap_off_is_refused(tmp_path, monkeypatch):
    calls = []
    first, second, third = model_bench.SEED_OPTIONS
    monkeypatch.setattr(model_bench, "filter_circuit", lambda band, code: "")
    monkeypatch.setattr(spice, "run", fake_solver({first: 0.0, second: 0.3, third: 0.58}, calls))
    assert model_bench.seed_point(9, 3, 0.3, False, tmp_path)["vmid"] == 0.58
    assert len(calls) == 3


def test_seed_without_any_operating_point_fails(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(model_bench, "filter_circuit", lambda band, code: "")
    monkeypatch.setattr(spice, "run", fake_solver(dict.fromkeys(model_bench.SEED_OPTIONS), calls))
    with pytest.raises(spice.SimulationError, match="no operating point"):
        model_bench.seed_point(9, 3, 0.3, False, tmp_path)


# ramp budget

def test_ramp_budget_to_the_hot_end_reaches_up():
    freqs = np.array([11.8e9, 11.95e9, 12.05e9, 12.1e9, 12.13e9])
    need, reach = model_bench.ramp_budget(freqs, 12.0e9, -200e-6, 27.0, 125.0)
    assert need == pytest.approx(12.0e9 / (1 - 200e-6 * 98) - 12.0e9)
    assert need == pytest.approx(239.9e6, rel=1e-3)
    assert reach == pytest.approx(130e6)


def test_ramp_budget_to_the_cold_end_reaches_down():
    freqs = np.array([11.8e9, 11.95e9, 12.05e9, 12.1e9, 12.13e9])
    need, reach = model_bench.ramp_budget(freqs, 12.0e9, -200e-6, 27.0, -40.0)
    assert need == pytest.approx(-158.7e6, rel=1e-3)
    assert reach == pytest.approx(-200e6)


def test_ramp_budget_at_the_corner_temperature_needs_nothing():
    need, _ = model_bench.ramp_budget(np.array([11.9e9, 12.1e9]), 12.0e9, -200e-6, 125.0, 125.0)
    assert need == 0.0


# pump currents

