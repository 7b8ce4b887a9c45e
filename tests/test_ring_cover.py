import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import ring_cover  # noqa: E402
import spice  # noqa: E402

POINTS = ring_cover.POINTS
ALL = [True] * 5


# the covered share

def test_every_point_locked_covers_all():
    assert ring_cover.covered_pct(POINTS, {2: ALL, 3: ALL}) == 100.0


def test_one_point_is_a_fifth():
    one = [False, False, True, False, False]
    assert ring_cover.covered_pct(POINTS, {2: ALL, 3: one}) == pytest.approx(20.0)


@pytest.mark.parametrize("div2, div3, share", [
    # divide-by-3 misses the two high points: three of five
    (ALL, [True, True, True, False, False], 60.0),
    # the same verdicts on the other ratio give the same share
    ([True, True, True, False, False], ALL, 60.0),
    # one ratio misses one point and the other another: neither point is covered
    ([False, True, True, True, True], [True, False, True, True, True], 60.0),
    # both miss the same point: it counts once
    ([True, True, True, True, False], [True, True, True, True, False], 80.0),
    ([False] * 5, ALL, 0.0),
])
def test_a_point_needs_both_ratios(div2, div3, share):
    assert ring_cover.covered_pct(POINTS, {2: div2, 3: div3}) == pytest.approx(share)


@pytest.mark.parametrize("locked", [
    {2: ALL},                                   # a ratio missing
    {2: ALL, 3: ALL, 4: ALL},                   # a ratio that is not run
    {2: ALL, 3: [True] * 4},                    # a verdict missing
    {2: [True] * 6, 3: ALL},                    # a verdict too many
    {2: ALL, 3: [True, True, None, True, True]},  # a point not judged
    {2: [1.0, 1.0, 1.0, 1.0, 1.0], 3: ALL},     # numbers, not verdicts
    {2: ALL, 3: "TTTTT"},                       # garbled
])
def test_missing_or_garbled_verdicts_fail(locked):
    with pytest.raises(ValueError):
        ring_cover.covered_pct(POINTS, locked)


@pytest.mark.parametrize("points", [(), (11.7, 11.7, 12.2, 12.45, 12.7)])
def test_empty_or_repeated_points_fail(points):
    with pytest.raises(ValueError):
        ring_cover.covered_pct(points, {2: [True] * len(points), 3: [True] * len(points)})


def test_point_names_keep_the_quarter_steps():
    # one decimal would print 11.95 as 11.9 and 12.45 as 12.4
    assert [ring_cover.point_name(f) for f in POINTS] == ["11p70", "11p95", "12p20", "12p45", "12p70"]


# the least end distance of the picks

@pytest.mark.parametrize("picks, distance", [
    ([8, 3, 11], 3), ([11, 3, 8], 3),
    ([2, 14], 1), ([14, 2], 1),
    ([7, 8], 7), ([0], 0), ([15], 0),
])
def test_least_end_distance(picks, distance):
    assert ring_cover.least_end_distance(picks) == distance


@pytest.mark.parametrize("picks", [[], [8, -1], [16, 8], [8, 7.5], [None], [True]])
def test_bad_picks_fail(picks):
    with pytest.raises(ValueError):
        ring_cover.least_end_distance(picks)


# the bench with its runs replaced by tables

CORNERS = {
    "tt": ("tt", "typ", "1.2", "3.3", "27"),
    "slow": ("ss", "wcs", "1.14", "3.135", "125"),
    "fast": ("ff", "bcs", "1.26", "3.465", "-40"),
}
# the ring falls 5 % a code and slows with heat; doubled, 8.0, 8.8 and 7.0 GHz are nearest 12.2 GHz at
# codes 5, 7 and 3
BASE_GHZ = {-40.0: 8.8, 27.0: 8.0, 125.0: 7.0}
VBN = {-40.0: 1.10, 27.0: 1.00, 125.0: 0.90}
PEAK = 0.3
# the held mode's swing falls with heat
PEAKS = {}


class Bench:
    def __init__(self, monkeypatch, corner, unlocked=(), broken=None):
        process, passives, vdd, vdd33, temp = CORNERS[corner]
        for key, value in {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": process, "SIGNOFF_RES": passives,
                           "SIGNOFF_CAP": passives, "SIGNOFF_HBT": passives, "SIGNOFF_VDD": vdd,
                           "SIGNOFF_VDD33": vdd33, "SIGNOFF_TEMP": temp}.items():
            monkeypatch.setenv(key, value)
        monkeypatch.setenv("CLOCKGEN_JOBS", "2")
        self.corner = float(temp)
        self.unlocked, self.broken = set(unlocked), broken
        self.free, self.static, self.swings = [], [], []
        monkeypatch.setattr(ring_cover.spice, "give_way", lambda: None)
        monkeypatch.setattr(ring_cover.spice, "FIXTURES", set())
        monkeypatch.setattr(ring_cover, "bias_vbn", lambda folder, temp=None: VBN[self.die(temp)])
        monkeypatch.setattr(ring_cover, "free_running", self.free_running)
        monkeypatch.setattr(ring_cover, "static_point", self.static_point)
        monkeypatch.setattr(ring_cover.tank_swing, "peak", self.peak)

    def die(self, temp):
        return self.corner if temp is None else float(temp)

    def peak(self, temp=None):
        self.swings.append(temp)
        return PEAKS.get(self.die(temp), PEAK)

    def free_running(self, vbn, code, divide, temp=None):
        assert vbn == VBN[self.die(temp)] and divide == 2
        if self.broken == ("free", code):
            raise spice.SimulationError("ring does not oscillate")
        self.free.append((code, temp))
        return BASE_GHZ[self.die(temp)] * 0.95 ** code, 4e-3

    def static_point(self, vbn, code, divide, fin_ghz, peak, temp=None):
        assert vbn == VBN[self.die(temp)] and peak == PEAKS.get(self.die(temp), PEAK)
        if self.broken == ("static", divide, fin_ghz):
            raise spice.SimulationError("timestep too small")
        self.static.append((code, divide, fin_ghz, temp))
        return (code, divide, fin_ghz) not in self.unlocked and (divide, fin_ghz) not in self.unlocked


def run(capsys):
    status = ring_cover.main()
    return status, spice.figures(capsys.readouterr().out)


def test_codes_and_cover_at_tt(monkeypatch, capsys):
    bench = Bench(monkeypatch, "tt")
    status, figures = run(capsys)
    assert status == 0
    assert figures["ptrim"] == 5 and figures["ptrim_end_distance"] == 5
    assert figures["covered_pct"] == 100
    assert figures["tank_peak_v"] == PEAK and bench.swings == [None]
    assert ring_cover.spice.FIXTURES == {"vco", "bias", "drv"}
    assert figures["power_mw"] == pytest.approx(4e-3 * 3.3e3)
    # the bisection's own runs, each once, at the corner's temperature
    ran = [code for code, temp in bench.free]
    assert all(temp is None for _, temp in bench.free)
    assert 1 <= len(ran) <= 5 and len(set(ran)) == len(ran) and {5, 6} <= set(ran)
    for code in ran:
        assert figures[f"free_ghz_code{code}"] == pytest.approx(8.0 * 0.95 ** code, abs=1e-4)
    # both ratios at every point, at the picked code only
    assert sorted(bench.static) == sorted((5, d, f, None) for d in (2, 3) for f in POINTS)


@pytest.mark.parametrize("corner, code", [("fast", 7), ("slow", 3)])
def test_the_pick_follows_the_corner(monkeypatch, capsys, corner, code):
    bench = Bench(monkeypatch, corner)
    _, figures = run(capsys)
    assert figures["ptrim"] == code
    assert {c for c, d, f, t in bench.static} == {code}


@pytest.mark.parametrize("unlocked, share", [
    ({(3, 12.7)}, 80), ({(2, 11.7)}, 80), ({(2, 11.7), (3, 12.7)}, 60), ({(2, 12.45), (3, 12.45)}, 80),
])
def test_unlocked_points_lower_the_cover(monkeypatch, capsys, unlocked, share):
    Bench(monkeypatch, "tt", unlocked=unlocked)
    _, figures = run(capsys)
    assert figures["covered_pct"] == share
    for divide, fin in unlocked:
        assert figures[f"lock_div{divide}_{ring_cover.point_name(fin)}"] == 0


@pytest.mark.parametrize("broken", [("free", 7), ("free", 3), ("static", 3, 11.95)])
def test_a_failed_run_fails_the_bench(monkeypatch, capsys, broken):
    Bench(monkeypatch, "tt", broken=broken)
    with pytest.raises(spice.SimulationError):
        ring_cover.main()
    assert "covered_pct" not in capsys.readouterr().out


@pytest.mark.parametrize("script", [
    "echo 'Error: no such model' >&2\nexit 1\n",   # ngspice fails
    "exit 0\n",                                     # ngspice writes no waveform
])
def test_the_script_exits_non_zero_when_ngspice_fails(tmp_path, script):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(0o755)
    # outside signoff, at the typical corner, with the runs in the test's own folder
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(PATH=f"{fake.parent}:{env['PATH']}", SIGNOFF_DIR=str(tmp_path / "runs"), CLOCKGEN_JOBS="1")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "ring_cover.py")], env=env, cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "covered_pct" not in done.stdout and "ring cover bench:" in done.stderr


# the held mode

HELD_PEAKS = {-40.0: 0.34, 27.0: 0.31, 125.0: 0.29}


def held(monkeypatch, capsys, corner, **options):
    monkeypatch.setattr(sys.modules[__name__], "PEAKS", HELD_PEAKS)
    bench = Bench(monkeypatch, corner, **options)
    status = ring_cover.held_main()
    return bench, status, spice.figures(capsys.readouterr().out)


# the corner's own temperature is run as the corner, without a temperature of its own
@pytest.mark.parametrize("corner, cold, hot", [("tt", -40.0, 125.0), ("fast", None, 125.0), ("slow", -40.0, None)])
def test_each_end_picks_and_holds_at_the_other(monkeypatch, capsys, corner, cold, hot):
    bench, status, figures = held(monkeypatch, capsys, corner)
    assert status == 0
    # 8.8 and 7.0 GHz at code 0 put the picks at codes 7 and 3, with 8 and 2 on the target's other side
    assert figures["ptrim_cold"] == 7 and figures["ptrim_hot"] == 3
    assert figures["vbn_cold_v"] == VBN[-40.0] and figures["vbn_hot_v"] == VBN[125.0]
    assert figures["tank_peak_cold_v"] == HELD_PEAKS[-40.0] and figures["tank_peak_hot_v"] == HELD_PEAKS[125.0]
    assert sorted(bench.swings, key=str) == sorted([cold, hot], key=str)
    # both codes beside the target at each end, held at the other end, both ratios at every point
    expected = [(code, d, f, hot) for code in (7, 8) for d in (2, 3) for f in POINTS]
    expected += [(code, d, f, cold) for code in (2, 3) for d in (2, 3) for f in POINTS]
    assert sorted(bench.static, key=str) == sorted(expected, key=str)
    for case in ("held_hot_p7", "held_hot_p8", "held_cold_p2", "held_cold_p3"):
        assert figures[f"{case}_covered_pct"] == 100
    assert figures["held_pct"] == 100


@pytest.mark.parametrize("unlocked, shares", [
    # the hot end's pick held cold misses divide-by-3 at the top point
    ({(3, 3, 12.7)}, {"held_hot_p7": 100, "held_hot_p8": 100, "held_cold_p2": 100, "held_cold_p3": 80}),
    # the cold end's other code held hot misses two points
    ({(8, 2, 11.7), (8, 3, 12.45)}, {"held_hot_p7": 100, "held_hot_p8": 60, "held_cold_p2": 100, "held_cold_p3": 100}),
    # both, the first case the worse
    ({(7, 2, 11.7), (7, 2, 11.95), (2, 3, 12.7)},
     {"held_hot_p7": 60, "held_hot_p8": 100, "held_cold_p2": 80, "held_cold_p3": 100}),
])
def test_the_worst_held_case_sets_the_figure(monkeypatch, capsys, unlocked, shares):
    _, _, figures = held(monkeypatch, capsys, "fast", unlocked=unlocked)
    for case, share in shares.items():
        assert figures[f"{case}_covered_pct"] == share
    assert figures["held_pct"] == min(shares.values())
    for code, divide, fin in unlocked:
        case = next(name for name in shares if name.endswith(f"_p{code}"))
        assert figures[f"{case}_div{divide}_{ring_cover.point_name(fin)}"] == 0


@pytest.mark.parametrize("broken", [("free", 7), ("static", 3, 12.7)])
def test_a_failed_held_run_fails_the_bench(monkeypatch, capsys, broken):
    monkeypatch.setattr(sys.modules[__name__], "PEAKS", HELD_PEAKS)
    Bench(monkeypatch, "slow", broken=broken)
    with pytest.raises(spice.SimulationError):
        ring_cover.held_main()
    assert "held_pct" not in capsys.readouterr().out
