import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import prescaler  # noqa: E402
import spice  # noqa: E402

CORNERS = {
    "tt": ("tt", "typ", "1.2", "3.3", "27"),
    "slow": ("ss", "wcs", "1.14", "3.135", "125"),
    "fast": ("ff", "bcs", "1.26", "3.465", "-40"),
}
# the ring falls 5 % a code and slows with temperature
BASE_GHZ = {-40.0: 8.8, 27.0: 8.0, 125.0: 7.0}
VBN = {-40.0: 1.10, 27.0: 1.00, 125.0: 0.90}
PEAK = {-40.0: 0.33, 27.0: 0.30, 125.0: 0.27}


def set_corner(monkeypatch, name):
    process, passives, vdd, vdd33, temp = CORNERS[name]
    values = {"SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": process, "SIGNOFF_RES": passives,
              "SIGNOFF_CAP": passives, "SIGNOFF_HBT": passives, "SIGNOFF_VDD": vdd, "SIGNOFF_VDD33": vdd33,
              "SIGNOFF_TEMP": temp}
    for key, value in values.items():
        monkeypatch.setenv(key, value)
    return float(temp)


class Bench:
    """The bench's runs replaced by tables, with every call recorded."""

    def __init__(self, monkeypatch, corner, unlocked=(), reduced_unlocked=()):
        self.corner = set_corner(monkeypatch, corner)
        self.unlocked = unlocked
        self.reduced_unlocked = reduced_unlocked
        self.free, self.static, self.swallow, self.swings = [], [], [], []
        monkeypatch.setattr(prescaler.spice, "give_way", lambda: None)
        monkeypatch.setenv("CLOCKGEN_JOBS", "2")
        monkeypatch.setattr(prescaler, "bias_vbn", lambda folder, temp=None: VBN[self.die(temp)])
        monkeypatch.setattr(prescaler, "free_running", self.free_running)
        monkeypatch.setattr(prescaler, "static_lock", self.static_lock)
        monkeypatch.setattr(prescaler, "swallow_run", self.swallow_run)
        monkeypatch.setattr(prescaler.tank_swing, "peak", self.peak)
        monkeypatch.setattr(prescaler, "isf_error", lambda vbn, code, ranges, peak: 4.0)

    def die(self, temp):
        return self.corner if temp is None else float(temp)

    def peak(self, temp=None):
        self.swings.append(temp)
        return PEAK[self.die(temp)]

    def free_running(self, vbn, code, divide, temp=None):
        assert vbn == VBN[self.die(temp)]
        self.free.append((code, divide, temp))
        return BASE_GHZ[self.die(temp)] * 0.95 ** code / (1.5 if divide == 3 else 1), 3e-3

    def static_lock(self, vbn, code, divide, fin_ghz, peak, tag="", temp=None):
        die = self.die(temp)
        assert vbn == VBN[die]
        full = peak == PEAK[die]
        assert full or peak == pytest.approx(0.8 * PEAK[die])
        self.static.append((code, divide, fin_ghz, die, full))
        if full:
            for case_code, case_divide, case_die, low, high in self.unlocked:
                if (code, divide, die) == (case_code, case_divide, case_die) and not low <= fin_ghz <= high:
                    return False
            return True
        return (code, die, fin_ghz) not in self.reduced_unlocked

    def swallow_run(self, vbn, code, fin_ghz, peak, tag=""):
        assert vbn == VBN[self.corner]
        full = peak == PEAK[self.corner]
        assert full or peak == pytest.approx(0.8 * PEAK[self.corner])
        self.swallow.append((code, fin_ghz, full))
        return (full or ("swallow", fin_ghz) not in self.reduced_unlocked), 12e-12


def run(capsys, bench):
    status = prescaler.main()
    out = capsys.readouterr()
    return status, spice.figures(out.out), out.err


def test_codes_drift_and_held_cases_at_tt(monkeypatch, capsys):
    bench = Bench(monkeypatch, "tt")
    status, figures, err = run(capsys, bench)
    assert status == 0

    # 8.0, 8.8 and 7.0 GHz falling 5 % a code are nearest 6.1 GHz at codes 5, 7 and 3
    assert (figures["ptrim"], figures["ptrim_cold"], figures["ptrim_hot"]) == (5, 7, 3)
    assert figures["ptrim_end_distance_corner"] == 5
    assert figures["ptrim_end_distance_cold"] == 7
    assert figures["ptrim_end_distance_hot"] == 3
    assert figures["ptrim_end_distance"] == 3
    assert figures["ring_drift_ppm_per_c"] == pytest.approx((7.0 / 8.8 - 1) / 165 * 1e6, abs=0.5)
    assert (figures["vbn_v"], figures["vbn_cold_v"], figures["vbn_hot_v"]) == (1.0, 1.1, 0.9)
    assert (figures["tank_peak_v"], figures["tank_peak_cold_v"], figures["tank_peak_hot_v"]) == (0.3, 0.33, 0.27)
    assert sorted(bench.swings, key=str) == sorted([None, -40.0, 125.0], key=str)
    assert figures["isf_error_pct"] == 4.0

    # every free-running run is one of a search's, or the drift's end where the search did not run the code
    searched = [run for run in bench.free if run[1] == 2]
    assert len(searched) == len(set(searched)) <= 3 * 5 + 2
    assert (5, 2, -40.0) in searched and (5, 2, 125.0) in searched

    # each end's code is held at the other end, at that end's bias and swing
    full = {(code, divide, die) for code, divide, _, die, ok in bench.static if ok}
    assert full == {(5, 2, 27.0), (5, 3, 27.0), (7, 2, 125.0), (7, 3, 125.0), (3, 2, -40.0), (3, 3, -40.0)}
    for case in ("div2", "div3", "div2_held_hot", "div3_held_hot", "div2_held_cold", "div3_held_cold", "swallow"):
        assert figures[f"lock{case}_low_ghz"] <= 11.7 and figures[f"lock{case}_high_ghz"] >= 12.7

    # reduced drive: the swallow pattern at the corner and each held divide-by-3, at four inputs each
    reduced = sorted((code, divide, fin, die) for code, divide, fin, die, ok in bench.static if not ok)
    assert reduced == sorted([(7, 3, f, 125.0) for f in prescaler.MARGIN_GRID]
                             + [(3, 3, f, -40.0) for f in prescaler.MARGIN_GRID])
    assert sorted(fin for code, fin, ok in bench.swallow if not ok) == list(prescaler.MARGIN_GRID)
    assert all(code == 5 for code, _, _ in bench.swallow)
    assert figures["drive_margin_ok"] == 1
    assert err.count("drive margin") == 12


@pytest.mark.parametrize("case, name, low, high, edge", [
    ((7, 3, 125.0), "div3_held_hot", 11.1, 12.2, "lock_high_ghz"),
    ((3, 3, -40.0), "div3_held_cold", 12.2, 13.3, "lock_low_ghz"),
    ((3, 2, -40.0), "div2_held_cold", 11.1, 12.2, "lock_high_ghz"),
    ((7, 2, 125.0), "div2_held_hot", 12.2, 13.3, "lock_low_ghz"),
])
def test_held_cases_set_the_worst_edges(monkeypatch, capsys, case, name, low, high, edge):
    bench = Bench(monkeypatch, "tt", unlocked=[(*case, low, high)])
    _, figures, _ = run(capsys, bench)
    assert (figures[f"lock{name}_low_ghz"], figures[f"lock{name}_high_ghz"]) == (low, high)
    assert figures[edge] == 12.2
    other = {"lock_low_ghz": "lock_high_ghz", "lock_high_ghz": "lock_low_ghz"}[edge]
    assert figures[other] == (11.7 if other == "lock_low_ghz" else 12.7)


def test_held_case_unlocked_at_the_target_leaves_no_edges(monkeypatch, capsys):
    bench = Bench(monkeypatch, "tt", unlocked=[(3, 3, -40.0, 13.0, 13.3)])
    _, figures, err = run(capsys, bench)
    assert "lock_low_ghz" not in figures and "lock_high_ghz" not in figures
    assert "div3_held_cold: not locked" in err


@pytest.mark.parametrize("missed", [
    [(7, 125.0, 12.7)],
    [(3, -40.0, 11.7)],
    [("swallow", 12.0)],
    [(3, -40.0, 12.4), (7, 125.0, 12.0)],
])
def test_drive_margin_fails_on_any_case(monkeypatch, capsys, missed):
    bench = Bench(monkeypatch, "tt", reduced_unlocked=missed)
    _, figures, err = run(capsys, bench)
    assert figures["drive_margin_ok"] == 0
    assert err.count("not locked") == len(missed)


@pytest.mark.parametrize("corner, own_end", [("fast", -40.0), ("slow", 125.0)])
def test_an_end_at_the_corners_temperature_takes_the_corners_runs(monkeypatch, capsys, corner, own_end):
    bench = Bench(monkeypatch, corner)
    _, figures, _ = run(capsys, bench)
    other = 125.0 if own_end == -40.0 else -40.0
    assert sorted(bench.swings, key=str) == sorted([None, other], key=str)
    assert {temp for _, _, temp in bench.free} == {None, other}
    assert len(bench.free) == len(set(bench.free))
    name = "cold" if own_end == -40.0 else "hot"
    assert figures[f"ptrim_{name}"] == figures["ptrim"]
    assert figures[f"tank_peak_{name}_v"] == figures["tank_peak_v"]
    assert "isf_error_pct" not in figures
    # a code held at the corner's own temperature that is the corner's code runs its grid once
    grids = [(code, divide, fin, die) for code, divide, fin, die, ok in bench.static if ok]
    assert len(grids) == len(set(grids))


@pytest.mark.parametrize("code, distance", [(0, 0), (1, 1), (2, 2), (7, 7), (8, 7), (13, 2), (15, 0)])
def test_end_distance(code, distance):
    assert prescaler.end_distance(code) == distance


@pytest.mark.parametrize("code", [-1, 16])
def test_end_distance_outside_the_codes_fails(code):
    with pytest.raises(ValueError):
        prescaler.end_distance(code)


def test_drive_margin_verdict(capsys):
    assert prescaler.drive_margin({"a": True, "b": True}) == 1
    assert prescaler.drive_margin({"a": True, "b": False}) == 0
    assert prescaler.drive_margin({"a": False, "b": True}) == 0
    err = capsys.readouterr().err
    assert "drive margin b: not locked" in err and "drive margin a: not locked" in err
    with pytest.raises(ValueError):
        prescaler.drive_margin({})


def test_ring_drift():
    assert prescaler.ring_drift(6.0, 6.0 * (1 - 165 * 1150e-6)) == pytest.approx(-1150)
    assert prescaler.ring_drift(6.0, 6.6) == pytest.approx(0.1 / 165 * 1e6)
    with pytest.raises(ValueError):
        prescaler.ring_drift(0.0, 6.0)
