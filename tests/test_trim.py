import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import presets  # noqa: E402
import spice  # noqa: E402
from model import coldstart, settle  # noqa: E402

CASES = ROOT / "tests" / "cases"

# 100 uA plus 20 uA a code, so that 300 uA is code 10
CURRENTS = 100e-6 + 20e-6 * np.arange(16)


# trim rule

def test_pump_code_aims_the_geometric_mean_at_the_target():
    # geometric mean 600 MHz/V over 1 kohm wants 300 uA; the arithmetic mean, 625 MHz/V, would give code 9
    assert presets.pump_code([450e6, 800e6], CURRENTS, 1e3, 180e6) == 10
    assert presets.pump_code([800e6, 450e6], CURRENTS, 1e3, 180e6) == 10


def test_pump_code_follows_a_factor_of_two_in_gain():
    # 1200 MHz/V wants 150 uA, between codes 2 and 3 and nearer 160 uA on a log scale
    assert presets.pump_code([900e6, 1600e6], CURRENTS, 1e3, 180e6) == 3
    assert presets.pump_code([225e6, 400e6], CURRENTS, 1e3, 180e6) == 15


def test_pump_code_follows_the_filter_gain():
    assert presets.pump_code([450e6, 800e6], CURRENTS, 2e3, 180e6) == 3
    assert presets.pump_code([450e6, 800e6], CURRENTS, 0.8e3, 180e6) == 14


def test_pump_code_takes_the_measured_currents():
    assert presets.pump_code([450e6, 800e6], CURRENTS * 1.5, 1e3, 180e6) == 5


def test_pump_code_uses_the_loop_gain_by_default():
    currents = presets.LOOP_GAIN / 600e6 / 9e3 * (1 + 0.05 * (np.arange(16) - 7))
    assert presets.pump_code([600e6] * 5, currents, 9e3) == 7


def test_loop_gain_is_near_unity_gain_at_the_crossover():
    # Icp Kvco |Z| / (N 2 pi fc) is the loop gain at fc, with N between 30 and 31
    ratio = presets.LOOP_GAIN / (2 * math.pi * 30.5 * presets.CROSSOVER)
    assert 0.9 < ratio < 1.1


@pytest.mark.parametrize("currents", [
    CURRENTS[:15], np.append(CURRENTS[:15], np.nan), np.append(CURRENTS[:15], 0.0), -CURRENTS,
    CURRENTS[::-1], np.append(CURRENTS[:15], CURRENTS[14]),
])
def test_missing_or_garbled_currents_fail(currents):
    with pytest.raises(ValueError):
        presets.pump_code([600e6], currents, 9e3)


@pytest.mark.parametrize("gains", [[], [600e6, -600e6], [600e6, math.inf], [[600e6, 600e6]]])
def test_garbled_gains_fail(gains):
    with pytest.raises(ValueError):
        presets.pump_code(gains, CURRENTS, 9e3)


@pytest.mark.parametrize("ohms", [0.0, -9e3, math.nan, None])
def test_garbled_filter_gain_fails(ohms):
    with pytest.raises(ValueError):
        presets.pump_code([600e6], CURRENTS, ohms)


# code deck

PUMP_LOG = """up4_0 = -3.4691e-04
up4_1 = -3.4295e-04
up4_2 = -3.3486e-04
down4_0 = 3.4879e-04
down4_1 = 3.4334e-04
down4_2 = 3.3583e-04
up5_0 = -3.6191e-04
up5_1 = -3.5795e-04
up5_2 = -3.4986e-04
down5_0 = 3.6379e-04
down5_1 = 3.5834e-04
down5_2 = 3.5083e-04
"""


def test_pump_currents_are_read_per_point_and_direction(monkeypatch):
    monkeypatch.setattr(presets, "pump_deck", lambda codes, points: "")
    monkeypatch.setattr(spice, "run", lambda deck, path, **_: PUMP_LOG)
    currents = presets.pump_table([4], (0.30, 0.575, 0.85))[4]
    assert currents.shape == (3, 2)
    assert currents[0] == pytest.approx([3.4691e-4, 3.4879e-4])
    assert currents[2] == pytest.approx([3.3486e-4, 3.3583e-4])


def test_pump_table_keeps_each_code_apart(monkeypatch):
    monkeypatch.setattr(presets, "pump_deck", lambda codes, points: "")
    monkeypatch.setattr(spice, "run", lambda deck, path, **_: PUMP_LOG)
    table = presets.pump_table([5, 4], (0.30, 0.575, 0.85))
    assert sorted(table) == [4, 5]
    assert table[5][1] == pytest.approx([3.5795e-4, 3.5834e-4])
    assert table[4][1] == pytest.approx([3.4295e-4, 3.4334e-4])


def test_pump_currents_with_a_point_missing_fail(monkeypatch):
    monkeypatch.setattr(presets, "pump_deck", lambda codes, points: "")
    monkeypatch.setattr(spice, "run", lambda deck, path, **_: PUMP_LOG.replace("down4_2", "dn4_2"))
    with pytest.raises(spice.SimulationError, match="down4_2"):
        presets.pump_table([4], (0.30, 0.575, 0.85))[4]


def test_pump_table_with_a_code_missing_fails(monkeypatch):
    monkeypatch.setattr(presets, "pump_deck", lambda codes, points: "")
    monkeypatch.setattr(spice, "run", lambda deck, path, **_: PUMP_LOG)
    with pytest.raises(spice.SimulationError, match="up6_0"):
        presets.pump_table([4, 5, 6], (0.30, 0.575, 0.85))


def test_pump_deck_sweeps_exactly_the_points():
    deck = presets.pump_deck([5], (0.30, 0.575, 0.85))
    assert deck.count("dc vout 0.3 0.9875 0.275") == 2
    assert "alter vi0 dc = 1.2" in deck and "alter vi2 dc = 1.2" in deck and "alter vi1 dc = 0.0" in deck


def test_pump_deck_steps_every_code_in_turn():
    deck = presets.pump_deck(range(16), (0.30, 0.575, 0.85))
    assert deck.count("dc vout 0.3 0.9875 0.275") == 32
    settings = re.findall(r"^alter vi(\d) dc = (\S+)$", deck, re.M)
    codes = [sum(int(float(settings[4 * n + k][1]) > 0) << int(settings[4 * n + k][0]) for k in range(4))
             for n in range(16)]
    assert codes == list(range(16))
    assert 'echo "down15_2 = $&current"' in deck


def test_pump_deck_with_uneven_points_fails():
    with pytest.raises(ValueError):
        presets.pump_deck([5], (0.30, 0.5, 0.85))


def test_currents_at_vmid_are_the_mean_of_up_and_down_in_code_order(monkeypatch):
    monkeypatch.setattr(presets, "pump_deck", lambda codes, points: "")
    monkeypatch.setattr(spice, "run", lambda deck, path, **_: PUMP_LOG)
    table = presets.pump_table([5, 4], (0.30, 0.575, 0.85))
    assert presets.currents_at(table, 0.575, (0.30, 0.575, 0.85)) == pytest.approx(
        [0.5 * (3.4295e-4 + 3.4334e-4), 0.5 * (3.5795e-4 + 3.5834e-4)])
    with pytest.raises(ValueError):
        presets.currents_at(table, 0.5, (0.30, 0.575, 0.85))


# filter deck

def test_filter_deck_drives_vcp_and_reads_vtune_at_the_crossover():
    deck = presets.filter_deck(8e6)
    assert "iac 0 vcp dc 0 ac 1" in deck and "ac lin 1 8e+06 8e+06" in deck
    assert "let gain = mag(v(vtune))" in deck


def test_filter_gain_is_read_from_its_line():
    assert presets.read_filter_gain(spice.figures("filter_gain = 9.07441e+03\n")) == pytest.approx(9074.41)


@pytest.mark.parametrize("log", ["", "filter_gain = 0\n", "filter_gain = nine\n"])
def test_missing_or_garbled_filter_gain_fails(log):
    with pytest.raises(spice.SimulationError):
        presets.read_filter_gain(spice.figures(log))


# ICP table of the RTL

def rtl_table(text):
    """Codes of registers.sv's icp_default, band 0 first."""
    body = re.search(r"function automatic logic \[3:0\] icp_default.*?endfunction", text, re.S)
    if not body:
        raise ValueError("no icp_default function")
    found = {}
    for band, code in re.findall(r"^\s*(\d+)\s*:\s*return 4'd(\d+);", body.group(0), re.M):
        if int(band) in found:
            raise ValueError(f"band {band} twice")
        found[int(band)] = int(code)
    if sorted(found) != list(range(16)):
        raise ValueError(f"bands {sorted(set(range(16)) - set(found))} missing")
    return [found[band] for band in range(16)]


def logic_bench_table(text):
    match = re.search(r"ICP_TABLE = \{([^}]*)\}", text)
    if not match:
        raise ValueError("no ICP_TABLE")
    codes = [int(code) for code in re.findall(r"4'd(\d+)", match.group(1))]
    if len(codes) != 16:
        raise ValueError(f"{len(codes)} codes")
    return codes[::-1]


def test_rtl_table_follows_the_rule_on_the_tt_runs():
    case = json.loads((CASES / "trim_tt.json").read_text())
    currents = np.array(case["currents_ua"]) * 1e-6
    wanted = [presets.pump_code(np.array(case["gains_mhz_per_v"][str(band)]) * 1e6, currents, case["filter_ohm"])
              for band in range(16)]
    assert rtl_table((ROOT / "rtl" / "registers.sv").read_text()) == wanted


def test_testbench_holds_the_rtl_table():
    assert logic_bench_table((ROOT / "tests" / "logic" / "logic_tb.sv").read_text()) == \
        rtl_table((ROOT / "rtl" / "registers.sv").read_text())


def test_rtl_table_reader_knows_the_order():
    text = "function automatic logic [3:0] icp_default(input int index);\n" + "".join(
        f"  {band}: return 4'd{15 - band};\n" for band in range(16)) + "endfunction\n"
    assert rtl_table(text) == list(range(15, -1, -1))


@pytest.mark.parametrize("drop", ["  7: return 4'd8;\n", "endfunction\n"])
def test_rtl_table_with_a_band_missing_fails(drop):
    text = "function automatic logic [3:0] icp_default(input int index);\n" + "".join(
        f"  {band}: return 4'd{15 - band};\n" for band in range(16)) + "endfunction\n"
    with pytest.raises(ValueError):
        rtl_table(text.replace(drop, ""))


# the models' pump codes

def development_currents():
    pump = coldstart.development_params()["pump"]
    return np.array([pump[code][1][1] for code in range(16)])


def test_development_pump_steps_about_five_percent():
    currents = development_currents()
    assert currents[9] == pytest.approx(307.5e-6, rel=0.02)
    assert np.diff(currents)[6] / currents[7] == pytest.approx(0.05, abs=0.005)


def test_settling_default_code_is_the_rule_for_its_gain():
    ohms = json.loads((CASES / "trim_tt.json").read_text())["filter_ohm"]
    code = presets.pump_code([settle.DEFAULTS["kvco"]], development_currents(), ohms)
    assert code == settle.DEFAULTS["icp_code"]
