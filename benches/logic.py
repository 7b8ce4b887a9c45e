"""Logic bench: the self-checking testbench around the loop model and the reset test, in Icarus."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = {
    "logic_tb": ("failures", "checks"),
    "reset_tb": ("unknown_outputs",),
}


class BenchError(RuntimeError):
    pass


def figure(log, name):
    """The one integer that the log prints as 'name = N'."""
    found = re.findall(rf"^{name} = (\d+)\s*$", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def simulate(top, sources, folder):
    """Compile and run one testbench, returning its log."""
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise BenchError(f"{top} does not compile:\n{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    (folder / f"{top}.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"{top} stopped with exit code {run.returncode}:\n{log[-2000:]}")
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs")) / "logic"
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for top, names in BENCHES.items():
        log = simulate(top, RTL + [ROOT / "tests" / "logic" / f"{top}.sv"], folder)
        for line in log.splitlines():
            if line.startswith("FAIL") or line.startswith("unknown outputs"):
                print(line, file=sys.stderr)
        for name in names:
            figures[name] = figure(log, name)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
