import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import edge_noise  # noqa: E402
import feedback_path  # noqa: E402
import spice  # noqa: E402


# mean latency of a step response

def first_order(lags, tau, dead=0.0):
    return np.where(lags > dead, 1 - np.exp(-(lags - dead) / tau), 0.0)


def test_pure_delay_gives_its_latency():
    lags = np.arange(5e-12, 600e-12, 10e-12)
    shares = (lags >= 100e-12).astype(float)
    assert feedback_path.mean_lag(lags, shares) == pytest.approx(100e-12, rel=1e-9)


def test_first_order_response_gives_its_time_constant_and_scales():
    lags = np.arange(1e-12, 3e-9, 2e-12)
    one = feedback_path.mean_lag(lags, first_order(lags, 50e-12, 30e-12), settled=0.01)
    two = feedback_path.mean_lag(lags, first_order(lags, 100e-12, 60e-12), settled=0.01)
    assert one == pytest.approx(80e-12, rel=0.02)
    assert two / one == pytest.approx(2.0, rel=0.02)


def test_overshoot_shortens_the_mean_latency():
    lags = np.arange(5e-12, 800e-12, 10e-12)
    plain = (lags >= 100e-12).astype(float)
    ringing = plain + np.where((lags >= 100e-12) & (lags < 200e-12), 0.5, 0.0)
    assert feedback_path.mean_lag(lags, ringing) == pytest.approx(50e-12, rel=1e-6)


def test_unsettled_or_inverted_response_fails():
    lags = np.arange(5e-12, 600e-12, 10e-12)
    with pytest.raises(feedback_path.PathError):
        feedback_path.mean_lag(lags, -(lags >= 100e-12).astype(float))
    with pytest.raises(feedback_path.PathError):
        feedback_path.mean_lag(lags, 0.5 * (lags >= 100e-12))


@pytest.mark.parametrize("lags, shares", [
    ([1e-12, 2e-12, 3e-12], [0, 1, 1]),
    ([1e-12, 2e-12, float("nan"), 4e-12], [0, 1, 1, 1]),
    ([-1e-12, 2e-12, 3e-12, 4e-12], [0, 1, 1, 1]),
    ([1e-12, 2e-12, 3e-12, 4e-12], [0, 1, 1]),
])
def test_garbled_response_fails(lags, shares):
    with pytest.raises(feedback_path.PathError):
        feedback_path.mean_lag(lags, shares)


# the stepped copy's edges against the base copy's

def ring_edges(latency, steps, step, stop=6e-9, half=40e-12):
    """Edges of a ring that follows each delay step of its drive after a fixed latency."""
    base = np.arange(0.5e-9, stop, half)
    moved = base + step * np.array([np.sum(np.asarray(steps) < edge - latency) for edge in base])
    return base, moved


def test_response_of_a_pure_latency():
    steps = [1e-9, 2.2e-9, 3.4e-9]
    base, moved = ring_edges(60e-12, steps, 4e-12)
    lags, shares = feedback_path.response(base, moved, steps, 4e-12, 80e-12)
    assert np.all(shares[lags < 60e-12] == pytest.approx(0.0, abs=1e-9))
    assert np.all(shares[lags > 60e-12] == pytest.approx(1.0, abs=1e-9))
    assert feedback_path.mean_lag(lags, shares) == pytest.approx(60e-12, abs=20e-12)


def test_response_sign_and_size():
    steps = [1e-9, 2.2e-9]
    base, moved = ring_edges(60e-12, steps, -4e-12)
    lags, shares = feedback_path.response(base, moved, steps, 4e-12, 80e-12)
    assert shares.max() < 0.01
    base, moved = ring_edges(60e-12, steps, 8e-12)
    lags, shares = feedback_path.response(base, moved, steps, 4e-12, 80e-12)
    assert shares[lags > 100e-12].min() == pytest.approx(2.0)


def test_edges_that_do_not_match_fail():
    base = np.arange(0.5e-9, 2e-9, 40e-12)
    with pytest.raises(feedback_path.PathError):
        feedback_path.matched(base, base + 30e-12, 20e-12)
    with pytest.raises(feedback_path.PathError):
        feedback_path.matched(base, [], 20e-12)


def test_clocking_edge_goes_back_through_the_latch_and_clock():
    ring = np.arange(0, 2e-9, 80e-12)
    clock = ring + 14e-12
    latch = np.array([clock[10] + 15e-12])
    fb = latch[0] + 100e-12
    assert feedback_path.clocking_edge(ring, clock, latch, fb) == pytest.approx(ring[10])
    with pytest.raises(feedback_path.PathError):
        feedback_path.clocking_edge(ring, clock, latch, latch[0] - 1e-12)


# the corner's tank swing

def set_corner(monkeypatch, name, process):
    values = {"SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": process, "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ",
              "SIGNOFF_HBT": "typ", "SIGNOFF_VDD": "1.2", "SIGNOFF_VDD33": "3.3", "SIGNOFF_TEMP": "27"}
    for key, value in values.items():
        monkeypatch.setenv(key, value)


def measured_swing(monkeypatch, runs):
    """A stand-in for the swing run that gives the band and the die's temperature back as the swing."""
    def measure(temp=None):
        number, _ = feedback_path.tank_swing.band()
        runs.append((spice.corner()["corner"], number, temp))
        return 0.01 * number + (0 if temp is None else 0.001 * temp)

    monkeypatch.setattr(feedback_path.tank_swing, "measure", measure)
    monkeypatch.setattr(feedback_path.tank_swing, "_found", {})


def test_tank_swing_of_a_corner_and_of_a_crossing(monkeypatch):
    runs = []
    measured_swing(monkeypatch, runs)
    set_corner(monkeypatch, "slow", "ss")
    assert feedback_path.tank_peak() == (pytest.approx(0.12), None)
    set_corner(monkeypatch, "slow_cold", "ss")
    assert feedback_path.tank_peak() == (pytest.approx(0.12), "slow")
    set_corner(monkeypatch, "fast_hot_low", "ff")
    assert feedback_path.tank_peak() == (pytest.approx(0.05), "fast")
    set_corner(monkeypatch, "tt", "tt")
    assert feedback_path.tank_peak() == (pytest.approx(0.09), None)
    assert runs == [("slow", 12, None), ("slow_cold", 12, None), ("fast_hot_low", 5, None), ("tt", 9, None)]
    set_corner(monkeypatch, "odd", "nokit")
    with pytest.raises(spice.SimulationError, match="nokit"):
        feedback_path.tank_peak()


def test_tank_swing_at_another_temperature_runs_once(monkeypatch):
    runs = []
    measured_swing(monkeypatch, runs)
    set_corner(monkeypatch, "tt", "tt")
    assert feedback_path.tank_peak(125.0)[0] == pytest.approx(0.215)
    assert feedback_path.tank_peak(-40.0)[0] == pytest.approx(0.05)
    assert feedback_path.tank_peak(125)[0] == pytest.approx(0.215)
    # the corner's own temperature is the corner's own run
    assert feedback_path.tank_peak(27.0)[0] == feedback_path.tank_peak()[0] == pytest.approx(0.09)
    assert runs == [("tt", 9, 125.0), ("tt", 9, -40.0), ("tt", 9, None)]


# raw files

def write_raw(path, names, rows, flags="real", points=None):
    head = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
            f"No. Points: {points if points is not None else len(rows)}", "Variables:"]
    head += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + np.asarray(rows, "<f8").tobytes())


def test_raw_file_reads_back(tmp_path):
    rows = [[0.0, 1.0, 2.0], [1e-12, 1.5, 2.5], [1e-12, 1.6, 2.6], [2e-12, 2.0, 3.0]]
    write_raw(tmp_path / "a.raw", ["time", "v(a)", "v(x0.b)"], rows)
    waves = feedback_path.read_raw(tmp_path / "a.raw")
    assert list(waves["time"]) == [0.0, 1e-12, 2e-12]
    assert list(feedback_path.vector(waves, "a")) == [1.0, 1.5, 2.0]
    assert list(feedback_path.vector(waves, "X0.B")) == [2.0, 2.5, 3.0]
    with pytest.raises(feedback_path.PathError):
        feedback_path.vector(waves, "c")


@pytest.mark.parametrize("damage", ["missing", "short", "complex", "text"])
def test_missing_or_garbled_raw_file_fails(tmp_path, damage):
    rows = [[0.0, 1.0], [1e-12, 2.0]]
    path = tmp_path / f"{damage}.raw"
    if damage == "short":
        write_raw(path, ["time", "v(a)"], rows, points=3)
    elif damage == "complex":
        write_raw(path, ["time", "v(a)"], rows, flags="complex")
    elif damage == "text":
        path.write_text("Title: x\nValues:\n0 1\n")
    with pytest.raises(feedback_path.PathError):
        feedback_path.read_raw(path)


# switching instants and points of the edge-noise stages

def chain_waves():
    t = np.linspace(0, 1e-9, 20001)
    first = 0.6 + 0.6 * np.tanh((t - 0.40e-9) / 20e-12)
    second = 0.6 - 0.6 * np.tanh((t - 0.45e-9) / 10e-12)
    return {"time": t, "v(a)": first, "v(b)": second}


def test_instants_go_back_from_the_anchor_with_each_slew(monkeypatch):
    set_corner(monkeypatch, "tt", "tt")
    chain = [edge_noise.stage("a", "x", "a", [], ["a"]), edge_noise.stage("b", "x", "b", [], ["b"])]
    (at_a, slew_a), (at_b, slew_b) = edge_noise.instants(chain_waves(), chain, 0.6e-9, 1.2)
    assert at_a == pytest.approx(0.40e-9, abs=0.1e-12)
    assert at_b == pytest.approx(0.45e-9, abs=0.1e-12)
    assert slew_a == pytest.approx(0.6 / 20e-12, rel=1e-3)
    assert slew_b == pytest.approx(0.6 / 10e-12, rel=1e-3)
    with pytest.raises(edge_noise.EdgeError):
        edge_noise.instants(chain_waves(), chain, 0.42e-9, 1.2)


def test_switching_share_picks_the_last_crossing_either_direction():
    sweep = np.linspace(0, 1, 11)
    rising = np.linspace(-1, 1, 11)
    assert edge_noise.switching_share(sweep, rising, 0.0) == pytest.approx(0.5)
    assert edge_noise.switching_share(sweep, -rising, 0.0) == pytest.approx(0.5)
    assert edge_noise.switching_share(sweep, rising, 0.6) == pytest.approx(0.8)
    both = np.concatenate([np.linspace(-1, 1, 6), np.linspace(0.6, -1, 5)])
    assert edge_noise.switching_share(sweep, both, 0.0) == pytest.approx(0.75)
    assert edge_noise.switching_share(sweep, np.linspace(0.2, 0.9, 11), 0.0) == pytest.approx(0.0)


def test_device_nodes_are_told_from_circuit_nodes():
    text = "\n".join([".subckt inner a b", "xq1 a b e 0 npn13G2 Nx=1", "xr e 0 0 rppd w=1u l=2u", ".ends",
                      ".subckt outer p", "xi p m inner", "xt m 0 0 rppd w=1u l=1u $ note", ".ends"])
    subckts = edge_noise.instance_models(text)
    top = {"x0": "outer"}
    assert edge_noise.device_node("x0.xi.xq1.s1", top, subckts)
    assert edge_noise.device_node("x0.xt.dt", top, subckts)
    assert not edge_noise.device_node("x0.xi.e", top, subckts)
    assert not edge_noise.device_node("x0.m", top, subckts)


def test_free_nodes_by_name_and_instance():
    item = edge_noise.stage("latch", "pcount", "x0.q", ["x0.d"], ["x0.q", "x0.xl."])
    assert edge_noise.is_free("x0.q", item)
    assert edge_noise.is_free("x0.xl.tail", item)
    assert not edge_noise.is_free("x0.qb", item)
    assert not edge_noise.is_free("x0.xl2.tail", item)


def test_middle_levels():
    waves = {"time": np.arange(4.0), "v(a)": np.array([0.2, 0.4, 0.6, 0.8]), "v(b)": np.zeros(4)}
    assert edge_noise.middle(waves, edge_noise.stage("a", "x", "a", [], ["a"]), 1.2) == pytest.approx(0.6)
    assert edge_noise.middle(waves, edge_noise.stage("a", "x", "a", [], ["a"], "mean"), 1.2) == pytest.approx(0.5)
    assert edge_noise.middle(waves, edge_noise.stage("a", "x", "a", [], ["a"], "zero", "b"), 1.2) == 0.0
    with pytest.raises(edge_noise.EdgeError):
        edge_noise.middle(waves, edge_noise.stage("a", "x", "a", [], ["a"], "odd"), 1.2)


def test_step_times_interleave_by_a_quarter_of_a_ring_half_period():
    fin = 12.4e9
    times = np.array(feedback_path.step_times(fin))
    phases = (times - times[0]) * fin % 1.0
    assert np.allclose(phases, [0.0, 0.25, 0.5, 0.75], atol=1e-6)
    assert math.isclose(times[0], feedback_path.FIRST_STEP)


# the stage lists name nodes that the netlists hold

CELL_OF = {"x0.xpc.": "pcount", "x0.xc2c.": "cml2cmos", "x0.xps.": "prescaler", "xrefbuf.": "refbuf",
           "xpfd.": "pfd"}


def named_nodes(chain):
    for item in chain:
        for name in [item["out"], item["ref"], *item["inputs"], *item["free"]]:
            if name and not name.endswith("."):
                yield name


def node_exists(name, top_text):
    for prefix, cell in CELL_OF.items():
        if name.startswith(prefix):
            rest = name[len(prefix):]
            text = (ROOT / "ip" / f"{cell}.spice").read_text().lower()
            return "." not in rest and re.search(rf"\s{re.escape(rest)}(\s|$)", text, re.M) is not None
    tail = name.split(".")[-1]
    return re.search(rf"\s{re.escape(tail)}(\s|$)", top_text.lower(), re.M) is not None


def test_every_stage_node_is_in_its_netlist(monkeypatch):
    set_corner(monkeypatch, "tt", "tt")
    top_text = "\n".join(feedback_path.path_subckt() + edge_noise.front_circuit(0)[2:]) + "\n x0 fbck0 "
    missing = [name for chain in (edge_noise.FB_CHAIN, edge_noise.REF_CHAIN, edge_noise.DN_CHAIN)
               for name in named_nodes(chain) if not node_exists(name, top_text)]
    assert missing == []


def test_a_renamed_node_is_caught():
    assert not node_exists("x0.xpc.nosuchnode", "")
    assert node_exists("x0.xpc.fbsp", "")


def test_nodes_inside_a_cells_sub_instances_are_told_apart():
    text = "\n".join([".subckt pcount_latch d q", "xq1 q d t 0 npn13G2 Nx=1", ".ends",
                      ".subckt pcount ck fb", "xl ck fb pcount_latch", ".ends",
                      ".subckt fbpath ck fb", "xpc ck fb pcount", ".ends"])
    subckts = edge_noise.instance_models(text)
    top = {"x0": "fbpath"}
    assert edge_noise.inner_node("x0.xpc.xl.t", top, subckts)
    assert not edge_noise.inner_node("x0.xpc.fb", top, subckts)
    assert not edge_noise.inner_node("x0.fb", top, subckts)


def test_judged_edges_leave_out_the_start_and_the_last_match_window():
    fin = 12.5e9
    steps = [3e-9, 4.25e-9]
    base = np.arange(0, 6e-9, 1 / fin)
    kept = feedback_path.judged(base, steps, 5.6e-9, fin)
    assert kept[0] > steps[0] - feedback_path.STEP_SPACING / 2
    assert kept[0] - (steps[0] - feedback_path.STEP_SPACING / 2) < 1 / fin
    # an edge within 0.4 of a period of the end goes, one just before that stays
    assert kept[-1] < 5.6e-9 - 0.4 / fin <= kept[-1] + 1 / fin
    assert feedback_path.judged([], steps, 5.6e-9, fin).size == 0
