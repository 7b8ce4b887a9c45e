import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
from model import coldstart  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 2.5e-9


# event listings

def test_listing_gives_times_and_levels():
    events = coldstart.read_events(CASES / "coldstart_lock.txt", ["lock", "lol"])
    times, lock = events["lock"]
    assert times == pytest.approx([0, 37.874061e-6, 45.12e-6, 48e-6], abs=1e-15)
    assert list(lock[:3]) == [0, 1, 0]
    assert np.isnan(lock[3])
    assert list(events["lol"][1]) == [0, 0, 1, 1]


def test_listing_with_a_short_row_fails():
    with pytest.raises(spice.SimulationError, match="garbled"):
        coldstart.read_events(CASES / "coldstart_garbled.txt", ["lock", "lol"])


def test_listing_of_other_nodes_fails():
    with pytest.raises(spice.SimulationError, match="nodes"):
        coldstart.read_events(CASES / "coldstart_lock.txt", ["lol", "lock"])


def test_missing_listing_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        coldstart.read_events(tmp_path / "lock.txt", ["lock", "lol"])


def test_bus_word_puts_the_first_name_highest():
    events = {"b1": (np.array([0.0, 1.0]), np.array([0.0, 1.0])),
              "b0": (np.array([0.0, 1.0]), np.array([1.0, 0.0]))}
    _, value = coldstart.word(events, ["b1", "b0"])
    assert list(value) == [1, 2]


# lock time

STATE_TIMES = np.array([0, 4.061e-9, 2.114061e-6, 17.414061e-6, 32.714061e-6, 40.934061e-6])
STATES = np.array([0, 1, 2, 3, 4, 7])


def test_lock_time_counts_from_the_ptrim_search():
    lock_times = np.array([0, 40.934061e-6])
    elapsed, start, locked = coldstart.lock_time(STATE_TIMES, STATES, lock_times, np.array([0, 1]))
    assert elapsed == pytest.approx(38.82e-6, abs=1e-12)
    assert start == pytest.approx(2.114061e-6)
    assert locked == pytest.approx(40.934061e-6)


def test_lock_before_the_search_is_not_counted():
    lock_times = np.array([0, 1e-6, 1.5e-6, 42e-6])
    elapsed, _, _ = coldstart.lock_time(STATE_TIMES, STATES, lock_times, np.array([0, 1, 0, 1]))
    assert elapsed == pytest.approx(42e-6 - 2.114061e-6, abs=1e-12)


def test_no_lock_fails():
    with pytest.raises(ValueError, match="never asserted"):
        coldstart.lock_time(STATE_TIMES, STATES, np.array([0.0]), np.array([0.0]))


def test_no_search_fails():
    with pytest.raises(ValueError, match="never starts"):
        coldstart.lock_time(STATE_TIMES[:2], STATES[:2], np.array([0, 1e-6]), np.array([0, 1]))


# lock error

def edges(errors, start=40e-6):
    ref = start + PERIOD * np.arange(len(errors) + 2)
    return ref, ref[1:-1] + np.asarray(errors)


def test_lock_error_is_the_largest_deviation_from_the_mean():
    ref, fb = edges(np.tile([6e-12, 4e-12], 200))
    spread, mean = coldstart.lock_error(ref, fb, 40e-6, 50e-6)
    assert spread == pytest.approx(1e-12, abs=1e-15)
    assert mean == pytest.approx(5e-12, abs=1e-15)


def test_early_feedback_gives_a_negative_mean():
    ref, fb = edges(np.full(300, -7e-12))
    spread, mean = coldstart.lock_error(ref, fb, 40e-6, 50e-6)
    assert mean == pytest.approx(-7e-12, abs=1e-15)
    assert spread == pytest.approx(0, abs=1e-15)


def test_edges_outside_the_window_are_left_out():
    errors = np.zeros(400)
    errors[:50] = 100e-12
    errors[-50:] = -100e-12
    ref, fb = edges(errors)
    spread, _ = coldstart.lock_error(ref, fb, fb[50] - 1e-12, fb[-51] + 1e-12)
    assert spread == pytest.approx(0, abs=1e-15)


def test_too_few_cycles_fail():
    ref, fb = edges(np.zeros(50))
    with pytest.raises(ValueError, match="fewer than"):
        coldstart.lock_error(ref, fb, 40e-6, 50e-6)


# ramp

LOCK = (np.array([0, 38e-6]), np.array([0.0, 1.0]))
LOL = (np.array([0.0]), np.array([0.0]))


def test_ramp_held_when_lock_stays():
    assert coldstart.ramp_held(*LOCK, *LOL, 38e-6, 55e-6, 55.2e-6) == 1


def test_ramp_lost_when_lock_falls():
    lock = (np.array([0, 38e-6, 50e-6]), np.array([0.0, 1.0, 0.0]))
    assert coldstart.ramp_held(*lock, *LOL, 38e-6, 55e-6, 55.2e-6) == 0


def test_ramp_lost_when_lol_rises():
    lol = (np.array([0, 50e-6]), np.array([0.0, 1.0]))
    assert coldstart.ramp_held(*LOCK, *lol, 38e-6, 55e-6, 55.2e-6) == 0


def test_ramp_lost_when_the_run_ends_early():
    assert coldstart.ramp_held(*LOCK, *LOL, 38e-6, 55e-6, 54e-6) == 0


def test_drop_after_the_ramp_does_not_count():
    lock = (np.array([0, 38e-6, 56e-6]), np.array([0.0, 1.0, 0.0]))
    assert coldstart.ramp_held(*lock, *LOL, 38e-6, 55e-6, 57e-6) == 1


@pytest.mark.parametrize("temp, elapsed, stops", [
    (27.0, [0, 4.9, 13.15], [27, 125, -40]),
    (-40.0, [0, 8.25], [-40, 125]),
    (125.0, [0, 8.25], [125, -40]),
])
def test_ramp_goes_to_the_far_end_first(temp, elapsed, stops):
    times, temps = coldstart.ramp_profile(temp, 20.0)
    assert times == pytest.approx(elapsed)
    assert temps == pytest.approx(stops)


# worst of the two ratios

FAST = {"lock_time_us": 35.8, "lock_error_ps": 0.4, "ramp_locked": 1}
SLOW = {"lock_time_us": 41.0, "lock_error_ps": 2.5, "ramp_locked": 0}


@pytest.mark.parametrize("runs", [[FAST, SLOW], [SLOW, FAST]])
def test_worst_takes_the_worse_of_each(runs):
    assert coldstart.worst(runs) == {"lock_time_us": 41.0, "lock_error_ps": 2.5, "ramp_locked": 0}


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        coldstart.worst([])


# parameters and deck

def test_typical_parameters_pass():
    p = coldstart.settings(coldstart.development_params())
    assert p["edges"] == (11.7e9, 12.7e9, 7)
    assert p["edges_far"] == (11.6e9, 12.6e9, 125.0)


def test_development_ring_spans_sixteen_codes_of_five_percent():
    ring = coldstart.development_params()["ring"]
    assert sorted(ring) == list(range(16))
    assert ring[7] == pytest.approx(6.1e9)
    assert ring[0] / ring[15] == pytest.approx(1.5 / 0.7)
    ratios = [ring[code] / ring[code + 1] for code in range(15)]
    assert ratios == pytest.approx([(1.5 / 0.7) ** (1 / 15)] * 15)
    assert 1.04 < ratios[0] < 1.06


@pytest.mark.parametrize("codes", [range(8), range(1, 17), range(17)])
def test_ring_table_of_other_codes_fails(codes):
    params = dict(coldstart.development_params(), ring={code: 6.1e9 for code in codes})
    with pytest.raises(ValueError, match="PTRIM codes 0 to 15"):
        coldstart.settings(params)


def test_deck_keys_the_ring_table_by_four_trim_bits():
    p = coldstart.settings(coldstart.development_params())
    text = coldstart.deck(p, 30, {"feedback": "f.osdi", "pumpcode": "p.osdi"})
    assert "bring ringkey 0 v = v(p0a) + 2 * v(p1a) + 4 * v(p2a) + 8 * v(p3a)\n" in text
    table = re.search(r"^\.model ringtable pwl\(x_array=\[([^]]*)\] y_array=\[([^]]*)\]", text, re.M)
    keys = [float(v) for v in table.group(1).split()]
    values = [float(v) for v in table.group(2).split()]
    assert keys == list(range(-1, 17))
    # MHz from 6.1 GHz, code 15 the slowest and held flat beyond it
    assert values[1 + 7] == pytest.approx(0.0, abs=1e-3)
    assert values[1 + 15] == pytest.approx((0.7 / 1.5) ** (8 / 15) * 6100 - 6100, rel=1e-6)
    assert values[-1] == values[-2] and values[0] == values[1]
    bridged = re.search(r"^acodes \[([^]]*)\] \[([^]]*)\]", text, re.M)
    assert "p3" in bridged.group(1).split() and "p3a" in bridged.group(2).split()


def test_band_without_vmid_fails():
    params = coldstart.development_params()
    params["tuning"][3] = (np.array([0.30, 0.4375]), np.array([11.5e9, 11.6e9]))
    with pytest.raises(ValueError, match="band 3"):
        coldstart.settings(params)


def test_missing_band_fails():
    params = coldstart.development_params()
    del params["tuning"][15]
    with pytest.raises(ValueError, match="bands 0 to 15"):
        coldstart.settings(params)


def test_garbled_pump_table_fails():
    params = coldstart.development_params()
    params["pump"][4] = ((0.30, 0.575), [300e-6], [300e-6, 300e-6])
    with pytest.raises(ValueError, match="pump code 4"):
        coldstart.settings(params)


def test_unknown_parameter_fails():
    with pytest.raises(ValueError, match="unknown"):
        coldstart.settings(dict(coldstart.development_params(), icp=300e-6))


# lock edges over temperature

def moved(far=(11.4e9, 12.1e9, 125.0), **changes):
    return dict(coldstart.development_params(), edges=(11.7e9, 12.7e9, 4), edges_far=far, temp=27.0, **changes)


def test_edges_lie_on_the_line_through_both_temperatures():
    p = coldstart.settings(moved())
    assert coldstart.edges_at(p, 76.0) == pytest.approx((11.55e9, 12.4e9))
    assert coldstart.edges_at(p, 125.0) == pytest.approx((11.4e9, 12.1e9))
    assert coldstart.edges_at(p, -40.0) == pytest.approx((11.7e9 + 0.3e9 * 67 / 98, 12.7e9 + 0.6e9 * 67 / 98))
    assert p["edge_tc"] == pytest.approx(((11.4 / 11.7 - 1) / 98, (12.1 / 12.7 - 1) / 98))


def test_edges_measured_below_the_corner_temperature_rise_above_it():
    p = coldstart.settings(moved(far=(11.9e9, 13.0e9, -40.0)))
    low, high = coldstart.edges_at(p, 125.0)
    assert low == pytest.approx(11.7e9 - 0.2e9 * 98 / 67)
    assert high == pytest.approx(12.7e9 - 0.3e9 * 98 / 67)


def test_deck_carries_each_edge_drift():
    p = coldstart.settings(moved())
    text = coldstart.deck(p, 31, {"feedback": "f.osdi", "pumpcode": "p.osdi"})
    low = float(re.search(rf"edge_low_tc=({spice.NUMBER})", text).group(1))
    high = float(re.search(rf"edge_high_tc=({spice.NUMBER})", text).group(1))
    assert low == pytest.approx(-261.643e-6, rel=1e-5)
    assert high == pytest.approx(-482.083e-6, rel=1e-5)
    assert "ring_tc=-0.00015 " in text


def test_missing_far_edges_fail():
    params = moved()
    del params["edges_far"]
    with pytest.raises(ValueError, match="edges_far"):
        coldstart.settings(params)


@pytest.mark.parametrize("far, message", [
    ((11.4e9, 12.1e9), "edges_far must be"),
    ("11.4e9 12.1e9 125", "edges_far must be"),
    ((11.4e9, float("nan"), 125.0), "edges_far high"),
    ((12.1e9, 11.4e9, 125.0), "below the high one"),
    ((11.4e9, 12.1e9, 27.5), "no other temperature"),
    ((11.4e9, 12.1e9, 150.0), "outside"),
    ((11.4e9, 12.1e9, "hot"), "temperature"),
    ((10.0e9, 13.5e9, 125.0), "cross"),
])
def test_garbled_far_edges_fail(far, message):
    with pytest.raises(ValueError, match=message):
        coldstart.settings(moved(far=far))


FEEDBACK_CASES = [
    # fvco, S, die temperature, ring, VCO_EN, expected FB rate less 400 MHz (MHz)
    (12.38e9, 1, 76.0, 6.1e9, 1, -0.64516),
    (12.42e9, 1, 76.0, 6.1e9, 1, -3.54594),
    (11.57e9, 0, 76.0, 6.1e9, 1, -14.33333),
    (11.53e9, 0, 76.0, 6.1e9, 1, -11.33586),
    (12.50e9, 1, 76.0, 6.161e9, 1, 3.22581),
    (12.0e9, 0, 76.0, 6.1e9, 0, -13.26),
]


def test_feedback_model_pulls_only_outside_the_moved_edges(tmp_path):
    osdi = tmp_path / "feedback.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "feedback.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = ["* feedback model at fixed inputs",
             "vfvco fvco 0 0", "vfring fring 0 0", "ven en 0 0", "vs s 0 0", "vtemp temp 0 27",
             "nfb fvco fring en s temp ffb 0 fbm", "rload ffb 0 1meg",
             ".model fbm feedback_model fvco_nom=12.2e9 fring_nom=6.1e9 fref=400e6 temp0=27 vco_tc=0 "
             "ring_tc=-1e-3 edge_low=11.7e9 edge_high=12.7e9 edge_low_tc=-261.6431e-6 edge_high_tc=-482.0826e-6 "
             "edge_ring=6.1e9 m=15",
             ".control", f"pre_osdi {osdi}"]
    for k, (fvco, s, temp, ring, on, _) in enumerate(FEEDBACK_CASES):
        lines += [f"alter vfvco dc = {(fvco - 12.2e9) / 1e6:g}", f"alter vfring dc = {(ring - 6.1e9) / 1e6:g}",
                  f"alter vs dc = {s}", f"alter ven dc = {on}", f"alter vtemp dc = {temp:g}", "op",
                  f"let rate{k} = v(ffb)", f"print rate{k}"]
    lines += [".endc", ".end", ""]
    found = spice.figures(spice.run("\n".join(lines), tmp_path))
    for k, case in enumerate(FEEDBACK_CASES):
        assert found[f"rate{k}"] == pytest.approx(case[-1], abs=2e-4), case


def test_key_table_holds_each_curve_flat_beyond_its_points():
    curves = {0: (np.array([0.3, 0.85]), np.array([11.9e9, 12.1e9])),
              1: (np.array([0.3, 0.85]), np.array([12.0e9, 12.3e9]))}
    x, y = coldstart._key_table(curves, 10.0, 1e6, 12.2e9)
    assert np.all(np.diff(x) > 0)
    assert np.interp(10.575, x, y) == pytest.approx(-50.0)
    assert np.interp(0.575, x, y) == pytest.approx(-200.0)
    assert np.interp(1.2, x, y) == pytest.approx(-100.0)


def test_deck_sets_the_pfd_pulse_and_path_delay():
    p = coldstart.settings(dict(coldstart.development_params(), reset_pulse=200e-12, path_delay=0.5e-9))
    text = coldstart.deck(p, 31, {"feedback": "f.osdi", "pumpcode": "p.osdi"})
    assert "d_and(rise_delay=1.89e-10 " in text
    assert "rise_delay=5e-10 fall_delay=5e-10" in text
    assert "aswallow swallow high" in text


def test_deck_ends_when_lock_falls_after_the_hold():
    p = coldstart.settings(dict(coldstart.development_params(), hold=3e-6))
    text = coldstart.deck(p, 30, {"feedback": "f.osdi", "pumpcode": "p.osdi"})
    assert "stop when v(elapsed) > 3.0100 when v(locka) < 0.5" in text
    assert text.index("stop when v(elapsed) > 3.0100") < text.index("\nrun\n")
    assert ".save v(vtune) v(temp) v(elapsed) v(locka)" in text


# solver messages

PAUSED = "4 : condition met: stop  when v(elapsed) > 15.35\nrun simulation interrupted\n"
REVERSED = "Error: time reversal (4.051e-09->4.032367673e-09) in Icarus Shim VPI!\n"


def test_pause_and_short_reversal_are_benign():
    assert coldstart.benign(REVERSED + PAUSED, 100e-12)


def test_long_reversal_is_a_fault():
    assert not coldstart.benign(REVERSED, 10e-12)


def test_interruption_without_the_stop_condition_is_a_fault():
    assert not coldstart.benign("run simulation interrupted\n", 100e-12)


def test_other_errors_are_faults():
    assert not coldstart.benign(PAUSED + "Error: no such vector v(elapsed)\n", 100e-12)


def test_pulse_width_of_the_pulses_in_the_window():
    times = np.array([0, 1e-9, 1.17e-9, 3.5e-9, 3.67e-9, 6e-9, 6.5e-9])
    levels = np.array([0, 1, 0, 1, 0, 1, 0])
    assert coldstart.pulse_width(times, levels, 0.5e-9, 4e-9) == pytest.approx(170e-12)


def test_pulse_without_an_end_fails():
    times = np.array([0, 1e-9, 1.17e-9, 3.5e-9])
    levels = np.array([0, 1, 0, 1])
    with pytest.raises(ValueError, match="never ends"):
        coldstart.pulse_width(times, levels, 0.5e-9, 4e-9)


# logic wrapper

def test_wrapper_ports_match_the_deck():
    text = (ROOT / "model" / "coldstart_logic.sv").read_text()
    inputs = re.findall(r"^\s*input\s+logic\s+(\w+)", text, re.M)
    outputs = re.findall(r"^\s*output\s+logic\s+(\w+)", text, re.M)
    assert [name.lower() for name in inputs] == ["clk100", "rst_n", "fb100", "fbq1", "fbq0", "swallow"]
    short = {"PTRIM": "p", "VCO_EN": "en", "BAND": "b", "ICP": "i", "PRESET": "preset", "S": "s",
             "LOCK": "lock", "LOL": "lol", "STATE": "st"}
    nodes = [short[name.rstrip("0123456789")] + name[len(name.rstrip("0123456789")):] for name in outputs]
    assert nodes == coldstart.OUTPUTS


def test_wrapper_and_modules_build(tmp_path):
    osdi = coldstart.build(tmp_path)
    assert (tmp_path / "coldstart_logic.vvp").exists()
    assert all(Path(path).exists() for path in osdi.values())
