"""Static phase error of the reference buffer, PFD and charge pump over the tuning window."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import phase  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 2.5e-9
VTUNE = (0.30, 0.575, 0.85)
CODE = 8
FB_DELAY = 0.49e-9
STEP = 10e-12
STOP = 40.6e-9
MEASURE_FROM = 28e-9
QUIET = 0.8e-9


def measure(t, ref, fb, out, vdd, start=MEASURE_FROM):
    """Mean REF to FB offset at the PFD and the change of OUT per cycle, after start."""
    edges_ref = phase.edges(t, ref, vdd / 2)
    edges_fb = phase.edges(t, fb, vdd / 2)
    edges_ref = edges_ref[edges_ref > start]
    if edges_ref.size < 3 or edges_fb.size < 3:
        raise ValueError("too few clock edges in the measured window")
    offsets = []
    for edge in edges_ref:
        nearest = edges_fb[np.argmin(np.abs(edges_fb - edge))]
        if abs(nearest - edge) > PERIOD / 2:
            raise ValueError("no feedback edge within half a period of a reference edge")
        offsets.append(nearest - edge)
    samples = np.interp(edges_ref - QUIET, t, out)
    step = (samples[-1] - samples[0]) / (samples.size - 1)
    return float(np.mean(offsets)), float(step)


def zero_offset(offsets, steps):
    """Offset of zero net charge, interpolated between the closest pair of runs that bracket it."""
    offsets = np.asarray(offsets, float)
    steps = np.asarray(steps, float)
    if offsets.size < 2 or steps.shape != offsets.shape or not np.all(np.isfinite(offsets + steps)):
        raise ValueError("need at least two runs, each with an offset and a charge")
    pairs = [(abs(offsets[i] - offsets[j]), i, j) for i in range(offsets.size) for j in range(offsets.size)
             if offsets[i] < offsets[j] and steps[i] <= 0 <= steps[j]]
    if any(offsets[i] > offsets[j] and steps[i] < 0 < steps[j] for i in range(offsets.size) for j in range(offsets.size)):
        raise ValueError("net charge falls as the feedback lags more")
    if not pairs:
        return near_zero(offsets, steps)
    _, i, j = min(pairs)
    if steps[j] == steps[i]:
        return float(offsets[i])
    return float(offsets[i] - steps[i] * (offsets[j] - offsets[i]) / (steps[j] - steps[i]))


def near_zero(offsets, steps, reach=5e-12):
    """Zero from the two runs of least charge when they fall on one side, within reach of the nearer."""
    i, j = np.argsort(np.abs(steps))[:2]
    if offsets[i] == offsets[j] or (steps[j] - steps[i]) / (offsets[j] - offsets[i]) <= 0:
        raise ValueError("no pair of runs brackets the zero of the net charge")
    root = offsets[i] - steps[i] * (offsets[j] - offsets[i]) / (steps[j] - steps[i])
    if abs(root - offsets[i]) > reach:
        raise ValueError("no pair of runs brackets the zero of the net charge")
    return float(root)


def worst(values):
    """The value of largest magnitude."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def deck(level, names):
    vdd = level["vdd"]
    bits = [(CODE >> k) & 1 for k in range(4)]
    codes = "\n".join(f"vi{k} i{k} 0 {b * vdd}" for k, b in enumerate(bits))
    if "lf" in names:
        load = "xlf out vtune 0 lf"
    else:
        load = "xload out 0 cap_cmim w=80e-6 l=80e-6"
    half = vdd / 2
    probe = f"""meas tran ra when v(ref)={half} rise=11
meas tran rb when v(ref)={half} rise=15
let from = ra - {PERIOD / 2}
meas tran fa when v(fb)={half} rise=1 td=$&from
let at1 = ra - {QUIET}
let at2 = rb - {QUIET}
meas tran va find v(out) at=$&at1
meas tran vb find v(out) at=$&at2"""
    runs = [f"""tran 12.5p 8n 0 12.5p
meas tran tref when v(ref)={half} rise=2
let from = tref - {PERIOD / 2}
meas tran tfb when v(fb)={half} rise=1 td=$&from
let centre = {FB_DELAY} - tfb + tref
set centre = "$&centre"
"""]
    k = 1
    for vt in VTUNE:
        runs.append(f"""alterparam vt = {vt}
let delay = $centre - {STEP}
alterparam dfb = $&delay
reset
tran 12.5p {STOP} 0 12.5p
wrdata run{k}.txt v(ref) v(fb) v(out)
{probe}
let offset1 = fa - ra
let step1 = vb - va
set offset1 = "$&offset1"
set step1 = "$&step1"

let delay = $centre + {STEP}
alterparam dfb = $&delay
reset
tran 12.5p {STOP} 0 12.5p
wrdata run{k + 1}.txt v(ref) v(fb) v(out)
{probe}
let offset2 = fa - ra
let step2 = vb - va
let slope = (step2 - $step1) / (offset2 - $offset1)
let root = $offset1 - $step1 / slope
if abs(root) > {2 * PERIOD / 5}
  let root = 0
end
set offset2 = "$&offset2"
set step2 = "$&step2"
let delay = $centre - {STEP} + root - $offset1
alterparam dfb = $&delay
reset
tran 12.5p {STOP} 0 12.5p
wrdata run{k + 2}.txt v(ref) v(fb) v(out)
{probe}
let offset3 = fa - ra
let step3 = vb - va
let other = $offset2
let charge = $step2
if step3 * $step1 < 0
  let other = $offset1
  let charge = $step1
end
let root = offset3 - step3 * (offset3 - other) / (step3 - charge)
if abs(root) > {2 * PERIOD / 5}
  let root = offset3
end
let delay = $centre - {STEP} + root - $offset1
alterparam dfb = $&delay
reset
tran 12.5p {STOP} 0 12.5p
wrdata run{k + 3}.txt v(ref) v(fb) v(out)""")
        k += 4
    control = "\n\n".join(runs)
    return f"""* pump static phase error
{spice.header()}
{spice.cells(names)}
.param vt={VTUNE[1]} dfb={FB_DELAY}
vdd vdd 0 {vdd}
vdd33 vdd33 0 {level["vdd33"]}
{codes}
vmid vmid 0 {{vt}}
* PRESET holds OUT until the PFD has seen its first REF edge, which comes late at slow corners
vpre preset 0 pwl(0 {vdd} 4.6n {vdd} 4.7n 0)

* reference from a 50 ohm sine source
vref sref 0 sin(0 0.3 400meg 0.25n 0 0)
rref sref refin 50
xrefbuf refin ref vdd 0 refbuf

* feedback through an inverter pair like the cml2cmos output
vfb sfb 0 pulse(0 {vdd} {{dfb}} 50p 50p 1.2n 2.5n)
rfb sfb f1 100
xf1n f2 f1 0 0 sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
xf1p f2 f1 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xf2n fb f2 0 0 sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xf2p fb f2 vdd vdd sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u

* div4 clock inputs
xlrn lr ref 0 0 sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xlrp lr ref vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
xlfn lf fb 0 0 sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xlfp lf fb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
cwref ref 0 15f $ wire
cwfb fb 0 15f $ wire

* pump bias through a mirror, as the bias block gives it
ibias vdd ib 50u
xm1 ib ib 0 0 sg13_lv_nmos w=20u l=4u ad=5.8p as=5.8p pd=40.6u ps=40.6u
xm2 pm ib 0 0 sg13_lv_nmos w=20u l=4u ad=5.8p as=5.8p pd=40.6u ps=40.6u
xm3 pm pm vdd vdd sg13_lv_pmos w=40u l=4u ad=11.6p as=11.6p pd=80.6u ps=80.6u
xm4 ibcp pm vdd vdd sg13_lv_pmos w=40u l=4u ad=11.6p as=11.6p pd=80.6u ps=80.6u

xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb i0 i1 i2 i3 preset vmid ibcp out vdd33 vdd 0 cp
{load}
cwup up 0 5f $ wire
cwdn dn 0 5f $ wire
cwout out 0 10f $ wire

.options method=trap itl1=1000 itl6=200
.control
set wr_singlescale
set wr_vecnames
option numdgt=8

{control}
.endc
.end
"""


def report(path, vdd):
    """Print the zero-charge offset at each tuning voltage and the worst magnitude."""
    errors = []
    for n, vt in enumerate(VTUNE):
        offsets, steps = [], []
        for k in range(4 * n + 1, 4 * n + 5):
            wave = spice.table(path / f"run{k}.txt")
            columns = list(wave)
            offset, step = measure(*(wave[c] for c in columns[:4]), vdd)
            offsets.append(offset)
            steps.append(step)
        # The charge is not linear in the offset near the window edges, so the zero is taken
        # from the closest pair of runs on either side of it rather than from a fit.
        error = zero_offset(offsets, steps)
        errors.append(error)
        print(f"static_error_ps_{int(round(vt * 1000))}mv = {error * 1e12:.3f}")
    print(f"static_error_ps = {abs(worst(errors)) * 1e12:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--capacitor", action="store_true", help="load OUT with 9.6 pF in place of the loop filter")
    args = parser.parse_args()

    level = spice.corner()
    names = ["refbuf", "pfd", "cp"]
    if (ROOT / "ip" / "lf.spice").exists() and not args.capacitor:
        names.append("lf")
    name = "pump_capacitor" if args.capacitor else "pump"
    path = spice.folder(name + (f"_{level['seed']}" if level["seed"] else ""))
    for old in path.glob("run*.txt"):
        old.unlink()
    spice.run(deck(level, names), path)
    report(path, level["vdd"])


if __name__ == "__main__":
    main()
