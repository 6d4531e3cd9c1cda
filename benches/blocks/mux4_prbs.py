"""mux4 PRBS7 bench: four bench clock phases through clkbufs into mux4, q0..q3 from bench sources.

Runs benches/blocks/mux4_prbs.sp through bandboost.spice at one corner (transistors, schematic) and
judges its waveforms. Equations, SI units (s, V, A, F, W):

  differential output   v(t) = v(out_p) - v(out_n)
  UI grid               crossings t_c of v through 0; phase = circular mean of (t_c - t_ck0) mod T_ui;
                        UI n starts at t_ck0 + phase + n T_ui (t_ck0: the first 50 % rise of the bench ck0)
  bits                  v at the UI centres, 1 where v > 0; aligned with the PRBS7 stream sent
                        (bandboost.eye.align) and compared bit for bit (bandboost.eye.count_errors)
  eye                   opening(tau) = min v(ones) - max v(zeros) over the compared UIs;
                        height = its largest value, width = the run of tau where it stays > 0
                        (bandboost.eye.eye_from_bits)
  UI width k            w_k = T_ui + mean(o | UI k+1 starts) - mean(o | UI k starts),
                        o = t_c - (nominal start of the UI that begins at t_c)
  power                 P = vdd * mean(-i(supply)) over whole clock periods (trapezoidal mean)
  pin capacitance       C = Q / vdd, Q the mean charge into the pin over one of its rising edges
  retiming margins      start: rise of the branch's selection pulse - last change of its data before it;
                        end: next change of the data - fall of the pulse (worst over the run)
  selection pulses      width at vdd/2 (mean), worst 20-80 % edge of one<k> + zero<k>
  sampling margins      setup: close of the first latches (50 % fall of ck90 at the pin) - last data
                        change at the q pin before it; hold: next data change - that close (worst)

Bench clocks with a duty-cycle error (--duty-ps 90:+6,180:-6): the named phases' high time at the
source changed by that many ps, their rises unchanged (the PULSE width of the deck's Vck<phase>).
Another mux4 netlist (--mux4-file F, e.g. an earlier version of circuits/mux4.sp) replaces the
project's mux4 subcircuit in the run folder's cells.spice, to compare two versions on one bench.

Usage: python benches/blocks/mux4_prbs.py [--corner tt] [--c2q-ps 40] [--ser-ck-ff FF] [--wire-scale W] [--folder DIR]
                                          [--duty-ps PH:PS,...] [--mux4-file F]
       python benches/blocks/mux4_prbs.py --selftest   (known answers for the measurement functions)
Prints `name = number` figures; exits non-zero if a bit is wrong, fewer than 128 bits were compared,
or the run or its waveforms are unusable.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:  # run as a script: the repository root, for bandboost and benches
    sys.path.insert(0, str(ROOT))

from bandboost import corners, eye, prbs, rawfile, spice  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
UI_S = 40e-12
PERIOD_S = 4 * UI_S
TCK0_S = 200e-12  # first 50 % rise of the bench ck0 (the deck's Vck0)
TSTOP_S = 10.9e-9  # the deck's tran stop time
N_WORDS = 66  # words launched; word m carries PRBS7 bits 4m .. 4m+3
FIRST_WORD = 1  # word 0 meets latches in their power-up state: not judged
LAST_WORD = 64  # the last word judged (its UIs end well before TSTOP_S)
DATA_EDGE_S = 30e-12  # 0-100 %
CLKBUF_DELAY_S = 14e-12  # bench ck0 -> buffered ck0 at tt (clkbuf_edges), so that q leaves c2q after the buffered edge
MIN_BITS = 128


def data_sources(bits: np.ndarray, c2q_s: float) -> str:
    """PWL sources vq0..vq3 (nodes qg0..qg3), 0 or {vdd}: word m's q<k> = bits[4m+k], launched at
    t_ck0 + m T + CLKBUF_DELAY_S + c2q (50 % point) with DATA_EDGE_S edges; word 0 from t = 0."""
    level = ("0", "{vdd}")
    lines = ["* q0..q3 bench sources: PRBS7 bits 4m+k on q<k>, launched together each period"]
    half = DATA_EDGE_S / 2
    for k in range(4):
        values = [int(bits[4 * m + k]) for m in range(N_WORDS)]
        pts = [(0.0, level[values[0]])]
        for m in range(1, N_WORDS):
            if values[m] == values[m - 1]:
                continue
            t50 = TCK0_S + m * PERIOD_S + CLKBUF_DELAY_S + c2q_s
            pts.append((t50 - half, level[values[m - 1]]))
            pts.append((t50 + half, level[values[m]]))
        body = " ".join(f"{t:.6g} {v}" for t, v in pts)
        # ngspice continuation lines: split the point list
        chunks, line = [], []
        for tok in body.split(" "):
            line.append(tok)
            if len(line) >= 16:
                chunks.append(" ".join(line))
                line = []
        if line:
            chunks.append(" ".join(line))
        lines.append(f"vq{k} qg{k} 0 PWL(")
        lines.extend(f"+ {c}" for c in chunks)
        lines.append("+ )")
    return "\n".join(lines) + "\n"


CLOCK_PHASES = (0, 90, 180, 270)
PULSE_WIDTH_PS = 65.0  # the deck's PULSE top width (ps): 50 % duty at mid level with 15 ps edges


def parse_duty(text: str | None) -> dict[int, float]:
    """'90:+6,180:-6' -> {90: 6.0, 180: -6.0} (ps of high time added at the source); '' or None -> {}."""
    out: dict[int, float] = {}
    if not text:
        return out
    for item in text.split(","):
        ph, sep, ps = item.partition(":")
        if not sep:
            raise ValueError(f"duty change {item!r} is not PHASE:PS")
        phase, delta = int(ph), float(ps)
        if phase not in CLOCK_PHASES or phase in out:
            raise ValueError(f"duty change {item!r}: phase must be one of {CLOCK_PHASES}, once")
        if not abs(delta) < PULSE_WIDTH_PS:
            raise ValueError(f"duty change {item!r}: more than the pulse's top")
        out[phase] = delta
    return out


def apply_duty(deck: str, duty: dict[int, float]) -> str:
    """The deck with each named bench clock's PULSE top width changed by duty[phase] ps, delay kept."""
    for phase, delta in duty.items():
        name = f"Vck{phase}"
        lines = [ln for ln in deck.splitlines() if ln.split()[:1] == [name]]
        if len(lines) != 1 or f" 15p 15p {PULSE_WIDTH_PS:g}p 160p)" not in lines[0]:
            raise ValueError(f"the deck has no single '{name} ... 15p 15p {PULSE_WIDTH_PS:g}p 160p)' line")
        new = lines[0].replace(f" 15p 15p {PULSE_WIDTH_PS:g}p 160p)", f" 15p 15p {PULSE_WIDTH_PS + delta:g}p 160p)")
        deck = deck.replace(lines[0], new)
    return deck


def replace_subckt(cells: str, name: str, text: str) -> str:
    """cells with its one `.subckt <name> ... .ends <name>` block replaced by the one in text."""
    def span(blob: str) -> tuple[int, int]:
        low = blob.lower()
        a = [i for i in range(len(low)) if low.startswith(f".subckt {name} ", i) and (i == 0 or low[i - 1] == "\n")]
        if len(a) != 1:
            raise ValueError(f"{len(a)} '.subckt {name}' lines (one needed)")
        b = low.find(f"\n.ends {name}", a[0])
        if b < 0:
            raise ValueError(f"no '.ends {name}' after '.subckt {name}'")
        return a[0], b + len(f"\n.ends {name}")
    a0, b0 = span(cells)
    a1, b1 = span(text)
    return cells[:a0] + text[a1:b1] + cells[b0:]


def crossings(t: np.ndarray, v: np.ndarray, level: float, direction: int = 0) -> np.ndarray:
    """Times where v crosses level, linear between points; direction +1 rising, -1 falling, 0 both."""
    s = v - level
    k = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    if direction > 0:
        k = k[s[k] < 0]
    elif direction < 0:
        k = k[s[k] >= 0]
    return t[k] + (t[k + 1] - t[k]) * (0 - s[k]) / (s[k + 1] - s[k])


def edge_20_80(t: np.ndarray, v: np.ndarray, vdd: float, t_from: float) -> tuple[float, float]:
    """Mean 20-80 % rise and 80-20 % fall times after t_from (s)."""
    r20, r80 = crossings(t, v, 0.2 * vdd, +1), crossings(t, v, 0.8 * vdd, +1)
    f80, f20 = crossings(t, v, 0.8 * vdd, -1), crossings(t, v, 0.2 * vdd, -1)
    rise = [b - a for a in r20[r20 > t_from] for b in r80[(r80 > a) & (r80 < a + 50e-12)][:1]]
    fall = [b - a for a in f80[f80 > t_from] for b in f20[(f20 > a) & (f20 < a + 50e-12)][:1]]
    if not rise or not fall:
        raise SystemExit("no full clock edges found")
    return float(np.mean(rise)), float(np.mean(fall))


def mean_between(t: np.ndarray, x: np.ndarray, t0: float, t1: float) -> float:
    """Time-weighted mean of x over [t0, t1]."""
    grid = np.linspace(t0, t1, int(round((t1 - t0) / 0.1e-12)) + 1)
    return float(np.trapezoid(np.interp(grid, t, x), grid) / (t1 - t0))


def edge_charge(t: np.ndarray, i: np.ndarray, t_edges: np.ndarray, before: float, after: float) -> float:
    """Mean charge of i over [t_e - before, t_e + after] for each edge time t_e (C)."""
    q = []
    for te in t_edges:
        grid = np.linspace(te - before, te + after, 601)
        q.append(np.trapezoid(np.interp(grid, t, i), grid))
    return float(np.mean(q))


def margins(t, data, pulse, vdd, t_from, t_to) -> tuple[float, float]:
    """Worst start and end margin of a data node around the selection pulses (s)."""
    d = crossings(t, data, vdd / 2)
    d = d[(d > t_from) & (d < t_to)]
    rises, falls = crossings(t, pulse, vdd / 2, +1), crossings(t, pulse, vdd / 2, -1)
    start, end = [], []
    for td in d:
        nr, pf = rises[rises > td], falls[falls < td]
        if nr.size:
            start.append(nr[0] - td)
        if pf.size:
            end.append(td - pf[-1])
    if not start or not end:
        raise SystemExit("no data transitions to time against the selection pulses")
    return float(min(start)), float(min(end))


def ui_phase(tc: np.ndarray, t_ref: float, ui: float) -> float:
    """Circular mean of the crossing times folded on the UI, (t_c - t_ref) mod ui, in [0, ui) (s)."""
    ang = 2 * math.pi * ((tc - t_ref) % ui) / ui
    return (math.atan2(np.sin(ang).mean(), np.cos(ang).mean()) % (2 * math.pi)) * ui / (2 * math.pi)


def ui_widths(tc: np.ndarray, grid0: float, ui: float, n_ui0: int) -> tuple[list[float], list[float]]:
    """Widths of the four UIs (s) and the peak-to-peak spread of each UI's start crossings (s).

    The crossing t_c starts UI n = round((t_c - grid0) / ui), of type k = (n - n_ui0) mod 4;
    w_k = ui + mean(o | type k+1) - mean(o | type k), o = t_c - (grid0 + n ui).
    """
    n_of = np.round((tc - grid0) / ui).astype(int)
    off = tc - (grid0 + n_of * ui)
    ktype = (n_of - n_ui0) % 4
    if any(not np.any(ktype == k) for k in range(4)):
        raise SystemExit("a UI has no crossing at its start: no UI width for it")
    start = [float(off[ktype == k].mean()) for k in range(4)]
    widths = [ui + start[(k + 1) % 4] - start[k] for k in range(4)]
    spread = [float(np.ptp(off[ktype == k])) for k in range(4)]
    return widths, spread


def selftest() -> int:
    """Known answers for the measurement functions of this script (no simulation)."""
    t = np.linspace(0, 10e-12, 1001)
    got = crossings(t, t - 2.5e-12, 0.0)
    assert got.size == 1 and abs(got[0] - 2.5e-12) < 1e-18, got
    assert crossings(t, t - 2.5e-12, 0.0, -1).size == 0
    # a synthetic NRZ whose UIs are 38, 42, 37, 43 ps (then the other order), alternating bits so
    # that every UI starts with a crossing; 1 ps edges
    for w in ([38e-12, 42e-12, 37e-12, 43e-12], [43e-12, 37e-12, 42e-12, 38e-12]):
        starts = 100e-12 + np.concatenate([[0.0], np.cumsum(np.tile(w, 20))])[:-1]
        tt, vv = [0.0], [-1.0]
        level = -1.0
        for ts in starts:
            tt += [ts - 0.5e-12, ts + 0.5e-12]
            vv += [level, -level]
            level = -level
        tt, vv = np.array(tt), np.array(vv)
        tc = crossings(tt, vv, 0.0)
        ph = ui_phase(tc, 0.0, 40e-12)
        widths, spread = ui_widths(tc, ph, 40e-12, round((starts[0] - ph) / 40e-12))
        assert np.allclose(widths, w, atol=1e-14), (widths, w)
        assert max(spread) < 1e-14, spread
    # margins: data changes 30 ps before a pulse rises and 20 ps after it falls
    t = np.linspace(0, 400e-12, 40001)
    pulse = ((t > 100e-12) & (t < 140e-12)).astype(float) * 0.7
    data = (((t > 70e-12) & (t < 160e-12))).astype(float) * 0.7
    start, end = margins(t, data, pulse + ((t > 300e-12) & (t < 340e-12)) * 0.7, 0.7, 0, 400e-12)
    assert abs(start - 30e-12) < 0.05e-12 and abs(end - 20e-12) < 0.05e-12, (start, end)
    # the data sources: word m's q<k> carries bit 4m+k after its launch
    text = data_sources(np.array([0, 1, 0, 1] * 2 + [1, 0, 1, 0] * (N_WORDS - 2)), 40e-12)
    assert text.count("PWL(") == 4 and "qg3" in text
    q0 = text.split("vq0 ")[1].split("vq1 ")[0].replace("+", " ").replace(")", " ").split()[3:]
    t_launch = TCK0_S + 2 * PERIOD_S + CLKBUF_DELAY_S + 40e-12  # q0: 0 in words 0 and 1, 1 in word 2
    assert q0[:2] == ["0", "0"] and abs(float(q0[2]) - (t_launch - DATA_EDGE_S / 2)) < 1e-15, q0[:6]
    assert q0[3] == "0" and q0[5] == "{vdd}", q0[:6]
    # duty changes: the named PULSE widths move, the delays stay; bad inputs fail
    deck = DECK.read_text()
    assert parse_duty("90:+6,180:-6") == {90: 6.0, 180: -6.0} and parse_duty("") == {}
    for bad in ("90", "45:3", "90:1,90:2", "0:70", "x:1"):
        try:
            parse_duty(bad)
        except ValueError:
            pass
        else:
            raise AssertionError(f"duty {bad!r} was accepted")
    dd = apply_duty(deck, {90: 6.0, 180: -6.0})
    assert "Vck90  ckg90  0 PULSE(0 {vdd} 232.5p 15p 15p 71p 160p)" in dd, dd
    assert "Vck180 ckg180 0 PULSE(0 {vdd} 272.5p 15p 15p 59p 160p)" in dd
    assert "Vck0   ckg0   0 PULSE(0 {vdd} 192.5p 15p 15p 65p 160p)" in dd
    try:
        apply_duty("no clocks here\n", {90: 1.0})
    except ValueError:
        pass
    else:
        raise AssertionError("a deck without the clock line was accepted")
    # subcircuit replacement: only the named block changes
    cells = "* top\n.subckt a x\nR1 x 0 1\n.ends a\n.subckt mux4 p q\nR2 p q 1\n.ends mux4\n* end\n"
    got = replace_subckt(cells, "mux4", "* old\n.subckt mux4 p q\nR3 p q 2\n.ends mux4\n")
    assert got == "* top\n.subckt a x\nR1 x 0 1\n.ends a\n.subckt mux4 p q\nR3 p q 2\n.ends mux4\n* end\n", got
    for bad_cells, bad_text in ((cells, "no subckt"), ("* none\n", cells)):
        try:
            replace_subckt(bad_cells, "mux4", bad_text)
        except ValueError:
            pass
        else:
            raise AssertionError("a missing subcircuit was accepted")
    # a missing or garbled raw file must fail
    for blob in (None, b"garbage\n"):
        path = Path(os.environ.get("TMPDIR", "/tmp")) / f"mux4_prbs_selftest_{os.getpid()}.raw"
        if blob is not None:
            path.write_bytes(blob)
        try:
            rawfile.read(path)
        except rawfile.RawError:
            pass
        else:
            raise AssertionError("a bad raw file was read")
        finally:
            path.unlink(missing_ok=True)
    print("mux4_prbs selftest: pass")
    return 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--c2q-ps", type=float, default=40.0, help="q launch after the buffered ck0 rise (ps)")
    ap.add_argument("--folder", default=None, help="run folder (default build/work/mux4_prbs_<corner>)")
    ap.add_argument("--ser-ck-ff", type=float, default=None,
                    help="ser16to4's ck input on ck0 (fF; default: its pin measured at the corner, drv_bench.ser_ck_pin)")
    ap.add_argument("--wire-scale", type=float, default=None, help="every wire load times this (default: the corner's)")
    ap.add_argument("--duty-ps", default="", help="bench clock high-time changes, e.g. 90:+6,180:-6 (ps, rises kept)")
    ap.add_argument("--mux4-file", default=None, help="a mux4 netlist to simulate instead of circuits/mux4.sp")
    ap.add_argument("--selftest", action="store_true", help="check the measurement functions on known answers")
    args = ap.parse_args(argv)
    if args.selftest:
        return selftest()

    root = corners.ROOT
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or root / "build" / "work" / f"mux4_prbs_{args.corner}")
    duty = parse_duty(args.duty_ps)
    spice.prepare(folder, args.corner, ["mux4", "clkbuf"], wire_scale=args.wire_scale)
    if args.mux4_file:
        cells_path = folder / "cells.spice"
        cells_path.write_text(replace_subckt(cells_path.read_text(), "mux4", Path(args.mux4_file).read_text()))

    bits = prbs.prbs7(4 * N_WORDS)
    (folder / "mux4_prbs_data.spice").write_text(data_sources(bits, args.c2q_ps * 1e-12))
    if args.ser_ck_ff is None:
        from benches.blocks import drv_bench

        args.ser_ck_ff = drv_bench.ser_ck_pin(folder, args.corner)
    if not 0 < args.ser_ck_ff < 100:
        raise SystemExit(f"a ck0 load of {args.ser_ck_ff:g} fF is not a gate's")
    deck = apply_duty(DECK.read_text(), duty)
    from benches.blocks.drv_bench import with_params

    spice.place_deck(folder, "mux4_prbs.sp", with_params(deck, {"cser": f"{args.ser_ck_ff:.4f}"}, "mux4_prbs"))
    spice.run(folder, "mux4_prbs.sp", timeout_s=7200)

    raw = rawfile.read(folder / "mux4_prbs.raw")
    t = raw.time
    v = lambda name: raw.vec(name).real  # noqa: E731
    vdd = float(np.median(v("v(vddm)")))  # the corner's supply, as simulated
    vp, vn = v("v(out_p)"), v("v(out_n)")
    vd = vp - vn
    t_settled = TCK0_S + 2 * PERIOD_S

    # UI grid from the crossings of the differential output
    tc = crossings(t, vd, 0.0)
    tc = tc[tc > t_settled]
    if tc.size < 32:
        raise SystemExit(f"only {tc.size} output crossings: the mux output does not toggle")
    phase = ui_phase(tc, TCK0_S, UI_S)
    grid0 = TCK0_S + phase

    # bits: rx UI n (from n0) against the stream from word FIRST_WORD on
    n0 = 4 * (FIRST_WORD + 1)
    n_rx = 4 * (LAST_WORD - FIRST_WORD + 1)
    sent = bits[4 * FIRST_WORD : 4 * (LAST_WORD + 1)]
    samples = eye.sample_grid(t, vd, UI_S, grid0 + n0 * UI_S, n_rx, UI_S / 2)
    al = eye.align(sent, samples, max_lag=8)
    k0 = al.rx_start
    count = al.overlap
    rx_bits = eye.decide(samples)[k0 : k0 + count]
    ref = sent[al.sent_start : al.sent_start + count]
    errors = eye.count_errors(ref, rx_bits)
    lag = al.lag
    t_first = grid0 + (n0 + k0) * UI_S
    ey = eye.eye_from_bits(t, vd, UI_S, t_first, ref, phases=160)

    # UI widths: UI n carries q<(n - n0 - lag) mod 4>
    widths, spread_pp = ui_widths(tc, grid0, UI_S, n0 + lag)

    # levels: single-ended swing of out_p at the UI centres
    sp = eye.sample_grid(t, vp, UI_S, t_first, count, UI_S / 2)
    swing = float(np.median(sp[ref == 1]) - np.median(sp[ref == 0]))
    vcm = float(np.mean(0.5 * (eye.sample_grid(t, vp, UI_S, t_first, count, UI_S / 2)
                               + eye.sample_grid(t, vn, UI_S, t_first, count, UI_S / 2))))

    # output transitions: 20-80 % of the differential between its settled levels
    sd = eye.sample_grid(t, vd, UI_S, t_first, count, UI_S / 2)
    hi, lo = float(np.median(sd[ref == 1])), float(np.median(sd[ref == 0]))
    r20, r80 = crossings(t, vd, lo + 0.2 * (hi - lo), +1), crossings(t, vd, lo + 0.8 * (hi - lo), +1)
    f80, f20 = crossings(t, vd, lo + 0.8 * (hi - lo), -1), crossings(t, vd, lo + 0.2 * (hi - lo), -1)
    rise_o = [b - a for a in r20[r20 > t_settled] for b in r80[(r80 > a) & (r80 < a + UI_S)][:1]]
    fall_o = [b - a for a in f80[f80 > t_settled] for b in f20[(f20 > a) & (f20 < a + UI_S)][:1]]
    tail = v("v(xmux.tail)")[t > t_settled]

    # power over whole periods
    p0, p1 = TCK0_S + 4 * PERIOD_S, TCK0_S + 64 * PERIOD_S
    p_mux = vdd * -mean_between(t, v("i(vdd_mux)"), p0, p1)
    p_ck = vdd * -mean_between(t, v("i(vdd_ck)"), p0, p1)

    # clock buffers: delay bench ck0 source -> buffered ck0, and the edges of each phase
    ck0_in = crossings(t, v("v(ckg0)"), vdd / 2, +1)
    ck0_out = crossings(t, v("v(ck0)"), vdd / 2, +1)
    delays = [o - i for i in ck0_in[ck0_in > t_settled] for o in ck0_out[(ck0_out > i) & (ck0_out < i + 60e-12)][:1]]
    cb_delay = float(np.mean(delays))
    ph_delay = {}
    for ph in (0, 90, 180, 270):
        for sense, name in ((+1, "rise"), (-1, "fall")):
            a = crossings(t, v(f"v(ckg{ph})"), vdd / 2, sense)
            b = crossings(t, v(f"v(ck{ph})"), vdd / 2, sense)
            a = a[(a > t_settled) & (a < p1)]
            ph_delay[f"{name}_{ph}"] = float(np.mean([b[b > x][0] - x for x in a]))
    edges = {ph: edge_20_80(t, v(f"v(ck{ph})"), vdd, t_settled) for ph in (0, 90, 180, 270)}

    # launch timing actually seen at the q pins, against the buffered ck0
    q_cross = crossings(t, v("v(q0)"), vdd / 2)
    q_cross = q_cross[q_cross > t_settled]
    # (signed: from the nearest buffered ck0 rise, within half a period)
    c2q = [float(q - ck0_out[np.argmin(np.abs(q - ck0_out))]) for q in q_cross]

    # pin capacitance: q pins through their 100 ohm, clock pins through the 0 V ammeters
    cin = {}
    for k in range(4):
        iq = (v(f"v(qg{k})") - v(f"v(q{k})")) / 100.0
        te = crossings(t, v(f"v(qg{k})"), vdd / 2, +1)
        te = te[(te > t_settled) & (te < p1)]
        cin[f"q{k}"] = edge_charge(t, iq, te, 25e-12, 35e-12) / vdd
    for ph in (0, 90, 180, 270):
        te = crossings(t, v(f"v(ck{ph})"), vdd / 2, +1)
        te = te[(te > t_settled) & (te < p1)]
        cin[f"ck{ph}"] = edge_charge(t, v(f"i(vam{ph})"), te, 20e-12, 30e-12) / vdd

    # retiming margins of each branch's data around its selection pulses, and first-latch sampling
    data_nodes = {0: "v(xmux.f0_y)", 1: "v(xmux.f1_y)", 2: "v(xmux.f2_z)", 3: "v(xmux.f3_z)"}
    marg, pulse_width, pulse_edge = {}, [], []
    for k in range(4):
        pulse = v(f"v(xmux.one{k})") + v(f"v(xmux.zero{k})")
        marg[k] = margins(t, v(data_nodes[k]), pulse, vdd, t_settled, p1)
        up, down = crossings(t, pulse, vdd / 2, +1), crossings(t, pulse, vdd / 2, -1)
        up = up[(up > t_settled) & (up < p1)]
        pulse_width += [down[down > u][0] - u for u in up if np.any(down > u)]
        pulse_edge += list(edge_20_80(t, pulse, vdd, t_settled))
    close = crossings(t, v("v(ck90)"), vdd / 2, -1)
    close = close[(close > t_settled) & (close < p1)]
    setup, hold = [], []
    for k in range(4):
        dq = crossings(t, v(f"v(q{k})"), vdd / 2)
        for tcl in close:
            before, after = dq[dq < tcl], dq[dq > tcl]
            if before.size:
                setup.append(tcl - before[-1])
            if after.size:
                hold.append(after[0] - tcl)

    figures = {
        "mux_errors": errors,
        "mux_bits": count,
        "mux_latency_ui": lag,
        "mux_clock_to_out_ps": (phase + lag * UI_S - cb_delay) * 1e12,
        "mux_eye_height_mv": ey.height_v * 1e3,
        "mux_eye_width_ps": ey.width_ui * UI_S * 1e12,
        "mux_eye_width_ui": ey.width_ui,
        **{f"mux_ui_width_ps_{k}": widths[k] * 1e12 for k in range(4)},
        **{f"mux_crossing_spread_ps_{k}": spread_pp[k] * 1e12 for k in range(4)},
        "mux_swing_mv": swing * 1e3,
        "mux_vcm_mv": vcm * 1e3,
        "mux_out_rise_ps": float(np.median(rise_o)) * 1e12,
        "mux_out_fall_ps": float(np.median(fall_o)) * 1e12,
        "mux_tail_min_mv": float(tail.min()) * 1e3,
        "mux_tail_mean_mv": float(tail.mean()) * 1e3,
        "mux_vbn_mv": float(np.mean(v("v(vbn)")[t > t_settled])) * 1e3,
        "mux_power_uw": p_mux * 1e6,
        "clkbuf_power_uw": p_ck * 1e6,
        "clkbuf_delay_ps": cb_delay * 1e12,
        **{f"clkbuf_delay_ps_{key}": d * 1e12 for key, d in ph_delay.items()},
        **{f"clkbuf_rise_ps_{ph}": edges[ph][0] * 1e12 for ph in edges},
        **{f"clkbuf_fall_ps_{ph}": edges[ph][1] * 1e12 for ph in edges},
        "mux_c2q_ps": float(np.mean(c2q)) * 1e12 if c2q else float("nan"),
        **{f"mux_cin_ff_{pin}": c * 1e15 for pin, c in cin.items()},
        **{f"mux_margin_start_ps_{k}": marg[k][0] * 1e12 for k in range(4)},
        **{f"mux_margin_end_ps_{k}": marg[k][1] * 1e12 for k in range(4)},
        "mux_pulse_width_ps": float(np.mean(pulse_width)) * 1e12,
        "mux_pulse_edge_ps": float(np.max(pulse_edge)) * 1e12,
        "mux_sample_setup_ps": min(setup) * 1e12,
        "mux_sample_hold_ps": min(hold) * 1e12,
    }
    print(f"* mux4_prbs at {args.corner}, transistors (schematic), c2q {args.c2q_ps:g} ps, "
          f"ser16to4 ck load {args.ser_ck_ff:.4g} fF, wire_scale {args.wire_scale or 'of the corner'}, "
          f"clock duty changes (ps of high time) {duty or 'none'}, mux4 {args.mux4_file or 'circuits/mux4.sp'}, run folder {folder}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if errors or count < MIN_BITS:
        print(f"* FAIL: {errors} errors in {count} bits (at least {MIN_BITS} needed)")
        return 1
    return 0


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it: one copy of the module's state,
    # and the classes and pool jobs the other benches pickle and check under one name.
    from benches.blocks import mux4_prbs as _package_module

    sys.exit(_package_module.main())
