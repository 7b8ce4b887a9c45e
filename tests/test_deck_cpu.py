import re
import resource
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r'^shell (python3 -c ".*")$', re.M)


def cpu_line(deck):
    found = LINE.findall((ROOT / "benches" / deck).read_text())
    assert len(found) == 1, f"{deck}: expected one CPU line"
    return found[0]


def test_pump_and_spur_decks_read_the_cpu_alike():
    assert cpu_line("pump.sp") == cpu_line("spur.sp")


def test_cpu_of_a_known_run(tmp_path):
    # an RC deck of a few seconds, whose CPU time the test process reads as its child's
    deck = "\n".join([
        "* cpu time", "r1 a 0 1k", "c1 a 0 1p", "i1 0 a sin(0 1m 1g)",
        ".control", "tran 0.1p 300n", "shell " + cpu_line("pump.sp"), ".endc", ".end", ""])
    (tmp_path / "cpu.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "cpu.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    printed = re.findall(r"^bench_cpu_s = ([0-9.]+)$", done.stdout, re.M)
    assert len(printed) == 1
    assert used > 1.0
    assert float(printed[0]) == pytest.approx(used, rel=0.15, abs=0.1)


def test_a_parent_that_is_not_ngspice_fails():
    code = cpu_line("spur.sp")[len('python3 -c "'):-1]
    done = subprocess.run(["python3", "-c", code], capture_output=True, text=True)
    assert done.returncode != 0
    assert "bench_cpu_s" not in done.stdout
