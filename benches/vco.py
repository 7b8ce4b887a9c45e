#!/usr/bin/env python3
"""VCO testbench: tuning curves of the 16 bands over the tuning window, and block power."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice
import tuning

ROOT = Path(__file__).resolve().parent.parent
WINDOW = (0.30, 0.4375, 0.575, 0.7125, 0.85)
BANDS = 16

# trap at 1.5 ps keeps about 50 steps a cycle at 13.3 GHz
STEP = "1.5p"
SETTLE = "1.0n"
STOP = "1.9n"


def deck(band, vtunes):
    """One ngspice deck that runs every VTUNE point of one band in sequence."""
    level = spice.corner()
    vdd33, vdd = level["vdd33"], level["vdd"]
    bits = [vdd if band >> b & 1 else 0.0 for b in range(4)]
    lines = [f"* vco band {band}", spice.header(), spice.cells(["vco", "bias"]),
             (ROOT / "ip" / "coil.spice").read_text()]

    lines.append(f"""
xcoil tankp tankn vcc VSS coil
xvco tankp tankn vtune b0 b1 b2 b3 en vbn vbvar psp psn drp drn vcc vdd VSS vco
vcc vcc VSS {vdd33}
vdd vdd VSS {vdd}
ven en VSS {vdd}
vb0 b0 VSS {bits[0]}
vb1 b1 VSS {bits[1]}
vb2 b2 VSS {bits[2]}
vb3 b3 VSS {bits[3]}
vset vset VSS {vtunes[0]}
rset vset vtune 1k
ctune vtune VSS 1p
cw1 vtune VSS 20f $ wire
vss VSS 0 0
""")

    lines.append(f"""
xbias vbn ibcp vmid vbvar vcc_bias vdd_bias VSS bias
vcc_bias vcc_bias VSS {vdd33}
vdd_bias vdd_bias VSS {vdd}
* pump input copy, an estimate of its diode-connected mirror
xmcp ibcp ibcp VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ad=0.6p as=0.6p pd=4.6u ps=4.6u
cmid vmid VSS 0.5p
""")

    lines.append("""
* load estimates, prescaler and driver inputs
cps1 psp VSS 30f
cps2 psn VSS 30f
cdr1 drp VSS 50f
cdr2 drn VSS 50f
cw2 psp VSS 8f $ wire
cw3 psn VSS 8f $ wire
cw4 drp VSS 15f $ wire
cw5 drn VSS 15f $ wire

* small differential kick, so every point starts within a few cycles
.ic v(tankp)={top} v(tankn)={bottom}
.options method=trap
""".format(top=vdd33 + 0.05, bottom=vdd33 - 0.05))

    control = ["set wr_singlescale", "set wr_vecnames"]
    for i, v in enumerate(vtunes):
        control += [f"alter vset dc = {v}",
                    f"tran {STEP} {STOP} {SETTLE}",
                    f"wrdata point{i}.txt v(tankp)-v(tankn) i(vcc) i(vdd)",
                    "reset"]
    lines.append(".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return "\n".join(lines)


def measure(band, vtunes, name=None):
    """Frequency in GHz and VCO power in mW at each VTUNE of one band, at the present corner."""
    vtunes = [float(v) for v in vtunes]
    path = spice.folder(name or f"vco_band{band}")
    spice.run(deck(band, vtunes), path)
    level = spice.corner()
    freqs, powers = [], []
    for i in range(len(vtunes)):
        wave = spice.table(path / f"point{i}.txt")
        names = list(wave)
        freqs.append(tuning.frequency(wave["time"], wave[names[1]]) / 1e9)
        current = -(level["vdd33"] * wave[names[2]] + level["vdd"] * wave[names[3]])
        powers.append(tuning.average(wave["time"], current) * 1e3)
    return freqs, powers


def preset(band, target_ghz, name=None):
    """VTUNE that puts one band on the target at the present corner."""
    freqs, _ = measure(band, WINDOW, name)
    return tuning.vtune_for((list(WINDOW), freqs), target_ghz)


def main():
    curves, power = [], None
    for band in range(BANDS):
        freqs, powers = measure(band, WINDOW)
        curves.append((list(WINDOW), freqs))
        if band == BANDS // 2:
            power = powers[WINDOW.index(tuning.MID)]

    path = spice.folder("vco")
    tuning.write(path / "tuning.csv", curves)

    low, high = tuning.coverage(curves)
    print(f"cover_low_ghz = {low:.4f}")
    print(f"cover_high_ghz = {high:.4f}")
    print(f"overlap_pct = {100 * min(tuning.overlaps(curves)):.2f}")
    spans = tuning.spans(curves)
    print(f"span_steps = {min(spans):.3f}")
    for band, curve in enumerate(curves):
        low, high = tuning.edges(curve)
        print(f"band{band}_low_ghz = {low:.4f}")
        print(f"band{band}_high_ghz = {high:.4f}")
        print(f"band{band}_kvco_mhz_per_v = {1e3 * tuning.kvco(curve):.1f}")
        print(f"band{band}_span_steps = {spans[band]:.3f}")
    print(f"power_mw = {power:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
