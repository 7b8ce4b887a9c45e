"""Closed loop on transistors at one corner, beside the behavioural loop (bench loop)."""

import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402
import step  # noqa: E402
import wholedeck  # noqa: E402
from wholedeck import F_REF, N, PERIOD, block_power, loop_edges, start_error  # noqa: E402
from model import settle  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import filter_design  # noqa: E402

STOP = 300e-9
WINDOW = 20
CYCLES = 12


def behavioural(waves, times, first, values, folder):
    """Behavioural loop from the transistor run's filter state just ahead of its first valid pair of
    edges, driven by the transistor run's own REF edges, which carry the step."""
    from model import loop as model

    # refbuf is outside the loop and its edges still drift after the start, so the model takes
    # them as they reach the PFD rather than the source's timing
    origin = min(times[0], first) - step.LEAD
    params = dict(values, f_ref=F_REF, n=N, ref=list(times - origin), fb=first - origin,
                  stop=times[-1] - origin + 0.3e-9, **step.state(waves, origin))
    result = model.step_run(params, folder)
    return result["time"] + origin, result["error"]


def settling_run(kvco, kvco2, vtune, icp_code, delay):
    """Settling run, transistor front end with behavioural oscillator and dividers."""
    target = N * F_REF
    return settle.run({
        "f_ref": F_REF, "n": N, "kvco": kvco, "kvco2": kvco2, "f0": target, "v0": vtune, "icp_code": icp_code,
        "vtune": vtune, "error": wholedeck.TARGET, "stop": STOP, "path_delay": delay,
    }, spice.folder("loop_settling"))


def main():
    start_clock = time.time()
    corner = spice.corner()
    cells = spice.cells(wholedeck.BLOCKS)

    # codes and preset from block runs at this corner
    blocks = wholedeck.block_runs(corner)
    band, vtune, kvco, kvco2 = blocks["band"], blocks["vtune"], blocks["kvco"], blocks["kvco2"]
    icp_code, ptrim, up, down = blocks["icp"], blocks["ptrim"], blocks["up"], blocks["down"]
    codes = {"band": band, "icp": icp_code, "ptrim": ptrim}
    core = wholedeck.core_point(corner, cells, codes, vtune, "loop_transistor_core")

    # The transistor run goes first, the feedback path's delay run, the model's block runs and the settling
    # run beside it. The settling run starts from the error that the placement aims at, since the transistor
    # run's own start is known only at its pause. The delay run is queued ahead of the two that wait for it.
    # The transistor run's own time-out only catches a hung deck, inside the bench's 90 minutes times the
    # configuration's patience of 2, since the run at fast takes over an hour with the cores shared in CI.
    with ThreadPoolExecutor(max_workers=spice.jobs()) as pool:
        transistor = pool.submit(wholedeck.run, corner, cells, codes, core, CYCLES, "loop_transistor", 150)
        delay = pool.submit(step.path_delay, N, F_REF, ptrim)
        model_runs = pool.submit(lambda: step.model_values(corner, band, vtune, icp_code, up, down, F_REF,
                                                           delay.result()))
        settling = pool.submit(lambda: settling_run(kvco, kvco2, vtune, icp_code, delay.result()))
        waves, placed, transistor_cpu = transistor.result()
        values, pump_offset = model_runs.result()
        settled = settling.result()

    # twelve cycles from the first valid FB edge after the release, with the reference's step
    release, at = placed["release"], placed["step_at"]
    times, errors, counts, first = start_error(waves, corner, wholedeck.counted_from(placed))
    start = float(errors[0])
    count_ok = int(np.all(counts == N) and counts.size >= 10)
    settle_s, settle_each = wholedeck.start_settle(waves, corner, release)

    # FB lagging REF must pump charge up: the filter's charge per cycle must rise with the cycle's error.
    # The errors cross the pump's own zero, which lies some picoseconds from zero error, so the sign of
    # their mean alone does not tell the pump's sign.
    filter_values = filter_design.drawn()
    capacitances = {"v(xdut.xlf.n1)": filter_values["c1"], "v(xdut.vcp)": filter_values["c2"],
                    "v(xdut.vtune)": filter_values["c3"] + filter_values["load"]}
    pump_gain, pump_zero, pump_fit = wholedeck.pump_charge(
        times, errors, waves["time"], {node: waves[node] for node in capacitances}, capacitances)
    right_sign = int(np.sign(pump_gain) == np.sign(kvco)
                     and pump_fit * np.sign(kvco) >= wholedeck.LEAST_CORRELATION)
    power = block_power(waves, corner, waves["time"][-1] - 5 * PERIOD)
    tail = settled["error"][-WINDOW:]

    # behavioural loop from the transistor run's state, with the same step
    model_times, model_errors = behavioural(waves, times, first, values, spice.folder("loop_model"))
    agreement = step.agreement_pct((times, errors), (model_times, model_errors), at, step.SIZE, PERIOD)
    before = (times < at) & (times <= model_times[-1])
    start_gap = np.max(np.abs(errors[before] - np.interp(times[before], model_times, model_errors)))
    ref_drift, fb_drift = step.start_drifts(times, errors, loop_edges(waves, corner)[2], step.SIZE, PERIOD)
    is_locked = int(settled["locked"] and count_ok and right_sign)

    path = spice.folder("loop")
    for name, t, e in (("transistor", times, errors), ("model", model_times, model_errors),
                       ("settling", settled["time"], settled["error"])):
        np.savetxt(path / f"{name}.csv", np.column_stack([t, e]), delimiter=",", header="time_s,error_s",
                   comments="")
    (path / "model.json").write_text(json.dumps(dict(values, step_at=at, step=step.SIZE), indent=1) + "\n")
    (path / "placement.json").write_text(json.dumps(placed, indent=1) + "\n")

    print("figures from the schematic netlist of every block, no layout")
    print(f"band = {band}")
    print(f"icp_code = {icp_code}")
    print(f"ptrim = {ptrim}")
    print(f"vtune_preset_v = {vtune:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"icp_up_ua = {up * 1e6:.1f}")
    print(f"icp_down_ua = {down * 1e6:.1f}")
    print(f"run loop_transistor: every block as transistors, one run from the supplies' ramp, paused at "
          f"{wholedeck.PAUSE * 1e9:.0f} ns to place the reference, PRESET released at {release * 1e9:.3f} ns, "
          f"{CYCLES} reference cycles from the first valid FB edge after it")
    for name, settled_at in settle_each.items():
        print(f"settle_{name.replace('v(xdut.', '').replace(')', '').replace('.', '_')}_ns = {settled_at * 1e9:.1f}")
    print(f"start_settle_ns = {settle_s * 1e9:.1f}")
    print(f"release_ns = {release * 1e9:.3f}")
    print(f"reference_shift_ps = {placed['shift'] * 1e12:.1f}")
    print(f"placement_error_ps = {(first - placed['fb_edge']) * 1e12:.2f}")
    print(f"transistor_start_error_ps = {start * 1e12:.2f}")
    print(f"transistor_end_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"transistor_cycles = {counts.size}")
    print(f"transistor_count_ok = {count_ok}")
    print(f"transistor_pump_gain_ua = {pump_gain * 1e6:.1f}")
    print(f"transistor_pump_zero_ps = {pump_zero * 1e12:.2f}")
    print(f"transistor_pump_correlation = {pump_fit:.3f}")
    print(f"transistor_right_sign = {right_sign}")
    print(f"transistor_run_cpu_s = {transistor_cpu:.0f}")
    print(f"run loop_settling: transistor front end, behavioural oscillator and dividers, 300 ns from "
          f"{wholedeck.TARGET * 1e12:.0f} ps")
    print(f"settling_locked = {int(settled['locked'])}")
    print(f"settling_final_error_ps = {tail.mean() * 1e12:.2f}")
    print(f"settling_error_spread_ps = {np.ptp(tail) * 1e12:.2f}")
    print(f"locked = {is_locked}")
    for port, _ in wholedeck.SUPPLIES:
        print(f"power_{port.lower()}_mw = {power[port]:.3f}")
    print(f"power_mw = {sum(power.values()):.2f}")
    print(f"run loop_model: behavioural loop from loop_transistor's state, reference delayed {step.SIZE * 1e12:.0f} ps "
          f"at {at * 1e9:.3f} ns in both")
    print(f"model_vco_ghz = {values['f0'] / 1e9:.5f}")
    print(f"model_kvco_mhz_per_v = {values['kvco'] / 1e6:.1f}")
    print(f"model_reset_ps = {values['reset'] * 1e12:.1f}")
    print(f"model_pump_offset_ps = {pump_offset * 1e12:.2f}")
    print(f"model_vcp_load_ff = {values['pump_load'] * 1e15:.1f}")
    print(f"model_vtune_load_ff = {values['load'] * 1e15:.1f}")
    print(f"model_path_delay_ps = {values['path_delay'] * 1e12:.0f}")
    print(f"model_gap_before_step_ps = {start_gap * 1e12:.2f}")
    print(f"refck_drift_ps = {ref_drift * 1e12:.2f}")
    print(f"fb_delay_drift_ps = {fb_drift * 1e12:.2f}")
    print(f"agreement_pct = {agreement:.2f}")
    print(f"bench_cpu_s = {wholedeck.cpu_seconds():.0f}")
    print(f"bench_wall_s = {time.time() - start_clock:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
