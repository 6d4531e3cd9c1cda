"""Block benches of the termination calibration: rcal_rep (the replica of term against the bench
reference resistor), cmp (the clocked comparator) and their composite rcal, at one corner.

What each bench computes (SI units; figures printed as `name = number`):
  replica  benches/blocks/rcal_rep_dc.sp: at every code N = 0..31, from one DC operating point,
           vrep_v_code_N = v(vrep), vhalf_v_code_N = v(vhalf) (V), rrep_ohm_code_N = the replica's
           resistance (v(vtop) - v(rref)) / (v(rref) / Rref) (ohm); the replica's power
           P = vdd * I(vdd) (uW) with en = 1 at code 16 and with en = 0 (gated).
           The code the calibration lands on with a comparator of input offset vos (V), deciding
           1 when v(in_p) - v(in_n) > vos, in_p = vrep, in_n = vhalf:
               code(vos) = the lowest N with vrep(N) - vhalf(N) > vos   (vrep rises with N),
           31 if there is none (the reference lies below the trim range), and the search is
           flagged out of range when code(vos) is 0 or 31 without a crossing inside the range.
  cmp      benches/blocks/cmp_offset.sp: the comparator's input-referred offset vos (V) for each
           fixed mismatch seed: delvtrand drawn from numpy's default_rng(seed) by the project's
           mismatch rule (15 mV a 3-fin unit, bandboost.mismatch), on every transistor of a per-seed
           copy of the cell's netlist. vos is found
           by bisection on the differential input vd = v(in_p) - v(in_n), moved by the bench
           reference resistor at the corner's code (the common mode stays near vhalf): out = 1
           for vd > vos. cmp_offset_mv_seed_S per seed, cmp_offset_mv_worst = the
           largest |vos| of the seeds (printed with its sign). The replica that drives it carries
           the same seed's mismatch, drawn after the comparator's. The bracket is centred on the
           code's balance, Rref = Rrep vhalf / (vtop - vhalf) (rcal_rep's divider sets vhalf =
           vtop / (1 + kz)); the blocks stage's seeds (seed_offset) take +-20 mV and 8 bisection
           steps without the ends' trials.
  tran     benches/blocks/rcal_tran.sp: the composite rcal in time, no mismatch: en rises, then a
           linear search steps the code up by one a strobe period (781.25 MHz) over 8 codes around
           the DC table's code; rcal_tran_code = the lowest code whose held cal is 1 (decisions
           0s then 1s, each a logic level), against rcal_tran_code_dc = code(0) from the table;
           the supply power averaged over the search (en = 1) and after en falls (strobe running);
           cmp_delay_ps = t(cal rises through vdd/2) - t(the strobe edge that took that code), at
           the input cmp_delay_vd_mv = vrep - vhalf of that code (DC table).
  cal      calibration_figures: the code found at each seed, code(vos_seed) above on that seed's
           replica table (the replica's devices carry the seed's mismatch too, drawn after the
           comparator's from the same generator; rcal_code_nearest_seed_S is its offset-free
           code, rcal_rep_mismatch_vd_mv_seed_S the shift it makes at the nominal code), and the
           calibration's error err = Zout_term(code) - 50 ohm (term_bench.zout: term and pad_esd,
           DC; term alone: rcal_rep's kz centres the PAD, term beside the driver, so term's own err
           is positive by about the driver's share, 0.7 .. 1.6 ohm; the pad at each seed's code is
           lane.py blocks' zout_ohm). rcal_err_ohm = the err of largest magnitude over the seeds
           (signed), with the ideal-comparator figures (vos = 0) and per-seed values under other names; the replica
           with references of 30 and 90 ohm (beyond codes 31 and 0): rcal_code_nearest_rref_30ohm
           and rcal_in_range_rref_30ohm (0 = the search ends out of range), and the same at 90;
           then tran.

Every figure is from transistors (schematic): ngspice on the ASAP7 models at the corner. Under
`signoff run` the header and netlist are signoff's own ($SIGNOFF_HEADER, $SIGNOFF_NETLIST; the
mismatch copies are made from that netlist's text).

    python3 benches/blocks/rcal_bench.py replica --corner tt [--rref 50]   # the DC table alone
    python3 benches/blocks/rcal_bench.py cmp --corner tt                  # the offsets alone
    python3 benches/blocks/rcal_bench.py tran --corner tt                 # the search in time alone
    python3 benches/blocks/rcal_bench.py cal --corner tt                  # all of it (about 4 min,
                                                                          # 2 ngspice runs at once)
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:  # run as a script: the repository root, for bandboost and benches
    sys.path.insert(0, str(ROOT))

from bandboost import mismatch, spice  # noqa: E402

DECKS = Path(__file__).resolve().parent

from benches.blocks import term_bench  # noqa: E402

CODES = range(32)
TARGET_OHM = 50.0
RREF_OHM = 50.0
SIGMA_VT_V = mismatch.SIGMA_VT_V  # the specification's threshold sigma of one unit (bandboost.mismatch's rule)
SEEDS = (1, 2, 3, 4, 5)
BRACKET_V = 0.07  # the offset bench's bracket: vd from -70 mV to +70 mV (V)
TRIALS = 12  # two bracket ends and ten bisection steps in cmp_offset.sp
# The blocks stage's seeds (benches/lane.py): a bracket of +-20 mV (5 sigma of the 3.8 mV offset) and
# eight bisection steps without the two ends' trials: 0.16 mV, against 0.14 mV at +-70 mV and ten,
# in 8 trials instead of 12. A seed beyond the bracket decides one way at every step and fails the
# bench (offset_from_trials: the trials must hold both decisions), as a failed end would.
SEED_BRACKET_V = 0.02
SEED_TRIALS = 8
JOBS = 2  # ngspice runs at once in cmp_offsets (threads that only wait for a slot of bandboost.slots)
OUTSIDE_OHM = (30.0, 90.0)
MISMATCH_CELLS = ("cmp", "rcal_rep")  # the draws' order: the comparator's devices, then the replica's  # bench references beyond codes 31 and 0 at every corner


def say(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}", flush=True)


# ---------------------------------------------------------------- the replica

@dataclass(frozen=True)
class ReplicaTable:
    """The replica's DC table at one corner (transistors, rcal_rep_dc.sp).

    vrep_v[N] is v(vrep) at code N (V); vhalf_v is v(vhalf) at code_nearest (V); vhalf_code_v[N]
    is v(vhalf) at code N (it falls by under 9 mV from code 0 to 31 as the power gate's drop grows,
    about 0.2 .. 0.3 mV a code). code_nearest is the code an offset-free comparator finds: the lowest code
    with vrep > vhalf (by the replica's half unit leg, the code whose termination is nearest the
    reference), 31 if none; in_range is False when the reference lies beyond either end.
    """

    corner: str
    rref_ohm: float
    vrep_v: list[float]
    vhalf_v: float
    code_nearest: int
    vhalf_code_v: list[float] = field(default_factory=list)
    rrep_ohm: list[float] = field(default_factory=list)
    in_range: bool = True
    power_on_uw: float = math.nan
    power_off_uw: float = math.nan


def _series(figs: dict[str, float], stem: str) -> list[float]:
    """The 32 values stem_code_0 .. stem_code_31 of a log's figures; each must be there and finite."""
    out = []
    for c in CODES:
        name = f"{stem}_code_{c}"
        if name not in figs:
            raise spice.SpiceError(f"no figure {name}")
        value = figs[name]
        if not math.isfinite(value):
            raise spice.SpiceError(f"{name} is not finite")
        out.append(value)
    return out


def code_found(vrep: list[float], vhalf: list[float] | float, vos: float = 0.0) -> tuple[int, bool]:
    """The lowest code N with vrep[N] - vhalf[N] > vos, and whether the crossing lies in the range.

    vrep must rise with the code (a garbled table raises). (31, False) when no code decides 1
    (the reference below the range); (0, False) when code 0 already decides 1 (above it).
    """
    v = np.asarray(vrep, dtype=float)
    h = np.broadcast_to(np.asarray(vhalf, dtype=float), v.shape)
    if v.shape != (32,) or not np.all(np.isfinite(v)) or not np.all(np.isfinite(h)):
        raise ValueError("a replica table is 32 finite values")
    if not np.all(np.diff(v - h) > 0):
        raise ValueError("vrep - vhalf does not rise with the code")
    if not math.isfinite(vos):
        raise ValueError("the offset is not finite")
    above = np.nonzero(v - h > vos)[0]
    if above.size == 0:
        return 31, False
    code = int(above[0])
    return code, code > 0


def parse_replica(figs: dict[str, float], corner: str, rref_ohm: float) -> ReplicaTable:
    """A ReplicaTable from the figures of rcal_rep_dc.sp's log."""
    vrep = _series(figs, "vrep_v")
    vhalf = _series(figs, "vhalf_v")
    rrep = _series(figs, "rrep_ohm")
    for name in ("rcal_rep_on_uw_code_16", "rcal_rep_off_uw"):
        if name not in figs or not math.isfinite(figs[name]):
            raise spice.SpiceError(f"no figure {name}")
    code, in_range = code_found(vrep, vhalf)
    return ReplicaTable(corner=corner, rref_ohm=rref_ohm, vrep_v=vrep, vhalf_v=vhalf[code],
                        code_nearest=code, vhalf_code_v=vhalf, rrep_ohm=rrep, in_range=in_range,
                        power_on_uw=figs["rcal_rep_on_uw_code_16"], power_off_uw=figs["rcal_rep_off_uw"])


def replica_table(folder: Path, corner: str, rref_ohm: float = RREF_OHM, seed: int | None = None) -> ReplicaTable:
    """DC of the rcal_rep transistor block at the corner, the bench reference resistor rref_ohm;
    with a seed, the cells carry that seed's mismatch (mismatch_cells), as in cmp_offsets."""
    if not (rref_ohm > 0 and math.isfinite(rref_ohm)):
        raise ValueError(f"reference resistor {rref_ohm!r} ohm")
    deck = "rcal_rep_dc.sp"
    text = (DECKS / deck).read_text()
    line = ".param rref_ohm=50"
    if line not in text:
        raise ValueError(f"{deck}: no line {line!r}")
    text = text.replace(line, f".param rref_ohm={rref_ohm:.9g}")
    name = f"rcal_rep_dc_{rref_ohm:g}ohm" + ("" if seed is None else f"_seed_{seed}")
    run_folder = spice.prepare(Path(folder) / name, corner, ["rcal_rep", "cmp"])
    if seed is not None:
        cells = run_folder / "cells.spice"
        cells.write_text(mismatch_cells(cells.read_text(), seed))
    spice.place_deck(run_folder, deck, text)
    log = spice.run(run_folder, deck, expect=["rcal_rep_on_uw_code_16", "rcal_rep_off_uw"])
    return parse_replica(spice.figures(log), corner, rref_ohm)


def show_replica(table: ReplicaTable, tag: str = "") -> None:
    for c in CODES:
        say(f"rcal_vrep_v{tag}_code_{c}", table.vrep_v[c])
    say(f"rcal_vhalf_v{tag}", table.vhalf_v)
    say(f"rcal_code_nearest{tag}", table.code_nearest)
    say(f"rcal_in_range{tag}", float(table.in_range))
    say(f"rcal_rep_on_uw{tag}", table.power_on_uw)
    say(f"rcal_rep_off_uw{tag}", table.power_off_uw)


# ---------------------------------------------------------------- the comparator

def mismatch_netlist(text: str, cell: str, seed: int, sigma_v: float = SIGMA_VT_V,
                     rng: np.random.Generator | None = None) -> tuple[str, list[float]]:
    """The netlist text with delvtrand on every transistor (N line) of subcircuit `cell`.

    The draws follow the project's one mismatch rule (bandboost.mismatch: sigma_v a unit of three
    fins, a line of more fins at its array's sigma, mismatch.statement_sigma_v): numpy's
    default_rng(seed) standard normal values (or the given generator's, to go on from another cell)
    times each line's sigma, one a device in the order of the lines. Returns the new text and the
    draws (V). A missing cell, a cell with no transistor or a device that already carries delvtrand raises.
    """
    lines = text.splitlines()
    start = [k for k, line in enumerate(lines)
             if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.IGNORECASE)]
    if len(start) != 1:
        raise ValueError(f"the netlist holds {len(start)} subcircuits {cell}, not one")
    end = next((k for k in range(start[0] + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[k], re.IGNORECASE)), None)
    if end is None:
        raise ValueError(f"subcircuit {cell} has no .ends")
    rng = np.random.default_rng(seed) if rng is None else rng
    draws = []
    k = start[0] + 1
    while k < end:
        if re.match(r"\s*[Nn]\w*\s", lines[k]):
            last = k
            while last + 1 < end and lines[last + 1].lstrip().startswith("+"):
                last += 1
            statement = " ".join(lines[k:last + 1])
            if re.search(r"\bdelvtrand\s*=", statement, re.IGNORECASE):
                raise ValueError(f"{cell}: a device already carries delvtrand: {lines[k].split()[0]}")
            value = float(rng.standard_normal()) * mismatch.statement_sigma_v(statement, sigma_v)
            draws.append(value)
            lines[last] = f"{lines[last]} delvtrand={value:.6e}"
            k = last + 1
        else:
            k += 1
    if not draws:
        raise ValueError(f"subcircuit {cell} holds no transistor")
    return "\n".join(lines) + "\n", draws


def mismatch_cells(text: str, seed: int, cells=MISMATCH_CELLS) -> str:
    """The netlist with one seed's mismatch on every transistor of each cell, drawn from one
    default_rng(seed) in the order of `cells` (the comparator first, then the replica)."""
    rng = np.random.default_rng(seed)
    for cell in cells:
        text, _ = mismatch_netlist(text, cell, seed, rng=rng)
    return text


def offset_from_trials(vd_v: list[float], out_v: list[float], vdd: float) -> float:
    """The input-referred offset (V) from trials of (differential input, held output).

    Each output must be within 20 % of vdd of a rail (1 above 0.8 vdd, 0 below 0.2 vdd); the
    transfer must be monotonic, every trial deciding 0 below every trial deciding 1, and hold both.
        vos = (max vd of the 0 trials + min vd of the 1 trials) / 2
    """
    vd = np.asarray(vd_v, dtype=float)
    out = np.asarray(out_v, dtype=float)
    if vd.shape != out.shape or vd.ndim != 1 or vd.size < 2:
        raise ValueError("trials: unequal or too few vd and out values")
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(out))) or not vdd > 0:
        raise ValueError("trials: a value is not finite")
    one = out > 0.8 * vdd
    zero = out < 0.2 * vdd
    if not np.all(one | zero):
        bad = out[~(one | zero)]
        raise ValueError(f"trials: output {bad[0]:.4g} V is not a logic level")
    if not one.any() or not zero.any():
        raise ValueError("trials: the bracket does not hold both decisions")
    top0, bot1 = vd[zero].max(), vd[one].min()
    if top0 >= bot1:
        raise ValueError(f"trials: not monotonic (a 0 at {top0:.4g} V above a 1 at {bot1:.4g} V)")
    return float((top0 + bot1) / 2)


def _trials(figs: dict[str, float], trials: int = TRIALS) -> tuple[list[float], list[float]]:
    vd, out = [], []
    for k in range(trials):
        a, b = f"cmp_trial_vd_v_{k}", f"cmp_trial_out_v_{k}"
        if a not in figs or b not in figs:
            raise spice.SpiceError(f"no figure {a if a not in figs else b}")
        vd.append(figs[a])
        out.append(figs[b])
    return vd, out


def _vdd(folder: Path) -> float:
    """The supply (V) that the run folder's header sets as the parameter vdd (the decks' {vdd})."""
    text = (folder / "header.spice").read_text()
    match = re.search(r"^\s*\.param\b[^\n]*?\bvdd\s*=\s*\{?\s*([0-9.]+(?:[eE][-+]?\d+)?)", text,
                      re.MULTILINE | re.IGNORECASE)
    if match:
        return float(match.group(1))
    env = os.environ.get("SIGNOFF_VDD") if os.environ.get("SIGNOFF_HEADER") else None
    if env:
        return float(env)
    raise spice.SpiceError(f"{folder}/header.spice sets no vdd")


def bracket_ohm(rrep_ohm: float, vhalf_v: float, swing_v: float = BRACKET_V,
                vtop_v: float | None = None) -> tuple[float, float]:
    """Rref (ohm) that puts vd = vrep - vhalf at -swing and +swing, for a replica of rrep_ohm:
    vrep = vtop Rref / (Rrep + Rref), so Rref = Rrep (vhalf + vd) / (vtop - vhalf - vd); vtop is
    2 vhalf unless given (rcal_rep's divider sets vhalf = vtop / (1 + kz))."""
    vtop = 2 * vhalf_v if vtop_v is None else vtop_v
    if not (math.isfinite(vtop) and math.isfinite(vhalf_v) and 0 < vhalf_v < vtop):
        raise ValueError("vhalf must lie between 0 and vtop")
    lo, hi = vhalf_v - swing_v, vhalf_v + swing_v
    if not (swing_v > 0 and lo > 0 and hi < vtop):
        raise ValueError("the bracket is wider than the supply")
    return rrep_ohm * lo / (vtop - lo), rrep_ohm * hi / (vtop - hi)


def table_vtop(table: ReplicaTable, code: int) -> float:
    """The gated rail at a code (V), from the table: vtop = vrep (Rrep + Rref) / Rref."""
    return table.vrep_v[code] * (table.rrep_ohm[code] + table.rref_ohm) / table.rref_ohm


def table_bracket(table: ReplicaTable, code: int, swing_v: float = BRACKET_V) -> tuple[float, float]:
    """The offset bench's bracket (ohm) at a code of the table."""
    return bracket_ohm(table.rrep_ohm[code], table.vhalf_code_v[code], swing_v, table_vtop(table, code))


def _one_offset(folder: Path, corner: str, seed: int | None, code: int, bracket: tuple[float, float],
                trials: int = TRIALS, ends: bool = True) -> float:
    """The comparator's input-referred offset (V) for one mismatch seed; seed None runs the cells as
    drawn, with no mismatch (the nominal comparator). trials: with ends, the bracket's two ends and
    trials - 2 bisection steps; without, trials bisection steps from the bracket."""
    if trials < (3 if ends else 2):
        raise ValueError("too few trials for the offset bench")
    deck = "cmp_offset.sp"
    text = (DECKS / deck).read_text()
    start = "set first = 1" if ends else "set first = 3"
    for old, new in ((".param code=16", f".param code={code}"), ("let lo = 35", f"let lo = {bracket[0]:.6g}"),
                     ("let hi = 65", f"let hi = {bracket[1]:.6g}"),
                     ("set first = 1\nrepeat 12", f"{start}\nrepeat {trials}")):
        if old not in text:
            raise ValueError(f"{deck}: no line {old!r}")
        text = text.replace(old, new)
    tag = "nominal" if seed is None else f"seed_{seed}"
    run_folder = spice.prepare(Path(folder) / f"cmp_offset_{tag}", corner, ["rcal_rep", "cmp"])
    if seed is not None:
        # The per-seed copy is made from the cells of this run (signoff's own under signoff).
        cells = run_folder / "cells.spice"
        cells.write_text(mismatch_cells(cells.read_text(), seed))
    spice.place_deck(run_folder, deck, text)
    log = spice.run(run_folder, deck)
    figs = spice.figures(log)
    if figs.get("cmp_bracket_failed"):
        raise spice.SpiceError(f"{run_folder}: the offset lies outside the bracket (seed {seed})")
    vd, out = _trials(figs, trials)
    return offset_from_trials(vd, out, _vdd(run_folder))


def cmp_offset_nominal(folder: Path, corner: str, table: ReplicaTable | None = None) -> float:
    """Input-referred offset (V) of cmp with no mismatch, driven by rcal_rep at the corner's
    calibration code: the comparator the training model uses (the seeds' spread is judged apart)."""
    table = table or replica_table(folder, corner)
    code = table.code_nearest
    return _one_offset(folder, corner, None, code, table_bracket(table, code))


def cmp_offsets(folder: Path, corner: str, seeds=SEEDS, table: ReplicaTable | None = None) -> list[float]:
    """Input-referred offset (V) of cmp for each fixed mismatch seed (delvtrand on every transistor by
    the mismatch rule, 15 mV a 3-fin unit), driven by rcal_rep at the corner's calibration code; out = 1 for vd > vos."""
    seeds = list(seeds)
    if not seeds:
        raise ValueError("no seeds")
    table = table or replica_table(folder, corner)
    code = table.code_nearest
    bracket = table_bracket(table, code)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(lambda s: _one_offset(folder, corner, s, code, bracket), seeds))


def seed_offset(folder: Path, corner: str, seed: int, table: ReplicaTable) -> float:
    """Input-referred offset (V) of cmp at one mismatch seed (cmp and rcal_rep carry the seed's
    draws, as in cmp_offsets), driven by rcal_rep at the nominal table's calibration code; the
    blocks stage's narrower bracket and bisection alone (SEED_BRACKET_V, SEED_TRIALS)."""
    code = table.code_nearest
    return _one_offset(folder, corner, seed, code, table_bracket(table, code, SEED_BRACKET_V), SEED_TRIALS,
                       ends=False)


def worst(values: dict[int, float]) -> tuple[int, float]:
    """The key and value of largest magnitude (signed); on a tie the lower key."""
    if not values:
        raise ValueError("no values")
    for key, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"value {value!r} at {key}")
    key = min(sorted(values), key=lambda k: -abs(values[k]))
    return key, values[key]


# ---------------------------------------------------------------- calibration

def calibration_errors(tables: dict[int, ReplicaTable], offsets: dict[int, float], zout: dict[int, float],
                       nominal: ReplicaTable, target_ohm: float = TARGET_OHM) -> dict[str, float]:
    """The code found at each seed, on that seed's replica table with that seed's comparator
    offset, and the calibration's error (ohm): Zout_term(code) - target (term without mismatch);
    the ideal-comparator code from the nominal table."""
    if sorted(zout) != list(CODES):
        raise ValueError("Zout must hold codes 0..31")
    if sorted(tables) != sorted(offsets):
        raise ValueError("a table and an offset for each seed")
    out: dict[str, float] = {}
    errs: dict[int, float] = {}
    codes: dict[int, int] = {}
    for seed, vos in offsets.items():
        table = tables[seed]
        code, in_range = code_found(table.vrep_v, table.vhalf_code_v, vos)
        codes[seed], errs[seed] = code, zout[code] - target_ohm
        out[f"rcal_code_seed_{seed}"] = code
        out[f"rcal_in_range_seed_{seed}"] = float(in_range)
        out[f"rcal_err_ohm_seed_{seed}"] = errs[seed]
    seed, err = worst(errs)
    ideal, _ = code_found(nominal.vrep_v, nominal.vhalf_code_v, 0.0)
    out["rcal_err_ohm"] = err
    out["rcal_code"] = codes[seed]
    out["rcal_worst_seed"] = seed
    out["rcal_code_ideal_cmp"] = ideal
    out["rcal_err_ohm_ideal_cmp"] = zout[ideal] - target_ohm
    out["term_code_50"] = term_bench.code_nearest(zout, target_ohm)
    return out


def calibration_figures(folder: Path, corner: str) -> dict[str, float]:
    """Figures of the calibration at the corner (transistors): the replica's table and power, the
    comparator's offset at each seed, the code found and the calibration's error against term."""
    folder = Path(folder)
    table = replica_table(folder, corner)
    offsets = dict(zip(SEEDS, cmp_offsets(folder, corner, SEEDS, table)))
    zout = term_bench.zout(folder / "term", corner)
    figs: dict[str, float] = {}
    for seed, vos in offsets.items():
        figs[f"cmp_offset_mv_seed_{seed}"] = vos * 1e3
    _, vos_worst = worst(offsets)
    figs["cmp_offset_mv_worst"] = vos_worst * 1e3
    tables = {seed: replica_table(folder, corner, seed=seed) for seed in SEEDS}
    c0 = table.code_nearest
    for seed, t_seed in tables.items():
        figs[f"rcal_code_nearest_seed_{seed}"] = t_seed.code_nearest
        # the replica's own mismatch: the shift of vrep - vhalf at the nominal code (mV)
        figs[f"rcal_rep_mismatch_vd_mv_seed_{seed}"] = 1e3 * ((t_seed.vrep_v[c0] - t_seed.vhalf_code_v[c0])
                                                             - (table.vrep_v[c0] - table.vhalf_code_v[c0]))
    figs.update(calibration_errors(tables, offsets, zout, table))
    lo, hi = max(0, table.code_nearest - 2), min(31, table.code_nearest + 2)
    for c in range(lo, hi + 1):
        figs[f"rcal_vrep_mv_code_{c}"] = table.vrep_v[c] * 1e3
        figs[f"rcal_vd_mv_code_{c}"] = (table.vrep_v[c] - table.vhalf_code_v[c]) * 1e3
    figs["rcal_vhalf_mv"] = table.vhalf_v * 1e3
    figs["rcal_rep_on_uw"] = table.power_on_uw
    figs["rcal_rep_off_uw"] = table.power_off_uw
    # references outside the trim range: the search must end at an end of the range, flagged
    for rref in OUTSIDE_OHM:
        outside = replica_table(folder, corner, rref)
        figs[f"rcal_code_nearest_rref_{rref:g}ohm"] = outside.code_nearest
        figs[f"rcal_in_range_rref_{rref:g}ohm"] = float(outside.in_range)
    tran = tran_search(folder, corner, table)
    figs.update(tran)
    figs["rcal_tran_matches_dc"] = float(tran["rcal_tran_code"] == tran["rcal_tran_code_dc"])
    return figs


# ---------------------------------------------------------------- the composite in time

STROBE_PERIOD_S = 1.28e-9  # the word clock, 781.25 MHz
FIRST_STROBE_S = 3e-9  # the deck's first rising strobe edge
EDGE_S = 30e-12


READ_AFTER_S = 1.0e-9  # cal is read this long after each rising strobe edge (held, before the next)


def search_schedule(first: int, count: int, vdd: float) -> tuple[str, dict[str, float]]:
    """The code and en sources of rcal_tran.sp (PWL through 100 ohm: the text of its
    rcal_tran_sources.spice), and its run parameters (its .param line's names, in s).

    Strobe K rises at FIRST_STROBE_S + K T and sees code first + K; the code changes 0.1 ns after
    the falling edge before it; cal is read READ_AFTER_S after the rising edge; en rises at 0.2 ns
    and falls 0.5 ns after the last reading (toff); the run stops 4 ns after that (tstop).
    """
    if count < 2 or not (0 <= first and first + count - 1 <= 31):
        raise ValueError(f"codes {first} .. {first + count - 1} are not within 0 .. 31")
    t_change = [0.0] + [FIRST_STROBE_S + k * STROBE_PERIOD_S + EDGE_S + 0.61e-9 + 0.1e-9 for k in range(count - 1)]
    sources = []
    for bit in range(5):
        points = []
        for k, t0 in enumerate(t_change):
            level = vdd * ((first + k) >> bit & 1)
            if k == 0:
                points.append(f"0 {level:g}")
            else:
                before = vdd * ((first + k - 1) >> bit & 1)
                points.append(f"{t0:.6e} {before:g} {t0 + EDGE_S:.6e} {level:g}")
        sources.append(f"vc{bit} c{bit}s 0 pwl({' '.join(points)})")
    t_last = FIRST_STROBE_S + (count - 1) * STROBE_PERIOD_S + READ_AFTER_S
    t_off = t_last + 0.5e-9
    t_stop = t_off + 4e-9
    sources.append(f"ven ens 0 pwl(0 0 0.2n 0 {0.2e-9 + EDGE_S:.6e} {vdd:g} {t_off:.6e} {vdd:g} {t_off + EDGE_S:.6e} 0)")
    params = {"ncodes": int(count), "tstb": FIRST_STROBE_S, "tper": STROBE_PERIOD_S, "tread": READ_AFTER_S,
              "toff": t_off, "tstop": t_stop}
    return "\n".join(sources) + "\n", params


def decisions_code(first: int, out_v: list[float], vdd: float) -> int:
    """The lowest code deciding 1 in a linear search upward from `first` (out_v[K] at code first + K).

    Each output must be a logic level (within 20 % of vdd of a rail); the decisions must be 0s then
    1s with both present (the window holds the crossing), else ValueError.
    """
    out = np.asarray(out_v, dtype=float)
    if out.ndim != 1 or out.size < 2 or not np.all(np.isfinite(out)):
        raise ValueError("decisions: too few or garbled values")
    one, zero = out > 0.8 * vdd, out < 0.2 * vdd
    if not np.all(one | zero):
        raise ValueError("decisions: an output is not a logic level")
    if not one.any() or not zero.any():
        raise ValueError("decisions: the search window does not hold the crossing")
    k = int(np.argmax(one))
    if not np.all(one[k:]) or np.any(one[:k]):
        raise ValueError("decisions: not 0s then 1s")
    return first + k


def decision_delay_s(t_rise_s: float, first: int, code: int) -> float:
    """The decision's delay (s): cal's first rise through vdd/2 less the rising strobe edge that took
    `code` (its source's mid-edge, FIRST_STROBE_S + (code - first) T + EDGE_S / 2; the 100 ohm and
    the pin's few fF add about a picosecond). It must lie within one strobe period."""
    edge = FIRST_STROBE_S + (code - first) * STROBE_PERIOD_S + EDGE_S / 2
    delay = t_rise_s - edge
    if not (math.isfinite(delay) and 0 < delay < STROBE_PERIOD_S):
        raise ValueError(f"cal rose {delay * 1e12:.1f} ps after the strobe that took code {code}")
    return delay


def tran_search(folder: Path, corner: str, table: ReplicaTable | None = None, count: int = 8) -> dict[str, float]:
    """The composite rcal in a transient linear search (no mismatch): the code found, against the
    DC table's prediction, and the supply power with en = 1 and after en falls (strobe running)."""
    table = table or replica_table(folder, corner)
    first = max(0, min(32 - count, table.code_nearest - count // 2))
    run_folder = spice.prepare(Path(folder) / "rcal_tran", corner, ["rcal_rep", "cmp"])
    vdd = _vdd(run_folder)
    from benches.blocks.drv_bench import with_params

    sources, params = search_schedule(first, count, vdd)
    deck = "rcal_tran.sp"
    (run_folder / "rcal_tran_sources.spice").write_text(sources)
    spice.place_deck(run_folder, deck, with_params((DECKS / deck).read_text(), params, deck))
    names = [f"rcal_tran_out_v_{k}" for k in range(count)] + ["rcal_tran_on_uw", "rcal_tran_off_uw",
                                                               "rcal_tran_cal_rise_s"]
    figs = spice.figures(spice.run(run_folder, deck, expect=names))
    code = decisions_code(first, [figs[f"rcal_tran_out_v_{k}"] for k in range(count)], vdd)
    predicted, _ = code_found(table.vrep_v, table.vhalf_code_v, 0.0)
    delay = decision_delay_s(figs["rcal_tran_cal_rise_s"], first, code)
    return {"rcal_tran_code": code, "rcal_tran_code_dc": predicted,
            "rcal_tran_on_uw": figs["rcal_tran_on_uw"], "rcal_tran_off_uw": figs["rcal_tran_off_uw"],
            "cmp_delay_ps": delay * 1e12,
            "cmp_delay_vd_mv": (table.vrep_v[code] - table.vhalf_code_v[code]) * 1e3}


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(description=__doc__.split("\n", 1)[0])
    parser.add_argument("bench", choices=["replica", "cmp", "cal", "tran"])
    parser.add_argument("--corner", default="tt", help="a corner of signoff/bandboost.limits.toml")
    parser.add_argument("--rref", type=float, default=RREF_OHM, help="bench reference resistor (ohm)")
    parser.add_argument("--out", type=Path, default=None, help="run folder (default build/run/rcal/CORNER)")
    args = parser.parse_args(argv)
    folder = args.out or ROOT / "build" / "run" / "rcal" / args.corner
    if args.bench == "replica":
        table = replica_table(folder, args.corner, args.rref)
        show_replica(table)
        for c in CODES:
            say(f"rcal_rrep_ohm_code_{c}", table.rrep_ohm[c])
    elif args.bench == "cmp":
        offsets = dict(zip(SEEDS, cmp_offsets(folder, args.corner, SEEDS)))
        for seed, vos in offsets.items():
            say(f"cmp_offset_mv_seed_{seed}", vos * 1e3)
        say("cmp_offset_mv_worst", worst(offsets)[1] * 1e3)
    elif args.bench == "tran":
        for name, value in tran_search(folder, args.corner).items():
            say(name, value)
    else:
        for name, value in calibration_figures(folder, args.corner).items():
            say(name, value)


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it: one copy of the module's state,
    # and the classes and pool jobs the other benches pickle and check under one name.
    from benches.blocks import rcal_bench as _package_module

    _package_module.main()
