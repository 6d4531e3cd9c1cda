"""The half-rate mode's full model at every corner, outside CI (`make mode-model`).

    python3 benches/mode_model.py [--run RUN] [--run-name TEXT] [--corners tt,ss,ff]
                                  [--out build/mode_model] [--write docs/half_rate_model.md]

At each corner, every boost code's full boost run with the pin half high (drv_bench.boost_run(...,
half=1): benches/blocks/drv_boost.sp, the pre-driver's mode cut on, the mode's own driver; folders
OUT/<corner>/drv/boost_half_K; transistors, schematic, this tree's circuits at the corner's models)
at the corner's termination code, and the pad impedance (drv_cap, the pin low: it moves the pad's
impedance by at most 0.13 ohm, benches/model_bench.py driver_inputs). Through the model in the mode
(bandboost.model (10): 80 ps bits, every edge in the after-run set, the corner's stated assumptions):
each code's statistical eye (height, width, open), its boost at 6.25 GHz over 781.25 MHz (10e), the
mode's chosen code (the widest eye, (5b) over all eight codes) and the PRBS31 long run at it (2^20
bits through the model: an estimate with the noise and jitter it assumes). Beside them, from the
same full runs (information): each code's measured 12.5 GHz over 781.25 MHz boost and DC swing at
the pad with the pin high.

The termination code: with RUN (a signoff run's output folder), the code_term its lane stage printed
at the corner (RUN/spec/lane/<corner>/command.log), or where that log is missing its blocks stage's
(RUN/spec/blocks/<corner>/command.log); a log that prints code_term not once as a whole number of
0..31 fails the corner, and so do two logs that disagree. Without RUN, the code is found as the
blocks stage finds it (the replica's table and the comparator at the corner, transistors, then the
logic's termination search in Icarus; benches/lane.py find_codes_blocks' steps 1 and 2).

For comparison only, where RUN's blocks stage kept the 25 Gb/s boost runs' steps
(RUN/spec/blocks/<corner>/drv/model_inputs.npz: the pin half low, its own circuits and termination
code), the same mode figures on those steps, computed from the file (no simulation).

The document's first line says it is generated, by what, from which run's codes, at which commit.
A corner that fails is a row of the failures' table and the command exits 1 after writing it.
"""
from __future__ import annotations

import argparse
import math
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
CODES = tuple(range(8))
LOGS = (("lane", Path("spec") / "lane"), ("blocks", Path("spec") / "blocks"))  # RUN/spec/<stage>/<corner>/command.log
STEPS_25G = Path("spec") / "blocks"  # RUN/spec/blocks/<corner>/drv/model_inputs.npz


class TermCodeError(Exception):
    """A run's logs whose termination code cannot be read."""


@dataclass(frozen=True)
class TermCode:
    corner: str
    code: int
    source: str  # the log(s) it came from, or how it was found


@dataclass
class CornerModel:
    """One corner's figures in the mode (printed names), or why it has none."""

    corner: str
    term: TermCode | None = None
    figures: dict[str, float] = field(default_factory=dict)
    measured: dict[str, float] = field(default_factory=dict)  # the full runs' own boost and swing (half 1)
    compare: dict[str, float] = field(default_factory=dict)  # the mode's figures on RUN's 25 Gb/s steps
    compare_source: str | None = None
    notes: list[str] = field(default_factory=list)
    error: str | None = None
    wall_s: float = math.nan


def _term_from_log(log: Path) -> int:
    """The code_term a stage's log printed (benches/driver_prbs.py's one_code: once, or equal each time,
    a code 0..31); else TermCodeError."""
    from benches import driver_prbs

    try:
        figs = parse_figures(log.read_text(errors="replace"), str(log))
        return driver_prbs.one_code(figs, "code_term", 0, 31, log)
    except (DatasheetError, driver_prbs.CodesError) as error:
        raise TermCodeError(str(error)) from None


def read_term_code(run: Path, corner: str) -> TermCode:
    """The corner's termination code from RUN's lane log, else its blocks log (module docstring)."""
    found = []
    for stage, sub in LOGS:
        log = Path(run) / sub / corner / "command.log"
        if log.is_file():
            found.append((stage, log, _term_from_log(log)))
    if not found:
        raise TermCodeError(f"{run}: no lane or blocks log at {corner} "
                            f"({', '.join(str(Path(run) / s / corner / 'command.log') for _, s in LOGS)})")
    codes = {c for _, _, c in found}
    if len(codes) != 1:
        raise TermCodeError(f"{run} at {corner}: the logs disagree on code_term: "
                            + ", ".join(f"{stage} {c}" for stage, _, c in found))
    return TermCode(corner, found[0][2], f"code_term of {found[0][1]}")


def find_term_code(out: Path, corner: str) -> TermCode:
    """The corner's termination code found as the blocks stage finds it (steps 1 and 2): the replica's
    table and the comparator's offset (transistors), then the logic's search (RTL in Icarus)."""
    from benches import lane
    from benches.logic import logic_bench

    replica, vos = lane._calibration_nominal(out, corner)
    first = logic_bench.train(out / "logic_first", corner, replica, vos, 0, lane._blocks_corrector(corner))
    if first.flags.get("term_timeout"):
        raise TermCodeError(f"{corner}: the termination search timed out")
    return TermCode(corner, int(first.term_code), "found by the logic's termination search (RTL in Icarus) on the "
                                                  "corner's replica table (transistors), as the blocks stage does")


def measured_figures(rows) -> dict[str, float]:
    """The full runs' own measured figures with the pin half high (information): boost_db_code_K
    (12.5 GHz over 781.25 MHz, dB) and swing_mvppd_code_K (mV)."""
    out = {}
    for c in sorted(rows):
        r = rows[c]
        if r.short:
            raise ValueError(f"boost code {c}: a short run carries no boost or swing")
        out[f"half_boost_db_code_{c}"] = r.boost_db
        out[f"half_swing_mvppd_code_{c}"] = r.swing_v * 1e3
    return out


def comparison_figures(run: Path | None, corner: str) -> tuple[dict[str, float], str | None]:
    """The mode's choice figures on RUN's stored 25 Gb/s steps at the corner (no simulation), or ({}, None)
    where RUN kept none."""
    from bandboost import model
    from benches import model_bench

    if run is None:
        return {}, None
    path = Path(run) / STEPS_25G / corner / "drv" / model.INPUTS_FILE
    if not path.is_file():
        return {}, None
    inputs = model.load_inputs(path)
    if inputs.corner != corner:
        raise ValueError(f"{path} holds corner {inputs.corner}'s steps, not {corner}'s")
    choice = model_bench.mode_choice_of(inputs, corner)
    return model_bench.mode_figures(choice, inputs), f"{path} ({inputs.source})"


def corner_model(run: Path | None, out: Path, corner: str) -> CornerModel:
    """One corner: the termination code, the eight full boost runs at half 1, the model in the mode."""
    from benches import model_bench
    from benches.blocks import drv_bench

    start = time.monotonic()
    result = CornerModel(corner)
    try:
        folder = out / corner
        result.term = read_term_code(run, corner) if run is not None else find_term_code(folder, corner)
        drv = folder / "drv"
        inputs = model_bench.driver_inputs(drv, corner, result.term.code, short=False, half=1)
        rows = {c: drv_bench.boost_run(drv, corner, c, result.term.code, short=False, half=1) for c in CODES}
        choice = model_bench.mode_corner_choice(drv, corner, result.term.code)
        result.figures = (model_bench.mode_figures(choice, inputs) | model_bench.mode_long_run_figures(choice))
        result.measured = measured_figures(rows)
        result.notes = model_bench.mode_notes(choice)
        result.compare, result.compare_source = comparison_figures(run, corner)
    except Exception as error:  # noqa: BLE001  (the corner's row of failures says what)
        result.error = f"{type(error).__name__}: {error}"
    result.wall_s = time.monotonic() - start
    return result


def fmt(v: float, digits: int = 4) -> str:
    if v is None or (isinstance(v, float) and not math.isfinite(v)):
        return "-"
    return f"{v:.{digits}g}"


def shown_paths(text: str, run: Path | None, root: Path = ROOT) -> str:
    """The document names no path of this machine: the signoff run's folder is RUN (the run its first
    line names), a folder of this tree is named from the tree's root."""
    if run is not None:
        text = text.replace(str(Path(run).resolve()), "RUN")
    return text.replace(str(Path(root).resolve()) + "/", "")


def document(results: list[CornerModel], run_text: str, commit: str, cost_text: str) -> str:
    """docs/half_rate_model.md's text."""
    ok = [r for r in results if not r.error]
    lines = [f"Generated by `make mode-model` (benches/mode_model.py) at commit {commit} of this tree, with the "
             f"termination codes of {run_text}; the boost runs are transistors (schematic), the eyes and the long "
             f"run the model; do not edit.", "",
             "# The half-rate mode's model on the mode's own driver", "",
             "Each boost code's full boost run with the pin `half` high (benches/blocks/drv_boost.sp through "
             "drv_bench.boost_run(..., half=1): the pre-driver's stages 2 and 3 at half their tails with twice "
             "their loads, as in the mode), at the corner's termination code, through the model in the mode "
             "(bandboost.model (10): 80 ps bits, every edge in the after-run set, the even grid, the corner's "
             "stated random and deterministic jitter and noise). Height and width are the statistical eye's at "
             "the target BER (width in UI of 80 ps); boost at 6.25 GHz is (10e): the same run's pad steps "
             "superposed on 1100 and on 16 ones and 16 zeros, the ratio of their fundamentals. The mode's code "
             "is the widest eye of the eight (5b). Information: no row reads this table (the row of the model's "
             "eye in the mode reads the lane stage's climb at ss). " + cost_text, ""]
    if ok:
        lines += ["| corner | termination | the mode's code | height (mV) | width (UI) | PRBS31 bits | errors (estimate) "
                  "| BER bound (estimate) | sampling phase (ps) |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for r in ok:
            f = r.figures
            bound = f.get("mode_prbs31_ber_bound_estimate")
            lines.append(f"| {r.corner} | {r.term.code} | {int(f['mode_code_boost'])} | {fmt(f['mode_stat_eye_height_mv'])} "
                         f"| {fmt(f['mode_stat_eye_width_ui'], 3)} | {int(f['mode_prbs31_bits'])} "
                         f"| {int(f['mode_prbs31_errors_estimate'])} | {fmt(bound, 3) if bound else fmt(f['mode_prbs31_ber_estimate'], 3)} "
                         f"| {fmt(f['mode_sampling_phase_ps'])} |")
        lines += ["", "The long run: PRBS31 through the model at the mode's code, one bit an 80 ps UI, sampled at the "
                  "statistical eye's best phase with N(0, rj) random jitter, a dual-Dirac deterministic jitter of "
                  "+-dj/2 and N(0, noise) at the far end from a seeded generator, decided at 0 V: "
                  + "; ".join(f"{r.corner} rj {fmt(r.figures['mode_rj_ps'], 3)} ps, dj {fmt(r.figures['mode_dj_ps'], 3)} "
                              f"ps, noise {fmt(r.figures['mode_noise_mv'], 3)} mV, seed {int(r.figures['mode_prbs31_seed'])}"
                              for r in ok)
                  + ". A count of 0 bounds the rate by 3 / bits (95 %); it is the model's estimate, not the "
                  "transistors'.", ""]
        for r in ok:
            f, m = r.figures, r.measured
            lines += [f"## {r.corner} (termination code {r.term.code}: {r.term.source})", "",
                      "| boost code | height (mV) | width (UI) | open | boost at 6.25 GHz (dB, model) "
                      "| boost at 12.5 GHz (dB, run) | DC swing (mVppd, run) |",
                      "|---|---|---|---|---|---|---|"]
            for c in CODES:
                lines.append(f"| {c} | {fmt(f[f'mode_stat_eye_height_mv_code_{c}'])} | {fmt(f[f'mode_stat_eye_width_ui_code_{c}'], 3)} "
                             f"| {int(f[f'mode_stat_eye_open_code_{c}'])} | {fmt(f[f'mode_boost_db_code_{c}'], 3)} "
                             f"| {fmt(m[f'half_boost_db_code_{c}'], 3)} | {fmt(m[f'half_swing_mvppd_code_{c}'])} |")
            lines += ["", "Notes: " + " ".join(n.rstrip(".") + "." for n in r.notes), ""]
            if r.compare:
                g = r.compare
                lines += [f"For comparison only (no simulation): the same model on the 25 Gb/s steps (the pin low) "
                          f"of {r.compare_source}: the mode's code {int(g['mode_code_boost'])}, "
                          f"{fmt(g['mode_stat_eye_height_mv'])} mV, {fmt(g['mode_stat_eye_width_ui'], 3)} UI; by code "
                          "(height mV / width UI / boost at 6.25 GHz dB): "
                          + "; ".join(f"{c}: {fmt(g[f'mode_stat_eye_height_mv_code_{c}'])} / "
                                      f"{fmt(g[f'mode_stat_eye_width_ui_code_{c}'], 3)} / {fmt(g[f'mode_boost_db_code_{c}'], 3)}"
                                      for c in CODES if f"mode_stat_eye_height_mv_code_{c}" in g)
                          + ". Those steps are of that run's circuits and termination code, without the "
                          "pre-driver's mode cut.", ""]
    failed = [r for r in results if r.error]
    if failed:
        lines += ["## Failed corners", "", "| corner | error |", "|---|---|"]
        lines += [f"| {r.corner} | {r.error} |" for r in failed]
        lines.append("")
    return "\n".join(lines)


def _commit() -> str:
    from benches import driver_prbs

    return driver_prbs._commit()


def main(argv: list[str] | None = None) -> int:
    start = time.monotonic()
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, default=None, help="a signoff run's output folder (its termination codes)")
    parser.add_argument("--run-name", default=None, help="the run's name in the document's first line")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "mode_model")
    parser.add_argument("--write", type=Path, default=None, help="the document (markdown)")
    args = parser.parse_args(argv)
    corners = tuple(c.strip() for c in args.corners.split(",") if c.strip())
    if not corners or len(set(corners)) != len(corners):
        parser.error("--corners: one or more distinct corners")
    from bandboost import corners as corner_mod
    unknown = [c for c in corners if c not in corner_mod.corners()]
    if unknown:
        parser.error(f"--corners: no corner {', '.join(unknown)}")
    if args.run is not None and not args.run.is_dir():
        parser.error(f"--run: {args.run} is not a folder")
    out = args.out.resolve()
    run = args.run.resolve() if args.run is not None else None
    commit = _commit()  # the tree the runs are made from, read before they start
    # the corners side by side; their ngspice runs share this process's slots (bandboost.slots)
    with ThreadPoolExecutor(len(corners)) as pool:
        results = list(pool.map(lambda c: corner_model(run, out, c), corners))
    for r in results:
        if r.error:
            print(f"# {r.corner}: FAILED: {r.error}", flush=True)
            continue
        print(f"# {r.corner}: termination code {r.term.code} ({r.term.source}); {r.wall_s:.0f} s", flush=True)
        for k, v in (r.figures | r.measured).items():
            print(f"{r.corner}.{k} = {v:.6g}", flush=True)
        for k, v in r.compare.items():
            print(f"{r.corner}.compare_25g_steps.{k} = {v:.6g}", flush=True)
    line = cost.process_line(start)
    w, c = line.split("wall_s=")[1].split(" cpu_s=")
    cost_text = (f"This command's cost: {float(w):.0f} s of wall time, {float(c):.0f} CPU-s (itself and its "
                 f"ngspice runs) on {slots.cpus()} CPUs.")
    if args.write:
        run_text = ("no signoff run (each found as the blocks stage finds it)" if run is None
                    else f"{args.run_name or 'a signoff run'} (its folder RUN below)")
        args.write.write_text(shown_paths(document(results, run_text, commit, cost_text), run))
    print(line, flush=True)
    return 1 if any(r.error for r in results) else 0


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it (one copy of drv_bench's state).
    from benches import mode_model as _package_module

    sys.exit(_package_module.main())
