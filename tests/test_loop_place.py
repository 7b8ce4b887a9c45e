import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import step  # noqa: E402
import wholedeck  # noqa: E402

PERIOD = wholedeck.PERIOD
N = wholedeck.N
VDD = 1.2
NOW = 40e-9


def edges(fb_period, fb_first=1.13e-9, ref_first=0.87e-9, stop=NOW, slope=0.0):
    """REF edges at the reference period, FB edges at fb_period growing by slope per frame, and
    N tank edges in every FB frame."""
    ref = ref_first + PERIOD * np.arange(int((stop - ref_first) / PERIOD) + 1)
    fb, vco, t, k = [], [], fb_first, 0
    while t < stop:
        frame = fb_period + slope * k
        vco += list(t - frame + frame / N * (np.arange(N) + 0.5))
        fb.append(t)
        t += frame
        k += 1
    vco += list(fb[-1] + (fb_period + slope * k) / N * (np.arange(N) + 0.5))
    vco = np.asarray(vco)
    return ref[ref < stop], np.asarray(fb), vco[vco > 0]


def test_reference_lands_the_target_ahead_of_the_predicted_edge():
    fb_period = N / 12.37e9
    ref, fb, vco = edges(fb_period)
    placed = wholedeck.placement(ref, fb, vco, NOW, VDD, 12)
    edge = fb[-1] + fb_period * round((placed["fb_edge"] - fb[-1]) / fb_period)
    assert placed["fb_edge"] == pytest.approx(edge, abs=1e-15)
    assert placed["ref_edge"] == pytest.approx(edge - wholedeck.TARGET, abs=1e-15)
    moved = (placed["ref_edge"] - placed["shift"] - ref[-1]) / PERIOD
    assert moved == pytest.approx(round(moved), abs=1e-6)
    assert abs(placed["shift"]) <= PERIOD / 2
    assert placed["fb_edge"] - wholedeck.TARGET >= placed["shift_end"] + wholedeck.LEAD_CYCLES * PERIOD
    assert placed["fb_edge"] - fb_period - wholedeck.TARGET < placed["shift_end"] + wholedeck.LEAD_CYCLES * PERIOD
    assert placed["release"] == pytest.approx(placed["fb_edge"] - fb_period + wholedeck.LAG, abs=1e-15)
    assert placed["shift_start"] > NOW
    assert placed["end"] == pytest.approx(placed["release"] + 13.5 * PERIOD)


@pytest.mark.parametrize("fb_first", [0.3e-9, 1.1e-9, 2.2e-9])
def test_shift_has_the_sign_that_moves_ref_to_the_edge(fb_first):
    ref, fb, vco = edges(PERIOD, fb_first=fb_first)
    placed = wholedeck.placement(ref, fb, vco, NOW, VDD, 12)
    lag = (fb_first - wholedeck.TARGET - ref[0]) % PERIOD
    expected = lag if lag <= PERIOD / 2 else lag - PERIOD
    assert placed["shift"] == pytest.approx(expected, abs=1e-15)


def test_prediction_follows_a_drifting_tank():
    ref, fb, vco = edges(N / 12.3e9, slope=0.4e-12)
    ahead, residual = wholedeck.predict(fb, 3)
    frames = fb.size
    period = N / 12.3e9
    exact = [fb[0] + sum(period + 0.4e-12 * k for k in range(frames - 1 + j)) for j in range(1, 4)]
    assert ahead == pytest.approx(exact, abs=1e-16)
    assert residual < 1e-16


def test_step_lies_half_the_step_after_a_trough_of_the_shifted_reference():
    ref, fb, vco = edges(N / 12.41e9)
    placed = wholedeck.placement(ref, fb, vco, NOW, VDD, 12)
    trough = placed["step_at"] - step.SIZE / 2 - placed["shift"]
    assert trough / PERIOD == pytest.approx(round(trough / PERIOD), abs=1e-6)
    assert placed["ref_edge"] + 2 * PERIOD < placed["step_at"] < placed["ref_edge"] + 3 * PERIOD
    assert placed["step_height"] == pytest.approx(2 * step.AMPLITUDE * math.sin(math.pi * step.SIZE / PERIOD), rel=1e-9)


def test_commands_move_the_sources_and_set_the_end():
    ref, fb, vco = edges(N / 12.41e9)
    placed = wholedeck.placement(ref, fb, vco, NOW, VDD, 12)
    text = wholedeck.commands(placed)
    lines = text.splitlines()
    assert lines[0] == "*ng_script"
    shift = re.search(r"alter @vshift\[pwl\] = \[ (.*) \]", text).group(1).split()
    assert [float(x) for x in shift] == pytest.approx(
        [0, 0, placed["shift_start"], 0, placed["shift_end"], placed["shift"] * 1e9], rel=1e-8, abs=1e-15)
    preset = [float(x) for x in re.search(r"alter @vcpreset\[pwl\] = \[ (.*) \]", text).group(1).split()]
    assert preset[4:] == pytest.approx([placed["release"], VDD, placed["release"] + wholedeck.EDGE, 0], rel=1e-8)
    assert f"set end = {placed['end'] + 2 * wholedeck.MAX_STEP:.9e}" in lines


def test_miscounted_frames_fail():
    ref, fb, vco = edges(N / 12.4e9)
    vco = np.sort(np.append(vco, fb[-2] - 1e-12))
    with pytest.raises(ValueError, match="count"):
        wholedeck.placement(ref, fb, vco, NOW, VDD, 12)


def test_reference_not_running_fails():
    ref, fb, vco = edges(N / 12.4e9)
    with pytest.raises(ValueError):
        wholedeck.placement(ref[:3], fb, vco, NOW, VDD, 12)
    bent = ref.copy()
    bent[-1] += 0.1 * PERIOD
    with pytest.raises(ValueError, match="period"):
        wholedeck.placement(bent, fb, vco, NOW, VDD, 12)


def test_garbled_edges_fail():
    ref, fb, vco = edges(N / 12.4e9)
    for bad in (fb[::-1], np.append(fb, np.nan), fb[:3]):
        with pytest.raises(ValueError):
            wholedeck.placement(ref, bad, vco, NOW, VDD, 12)


def probe(path, fb_period=N / 12.41e9):
    """A probe file with square REF and FB clocks and a sine tank, as the paused run writes it."""
    t = np.arange(0, NOW, 1e-12)
    ref, fb, vco = edges(fb_period)

    def clock(rising, high):
        return VDD * np.any((t[:, None] >= rising[None, :]) & (t[:, None] < rising[None, :] + high), axis=1)

    tank = np.sin(2 * np.pi * N / fb_period * (t - fb[0]))
    columns = {"time": t, "v(xdut.refck)": clock(ref, 1.2e-9), "v(xdut.fbck)": clock(fb, 1.0e-9),
               "v(xdut.tankp)": 0.3 * tank, "v(xdut.tankn)": -0.3 * tank}
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def test_place_writes_the_script_and_the_placement(tmp_path):
    (tmp_path / "settings.json").write_text(json.dumps({"vdd": VDD, "cycles": 12}))
    probe(tmp_path / "probe.txt")
    assert wholedeck.place(tmp_path) == 0
    placed = json.loads((tmp_path / "place.json").read_text())
    assert (tmp_path / "place.cmd").read_text() == wholedeck.commands(placed)
    assert placed["release"] > NOW


@pytest.mark.parametrize("damage", ["missing", "garbled", "settings"])
def test_place_without_its_inputs_ends_the_run(tmp_path, damage):
    (tmp_path / "settings.json").write_text(json.dumps({"vdd": VDD, "cycles": 12}))
    probe(tmp_path / "probe.txt")
    if damage == "missing":
        (tmp_path / "probe.txt").unlink()
    elif damage == "garbled":
        (tmp_path / "probe.txt").write_text("time v(xdut.fbck)\n0 1 2\n")
    else:
        (tmp_path / "settings.json").write_text("{}")
    assert wholedeck.place(tmp_path) == 1
    assert not (tmp_path / "place.json").exists()
    text = (tmp_path / "place.cmd").read_text()
    assert text.startswith("*ng_script\necho placement failed") and text.endswith("quit\n")


def test_counting_starts_at_the_edge_that_was_placed():
    fb_period = N / 12.37e9
    ref, fb, vco = edges(fb_period)
    placed = wholedeck.placement(ref, fb, vco, NOW, VDD, 12)
    after = wholedeck.counted_from(placed)
    before = placed["fb_edge"] - fb_period
    assert before - fb_period < after < before
    later = fb[-1] + fb_period * np.arange(1, 20)
    future = np.concatenate([fb, later])
    tank = np.concatenate([vco, later[-1] + fb_period / N * np.arange(1, N + 1)])
    tank = np.sort(np.concatenate([tank, (later[:, None] - fb_period + fb_period / N * (np.arange(N) + 0.5)).ravel()]))
    index, kept, counts = wholedeck.first_valid(future[future > after], np.unique(tank))
    assert kept[index] == pytest.approx(placed["fb_edge"], abs=1e-15)
