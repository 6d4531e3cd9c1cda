"""The flow bench's figures, read from the reports of one run of the logic's stock OpenROAD flow.

    route_violations = N_last, the route log's last "Number of violations = N" of detailed routing,
                       which must equal the count of "violation type:" entries in 5_route_drc.rpt
    setup_slack_ns   = min over corners c in {slow, fast} and path groups g of S_max(c, g) * u / 1 ns
    hold_slack_ns    = min over c and g of S_min(c, g) * u / 1 ns
    word_period_ns   = T(clk_word) * u / 1 ns, the word clock as report_clock_properties prints it
    serial_period_ns = T(ckw) * u / 1 ns, the 1.5625 GHz side of the 32:16 stage
    derate_pct       = 100 * min(1 - f_early, f_late - 1) over cell and net delays, from the
                       set_timing_derate lines of the constraints written from the final database

S(c, g) is the worst slack of group g with corner c alone (flow/report.tcl, report_checks -scenes c
-format slack_only), u the report's time unit (report_units, "time 1ps"). The worst of both corners
must equal the session's own report_worst_slack, to within the reports' last digit.

The slack figures count only the paths the constraints time, so the report also holds OpenSTA's
check_setup of the final database (unconstrained endpoints, unclocked register pins, register pins
with two clocks, combinational loops, generated clocks with no clock at their source) and each
clock's source pins. Any of those found fails the run: the reader exits non-zero, naming them, and
prints no figure, as for a report it can't read. One kind of pin is not an endpoint: an output port
that is the source of a generated clock (clk_word_o, where clk_word_out is made) carries a clock,
not data, and check_setup lists it only because no output delay ends there; the reader leaves it
out of the count and names it.

Usage: python3 flow/read_reports.py WORK   (WORK: the flow's WORK_HOME). Prints the six figures as
`name = number` and a line with check_setup's counts; a report missing, a line not parsed, a figure
absent or a problem check_setup found exits non-zero.
"""
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

PLATFORM = "asap7"
DESIGN = "bbtx_logic"
VARIANT = "base"
CORNERS = ("slow", "fast")
WORD_CLOCK = "clk_word"     # the SDC's name of the 1280 ps word clock
SERIAL_CLOCK = "ckw"        # the SDC's name of the 640 ps clock of the 32:16 stage's 16-bit side
# report_worst_slack and report_checks print 4 digits of the unit: allow 2 in the last place.
WORST_TOLERANCE_UNITS = 2e-4

_UNITS_S = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowReportError(Exception):
    """A report is missing, or a line in it can't be read."""


class FlowCheckError(FlowReportError):
    """check_setup found endpoints or registers the slack figures leave out, loops or a generated
    clock with no clock at its source."""


@dataclass(frozen=True)
class SetupCheck:
    """check_setup's findings: for each kind it reports, the pins, ports or clocks it names (for
    loops, one entry a loop). A kind it found nothing of is absent."""
    found: dict[str, tuple[str, ...]]

    def names(self, kind: str) -> tuple[str, ...]:
        return self.found.get(kind, ())


@dataclass(frozen=True)
class Timing:
    """What bbtx_flow_timing.rpt holds, in seconds."""
    time_unit_s: float
    periods_s: dict[str, float]
    setup_s: dict[str, float]      # corner -> worst setup slack over every path group
    hold_s: dict[str, float]       # corner -> worst hold slack
    worst_setup_s: float           # report_worst_slack -max, both corners in one session
    worst_hold_s: float
    generated: frozenset[str] = frozenset()             # clocks report_clock_properties marks generated
    clock_sources: dict[str, tuple[str, ...]] | None = None   # clock -> its source pins and ports
    check: SetupCheck | None = None


@dataclass(frozen=True)
class Figures:
    route_violations: int
    setup_slack_ns: float
    hold_slack_ns: float
    word_period_ns: float
    serial_period_ns: float
    derate_pct: float
    setup_corner: str
    hold_corner: str
    check_summary: str = ""

    def lines(self) -> list[str]:
        return [
            f"route_violations = {self.route_violations}",
            f"setup_slack_ns = {self.setup_slack_ns:.4f}",
            f"hold_slack_ns = {self.hold_slack_ns:.4f}",
            f"word_period_ns = {self.word_period_ns:.4f}",
            f"serial_period_ns = {self.serial_period_ns:.4f}",
            f"derate_pct = {self.derate_pct:.2f}",
        ]


def _number(text: str, what: str) -> float:
    if not re.fullmatch(_NUMBER, text):
        raise FlowReportError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: {text!r} is not finite")
    return value


# ---------------------------------------------------------------------------- detailed routing

def route_violations(log_text: str, drc_text: str) -> int:
    """The violations left after detailed routing: the route log's last count, which must be
    followed by the step's write of 5_2_route.odb (so routing ended) and must equal the count of
    entries in the DRC report."""
    counts = [(m.start(), int(m.group(1)))
              for m in re.finditer(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$",
                                   log_text, flags=re.M)]
    if not counts:
        raise FlowReportError("route log: no 'Number of violations' line of detailed routing")
    last_at, last = counts[-1]
    if not re.search(r"^write_db \S*5_2_route\.odb\s*$", log_text[last_at:], flags=re.M):
        raise FlowReportError("route log: detailed routing did not end with the write of 5_2_route.odb")
    entries = len(re.findall(r"^\s*violation type:", drc_text, flags=re.M))
    if entries != last:
        raise FlowReportError(f"route: the log's last count is {last}, the DRC report lists {entries}")
    return last


# ---------------------------------------------------------------------------- timing report

def _sections(text: str) -> dict[str, list[str]]:
    """Splits bbtx_flow_timing.rpt at its section lines: 'units', 'clocks', 'clock sources',
    'check_setup', 'setup C', 'hold C', 'worst'. A section given twice is an error."""
    heads = re.compile(r"^(units|clocks|clock sources|check_setup|worst|(?:setup|hold) \S+)\s*$")
    sections: dict[str, list[str]] = {}
    current = None
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        m = heads.match(line)
        if m:
            current = m.group(1)
            if current in sections:
                raise FlowReportError(f"timing report: section {current!r} twice")
            sections[current] = []
        elif current is not None:
            if line.strip():
                sections[current].append(line)
        elif line.strip():
            raise FlowReportError(f"timing report: text before the first section: {line!r}")
    return sections


def _time_unit(lines: list[str]) -> float:
    found = [line for line in lines if line.split()[:1] == ["time"]]
    if len(found) != 1:
        raise FlowReportError("timing report: expected one 'time' line under units")
    m = re.fullmatch(r"\s*time\s+(" + _NUMBER + r")?([a-z]+)\s*", found[0])
    if not m or m.group(2) not in _UNITS_S:
        raise FlowReportError(f"timing report: time unit not read: {found[0]!r}")
    scale = _number(m.group(1), "time unit") if m.group(1) else 1.0
    if scale <= 0:
        raise FlowReportError(f"timing report: time unit not positive: {found[0]!r}")
    return scale * _UNITS_S[m.group(2)]


def _table(lines: list[str], first: str, what: str) -> list[list[str]]:
    """Rows of a table whose header starts with `first` and is followed by a line of dashes."""
    if len(lines) < 3 or lines[0].split()[:1] != [first] or set(lines[1].strip()) != {"-"}:
        raise FlowReportError(f"timing report: {what}: no '{first}' table")
    return [line.split() for line in lines[2:]]


def _periods(lines: list[str]) -> tuple[dict[str, float], frozenset[str]]:
    """Each clock's period, and the clocks marked (generated)."""
    periods: dict[str, float] = {}
    generated = set()
    for row in _table(lines, "Clock", "clocks"):
        if len(row) not in (4, 5) or (len(row) == 5 and row[4] != "(generated)"):
            raise FlowReportError(f"timing report: clock line not read: {' '.join(row)!r}")
        name = row[0]
        if name in periods:
            raise FlowReportError(f"timing report: clock {name} twice")
        period = _number(row[1], f"period of {name}")
        for edge in row[2:4]:
            _number(edge, f"waveform of {name}")
        if period <= 0:
            raise FlowReportError(f"timing report: period of {name} not positive")
        periods[name] = period
        if len(row) == 5:
            generated.add(name)
    return periods, frozenset(generated)


def _clock_sources(lines: list[str], clocks: set[str]) -> dict[str, tuple[str, ...]]:
    """'clock sources': one line a clock, its name then its source pins and ports; every clock of
    the clocks table once, and no other."""
    sources: dict[str, tuple[str, ...]] = {}
    for line in lines:
        words = line.split()
        if len(words) < 2:
            raise FlowReportError(f"timing report: clock sources: line not read: {line!r}")
        if words[0] in sources:
            raise FlowReportError(f"timing report: clock sources: clock {words[0]} twice")
        sources[words[0]] = tuple(words[1:])
    if set(sources) != clocks:
        raise FlowReportError(f"timing report: clock sources name {sorted(sources)}, "
                              f"the clocks table {sorted(clocks)}")
    return sources


# check_setup's warnings, as OpenSTA words them ("There is 1 ..." / "There are 2 ..."), and the name
# the reader gives each kind.
_CHECK_KINDS = {
    r"unconstrained endpoints?": "unconstrained_endpoints",
    r"unclocked register/latch pins?": "unclocked",
    r"register/latch pins? with multiple clocks": "multiple_clocks",
    r"combinational loops? in the design": "loops",
    r"generated clocks? not connected to a clock source": "generated_clocks",
    r"input ports? missing set_input_delay": "no_input_delay",
    r"output ports? missing set_output_delay": "no_output_delay",
}
_CHECK_HEAD = re.compile(r"^Warning: There (?:is|are) (\d+) (.+)\.\s*$")
CHECK_DONE = "check_setup: done"
_LOOP_END = re.compile(r"^-{8,}$")


def parse_setup_check(lines: list[str]) -> SetupCheck:
    """The 'check_setup' section: its warnings, each with the names it lists, then the line
    report.tcl writes once the command has returned. No warning at all is a clean check."""
    if not lines or lines[-1].strip() != CHECK_DONE:
        raise FlowReportError(f"timing report: check_setup did not end with {CHECK_DONE!r}")
    body = [line.strip() for line in lines[:-1]]
    found: dict[str, tuple[str, ...]] = {}
    i = 0
    while i < len(body):
        m = _CHECK_HEAD.match(body[i])
        if not m:
            raise FlowReportError(f"timing report: check_setup: line not read: {body[i]!r}")
        count = int(m.group(1))
        kind = next((name for pattern, name in _CHECK_KINDS.items()
                     if re.fullmatch(pattern, m.group(2))), None)
        if kind is None:
            raise FlowReportError(f"timing report: check_setup: warning not known: {body[i]!r}")
        if kind in found:
            raise FlowReportError(f"timing report: check_setup: {kind} twice")
        if count == 0:
            raise FlowReportError(f"timing report: check_setup: a warning of none: {body[i]!r}")
        i += 1
        items = []
        if kind == "loops":
            # each loop: its pins, '| loop cut point', the pin after it, then a line of dashes
            loop: list[str] = []
            while i < len(body) and not _CHECK_HEAD.match(body[i]):
                if _LOOP_END.match(body[i]):
                    if not loop:
                        raise FlowReportError("timing report: check_setup: a loop with no pin")
                    items.append(" ".join(loop))
                    loop = []
                else:
                    loop.append(body[i])
                i += 1
            if loop:
                raise FlowReportError("timing report: check_setup: a loop not closed by its dashes")
        else:
            while i < len(body) and not _CHECK_HEAD.match(body[i]):
                if len(body[i].split()) != 1:
                    raise FlowReportError(f"timing report: check_setup: name not read: {body[i]!r}")
                items.append(body[i])
                i += 1
        if len(items) != count:
            raise FlowReportError(f"timing report: check_setup: {kind}: the warning counts {count}, "
                                  f"it lists {len(items)}")
        found[kind] = tuple(items)
    return SetupCheck(found)


def clock_ports(timing: Timing) -> frozenset[str]:
    """Output ports that are a generated clock's source: top-level names (no '/') that a clock
    marked generated has as its only source."""
    ports = set()
    for clock in timing.generated:
        pins = (timing.clock_sources or {}).get(clock, ())
        if len(pins) == 1 and "/" not in pins[0]:
            ports.add(pins[0])
    return frozenset(ports)


# The kinds that fail the run, and how the failure names them (one, several).
CHECK_FAILS = {
    "unconstrained_endpoints": ("unconstrained endpoint", "unconstrained endpoints"),
    "unclocked": ("unclocked register pin", "unclocked register pins"),
    "multiple_clocks": ("register pin with two clocks or more", "register pins with two clocks or more"),
    "loops": ("combinational loop", "combinational loops"),
    "generated_clocks": ("generated clock with no clock at its source",
                         "generated clocks with no clock at their source"),
}


def setup_problems(timing: Timing) -> tuple[dict[str, tuple[str, ...]], tuple[str, ...]]:
    """What fails in check_setup's findings, by kind, and the clock ports left out of the
    unconstrained endpoints."""
    if timing.check is None or timing.clock_sources is None:
        raise FlowReportError("timing report: no check_setup or no clock sources")
    exempt = clock_ports(timing)
    problems = {}
    left_out = []
    for kind in CHECK_FAILS:
        names = timing.check.names(kind)
        if kind == "unconstrained_endpoints":
            left_out = [n for n in names if n in exempt]
            names = tuple(n for n in names if n not in exempt)
        if names:
            problems[kind] = names
    return problems, tuple(left_out)


def _group_worst(lines: list[str], what: str) -> float:
    """The worst slack over the path groups of one slack_only table ('Group Slack')."""
    rows = _table(lines, "Group", what)
    if not rows:
        raise FlowReportError(f"timing report: {what}: no path group")
    slacks, seen = [], set()
    for row in rows:
        if len(row) < 2:
            raise FlowReportError(f"timing report: {what}: line not read: {' '.join(row)!r}")
        group = " ".join(row[:-1])
        if group in seen:
            raise FlowReportError(f"timing report: {what}: group {group!r} twice")
        seen.add(group)
        slacks.append(_number(row[-1], f"{what}, group {group}"))
    return min(slacks)


def _worst_line(lines: list[str], kind: str) -> float:
    found = [line for line in lines if re.match(rf"\s*worst slack {kind}\b", line)]
    if len(found) != 1:
        raise FlowReportError(f"timing report: expected one 'worst slack {kind}' line")
    m = re.fullmatch(rf"\s*worst slack {kind}\s+(\S+)\s*", found[0])
    if not m:
        raise FlowReportError(f"timing report: not read: {found[0]!r}")
    return _number(m.group(1), f"worst slack {kind}")


def parse_timing(text: str, corners: tuple[str, ...] = CORNERS) -> Timing:
    sections = _sections(text)
    for name in ("units", "clocks", "clock sources", "check_setup", "worst"):
        if name not in sections:
            raise FlowReportError(f"timing report: no section {name!r}")
    unit = _time_unit(sections["units"])
    periods_raw, generated = _periods(sections["clocks"])
    periods = {k: v * unit for k, v in periods_raw.items()}
    clock_sources = _clock_sources(sections["clock sources"], set(periods))
    setup_check = parse_setup_check(sections["check_setup"])
    setup, hold = {}, {}
    for corner in corners:
        for check, out in (("setup", setup), ("hold", hold)):
            key = f"{check} {corner}"
            if key not in sections:
                raise FlowReportError(f"timing report: no {check} slack at corner {corner}")
            out[corner] = _group_worst(sections[key], key) * unit
    extra = [k for k in sections if k.split()[0] in ("setup", "hold") and k.split()[1] not in corners]
    if extra:
        raise FlowReportError(f"timing report: corners not expected: {extra}")
    worst_setup = _worst_line(sections["worst"], "max") * unit
    worst_hold = _worst_line(sections["worst"], "min") * unit
    tolerance = WORST_TOLERANCE_UNITS * unit
    for check, per_corner, worst in (("setup", setup, worst_setup), ("hold", hold, worst_hold)):
        if abs(min(per_corner.values()) - worst) > tolerance:
            raise FlowReportError(
                f"timing report: worst {check} slack of the corners, "
                f"{min(per_corner.values()) / unit:.4f}, is not the session's worst, {worst / unit:.4f}")
    return Timing(unit, periods, setup, hold, worst_setup, worst_hold, generated, clock_sources,
                  setup_check)


# ---------------------------------------------------------------------------- derates

_DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-data", "-clock",
                 "-rise", "-fall"}


def derate_pct(sdc_text: str) -> float:
    """100 * min(1 - f_early, f_late - 1) over cell and net delays. Only design-wide
    set_timing_derate lines count; early and late must each cover cell and net delays."""
    cover: dict[tuple[str, str], list[float]] = {}
    lines = [line.strip() for line in sdc_text.splitlines()
             if line.strip().startswith("set_timing_derate")]
    if not lines:
        raise FlowReportError("constraints: no set_timing_derate")
    for line in lines:
        words = line.split()[1:]
        flags = [w for w in words if w.startswith("-") and not re.fullmatch(_NUMBER, w)]
        rest = words[len(flags):]
        if words[:len(flags)] != flags or not rest:
            raise FlowReportError(f"constraints: not read: {line!r}")
        factor = _number(rest[0], f"derate in {line!r}")
        if rest[1:] or [w for w in flags if w not in _DERATE_FLAGS]:
            # an object list or an option not read here: the line derates part of the design only
            continue
        edges = [e for e in ("early", "late") if f"-{e}" in flags]
        if len(edges) != 1:
            raise FlowReportError(f"constraints: derate neither early nor late: {line!r}")
        if "-cell_check" in flags:
            continue
        kinds = [k for k in ("cell", "net") if f"-{k}_delay" in flags] or ["cell", "net"]
        for kind in kinds:
            cover.setdefault((edges[0], kind), []).append(factor)
    pcts = []
    for edge in ("early", "late"):
        for kind in ("cell", "net"):
            factors = cover.get((edge, kind))
            if not factors:
                raise FlowReportError(f"constraints: no design-wide {edge} derate on {kind} delays")
            for f in factors:
                pcts.append(100.0 * ((1.0 - f) if edge == "early" else (f - 1.0)))
    return min(pcts)


# ---------------------------------------------------------------------------- one run

def run_paths(work: Path) -> dict[str, Path]:
    sub = Path(PLATFORM) / DESIGN / VARIANT
    return {
        "route_log": work / "logs" / sub / "5_2_route.log",
        "drc": work / "reports" / sub / "5_route_drc.rpt",
        "timing": work / "reports" / sub / "bbtx_flow_timing.rpt",
        "constraints": work / "reports" / sub / "bbtx_flow_constraints.sdc",
    }


def _read(path: Path) -> str:
    if not path.is_file():
        raise FlowReportError(f"missing report: {path}")
    return path.read_text(errors="replace")


def figures(work: Path) -> Figures:
    paths = run_paths(work)
    violations = route_violations(_read(paths["route_log"]), _read(paths["drc"]))
    timing = parse_timing(_read(paths["timing"]))
    for name in (WORD_CLOCK, SERIAL_CLOCK):
        if name not in timing.periods_s:
            raise FlowReportError(f"timing report: no clock {name}")
    problems, left_out = setup_problems(timing)
    if problems:
        listed = []
        for kind, names in problems.items():
            shown = ", ".join(names[:5]) + (f" and {len(names) - 5} more" if len(names) > 5 else "")
            listed.append(f"{len(names)} {CHECK_FAILS[kind][len(names) > 1]} ({shown})")
        raise FlowCheckError("check_setup: " + "; ".join(listed))
    summary = "check_setup: " + ", ".join(
        f"0 {CHECK_FAILS[kind][1]}" for kind in CHECK_FAILS)
    if left_out:
        summary += (f"; left out of the endpoints as a generated clock's source port: "
                    f"{', '.join(left_out)}")
    setup_corner = min(timing.setup_s, key=timing.setup_s.get)
    hold_corner = min(timing.hold_s, key=timing.hold_s.get)
    return Figures(
        route_violations=violations,
        setup_slack_ns=timing.setup_s[setup_corner] / 1e-9,
        hold_slack_ns=timing.hold_s[hold_corner] / 1e-9,
        word_period_ns=timing.periods_s[WORD_CLOCK] / 1e-9,
        serial_period_ns=timing.periods_s[SERIAL_CLOCK] / 1e-9,
        derate_pct=derate_pct(_read(paths["constraints"])),
        setup_corner=setup_corner,
        hold_corner=hold_corner,
        check_summary=summary,
    )


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: read_reports.py WORK", file=sys.stderr)
        return 2
    try:
        fig = figures(Path(argv[0]))
    except FlowReportError as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1
    for line in fig.lines():
        print(line)
    print(f"flow: worst setup slack at the {fig.setup_corner} corner, worst hold slack at the "
          f"{fig.hold_corner} corner (routed, extracted parasitics)")
    print(f"flow: {fig.check_summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
