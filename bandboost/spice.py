"""Run folders and ngspice runs for the project's benches.

A run folder holds, beside the deck:
  header.spice  the corner's models, temperature and parameters (signoff's $SIGNOFF_HEADER, or the
                same lines written from the limits file by bandboost.corners);
  cells.spice   the leaf blocks' subcircuits (signoff's $SIGNOFF_NETLIST, or circuits/NAME.sp);
  .spiceinit    one thread, and the compiled BSIM-CMG model.
A deck includes `header.spice` and `cells.spice`, and composite levels as `$ROOT/circuits/NAME.sp`;
`$ROOT` is replaced by the project's root when the deck is copied in.

ngspice can stop early and still exit 0, so a run is judged by its log: an error, an abort or a
failed measure raises SpiceError, never a silent zero.

Each run's log (DECK.log beside the deck) ends in the run's own CPU, user + system of that ngspice
process alone from os.wait4's resource usage (not the bench's, nor its other children's):

    * cpu_s: <seconds>

(a run killed at its time-out writes its log and CPU too, and says so). A bench's cost line still
counts every run (a child reaped by os.wait4 is in RUSAGE_CHILDREN); `make ci-cost` sums these
lines by run folder (bandboost.ci_cost).
"""
from __future__ import annotations

import os
import re
import select
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from . import corners, slots

ROOT = corners.ROOT
CIRCUITS = ROOT / "circuits"

# Lines of an ngspice log that void a run.
_FATAL = re.compile(
    r"(^|\s)(error|fatal|aborted|abort|simulation interrupted|timestep too small"
    r"|no such vector|doanalyses|unknown subckt|could not find|is not a valid|op failed|failed to converge)",
    re.IGNORECASE,
)
# Benign lines that contain one of those words.
_BENIGN = re.compile(r"(reltol|abstol|errors? = 0|warning: .*ignored|error=|'error'|# error)", re.IGNORECASE)
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SpiceError(RuntimeError):
    """An ngspice run that did not end cleanly, or a figure it did not give."""


CPU_PREFIX = "* cpu_s:"
POLL_MAX_S = 0.1  # the longest sleep between looks at a child, where the platform has no pidfd


@dataclass(frozen=True)
class Child:
    """A finished child process: its exit code (negative: the signal that ended it), its output,
    its own CPU (user + system, s, from os.wait4) and whether it was killed at its time-out."""

    returncode: int
    stdout: bytes
    stderr: bytes
    cpu_s: float
    timed_out: bool


def cpu_line(cpu_s: float) -> str:
    """The log's line of a run's own CPU."""
    if not (cpu_s >= 0 and cpu_s != float("inf")):
        raise ValueError(f"a run's CPU must be finite and not negative, not {cpu_s!r}")
    return f"{CPU_PREFIX} {cpu_s:.3f}"


def _exited_within(proc: subprocess.Popen, timeout_s: float) -> bool:
    """Wait, without reaping it, until the child has exited (True) or timeout_s has passed (False)."""
    try:
        fd = os.pidfd_open(proc.pid)
    except (AttributeError, OSError):
        fd = None
    if fd is not None:
        try:
            ready, _, _ = select.select([fd], [], [], max(0.0, timeout_s))
        finally:
            os.close(fd)
        return bool(ready)
    # no pidfd: look every few ms, at most POLL_MAX_S apart (waitid with WNOWAIT leaves it unreaped)
    deadline, pause = time.monotonic() + timeout_s, 0.002
    while True:
        if os.waitid(os.P_PID, proc.pid, os.WEXITED | os.WNOHANG | os.WNOWAIT) is not None:
            return True
        left = deadline - time.monotonic()
        if left <= 0:
            return False
        time.sleep(min(pause, left))
        pause = min(2 * pause, POLL_MAX_S)


def _reap(proc: subprocess.Popen) -> tuple[int, float]:
    """Reap the child with os.wait4: (its exit code, its own user + system CPU). Popen is told the
    code, so that it never waits for the pid again."""
    while True:
        try:
            _, status, usage = os.wait4(proc.pid, 0)
            break
        except InterruptedError:
            continue
    proc.returncode = os.waitstatus_to_exitcode(status)
    return proc.returncode, usage.ru_utime + usage.ru_stime


def run_child(args: list[str], cwd: Path, timeout_s: float, env: dict | None = None) -> Child:
    """Run a command to its end (its output kept in temporary files, so no pipe can fill) and return
    its exit code, output and own CPU. Past timeout_s of wall it is killed (SIGKILL), reaped, and
    returned with timed_out set; an exception while waiting (an interrupt) kills and reaps it too."""
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        proc = subprocess.Popen(args, cwd=cwd, stdout=out, stderr=err, env=env)
        timed_out = False
        try:
            if not _exited_within(proc, timeout_s):
                timed_out = True
                proc.kill()  # still unreaped, so the pid is still this child's
            code, cpu = _reap(proc)
        except BaseException:
            if proc.returncode is None:
                proc.kill()
                _reap(proc)
            raise
        out.seek(0)
        err.seek(0)
        return Child(code, out.read(), err.read(), cpu, timed_out)


def cell_text(cells: list[str]) -> str:
    """The leaf subcircuits, as signoff would supply them outside a signoff run."""
    parts = [f"* The cells of this run: {' '.join(cells)}\n"]
    for cell in cells:
        path = CIRCUITS / f"{cell}.sp"
        if not path.is_file():
            raise FileNotFoundError(path)
        parts.append(path.read_text())
    return "\n".join(parts)


def prepare(folder: Path, corner: str | None, cells: list[str], wire_scale: float | None = None) -> Path:
    """Fill a run folder with header.spice, cells.spice and .spiceinit.

    Under signoff ($SIGNOFF_HEADER and $SIGNOFF_NETLIST set) the corner and cells are signoff's own,
    except that a wire_scale other than the corner's is appended to the header. Outside signoff, a
    wire_scale not given is taken from $BANDBOOST_WIRE_SCALE when it is set (the doubled-wire-load
    run, benches/wires2x.py, sets it for every bench of a stage), else the corner's.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_env, netlist_env = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if header_env and netlist_env:
        header = Path(header_env).read_text()
        if wire_scale is not None:
            header += f".param wire_scale={wire_scale:g}\n"
        (folder / "header.spice").write_text(header)
        (folder / "cells.spice").write_text(Path(netlist_env).read_text())
        (folder / ".spiceinit").write_text(corners.spiceinit())
    else:
        if corner is None:
            raise ValueError("a corner is needed outside signoff")
        if wire_scale is None:
            wire_scale = wire_scale_from_env()
        corners.prepare(folder, corner, wire_scale)
        (folder / "cells.spice").write_text(cell_text(cells))
    return folder


def wire_scale_from_env() -> float | None:
    """$BANDBOOST_WIRE_SCALE as a positive number, None when unset; anything else raises."""
    text = os.environ.get("BANDBOOST_WIRE_SCALE")
    if text is None or text == "":
        return None
    try:
        value = float(text)
    except ValueError as error:
        raise ValueError(f"BANDBOOST_WIRE_SCALE is not a number: {text!r}") from error
    if not value > 0 or value != value or value == float("inf"):
        raise ValueError(f"BANDBOOST_WIRE_SCALE must be positive and finite: {text!r}")
    return value


def place_deck(folder: Path, name: str, text: str) -> Path:
    """Write a deck into the run folder, with $ROOT replaced by the project's root."""
    path = Path(folder) / name
    path.write_text(text.replace("$ROOT", str(ROOT)))
    return path


def run(folder: Path, deck: str, timeout_s: float = 1800, expect: list[str] | None = None) -> str:
    """Run `ngspice -b deck` in the folder, and return its log.

    Raises SpiceError if ngspice exits non-zero, times out, prints a fatal line, or if a figure
    named in `expect` is missing from the log.
    """
    folder = Path(folder)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    log_path = folder / (Path(deck).stem + ".log")
    # one of the machine's simulator slots for the run (bandboost.slots: no more ngspice at once than
    # CPUs, across every bench); the time-out counts from the start of ngspice, not of the wait
    with slots.slot():
        proc = run_child(["ngspice", "-b", deck], folder, timeout_s, env=os.environ | {"OMP_NUM_THREADS": "1"})
    # stdout holds the deck's figures; stderr holds ngspice's notes, which can arrive mid-line.
    log = proc.stdout.decode(errors="replace")
    notes = proc.stderr.decode(errors="replace")
    write_log(log_path, log, notes, proc)
    if proc.timed_out:
        raise SpiceError(f"{deck}: ngspice ran past {timeout_s:g} s; see {log_path}")
    if proc.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited {proc.returncode}; see {log_path}")
    check_log(log + "\n" + notes, str(log_path))
    if expect:
        found = figures(log)
        missing = [name for name in expect if name not in found]
        if missing:
            raise SpiceError(f"{deck}: no figure {', '.join(missing)} in {log_path}")
    return log


def write_log(path: Path, log: str, notes: str, child: Child, head: str = "") -> None:
    """A run's log file: `head` (the command line, where a bench keeps it), ngspice's output, its
    notes after '* stderr:', then the run's own CPU (cpu_line) and, for a run killed at its
    time-out, a line that says so."""
    tail = cpu_line(child.cpu_s) + "\n"
    if child.timed_out:
        tail += "* killed at its time-out\n"
    text = log + "\n* stderr:\n" + notes
    Path(path).write_text(head + text + ("" if text.endswith("\n") else "\n") + tail)


def check_log(log: str, where: str = "log") -> None:
    """Raise SpiceError on a line of the log that voids the run."""
    for line in log.splitlines():
        if _FATAL.search(line) and not _BENIGN.search(line):
            raise SpiceError(f"{where}: {line.strip()}")
        if re.search(r"\bmeas\w*\b.*\bfailed\b", line, re.IGNORECASE):
            raise SpiceError(f"{where}: {line.strip()}")


def figures(log: str) -> dict[str, float]:
    """Every `name = number` line of a log, by name.

    A name printed twice is a garbled log and raises SpiceError: with two values it is not known
    which one the deck meant, and with one value twice it is a deck that printed a figure from two
    places (no bench does: each figure is printed once, after the last analysis). A deck that
    measures inside a loop gives each trial's `meas` its own name (cmp_offset.sp, pd_cmp_offset.sp),
    since ngspice prints every `meas` result as `name = number`.
    """
    out: dict[str, float] = {}
    for number, line in enumerate(log.splitlines(), 1):
        match = _FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in out:
            how = "with two values" if value != out[name] else "twice"
            raise SpiceError(f"figure {name} printed {how} ({out[name]:.6g}, then {value:.6g} on line {number})")
        out[name] = value
    return out
