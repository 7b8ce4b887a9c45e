"""Lock transient of the loop bench as a small PNG: python3 tools/plot_lock.py RUN_FOLDER OUT.png"""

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


def main(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    loop = folder / "loop" if (folder / "loop").is_dir() else folder
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, label, style in (("settling", "settling run (transistor front end)", "-"),
                               ("transistor", "every block as transistors", "o"),
                               ("model", "behavioural loop", "--")):
        t, e = read(loop / f"{name}.csv")
        axis.plot((t - t[0]) * 1e9, e * 1e12, style, markersize=3, label=label)
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("time from the first valid FB edge (ns)")
    axis.set_ylabel("FB − REF (ps)")
    axis.set_title("lock transient at tt, N = 31 (schematic)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
