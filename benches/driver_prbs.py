"""The driver's PRBS runs at a signoff run's lane codes, outside CI (`make driver-prbs`).

    python3 benches/driver_prbs.py --run RUN [--run-name TEXT] [--run-commit HASH]
                                   [--corners tt,ss,ff] [--out build/driver_prbs] [--write docs/driver_prbs.md]

RUN is a signoff run's output folder. At each corner the termination and boost codes are read from
its lane stage's log, RUN/spec/lane/<corner>/command.log (code_term, code_boost: the codes the lane
deck ran on; no code is set by hand). A log that is missing, or that prints either code not once
as a whole number in range, or twice with two values, fails that corner.

At each corner, drv_bench.prbs_run (benches/blocks/drv_prbs.sp: the driver fed by mux4 and the
clock path, PRBS7 through the pads into 50 ohm a side; transistors, schematic, the cells of this
tree's circuits/ at the corner's models) runs at the lane's boost code and at code 7
(drv_bench.prbs_codes), at the lane's termination code. Each run's figures carry the names the lane
stage printed them under until it stopped running them (drv_bench.prbs_named): errors and eye at the
pad, the superposition's error, each block's supply power, the DC current's sag per UI against its
settled value, the tails' least Vds - Vdsat, the lowest pad and drain, vhp's peak-to-peak and mean,
the pad's SNDR; drv_sndr_db is the SNDR at the lane's code. They are information: no row of
signoff/bandboost.limits.toml reads them; signoff/pending's open items (drv_headroom, energy_aim)
quote them from this table.

Every (corner, code) run goes side by side, at most as many ngspice at once as the CPUs this process
may use (bandboost.slots: os.sched_getaffinity, or $BANDBOOST_SLOTS; machine-wide). A
run or a corner that fails is a row of the table of failed runs that says so (the error's text), and the command
exits 1 after writing the table. The table's first line says it is generated, by what, from which
run's codes, at which commit of this tree, on transistors. Where RUN's lane log printed the PRBS
figures itself (runs made before the lane stage stopped running them), the table also gives the
largest difference between each run's figures and the log's, which must be nil for the same decks
and codes. The figures are also written as OUT/values.csv (corner, code, name, value).
"""
from __future__ import annotations

import argparse
import csv
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:  # run as a script: the repository root, for bandboost and benches
    sys.path.insert(0, str(ROOT))

from bandboost import cost, slots  # noqa: E402
from bandboost.datasheet import DatasheetError, parse_figures  # noqa: E402

CORNERS = ("tt", "ss", "ff")
LOG = Path("spec") / "lane"  # RUN/spec/lane/<corner>/command.log


class CodesError(Exception):
    """A lane log whose codes cannot be read."""


@dataclass(frozen=True)
class LaneCodes:
    corner: str
    term_code: int
    boost_code: int
    log: Path


@dataclass
class Outcome:
    """One PRBS run: its figures (the printed names), or why it has none."""

    corner: str
    code: int | None          # None where the corner's codes could not be read
    figures: dict[str, float] = field(default_factory=dict)
    error: str | None = None
    lane: bool = False        # the lane's boost code (drv_sndr_db is this run's SNDR)
    wall_s: float = math.nan


def one_code(figs: dict[str, list[float]], name: str, low: int, high: int, where: Path) -> int:
    """A code figure a log printed once (or equal each time), a whole number in low..high; else CodesError."""
    values = figs.get(name)
    if not values:
        raise CodesError(f"{where}: no {name}")
    if len(set(values)) != 1:
        raise CodesError(f"{where}: {name} printed as {', '.join(f'{v:g}' for v in values)}")
    v = values[0]
    if not math.isfinite(v) or v != int(v) or not low <= v <= high:
        raise CodesError(f"{where}: {name} = {v:g} is not a code {low}..{high}")
    return int(v)


def read_codes(run: Path, corner: str) -> LaneCodes:
    """The lane stage's codes at the corner from RUN/spec/lane/<corner>/command.log."""
    log = Path(run) / LOG / corner / "command.log"
    if not log.is_file():
        raise CodesError(f"{log}: no such log (the run's lane stage at {corner})")
    try:
        figs = parse_figures(log.read_text(errors="replace"), str(log))
    except DatasheetError as error:
        raise CodesError(str(error)) from None
    return LaneCodes(corner, one_code(figs, "code_term", 0, 31, log), one_code(figs, "code_boost", 0, 7, log), log)


def logged_figures(codes: LaneCodes) -> dict[str, list[float]]:
    """The lane log's own drv_* figures (the PRBS runs' names), where it printed them; else {}."""
    figs = parse_figures(codes.log.read_text(errors="replace"), str(codes.log))
    return {k: v for k, v in figs.items() if k.startswith(("drv_prbs_", "drv_superpose_", "drv_power_", "drv_sag_",
                                                          "drv_dc_settled_", "drv_margin_tail_", "drv_pad_lowest_",
                                                          "drv_drain_lowest_", "drv_vhp_", "drv_sndr_db"))}


def run_one(out: Path, corner: str, code: int, term_code: int, lane: bool) -> Outcome:
    """One drv_prbs run (transistors); an exception becomes the outcome's error."""
    from benches.blocks import drv_bench

    start = time.monotonic()
    o = Outcome(corner, code, lane=lane)
    try:
        r = drv_bench.prbs_run(out / corner, corner, code, term_code)
        o.figures = drv_bench.prbs_named(code, r)
        if lane:
            o.figures["drv_sndr_db"] = r["sndr_db"]
        bad = [k for k, v in o.figures.items() if not math.isfinite(v)]
        if bad:
            raise ValueError(f"not finite: {', '.join(bad)}")
    except Exception as error:  # recorded as a row; the command exits 1
        o.figures = {}
        o.error = f"{type(error).__name__}: {' '.join(str(error).split())[:300]}"
    o.wall_s = time.monotonic() - start
    return o


def plan(run: Path, corners) -> tuple[dict[str, LaneCodes], list[Outcome]]:
    """Each corner's codes, and an outcome for each corner whose codes cannot be read."""
    from benches.blocks import drv_bench

    found, failed = {}, []
    for c in corners:
        try:
            found[c] = read_codes(run, c)
            drv_bench.prbs_codes(found[c].boost_code)
        except (CodesError, ValueError) as error:
            found.pop(c, None)
            failed.append(Outcome(c, None, error=f"codes: {error}"))
    return found, failed


def run_all(run: Path, out: Path, corners) -> tuple[dict[str, LaneCodes], list[Outcome]]:
    """Every corner's runs side by side; bandboost.slots holds them to one ngspice a CPU of the
    process's affinity (slots.cpus)."""
    from benches.blocks import drv_bench

    found, outcomes = plan(run, corners)
    todo = [(c, k, found[c].term_code, k == found[c].boost_code) for c in corners if c in found
            for k in drv_bench.prbs_codes(found[c].boost_code)]
    if todo:
        with ThreadPoolExecutor(len(todo)) as pool:
            outcomes += list(pool.map(lambda a: run_one(out, *a), todo))
    order = {c: n for n, c in enumerate(corners)}
    outcomes.sort(key=lambda o: (order[o.corner], -1 if o.code is None else o.code))
    return found, outcomes


def stem(name: str, code: int) -> str:
    """A figure's name with its code as K: drv_sag_worst_pct_code_6 -> drv_sag_worst_pct_code_K."""
    for tail in (f"_code_{code}", f"_{code}"):
        if name.endswith(tail):
            return name[: -len(tail)] + tail.replace(str(code), "K")
    return name


def compare(outcomes: list[Outcome], found: dict[str, LaneCodes]) -> list[str]:
    """Lines on each run's figures against the codes' run's lane log where it printed them."""
    lines = []
    for o in outcomes:
        if o.error or o.corner not in found:
            continue
        logged = logged_figures(found[o.corner])
        if not logged:
            continue
        worst, name, missing = 0.0, None, []
        for k, v in o.figures.items():
            if k not in logged:
                missing.append(k)
                continue
            # the log holds 6 significant digits: compare the figure as the log would print it
            d = abs(float(fmt(v)) - logged[k][-1]) / max(abs(logged[k][-1]), 1e-12)
            if d >= worst:
                worst, name = d, k
        text = (f"- {o.corner}, code {o.code}: {len(o.figures) - len(missing)} figures against the lane log's, "
                f"largest relative difference {worst:.3g} at 6 significant digits" + (f" ({name})" if worst > 0 else ""))
        if missing:
            text += f"; not in the log: {', '.join(missing)}"
        lines.append(text)
    return lines


def fmt(v: float) -> str:
    return f"{v:.6g}"


def table(outcomes: list[Outcome], found: dict[str, LaneCodes], run: Path, run_name: str, run_commit: str,
          commit: str, cost_text: str) -> str:
    ok = [o for o in outcomes if not o.error]
    bad = [o for o in outcomes if o.error]
    codes_text = "; ".join(f"{c} termination {v.term_code}, boost {v.boost_code}" for c, v in found.items()) or "none read"
    lines = [f"Generated by `make driver-prbs` (benches/driver_prbs.py) at commit {commit} of this tree, from the "
             f"lane codes of {run_name} (commit {run_commit}, {run}/spec/lane/C/command.log); transistors "
             f"(schematic); do not edit.",
             "",
             "# The driver's PRBS runs at the lane's codes",
             "",
             "drv_bench.prbs_run (benches/blocks/drv_prbs.sp): the driver fed by mux4 and the clock path, one PRBS7 "
             "period through the pads into 50 ohm a side, at each corner at the lane stage's termination code and "
             "at its boost code and code 7 (codes: " + codes_text + "). Information: no row reads these figures; "
             "signoff/pending quotes them. A figure's K is the column's boost code; drv_sndr_db is the SNDR at the "
             "lane's code. " + cost_text,
             ""]
    if ok:
        heads = [f"{o.corner}, code {o.code}" + (" (lane's)" if o.lane else "") for o in ok]
        names: list[str] = []
        for o in ok:
            for k in o.figures:
                s = stem(k, o.code)
                if s not in names:
                    names.append(s)
        lines += ["| figure | " + " | ".join(heads) + " |", "|---|" + "---|" * len(ok)]
        for s in names:
            cells = []
            for o in ok:
                key = s if s == "drv_sndr_db" else s.replace("_K", f"_{o.code}")
                cells.append(fmt(o.figures[key]) if key in o.figures else "-")
            lines.append(f"| {s} | " + " | ".join(cells) + " |")
        lines.append("| the run's wall time, its waits for a free CPU included (s) | "
                     + " | ".join(f"{o.wall_s:.0f}" for o in ok) + " |")
    lines += ["", "## Runs that failed", ""]
    if bad:
        lines += ["| corner | boost code | what failed |", "|---|---|---|"]
        for o in bad:
            code = str(o.code) if o.code is not None else "(codes not read)"
            lines.append(f"| {o.corner} | {code} | FAILED: {o.error.replace('|', '/')} |")
    else:
        lines.append("None.")
    cmp_lines = compare(outcomes, found)
    if cmp_lines:
        lines += ["", "## Against the codes' run's own lane log", "",
                  "That run's lane stage printed these figures itself (the same decks and codes):", ""] + cmp_lines
    return "\n".join(lines) + "\n"


def write_values(path: Path, outcomes: list[Outcome]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "code", "name", "value"])
        for o in outcomes:
            if o.error:
                w.writerow([o.corner, "" if o.code is None else o.code, "failed", o.error])
            for k, v in o.figures.items():
                w.writerow([o.corner, o.code, k, repr(float(v))])


def _commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def main(argv: list[str] | None = None) -> int:
    start = time.monotonic()
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, required=True, help="a signoff run's output folder")
    parser.add_argument("--run-name", default=None, help="the run's name in the table's first line")
    parser.add_argument("--run-commit", default="not given", help="the commit the run was made from")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "driver_prbs")
    parser.add_argument("--write", type=Path, default=None, help="the table (markdown)")
    args = parser.parse_args(argv)
    corners = tuple(c.strip() for c in args.corners.split(",") if c.strip())
    if not corners or len(set(corners)) != len(corners):
        parser.error("--corners: one or more distinct corners")
    from bandboost import corners as corner_mod
    unknown = [c for c in corners if c not in corner_mod.corners()]
    if unknown:
        parser.error(f"--corners: no corner {', '.join(unknown)}")
    out = args.out.resolve()
    run = args.run.resolve()
    commit = _commit()  # the tree the runs are made from, read before they start
    found, outcomes = run_all(run, out, corners)
    for o in outcomes:
        if o.error:
            print(f"# {o.corner}, code {o.code}: FAILED: {o.error}", flush=True)
        for k, v in o.figures.items():
            print(f"{o.corner}.{k} = {v:.6g}", flush=True)
    write_values(out / "values.csv", outcomes)
    line = cost.process_line(start)
    w, c = line.split("wall_s=")[1].split(" cpu_s=")
    cost_text = (f"This command's cost: {float(w):.0f} s of wall time, {float(c):.0f} CPU-s (itself and its "
                 f"ngspice runs) on {slots.cpus()} CPUs.")
    if args.write:
        args.write.write_text(table(outcomes, found, args.run, args.run_name or str(args.run), args.run_commit,
                                    commit, cost_text))
    print(line, flush=True)
    return 1 if any(o.error for o in outcomes) else 0


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it (one copy of drv_bench's state).
    from benches import driver_prbs as _package_module

    sys.exit(_package_module.main())
