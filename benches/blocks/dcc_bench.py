"""dcc bench: the corrector's delay table on the lane's clock loads (benches/blocks/clock_path.py,
transistors, schematic) and its figures.

Equations (D_k(c) = (rise_k(c) + fall_k(c)) / 2, phase k in 0, 90, 180, 270, code c in 0..31, ps):
  dcc_step_ps       mean over the phases of (D_k(31) - D_k(0)) / 31
  dcc_range_ps      least over the phases of D_k(31) - D_k(0)
  dcc_up_ps         least over the phases of D_k(31) - D_k(16)
  dcc_down_ps       least over the phases of D_k(16) - D_k(0)
  dcc_dnl_worst_ps  worst |D_k(c+1) - D_k(c) - (D_k(31) - D_k(0)) / 31| over phases and codes
  dcc_duty_err_ps   worst |rise_k(c) - fall_k(c)| over phases and codes
  dcc_skew_ps       D_0(16) - mean(D_90(16), D_180(16), D_270(16)): ck0 later than the others > 0
  dcc_power_uw      vdd x mean supply current of dcc (four clkbuf, four dcc_dly) over a period at
                    code 16, the spines' loads charged included
  dcc_edge_ps       worst 20-80 % rise or fall time of ck0..ck270 at codes 0, 16 and 31

Usage: python3 benches/blocks/dcc_bench.py --corner C --out DIR [--seed N] [--wire-scale W]
Exits non-zero if the run fails, an edge is missing or a table is not monotonic.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:  # run as a script: the repository root, for bandboost and benches
    sys.path.insert(0, str(ROOT))

from bandboost import spice  # noqa: E402
from benches.blocks import clock_path  # noqa: E402

MID_CODE = 16
FIGURES = ("dcc_step_ps", "dcc_range_ps", "dcc_up_ps", "dcc_down_ps", "dcc_dnl_worst_ps", "dcc_duty_err_ps",
           "dcc_skew_ps", "dcc_power_uw", "dcc_edge_ps")


def figures(table: clock_path.PhaseDelays) -> dict[str, float]:
    """The delay table's figures (see the module's equations), in ps and uW."""
    rise = np.asarray(table.rise_ps, dtype=float)
    fall = np.asarray(table.fall_ps, dtype=float)
    if rise.shape != (4, clock_path.CODES) or fall.shape != rise.shape:
        raise clock_path.TableError(f"a delay table is 4 x {clock_path.CODES}, not {rise.shape} / {fall.shape}")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise clock_path.TableError("a delay table holds values that are not finite")
    clock_path.check_monotonic(rise, fall)
    d = (rise + fall) / 2
    span = d[:, -1] - d[:, 0]
    mean_step = span / (clock_path.CODES - 1)
    out = {
        "dcc_step_ps": float(np.mean(mean_step)),
        "dcc_range_ps": float(np.min(span)),
        "dcc_up_ps": float(np.min(d[:, -1] - d[:, MID_CODE])),
        "dcc_down_ps": float(np.min(d[:, MID_CODE] - d[:, 0])),
        "dcc_dnl_worst_ps": float(np.max(np.abs(np.diff(d, axis=1) - mean_step[:, None]))),
        "dcc_duty_err_ps": float(np.max(np.abs(rise - fall))),
        "dcc_skew_ps": float(d[0, MID_CODE] - np.mean(d[1:, MID_CODE])),
    }
    if table.power_uw is None or not np.isfinite(table.power_uw):
        raise clock_path.TableError("the table carries no power")
    out["dcc_power_uw"] = float(table.power_uw)
    return out


def edge_figure(edges: dict) -> float:
    """The worst edge (ps) of edges_from_raw's {code: ((rise, fall) a phase)}."""
    values = [x for per_code in edges.values() for pair in per_code for x in pair]
    if not values or not all(np.isfinite(values)) or min(values) <= 0:
        raise clock_path.TableError(f"edges that can't be right: {edges}")
    return float(max(values))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--seed", type=int, default=None)
    ap.add_argument("--wire-scale", type=float, default=None)
    args = ap.parse_args(argv)
    try:
        table = clock_path.phase_delays(Path(args.out), args.corner, args.seed, args.wire_scale)
        figs = figures(table)
        figs["dcc_edge_ps"] = edge_figure(clock_path.edges_from_raw(Path(args.out) / "clock_path.raw"))
    except (spice.SpiceError, clock_path.TableError) as error:
        print(f"* FAIL: {error}", file=sys.stderr)
        return 1
    ws = "" if args.wire_scale is None else f", wire_scale {args.wire_scale:g}"
    print(f"* dcc delay table at {args.corner}{ws}, seed {args.seed}, transistors (schematic), run folder {args.out}")
    for c in range(clock_path.CODES):
        cells = "  ".join(f"{table.rise_ps[k][c]:7.2f}/{table.fall_ps[k][c]:7.2f}" for k in range(4))
        print(f"* code {c:2d} rise/fall ps ck0 ck90 ck180 ck270: {cells}")
    for name in FIGURES:
        print(f"{name} = {figs[name]:.6g}")
    return 0


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it: one copy of the module's state,
    # and the classes and pool jobs the other benches pickle and check under one name.
    from benches.blocks import dcc_bench as _package_module

    sys.exit(_package_module.main())
