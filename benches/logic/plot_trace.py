"""Draw a training trace of the logic bench: the code under search and the comparator's decision at
each strobe, against the word cycle since start.

    python3 benches/logic/plot_trace.py TRACE.csv docs/training_trace.png [--title TEXT]

TRACE.csv is the trace the tb writes into a training case's run folder (logic_bench.py bench:
build/run/logic/sim/train_ss/trace.csv for the slow corner): a comment line, a header
`cycle,kind,edge,code,decision`, then one row a strobe (kind `cal` for the termination search,
`pe` for a delay trim, edge 1, 2 or 3 for phases 90, 180, 270: the trim the visit moves, trim180 on
1100 and 0011, trim270 on 0110 and 1001, trim90 on 1010 and 0101; trim270 also moves with trim90 in
the last, which its line shows as a step at its next strobe).
"""
from __future__ import annotations

import argparse
import csv
import sys
from pathlib import Path

HEADER = ["cycle", "kind", "edge", "code", "decision"]


def read_trace(path: Path) -> list[dict[str, int | str]]:
    """The rows of a trace; a missing file, a wrong header or a bad row raises ValueError."""
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: empty trace")
    rows = list(csv.reader(lines))
    if rows[0] != HEADER:
        raise ValueError(f"{path}: header {rows[0]} is not {HEADER}")
    out = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 5 or row[1] not in ("cal", "pe"):
            raise ValueError(f"{path}: row {number} is not a trace row: {row}")
        try:
            cycle, edge, code, decision = int(row[0]), int(row[2]), int(row[3]), int(row[4])
        except ValueError as error:
            raise ValueError(f"{path}: row {number}: {error}") from error
        if not (0 <= code <= 31 and decision in (0, 1) and 0 <= edge <= 3):
            raise ValueError(f"{path}: row {number} out of range: {row}")
        out.append({"cycle": cycle, "kind": row[1], "edge": edge, "code": code, "decision": decision})
    if not any(r["kind"] == "cal" for r in out):
        raise ValueError(f"{path}: no calibration strobe in the trace")
    return out


def draw(rows, png: Path, title: str) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax_code, ax_dec) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    series = [("cal", 0, "termination code", "C0")] + [("pe", e, f"trim {90 * e}", c)
                                                        for e, c in ((1, "C1"), (2, "C2"), (3, "C3"))]
    for kind, edge, label, colour in series:
        sel = [r for r in rows if r["kind"] == kind and (kind == "cal" or r["edge"] == edge)]
        if not sel:
            continue
        x = [r["cycle"] for r in sel]
        ax_code.step(x, [r["code"] for r in sel], where="post", color=colour, label=label, lw=1.2)
        ax_code.plot(x, [r["code"] for r in sel], ".", color=colour, ms=3)
        offset = 0.0 if kind == "cal" else 0.06 * edge
        ax_dec.plot(x, [r["decision"] + offset for r in sel], ".", color=colour, ms=3)
    ax_code.set_ylabel("code at the strobe")
    ax_code.set_ylim(-1, 32)
    ax_code.legend(fontsize=7, loc="best")
    ax_code.set_title(title, fontsize=9)
    ax_dec.set_ylabel("cal / pe")
    ax_dec.set_yticks([0, 1])
    ax_dec.set_xlabel("word cycle since start (1.28 ns)")
    fig.tight_layout()
    fig.savefig(png, dpi=100)
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n", 1)[0])
    parser.add_argument("trace", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="training, RTL in Icarus, on the slow-corner model\n(term, replica, the short clock-path run and the UI detector at the pads: transistors at ss,\nno mismatch; +4 ps of quadrature error)")
    args = parser.parse_args(argv)
    draw(read_trace(args.trace), args.png, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
