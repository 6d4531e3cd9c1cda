"""The datasheet generator: docs/datasheet.md from one signoff run and the project's own sources.

  python3 -m bandboost.datasheet [RUN] --commit HASH --run-name TEXT [--write docs/datasheet.md]

RUN is a `signoff run signoff/bandboost.toml` output folder (default build/signoff/bandboost). From it
the sheet reads the verdict (report.json), every row's printed values (spec/values.csv) and each
bench's own figures (spec/BENCH/CORNER/command.log, the `name = number` lines the benches print). The
static parts come from the sources: the analog top's header and ports (circuits/bandboost_tx.sp), the
logic top's ports (rtl/bbtx_logic.sv), the word sources (rtl/bbtx_pkg.sv), the register map (the
header table of rtl/bbtx_regs.sv, checked against the package's addresses and the register block's
reset values), the training sequence (rtl/bbtx_seq.sv's header), the corners and rows (the limits
file; its rows named mode_* are the 12.5 Gb/s half-rate mode's, shown in a table of their own, after
them any [[spec]] row of signoff/bandboost.toml itself), the open items (signoff/pending) and the
doubled-wire-load table (docs/wires2x.md).

The worst value of a row at a corner is the printed value with the least margin, where
    margin = value - min            (a lower limit)
    margin = max - value            (an upper limit)
    margin = min(value - min, max - value)   (a window: the nearer limit)
in the row's unit, negative when the row is missed; every printed value is judged.

It fails (DatasheetError, exit 1) rather than leave a blank: a missing report, values file, log or
source section; a garbled line (a figure line whose value is no number, a values row that does not
parse, a register line the parser can't read); a row the report lacks at a corner where it is
judged, unless signoff/pending names it; a figure the sheet needs that no bench printed; a register
map that disagrees with the package or the register block.
"""
from __future__ import annotations

import argparse
import csv
import fnmatch
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import margins
from .margins import limit_text, margin

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bandboost.toml"
MODE_PREFIX = "mode_"  # the names of the 12.5 Gb/s half-rate mode's rows in the limits file
NAME = "bandboost"
CORNERS = ("tt", "ss", "ff")
BIT_RATE_HZ = 25e9
WORD_CYCLE_NS = 1.28  # the 32-bit word clock, 781.25 MHz
BOOST_CODES = range(8)

# What each bench's figures are made from. A bench not listed fails the sheet (no guessed source).
BENCH_SOURCE = {
    "blocks": "transistors (schematic)",
    "corrector": "transistors (schematic)",
    "lane": "transistors (schematic)",
    "logic": "RTL in Icarus on the model",
    "flow": "standard cells, routed (OpenROAD)",
}
# Figures whose source differs from their bench's.
FIGURE_SOURCE = {
    "blocks.stat_eye_width_ui": "model",
    "blocks.stat_eye_height_mv": "model",
    "lane.model_error_pct": "model against transistors",
}

_FIGURE_NAME = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (.*)$")
_NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class DatasheetError(RuntimeError):
    """An input the sheet can't be made from."""


# ---- the specification's rows and the pending list ------------------------------------------------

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
    corners: tuple[str, ...]
    reason: str = ""


def load_limits(path: Path) -> tuple[list[Row], dict[str, dict]]:
    """(rows, corners by name) of a limits file; a row without a limit or figure fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no limits file {path}")
    data = tomllib.loads(path.read_text())
    corners = {c["name"]: c for c in data.get("corner", [])}
    missing = [c for c in CORNERS if c not in corners]
    if missing:
        raise DatasheetError(f"{path}: no corner {', '.join(missing)}")
    rows = []
    for spec in data.get("spec", []):
        name = spec.get("name")
        bench, dot, fig = str(spec.get("figure", "")).partition(".")
        if not name or not dot or not fig:
            raise DatasheetError(f"{path}: row {name!r} has no BENCH.FIGURE")
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"{path}: row {name} has no limit")
        rows.append(Row(name, bench, fig, spec.get("min"), spec.get("max"), spec.get("unit", ""),
                        spec.get("about", ""), bool(spec.get("stretch", False)),
                        tuple(spec.get("corners", list(corners))), spec.get("reason", "")))
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] row")
    return rows, corners


def load_config_rows(path: Path, corners: dict[str, dict]) -> list[Row]:
    """The project's own rows: the [[spec]] entries of the signoff configuration itself, judged at the
    included limits file's corners (none is an empty list; a missing configuration fails)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    data = tomllib.loads(path.read_text())
    rows = []
    for spec in data.get("spec", []):
        name = spec.get("name")
        bench, dot, fig = str(spec.get("figure", "")).partition(".")
        if not name or not dot or not fig:
            raise DatasheetError(f"{path}: row {name!r} has no BENCH.FIGURE")
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"{path}: row {name} has no limit")
        judged = tuple(spec.get("corners", list(corners)))
        unknown = [c for c in judged if c not in corners]
        if unknown:
            raise DatasheetError(f"{path}: row {name} is judged at {', '.join(unknown)}, no corner of the limits file")
        rows.append(Row(name, bench, fig, spec.get("min"), spec.get("max"), spec.get("unit", ""),
                        spec.get("about", ""), bool(spec.get("stretch", False)), judged, spec.get("reason", "")))
    return rows


def split_mode_rows(rows: list[Row], own: list[Row]) -> tuple[list[Row], list[Row]]:
    """(the specification's rows, the half-rate mode's): the limits file's rows named mode_* and then the
    configuration's own rows make the mode's table. A sheet with no row of the mode fails."""
    spec = [r for r in rows if not r.name.startswith(MODE_PREFIX)]
    mode = [r for r in rows if r.name.startswith(MODE_PREFIX)] + list(own)
    if not mode:
        raise DatasheetError(f"no row of the half-rate mode (none named {MODE_PREFIX}* in the limits file, "
                             "none of the configuration's own)")
    return spec, mode


def load_pending(path: Path) -> list[tuple[str, str]]:
    """signoff/pending's entries as (key, reason), comments and blank lines left out."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list {path}")
    out = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        out.append((key, reason.strip()))
    return out


def pending_reason(pending: list[tuple[str, str]], row: str) -> str | None:
    """The reason of the pending entry that names the row (NAME:spec:ROW, or an item of it), if any."""
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 3 or parts[1] != "spec":
            continue
        if not fnmatch.fnmatchcase(NAME, parts[0]):
            continue
        item = ":".join(parts[2:])
        if fnmatch.fnmatchcase(row, item) or item.startswith(row + "/"):
            return reason
    return None


# ---- margins ---------------------------------------------------------------------------------------

def worst(row: Row, values: list[float]) -> float:
    """The printed value with the least margin (bandboost.margins.worst); none fails."""
    try:
        return margins.worst(row, values)
    except ValueError as error:
        raise DatasheetError(str(error)) from error


def source_of(row: Row) -> str:
    key = f"{row.bench}.{row.figure}"
    if key in FIGURE_SOURCE:
        return FIGURE_SOURCE[key]
    if row.bench not in BENCH_SOURCE:
        raise DatasheetError(f"row {row.name}: bench {row.bench} has no known source (transistors or model)")
    return BENCH_SOURCE[row.bench]


def fmt(v: float) -> str:
    """Four significant digits; a whole number (a count, a code) in full."""
    if float(v).is_integer() and abs(v) < 1e5:
        return str(int(v))
    if abs(v) >= 1e5:
        return f"{v:.5g}"   # a large count as the bench printed it (6 digits), not padded with zeros
    return f"{v:.4g}"


def fmt_margin(v: float) -> str:
    return f"{v:+.4g}"


# ---- the run: report.json, spec/values.csv, the benches' logs -------------------------------------

def parse_figures(text: str, where: str = "log") -> dict[str, list[float]]:
    """Every `name = number` line of a bench's log, values in order. A line of that form whose value
    is not a number is garbled and fails; other lines (notes, tool output) are not figures."""
    out: dict[str, list[float]] = {}
    for n, line in enumerate(text.splitlines(), 1):
        m = _FIGURE_NAME.match(line.strip())
        if not m:
            continue
        value = m.group(2).strip()
        if not _NUMBER.match(value):
            raise DatasheetError(f"{where}:{n}: garbled figure line {line.strip()!r}")
        out.setdefault(m.group(1), []).append(float(value))
    return out


def read_values(path: Path) -> dict[tuple[str, str], list[float]]:
    """signoff's spec/values.csv: {(row, where): [values]}; header row,where,value at least."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    out: dict[tuple[str, str], list[float]] = {}
    with path.open(newline="") as f:
        reader = csv.DictReader(f)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a signoff values.csv (header {reader.fieldnames})")
        for n, rec in enumerate(reader, 2):
            if None in rec or any(rec.get(k) is None for k in ("row", "where", "value")):
                raise DatasheetError(f"{path}:{n}: garbled line")
            try:
                value = float(rec["value"])
            except ValueError as error:
                raise DatasheetError(f"{path}:{n}: row {rec['row']} holds {rec['value']!r}") from error
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{n}: row {rec['row']} holds {rec['value']!r}")
            out.setdefault((rec["row"], rec["where"]), []).append(value)
    if not out:
        raise DatasheetError(f"{path}: no values")
    return out


VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")


def read_report(path: Path) -> dict:
    """report.json, with its verdict as signoff's last line prints it (`SIGNOFF WORD ...`) in
    data["verdict_line"]. The verdict is the report's `verdict` entry: a string, or an object holding
    one; a verdict that is none of signoff's five words is garbled and fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no report {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from error
    if not isinstance(data, dict) or "verdict" not in data:
        raise DatasheetError(f"{path}: no verdict")
    v = data["verdict"]
    if isinstance(v, dict):
        strings = [x for x in v.values() if isinstance(x, str)]
        v = next((x for x in strings if re.match(r"^(?:SIGNOFF )?[A-Z]+\b", x.strip())
                  and re.match(r"^(?:SIGNOFF )?([A-Z]+)", x.strip()).group(1) in VERDICTS), None)
    if not isinstance(v, str) or not v.strip():
        raise DatasheetError(f"{path}: no verdict")
    line = v.strip()
    if not line.startswith("SIGNOFF "):
        line = "SIGNOFF " + line
    m = re.match(r"^SIGNOFF ([A-Z]+)\b", line)
    if not m or m.group(1) not in VERDICTS:
        raise DatasheetError(f"{path}: verdict {v!r} is none of {', '.join(VERDICTS)}")
    data["verdict_line"] = line
    return data


@dataclass
class Run:
    folder: Path
    report: dict
    values: dict[tuple[str, str], list[float]]
    logs: dict[tuple[str, str], dict[str, list[float]]] = field(default_factory=dict)

    def log(self, bench: str, corner: str) -> dict[str, list[float]]:
        key = (bench, corner)
        if key not in self.logs:
            path = self.folder / "spec" / bench / corner / "command.log"
            if not path.is_file():
                raise DatasheetError(f"no log {path}")
            self.logs[key] = parse_figures(path.read_text(), str(path))
        return self.logs[key]

    def has_log(self, bench: str, corner: str) -> bool:
        return (self.folder / "spec" / bench / corner / "command.log").is_file()

    def figure(self, bench: str, corner: str, name: str) -> list[float]:
        """Every value the bench printed under the name at the corner; none fails."""
        values = self.log(bench, corner).get(name)
        if not values:
            raise DatasheetError(f"the {bench} bench at {corner} printed no {name} "
                                 f"({self.folder / 'spec' / bench / corner / 'command.log'})")
        return values

    def one(self, bench: str, corner: str, name: str) -> float:
        values = self.figure(bench, corner, name)
        if len(set(values)) != 1:
            raise DatasheetError(f"the {bench} bench at {corner} printed {name} {len(values)} times, unequal: {values}")
        return values[0]


def load_run(folder: Path, unfinished: str | None = None) -> Run:
    """The run folder. With unfinished (why the run has no report yet, e.g. its faults stage still
    running), report.json must be absent and the sheet is made from the spec stage's values and logs,
    its verdict line saying so; without it a missing report fails."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"no run folder {folder}")
    if unfinished is not None:
        if not unfinished.strip():
            raise DatasheetError("--unfinished needs the reason the run has no report yet")
        if (folder / "report.json").exists():
            raise DatasheetError(f"{folder} has its report: make the sheet from it, without --unfinished")
        values_path = folder / "spec" / "values.csv"
        report = {"verdict_line": f"none yet, the run's report is not written: {unfinished.strip()}",
                  "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(values_path.stat().st_mtime))
                  if values_path.is_file() else None}
        return Run(folder, report, read_values(values_path))
    report = read_report(folder / "report.json")
    values = read_values(folder / "spec" / "values.csv")
    return Run(folder, report, values)


def run_date(run: Run) -> str:
    """The run's date: report.json's own if it gives one, else its file's time (UTC)."""
    for key in ("date", "finished", "started", "time"):
        v = run.report.get(key)
        if isinstance(v, str) and re.match(r"^\d{4}-\d{2}-\d{2}", v):
            return v
    return time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime((run.folder / "report.json").stat().st_mtime))


# ---- the specification table -----------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    corner: str
    judged: bool
    values: tuple[float, ...]
    worst: float | None
    margin: float | None
    where: str          # the run folder the figure came from (spec/BENCH/CORNER)
    note: str = ""


@dataclass(frozen=True)
class RowResult:
    row: Row
    cells: tuple[Cell, ...]
    pending: str | None
    status: str


def row_result(run: Run, row: Row, pending: list[tuple[str, str]]) -> RowResult:
    reason = pending_reason(pending, row.name)
    cells = []
    missing = []
    for corner in CORNERS:
        judged = corner in row.corners
        where = f"spec/{row.bench}/{corner}"
        if judged:
            values = run.values.get((row.name, corner), [])
            if not values:
                missing.append(corner)
                cells.append(Cell(corner, True, (), None, None, where, "not printed"))
                continue
            w = worst(row, values)
            _check_log_agrees(run, row, corner, w)
            cells.append(Cell(corner, True, tuple(values), w, margin(row, w), where))
        else:
            values = run.log(row.bench, corner).get(row.figure, []) if run.has_log(row.bench, corner) else []
            if values:
                w = worst(row, values)
                cells.append(Cell(corner, False, tuple(values), w, margin(row, w), where, "not judged"))
            elif run.has_log(row.bench, corner):
                cells.append(Cell(corner, False, (), None, None, "", "not judged"))
            else:
                cells.append(Cell(corner, False, (), None, None, "", "not judged (no run at this corner)"))
    if missing and reason is None:
        raise DatasheetError(f"the report holds no value of row {row.name} at {', '.join(missing)}, "
                             "and signoff/pending does not name it")
    judged = [c for c in cells if c.judged and c.margin is not None]
    if missing:
        status = f"pending: {reason}"
    else:
        met = all(c.margin >= 0 for c in judged)
        status = "met" if met else "**MISSED**"
        if row.stretch:
            status = ("met" if met else "missed") + " (stretch: gates nothing)"
        elif reason is not None:
            status += f"; pending: {reason}"
    return RowResult(row, tuple(cells), reason, status)


def _check_log_agrees(run: Run, row: Row, corner: str, worst_value: float) -> None:
    """The report's worst value of a row at a corner is the worst the bench's own log printed there
    (when the bench has a log at that corner): a report and logs of different runs fail."""
    if not run.has_log(row.bench, corner):
        return
    logged = run.log(row.bench, corner).get(row.figure)
    if not logged:
        raise DatasheetError(f"row {row.name}: the report holds values at {corner}, but the {row.bench} "
                             f"bench's log there printed no {row.figure}")
    w = worst(row, logged)
    if not math.isclose(w, worst_value, rel_tol=1e-4, abs_tol=1e-9):
        raise DatasheetError(f"row {row.name} at {corner}: the report's worst value {worst_value:g} is not the "
                             f"worst its bench's log printed ({w:g})")


def cell_text(cell: Cell) -> str:
    if cell.worst is None:
        return cell.note
    n = len(cell.values)
    text = f"{fmt(cell.worst)} ({fmt_margin(cell.margin)})"
    if n > 1:
        text += f", worst of {n}"
    if not cell.judged:
        text = f"*{text}, not judged*"
    return text


def spec_table(results: list[RowResult], corners: dict[str, dict]) -> list[str]:
    lines = [
        "| row | what | limit | unit | " + " | ".join(f"{c} ({_corner_short(corners[c])})" for c in CORNERS)
        + " | source | bench, run folders | status |",
        "|---|---|---|---|" + "---|" * len(CORNERS) + "---|---|---|",
    ]
    for r in results:
        folders = sorted({c.where for c in r.cells if c.where and c.judged})
        run_text = ", ".join(f"`{f}`" for f in folders) if folders else ""
        name = r.row.name + (" (stretch)" if r.row.stretch else "")
        about = r.row.about
        if tuple(r.row.corners) != CORNERS:
            about += f" (judged at {', '.join(r.row.corners)}: {r.row.reason})" if r.row.reason else \
                f" (judged at {', '.join(r.row.corners)})"
        lines.append(f"| {name} | {about} | {limit_text(r.row)} | {r.row.unit} | "
                     + " | ".join(cell_text(c) for c in r.cells)
                     + f" | {source_of(r.row)} | {r.row.bench}: {run_text} | {r.status} |")
    return lines


_CD_LINE = re.compile(r"cd (\S+) && (.*)$")
_BASH_C = re.compile(r"bash -e -o pipefail -c (?:'(.*)'|(\S.*))$")
# an absolute path: a slash that starts a word (not a/b, not ./a), followed by a name
_ABSOLUTE = re.compile(r"(?<![\w.~$-])/[\w.-]+")


def split_command(line: str) -> tuple[str | None, str]:
    """(the directory signoff ran it in, the bench's own command) of a command.log.cmd line:
    `cd DIR && bash -e -o pipefail -c 'CMD'` (or CMD unquoted) gives (DIR, CMD); a line of another
    form is the command itself, run nowhere named."""
    m = _CD_LINE.match(line.strip())
    if not m:
        return None, line.strip()
    rest = m.group(2).strip()
    b = _BASH_C.match(rest)
    return m.group(1), (b.group(1) if b.group(1) is not None else b.group(2)) if b else rest


def shown_command(cmd: str, where: str | None, folder: Path) -> str:
    """A bench's command as the sheet shows it: paths under the directory it ran in (the project's
    root of the tree that ran) relative to it, the run's folder as RUN. A machine's absolute path
    left over is refused (DatasheetError): the sheet names no machine's paths."""
    out = cmd.replace(str(folder), "RUN")
    if where:
        out = out.replace(f"{where.rstrip('/')}/", "").replace(where, ".")
    if _ABSOLUTE.search(out):
        raise DatasheetError(f"the command {cmd!r} names an absolute path the sheet cannot show relative to "
                             f"the project's root")
    return out


def run_root(run: Run, benches: list[str]) -> str | None:
    """The directory every bench of the run ran in (the project's root of the tree that ran), from
    the commands' `cd DIR &&`; None where they name none. Different directories are refused."""
    dirs = set()
    for bench in benches:
        for c in CORNERS:
            path = run.folder / "spec" / bench / c / "command.log.cmd"
            if path.is_file() and path.read_text().strip():
                where, _ = split_command(path.read_text().strip().splitlines()[-1])
                if where:
                    dirs.add(where)
    if len(dirs) > 1:
        raise DatasheetError(f"the run's benches ran in different directories: {sorted(dirs)}")
    return dirs.pop() if dirs else None


def folder_text(folder: Path, root: Path, where: str | None) -> str:
    """The run's folder as the sheet names it: relative to this project's root, or to the root of the
    tree that ran (where), never a machine's absolute path."""
    try:
        return f"`{Path(folder).resolve().relative_to(Path(root).resolve())}` (under the project's root)"
    except ValueError:
        pass
    if where:
        for candidate in (Path(folder), Path(folder).resolve()):
            try:
                return (f"`{candidate.relative_to(Path(where))}` (under the project's root of the tree that "
                        f"ran)")
            except ValueError:
                continue
    return "outside the project's root (the folder the sheet was made from)"


def bench_commands(run: Run, benches: list[str]) -> list[tuple[str, str, str]]:
    """(bench, corners it ran at, its command) from each run folder's command.log.cmd, as
    shown_command shows it (every bench runs from the project's root)."""
    out = []
    where = run_root(run, benches)
    for bench in benches:
        ran = [c for c in CORNERS if (run.folder / "spec" / bench / c).is_dir()]
        if not ran:
            raise DatasheetError(f"the run has no folder of the {bench} bench under spec/")
        cmds = set()
        for c in ran:
            path = run.folder / "spec" / bench / c / "command.log.cmd"
            if not path.is_file():
                raise DatasheetError(f"no spec/{bench}/{c}/command.log.cmd in the run's folder")
            line = path.read_text().strip().splitlines()[-1] if path.read_text().strip() else ""
            _, cmd = split_command(line)
            cmds.add(shown_command(cmd, where, run.folder))
        out.append((bench, ", ".join(ran), "; ".join(sorted(cmds))))
    return out


def _corner_short(c: dict) -> str:
    return f"{c.get('vdd', '?'):g} V, {c.get('temp', '?'):g} C" if isinstance(c.get("vdd"), (int, float)) else ""


# ---- static parts: the analog top ------------------------------------------------------------------

def _read(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no source {path}")
    return path.read_text()


def analog_top(path: Path) -> tuple[list[str], list[str], list[str]]:
    """(description lines, port lines, ports in order) of circuits/bandboost_tx.sp: the header's text
    before its "Ports" list, the Ports list, and the .subckt line's ports. Every port of the .subckt
    must be named in the header's list, and every name of the list must be a port."""
    text = _read(path)
    lines = text.splitlines()
    header = []
    for line in lines:
        if not line.startswith("*"):
            break
        header.append(line[1:].rstrip()[1:] if line[1:2] == " " else line[1:].rstrip())
    try:
        k = next(i for i, ln in enumerate(header) if ln.startswith("Ports"))
    except StopIteration:
        raise DatasheetError(f"{path}: the header has no Ports list") from None
    desc = _trim_blank(header[:k])
    port_lines = _trim_blank(header[k + 1:])
    if not desc or not port_lines:
        raise DatasheetError(f"{path}: empty header section")
    m = re.search(r"^\.subckt\s+bandboost_tx\s+(.*?)(?=^[^+])", text, re.M | re.S | re.I)
    if not m:
        raise DatasheetError(f"{path}: no .subckt bandboost_tx")
    ports = " ".join(ln.lstrip("+") for ln in m.group(1).splitlines()).split()
    documented: list[str] = []
    for ln in port_lines:
        pm = re.match(r"^\s{2}(\S.*?)\s{2,}(in|out|inout)?\s*(.*)$", ln)
        if not pm:
            if ln.startswith("    "):
                continue  # a continuation of the line above
            raise DatasheetError(f"{path}: port line the parser can't read: {ln!r}")
        documented += expand_ports(pm.group(1), ln)
    undocumented = [p for p in ports if p not in documented]
    unknown = [p for p in documented if p not in ports]
    if undocumented or unknown:
        raise DatasheetError(f"{path}: the header's port list and the .subckt disagree "
                             f"(not in the list: {undocumented}; not ports: {unknown})")
    return desc, port_lines, ports


def expand_ports(names: str, line: str) -> list[str]:
    """Port names of a header entry: `d0..d15`, `ckin0..270` (the four phases), `tK_0..tK_4` (K from
    the line's `K = ...` list), `pad_p/n`, `s0, s1`."""
    out = []
    for part in [p.strip() for p in names.split(",") if p.strip()]:
        if "K" in part:
            km = re.search(r"K\s*=\s*([\d,\s]+)", line)
            if not km:
                raise DatasheetError(f"port entry {part!r} without its K = list")
            for k in [x.strip() for x in km.group(1).split(",") if x.strip()]:
                out += expand_ports(part.replace("K", k), "")
            continue
        m = re.match(r"^([a-z_]+?)(\d+)\.\.(?:\1)?(\d+)$", part)
        if m:
            base, a, b = m.group(1), int(m.group(2)), int(m.group(3))
            step = 90 if (a, b) == (0, 270) else 1
            out += [f"{base}{i}" for i in range(a, b + 1, step)]
            continue
        m = re.match(r"^([a-z0-9_]+_)(\d+)\.\.\1(\d+)$", part)
        if m:
            out += [f"{m.group(1)}{i}" for i in range(int(m.group(2)), int(m.group(3)) + 1)]
            continue
        m = re.match(r"^([a-z0-9_]+)_p/n$", part)
        if m:
            out += [f"{m.group(1)}_p", f"{m.group(1)}_n"]
            continue
        if not re.match(r"^[a-z][a-z0-9_]*$", part):
            raise DatasheetError(f"port entry the parser can't read: {part!r}")
        out.append(part)
    return out


def _trim_blank(lines: list[str]) -> list[str]:
    while lines and not lines[0].strip():
        lines = lines[1:]
    while lines and not lines[-1].strip():
        lines = lines[:-1]
    return lines


# ---- static parts: the logic -----------------------------------------------------------------------

@dataclass(frozen=True)
class Port:
    direction: str
    width: int
    name: str
    comment: str


def module_ports(path: Path, module: str) -> list[Port]:
    """The ANSI port list of a SystemVerilog module: direction, width, name, trailing comment."""
    text = _read(path)
    m = re.search(rf"^module\s+{module}\s*(?:#\(.*?\))?\s*\((.*?)^\);", text, re.M | re.S)
    if not m:
        raise DatasheetError(f"{path}: no module {module}")
    ports = []
    section = ""
    for line in m.group(1).splitlines():
        s = line.strip()
        if not s:
            continue
        if s.startswith("//"):
            section = s[2:].strip()   # a comment over a group of ports describes those without their own
            continue
        pm = re.match(r"^(input|output|inout)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*([A-Za-z_]\w*)\s*,?\s*(?://\s*(.*))?$", s)
        if not pm:
            raise DatasheetError(f"{path}: port line the parser can't read: {s!r}")
        width = int(pm.group(2)) - int(pm.group(3)) + 1 if pm.group(2) else 1
        ports.append(Port(pm.group(1), width, pm.group(4), (pm.group(5) or section).strip()))
    if not ports:
        raise DatasheetError(f"{path}: module {module} has no ports")
    return ports


def package_constants(path: Path) -> dict[str, tuple[int, str]]:
    """`localparam ... Name = W'dN;  // comment` of a package: {Name: (value, comment)}."""
    text = _read(path)
    out = {}
    for m in re.finditer(r"^\s*localparam\s+(?:logic\s*(?:\[\d+:\d+\])?|int unsigned|int)\s+(\w+)\s*=\s*([^;]+);\s*(?://\s*(.*))?$",
                         text, re.M):
        out[m.group(1)] = (sv_literal(m.group(2), path), (m.group(3) or "").strip())
    if not out:
        raise DatasheetError(f"{path}: no localparam")
    return out


def sv_literal(text: str, where: object = "") -> int:
    s = text.strip().replace("_", "")
    m = re.match(r"^(\d+)?'([dhbo])([0-9a-fA-F]+)$", s)
    if m:
        return int(m.group(3), {"d": 10, "h": 16, "b": 2, "o": 8}[m.group(2)])
    if re.match(r"^\d+$", s):
        return int(s)
    raise DatasheetError(f"{where}: not a literal: {text!r}")


@dataclass(frozen=True)
class Field:
    hi: int
    lo: int
    name: str
    access: str
    reset: int | None
    text: str

    @property
    def bits(self) -> str:
        return f"[{self.hi}]" if self.hi == self.lo else f"[{self.hi}:{self.lo}]"


@dataclass
class Register:
    address: int
    name: str
    fields: list[Field]
    group: str = ""   # registers sharing one field list (TRIM0..TRIM270)


_REG = re.compile(r"^0x([0-9A-Fa-f]{2})\s+([A-Z][A-Z0-9]*)\s*(.*)$")
_FIELD = re.compile(r"^\[(\d+)(?::(\d+))?\]\s+(?:([a-z][a-z0-9_]*)\s+)?(RW|R|W)(?:\s+(.*))?$")


def register_map(regs_path: Path, pkg_path: Path) -> tuple[list[Register], list[str]]:
    """The register map of bbtx_regs.sv's header table, with the table's own lines.

    Table lines: `0xAA NAME [hi:lo] field ACCESS RESET text`, a field alone on a line below its
    register, or a continuation of the text above. Registers named PREFIX<digits> on consecutive lines
    (TRIM0..TRIM270) share the fields listed under any of them. Checks: every address of the package
    (Addr*) is in the table under its name, and no other; fields lie in 31..0 and do not overlap; an
    R or RW field has a numeric reset that fits its width; each RW field's reset equals the reset
    value of the register that the register block's write of that address and those bits sets.
    """
    text = _read(regs_path)
    lines = text.splitlines()
    try:
        start = next(i for i, ln in enumerate(lines) if ln.startswith("// Register map"))
    except StopIteration:
        raise DatasheetError(f"{regs_path}: no 'Register map' table in the header") from None
    table = []
    for ln in lines[start + 1:]:
        body = ln[2:] if ln.startswith("//") else None
        if body is None or not body.strip():
            break
        table.append(body)
    regs: list[Register] = []
    last: Field | None = None
    for body in table:
        s = body.strip()
        rm = _REG.match(s)
        if rm:
            regs.append(Register(int(rm.group(1), 16), rm.group(2), []))
            s = rm.group(3).strip()
            last = None
            if not s:
                continue
        if not regs:
            raise DatasheetError(f"{regs_path}: register table line before any register: {body!r}")
        fm = _FIELD.match(s)
        if fm:
            hi = int(fm.group(1))
            lo = int(fm.group(2)) if fm.group(2) is not None else hi
            access, rest = fm.group(4), (fm.group(5) or "").strip()
            reset = None
            if access != "W":
                rs = re.match(r"^(\d+)(?:\s+(.*))?$", rest)
                if not rs:
                    raise DatasheetError(f"{regs_path}: field {fm.group(3) or ''}{fm.group(0)[:12]!r} of "
                                         f"{regs[-1].name} has no reset value: {body!r}")
                reset, rest = int(rs.group(1)), (rs.group(2) or "")
            last = Field(hi, lo, fm.group(3) or regs[-1].name.lower(), access, reset, rest.strip())
            regs[-1].fields.append(last)
        elif s.startswith("[") or s.startswith("0x"):
            raise DatasheetError(f"{regs_path}: register table line the parser can't read: {body!r}")
        elif last is not None:
            regs[-1].fields[-1] = last = Field(last.hi, last.lo, last.name, last.access, last.reset,
                                               (last.text + " " + s).strip())
        else:
            raise DatasheetError(f"{regs_path}: register table line the parser can't read: {body!r}")
    if not regs:
        raise DatasheetError(f"{regs_path}: the register table is empty")
    _group_registers(regs)
    for r in regs:
        if not r.fields:
            raise DatasheetError(f"{regs_path}: register {r.name} has no field")
        used = 0
        for f in r.fields:
            if not 0 <= f.lo <= f.hi <= 31:
                raise DatasheetError(f"{regs_path}: {r.name}{f.bits} lies outside 31..0")
            mask = ((1 << (f.hi - f.lo + 1)) - 1) << f.lo
            if used & mask:
                raise DatasheetError(f"{regs_path}: {r.name}{f.bits} overlaps another field")
            used |= mask
            if f.reset is not None and f.reset >> (f.hi - f.lo + 1):
                raise DatasheetError(f"{regs_path}: {r.name}.{f.name} reset {f.reset} does not fit {f.bits}")
    # the package's addresses
    consts = package_constants(pkg_path)
    addrs = {k[4:].upper(): v for k, (v, _) in consts.items() if k.startswith("Addr")}
    table_addrs = {r.name: r.address for r in regs}
    if addrs != table_addrs:
        raise DatasheetError(f"the register table of {regs_path} and the addresses of {pkg_path} disagree: "
                             f"table {sorted(table_addrs.items())}, package {sorted(addrs.items())}")
    _check_resets(regs, text, consts, regs_path)
    return regs, table


def _group_registers(regs: list[Register]) -> None:
    i = 0
    while i < len(regs):
        prefix = re.sub(r"\d+$", "", regs[i].name)
        j = i + 1
        if prefix != regs[i].name:
            while j < len(regs) and re.sub(r"\d+$", "", regs[j].name) == prefix and regs[j].name != prefix:
                j += 1
        if j - i > 1:
            fields = [f for r in regs[i:j] for f in r.fields]
            names = "..".join((regs[i].name, regs[j - 1].name))
            for r in regs[i:j]:
                r.fields = list(fields)
                r.group = names
        i = j


def _check_resets(regs: list[Register], text: str, consts: dict[str, tuple[int, str]], where: Path) -> None:
    """Each RW field's table reset against the register block: the register written from those
    bits of reg_wdata_i when that address is written, and its value in the reset branch."""
    wr_addr = {}
    for m in re.finditer(r"assign\s+(wr_\w+(?:\[\d+\])?)\s*=\s*reg_we_i\s*&&\s*\(reg_addr_i\s*==\s*(Addr\w+)\)", text):
        wr_addr[m.group(1)] = consts[m.group(2)][0] if m.group(2) in consts else None
    resets = {}
    rb = re.search(r"if\s*\(!rst_ni\)\s*begin(.*?)end\s+else\s+begin", text, re.S)
    if not rb:
        raise DatasheetError(f"{where}: no reset branch")
    for m in re.finditer(r"(\w+)\s*<=\s*([^;]+);", rb.group(1)):
        resets[m.group(1)] = m.group(2).strip()
    # writes: `if (wr_x) begin ... q <= reg_wdata_i[hi:lo]; ... end` and the trims' loop on wr_trim[k]
    writes: dict[tuple[int, int, int], str] = {}
    for m in re.finditer(r"if\s*\((wr_\w+)(\[k\])?\)\s*begin(.*?)end", text, re.S):
        wr, indexed, body = m.group(1), m.group(2), m.group(3)
        targets = [f"{wr}[{k}]" for k in range(4)] if indexed else [wr]
        for w in targets:
            if w not in wr_addr:
                raise DatasheetError(f"{where}: {w} is written but never decoded from an address")
            for a in re.finditer(r"(\w+)(?:\[k\])?\s*<=\s*reg_wdata_i(?:\[(\d+)(?::(\d+))?\])?\s*;", body):
                hi = int(a.group(2)) if a.group(2) else 31
                lo = int(a.group(3)) if a.group(3) else (hi if a.group(2) else 0)
                writes[(wr_addr[w], hi, lo)] = a.group(1)
    checked = 0
    for r in regs:
        for f in r.fields:
            if f.access != "RW":
                continue
            reg = writes.get((r.address, f.hi, f.lo))
            if reg is None:
                raise DatasheetError(f"{where}: {r.name}{f.bits} is RW in the table, but the register block "
                                     "writes no register from those bits at that address")
            if reg not in resets:
                raise DatasheetError(f"{where}: {reg} has no reset value")
            value = _reset_value(resets[reg], consts, where)
            if value != f.reset:
                raise DatasheetError(f"{where}: {r.name}.{f.name} resets to {value} in the register block "
                                     f"({reg} <= {resets[reg]}), {f.reset} in the table")
            checked += 1
    if not checked:
        raise DatasheetError(f"{where}: no RW field could be checked against the register block")


def _reset_value(expr: str, consts: dict[str, tuple[int, str]], where: Path) -> int:
    """A reset branch's value: a package constant or a literal, or {N{X}} (every element X)."""
    s = expr.strip()
    m = re.match(r"^\{(\d+)\{(.+)\}\}$", s)
    if m:
        s = m.group(2).strip()
    if s in consts:
        return consts[s][0]
    return sv_literal(s, where)


# ---- static parts: modes and the training sequence ------------------------------------------------

def modes(pkg_path: Path) -> list[tuple[int, str, str]]:
    """The word sources (Mode* of the package): (value, name, comment)."""
    consts = package_constants(pkg_path)
    out = [(v, k[4:], c) for k, (v, c) in consts.items() if k.startswith("Mode")]
    if not out:
        raise DatasheetError(f"{pkg_path}: no Mode constant")
    return sorted(out)


def sequence_text(seq_path: Path) -> list[str]:
    """The sequencer's header: its numbered steps, from `On start` to the line on counts."""
    lines = _read(seq_path).splitlines()
    body = []
    for ln in lines:
        if not ln.startswith("//"):
            break
        body.append(ln[3:] if ln.startswith("// ") else ln[2:])
    text = [ln for ln in body]
    try:
        first = next(i for i, ln in enumerate(text) if re.match(r"^\s*1\.\s", ln))
    except StopIteration:
        raise DatasheetError(f"{seq_path}: the header has no numbered steps") from None
    steps = _trim_blank(text[first:])
    if not any("Time-out" in ln or "time-out" in ln for ln in steps):
        raise DatasheetError(f"{seq_path}: the header's steps name no time-out")
    return steps


def timeouts(regs: list[Register]) -> list[tuple[str, Field]]:
    """The TIMEOUT and SETTLE fields of the register map, with their reset values."""
    out = []
    for r in regs:
        if r.name in ("TIMEOUT", "SETTLE"):
            for f in r.fields:
                if f.reset is None:
                    raise DatasheetError(f"{r.name}.{f.name} has no reset value")
                out.append((r.name, f))
    if not any(r == "TIMEOUT" for r, _ in out):
        raise DatasheetError("the register map has no TIMEOUT register")
    return out


# ---- the doubled-wire-load table -------------------------------------------------------------------

def wires2x(path: Path) -> tuple[str, list[str]]:
    """(run line, table lines) of docs/wires2x.md: its first line and its margin table."""
    lines = _read(path).splitlines()
    if not lines or not lines[0].startswith("Generated by"):
        raise DatasheetError(f"{path}: the first line does not name the run that made it")
    table = [ln for ln in lines if ln.startswith("|")]
    if len(table) < 3:
        raise DatasheetError(f"{path}: no margin table")
    return lines[0], table


def half_rate_model(path: Path) -> tuple[str, list[str]]:
    """(run line, summary table lines) of docs/half_rate_model.md (make mode-model): its first line and
    its first table, one row a corner."""
    lines = _read(path).splitlines()
    if not lines or not lines[0].startswith("Generated by"):
        raise DatasheetError(f"{path}: the first line does not name the run that made it")
    table: list[str] = []
    for ln in lines[1:]:
        if ln.startswith("|"):
            table.append(ln)
        elif table:
            break
    if len(table) < 2 + len(CORNERS) or not all(any(f"| {c} |" in ln for ln in table) for c in CORNERS):
        raise DatasheetError(f"{path}: no summary table with a row at each of {', '.join(CORNERS)}")
    return lines[0], table


# The half-rate mode's figures the sheet shows from the lane stage at tt (transistors, but the model's).
MODE_LANE_ROWS = (
    ("termination code (the lane stage's, written with TERM's override)", "mode_code_term"),
    ("boost code, chosen by the model in the mode, written by the logic", "mode_code_boost"),
    ("delay trims 0 / 90 / 180 / 270, left by the logic's training in the mode", None),
    ("PRBS7 bits compared at the far end (transistor lane)", "mode_bits"),
    ("errors among them", "mode_errors"),
    ("far-end eye height (mV, transistor lane)", "mode_eye_height_mv"),
    ("far-end eye width (UI of 80 ps, transistor lane)", "mode_eye_width_ui"),
    ("far-end eye height, model on the same bits and codes (mV)", "mode_model_eye_height_mv"),
    ("model against transistors (%)", "mode_model_error_pct"),
    ("energy per bit at 12.5 Gb/s, every supply (pJ/bit, transistor lane)", "mode_energy_pj"),
)


def mode_section(run: Run, root: Path) -> list[str]:
    """The half-rate mode's part of the sheet: its lane at tt, its model's climb at tt and ss (the
    lane stage's), its UI spread at every corner (the corrector stage's) and the full model's summary
    (docs/half_rate_model.md). A figure missing from a log fails."""
    L = ["### The 12.5 Gb/s half-rate mode (CTRL.half = 1)", ""]
    L.append("Each bit fills two of mux4's quarter-rate slots, so only the rises of ck0 and ck180 make data "
             "edges (the register map above gives the word interface and the change of mode). The lane stage "
             "at tt runs the mode's whole transistor lane beside the 25 Gb/s one (`spec/lane/tt`, its deck "
             "in `spec/lane/tt/lane_half`), the pin `half` high (the pre-driver's stages 2 and 3 at half their tails "
             "with twice their loads):")
    L += ["", "| the mode at tt | value |", "|---|---|"]
    for label, name in MODE_LANE_ROWS:
        if name is None:
            trims = " / ".join(fmt(run.one("lane", "tt", f"mode_code_trim{p}")) for p in (0, 90, 180, 270))
            L.append(f"| {label} | {trims} |")
            continue
        v = run.one("lane", "tt", name)
        if name == "mode_energy_pj":
            L.append(f"| {label} | {fmt(v)} ({fmt(v * 12.5)} mW) |")
        else:
            L.append(f"| {label} | {fmt(v)} |")
    L += ["", "The model's statistical eye in the mode at an estimated 1e-12 (the lane stage's climb over short "
              "boost runs with the pin high, at the same jitter and noise as at 25 Gb/s; model), and the mode's "
              "UI spread, the worst of the five seeds at +-4 ps (the corrector stage: each seed's judged deck at "
              "its training in the mode; transistors):", ""]
    L += ["| | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, name in (("the mode's code by the model's climb", "mode_code_boost"),
                        ("statistical-eye height (mV)", "mode_stat_eye_height_mv"),
                        ("statistical-eye width (UI of 80 ps)", "mode_stat_eye_width_ui")):
        cells = []
        for c in CORNERS:
            cells.append(fmt(run.one("lane", c, name)) if run.has_log("lane", c) and run.log("lane", c).get(name)
                         else "not run (no row reads it here)")
        L.append(f"| {label} | " + " | ".join(cells) + " |")
    cells = []
    for c in CORNERS:
        log = run.log("lane", c) if run.has_log("lane", c) else {}
        codes = sorted(int(n.rsplit("_", 1)[1]) for n in log if n.startswith("mode_stat_eye_height_mv_code_"))
        cells.append(", ".join(f"{k}: {fmt(run.one('lane', c, f'mode_stat_eye_height_mv_code_{k}'))}" for k in codes)
                     or "not run")
    L.append("| height by climbed code (mV) | " + " | ".join(cells) + " |")
    L.append("| the mode's UI spread, worst seed (ps) | "
             + " | ".join(fmt(run.one("corrector", c, "mode_ui_spread_worst_ps")) for c in CORNERS) + " |")
    line, table = half_rate_model(root / "docs" / "half_rate_model.md")
    L += ["", f"The mode's full model at every corner, every code's boost run with the pin high, from "
              f"docs/half_rate_model.md, not from the run above. Its run line: \"{line}\"", ""] + table
    return L


# ---- the sheet -------------------------------------------------------------------------------------

def _corner_values(run: Run, bench: str, name: str) -> dict[str, float]:
    return {c: run.one(bench, c, name) for c in CORNERS}


# Words for the power figures the benches print; a figure not listed is shown by its name alone.
POWER_WORDS = {
    "rcal_rep_on_uw": "calibration replica powered (termination calibration only), DC",
    "rcal_rep_off_uw": "calibration replica off (cal_en = 0), DC",
    "rcal_tran_on_uw": "calibration replica powered, in the calibration's transient run",
    "rcal_tran_off_uw": "calibration replica off, in the calibration's transient run",
}



# The supplies of the driver's boost bench (benches/blocks/drv_boost.sp), each at vdd, and what each feeds.
BOOST_SUPPLIES = (
    ("vdd_cur", "the driver, tx_drv: pre-driver, DC driver, booster, both terminations"),
    ("far_cur", "the far-end termination, 50 ohm a side to vdd (part of the driver's current)"),
    ("mux_cur", "mux4"),
    ("ck_cur", "the clock path: four clock buffers and four dcc_dly at code 16"),
    ("bias_cur", "bias"),
)


def boost_run_energy(run: "Run", corner: str, code: int) -> dict[str, float]:
    """Energy per bit (pJ) by supply at the judged boost code, from the blocks stage's log at the corner:
    drv_energy_fj_<supply>, which the blocks bench prints from its drv_boost run at that code (each
    supply's power averaged over the pattern's low-frequency periods and its 1010 run,
    drv_bench.boost_analysis, over 25 Gb/s). The log's code_boost must be `code`; a supply missing,
    printed twice differently, or not a finite non-negative figure fails."""
    logged = run.log("blocks", corner)
    judged = logged.get("code_boost")
    if not judged or int(judged[-1]) != code:
        raise DatasheetError(f"the blocks log at {corner} judged boost code {judged[-1] if judged else None}, not {code}")
    out = {}
    for name, _ in BOOST_SUPPLIES:
        values = logged.get(f"drv_energy_fj_{name}")
        if not values:
            raise DatasheetError(f"the blocks log at {corner} has no drv_energy_fj_{name}")
        if len(set(values)) != 1:
            raise DatasheetError(f"the blocks log at {corner} printed drv_energy_fj_{name} as {values}")
        fj = float(values[0])
        if not math.isfinite(fj) or fj < 0:
            raise DatasheetError(f"the blocks log at {corner}: drv_energy_fj_{name} is {fj!r}")
        out[name] = fj * 1e-3
    return out


def _power_figures(run: Run) -> dict[str, dict[str, float]]:
    """Per-block power figures that the blocks and lane benches printed, by name and corner."""
    pat = re.compile(r"^(?:\w+_)?power(?:_\w+)?$|^\w+_(?:mw|uw)(?:_\w+)?$")
    out: dict[str, dict[str, float]] = {}
    for bench in ("blocks", "lane"):
        for c in CORNERS:
            for name, values in run.log(bench, c).items():
                if pat.match(name):
                    out.setdefault(f"{bench}.{name}", {})[c] = values[-1]
    return out


# The chip team's channel files the sheet shows the model's command on: one that reads cleanly and one
# that it repairs (tests/cases/touchstone, written by its make_cases.py), with the blocks stage's driver
# responses at ss (its model_inputs.npz).
CLI_CASES = (("a causal 150 mm line from 10 MHz, which reads cleanly", "tests/cases/touchstone/line_10m.s4p"),
             ("the same line's magnitude with a linear phase, as simple loss models write it, which the model "
              "repairs", "tests/cases/touchstone/line_linear.s4p"))
CLI_CORNER = "ss"


def model_cli_text(touchstone: Path, inputs: Path, corner: str = CLI_CORNER) -> str:
    """What `python3 -m bandboost.model --touchstone FILE --corner C --inputs NPZ` prints (run in this
    process); a non-zero exit or a missing input is a DatasheetError."""
    import contextlib
    import io

    from . import model

    if not Path(touchstone).is_file():
        raise DatasheetError(f"no channel file {touchstone}")
    if not Path(inputs).is_file():
        raise DatasheetError(f"no driver responses {inputs} (the blocks stage writes them)")
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = model.main(["--touchstone", str(touchstone), "--ports", "1,2,3,4", "--corner", corner,
                           "--inputs", str(inputs)])
    if code != 0:
        raise DatasheetError(f"the model's command on {touchstone} exited {code}: {err.getvalue().strip()}")
    return out.getvalue()


def _cli_shown(text: str, folder: Path, root: Path | None = None) -> list[str]:
    """The command's lines for the sheet: every channel and assumption line and the chosen code's, not
    every code's (the run folder's absolute path shown as RUN, the project's as a relative path)."""
    figures = dict(line.split(" = ", 1) for line in text.splitlines() if " = " in line and not line.startswith("#"))
    if "model_code_boost" not in figures:
        raise DatasheetError("the model's command printed no model_code_boost")
    chosen = figures["model_code_boost"]
    shown = []
    for line in text.splitlines():
        name = line.split(" = ", 1)[0]
        if name.startswith("stat_eye_") and "_code_" in name and not name.endswith(f"_code_{chosen}"):
            continue
        line = line.replace(str(folder), "RUN")
        shown.append(line.replace(f"{Path(root).resolve()}/", "") if root is not None else line)
    return shown


def generate(run_dir: Path, commit: str, run_name: str, root: Path = ROOT, pending_path: Path | None = None,
             limits_path: Path | None = None, date: str | None = None,
             unfinished: str | None = None, model_cli=None, config_path: Path | None = None) -> str:
    """The sheet's text (see the module's docstring); date overrides the run's date; model_cli
    replaces model_cli_text (for tests)."""
    root = Path(root)
    run = load_run(run_dir, unfinished)
    rows, corners = load_limits(limits_path or root / "signoff" / "bandboost.limits.toml")
    pending_file = pending_path or root / "signoff" / "pending"
    pending = load_pending(pending_file)
    rows, mode_rows = split_mode_rows(rows, load_config_rows(config_path or root / CONFIG, corners))
    results = [row_result(run, row, pending) for row in rows]
    mode_results = [row_result(run, row, pending) for row in mode_rows]
    date = date or run_date(run)
    verdict = run.report["verdict_line"]

    desc, port_lines, ports = analog_top(root / "circuits" / "bandboost_tx.sp")
    lports = module_ports(root / "rtl" / "bbtx_logic.sv", "bbtx_logic")
    mode_list = modes(root / "rtl" / "bbtx_pkg.sv")
    regs, _ = register_map(root / "rtl" / "bbtx_regs.sv", root / "rtl" / "bbtx_pkg.sv")
    steps = sequence_text(root / "rtl" / "bbtx_seq.sv")
    tos = timeouts(regs)
    w_line, w_table = wires2x(root / "docs" / "wires2x.md")

    runref = f"{run_name}, commit {commit}, {date}"
    L: list[str] = []
    L.append(f"Generated by `bandboost/datasheet.py` (make datasheet) from signoff run {CONFIG} "
             f"({runref}; verdict {verdict}) and the project's sources; do not edit.")
    L += ["", "# bandboost-tx datasheet", ""]
    benches = list(dict.fromkeys(r.bench for r in rows))
    folder = folder_text(run.folder, root, run_root(run, benches))
    L.append(f"Run: signoff run {CONFIG} — {runref}; its output folder was {folder}, and the run folders "
             f"named below are under it. Verdict line: `{verdict}`. "
             "\"Transistors\" means ngspice on the ASAP7 models at the corner, schematic with estimated "
             "junction areas and wire loads (no layout); \"model\" means bandboost.model on the driver's "
             "transistor step responses. Every figure below is from that run unless a line names another.")
    L.append("")

    # 1. what it is
    L += ["## 1. What it is", ""]
    L.append("A 25 Gb/s NRZ transmitter slice for the host-side ports of a switch ASIC that drive a retimer, "
             "on the ASAP7 predictive FinFET models at 0.7 V (pre-layout). Its equaliser is transmit "
             "pre-distortion by a composite current-mode driver: a DC driver with a steady tail, and a "
             "booster beside it fed through single-pole RC high-pass filters, with a 3-bit boost code. It "
             "ships with its training logic (SystemVerilog), its modes and a link model (Python).")
    L += ["", "### Block diagram (circuits/bandboost_tx.sp, its header)", "", "```"] + desc + ["```", ""]
    L += ["### Pins of the analog top (`.subckt bandboost_tx`)", ""]
    L.append("Ports in order: " + " ".join(f"`{p}`" for p in ports) + f" ({len(ports)} ports).")
    L += ["", "```"] + port_lines + ["```", ""]
    L += ["### Pins of the logic top (`module bbtx_logic`)", "", "| port | direction | width | what |", "|---|---|---|---|"]
    L += [f"| `{p.name}` | {p.direction} | {p.width} | {p.comment} |" for p in lports]
    L += ["", "### Supplies and corners", ""]
    L.append("One supply, `vdd` (0.7 V +-5 %) against `vss`, for the analog top; the logic's cells take "
             "their own supply in the flow. The corners of the specification:")
    L += ["", "| corner | process | vdd (V) | temperature (C) | res_scale | cap_scale | wire_scale |", "|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        k = corners[c]
        p = k.get("params", {})
        L.append(f"| {c} | {k.get('process')} | {k.get('vdd')} | {k.get('temp')} | {p.get('res_scale')} | "
                 f"{p.get('cap_scale')} | {p.get('wire_scale')} |")
    L += ["", "### Modes (CTRL.mode and CTRL.idle)", "", "| CTRL.mode | source | what |", "|---|---|---|"]
    L += [f"| {v} | {n} | {c} |" for v, n, c in mode_list]
    idle = next((f for r in regs if r.name == "CTRL" for f in r.fields if f.name == "idle"), None)
    if idle is None:
        raise DatasheetError("the register map has no CTRL.idle")
    L += ["", f"Electrical idle is CTRL.idle = 1 (reset value {idle.reset}): {idle.text}."]
    L += ["", "### Register map (rtl/bbtx_regs.sv, checked against rtl/bbtx_pkg.sv)", ""]
    L.append("32-bit registers at byte addresses on the word clock; the text of each field is the register "
             "block's own. Registers listed together share one field layout (one a phase).")
    L += ["", "| address | register | bits | field | access | reset | what |", "|---|---|---|---|---|---|---|"]
    done_groups = set()
    for r in regs:
        if r.group:
            if r.group in done_groups:
                continue
            done_groups.add(r.group)
            members = [x for x in regs if x.group == r.group]
            addr = ", ".join(f"0x{x.address:02X}" for x in members)
            name = ", ".join(x.name for x in members)
        else:
            addr, name = f"0x{r.address:02X}", r.name
        for f in r.fields:
            L.append(f"| {addr} | {name} | {f.bits} | {f.name} | {f.access} | "
                     f"{'' if f.reset is None else f.reset} | {f.text} |")
    L.append("")
    L += ["### Training sequence and its time-outs (rtl/bbtx_seq.sv)", "", "```"] + steps + ["```", ""]
    L += ["| register | field | bits | default (reset) | what |", "|---|---|---|---|---|"]
    for reg, f in tos:
        unit_note = ""
        if "word cycles" in f.text:
            unit_note = f" ({f.reset * WORD_CYCLE_NS:g} ns at {WORD_CYCLE_NS} ns a word cycle)"
        L.append(f"| {reg} | {f.name} | {f.bits} | {f.reset}{unit_note} | {f.text} |")
    L.append("")

    # 2. the specification table
    L += ["## 2. The specification's rows at tt, ss and ff", ""]
    L.append("Each cell is the worst value the run printed for the row at that corner (the least margin; "
             "every printed value is judged), with its margin in brackets (negative: missed). Values at a "
             "corner where the row is not judged are the bench's printed figure, in italics, as information. "
             "Stretch rows gate nothing. Values from signoff's spec/values.csv of the run; run folders "
             "under its spec/.")
    L.append("")
    L.append("The driver's rows (DC swing, output impedance, return loss, boost) are measured with the pads "
             "into 50 ohm a side to vdd, a DC-coupled receiver; into a floating 100 ohm across the pads, as "
             "an AC-coupled receiver loads them, the low pad's output impedance at ss and ff and the boost at "
             "code 7 fail their rows.")
    L.append("")
    L += spec_table(results, corners)
    L += ["", "The benches of the run (each run folder's command, run from the project's root):", "",
          "| bench | corners run | command |", "|---|---|---|"]
    L += [f"| {b} | {c} | `{cmd}` |" for b, c, cmd in bench_commands(run, benches)]
    L.append("")

    L += ["### The 12.5 Gb/s half-rate mode's rows (the limits file's mode_* rows)", ""]
    L.append("The mode's rows are locked in the limits file beside the specification's, at the "
             "specification's limits where the same figure applies; read as the rows above.")
    L.append("")
    L += spec_table(mode_results, corners)
    L.append("")

    # 3. doubled wire loads
    L += ["## 3. The slow corner with every wire load doubled", ""]
    L.append(f"From docs/wires2x.md, not from the run above. Its run line: \"{w_line}\"")
    w_pending = [(k, r) for k, r in pending if k == "wire_loads_2x"]
    if w_pending:
        L += ["", f"Open item `wire_loads_2x`: {w_pending[0][1]}"]
    L += [""] + w_table + [""]

    # 4. figures
    L += ["## 4. Energy, boost, the statistical eye, the model, the codes", ""]
    energy = _corner_values(run, "lane", "energy_pj")
    L += ["### Energy per bit", ""]
    L += ["| | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    L.append("| lane, every supply (pJ/bit; transistors, `spec/lane/C`) | " + " | ".join(fmt(energy[c]) for c in CORNERS) + " |")
    L.append(f"| the same as power at {BIT_RATE_HZ / 1e9:g} Gb/s (mW) | "
             + " | ".join(fmt(energy[c] * 1e-12 * BIT_RATE_HZ * 1e3) for c in CORNERS) + " |")
    L += ["", "energy_pj is the lane bench's energy per counted bit from the lane's supply and the far-end "
              "termination's supply (both at vdd; the DC-coupled receiver's termination carries part of the "
              "driver's current); the bench clocks' sources and the bench's model of the logic are not counted."]
    power = _power_figures(run)
    if power:
        L += ["", "Power figures that the benches printed (transistors; mW or uW as the name ends; a figure "
                  "printed more than once at a corner shows its last value):", "",
              "| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
        for name in sorted(power):
            words = POWER_WORDS.get(name.partition(".")[2], "")
            L.append(f"| {name}{': ' + words if words else ''} | "
                     + " | ".join(fmt(power[name][c]) if c in power[name] else "not printed" for c in CORNERS) + " |")
    L += ["", "The driver's PRBS runs (drv_prbs at the lane's boost code and code 7: each block's supply power "
              "over one PRBS7 period, drv_power_*_mw_K, and the DC current's sag, the tails' margins, the lowest "
              "pad and drain, vhp's peak-to-peak and the pad's SNDR) are not run by signoff: `make driver-prbs` "
              "runs them at a signoff run's lane codes and writes them to docs/driver_prbs.md."]
    codes = {c: int(run.one("blocks", c, "code_boost")) for c in CORNERS}
    by_supply = {c: boost_run_energy(run, c, codes[c]) for c in CORNERS}
    L += ["", "By supply, at each corner's boost code (" + ", ".join(f"{c} {codes[c]}" for c in CORNERS)
          + "), from the blocks stage's boost runs (its drv_energy_fj_* figures; transistors): the driver "
            "driven by mux4 and the lane's clock path (clkbuf and dcc_dly) from the bench clocks, into 50 ohm a side; each supply's "
            "power averaged over the boost pattern's low-frequency periods and its 1010 run "
            "(drv_bench.boost_analysis), divided by 25 Gb/s. That pattern is not PRBS7: the lane's total "
            "above is the measured figure.", "",
          "| supply (pJ/bit) | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, words in BOOST_SUPPLIES:
        L.append(f"| {words} | " + " | ".join(fmt(by_supply[c][name]) for c in CORNERS) + " |")
    L.append("| sum | " + " | ".join(fmt(sum(by_supply[c].values())) for c in CORNERS) + " |")
    L += ["", "### Boost at 12.5 GHz over 781.25 MHz by code (dB; transistors, `spec/blocks/C`)", ""]
    L += ["| code | " + " | ".join(str(k) for k in BOOST_CODES) + " |", "|---|" + "---|" * len(BOOST_CODES)]
    for c in CORNERS:
        L.append(f"| {c} | " + " | ".join(fmt(run.one("blocks", c, f"boost_db_code_{k}")) for k in BOOST_CODES) + " |")
    L += ["", "### The statistical eye (model, `spec/blocks/C`)", ""]
    rj = _corner_values(run, "blocks", "model_rj_ps")
    dj = _corner_values(run, "blocks", "model_dj_ps")
    noise = _corner_values(run, "blocks", "model_noise_mv")
    chosen = _corner_values(run, "blocks", "model_code_boost")
    if len({rj[c] for c in CORNERS}) == 1 and len({noise[c] for c in CORNERS}) == 1:
        assumed = (f"{fmt(rj['tt'])} ps rms random jitter and {fmt(noise['tt'])} mV rms noise at every corner, "
                   "and deterministic jitter as a dual-Dirac of " + ", ".join(f"{fmt(dj[c])} ps at {c}" for c in CORNERS)
                   + " peak to peak (the corrector's worst UI spread after correction, the corner's stated figure)")
    else:
        assumed = ", ".join(f"{c}: {fmt(rj[c])} ps rms random jitter, {fmt(dj[c])} ps of deterministic jitter "
                            f"(dual-Dirac, peak to peak) and {fmt(noise[c])} mV rms noise" for c in CORNERS)
    L.append("Width (UI) and height (mV) at an estimated 1e-12 by boost code, both where the bathtub's BER "
             "(the mean of the two tails) reaches 1e-12; the model chooses the widest open eye, the lower code "
             "on a tie, and where no code's eye is open the code of the lowest BER, saying so (chosen code in "
             f"bold). The model assumes {assumed} (model_rj_ps, model_dj_ps, model_noise_mv as the bench "
             "printed them). These are estimates under those assumptions, not measured rates.")
    L += ["", "| corner | " + " | ".join(f"code {k}" for k in BOOST_CODES) + " | chosen: width, height |",
          "|---|" + "---|" * len(BOOST_CODES) + "---|"]
    for c in CORNERS:
        cells = []
        for k in BOOST_CODES:
            w = run.one("blocks", c, f"stat_eye_width_ui_code_{k}")
            h = run.one("blocks", c, f"stat_eye_height_mv_code_{k}")
            t = f"{fmt(w)} UI, {fmt(h)} mV"
            cells.append(f"**{t}**" if k == int(chosen[c]) else t)
        L.append(f"| {c} | " + " | ".join(cells) + f" | {fmt(run.one('blocks', c, 'stat_eye_width_ui'))} UI, "
                 f"{fmt(run.one('blocks', c, 'stat_eye_height_mv'))} mV |")
    L += ["", "The statistical eye and bathtub at ss, with the random and the deterministic jitter: "
              "[docs/stat_eye_ss.png](stat_eye_ss.png) (model; drawn by "
              "`make model CORNER=ss`, not by this run, so its numbers may differ slightly from the table's)."]
    if not (root / "docs" / "stat_eye_ss.png").is_file():
        raise DatasheetError("no docs/stat_eye_ss.png")
    L += ["", f"### The model on a chip team's channel (model, the driver's responses of `spec/blocks/{CLI_CORNER}`)", ""]
    npz = run.folder / "spec" / "blocks" / CLI_CORNER / "drv" / "model_inputs.npz"
    L.append("`python3 -m bandboost.model --touchstone FILE --ports 1,2,3,4 --corner ss --inputs NPZ` reads a "
             "4-port as field solvers and instruments write it: a start above DC is extended to DC, the step is "
             "checked against the delay, passivity is enforced up to an excess of 1e-3 and refused beyond, and "
             "a share of SDD21's impulse response before its arrival above 0.5 % is repaired by the minimum "
             "phase (refused above 12.5 %); these figures are printed before the choice (bandboost/model.py, "
             "equations 8a to 8i). Run by this sheet's generator on the blocks stage's driver responses at ss "
             "of the run above (`RUN` is its folder; the deterministic jitter is the corner's stated figure):")
    for words, rel in CLI_CASES:
        text = (model_cli or model_cli_text)(root / rel, npz)
        L += ["", f"For {words} (`{rel}`):", "", "```"] + _cli_shown(text, run.folder.resolve(), root) + ["```"]
    L += ["", "### The model against the transistors, and the bits simulated (`spec/lane/C`)", ""]
    L += ["| | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    lane_rows = [("far-end eye height, transistor lane (mV)", "eye_height_mv"),
                 ("far-end eye height, model on the same bits and codes (mV)", "model_eye_height_mv"),
                 ("model against transistors (%)", "model_error_pct"),
                 ("far-end eye width, transistor lane (UI)", "eye_width_ui"),
                 ("PRBS7 bits compared, transistor lane (lane.bits)", "bits"),
                 ("errors among them", "errors")]
    for label, name in lane_rows:
        v = _corner_values(run, "lane", name)
        L.append(f"| {label} | " + " | ".join(fmt(v[c]) for c in CORNERS) + " |")
    for label, name in [("PRBS31 bits through the model (estimate)", "model_prbs31_bits"),
                        ("errors counted in them (estimate)", "model_prbs31_errors_estimate")]:
        v = _corner_values(run, "blocks", name)
        L.append(f"| {label} | " + " | ".join(fmt(v[c]) for c in CORNERS) + " |")
    bits = _corner_values(run, "lane", "bits")
    L += ["", f"What a short run does not prove: each transistor lane run compared "
              f"{', '.join(f'{fmt(bits[c])} bits at {c}' for c in CORNERS)}. That shows those bits were "
              "right; it proves no low error rate, and ngspice's devices are silent in transient (no device "
              "noise). The model's error counts and its 1e-12 eye are estimates under the random jitter and "
              "noise it assumes (above), on the project's own channel model; no compliance with a standard is "
              "claimed."]
    L += ["", "### The codes found (`spec/blocks/C`, and the corrector and lane stages' own trainings in "
              "`spec/corrector/C` and `spec/lane/C`)", ""]
    # The termination and boost codes are the blocks stage's (its judged figures' codes); the trims are
    # the lane stage's, the codes its transistor lane ran on (the blocks stage trains no corrector, and
    # the corrector stage's trims are each mismatch seed's). The other stages' own trainings are shown
    # beside where they differ.
    code_names = [("termination code (c0..c4), found by the logic", "code_term", "blocks", ("corrector", "lane")),
                  ("boost code (b0..b2), chosen by the model, written by the logic", "code_boost", "blocks",
                   ("corrector", "lane"))] + \
                 [(f"delay trim, phase {p} (the lane's)", f"code_trim{p}", "lane", ()) for p in (0, 90, 180, 270)]
    L += ["| code | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, name, bench, others in code_names:
        cells = []
        for c in CORNERS:
            b = run.one(bench, c, name)
            differ = [f"{o} stage: {fmt(run.one(o, c, name))}" for o in others if run.one(o, c, name) != b]
            cells.append(fmt(b) if not differ else f"{fmt(b)} ({'; '.join(differ)})")
        L.append(f"| {label} | " + " | ".join(cells) + " |")
    flags = {}
    for c in CORNERS:
        named = {n[len("logic_flag_"):]: run.one("lane", c, n) for n in run.log("lane", c)
                 if n.startswith("logic_flag_")}
        if not named:
            raise DatasheetError(f"the lane bench at {c} printed no logic_flag_* (the training's time-out flags)")
        flags[c] = named
    names = sorted({n for c in CORNERS for n in flags[c]})
    L.append(f"| the lane stage's training: flags set ({', '.join(names)}) | "
             + " | ".join(", ".join(f"{n} {fmt(flags[c][n])}" if n in flags[c] else f"{n} not printed" for n in names)
                          if any(flags[c].get(n) for n in names) else "none (all 0)" for c in CORNERS) + " |")
    cyc = _corner_values(run, "lane", "logic_cycles")
    L.append("| the lane stage's training, start to done (word cycles; us) | "
             + " | ".join(f"{fmt(cyc[c])}; {fmt(cyc[c] * WORD_CYCLE_NS / 1e3)}" for c in CORNERS) + " |")
    L += ["", "The codes are found by the RTL in Icarus on each corner's model from that run's own transistor "
              "runs (the replica's table, the comparator's offset, the boost runs; for the lane's trims the "
              "clock path's short delay run and the detector alone); none is set by hand."]
    L += [""] + mode_section(run, root)
    L += ["", "### Open items (signoff/pending, verbatim)", "", "```"]
    L += _trim_blank(_read(pending_file).splitlines()) + ["```", ""]
    return "\n".join(L)


def _git_commit(root: Path) -> str:
    r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    return r.stdout.strip() or "unknown"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / NAME),
                        help="the signoff run's output folder (default build/signoff/bandboost)")
    parser.add_argument("--commit", default=None, help="the commit the run was made from (default: this tree's HEAD)")
    parser.add_argument("--run-name", default="signoff run in this tree", help="what the run was, for the sheet's first line")
    parser.add_argument("--pending", default=None, help="the pending list (default signoff/pending)")
    parser.add_argument("--limits", default=None, help="the limits file (default signoff/bandboost.limits.toml)")
    parser.add_argument("--config", default=None,
                        help="the signoff configuration, whose own rows (if any) the sheet shows after the mode's (default signoff/bandboost.toml)")
    parser.add_argument("--date", default=None, help="the run's date (default: report.json's, else its file time)")
    parser.add_argument("--unfinished", default=None,
                        help="why the run has no report.json yet: the sheet is made from its spec stage and says so")
    parser.add_argument("--write", default=str(ROOT / "docs" / "datasheet.md"))
    args = parser.parse_args(argv)
    try:
        text = generate(Path(args.run), args.commit or _git_commit(ROOT), args.run_name,
                        pending_path=Path(args.pending) if args.pending else None,
                        limits_path=Path(args.limits) if args.limits else None, date=args.date,
                        unfinished=args.unfinished, config_path=Path(args.config) if args.config else None)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.write).write_text(text)
    print(f"datasheet: wrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
