import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import noise, transfer  # noqa: E402

BOLTZMANN = 1.380649e-23
F = np.geomspace(1e3, 1e10, 141)


# known answers

def test_white_source_through_first_order_loop():
    level, f_c = 1e-12, 8e6
    shaped = level * np.abs(transfer.closed_loop(f_c / (1j * F))) ** 2
    exact = level * f_c * (math.atan(noise.F_HIGH / f_c) - math.atan(noise.F_LOW / f_c))
    assert noise.integrate(F, shaped) == pytest.approx(exact, rel=2e-3)


def test_power_law_integrates_exactly():
    amplitude = 3e-2
    got = noise.integrate(F, amplitude / F ** 2, 1e4, 2e8)
    assert got == pytest.approx(amplitude * (1 / 1e4 - 1 / 2e8), rel=1e-9)
    got = noise.integrate(F, amplitude / F, 1e4, 2e8)
    assert got == pytest.approx(amplitude * math.log(2e4), rel=1e-9)


def test_flat_phase_noise_gives_its_jitter():
    level, f0 = 1e-14, 12.4e9
    expected = math.sqrt(level * (noise.F_HIGH - noise.F_LOW)) / (2 * math.pi * f0)
    assert noise.jitter(F, np.full(F.size, level), f0) == pytest.approx(expected, rel=1e-9)
    assert noise.jitter(F, np.full(F.size, level), 2 * f0) == pytest.approx(expected / 2, rel=1e-9)


def test_sinusoidal_isf_with_white_noise():
    amplitude, density, f0 = 5e12, 1e-22, 12e9
    phases = np.linspace(0, 2 * np.pi, 30, endpoint=False) + 0.1
    isf_values = amplitude * np.cos(phases)
    bias = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    psd = np.full((bias.size, F.size), density)
    offsets = np.array([1e5, 1e6, 1e7])
    got = noise.vco_phase_noise(offsets, bias, phases, isf_values, F, psd, f0)
    expected = amplitude ** 2 * density / 2 / (2 * np.pi * offsets) ** 2
    assert np.allclose(got, expected, rtol=1e-6)


def test_noise_present_on_half_the_cycle_gives_half():
    amplitude, density, f0 = 5e12, 1e-22, 12e9
    phases = np.linspace(0, 2 * np.pi, 30, endpoint=False)
    bias = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    psd = np.full((bias.size, F.size), density)
    psd[bias.size // 2:] = 0.0
    got = noise.vco_phase_noise([1e6], bias, phases, amplitude * np.cos(phases), F, psd, f0)
    full = amplitude ** 2 * density / 2 / (2 * np.pi * 1e6) ** 2
    assert got[0] == pytest.approx(full / 2, rel=1e-6)


def flicker_case(isf_of, steering=None):
    amplitude, density, f0 = 5e12, 1e-22, 12e9
    phases = np.linspace(0, 2 * np.pi, 30, endpoint=False)
    bias = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    psd = np.tile(density * (1 + 1e5 / F), (bias.size, 1))
    offsets = np.array([1e4, 1e8])
    signs = None if steering is None else steering(bias)
    got = noise.vco_phase_noise(offsets, bias, phases, amplitude * isf_of(phases), F, psd, f0, signs)
    white = amplitude ** 2 * density * np.mean(isf_of(bias) ** 2) / (2 * np.pi * offsets) ** 2
    flicker = amplitude ** 2 * density * 1e5 / offsets / (2 * np.pi * offsets) ** 2
    return got, white, flicker


def test_flicker_through_the_isf_mean():
    got, white, flicker = flicker_case(lambda x: 0.5 + np.cos(x))
    assert np.allclose(got, white + 0.25 * flicker, rtol=2e-2)
    assert got[0] > 3 * white[0]
    assert got[1] == pytest.approx(white[1], rel=1e-3)


def test_flicker_of_a_steered_source():
    # a source whose sign follows cos x meets an ISF of cos x with a mean of |cos x|, 2/pi
    got, white, flicker = flicker_case(np.cos, lambda x: np.sign(np.cos(x)))
    assert np.allclose(got, white + (2 / np.pi) ** 2 * flicker, rtol=2e-2)
    got, white, flicker = flicker_case(np.cos)
    assert np.allclose(got, white, rtol=1e-6)


def test_resistor_noise_from_ngspice():
    f, densities = noise.read_raw(CASES / "noise_small.txt")
    assert f[0] == pytest.approx(1e3) and f[-1] == pytest.approx(1e6)
    parts = noise.devices(densities)
    assert set(parts) == {"r1", "r2"}
    kt = BOLTZMANN * 300.15
    parallel = 750.0
    assert np.allclose(parts["r1"], math.sqrt(4 * kt / 1e3) * parallel, rtol=1e-4)
    assert np.allclose(parts["r2"], math.sqrt(4 * kt / 3e3) * parallel, rtol=1e-4)
    groups = noise.grouped(parts, lambda name: "kept" if name == "r2" else None)
    assert np.allclose(groups["kept"], parts["r2"] ** 2)


def test_table_round_trip(tmp_path):
    f = np.geomspace(1e3, 1e9, 13)
    sources = {"pump": 1e-12 / f, "total": 2e-12 / f}
    noise.write(tmp_path / "pn.csv", f, sources)
    got_f, levels = noise.read(tmp_path / "pn.csv")
    assert np.allclose(got_f, f, rtol=1e-6)
    assert np.allclose(levels["total"], 10 * np.log10(1e-12 / f), atol=2e-3)


# missing or garbled input

def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "empty.raw")


def test_truncated_noise_file_fails():
    with pytest.raises(noise.NoiseError):
        noise.read_raw(CASES / "noise_garbled.txt")


def test_noise_file_with_a_word_among_values_fails(tmp_path):
    text = (CASES / "noise_small.txt").read_text().replace("3.053528647115497e-09", "nan?", 1)
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "bad.raw")


def test_devices_that_do_not_add_up_fail():
    f, densities = noise.read_raw(CASES / "noise_small.txt")
    for name in ("onoise_r2", "onoise_r2_1overf", "onoise_r2_thermal"):
        del densities[name]
    with pytest.raises(noise.NoiseError):
        noise.devices(densities)
    f, densities = noise.read_raw(CASES / "noise_small.txt")
    del densities["onoise_spectrum"]
    with pytest.raises(noise.NoiseError):
        noise.devices(densities)


def test_integration_outside_the_data_fails():
    with pytest.raises(noise.NoiseError):
        noise.integrate(np.geomspace(1e5, 1e9, 50), np.ones(50))
    with pytest.raises(noise.NoiseError):
        noise.integrate(F, np.full(F.size, np.nan))
    with pytest.raises(noise.NoiseError):
        noise.integrate(F, -np.ones(F.size))


def test_garbled_phase_noise_table_fails(tmp_path):
    (tmp_path / "pn.csv").write_text("offset_hz,total\n1e3,-80\n1e4,x\n")
    with pytest.raises(noise.NoiseError):
        noise.read(tmp_path / "pn.csv")
    with pytest.raises(noise.NoiseError):
        noise.read(tmp_path / "absent.csv")


def test_isf_and_bias_points_must_match():
    phases = np.linspace(0, 2 * np.pi, 30, endpoint=False)
    bias = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    with pytest.raises(noise.NoiseError):
        noise.vco_phase_noise([1e6], bias, phases, np.cos(phases), F, np.ones((8, F.size)), 12e9)


# source groups of the vco netlist

def bench():
    sys.path.insert(0, str(ROOT / "benches"))
    import model_bench
    return model_bench


def test_vco_groups_from_the_netlist():
    pair, tail, varactor_bias = bench().vco_groups((CASES / "vco_groups.spice").read_text())
    assert pair == {"xq1", "xq2"}
    assert tail == {"xq3", "xr1", "xm3", "xc1"}
    assert varactor_bias == {"xr50", "xr51"}
    which = bench().classify_vco((pair, tail, varactor_bias))
    assert which("xvco.xq2") == "vco_pair"
    assert which("xvco.xm50") == "vco_other"
    assert which("xbias.xq1") == "vco_bias"
    assert which("xlosscoil") == "coil"
    assert which("rset") is None


def test_vco_without_a_cross_coupled_pair_fails():
    text = (CASES / "vco_groups.spice").read_text().replace("xq2 TANKN TANKP", "xq2 TANKN other")
    with pytest.raises(bench().spice.SimulationError):
        bench().vco_groups(text)
    with pytest.raises(bench().spice.SimulationError):
        bench().vco_groups("* no vco here\n")


# edge timing noise at the PFD

EDGE_NOISE = np.geomspace(1e3, 2e10, 301)
F_OUT, F_REF_EDGE = 12.4e9, 400e6


def edge_jitter(psd, slew, closed=1.0):
    s_phi = noise.edge_phase_noise(F, EDGE_NOISE, psd, slew, F_REF_EDGE, F_OUT, np.full(F.size, closed, complex))
    return noise.jitter(F, s_phi, F_OUT), s_phi


def test_white_edge_noise_folds_into_half_the_reference():
    level, slew = 1e-16, 2e10
    sigma = math.sqrt(level * (EDGE_NOISE[-1] - EDGE_NOISE[0])) / slew
    got, s_phi = edge_jitter(np.full(EDGE_NOISE.size, level), slew)
    assert np.allclose(s_phi, (2 * np.pi * F_OUT * sigma) ** 2 / (F_REF_EDGE / 2), rtol=1e-6)
    band = (noise.F_HIGH - noise.F_LOW) / (F_REF_EDGE / 2)
    assert got == pytest.approx(sigma * math.sqrt(band), rel=1e-6)


def test_twice_the_slew_halves_the_jitter_either_way_round():
    psd = np.full(EDGE_NOISE.size, 1e-16)
    slow, _ = edge_jitter(psd, 1e10)
    fast, _ = edge_jitter(psd, 2e10)
    assert slow / fast == pytest.approx(2.0, rel=1e-9)
    assert fast / slow == pytest.approx(0.5, rel=1e-9)


def test_closed_loop_shapes_the_edge_noise():
    psd = np.full(EDGE_NOISE.size, 1e-16)
    whole, _ = edge_jitter(psd, 1e10)
    half, _ = edge_jitter(psd, 1e10, closed=0.5)
    assert half / whole == pytest.approx(0.5, rel=1e-9)


def test_flicker_is_not_folded():
    white, corner, slew = 1e-16, 1e6, 2e10
    _, plain = edge_jitter(np.full(EDGE_NOISE.size, white), slew)
    _, both = edge_jitter(white + white * corner / EDGE_NOISE, slew)
    at = np.argmin(np.abs(F - 1e4))
    expected = (2 * np.pi * F_OUT) ** 2 * white * corner / F[at] / slew ** 2
    assert both[at] - plain[at] == pytest.approx(expected, rel=0.02)
    # well above the corner only the folded tail of the flicker is left, a few percent of the white fold
    far = np.argmin(np.abs(F - 1e8))
    assert both[far] / plain[far] == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("change", [
    {"slew": 0.0}, {"slew": -1e10}, {"slew": float("nan")}, {"f_ref": 0.0},
    {"psd": -np.ones(EDGE_NOISE.size) * 1e-16}, {"psd": np.full(EDGE_NOISE.size - 1, 1e-16)},
    {"psd": np.where(EDGE_NOISE > 1e6, np.nan, 1e-16)}, {"f_noise": EDGE_NOISE[::-1]},
    {"f_noise": np.geomspace(1e3, 1e8, EDGE_NOISE.size)}, {"f_noise": np.geomspace(1e5, 2e10, EDGE_NOISE.size)},
    {"closed": np.ones(F.size - 1)},
])
def test_edge_noise_refuses_missing_or_garbled_input(change):
    args = {"f_noise": EDGE_NOISE, "psd": np.full(EDGE_NOISE.size, 1e-16), "slew": 1e10, "f_ref": F_REF_EDGE,
            "closed": np.ones(F.size)}
    args.update(change)
    with pytest.raises(noise.NoiseError):
        noise.edge_phase_noise(F, args["f_noise"], args["psd"], args["slew"], args["f_ref"], F_OUT, args["closed"])
