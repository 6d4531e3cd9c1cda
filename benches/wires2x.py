"""The slow corner with every wire load doubled: the blocks, corrector and lane benches at ss, wire_scale 1 and 2.

  python3 benches/wires2x.py run   [--out build/wires2x] [--write docs/wires2x.md] [--w1-values CSV --w1-run TEXT]
  python3 benches/wires2x.py table [--out build/wires2x] [--write docs/wires2x.md] [--w1-values CSV --w1-run TEXT]

`run` starts the project's bench script (benches/lane.py) six times at once, outside signoff, each in
its own run folder under --out: the `blocks`, `corrector` and `lane` stages, each with wire_scale 1 and with
wire_scale 2 ($BANDBOOST_WIRE_SCALE, which bandboost.spice.prepare puts in every run folder's header:
every local net's 0.15 fF and every clock spine's 1 fF doubled, nothing else changed). It waits for
all six, fails if any exits non-zero, then writes the table. `table` writes it again from the logs.
With --w1-values, the wire_scale 1 column is read from a `signoff run`'s spec/values.csv of the same
commit instead (its ss values; --w1-run names that run in the table), and `run` starts only the three
wire_scale 2 runs.

The table holds every row of the specification's limits file (the 12.5 Gb/s half-rate mode's mode_*
rows among them), and then every row of the signoff configuration's own (signoff/bandboost.toml: none
at present), that is judged at ss and
read from the blocks, corrector or lane bench: its limit, its figure at wire_scale 1 and 2 (the worst printed value: the
least for a lower limit, the greatest for an upper one, the nearer to a limit for a window), the margin
before and after, and whether it is met; failures are written as such. A row whose figure a finished
run did not print fails the script, unless the row stands in signoff/pending (then the table says so,
with the pending reason). The table's first line says it is generated, by what, from which run.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:  # run as a script: the repository root, for bandboost and benches
    sys.path.insert(0, str(ROOT))
from bandboost import margins  # noqa: E402
from bandboost.margins import limit_text, margin  # noqa: E402

LIMITS = ROOT / "signoff" / "bandboost.limits.toml"
PENDING = ROOT / "signoff" / "pending"
CONFIG = ROOT / "signoff" / "bandboost.toml"  # its own [[spec]] rows, if it holds any
CORNER = "ss"
SCALES = (1, 2)
STAGES = ("blocks", "corrector", "lane")
TIMEOUT_S = 3 * 3600
_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
# Rows whose figure is not a transistor figure alone.
SOURCE = {
    "blocks.stat_eye_width_ui": "model",
    "blocks.stat_eye_height_mv": "model",
    "lane.model_error_pct": "model against transistors",
    "lane.mode_stat_eye_height_mv": "model",
    "lane.mode_model_error_pct": "model against transistors",
}


class WiresError(RuntimeError):
    """A run that failed, or a log the table cannot be made from."""


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    lo: float | None
    hi: float | None
    unit: str
    about: str
    stretch: bool


def rows(limits: Path = LIMITS, corner: str = CORNER, config: Path | None = None) -> list[Row]:
    """The limits file's rows judged at `corner` and read from the blocks, corrector or lane bench, then
    those of the signoff configuration's own [[spec]] rows (config), if given; a configuration may hold
    none, and a missing one fails."""
    specs = list(tomllib.loads(limits.read_text()).get("spec", []))
    if config is not None:
        if not Path(config).is_file():
            raise WiresError(f"no configuration {config}")
        specs += tomllib.loads(Path(config).read_text()).get("spec", [])
    out = []
    for spec in specs:
        bench, _, figure = spec["figure"].partition(".")
        if bench not in STAGES:
            continue
        if "corners" in spec and corner not in spec["corners"]:
            continue
        if "min" not in spec and "max" not in spec:
            raise WiresError(f"row {spec['name']} has no limit")
        out.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"), spec.get("unit", ""),
                       spec.get("about", ""), bool(spec.get("stretch", False))))
    if not out:
        raise WiresError(f"no row of {limits} is judged at {corner}")
    return out


def pending_rows(path: Path = PENDING) -> dict[str, str]:
    """signoff/pending's row keys (bandboost:spec:ROW) and their reasons."""
    out = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^bandboost:spec:(\S+)\s+(.*)$", line)
        if m:
            out[m.group(1)] = m.group(2).strip()
    return out


def figures(log: str) -> dict[str, list[float]]:
    """Every `name = number` line of a bench's log, values in order."""
    out: dict[str, list[float]] = {}
    for line in log.splitlines():
        m = _FIGURE.match(line.strip())
        if m:
            out.setdefault(m.group(1), []).append(float(m.group(2)))
    return out


def worst(row: Row, values: list[float]) -> float:
    """The printed value with the least margin (bandboost.margins.worst); none fails."""
    try:
        return margins.worst(row, values)
    except ValueError as error:
        raise WiresError(str(error)) from error


def _run_folder(out: Path, stage: str, scale: int) -> Path:
    return out / f"{stage}_w{scale}"


def signoff_values(path: Path, corner: str = CORNER) -> dict[str, list[float]]:
    """A signoff spec/values.csv's values at the corner, by row name (header row,where,value,...)."""
    import csv

    path = Path(path)
    if not path.is_file():
        raise WiresError(f"no {path}")
    with path.open(newline="") as f:
        reader = csv.DictReader(f)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise WiresError(f"{path}: not a signoff values.csv (header {reader.fieldnames})")
        out: dict[str, list[float]] = {}
        for rec in reader:
            if rec["where"] != corner:
                continue
            try:
                out.setdefault(rec["row"], []).append(float(rec["value"]))
            except ValueError as error:
                raise WiresError(f"{path}: row {rec['row']} holds {rec['value']!r}") from error
    if not out:
        raise WiresError(f"{path}: no value at {corner}")
    return out


def start_runs(out: Path, scales=SCALES) -> dict[tuple[str, int], tuple[subprocess.Popen, Path, float]]:
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    procs = {}
    for stage in STAGES:
        for scale in scales:
            folder = _run_folder(out, stage, scale)
            folder.mkdir(parents=True, exist_ok=True)
            log = open(folder / "command.log", "w")
            cmd = [sys.executable, str(ROOT / "benches" / "lane.py"), stage, "--corner", CORNER, "--out", str(folder)]
            proc = subprocess.Popen(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                    env={**env, "BANDBOOST_WIRE_SCALE": str(scale)})
            procs[(stage, scale)] = (proc, folder, time.monotonic())
    return procs


def run(out: Path, scales=SCALES, w1_source: str | None = None) -> dict:
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = bool(subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                capture_output=True, text=True).stdout.strip())
    info = {"commit": commit or "unknown", "dirty": dirty, "started": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
            "runs": {}, "w1_source": w1_source}
    procs = start_runs(out, scales)
    failed = []
    for (stage, scale), (proc, folder, t0) in procs.items():
        try:
            rc = proc.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            proc.kill()
            rc = "timeout"
        info["runs"][f"{stage}_w{scale}"] = {"rc": rc, "wall_s": round(time.monotonic() - t0)}
        if rc != 0:
            failed.append(f"{stage} at wire_scale {scale} ({rc}; see {folder / 'command.log'})")
    (out / "run.json").write_text(json.dumps(info, indent=1) + "\n")
    if failed:
        raise WiresError("a run failed: " + "; ".join(failed))
    return info


def table(out: Path, limits: Path = LIMITS, pending: Path = PENDING, w1_values: Path | None = None,
          w1_run: str | None = None, config: Path | None = None) -> str:
    info_path = out / "run.json"
    if not info_path.is_file():
        raise WiresError(f"no {info_path}: run `python3 benches/wires2x.py run` first")
    info = json.loads(info_path.read_text())
    for key, r in info["runs"].items():
        if r["rc"] != 0:
            raise WiresError(f"run {key} did not finish cleanly ({r['rc']})")
    figs = {}
    scales = (2,) if w1_values is not None else SCALES
    for stage in STAGES:
        for scale in scales:
            log = _run_folder(out, stage, scale) / "command.log"
            if not log.is_file():
                raise WiresError(f"no log {log}")
            figs[(stage, scale)] = figures(log.read_text())
    by_row = None
    if w1_values is not None:
        if not w1_run:
            raise WiresError("--w1-values needs --w1-run to name the run it came from")
        by_row = signoff_values(w1_values)
    open_rows = pending_rows(pending)
    lines = [
        f"Generated by `benches/wires2x.py` (make wires2x) from its run of commit {info['commit']}"
        f"{' with local changes' if info['dirty'] else ''}, started {info['started']}; do not edit.",
        "",
        "# The slow corner with every wire load doubled",
        "",
        f"The `blocks`, `corrector` and `lane` stages of benches/lane.py at {CORNER} (0.665 V, 100 C, resistors x1.15, "
        "capacitors x1.10), once with wire_scale 1 and once with wire_scale 2 (every local net's 0.15 fF and "
        "every clock spine's 1 fF doubled), on transistors (schematic) unless the source column says "
        "otherwise. Each figure is the worst value the run printed for the row (every printed value is "
        "judged); margin is how far it lies inside the limit, negative when the row is missed. Wall times: "
        + ", ".join(f"{k} {v['wall_s'] / 60:.0f} min" for k, v in info["runs"].items()) + "."
        + ("" if by_row is None else f" The wire_scale 1 column is the ss values of {w1_run} (signoff's "
           "spec/values.csv)."),
        "",
        "| row | source | limit | unit | wire_scale 1 | margin | wire_scale 2 | margin | margin moved | at wire_scale 2 |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    missing = []
    for row in rows(limits, config=config):
        vals = {2: figs[(row.bench, 2)].get(row.figure, [])}
        vals[1] = by_row.get(row.name, []) if by_row is not None else figs[(row.bench, 1)].get(row.figure, [])
        if not vals[1] or not vals[2]:
            if row.name in open_rows:
                lines.append(f"| {row.name} | | {limit_text(row)} | {row.unit} | not printed | | not printed | | | "
                             f"pending: {open_rows[row.name]} |")
                continue
            missing.append(row.name)
            continue
        w1, w2 = worst(row, vals[1]), worst(row, vals[2])
        m1, m2 = margin(row, w1), margin(row, w2)
        status = "met" if m2 >= 0 else "**MISSED**"
        if row.stretch:
            status += " (stretch)"
        lines.append(f"| {row.name} | {SOURCE.get(f'{row.bench}.{row.figure}', 'transistors')} | {limit_text(row)} | "
                     f"{row.unit} | {w1:.4g} | {m1:+.4g} | {w2:.4g} | {m2:+.4g} | {m2 - m1:+.3g} | {status} |")
    if missing:
        raise WiresError(f"the runs printed no figure for row(s) {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("what", choices=["run", "table"])
    parser.add_argument("--out", default=str(ROOT / "build" / "wires2x"))
    parser.add_argument("--write", default=str(ROOT / "docs" / "wires2x.md"))
    parser.add_argument("--w1-values", default=None, help="a signoff spec/values.csv for the wire_scale 1 column")
    parser.add_argument("--w1-run", default=None, help="the name of the run that made --w1-values")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        w1 = Path(args.w1_values).resolve() if args.w1_values else None
        if args.what == "run":
            run(out, (2,) if w1 is not None else SCALES, args.w1_run)
        text = table(out, w1_values=w1, w1_run=args.w1_run, config=CONFIG)
    except WiresError as error:
        print(f"wires2x: {error}", file=sys.stderr)
        return 1
    Path(args.write).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it: one copy of the module's state,
    # and the classes and pool jobs the other benches pickle and check under one name.
    from benches import wires2x as _package_module

    sys.exit(_package_module.main())
