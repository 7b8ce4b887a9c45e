#!/usr/bin/env python3
"""Third-order passive loop filter: component values and open-loop phase margin."""

import argparse
import math
import sys

import numpy as np
from scipy.optimize import brentq

PLAN = {
    "fc": 8e6, "zero_ratio": 5.0, "pole2_ratio": 6.0, "pole3_ratio": 16.0,
    "icp": 400e-6, "kvco": 450e6, "n": 31, "f_ref": 400e6, "path_delay": 0.4e-9,
    "c3": 0.1e-12, "load": 0.1e-12,
}

GAINS = (0.8, 1.0, 1.25)


def check_positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, got {value!r}")


def transimpedance(f, r1, c1, c2, r3, c3):
    """VTUNE over pump current for R1 C1 in parallel with C2, then R3 to C3."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    admittance = s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)
    return 1 / (admittance * (1 + s * r3 * c3))


def open_loop(f, values, icp, kvco, n, delay):
    """Loop gain with the pump, filter, VCO (kvco in Hz/V), divider and a pure delay."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = transimpedance(f, *(values[k] for k in ("r1", "c1", "c2", "r3", "c3")))
    return icp * kvco * z / (n * s) * np.exp(-s * delay)


def margin(values, icp, kvco, n, delay, gain=1.0):
    """Crossover frequency and phase margin in degrees."""
    check_positive(icp=icp, kvco=kvco, n=n, gain=gain)

    def excess(log_f):
        return math.log(gain * abs(open_loop(math.exp(log_f), values, icp, kvco, n, delay)))

    low, high = math.log(1e3), math.log(1e11)
    if excess(low) < 0 or excess(high) > 0:
        raise ValueError("loop gain does not cross unity between 1 kHz and 100 GHz")
    f_c = math.exp(brentq(excess, low, high, xtol=1e-12))

    # unwrap the phase from low frequency, where the type-2 loop sits at -180 degrees
    grid = np.geomspace(f_c / 1e3, f_c, 4001)
    phase = np.unwrap(np.angle(open_loop(grid, values, icp, kvco, n, delay)))
    phase -= np.round((phase[0] + math.pi) / (2 * math.pi)) * 2 * math.pi
    return f_c, 180.0 + math.degrees(phase[-1])


def closed_loop(values, icp, kvco, n, delay, gain=1.0):
    """Closed-loop -3 dB frequency and peaking in dB of output phase over reference phase."""
    f = np.geomspace(1e4, 1e10, 60001)
    g = gain * open_loop(f, values, icp, kvco, n, delay)
    h = np.abs(g / (1 + g))
    below = np.nonzero(h < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise ValueError("closed loop has no -3 dB point below 10 GHz")
    return float(f[below[0]]), 20 * math.log10(h.max())


def ideal_margin(fc, zero_ratio, pole2_ratio, pole3_ratio, delay):
    """Phase margin at fc of the same zero and poles without interaction."""
    return (math.degrees(math.atan(zero_ratio) - math.atan(1 / pole2_ratio)
                         - math.atan(1 / pole3_ratio)) - 360 * fc * delay)


def reference_loss_db(values, fc, zero_ratio, pole2_ratio, pole3_ratio, f_ref):
    """How much less the filter attenuates the reference than the ideal shape, in dB."""
    s_ref = 2j * math.pi * f_ref
    w_zero = 2 * math.pi * fc / zero_ratio
    w_pole2 = 2 * math.pi * fc * pole2_ratio
    w_pole3 = 2 * math.pi * fc * pole3_ratio
    shape = abs((1 + w_zero / s_ref) / ((1 + s_ref / w_pole2) * (1 + s_ref / w_pole3)))
    drawn = abs(transimpedance(f_ref, **loop_values(values)))
    return 20 * math.log10(drawn / (values["r1"] * shape))


def design(fc=PLAN["fc"], zero_ratio=PLAN["zero_ratio"], pole2_ratio=PLAN["pole2_ratio"],
           pole3_ratio=PLAN["pole3_ratio"], icp=PLAN["icp"], kvco=PLAN["kvco"], n=PLAN["n"],
           f_ref=PLAN["f_ref"], path_delay=PLAN["path_delay"], c3=PLAN["c3"], load=PLAN["load"]):
    """Filter values for the plan's crossover, zero and poles.

    The zero is R1 C1 and the third pole is R3 with C3 plus the VCO's load on VTUNE.
    The R3 C3 section loads the first one and spreads the poles apart, which costs phase
    at the crossover. C2 is therefore set so that the phase margin equals that of the
    same zero and poles without interaction, and R1 so that the crossover is fc.
    """
    check_positive(fc=fc, zero_ratio=zero_ratio, pole2_ratio=pole2_ratio,
                   pole3_ratio=pole3_ratio, icp=icp, kvco=kvco, n=n, f_ref=f_ref, c3=c3)
    if not (math.isfinite(load) and load >= 0):
        raise ValueError(f"load must be zero or positive, got {load!r}")
    w_zero = 2 * math.pi * fc / zero_ratio
    w_pole2 = 2 * math.pi * fc * pole2_ratio
    w_pole3 = 2 * math.pi * fc * pole3_ratio
    r3 = 1 / (w_pole3 * (c3 + load))

    def values_for(r1, c2):
        return {"r1": r1, "c1": 1 / (w_zero * r1), "c2": c2, "r3": r3, "c3": c3 + load}

    r1_start = 2 * math.pi * fc * n / (icp * kvco)

    def crossing(c2):
        r1 = r1_start
        for _ in range(40):
            f_c, _ = margin(values_for(r1, c2), icp, kvco, n, 0.0)
            r1 *= fc / f_c
            if abs(f_c / fc - 1) < 1e-9:
                break
        return r1

    delay = 0.5 / f_ref + path_delay
    target = ideal_margin(fc, zero_ratio, pole2_ratio, pole3_ratio, delay)

    def margin_gap(c2):
        return margin(values_for(crossing(c2), c2), icp, kvco, n, delay)[1] - target

    c2_plain = 1 / (w_pole2 * r1_start)
    low, high = 0.01 * c2_plain, 3 * c2_plain
    if margin_gap(low) < 0:
        raise ValueError("R3 and C3 load the filter too much to reach the ideal phase margin")
    c2 = brentq(margin_gap, low, high, xtol=1e-18)
    values = values_for(crossing(c2), c2)
    values["c3"] = c3
    values["load"] = load
    return values


# lf departs from the design for phase margin with the pump's and the VCO's real loads: C1 is the largest MIM
# pair, which moves the zero from 1.6 to 1.05 MHz, and the drawn C3 is cut from 88 to 45 fF
C1_SCALE = (75 / 60.7) ** 2
C3_CUT = 43.7e-15


def drawn():
    """The values that lf draws."""
    values = design()
    values["c1"] *= C1_SCALE
    values["c3"] -= C3_CUT
    return values


def loop_values(values):
    """The filter as the loop sees it, with the VCO's load added to C3."""
    out = {k: values[k] for k in ("r1", "c1", "c2", "r3", "c3")}
    out["c3"] = values["c3"] + values.get("load", 0.0)
    return out


def report(values, icp, kvco, n, f_ref, path_delay):
    delay = 0.5 / f_ref + path_delay
    loop = loop_values(values)
    rows = []
    for gain in GAINS:
        f_c, pm = margin(loop, icp, kvco, n, delay, gain)
        f_3db, peak = closed_loop(loop, icp, kvco, n, delay, gain)
        rows.append((gain, f_c, pm, f_3db, peak))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    for key, value in PLAN.items():
        parser.add_argument("--" + key.replace("_", "-"), type=float, default=value)
    parser.add_argument("--r1", type=float, help="check these values instead of designing")
    parser.add_argument("--c1", type=float)
    parser.add_argument("--c2", type=float)
    parser.add_argument("--r3", type=float)
    args = parser.parse_args(argv)

    given = [args.r1, args.c1, args.c2, args.r3]
    if any(v is not None for v in given):
        if any(v is None for v in given):
            parser.error("--r1, --c1, --c2 and --r3 go together")
        values = {"r1": args.r1, "c1": args.c1, "c2": args.c2, "r3": args.r3,
                  "c3": args.c3, "load": args.load}
        check_positive(**{k: values[k] for k in ("r1", "c1", "c2", "r3", "c3")})
    else:
        values = design(args.fc, args.zero_ratio, args.pole2_ratio, args.pole3_ratio, args.icp,
                        args.kvco, args.n, args.f_ref, args.path_delay, args.c3, args.load)

    print(f"r1_ohm = {values['r1']:.1f}")
    print(f"c1_pf = {values['c1'] * 1e12:.4f}")
    print(f"c2_pf = {values['c2'] * 1e12:.4f}")
    print(f"r3_ohm = {values['r3']:.1f}")
    print(f"c3_pf = {values['c3'] * 1e12:.4f}")
    print(f"load_pf = {values['load'] * 1e12:.4f}")
    print(f"zero_mhz = {1e-6 / (2 * math.pi * values['r1'] * values['c1']):.3f}")
    loss = reference_loss_db(values, args.fc, args.zero_ratio, args.pole2_ratio, args.pole3_ratio,
                             args.f_ref)
    print(f"reference_loss_db = {loss:.2f}")
    rows = report(values, args.icp, args.kvco, args.n, args.f_ref, args.path_delay)
    print("gain  crossover_mhz  pm_deg  closed_3db_mhz  peaking_db")
    for gain, f_c, pm, f_3db, peak in rows:
        print(f"{gain:4.2f}  {f_c / 1e6:13.3f}  {pm:6.2f}  {f_3db / 1e6:14.3f}  {peak:10.2f}")
    print(f"pm_min_deg = {min(r[2] for r in rows):.2f}")
    print(f"pm_max_deg = {max(r[2] for r in rows):.2f}")
    print(f"bw_mhz = {rows[1][1] / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
