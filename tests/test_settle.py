import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import presets  # noqa: E402
import spice  # noqa: E402
from model import settle  # noqa: E402

VDD = 1.2
PERIOD = 2.5e-9
N = 31


def square(t, rising, high=0.6, edge=20e-12):
    """CMOS clock with linear edges that rises at the given times."""
    v = np.zeros_like(t)
    for start in rising:
        up = np.clip((t - start + edge / 2) / edge, 0, 1)
        down = np.clip((t - start - high * PERIOD + edge / 2) / edge, 0, 1)
        v += VDD * (up - down)
    return v


def synthetic(lag, extra_cycles=0.0, cycles=26):
    """Waveforms of a run with FB a fixed lag behind REF and a VCO phase that may slip.

    REF and FB differ in duty cycle, so that timing on the wrong edge would show.
    """
    t = np.arange(0, cycles * PERIOD, 1e-12)
    ref = 0.9e-9 + PERIOD * np.arange(cycles - 1)
    return {
        "time": t,
        "v(refck)": square(t, ref, high=0.5),
        "v(fbck)": square(t, ref + lag),
        "v(vtune)": np.full_like(t, 0.6),
        "v(phase)": extra_cycles * t / PERIOD,
    }


def write(path, text):
    path.write_text(text)
    return path


# measurement on known waveforms

def test_lagging_feedback_gives_positive_error():
    result = settle.measure(synthetic(30e-12), settle.settings({}), 3.3, VDD)
    assert result["error"] == pytest.approx(np.full(25, 30e-12), abs=0.1e-12)
    assert np.all(result["counts"] == N)
    assert result["locked"] == 1


def test_leading_feedback_gives_negative_error():
    result = settle.measure(synthetic(-45e-12), settle.settings({}), 3.3, VDD)
    assert result["error"] == pytest.approx(np.full(25, -45e-12), abs=0.1e-12)
    assert result["locked"] == 1


def test_extra_vco_cycle_breaks_the_count():
    result = settle.measure(synthetic(30e-12, extra_cycles=1.0), settle.settings({}), 3.3, VDD)
    assert np.all(result["counts"] == N + 1)
    assert result["locked"] == 0


def test_drifting_error_is_not_locked():
    waves = synthetic(0.0)
    fb = 0.9e-9 + (PERIOD + 1e-12) * np.arange(25)
    waves["v(fbck)"] = square(waves["time"], fb)
    result = settle.measure(waves, settle.settings({}), 3.3, VDD)
    assert result["error"][-1] == pytest.approx(24e-12, abs=0.1e-12)
    assert result["locked"] == 0


# waveform files

def test_missing_waveform_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        settle.read(tmp_path / "waves.txt")


def test_garbled_waveform_raises(tmp_path):
    path = write(tmp_path / "waves.txt", " time v(refck) v(fbck) v(vtune) v(phase)\n"
                 " 0 0 0 0.575 0\n 1e-12 0.1 0.2\n 2e-12 0.2 0.3 0.575 0\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        settle.read(path)


def test_missing_column_raises(tmp_path):
    path = write(tmp_path / "waves.txt", " time v(refck) v(fbck) v(vtune)\n"
                 " 0 0 0 0.575\n 1e-12 0.1 0.2 0.575\n 2e-12 0.2 0.3 0.575\n")
    with pytest.raises(spice.SimulationError):
        settle.read(path)


def test_not_a_number_raises(tmp_path):
    path = write(tmp_path / "waves.txt", " time v(refck) v(fbck) v(vtune) v(phase)\n"
                 " 0 0 0 0.575 0\n 1e-12 0.1 0.2 nan 0\n 2e-12 0.2 0.3 0.575 0\n")
    with pytest.raises(spice.SimulationError):
        settle.read(path)


def fake_ngspice(monkeypatch, message):
    """Stand-in for spice.run that fails its first deck with message and passes the next."""
    decks = []

    def run(deck, path, minutes=30, name="deck.sp"):
        decks.append(deck)
        path = Path(path)
        path.mkdir(parents=True, exist_ok=True)
        if len(decks) == 1:
            (path / (name + ".log")).write_text(message)
            raise spice.SimulationError("ngspice failed")
        (path / "waves.txt").write_text(" time v(refck) v(fbck) v(vtune) v(phase)\n"
                                        " 0 0 0 0.575 0\n 1e-12 0 0 0.575 0\n")
        return ""

    monkeypatch.setattr(settle.spice, "run", run)
    return decks


def test_failed_operating_point_retries_with_klu(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, "Error: no convergence in DC operating point\n")
    settle.simulate(settle.settings({}), "vcodiv.osdi", 24.6, 3e-9, tmp_path, 0.21)
    assert len(decks) == 2
    assert settle.ROBUST not in decks[0]
    assert settle.ROBUST in decks[1]


def test_other_failure_is_not_retried(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, "Error: timestep too small\n")
    with pytest.raises(spice.SimulationError):
        settle.simulate(settle.settings({}), "vcodiv.osdi", 24.6, 3e-9, tmp_path, 0.21)
    assert len(decks) == 1


@pytest.mark.parametrize("params", [
    {"error": 100e-12}, {"error": -120e-12}, {"icp_code": 16}, {"icp_code": 2.0},
    {"n": 3}, {"max_step": 0.0}, {"kvco": float("nan")}, {"tune": 0.6},
])
def test_bad_parameters_raise(params):
    with pytest.raises(ValueError):
        settle.settings(params)


# short settling runs, both signs of the VCO gain at once

SHORT = {"stop": 52e-9, "max_step": 20e-12, "error": 50e-12}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("settle")
    cases = {"right": 600e6, "swapped": -600e6}
    with ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(settle.run, dict(SHORT, kvco=kvco), base / name)
                   for name, kvco in cases.items()}
        return {name: future.result() for name, future in futures.items()}


def test_lagging_start_pulls_vtune_up_and_corrects(runs):
    result = runs["right"]
    errors = result["error"]
    assert errors[0] == pytest.approx(50e-12, abs=2e-12)
    assert errors.max() < errors[0] + 2e-12
    assert errors[8] < errors[0] - 10e-12
    assert errors.min() > -50e-12
    assert result["vtune"].max() > settle.DEFAULTS["vtune"] + 0.01
    assert np.all(result["counts"] == N)


def test_swapped_gain_runs_away(runs):
    result = runs["swapped"]
    errors = result["error"]
    assert errors[0] == pytest.approx(50e-12, abs=2e-12)
    assert errors[-1] > 2 * errors[0]
    assert result["vtune"].max() > settle.DEFAULTS["vtune"] + 0.01
    assert result["locked"] == 0


# node voltages of the whole deck, as wrnodev writes them

WRNODEV = """* Intermediate Transient Solution
* Circuit: * clockgen closed loop
* Recorded at simulation time: 0
.ic v(vdd33_vco) = 3.3
.ic v(xdut.xvco.vp) = 1.49126
.ic v(xdut.xvco.vn) = 1.49126
.ic v(xdut.vbn) = 1.09370
"""


def test_node_voltages_known_answer():
    found = presets.node_voltages(WRNODEV)
    assert found == {"vdd33_vco": 3.3, "xdut.xvco.vp": 1.49126, "xdut.xvco.vn": 1.49126, "xdut.vbn": 1.0937}


@pytest.mark.parametrize("text", [
    "",
    "* only a comment\n",
    ".ic v(xdut.vbn) = nan\n",
    ".ic v(xdut.vbn) = 1.1 extra\n",
    ".nodeset v(xdut.vbn) = 1.1\n",
    ".ic v(xdut.vbn) =\n",
])
def test_node_voltages_garbled_input_fails(text):
    with pytest.raises(ValueError):
        presets.node_voltages(text)


def test_missing_node_voltage_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        presets.read_state(tmp_path / "core.txt")


CORE = WRNODEV + "".join(f".ic v({node}) = {0.5 + k / 10:.2f}\n" for k, node in enumerate(
    ["xdut.xbias.xcvbn.1", "xdut.xbias.xcc2.1", "xdut.xbias.xcmid.1", "xdut.xbias.xcvar.1", "xdut.xbias.xcc.1",
     "xdut.xvco.xc61.1", "xdut.xvco.xc62.1", "xdut.xvco.xc63.1", "xdut.xrefbuf.a"])) \
    + ".ic v(xdut.xlf.n1) = 0.3\n.ic v(xdut.xlf.xr1.dt) = 0\n.ic v(xdut.vmid) = 0.573\n"


def test_held_nodes_preset_the_slow_nodes_and_tie_the_filter_to_vmid():
    import wholedeck
    core = presets.node_voltages(CORE)
    held = wholedeck.held_nodes(core)
    for node in wholedeck.PRESET_NODES:
        assert held[node] == core[node]
    assert held["xdut.xrefbuf.a"] == pytest.approx(1.3)
    for node in ("xdut.xlf.n1", "xdut.vcp", "xdut.vtune", "xdut.vmid", "xdut.xbias.xcmid.1"):
        assert held[node] == 0.573
    assert "xdut.xlf.xr1.dt" not in held
    assert "xdut.vbn" not in held and "xdut.xvco.vp" not in held


@pytest.mark.parametrize("node", ["xdut.vmid", "xdut.xrefbuf.a"])
def test_held_nodes_without_a_preset_fail(node):
    import wholedeck
    core = presets.node_voltages(CORE)
    del core[node]
    with pytest.raises(spice.SimulationError, match=node):
        wholedeck.held_nodes(core)


def test_core_level_keeps_the_analog_core_and_refbuf_only():
    import wholedeck
    text = wholedeck.core_level(VDD)
    instances = {line.split()[0] for line in text.splitlines() if line[:1].lower() == "x"}
    assert instances == set(wholedeck.CORE)
    assert "xrefbuf" in instances
    assert f"vhold_dnb DNB VSS {VDD}" in text
    assert text.index("vhold_up ") < text.index(".ends")


def test_deck_starts_from_zero_and_pauses_for_the_placement(tmp_path):
    import wholedeck
    core = presets.node_voltages(CORE)
    corner = dict(spice.TYPICAL)
    deck = wholedeck.deck(corner, "* cells\n", {"band": 9, "icp": 3, "ptrim": 4}, core, 12, tmp_path,
                          ["v(xdut.vtune)"])
    assert "vvdd33_vco VDD33_VCO 0 pwl(0 0 1.000e-09 3.3)" in deck
    assert "vcvco_en VCO_EN 0 pwl(0 0 1.000e-09 1.2)" in deck
    assert "vcpreset PRESET 0 pwl(0 0 1.000e-09 1.2 1.000000000e-06 1.2 1.000050000e-06 0)" in deck
    assert "vstep refstep refsrc sin(0 0 4e+08 1e-06 0 0)" in deck
    assert "rref refstep REFIN 50" in deck
    for node in ("xdut.xlf.n1", "xdut.vcp", "xdut.vtune", "xdut.vmid"):
        assert f".ic v({node})=0.573\n" in deck
    assert ".ic v(xdut.xrefbuf.a)=1.3\n" in deck
    assert "xcvbn" not in deck
    assert "xlf.xr1.dt" not in deck
    assert deck.count(" uic\n") == 1
    control = deck[deck.index(".control"):]
    order = [f"stop when time > {wholedeck.PAUSE:.6e}", " uic\n", "wrdata probe.txt", "delete all",
             f"wholedeck.py place {tmp_path.resolve()}", "source place.cmd", "stop when time > $end", "resume",
             "wrdata loop.txt v(xdut.vtune)", f"wholedeck.py cpu {tmp_path.resolve()}"]
    places = [control.index(text) for text in order]
    assert places == sorted(places)


def test_reference_rises_from_zero_and_follows_the_shift_node():
    import wholedeck
    lines = wholedeck.frame(dict(spice.TYPICAL), "* cells\n", {"band": 9, "icp": 3, "ptrim": 4}, "* top\n",
                            ramp=True)
    source = [line for line in lines if line.startswith("bref ")]
    assert len(source) == 1
    expression = source[0].split("v = ", 1)[1].replace("min(", "minimum(").replace("v(shift)", "shift")

    def value(time, shift):
        return eval(expression, {"minimum": min, "sin": np.sin, "time": time, "shift": shift})

    assert value(0.0, 0.0) == 0.0
    ramp = wholedeck.AMPLITUDE_RAMP
    assert value(ramp + 2.5e-9 * 3, 0.0) == pytest.approx(-0.4, abs=1e-9)
    assert value(ramp + 2.5e-9 * 3 + 0.3e-9, 0.3) == pytest.approx(-0.4, abs=1e-9)
    assert abs(value(ramp / 4, 0.0)) <= 0.1 + 1e-12


def test_waveforms_drop_a_repeated_time(tmp_path):
    import wholedeck
    (tmp_path / "loop.txt").write_text("time v(xdut.vtune)\n0 0.5\n1e-12 0.6\n2e-12 0.7\n2e-12 0.8\n")
    waves = wholedeck.waveforms(tmp_path)
    assert list(waves["time"]) == [0, 1e-12, 2e-12]
    assert list(waves["v(xdut.vtune)"]) == [0.5, 0.6, 0.7]


def test_waveforms_missing_file_fails(tmp_path):
    import wholedeck
    with pytest.raises(spice.SimulationError):
        wholedeck.waveforms(tmp_path)


def test_frame_holds_preset_low_without_the_ramp():
    import wholedeck
    corner = dict(spice.TYPICAL)
    lines = wholedeck.frame(corner, "* cells\n", {"band": 9, "icp": 3, "ptrim": 4}, "* top\n")
    assert "vcpreset PRESET 0 0.0" in lines


def test_frame_sets_the_fourth_trim_bit():
    import wholedeck
    lines = wholedeck.frame(dict(spice.TYPICAL), "* cells\n", {"band": 9, "icp": 3, "ptrim": 11}, "* top\n")
    assert {"vcpt0 PT0 0 1.2", "vcpt1 PT1 0 1.2", "vcpt2 PT2 0 0.0", "vcpt3 PT3 0 1.2"} <= set(lines)
    ports = next(line for line in lines if line.startswith("xdut ")).split()
    assert ports[ports.index("PT2") + 1] == "PT3"


@pytest.mark.parametrize("nearest", [2, 9, 13])
def test_block_runs_pick_ptrim_by_the_search(monkeypatch, tmp_path, nearest):
    import wholedeck
    run = []

    def free_running(vbn, code, divide, temp=None):
        assert (vbn, divide, temp) == (0.97, 2, None)
        run.append(code)
        return 6.1 * 1.02 * (1.5 / 0.7) ** ((nearest - code) / 15), 0.01

    monkeypatch.setattr(wholedeck, "preset_band", lambda f: (9, 0.6, 700e6, 1e8))
    monkeypatch.setattr(wholedeck.ring, "bias_vbn", lambda folder, temp=None: 0.97)
    monkeypatch.setattr(wholedeck.ring, "free_running", free_running)
    monkeypatch.setattr(wholedeck.spice, "folder", lambda name: tmp_path)
    monkeypatch.setattr(wholedeck, "pump_table", lambda: "table")
    monkeypatch.setattr(wholedeck, "filter_gain", lambda: 8918.0)
    monkeypatch.setattr(wholedeck, "window_gains", lambda band: [700e6])
    monkeypatch.setattr(wholedeck, "currents_at", lambda table: {7: 280e-6})
    monkeypatch.setattr(wholedeck, "pump_code", lambda gains, currents, ohms: 7)
    monkeypatch.setattr(wholedeck, "pump_current", lambda corner, code, vtune, name: 280e-6)
    blocks = wholedeck.block_runs(dict(spice.TYPICAL))
    assert blocks["ptrim"] == nearest
    assert len(run) == len(set(run)) <= 5
