"""clkbuf bench: runs benches/blocks/clkbuf_edges.sp at one corner (transistors, schematic) and prints
its figures.

Equations (SI units; the deck computes them with .meas and prints them in ps, uW and fF):
  delay      t(out = vdd/2) - t(source = vdd/2), mean of the rising and falling edge
  skew       rise delay - fall delay
  edge       t(out = 0.8 vdd) - t(out = 0.2 vdd) (rise), and the mirror for the fall
  power      P = vdd * mean(-i(supply)) over 4 periods (the load's C vdd^2 f included)
  cin        C = Q / vdd, Q the charge from the source over one rising edge

Usage: python benches/blocks/mux4_clkbuf.py [--corner tt] [--folder DIR]
Exits non-zero if the run fails or a figure is missing, or if an edge into the ck0 load is over 8 ps
at tt (the design figure of circuits/clkbuf.sp).
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:  # run as a script: the repository root, for bandboost and benches
    sys.path.insert(0, str(ROOT))

from bandboost import corners, spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "clkbuf_edges.sp"
FIGURES = [f"clkbuf_{what}_{load}" for load in ("ck0", "other")
           for what in ("delay_ps", "skew_ps", "rise_ps", "fall_ps", "power_uw")] + ["clkbuf_cin_ff"]
EDGE_MAX_PS = 8.0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--folder", default=None)
    args = ap.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or corners.ROOT / "build" / "work" / f"clkbuf_edges_{args.corner}")
    spice.prepare(folder, args.corner, ["clkbuf"])
    spice.place_deck(folder, DECK.name, DECK.read_text())
    log = spice.run(folder, DECK.name, expect=FIGURES)
    fig = spice.figures(log)
    print(f"* clkbuf_edges at {args.corner}, transistors (schematic), run folder {folder}")
    for name in FIGURES:
        print(f"{name} = {fig[name]:.6g}")
    worst = max(fig["clkbuf_rise_ps_ck0"], fig["clkbuf_fall_ps_ck0"])
    if args.corner == "tt" and worst > EDGE_MAX_PS:
        print(f"* FAIL: a {worst:.2f} ps edge into the ck0 load, over {EDGE_MAX_PS:g} ps")
        return 1
    return 0


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it: one copy of the module's state,
    # and the classes and pool jobs the other benches pickle and check under one name.
    from benches.blocks import mux4_clkbuf as _package_module

    sys.exit(_package_module.main())
