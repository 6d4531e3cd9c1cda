"""bandboost.slots: at most N holders at once across processes, a held slot freed by its holder's exit,
and a garbled count refused."""
from __future__ import annotations

import multiprocessing
import threading
import time

import pytest

from bandboost import slots


@pytest.fixture
def two_slots(tmp_path, monkeypatch):
    monkeypatch.setenv("BANDBOOST_SLOTS", "2")
    monkeypatch.setenv("BANDBOOST_SLOT_DIR", str(tmp_path / "slots"))
    monkeypatch.setattr(slots, "POLL_S", 0.02)
    return tmp_path


def test_count_from_the_environment_or_the_affinity(monkeypatch):
    monkeypatch.setenv("BANDBOOST_SLOTS", "3")
    monkeypatch.setattr(slots.os, "sched_getaffinity", lambda pid: {0, 1}, raising=False)
    assert slots.count() == 3  # the environment overrides the affinity, above it
    monkeypatch.setenv("BANDBOOST_SLOTS", "1")
    assert slots.count() == 1  # and below it
    monkeypatch.delenv("BANDBOOST_SLOTS")
    assert slots.count() == 2  # an affinity of 2 CPUs gives 2 slots, whatever the machine's count
    monkeypatch.setattr(slots.os, "cpu_count", lambda: 8)
    assert slots.count() == 2
    monkeypatch.setattr(slots.os, "sched_getaffinity", lambda pid: {3, 5, 6}, raising=False)
    assert slots.count() == 3
    for bad in ("0", "-2", "two", "1.5", "2 slots"):
        monkeypatch.setenv("BANDBOOST_SLOTS", bad)
        with pytest.raises(ValueError, match="BANDBOOST_SLOTS"):
            slots.count()


def test_cpus_falls_back_to_the_machine_without_affinity(monkeypatch):
    monkeypatch.delattr(slots.os, "sched_getaffinity", raising=False)
    monkeypatch.setattr(slots.os, "cpu_count", lambda: 6)
    assert slots.cpus() == 6
    monkeypatch.setattr(slots.os, "cpu_count", lambda: None)
    assert slots.cpus() == 1

    def refused(pid):
        raise OSError("no affinity here")

    monkeypatch.setattr(slots.os, "sched_getaffinity", refused, raising=False)
    monkeypatch.setattr(slots.os, "cpu_count", lambda: 4)
    assert slots.cpus() == 4


def test_the_real_affinity_is_read():
    import os
    import subprocess
    import sys
    from pathlib import Path
    assert slots.cpus() == len(os.sched_getaffinity(0))
    # a process pinned to one CPU (as `taskset -c N` pins it) counts one slot with no BANDBOOST_SLOTS
    one = min(os.sched_getaffinity(0))
    env = {k: v for k, v in os.environ.items() if k != "BANDBOOST_SLOTS"}
    done = subprocess.run([sys.executable, "-c", "from bandboost import slots; print(slots.count(), slots.cpus())"],
                          cwd=Path(slots.__file__).resolve().parent.parent, env=env, capture_output=True,
                          text=True, preexec_fn=lambda: os.sched_setaffinity(0, {one}), timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["1", "1"]


def test_pool_size_follows_the_affinity(monkeypatch):
    monkeypatch.setattr(slots.os, "sched_getaffinity", lambda pid: {0, 1}, raising=False)
    assert slots.pool_size(5) == 2
    assert slots.pool_size(2) == 2
    assert slots.pool_size(1) == 1
    monkeypatch.setattr(slots.os, "sched_getaffinity", lambda pid: set(range(8)), raising=False)
    assert slots.pool_size(5) == 5
    assert slots.pool_size(8) == 8
    monkeypatch.setenv("BANDBOOST_SLOTS", "1")  # the slots' count is not a pool's width
    assert slots.pool_size(5) == 5
    for bad in (0, -1, 2.0, "2", True, None):
        with pytest.raises(ValueError, match="positive integer"):
            slots.pool_size(bad)


def test_no_more_holders_than_slots(two_slots):
    held, most, lock = [0], [0], threading.Lock()

    def job():
        with slots.slot() as k:
            assert k in (0, 1)
            with lock:
                held[0] += 1
                most[0] = max(most[0], held[0])
            time.sleep(0.1)
            with lock:
                held[0] -= 1

    threads = [threading.Thread(target=job) for _ in range(6)]
    start = time.monotonic()
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert most[0] == 2
    # six jobs of 0.1 s on two slots take at least three rounds
    assert time.monotonic() - start >= 0.29


def _hold_and_die(ready):
    cm = slots.slot()
    cm.__enter__()
    ready.set()
    time.sleep(30)


def test_a_killed_holder_frees_its_slot(two_slots):
    ctx = multiprocessing.get_context("fork")
    procs = []
    for _ in range(2):
        ready = ctx.Event()
        p = ctx.Process(target=_hold_and_die, args=(ready,), daemon=True)
        p.start()
        assert ready.wait(10)
        procs.append(p)
    got = []
    t = threading.Thread(target=lambda: got.append(slots.slot().__enter__()), daemon=True)
    t.start()
    t.join(0.3)
    assert not got   # both slots held by the two processes
    procs[0].kill()
    procs[0].join(5)
    t.join(5)
    assert got and got[0] in (0, 1)
    procs[1].kill()
    procs[1].join(5)
