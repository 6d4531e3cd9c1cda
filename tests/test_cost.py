"""The cost table (bandboost.cost) and flow/run.sh's cost line."""
from __future__ import annotations

import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from bandboost import cost

ROOT = Path(__file__).resolve().parent.parent

# A configuration of signoff's shape (tests/cases/cost: a bench read at every corner and at ss alone,
# a no_corners bench read at tt, a fault at an ss row, a fault at a tt row), shared with test_ci_cost.
CASES = ROOT / "tests" / "cases" / "cost"
LIMITS = (CASES / "t.limits.toml").read_text()
CONFIG = (CASES / "t.toml").read_text()

# (run-folder log, wall_s, cpu_s): unequal values, so that a sum or a swapped column shows
LOGS = {
    "spec/blocks/tt/command.log": (100.0, 300.0),
    "spec/blocks/ss/command.log": (120.0, 410.5),
    "spec/blocks/ff/command.log": (90.0, 250.0),
    "spec/logic/tt/command.log": (60.0, 200.25),
    "faults/tail_short/run/spec/blocks/ss/command.log": (130.0, 400.0),
    "faults/count_cleared/run/spec/logic/tt/command.log": (70.0, 210.0),
}


REPORT = {"verdict": "PASS", "checks": {"spec": {"status": "pass", "seconds": 4810.4},
                                         "faults": {"status": "pass", "seconds": 1130.6}}}


def make_project(tmp_path: Path, logs=LOGS, skip=(), text=None, report=REPORT) -> tuple[Path, Path]:
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "t.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "t.toml").write_text(CONFIG)
    run = tmp_path / "build" / "signoff" / "t"
    if report is not None:
        run.mkdir(parents=True)
        (run / "report.json").write_text(report if isinstance(report, str) else json.dumps(report))
    for rel, (wall, cpu) in logs.items():
        if rel in skip:
            continue
        p = run / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        body = (text or {}).get(rel, f"row = 1\n# cost: wall_s={wall:.2f} cpu_s={cpu:.2f}\n")
        p.write_text("figure = 3.5\n# a comment\n" + body)
    return tmp_path, run


def table_of(tmp_path, **kw):
    root, run = make_project(tmp_path, **kw)
    cfg = cost.load_config("signoff/t.toml", root)
    return cost.build_table(cfg, run)


# ---- the line ------------------------------------------------------------------------------------

def test_parse_known_line():
    c = cost.parse_text("a = 1\n# cost: wall_s=12.5 cpu_s=40.25\n")
    assert (c.wall_s, c.cpu_s) == (12.5, 40.25)
    c = cost.parse_text("# cost: wall_s=3 cpu_s=7\n")  # integers, the columns not swapped
    assert (c.wall_s, c.cpu_s) == (3.0, 7.0)


def test_format_round_trip():
    line = cost.format_line(61.234, 190.5)
    assert line == "# cost: wall_s=61.23 cpu_s=190.50"
    assert cost.parse_text(line) == cost.Cost(61.23, 190.5)
    with pytest.raises(cost.CostError):
        cost.format_line(-1.0, 2.0)
    with pytest.raises(cost.CostError):
        cost.format_line(1.0, float("nan"))


@pytest.mark.parametrize("line", [
    "# cost: wall_s=12 cpu=3",
    "# cost: wall_s=abc cpu_s=1",
    "# cost: wall_s=-1 cpu_s=1",
    "# cost: cpu_s=1 wall_s=2",
    "# cost: wall_s=1 cpu_s=nan",
    "#cost: wall_s=1 cpu_s=2",
    "# cost: unreadable output of times",
])
def test_garbled_line_fails(line):
    with pytest.raises(cost.CostError, match="garbled"):
        cost.parse_text(f"x = 1\n{line}\n", "log")


def test_no_line_fails():
    with pytest.raises(cost.CostError, match="no cost line"):
        cost.parse_text("x = 1\n# costs nothing said\n")
    with pytest.raises(cost.CostError, match="no cost line"):
        cost.parse_text("")


def test_two_lines_fail():
    with pytest.raises(cost.CostError, match="2 cost lines"):
        cost.parse_text("# cost: wall_s=1 cpu_s=2\n# cost: wall_s=1 cpu_s=2\n")


def test_missing_log_fails(tmp_path):
    with pytest.raises(cost.CostError, match="no such log"):
        cost.read_log(tmp_path / "command.log")


def test_process_line_counts_a_waited_child():
    start = time.monotonic()
    before = cost.process_cpu_s()
    subprocess.run([sys.executable, "-c",
                    "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.4: pass"],
                   check=True)
    c = cost.parse_text(cost.process_line(start))
    # the child burned 0.4 s of its own CPU (plus its start-up); not half of it, nor ten times
    assert 0.38 <= c.cpu_s - before <= 2.0
    assert c.wall_s >= 0.4


# ---- the configuration and the expected logs -----------------------------------------------------

def test_expected_runs(tmp_path):
    root, run = make_project(tmp_path)
    cfg = cost.load_config("signoff/t.toml", root)
    assert cfg.name == "t" and cfg.benches == ["blocks", "logic"]
    got = [(e.stage, e.bench, e.corner, str(e.log)) for e in cost.expected_runs(cfg)]
    assert got == [
        ("spec", "blocks", "tt", "spec/blocks/tt/command.log"),
        ("spec", "blocks", "ss", "spec/blocks/ss/command.log"),
        ("spec", "blocks", "ff", "spec/blocks/ff/command.log"),
        ("spec", "logic", "tt", "spec/logic/tt/command.log"),
        ("fault tail_short", "blocks", "ss", "faults/tail_short/run/spec/blocks/ss/command.log"),
        ("fault count_cleared", "logic", "tt", "faults/count_cleared/run/spec/logic/tt/command.log"),
    ]
    # a fault at a row judged at every corner reruns its bench at every corner
    (root / "signoff" / "t.toml").write_text(CONFIG + '[[fault]]\npatch = "tests/faults/slow_one.patch"\nfails = "spec:zout"\n')
    cfg = cost.load_config("signoff/t.toml", root)
    every = [(e.stage, e.corner) for e in cost.expected_runs(cfg) if e.stage == "fault slow_one"]
    assert every == [("fault slow_one", "tt"), ("fault slow_one", "ss"), ("fault slow_one", "ff")]


def test_fault_without_a_bench_row_fails(tmp_path):
    root, _ = make_project(tmp_path)
    (root / "signoff" / "t.toml").write_text(CONFIG + '[[fault]]\nname = "own"\ncommand = "make x"\nsays = "x"\nfails = "goals"\n')
    cfg = cost.load_config("signoff/t.toml", root)
    with pytest.raises(cost.CostError, match="own"):
        cost.expected_runs(cfg)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(cost.CostError, match="no configuration file"):
        cost.load_config("signoff/none.toml", tmp_path)


# ---- the table -----------------------------------------------------------------------------------

def test_known_log_set(tmp_path):
    t = table_of(tmp_path)
    assert t.errors == []
    assert [e.cost for e in t.entries] == [cost.Cost(*v) for v in LOGS.values()]
    assert t.total("spec") == cost.Cost(370.0, 1160.75)
    assert t.total("fault ") == cost.Cost(200.0, 610.0)
    assert t.total() == cost.Cost(570.0, 1770.75)
    out = cost.render(t, ci_start=1000.0, now=1000.0 + 5400.0)
    assert "spec stage, sum" in out and "1160.8" in out and "610.0" in out and "1770.8" in out
    assert "total CPU over 2 cores: 885 s (14.8 min)" in out
    assert "CI wall from .ci/run's start: 5400 s (90.0 min)" in out
    assert "spec 4810 s (80.2 min), faults 1131 s (18.8 min)" in out
    row = next(line for line in out.splitlines() if line.startswith("fault tail_short"))
    assert row.split()[-3:] == ["ss", "130.0", "400.0"]  # wall, then CPU


def test_missing_log_in_run_fails(tmp_path, capsys):
    root, run = make_project(tmp_path, skip=("faults/tail_short/run/spec/blocks/ss/command.log",))
    rc = cost.main(["signoff/t.toml", "--root", str(root)])
    out = capsys.readouterr().out
    assert rc == 1
    assert "missing" in out and "no such log" in out and "1 of 6 bench runs have no cost figure" in out
    # the others still counted
    assert "total CPU over 2 cores: 685 s" in out


@pytest.mark.parametrize("body,match", [
    ("row = 1\n", "no cost line"),
    ("# cost: wall_s=1.0 cpu=2.0\n", "garbled"),
    ("# cost: wall_s=1 cpu_s=2\nx = 1\n# cost: wall_s=1 cpu_s=2\n", "2 cost lines"),
])
def test_bad_log_in_run_fails(tmp_path, capsys, body, match):
    rel = "spec/logic/tt/command.log"
    root, _ = make_project(tmp_path, text={rel: body})
    rc = cost.main(["signoff/t.toml", "--root", str(root)])
    out = capsys.readouterr().out
    assert rc == 1 and match in out and rel in out


@pytest.mark.parametrize("report,match", [
    (None, "no such report"),
    ("{not json", "unreadable report"),
    ({"checks": {"spec": {"seconds": 10.0}}}, "no wall time of the faults stage"),
    ({"checks": {"spec": {"seconds": "ten"}, "faults": {"seconds": 5.0}}}, "no wall time of the spec stage"),
])
def test_bad_report_fails(tmp_path, capsys, report, match):
    root, _ = make_project(tmp_path, report=report)
    rc = cost.main(["signoff/t.toml", "--root", str(root)])
    out = capsys.readouterr().out
    assert rc == 1 and match in out
    assert "bench runs have no cost figure" not in out  # every bench log was read


def test_log_not_in_configuration_is_counted(tmp_path):
    logs = dict(LOGS) | {"spec/flow/tt/command.log": (10.0, 20.0)}
    t = table_of(tmp_path, logs=logs)
    extra = [e for e in t.entries if e.extra]
    assert [(e.run.bench, e.cost) for e in extra] == [("flow", cost.Cost(10.0, 20.0))]
    assert t.total().cpu_s == 1790.75


def test_no_run_folder_fails(tmp_path, capsys):
    root, run = make_project(tmp_path, logs={}, report=None)
    rc = cost.main(["signoff/t.toml", "--root", str(root), "--run", str(root / "nowhere")])
    assert rc == 1 and "no run folder" in capsys.readouterr().err


def test_project_configuration_reads():
    """The project's own configuration names a bench row for every fault it runs."""
    cfg = cost.load_config("signoff/bandboost.toml", ROOT)
    runs = cost.expected_runs(cfg)
    assert {e.bench for e in runs if e.stage == "spec"} >= {"blocks", "lane", "logic", "flow"}


# ---- flow/run.sh's cost line ---------------------------------------------------------------------

def test_flow_script_prints_cost_line_with_children(tmp_path):
    """A stand-in flow (a Makefile whose finish target burns 0.5 s of CPU in a child, and whose report
    is missing, so the script fails): the last line is the cost line, the child's CPU is in it, and
    the script's failure is kept."""
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "burn.py").write_text("import time\nt = time.process_time()\nwhile time.process_time() - t < 0.5:\n    pass\n")
    (home / "Makefile").write_text(f"finish:\n\t{sys.executable} {home / 'burn.py'}\nrun:\n\t@true\n")
    env = dict(os.environ, FLOW_HOME=str(home), OPENROAD_EXE="true")
    env.pop("SIGNOFF_DIR", None)
    p = subprocess.run([str(ROOT / "flow" / "run.sh"), str(tmp_path / "work")], env=env,
                       capture_output=True, text=True, timeout=120)
    assert p.returncode != 0
    lines = p.stdout.strip().splitlines()
    c = cost.parse_text(lines[-1], "flow/run.sh")
    assert lines[-1].startswith("# cost:")
    assert 0.45 <= c.cpu_s <= 5.0
    assert c.wall_s >= 0.45


def test_flow_script_usage_error_still_prints_cost_line():
    p = subprocess.run([str(ROOT / "flow" / "run.sh"), "a", "b"], capture_output=True, text=True, timeout=30)
    assert p.returncode == 2
    cost.parse_text(p.stdout.strip().splitlines()[-1])
