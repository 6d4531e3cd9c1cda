"""The cost table of a signoff run: each bench run's wall and CPU seconds, read from its own log.

Every signoff bench process prints, as its last output line, one cost line

    # cost: wall_s=<seconds> cpu_s=<seconds>

wall_s is the process's wall time from its start; cpu_s = ru_utime + ru_stime of RUSAGE_SELF plus
RUSAGE_CHILDREN (every child it waited for: ngspice, iverilog and vvp, OpenROAD, workers). The line
starts with '#', so signoff does not read it as a figure.

signoff keeps each bench run's output (the configuration's name NAME, its run folder RUN =
build/signoff/NAME):
    RUN/spec/BENCH/CORNER/command.log                  the spec stage
    RUN/faults/FAULT/run/spec/BENCH/CORNER/command.log  each fault's rerun in its copy, FAULT being the
                                                        fault's name or its patch's stem
A bench runs at every corner some row that reads it names (every corner for a row with no `corners`),
a no_corners bench too; a fault with fails = "spec:ROW" reruns that row's bench at that row's corners.
The table expects exactly those logs (every [[fault]]: each runs in every CI run) and adds any other
command.log it finds there.

A log that is missing, has no cost line, a garbled one or more than one is an error: the table still
prints, each such run marked, and the command exits 1. It also prints signoff's own wall time of the
spec and faults stages (RUN/report.json, each check's "seconds"; missing is an error too), the total
CPU over 2 (what a 2-core machine would take, CPU-bound) and, given the CI's start (--ci-start,
seconds since the epoch), the CI's own wall time so far.

    python3 -m bandboost.cost signoff/bandboost.toml [--run build/signoff/bandboost] [--ci-start EPOCH]
                              [--root .]
"""
from __future__ import annotations

import argparse
import json
import math
import re
import resource
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

PREFIX = "# cost:"
LINE_RE = re.compile(r"^# cost: wall_s=(?P<wall>[0-9]+(?:\.[0-9]+)?) cpu_s=(?P<cpu>[0-9]+(?:\.[0-9]+)?)\s*$")
# a line that means to be a cost line: '#', then 'cost' (with or without the colon and spaces)
CANDIDATE_RE = re.compile(r"^\s*#\s*cost\b", re.IGNORECASE)
LOG_NAME = "command.log"
SMALL_MACHINE_CORES = 2
STAGES = ("spec", "faults")  # signoff's checks whose wall time report.json gives


class CostError(Exception):
    """A cost line or configuration that cannot be read."""


@dataclass(frozen=True)
class Cost:
    wall_s: float
    cpu_s: float


# ---- the line ------------------------------------------------------------------------------------

def format_line(wall_s: float, cpu_s: float) -> str:
    """The cost line for a process that ran wall_s seconds and used cpu_s seconds of CPU."""
    if not (math.isfinite(wall_s) and math.isfinite(cpu_s)) or wall_s < 0 or cpu_s < 0:
        raise CostError(f"cost figures must be finite and not negative: wall {wall_s}, cpu {cpu_s}")
    return f"{PREFIX} wall_s={wall_s:.2f} cpu_s={cpu_s:.2f}"


def process_cpu_s() -> float:
    """User + system CPU of this process and of every child it has waited for (s)."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        r = resource.getrusage(who)
        total += r.ru_utime + r.ru_stime
    return total


def process_line(start_monotonic: float) -> str:
    """This process's cost line, its wall time counted from start_monotonic (time.monotonic())."""
    return format_line(time.monotonic() - start_monotonic, process_cpu_s())


def parse_text(text: str, where: str = "log") -> Cost:
    """The one cost line of a log's text. None, a garbled one or two are errors."""
    found: list[Cost] = []
    for n, line in enumerate(text.splitlines(), 1):
        if not CANDIDATE_RE.match(line):
            continue
        m = LINE_RE.match(line)
        if not m:
            raise CostError(f"{where}:{n}: garbled cost line {line.strip()!r} "
                            f"(expected '{PREFIX} wall_s=<seconds> cpu_s=<seconds>')")
        found.append(Cost(float(m["wall"]), float(m["cpu"])))
    if not found:
        raise CostError(f"{where}: no cost line ('{PREFIX} wall_s=... cpu_s=...')")
    if len(found) > 1:
        raise CostError(f"{where}: {len(found)} cost lines; a bench process prints exactly one")
    return found[0]


def read_log(path: Path) -> Cost:
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path}: no such log")
    return parse_text(path.read_text(errors="replace"), str(path))


# ---- what the run must hold ----------------------------------------------------------------------

@dataclass(frozen=True)
class Expected:
    stage: str          # "spec" or "fault NAME"
    bench: str
    corner: str
    log: Path           # relative to the run folder


@dataclass
class Config:
    name: str
    corners: list[str]
    benches: list[str]
    rows: dict[str, tuple[str, list[str]]]   # row -> (bench, corners it is judged at)
    faults: list[dict] = field(default_factory=list)


def _merge(into: dict, part: dict) -> None:
    for key, value in part.items():
        if key == "include":
            continue
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif key not in into:
            into[key] = value
        elif isinstance(value, dict) and isinstance(into[key], dict):
            _merge(into[key], value)
        else:
            raise CostError(f"key {key} is given twice among the configuration's files")


def _load(path: Path, root: Path, seen: set[Path]) -> dict:
    path = (root / path) if not path.is_absolute() else path
    path = path.resolve()
    if path in seen:
        raise CostError(f"{path} is included twice")
    seen.add(path)
    if not path.is_file():
        raise CostError(f"no configuration file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise CostError(f"{path}: {e}") from e
    merged: dict = {}
    includes = data.get("include", [])
    for inc in [includes] if isinstance(includes, str) else includes:
        _merge(merged, _load(Path(inc), root, seen))
    _merge(merged, data)
    return merged


def load_config(path: Path | str, root: Path | str = ".") -> Config:
    """The corners, benches, rows and faults of a signoff configuration and the files it includes."""
    path, root = Path(path), Path(root)
    data = _load(path, root, set())
    corners = [c["name"] for c in data.get("corner", [])]
    if not corners:
        raise CostError(f"{path}: no [[corner]]")
    benches = [b["name"] for b in data.get("bench", [])]
    rows: dict[str, tuple[str, list[str]]] = {}
    for spec in data.get("spec", []):
        bench = str(spec.get("figure", "")).split(".", 1)[0]
        if bench in benches:
            rows[spec["name"]] = (bench, list(spec.get("corners") or corners))
    name = data.get("name") or path.stem
    return Config(name=name, corners=corners, benches=benches, rows=rows, faults=list(data.get("fault", [])))


def fault_name(fault: dict) -> str:
    if fault.get("name"):
        return str(fault["name"])
    if fault.get("patch"):
        return Path(fault["patch"]).stem
    raise CostError(f"a fault with neither name nor patch: {fault}")


def _ordered(corners: set[str], order: list[str]) -> list[str]:
    return [c for c in order if c in corners] + sorted(corners - set(order))


def expected_runs(cfg: Config) -> list[Expected]:
    """Every bench run the configuration's run holds: the spec stage's, then each fault's rerun."""
    out: list[Expected] = []
    for bench in cfg.benches:
        corners = {c for b, cs in cfg.rows.values() if b == bench for c in cs}
        for c in _ordered(corners, cfg.corners):
            out.append(Expected("spec", bench, c, Path("spec") / bench / c / LOG_NAME))
    for fault in cfg.faults:
        name = fault_name(fault)
        fails = str(fault.get("fails", ""))
        parts = fails.split(":")
        if len(parts) < 2 or parts[0] != "spec" or parts[1] not in cfg.rows:
            raise CostError(f"fault {name}: fails = {fails!r} names no row of a bench, so it has no "
                            f"bench log to read")
        bench, corners = cfg.rows[parts[1]]
        for c in _ordered(set(corners), cfg.corners):
            out.append(Expected(f"fault {name}", bench, c,
                                Path("faults") / name / "run" / "spec" / bench / c / LOG_NAME))
    return out


def found_runs(run: Path) -> list[Expected]:
    """Every bench log under the run folder, in the same terms."""
    out = []
    for log in sorted(run.glob(f"spec/*/*/{LOG_NAME}")):
        out.append(Expected("spec", log.parent.parent.name, log.parent.name, log.relative_to(run)))
    for log in sorted(run.glob(f"faults/*/run/spec/*/*/{LOG_NAME}")):
        fault = log.parents[4].name
        out.append(Expected(f"fault {fault}", log.parent.parent.name, log.parent.name, log.relative_to(run)))
    return out


# ---- the table -----------------------------------------------------------------------------------

@dataclass
class Entry:
    run: Expected
    cost: Cost | None
    error: str | None
    extra: bool = False     # found in the folder, not expected from the configuration


@dataclass
class Table:
    run: Path
    entries: list[Entry]
    stage_s: dict[str, float] = field(default_factory=dict)   # signoff's wall of each stage
    stage_errors: list[str] = field(default_factory=list)

    @property
    def errors(self) -> list[str]:
        return [e.error for e in self.entries if e.error] + self.stage_errors

    def total(self, stage_prefix: str = "") -> Cost:
        got = [e.cost for e in self.entries if e.cost and e.run.stage.startswith(stage_prefix)]
        return Cost(sum(c.wall_s for c in got), sum(c.cpu_s for c in got))


def stage_seconds(run: Path) -> tuple[dict[str, float], list[str]]:
    """signoff's own wall time of each stage in STAGES from RUN/report.json, and what could not be read."""
    path = Path(run) / "report.json"
    if not path.is_file():
        return {}, [f"{path}: no such report"]
    try:
        checks = json.loads(path.read_text()).get("checks", {})
    except (json.JSONDecodeError, AttributeError) as e:
        return {}, [f"{path}: unreadable report ({e})"]
    out, errors = {}, []
    for stage in STAGES:
        sec = checks.get(stage, {}).get("seconds") if isinstance(checks.get(stage), dict) else None
        if isinstance(sec, (int, float)) and not isinstance(sec, bool) and math.isfinite(sec) and sec >= 0:
            out[stage] = float(sec)
        else:
            errors.append(f"{path}: no wall time of the {stage} stage (checks.{stage}.seconds)")
    return out, errors


def build_table(cfg: Config, run: Path) -> Table:
    run = Path(run)
    expected = expected_runs(cfg)
    if not run.is_dir():
        raise CostError(f"no run folder {run}")
    known = {e.log for e in expected}
    entries = []
    for e in expected + [f for f in found_runs(run) if f.log not in known]:
        try:
            entries.append(Entry(e, read_log(run / e.log), None, e.log not in known))
        except CostError as err:
            entries.append(Entry(e, None, str(err), e.log not in known))
    stage_s, stage_errors = stage_seconds(run)
    return Table(run, entries, stage_s, stage_errors)


def _minutes(s: float) -> str:
    return f"{s / 60:.1f} min"


def render(table: Table, ci_start: float | None = None, now: float | None = None) -> str:
    w = max([len("faults stage, sum")] + [len(e.run.stage) for e in table.entries]) + 2
    head = f"{'stage':<{w}}{'bench':<11}{'corner':<8}{'wall_s':>10}{'cpu_s':>11}"
    lines = [f"== cost of the run {table.run} (each bench's own cost line)", head, "-" * len(head)]
    for e in table.entries:
        tag = " (not in the configuration)" if e.extra else ""
        if e.cost:
            lines.append(f"{e.run.stage:<{w}}{e.run.bench:<11}{e.run.corner:<8}"
                         f"{e.cost.wall_s:>10.1f}{e.cost.cpu_s:>11.1f}{tag}")
        else:
            lines.append(f"{e.run.stage:<{w}}{e.run.bench:<11}{e.run.corner:<8}{'missing':>10}{'missing':>11}{tag}")
    lines.append("-" * len(head))
    for label, prefix in (("spec stage, sum", "spec"), ("faults stage, sum", "fault "), ("total", "")):
        t = table.total(prefix)
        lines.append(f"{label:<{w}}{'':<19}{t.wall_s:>10.1f}{t.cpu_s:>11.1f}")
    total = table.total()
    lines.append("The walls are each process's own and overlap in time; their sum is not the run's wall.")
    if table.stage_s:
        lines.append("signoff's wall of each stage (report.json): " + ", ".join(
            f"{stage} {sec:.0f} s ({_minutes(sec)})" for stage, sec in table.stage_s.items()))
    lines.append(f"total CPU over {SMALL_MACHINE_CORES} cores: {total.cpu_s / SMALL_MACHINE_CORES:.0f} s "
                 f"({_minutes(total.cpu_s / SMALL_MACHINE_CORES)}): what a {SMALL_MACHINE_CORES}-core "
                 f"machine would take, CPU-bound")
    if ci_start is not None:
        wall = (time.time() if now is None else now) - ci_start
        lines.append(f"CI wall from .ci/run's start: {wall:.0f} s ({_minutes(wall)})")
    for err in table.errors:
        lines.append(f"cost: missing figure: {err}")
    missing = sum(1 for e in table.entries if e.error)
    if missing:
        lines.append(f"cost: {missing} of {len(table.entries)} bench runs have no cost figure")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", type=Path, help="a signoff configuration, e.g. signoff/bandboost.toml")
    parser.add_argument("--run", type=Path, default=None, help="its run folder (default build/signoff/NAME)")
    parser.add_argument("--root", type=Path, default=Path("."), help="the project's root (default: here)")
    parser.add_argument("--ci-start", type=float, default=None, help="the CI's start, seconds since the epoch")
    args = parser.parse_args(argv)
    try:
        cfg = load_config(args.config, args.root)
        run = args.run or args.root / "build" / "signoff" / cfg.name
        table = build_table(cfg, run)
    except CostError as e:
        print(f"cost: {e}", file=sys.stderr)
        return 1
    print(render(table, args.ci_start), flush=True)
    return 1 if table.errors else 0


if __name__ == "__main__":
    sys.exit(main())
