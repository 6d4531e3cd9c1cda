"""make ci-cost (bandboost.ci_cost) on a made-up run folder with known figures: the shares add to
100 %, each is its run's CPU over the total, the sums by bench and stage, the 2-core figure is the
total over 2, the per-run CPU lines summed by sub-folder largest first (unequal values in both
orders), and a garbled or missing cost line, a garbled or doubled per-run line, or a missing run
folder fails."""
from __future__ import annotations

import json
import re
import subprocess
from pathlib import Path

import pytest

from bandboost import ci_cost, cost

ROOT = Path(__file__).resolve().parent.parent

# the cost tables' made-up configuration (tests/cases/cost, as tests/test_cost.py reads it): its first
# fault is named by its patch, tail_short
CASES = ROOT / "tests" / "cases" / "cost"
LIMITS = (CASES / "t.limits.toml").read_text()
CONFIG = (CASES / "t.toml").read_text()
# (log, cpu_s): a total of 2000 s, so that each share is a round figure
LOGS = {
    "spec/blocks/tt/command.log": 500.0,     # 25 %
    "spec/blocks/ss/command.log": 300.0,     # 15 %
    "spec/blocks/ff/command.log": 200.0,     # 10 %
    "spec/logic/tt/command.log": 400.0,      # 20 %
    "faults/tail_short/run/spec/blocks/ss/command.log": 400.0,    # 20 %
    "faults/count_cleared/run/spec/logic/tt/command.log": 200.0,  # 10 %
}
# the ngspice logs of spec/blocks/ss, each with its run's own CPU: drv/boost_1 holds two runs
# (80 + 19.5 = 99.5 s), drv/boost_0 one of 120.5 s, rcal one of 10 s, and one log with no line
RUN_LOGS = {
    "spec/blocks/ss/drv/boost_0/drv_boost.log": 120.5,
    "spec/blocks/ss/drv/boost_1/drv_boost.log": 80.0,
    "spec/blocks/ss/drv/boost_1/drv_headroom.log": 19.5,
    "spec/blocks/ss/rcal/rcal_rep_dc.log": 10.0,
    "spec/blocks/ss/logic/sim.log": None,
    # a fault's rerun in its copy: the larger part sorts after the smaller by name
    "faults/tail_short/run/spec/blocks/ss/a_small/x.log": 5.0,
    "faults/tail_short/run/spec/blocks/ss/z_large/x.log": 50.0,
}
REPORT = {"verdict": "PASS", "checks": {"spec": {"status": "pass", "seconds": 900.0},
                                         "faults": {"status": "pass", "seconds": 300.0}}}


def ngspice_log(cpu: float | None) -> str:
    text = "Circuit: a deck\nswing = 0.31\n\n* stderr:\nNote: no compatibility mode\n"
    return text + (f"* cpu_s: {cpu:.3f}\n" if cpu is not None else "")


def make_run(tmp_path: Path, logs=LOGS, run_logs=RUN_LOGS, texts=None) -> tuple[Path, Path]:
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "t.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "t.toml").write_text(CONFIG)
    run = tmp_path / "run"
    run.mkdir()
    (run / "report.json").write_text(json.dumps(REPORT))
    for rel, cpu in logs.items():
        p = run / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(f"figure = 1\n# cost: wall_s={cpu / 2:.2f} cpu_s={cpu:.2f}\n")
    for rel, cpu in run_logs.items():
        p = run / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(ngspice_log(cpu))
    for rel, text in (texts or {}).items():
        p = run / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
    return tmp_path, run


def table_of(root: Path, run: Path) -> cost.Table:
    return cost.build_table(cost.load_config("signoff/t.toml", root), run)


def test_each_runs_share_is_its_cpu_over_the_total_and_they_add_to_100(tmp_path):
    root, run = make_run(tmp_path)
    shares = ci_cost.run_shares(table_of(root, run))
    got = {e.run.log.as_posix(): pct for e, pct in shares}
    want = {rel: 100.0 * cpu / 2000.0 for rel, cpu in LOGS.items()}
    assert got == pytest.approx(want, abs=1e-9)
    assert got["spec/blocks/tt/command.log"] == pytest.approx(25.0)
    assert sum(got.values()) == pytest.approx(100.0, abs=1e-9)


def test_bench_and_stage_sums(tmp_path):
    root, run = make_run(tmp_path)
    table = table_of(root, run)
    benches = {s.label: (s.cpu_s, s.share_pct) for s in ci_cost.bench_shares(table)}
    assert benches == {"spec  blocks": pytest.approx((1000.0, 50.0)), "spec  logic": pytest.approx((400.0, 20.0)),
                       "fault tail_short  blocks": pytest.approx((400.0, 20.0)),
                       "fault count_cleared  logic": pytest.approx((200.0, 10.0))}
    stages = {s.label: (s.cpu_s, s.share_pct) for s in ci_cost.stage_shares(table)}
    assert stages == {"spec stage": pytest.approx((1400.0, 70.0)), "faults stage": pytest.approx((600.0, 30.0))}


def test_the_printout_two_core_figure_and_parts(tmp_path):
    root, run = make_run(tmp_path)
    text, code = ci_cost.report(Path("signoff/t.toml"), run, root)
    assert code == 0, text
    assert "total CPU over 2 cores: 1000 s (16.7 min), what a 2-core machine would take" in text
    assert re.search(r"^spec +blocks +tt +500\.0 +25\.0%$", text, re.M)
    assert re.search(r"^total +2000\.0 +100\.0%$", text, re.M)
    # blocks at ss: 230 s of ngspice in 4 runs, 76.7 % of its 300 s; boost_0 (120.5) before boost_1 (99.5)
    assert "-- spec blocks ss (spec/blocks/ss): 4 runs with a CPU line, 230.0 s, 76.7 % of the bench run's 300.0 s" in text
    block = text.split("-- spec blocks ss", 1)[1].split("--", 1)[0]
    rows = [line.split() for line in block.splitlines()[1:] if line.startswith("   ") and "runs" in line
            and not line.strip().startswith(("by", "("))]
    assert [(r[0], r[1], r[3]) for r in rows] == [("drv/boost_0", "1", "120.5"), ("drv/boost_1", "2", "99.5"),
                                                  ("rcal", "1", "10.0")]
    assert "by first folder: drv 220.0 s (3), rcal 10.0 s (1)" in text
    # the fault's copy: the larger part first though its name sorts after the smaller's
    fault = text.split("-- fault tail_short blocks ss", 1)[1]
    assert fault.index("z_large") < fault.index("a_small")
    assert "no per-run CPU line in the ngspice logs of: spec blocks tt, spec blocks ff" in text


def test_parts_keep_the_top_n(tmp_path):
    root, run = make_run(tmp_path)
    parts = ci_cost.bench_parts(run / "spec/blocks/ss")
    assert [p.folder for p in parts.parts] == ["drv/boost_0", "drv/boost_1", "rcal"]
    assert parts.cpu_s == pytest.approx(230.0) and parts.runs == 4
    text, _ = ci_cost.render_parts(table_of(root, run), top=2)
    block = text.split("-- spec blocks ss", 1)[1].split("--", 1)[0]
    assert "drv/boost_1" in block and "   rcal" not in block
    assert "(1 more folders, 1 runs, 10.0 s)" in block


@pytest.mark.parametrize("line", ["* cpu_s: abc", "* cpu_s 12.0", "* cpu_s: -3", "*cpu_s: 4", "* cpu_s: 1e3"])
def test_a_garbled_per_run_line_fails(tmp_path, line):
    root, run = make_run(tmp_path, texts={"spec/blocks/tt/drv/x.log": f"a = 1\n{line}\n"})
    text, code = ci_cost.report(Path("signoff/t.toml"), run, root)
    assert code == 1
    assert "garbled per-run CPU line" in text and "drv/x.log" in text


def test_two_per_run_lines_in_one_log_fail():
    with pytest.raises(ci_cost.CiCostError, match="2 per-run CPU lines"):
        ci_cost.run_cpu("* cpu_s: 1.0\n* cpu_s: 1.0\n")
    assert ci_cost.run_cpu("x = 1\n* cpu_s: 12.25\n") == 12.25
    assert ci_cost.run_cpu("x = 1\n") is None


def test_a_garbled_cost_line_fails_and_gives_no_shares(tmp_path):
    root, run = make_run(tmp_path, texts={"spec/logic/tt/command.log": "# cost: wall_s=1 cpu=2\n"})
    text, code = ci_cost.report(Path("signoff/t.toml"), run, root)
    assert code == 1
    assert "garbled cost line" in text
    assert "no shares" in text and "share of the run's CPU" not in text


def test_a_missing_log_fails(tmp_path):
    logs = {k: v for k, v in LOGS.items() if k != "faults/count_cleared/run/spec/logic/tt/command.log"}
    root, run = make_run(tmp_path, logs=logs)
    text, code = ci_cost.report(Path("signoff/t.toml"), run, root)
    assert code == 1
    assert "no such log" in text and "no shares" in text


def test_a_missing_run_folder_fails(tmp_path, capsys):
    root, run = make_run(tmp_path)
    assert ci_cost.main([str(tmp_path / "nowhere"), "--config", "signoff/t.toml", "--root", str(root)]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_the_command_line_on_the_made_up_run(tmp_path, capsys):
    root, run = make_run(tmp_path)
    assert ci_cost.main([str(run), "--config", "signoff/t.toml", "--root", str(root), "--top", "1"]) == 0
    out = capsys.readouterr().out
    assert "== cost of the run" in out and "(2 more folders, 3 runs, 109.5 s)" in out


def test_make_lists_the_target():
    done = subprocess.run(["make", "-s", "help"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and "ci-cost" in done.stdout
    dry = subprocess.run(["make", "-n", "ci-cost", "RUN=/some/run"], cwd=ROOT, capture_output=True, text=True,
                         timeout=60)
    assert dry.returncode == 0 and "-m bandboost.ci_cost /some/run" in dry.stdout
