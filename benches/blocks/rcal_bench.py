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
           fixed mismatch seed: delvtrand drawn from numpy's default_rng(seed), normal with a
           15 mV sigma, on every transistor of a per-seed copy of the cell's netlist. vos is found
           by bisection on the differential input vd = v(in_p) - v(in_n) around the common mode
           vhalf: out = 1 for vd > vos. cmp_offset_mv_seed_S per seed, cmp_offset_mv_worst = the
           largest |vos| of the seeds (printed with its sign).
  cal      calibration_figures: the code found at each seed, code(vos_seed) above, and the
           calibration's error err = Zout_term(code) - 50 ohm (term_bench.zout: term and pad_esd,
           DC). rcal_err_ohm = the err of largest magnitude over the seeds (signed), with the
           ideal-comparator figures (vos = 0) and per-seed values under other names.

Every figure is from transistors (schematic): ngspice on the ASAP7 models at the corner. Under
`signoff run` the header and netlist are signoff's own ($SIGNOFF_HEADER, $SIGNOFF_NETLIST; the
mismatch copies are made from that netlist's text).

    python3 benches/blocks/rcal_bench.py replica --corner tt
    python3 benches/blocks/rcal_bench.py all --corner tt
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bandboost import spice  # noqa: E402

DECKS = Path(__file__).resolve().parent
CODES = range(32)
TARGET_OHM = 50.0
RREF_OHM = 50.0
SIGMA_VT_V = 15e-3  # the specification's threshold mismatch, one sigma, every transistor
SEEDS = (1, 2, 3, 4, 5)


def say(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}", flush=True)


# ---------------------------------------------------------------- the replica

@dataclass(frozen=True)
class ReplicaTable:
    """The replica's DC table at one corner (transistors, rcal_rep_dc.sp).

    vrep_v[N] is v(vrep) at code N (V); vhalf_v is v(vhalf) at code_nearest (V); vhalf_code_v[N]
    is v(vhalf) at code N (it falls by under 7 mV from code 0 to 31 as the power gate's drop grows,
    about 0.2 mV a code). code_nearest is the code an offset-free comparator finds: the lowest code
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


def replica_table(folder: Path, corner: str, rref_ohm: float = RREF_OHM) -> ReplicaTable:
    """DC of the rcal_rep transistor block at the corner, the bench reference resistor rref_ohm."""
    if not (rref_ohm > 0 and math.isfinite(rref_ohm)):
        raise ValueError(f"reference resistor {rref_ohm!r} ohm")
    deck = "rcal_rep_dc.sp"
    text = (DECKS / deck).read_text()
    line = ".param rref_ohm=50"
    if line not in text:
        raise ValueError(f"{deck}: no line {line!r}")
    text = text.replace(line, f".param rref_ohm={rref_ohm:.9g}")
    run_folder = spice.prepare(Path(folder) / f"rcal_rep_dc_{rref_ohm:g}ohm", corner, ["rcal_rep"])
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


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(description=__doc__.split("\n", 1)[0])
    parser.add_argument("bench", choices=["replica"])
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


if __name__ == "__main__":
    main()
