"""Running ngspice for the command benches, inside or outside signoff."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"

# typical corner, for runs made outside signoff
TYPICAL = {
    "corner": "tt", "process": "tt", "res": "typ", "cap": "typ", "hbt": "typ",
    "vdd": 1.2, "vdd33": 3.3, "temp": 27.0, "seed": "",
}


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff set, or typical."""
    if "SIGNOFF_CORNER" not in os.environ:
        return dict(TYPICAL)
    get = os.environ.get
    return {
        "corner": get("SIGNOFF_CORNER"), "process": get("SIGNOFF_PROCESS"),
        "res": get("SIGNOFF_RES"), "cap": get("SIGNOFF_CAP"), "hbt": get("SIGNOFF_HBT"),
        "vdd": float(get("SIGNOFF_VDD")), "vdd33": float(get("SIGNOFF_VDD33")),
        "temp": float(get("SIGNOFF_TEMP")), "seed": get("SIGNOFF_SEED", ""),
    }


def header(temp=None):
    """Model and corner lines for a deck, with the die at temp when one is given."""
    text = corner_header()
    if temp is None:
        return text
    line = f".temp {temp:g}"
    if re.search(r"^\.temp\b.*$", text, re.I | re.M):
        return re.sub(r"^\.temp\b.*$", line, text, flags=re.I | re.M)
    return text.rstrip("\n") + "\n" + line + "\n"


def corner_header():
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    c = TYPICAL
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerMOShv.lib mos_tt",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".lib {MODELS}/cornerHBT.lib hbt_typ",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param vdd33={c['vdd33']}",
        "",
    ])


# blocks taken from ip/ even when signoff gives a netlist. The drawn prescaler's own configuration lists the
# prescaler alone, and its bench runs the VCO's deck on these schematics for the tank swing.
FIXTURES = set()


def cells(names):
    """Subcircuit text of the named blocks: signoff's netlist when it runs us, else ip/."""
    if not os.environ.get("SIGNOFF_NETLIST"):
        return "\n".join((ROOT / "ip" / f"{name}.spice").read_text() for name in names)
    fixtures = [(ROOT / "ip" / f"{name}.spice").read_text() for name in names if name in FIXTURES]
    return "\n".join([inline(Path(os.environ["SIGNOFF_NETLIST"]).read_text()), *fixtures])


def inline(text):
    """Netlist text with each .include replaced by the file's own text. signoff includes a block given by its
    netlist key rather than copying it, and the benches read the subcircuits from the text."""
    def read(match):
        path = Path(match.group(1))
        if not path.is_file():
            raise SimulationError(f"the netlist includes {path}, which is not there")
        return path.read_text()

    return re.sub(r'^\.include\s+"?([^"\n]+?)"?\s*$', read, text, flags=re.I | re.M)


def give_way():
    """Lower this bench's priority. The loop bench is the longest run in CI, so the block benches
    leave it the cores that it needs."""
    os.nice(10)


def jobs():
    """ngspice runs that a bench may keep going at once: CLOCKGEN_JOBS where the Makefile or CI sets it
    for benches that run side by side, else one, and never more than the cores that this process may use."""
    text = os.environ.get("CLOCKGEN_JOBS", "1")
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"CLOCKGEN_JOBS is {text!r}, not a whole number of at least 1")
    return min(int(text), len(os.sched_getaffinity(0)))


def folder(name):
    """A run folder of its own, under signoff's when it runs us."""
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs"))
    path = base / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def spiceinit(path):
    text = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    text = text.replace("$PDK_ROOT/$PDK", str(KIT)).replace("$PDK_ROOT", str(KIT.parent))
    (path / ".spiceinit").write_text(text + "\nset num_threads=1\n")


FATAL = re.compile(r"^(error|fatal)|simulation interrupted|timestep too small|"
                   r"could not find a valid modelname|unknown subckt|no such vector", re.I | re.M)


def run(deck, path, minutes=30, name="deck.sp"):
    """Run one deck in batch mode in its folder and return its output."""
    path = Path(path)
    path.mkdir(parents=True, exist_ok=True)
    spiceinit(path)
    (path / name).write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=path, env=env, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path / name}: time-out after {minutes} min") from None
    log = done.stdout + done.stderr
    (path / (name + ".log")).write_text(log)
    if done.returncode != 0 or FATAL.search(log):
        bad = FATAL.search(log)
        raise SimulationError(f"{path / name}: ngspice failed (exit {done.returncode})"
                              + (f": {bad.group(0)}" if bad else ""))
    return log


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(log):
    """The 'name = value' lines of a log, as floats."""
    found = {}
    for line in log.splitlines():
        match = re.match(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def table(path):
    """Columns of an ngspice wrdata file (with wr_singlescale and wr_vecnames)."""
    import numpy as np
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"{path}: missing or empty waveform file")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise SimulationError(f"{path}: garbled waveform file")
    return {name: data[:, i] for i, name in enumerate(names)}
