import ast
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import presets  # noqa: E402

# a bench is a script that signoff or a make target runs
SCRIPT = re.compile(r"benches/(\w+)\.py")


def bench_scripts(config, makefile):
    return set(SCRIPT.findall(config)) | set(SCRIPT.findall(makefile))


def imported(source):
    names = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names |= {alias.name.split(".")[0] for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            names.add(node.module.split(".")[0])
    return names


def crossings(files, scripts):
    """(file, bench) for every import of a bench script by another file."""
    found = []
    for path, source in files.items():
        for name in sorted(imported(source) & scripts):
            if name != Path(path).stem:
                found.append((path, name))
    return found


def test_no_bench_imports_another_bench():
    configs = "\n".join(path.read_text() for path in sorted((ROOT / "signoff").glob("*.toml")))
    scripts = bench_scripts(configs, (ROOT / "Makefile").read_text())
    assert {"vco", "prescaler", "loop", "model_bench", "pump_post", "spur_post", "logic", "ring_cover"} <= scripts
    files = {str(path.relative_to(ROOT)): path.read_text()
             for folder in ("benches", "model", "tools") for path in (ROOT / folder).glob("*.py")}
    assert crossings(files, scripts) == []


def test_a_planted_import_is_found():
    files = {"benches/step.py": "import spice\nfrom vco import measure\n", "benches/vco.py": "import oscillator\n"}
    assert crossings(files, {"vco", "loop"}) == [("benches/step.py", "vco")]


def test_garbled_source_fails():
    with pytest.raises(SyntaxError):
        imported("import (\n")


def test_bits_least_significant_first():
    assert presets.bits(0b1011, 4) == [1, 1, 0, 1]
    assert presets.bits(2, 3) == [0, 1, 0]
