import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import filter_design as fd  # noqa: E402

ICP, KVCO, N = 400e-6, 450e6, 31
R1, C1 = 9e3, 11e-12


def second_order(icp=ICP):
    """Crossover and phase margin of a pump into R1 C1 alone, in closed form."""
    a = icp * KVCO / N
    w2 = (a**2 * R1**2 + math.sqrt(a**4 * R1**4 + 4 * a**2 / C1**2)) / 2
    w = math.sqrt(w2)
    return w / (2 * math.pi), math.degrees(math.atan(w * R1 * C1))


def plain(c2=0.0, r3=0.0, c3=0.0):
    return {"r1": R1, "c1": C1, "c2": c2, "r3": r3, "c3": c3}


# known answers

def test_second_order_margin_matches_closed_form():
    f_c, pm = fd.margin(plain(), ICP, KVCO, N, 0.0)
    f_exact, pm_exact = second_order()
    assert f_c == pytest.approx(f_exact, rel=1e-6)
    assert pm == pytest.approx(pm_exact, abs=0.01)


def test_factor_of_two_gain_shows():
    f_nominal, pm_nominal = second_order()
    f_c, pm = fd.margin(plain(), 2 * ICP, KVCO, N, 0.0)
    assert f_c == pytest.approx(second_order(2 * ICP)[0], rel=1e-6)
    assert abs(f_c / f_nominal - 1) > 0.3
    assert pm - pm_nominal > 1.0
    f_half, _ = fd.margin(plain(), ICP, KVCO, N, 0.0, gain=0.5)
    assert f_half == pytest.approx(second_order(ICP / 2)[0], rel=1e-6)


def test_delay_lowers_margin_by_its_phase():
    delay = 1.65e-9
    f_0, pm_0 = fd.margin(plain(), ICP, KVCO, N, 0.0)
    f_d, pm_d = fd.margin(plain(), ICP, KVCO, N, delay)
    assert f_d == pytest.approx(f_0, rel=1e-9)
    assert pm_0 - pm_d == pytest.approx(360 * f_0 * delay, abs=0.01)


def test_transimpedance_limits():
    values = plain(c2=0.5e-12, r3=5e3, c3=0.2e-12)
    low = fd.transimpedance(1e2, **values)
    assert abs(low) == pytest.approx(1 / (2 * math.pi * 1e2 * (C1 + 0.7e-12)), rel=1e-4)
    assert math.degrees(np.angle(low)) == pytest.approx(-90, abs=0.1)
    mid = fd.transimpedance(1e7, **plain())
    assert mid.real == pytest.approx(R1, rel=1e-9)


def test_ideal_margin_of_the_plan():
    assert fd.ideal_margin(8e6, 5, 6, 16, 1.65e-9) == pytest.approx(60.90, abs=0.01)


# design

def test_design_without_interaction_puts_the_pole_at_six_fc():
    values = fd.design(c3=1e-17, load=0.0)
    series = values["c1"] * values["c2"] / (values["c1"] + values["c2"])
    assert 1 / (2 * math.pi * values["r1"] * series) == pytest.approx(48e6, rel=0.005)
    assert 1 / (2 * math.pi * values["r3"] * values["c3"]) == pytest.approx(128e6, rel=1e-9)


def test_design_meets_the_plan():
    values = fd.design()
    assert 1 / (2 * math.pi * values["r1"] * values["c1"]) == pytest.approx(1.6e6, rel=1e-9)
    assert 1 / (2 * math.pi * values["r3"] * (values["c3"] + values["load"])) == pytest.approx(
        128e6, rel=1e-9)
    assert values["r1"] == pytest.approx(8.9e3, rel=0.05)
    assert values["c1"] == pytest.approx(11e-12, rel=0.05)
    rows = fd.report(values, ICP, KVCO, N, 400e6, 0.4e-9)
    assert rows[1][1] == pytest.approx(8e6, rel=1e-6)
    margins = [row[2] for row in rows]
    assert min(margins) > 58.8 and max(margins) < 61.8
    assert margins[0] > margins[1] > margins[2]


def test_design_prints_figures(capsys):
    assert fd.main([]) == 0
    import spice
    figures = spice.figures(capsys.readouterr().out)
    assert figures["bw_mhz"] == pytest.approx(8.0, abs=1e-3)
    assert 58.8 < figures["pm_min_deg"] < figures["pm_max_deg"] < 61.8


# bad input

@pytest.mark.parametrize("name, value", [("icp", -400e-6), ("fc", float("nan")), ("n", 0),
                                         ("load", -1e-15), ("kvco", "450e6")])
def test_garbled_design_input_raises(name, value):
    with pytest.raises((ValueError, TypeError)):
        fd.design(**{name: value})


def test_loop_without_crossover_raises():
    with pytest.raises(ValueError):
        fd.margin(plain(), 1e-30, KVCO, N, 0.0)


def test_partial_values_rejected():
    with pytest.raises(SystemExit):
        fd.main(["--r1", "9000"])


# drawn filter

def test_drawn_filter_matches_its_values(tmp_path):
    import spice
    deck = "* lf impedance\n" + spice.header() + spice.cells(["lf"]) + f"""
iin 0 vcp dc 0 ac 1
xlf vcp vtune 0 lf
* the pump's switch drains, which the drawn C2 leaves room for
cpump vcp 0 61f
cload vtune 0 {fd.PLAN["load"]}
.ac dec 10 1e5 1e9
.control
run
wrdata impedance.txt vr(vtune) vi(vtune)
.endc
.end
"""
    spice.run(deck, tmp_path)
    data = np.loadtxt(tmp_path / "impedance.txt")
    assert data.shape[0] == 41
    drawn = data[:, 1] + 1j * data[:, 3]
    ideal = fd.transimpedance(data[:, 0], **fd.loop_values(fd.drawn()))
    assert np.max(np.abs(drawn / ideal - 1)) < 0.01
