"""bandboost.spice.run's own CPU of each run (os.wait4) in its log, on a stand-in ngspice: a known
burn is recorded as itself and not as its neighbour's, the time-out still ends a run that hangs
(with and without pidfd), a failed run keeps its log and CPU, and a long output cannot stall it."""
from __future__ import annotations

import os
import resource
import sys
import threading
import time
from pathlib import Path

import pytest

from bandboost import spice

# A stand-in ngspice: `ngspice -b DECK` reads what to do from the deck's first line:
#   burn S   use S seconds of CPU, then print the figure done = 1
#   sleep S  sleep S seconds (no CPU), then print done = 1
#   fail     print a figure, then exit 3
#   flood N  print N lines of 100 characters on stdout and on stderr, then done = 1
FAKE = """#!{python}
import sys, time
what, *arg = open(sys.argv[-1]).read().split()
if what == "burn":
    t = time.process_time()
    while time.process_time() - t < float(arg[0]):
        pass
elif what == "sleep":
    time.sleep(float(arg[0]))
elif what == "fail":
    print("half = 0.5")
    sys.exit(3)
elif what == "flood":
    for _ in range(int(arg[0])):
        print("x" * 99)
        print("y" * 99, file=sys.stderr)
print("done = 1")
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    tool = bin_dir / "ngspice"
    tool.write_text(FAKE.format(python=sys.executable))
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("BANDBOOST_SLOT_DIR", str(tmp_path / "slots"))
    monkeypatch.setenv("BANDBOOST_SLOTS", "4")
    return tmp_path


def deck(folder: Path, name: str, text: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text + "\n")
    return name


def logged_cpu(path: Path) -> float:
    """The run's `* cpu_s:` line, which must be the log's only one and come after its stderr."""
    lines = path.read_text().splitlines()
    found = [i for i, line in enumerate(lines) if line.startswith(spice.CPU_PREFIX)]
    assert len(found) == 1, lines[-5:]
    assert lines.index("* stderr:") < found[0]
    return float(lines[found[0]][len(spice.CPU_PREFIX):])


def test_a_known_burn_is_the_runs_cpu(fake):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(fake / "a", deck(fake / "a", "burn.sp", "burn 0.4"), expect=["done"])
    assert spice.figures(log) == {"done": 1.0}   # the returned log is ngspice's output alone
    cpu = logged_cpu(fake / "a" / "burn.log")
    assert 0.38 <= cpu <= 0.8   # the 0.4 s burn (and the stand-in's start-up), not 0.2 nor 0.8+
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    # the bench's own cost line still counts the run: a child reaped by wait4 is in RUSAGE_CHILDREN
    assert (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime) >= 0.38


def test_each_run_gets_its_own_cpu_not_its_neighbours(fake):
    """A short and a long burn side by side, started in both orders: each log holds its own figure (a
    difference of RUSAGE_CHILDREN around one run would also count the other)."""
    for first, second in (("short", "long"), ("long", "short")):
        burns = {"short": 0.2, "long": 1.0}
        folders = {k: fake / f"{first}_{k}" for k in burns}
        threads = [threading.Thread(target=spice.run, args=(folders[k], deck(folders[k], "b.sp", f"burn {burns[k]}")))
                   for k in (first, second)]
        for t in threads:
            t.start()
            time.sleep(0.05)
        for t in threads:
            t.join(60)
        short, long_ = logged_cpu(folders["short"] / "b.log"), logged_cpu(folders["long"] / "b.log")
        assert 0.19 <= short <= 0.5
        assert 0.95 <= long_ <= 1.4


@pytest.mark.parametrize("pidfd", [True, False])
def test_the_time_out_still_ends_a_hung_run(fake, monkeypatch, pidfd):
    if not pidfd:
        monkeypatch.delattr(spice.os, "pidfd_open", raising=False)
    start = time.monotonic()
    with pytest.raises(spice.SpiceError, match="ran past 0.5 s"):
        spice.run(fake / "h", deck(fake / "h", "hang.sp", "sleep 30"), timeout_s=0.5)
    assert time.monotonic() - start < 10
    text = (fake / "h" / "hang.log").read_text()
    assert "* killed at its time-out" in text
    assert logged_cpu(fake / "h" / "hang.log") < 0.3   # it slept


def test_without_pidfd_a_run_that_ends_is_not_held_to_its_time_out(fake, monkeypatch):
    monkeypatch.delattr(spice.os, "pidfd_open", raising=False)
    start = time.monotonic()
    spice.run(fake / "q", deck(fake / "q", "q.sp", "sleep 0.2"), timeout_s=60, expect=["done"])
    assert time.monotonic() - start < 5
    assert logged_cpu(fake / "q" / "q.log") < 0.3


def test_a_failed_run_keeps_its_log_and_cpu(fake):
    with pytest.raises(spice.SpiceError, match="exited 3"):
        spice.run(fake / "f", deck(fake / "f", "fail.sp", "fail"))
    text = (fake / "f" / "fail.log").read_text()
    assert "half = 0.5" in text and "killed" not in text
    assert logged_cpu(fake / "f" / "fail.log") >= 0


def test_a_long_output_does_not_stall_the_run(fake):
    log = spice.run(fake / "o", deck(fake / "o", "flood.sp", "flood 20000"), timeout_s=60, expect=["done"])
    assert log.count("x" * 99) == 20000   # 2 MB on each stream, far past a pipe's buffer
    text = (fake / "o" / "flood.log").read_text()
    assert text.count("y" * 99) == 20000
    logged_cpu(fake / "o" / "flood.log")


def test_the_cpu_line_refuses_a_bad_figure():
    assert spice.cpu_line(12.3456) == "* cpu_s: 12.346"
    for bad in (-0.1, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            spice.cpu_line(bad)


def test_the_detector_bench_runner_records_each_runs_own_cpu(fake, monkeypatch):
    """benches/blocks/pd_bench.run_deck runs ngspice through the same runner: its log keeps the command
    line first and the run's CPU last, and its per-deck sum (CPU_S) is the run's own."""
    root = Path(__file__).resolve().parent.parent
    if str(root) not in sys.path:
        sys.path.insert(0, str(root))
    from benches.blocks import pd_bench

    decks = fake / "decks"
    decks.mkdir()
    (decks / "pd_burn.sp").write_text("burn 0.3\n")
    monkeypatch.setattr(pd_bench, "DECKS", decks)
    monkeypatch.setattr(pd_bench, "CPU_S", {})
    (fake / "pd").mkdir()  # a prepared run folder, as pd_bench makes it
    figs = pd_bench.run_deck(fake / "pd", "pd_burn.sp", defines={"vin": 0.25}, expect=["done"])
    assert figs == {"done": 1.0}
    text = (fake / "pd" / "pd_burn.log").read_text()
    assert text.startswith("ngspice -b --define=pd_vin=0.25 pd_burn.sp\n")
    cpu = logged_cpu(fake / "pd" / "pd_burn.log")
    assert 0.28 <= cpu <= 0.7
    assert pd_bench.CPU_S == {"pd_burn.sp": pytest.approx(cpu, abs=1e-3)}
