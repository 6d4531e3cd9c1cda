"""The benches as one package: every bench module imports as benches.*, none under its bare name, and
importing the lane bench runs through no import circle. Each check runs in a fresh interpreter whose
path holds the repository root only (no benches folder), so a bare import fails there instead of
finding a second copy of a module and its state."""
from __future__ import annotations

import ast
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


def bench_modules() -> list[str]:
    """Every module under benches/ by its package name (benches.blocks.drv_bench, ...)."""
    names = []
    for path in sorted(BENCHES.rglob("*.py")):
        parts = path.relative_to(ROOT).with_suffix("").parts
        names.append(".".join(parts[:-1] if parts[-1] == "__init__" else parts))
    return names


MODULES = bench_modules()
BARE = sorted({name.rsplit(".", 1)[-1] for name in MODULES if name.count(".") >= 1})
SCRIPTS = sorted(str(p.relative_to(ROOT)) for p in BENCHES.rglob("*.py") if 'if __name__ == "__main__":' in p.read_text())

# The probe: a meta-path finder wraps each bench module's execution to keep the stack of bench modules
# being executed, and builtins.__import__ notes any import, made while a bench module executes, of a
# bench module still on that stack (an import circle: Python would hand back the half-made module).
PROBE = r"""
import builtins, importlib, importlib.abc, importlib.machinery, json, sys
sys.path.insert(0, ROOT)
executing, circles = [], []

class Tracer(importlib.abc.MetaPathFinder):
    def find_spec(self, name, path, target=None):
        if name != "benches" and not name.startswith("benches."):
            return None
        spec = importlib.machinery.PathFinder.find_spec(name, path)
        if spec is None or spec.loader is None:
            return spec
        real_exec = spec.loader.exec_module

        def exec_module(module, _name=name, _real=real_exec):
            executing.append(_name)
            try:
                _real(module)
            finally:
                executing.pop()

        spec.loader.exec_module = exec_module
        return spec

sys.meta_path.insert(0, Tracer())
real_import = builtins.__import__

def traced(name, globals=None, locals=None, fromlist=(), level=0):
    if level == 0 and executing:
        for wanted in [name] + [f"{name}.{item}" for item in (fromlist or ())]:
            if wanted in executing:
                circles.append(f"{executing[-1]} imports {wanted} while {wanted} is being executed "
                               f"(stack {' > '.join(executing)})")
    return real_import(name, globals, locals, fromlist, level)

builtins.__import__ = traced
failed = {}
for name in MODULES:
    try:
        importlib.import_module(name)
    except Exception as error:
        failed[name] = f"{type(error).__name__}: {error}"
half = [n for n, m in sys.modules.items()
        if (n == "benches" or n.startswith("benches.")) and getattr(getattr(m, "__spec__", None), "_initializing", False)]
print(json.dumps({"failed": failed, "circles": circles, "half": half,
                  "bare": sorted(set(sys.modules) & set(BARE)),
                  "benches": sorted(n for n in sys.modules if n == "benches" or n.startswith("benches."))}))
"""


def probe(modules: list[str], tmp_path: Path) -> dict:
    code = f"ROOT = {str(ROOT)!r}\nMODULES = {modules!r}\nBARE = {BARE!r}\n" + PROBE
    done = subprocess.run([sys.executable, "-c", code], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout.strip().splitlines()[-1])


def test_the_modules_are_found():
    """The walk finds the benches' modules and their bare names (else the checks below check nothing)."""
    for name in ("benches", "benches.blocks", "benches.logic", "benches.lane", "benches.lane_deck",
                 "benches.model_bench", "benches.blocks.drv_bench", "benches.logic.logic_bench"):
        assert name in MODULES
    assert {"drv_bench", "logic_bench", "lane_deck", "model_bench", "term_bench"} <= set(BARE)
    assert "benches/lane.py" in SCRIPTS and "benches/blocks/drv_bench.py" in SCRIPTS


def test_every_bench_module_imports_through_the_package(tmp_path):
    out = probe(MODULES, tmp_path)
    assert out["failed"] == {}
    assert out["bare"] == [], f"bench modules loaded under a bare name: {out['bare']}"
    assert out["circles"] == []
    assert out["half"] == []
    assert set(MODULES) <= set(out["benches"])


def test_the_lane_bench_imports_without_a_circle(tmp_path):
    out = probe(["benches.lane"], tmp_path)
    assert out["failed"] == {}
    assert out["circles"] == [] and out["half"] == [] and out["bare"] == []
    assert "benches.lane_deck" in out["benches"]


def test_the_probe_sees_a_circle_and_a_bare_name(tmp_path):
    """The probe itself, on a made-up package with a circle (a imports b, b imports a at module level)
    and a module that is also imported under its bare name: both must be seen."""
    pkg = tmp_path / "root" / "benches"
    (pkg / "blocks").mkdir(parents=True)
    (pkg / "__init__.py").write_text("")
    (pkg / "blocks" / "__init__.py").write_text("")
    (pkg / "blocks" / "a.py").write_text("from benches.blocks import b\n")
    (pkg / "blocks" / "b.py").write_text("from benches.blocks import a\nimport sys\n"
                                          f"sys.path.insert(0, {str(pkg / 'blocks')!r})\nimport c\n")
    (pkg / "blocks" / "c.py").write_text("X = 1\n")
    code = (f"ROOT = {str(tmp_path / 'root')!r}\nMODULES = ['benches.blocks.a', 'benches.blocks.c']\n"
            f"BARE = ['a', 'b', 'c']\n" + PROBE)
    done = subprocess.run([sys.executable, "-c", code], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    out = json.loads(done.stdout.strip().splitlines()[-1])
    assert out["failed"] == {}
    assert len(out["circles"]) == 1 and "benches.blocks.b imports benches.blocks.a" in out["circles"][0]
    assert out["bare"] == ["c"]


def bare_imports(path: Path) -> list[str]:
    """Imports in a file, at module level or in a function, of a bench module by its bare name."""
    found = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found += [a.name for a in node.names if a.name in BARE]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module in BARE:
            found.append(node.module)
    return found


@pytest.mark.parametrize("path", sorted(p.relative_to(ROOT) for folder in ("benches", "bandboost", "flow", "tests")
                                        for p in (ROOT / folder).rglob("*.py")), ids=str)
def test_no_bare_bench_import_anywhere(path):
    """Function-level imports run only when their function does: the source itself must name the package."""
    assert bare_imports(ROOT / path) == []


def test_bare_imports_are_seen(tmp_path):
    f = tmp_path / "x.py"
    f.write_text("from benches.blocks import drv_bench\ndef f():\n    import term_bench\n    from lane_deck import X\n")
    assert bare_imports(f) == ["term_bench", "lane_deck"]


@pytest.mark.parametrize("script", SCRIPTS)
def test_each_script_starts(script, tmp_path):
    """Each bench script run by its path (as signoff and the Makefile run them) starts: its --help."""
    done = subprocess.run([sys.executable, str(ROOT / script), "--help"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert "usage:" in done.stdout
