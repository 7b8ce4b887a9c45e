import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lockcheck  # noqa: E402
import ring  # noqa: E402

FIN = 12.4e9


def square(time, crossings):
    level = np.full_like(time, -0.3)
    for k, moment in enumerate(crossings):
        level = level + (-1) ** k * 0.3 * (1 + np.tanh((time - moment) / 8e-12))
    return level


def swallow_run(missed=None, frames=ring.FRAMES):
    """Swallow pattern at FIN over frames frames, with no swallow in frame missed."""
    ratios = []
    for frame in range(frames):
        ratios += [2 if frame == missed else 3] + [2] * (ring.FRAME_OUTPUTS - 1)
    edges = np.concatenate([[0.0], np.cumsum(ratios)]) / FIN
    time = np.arange(0.0, edges[-1], 1 / (FIN * 25))
    phase = np.interp(time, edges, 2 * np.pi * np.arange(edges.size))
    output = 0.3 * np.sin(phase - 0.5)
    ups = lockcheck.rising_edges(time, output)
    moves = []
    for first, second in zip(ups[::ring.FRAME_OUTPUTS], ups[1::ring.FRAME_OUTPUTS]):
        moves += [first + 80e-12, second + 80e-12]
    return {"time": time, "input": 0.3 * np.sin(2 * np.pi * FIN * time), "output": output,
            "select": square(time, moves), "mux_d": square(time, ups + 60e-12),
            "mux_f": square(time, ups + 100e-12)}


def test_clean_run_locks():
    locked, margin = ring.swallow_verdict(swallow_run())
    assert locked
    assert margin == pytest.approx(20e-12, abs=0.5e-12)


def test_missed_swallow_while_settling_is_ignored():
    assert ring.swallow_verdict(swallow_run(missed=0))[0]


@pytest.mark.parametrize("frame", range(ring.SETTLE_FRAMES, ring.FRAMES))
def test_missed_swallow_in_a_judged_frame_fails(frame):
    assert not ring.swallow_verdict(swallow_run(missed=frame))[0]


def test_swallow_deck_runs_the_judged_frames(monkeypatch):
    decks = []

    def simulate(name, text):
        decks.append(text)
        return swallow_run()

    monkeypatch.setattr(ring, "simulate", simulate)
    locked, _ = ring.swallow_run(1.0, 4, FIN / 1e9, 0.24)
    assert locked
    assert "vtankp tankp tank sin(0 0.2400 1.24e+10 " in decks[0]
    step, stop = (float(x) for x in re.search(r"^tran (\S+) (\S+) ", decks[0], re.M).groups())
    assert stop == pytest.approx(ring.FRAMES * ring.FRAME_INPUTS / FIN, abs=2 * step)
