"""Lock transient of the loop bench as a small PNG: python3 tools/plot_lock.py RUN_FOLDER OUT.png"""

import json
import math
import sys
from pathlib import Path

import numpy as np


def read(path):
    if not path.exists():
        raise SystemExit(f"plot_lock: missing {path}")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise SystemExit(f"plot_lock: garbled {path}")
    return data[:, 0], data[:, 1]


def read_step(path, times):
    """Time and size of the reference's step, which must fall inside the run."""
    if not path.exists():
        raise SystemExit(f"plot_lock: missing {path}")
    try:
        values = json.loads(path.read_text())
        at, size = float(values["step_at"]), float(values["step"])
    except (ValueError, KeyError, TypeError):
        raise SystemExit(f"plot_lock: garbled {path}") from None
    if not (math.isfinite(at) and math.isfinite(size) and size > 0 and times[0] < at < times[-1]):
        raise SystemExit(f"plot_lock: the step in {path} does not fall inside the transistor run")
    return at, size


def main(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    loop = folder / "loop" if (folder / "loop").is_dir() else folder
    t_tr, e_tr = read(loop / "transistor.csv")
    t_model, e_model = read(loop / "model.csv")
    t_settle, e_settle = read(loop / "settling.csv")
    at, size = read_step(loop / "model.json", t_tr)

    figure, (step_axis, settle_axis) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100,
                                                   gridspec_kw={"width_ratios": [1, 1.4]})

    # phase step, both runs from the transistor run's first valid FB edge
    origin = t_tr[0]
    step_axis.plot((t_tr - origin) * 1e9, e_tr * 1e12, "o", markersize=3, label="every block as transistors")
    step_axis.plot((t_model - origin) * 1e9, e_model * 1e12, "--", label="behavioural loop")
    step_axis.axvline((at - origin) * 1e9, color="grey", linestyle=":", linewidth=1)
    step_axis.annotate(f"REF delayed {size * 1e12:.0f} ps", xy=((at - origin) * 1e9, e_tr.max() * 1e12),
                       xytext=(4, -2), textcoords="offset points", fontsize=7, va="top")
    step_axis.axhline(0, color="grey", linewidth=0.5)
    step_axis.set_xlabel("time from the first valid FB edge (ns)")
    step_axis.set_ylabel("FB − REF (ps)")
    step_axis.set_title("reference phase step", fontsize=9)
    step_axis.legend(fontsize=7, loc="lower left")

    # settling run from its own start, without a step
    settle_axis.plot((t_settle - t_settle[0]) * 1e9, e_settle * 1e12, "-", color="tab:green")
    settle_axis.plot([0], [e_settle[0] * 1e12], "o", color="tab:green", markersize=4)
    settle_axis.annotate(f"start at {e_settle[0] * 1e12:+.0f} ps", xy=(0, e_settle[0] * 1e12),
                         xytext=(6, 0), textcoords="offset points", fontsize=7, va="center")
    settle_axis.axhline(0, color="grey", linewidth=0.5)
    settle_axis.set_xlabel("time from the settling run's start (ns)")
    settle_axis.set_title("settling run (transistor front end), no step", fontsize=9)

    figure.suptitle("lock transient at tt, N = 31 (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
