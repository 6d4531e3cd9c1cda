"""Where a finished signoff run's CPU went: the cost table, each part's share, and each bench run's
ngspice runs summed by sub-folder (`make ci-cost RUN=<run folder>`).

It prints, for the run folder RUN (build/signoff/NAME, or a kept copy of one):
  1. the cost table of bandboost.cost (what .ci/run prints), from each bench run's cost line;
  2. each bench run's CPU and its share of the total (%); per bench and stage, the sum over its
     corners and its share; the spec and faults stages' sums and shares; the total, and the total
     over 2 cores (what a 2-core machine would take, CPU-bound);
  3. where the run's ngspice logs carry the per-run line `* cpu_s: X` (bandboost.spice.run writes it
     at the end of each DECK.log: that run's own user + system CPU), the CPU of each bench run's
     sub-folders (e.g. spec/corrector/ss/ui/seed1/pad_p4), each the sum of the runs logged there,
     largest first (the top 15 a bench run), then the same summed by first folder (ui, drv, rcal ...),
     and how much of the bench run's CPU those runs make up. The rest is the bench's own Python,
     Icarus, OpenROAD and any run whose log a later run of the same deck in the same folder replaced.
     A run folder from before the per-run lines were written has none: it says so and is not an error.

A missing or garbled cost line, a missing report (bandboost.cost's checks), a garbled `* cpu_s:` line
or two in one log are errors: what can be read is printed, each error is named, and the command exits
1. The shares are printed only when every bench run's cost was read (a share of a partial total
would read as a figure).

    python3 -m bandboost.ci_cost RUN [--config signoff/bandboost.toml] [--root .] [--top 15]
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import cost

CPU_LINE_RE = re.compile(r"^\* cpu_s: (?P<cpu>[0-9]+(?:\.[0-9]+)?)\s*$")
# a line that means to be one: '*', then 'cpu_s' (with or without the colon and spaces)
CPU_CANDIDATE_RE = re.compile(r"^\s*\*\s*cpu_s\b", re.IGNORECASE)
TOP = 15


class CiCostError(Exception):
    """A per-run CPU line that cannot be read."""


# ---- the per-run lines ---------------------------------------------------------------------------

def run_cpu(text: str, where: str = "log") -> float | None:
    """The `* cpu_s:` figure of one ngspice log, None when it has none. A garbled one or two fail."""
    found = []
    for n, line in enumerate(text.splitlines(), 1):
        if not CPU_CANDIDATE_RE.match(line):
            continue
        m = CPU_LINE_RE.match(line)
        if not m:
            raise CiCostError(f"{where}:{n}: garbled per-run CPU line {line.strip()!r} (expected '* cpu_s: <seconds>')")
        found.append(float(m["cpu"]))
    if len(found) > 1:
        raise CiCostError(f"{where}: {len(found)} per-run CPU lines; a run's log holds one")
    return found[0] if found else None


@dataclass
class Part:
    folder: str     # relative to the bench run's folder ("." for the folder itself)
    runs: int
    cpu_s: float


@dataclass
class Parts:
    parts: list[Part]           # every sub-folder with a per-run line, largest first
    errors: list[str]

    @property
    def cpu_s(self) -> float:
        return sum(p.cpu_s for p in self.parts)

    @property
    def runs(self) -> int:
        return sum(p.runs for p in self.parts)

    def by_first_folder(self) -> list[Part]:
        sums: dict[str, Part] = {}
        for p in self.parts:
            head = p.folder.split("/", 1)[0]
            q = sums.setdefault(head, Part(head, 0, 0.0))
            q.runs += p.runs
            q.cpu_s += p.cpu_s
        return sorted(sums.values(), key=lambda p: (-p.cpu_s, p.folder))


def bench_parts(bench_dir: Path) -> Parts:
    """Every *.log under a bench run's folder (its own command.log aside) with a per-run CPU line,
    summed by the log's folder, largest first."""
    bench_dir = Path(bench_dir)
    sums: dict[str, Part] = {}
    errors: list[str] = []
    for top, dirs, files in os.walk(bench_dir):
        dirs.sort()
        for name in sorted(files):
            if not name.endswith(".log") or (name == cost.LOG_NAME and Path(top) == bench_dir):
                continue
            path = Path(top) / name
            try:
                cpu = run_cpu(path.read_text(errors="replace"), str(path))
            except CiCostError as e:
                errors.append(str(e))
                continue
            except OSError as e:
                errors.append(f"{path}: unreadable ({e})")
                continue
            if cpu is None:
                continue
            rel = Path(top).relative_to(bench_dir).as_posix()
            part = sums.setdefault(rel, Part(rel, 0, 0.0))
            part.runs += 1
            part.cpu_s += cpu
    return Parts(sorted(sums.values(), key=lambda p: (-p.cpu_s, p.folder)), errors)


# ---- the shares ----------------------------------------------------------------------------------

@dataclass
class Share:
    label: str
    cpu_s: float
    share_pct: float


def _pct(part: float, total: float) -> float:
    if not total > 0:
        raise cost.CostError(f"the run's total CPU is {total:g} s: no share can be taken of it")
    return 100.0 * part / total


def run_shares(table: cost.Table) -> list[tuple[cost.Entry, float]]:
    """Each bench run with its share of the total CPU (%), in the table's order."""
    total = table.total().cpu_s
    return [(e, _pct(e.cost.cpu_s, total)) for e in table.entries]


def bench_shares(table: cost.Table) -> list[Share]:
    """Per stage and bench, the sum over its corners and its share of the total, in the table's order."""
    total = table.total().cpu_s
    sums: dict[tuple[str, str], float] = {}
    for e in table.entries:
        key = (e.run.stage, e.run.bench)
        sums[key] = sums.get(key, 0.0) + e.cost.cpu_s
    return [Share(f"{stage}  {bench}", s, _pct(s, total)) for (stage, bench), s in sums.items()]


def stage_shares(table: cost.Table) -> list[Share]:
    total = table.total().cpu_s
    return [Share(label, table.total(prefix).cpu_s, _pct(table.total(prefix).cpu_s, total))
            for label, prefix in (("spec stage", "spec"), ("faults stage", "fault "))]


# ---- the report ----------------------------------------------------------------------------------

def _minutes(s: float) -> str:
    return f"{s / 60:.1f} min"


def render_shares(table: cost.Table) -> str:
    total = table.total().cpu_s
    w = max([len("faults stage")] + [len(e.run.stage) for e in table.entries]) + 2
    head = f"{'stage':<{w}}{'bench':<11}{'corner':<8}{'cpu_s':>11}{'share':>9}"
    lines = ["", "== each bench run's share of the run's CPU", head, "-" * len(head)]
    for e, pct in run_shares(table):
        lines.append(f"{e.run.stage:<{w}}{e.run.bench:<11}{e.run.corner:<8}{e.cost.cpu_s:>11.1f}{pct:>8.1f}%")
    lines += ["-" * len(head), "per bench, the sum over its corners:"]
    for s in bench_shares(table):
        stage, bench = s.label.split("  ", 1)
        lines.append(f"{stage:<{w}}{bench:<11}{'':<8}{s.cpu_s:>11.1f}{s.share_pct:>8.1f}%")
    lines.append("per stage:")
    for s in stage_shares(table):
        lines.append(f"{s.label:<{w}}{'':<19}{s.cpu_s:>11.1f}{s.share_pct:>8.1f}%")
    lines.append(f"{'total':<{w}}{'':<19}{total:>11.1f}{100.0:>8.1f}%")
    half = total / cost.SMALL_MACHINE_CORES
    lines.append(f"total CPU over {cost.SMALL_MACHINE_CORES} cores: {half:.0f} s ({_minutes(half)}), "
                 f"what a {cost.SMALL_MACHINE_CORES}-core machine would take, CPU-bound")
    return "\n".join(lines)


def render_parts(table: cost.Table, top: int = TOP) -> tuple[str, list[str]]:
    """The parts of every bench run whose folder is there, and the errors met reading them."""
    lines = ["", f"== each bench run's ngspice runs by sub-folder (their logs' '* cpu_s:' lines; "
                 f"the top {top} a bench run, largest first)"]
    errors: list[str] = []
    none = []
    for e in table.entries:
        bench_dir = table.run / e.run.log.parent
        if not bench_dir.is_dir():
            continue
        parts = bench_parts(bench_dir)
        errors += parts.errors
        name = f"{e.run.stage} {e.run.bench} {e.run.corner}"
        if not parts.parts:
            none.append(name)
            continue
        of = ""
        if e.cost and e.cost.cpu_s > 0:
            of = f", {100.0 * parts.cpu_s / e.cost.cpu_s:.1f} % of the bench run's {e.cost.cpu_s:.1f} s"
        lines.append(f"-- {name} ({e.run.log.parent.as_posix()}): {parts.runs} runs with a CPU line, "
                     f"{parts.cpu_s:.1f} s{of}")
        width = max(len(p.folder) for p in parts.parts[:top]) + 2
        for p in parts.parts[:top]:
            pct = f"{100.0 * p.cpu_s / e.cost.cpu_s:>7.1f}%" if e.cost and e.cost.cpu_s > 0 else ""
            lines.append(f"   {p.folder:<{width}}{p.runs:>4} runs{p.cpu_s:>10.1f} s{pct}")
        if len(parts.parts) > top:
            rest = parts.parts[top:]
            lines.append(f"   ({len(rest)} more folders, {sum(p.runs for p in rest)} runs, "
                         f"{sum(p.cpu_s for p in rest):.1f} s)")
        lines.append("   by first folder: " + ", ".join(f"{p.folder} {p.cpu_s:.1f} s ({p.runs})"
                                                        for p in parts.by_first_folder()))
    if none:
        lines.append(f"no per-run CPU line in the ngspice logs of: {', '.join(none)} (logs written before "
                     f"bandboost.spice.run recorded each run's CPU, or a bench that runs no ngspice)")
    return "\n".join(lines), errors


def report(config: Path, run: Path, root: Path = Path("."), top: int = TOP) -> tuple[str, int]:
    """The whole printout and the exit code (0, or 1 when any input was missing or garbled)."""
    cfg = cost.load_config(config, root)
    table = cost.build_table(cfg, run)
    out = [cost.render(table)]
    errors = list(table.errors)
    if errors:
        out.append("ci-cost: no shares: some bench run's cost or the report could not be read (above)")
    else:
        out.append(render_shares(table))
    text, part_errors = render_parts(table, top)
    out.append(text)
    for err in part_errors:
        out.append(f"ci-cost: {err}")
    errors += part_errors
    return "\n".join(out), (1 if errors else 0)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="a finished signoff run's folder, e.g. build/signoff/bandboost")
    parser.add_argument("--config", type=Path, default=Path("signoff/bandboost.toml"),
                        help="the signoff configuration it ran (default signoff/bandboost.toml)")
    parser.add_argument("--root", type=Path, default=Path("."), help="the project's root (default: here)")
    parser.add_argument("--top", type=int, default=TOP, help=f"sub-folders shown a bench run (default {TOP})")
    args = parser.parse_args(argv)
    if args.top < 1:
        parser.error("--top must be 1 or more")
    try:
        text, code = report(args.config, args.run, args.root, args.top)
    except cost.CostError as e:
        print(f"ci-cost: {e}", file=sys.stderr)
        return 1
    print(text, flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main())
