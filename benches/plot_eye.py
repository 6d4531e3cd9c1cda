"""Plot the far-end eye of a lane run: the differential waveform of lane.raw folded over two UI.

    python3 benches/plot_eye.py build/run/tt/lane/lane docs/eye_tt.png --title "..."
    python3 benches/plot_eye.py build/run/tt/lane/lane_half docs/eye_half_tt.png --half --title "..."

It folds the same counted window that the lane stage checks (from benches/lane_deck.py's T_START_S on,
the crossing grid of bandboost.link), and writes a small PNG. --half draws the 12.5 Gb/s half-rate
mode's deck (the lane stage's lane_half folder): its UI of 80 ps (lane_deck.lane_timing(True)), the
same start and counted bits. The figures in the title are passed in by the caller from the run's own
printout, so the plot never computes a figure of its own.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:  # run as a script: the repository root, for bandboost and benches
    sys.path.insert(0, str(ROOT))

from bandboost import link, rawfile  # noqa: E402
from benches import lane_deck  # noqa: E402


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="a lane run folder holding lane.raw")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="far-end eye")
    parser.add_argument("--half", action="store_true", help="the 12.5 Gb/s half-rate mode's deck (80 ps UI)")
    args = parser.parse_args(argv)
    raw = rawfile.read(args.run / "lane.raw")
    t = raw.time
    v = (raw.vec("v(fe_p)") - raw.vec("v(fe_n)")).real
    ui = lane_deck.lane_timing(args.half).ui_s
    t0 = lane_deck.T_START_S
    if t[-1] < t0 + (lane_deck.ALIGN_BITS + lane_deck.COUNTED_BITS) * ui:
        raise SystemExit(f"{args.run / 'lane.raw'} ends at {t[-1] * 1e9:.3f} ns, before the counted bits at a "
                         f"{ui * 1e12:g} ps UI end: not this mode's run")
    t1 = t0 + (lane_deck.ALIGN_BITS + lane_deck.COUNTED_BITS) * ui
    phase = link.crossing_phase(t, v, ui, t0, t1)
    grid = np.arange(t0, t1, ui / 64)
    vs = np.interp(grid, t, v)
    # fold over two UI so that crossings sit at 0, 1 and 2 UI and the eye's centres at 0.5 and 1.5
    x = ((grid - phase) % (2 * ui)) / ui
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    breaks = np.nonzero(np.diff(x) < 0)[0] + 1
    for xs, ys in zip(np.split(x, breaks), np.split(vs, breaks)):
        ax.plot(xs, ys * 1e3, color="tab:blue", alpha=0.25, linewidth=0.6)
    ax.set_xlim(0, 2)
    ax.set_xlabel(f"time (UI, {ui * 1e12:g} ps)")
    ax.set_ylabel("far-end differential (mV)")
    ax.set_title(args.title, fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.png)


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it: one copy of the module's state,
    # and the classes and pool jobs the other benches pickle and check under one name.
    from benches import plot_eye as _package_module

    _package_module.main()
