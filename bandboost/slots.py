"""Machine-wide slots for the simulator: at most one ngspice a CPU, whatever runs it.

signoff runs up to eight benches at once, and each bench runs its own ngspice jobs side by side
(boost runs, seeds, decks): in a clean-clone CI run of 7335a6a (stopped in its spec stage) some 25
to 28 were runnable on 8 cores for the spec stage's first 20 minutes, and a seed's detector run then
took 300 to 320 CPU-s where the same run took 241 to 256 in the CI run of 7a2142b, when it ran later
(failure note 100). CPU seconds grow when more
simulators share the cores than there are cores (their caches and memory are shared), while the
work is the same. So every ngspice run (bandboost.spice.run) first takes a slot:

    slots = cpus() (or $BANDBOOST_SLOTS), one lock file each in one folder for the user
    (tempfile.gettempdir()/bandboost-slots-UID, or $BANDBOOST_SLOT_DIR); a run holds an exclusive
    flock on one file while its ngspice runs, and a run that finds every slot held tries again every
    POLL_S seconds.

The kernel drops a lock when its holder exits or is killed, so a crashed bench holds no slot. The
slots change when a run starts, never what it computes: the benches' figures are the same with any
number of slots.

cpus() is the number of CPUs this process may run on (os.sched_getaffinity; os.cpu_count() where
there is no affinity), and every bench sizes its pools by it (pool_size): CI runs whole under
`taskset -c`, so the affinity is the machine's share that CI has, and a process pool, or a pool that
starts processes the slots do not hold (Icarus's iverilog and vvp, OpenROAD), never runs more of
them than that share. signoff passes no affinity of its own to a bench, so every bench of a stage, and
the four faults' benches side by side, inherit CI's affinity and share one set of slots (the slot
folder is the user's, not the bench's). A thread pool whose workers only wait for a slot and hold no
memory of note may be wider; it says so where it is made."""
from __future__ import annotations

import contextlib
import fcntl
import os
import tempfile
import time
from pathlib import Path

POLL_S = 0.25  # s between tries when every slot is held


def cpus() -> int:
    """The CPUs this process may run on: len(os.sched_getaffinity(0)), or os.cpu_count() where the
    platform has no affinity call (at least 1)."""
    try:
        n = len(os.sched_getaffinity(0))
    except (AttributeError, OSError):
        n = os.cpu_count() or 1
    return max(1, n)


def pool_size(most: int) -> int:
    """A pool's width: `most` workers, but no more than cpus(). `most` is a positive integer."""
    if isinstance(most, bool) or not isinstance(most, int) or most < 1:
        raise ValueError(f"a pool's width must be a positive integer, not {most!r}")
    return min(most, cpus())


def count() -> int:
    """The number of slots: $BANDBOOST_SLOTS if set (a positive integer), else cpus()."""
    text = os.environ.get("BANDBOOST_SLOTS", "").strip()
    if text:
        try:
            n = int(text)
        except ValueError:
            raise ValueError(f"BANDBOOST_SLOTS must be a positive integer, not {text!r}") from None
        if n < 1:
            raise ValueError(f"BANDBOOST_SLOTS must be a positive integer, not {text!r}")
        return n
    return cpus()


def folder() -> Path:
    """The slots' folder: $BANDBOOST_SLOT_DIR, else one in the system's temporary folder for the user."""
    text = os.environ.get("BANDBOOST_SLOT_DIR", "").strip()
    return Path(text) if text else Path(tempfile.gettempdir()) / f"bandboost-slots-{os.getuid()}"


@contextlib.contextmanager
def slot():
    """Hold one slot for the body of the with-statement (yields its index); waits while all are held."""
    where = folder()
    where.mkdir(parents=True, exist_ok=True)
    n = count()
    start = os.getpid() % n  # processes start their tries on different slots
    while True:
        for k in range(n):
            index = (start + k) % n
            handle = open(where / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            except BaseException:
                handle.close()
                raise
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(POLL_S)
