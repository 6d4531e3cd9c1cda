"""Block benches of ser16to4, the 16:4 CMOS serialiser: its flip-flop's timing, then PRBS7 through the block.

    python3 benches/blocks/ser16to4_prbs.py [--corner tt] [--words 40] [--out DIR] [--start-states]
                                            [--start-words 6] [--wire-scale W] [--no-flop]

Decks (benches/blocks/): ser16to4_flop.sp (setup, hold and clock-to-q of the block's flip-flop) and
ser16to4_prbs.sp (the block at 6.25 GHz, its words from a bench model of the logic). The PRBS deck
starts from power-up (every node of the block at 0 V, vdd present; no operating point). With
--start-states it is also run from each of the four states of the divider (div_a, div_b), forced
by .ic on the two flip-flops' nodes, to show that the divider starts from any state by itself and
that the words are taken in the right cycle from each (the same fixed latency, no bit wrong).

What is computed, in SI units (times in s, printed in ps; vdd/2 crossings by linear interpolation):
    t_su  = latest data step before a clock edge that is taken with clock-to-q <= 1.1 x its early-step value
    t_h   = earliest data step after a clock edge that leaves the old value, the output moving < 0.1 vdd
    setup slack = (t_edge - t_last input transition before the edge) - t_su
    hold slack  = (t_first input transition after the edge - t_edge) - t_h
    ck_to_q     = t(q<k> crosses vdd/2) - t(last rising ck crossing before it), at the ck pin
    ck_to_ckw   = t(ckw rises through vdd/2) - t(last rising ck crossing before it)
    sample_after_ckw = t(ckl edge that takes the word) - t(the ckw edge that launched it); the block's
                  page asks for 250 .. 600 ps
    P     = vdd * (1/T) * integral of the block's supply current over whole word periods T
    C_in  = Q / vdd, Q the charge that flows into the pin over one rising edge

Margins are read at the block's flip-flop inputs from the transistor waveforms of the PRBS run
(vdd/2 crossings against the block's clock spine ckl), t_su and t_h coming from the sweep at the same
corner: shift (the mux outputs m<j>_<k> at the shift edges: sh<j+1> -> sh<j>), load (the same inputs
at the load edges: ld rising before the edge, ld falling after it), div (the divider's two inputs at
every edge), word (the d pins at the load edges, against the bench's data).

The bit check: the word launched by the logic model on ckw edge n is taken on the third rising ck edge
after the ck edge that raised ckw (the block's fixed latency, not fitted); in the four ck periods
that start at that edge q<k> must carry bits k, k+4, k+8, k+12 of the word, sampled 100 ps after
each edge, each within 30 % of vdd of its rail. The expected words are PRBS7 (x^7 + x^6 + 1, seed
all ones) packed 16 bits a word, bit k of word j being bit 16j+k of the stream.

Figures are printed as `name = number`; the script exits non-zero when a run fails, a figure can't
be made, or a bit is wrong.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:  # run as a script: the repository root, for bandboost and benches
    sys.path.insert(0, str(ROOT))

from bandboost import corners, prbs, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
CELLS = ["ser16to4"]
PERIOD_S = 160e-12  # ck, 6.25 GHz
WORD_S = 4 * PERIOD_S  # ckw, 1.5625 GHz
FIRST_EDGE_S = 100e-12  # first rising ck edge of the PRBS deck (start of its ramp)
SKIP_WORDS = 2  # ckw edges left out at the start: the divider and the registers settle
Q_SAMPLE_S = 100e-12  # where q is read inside its period, after the ck edge
WINDOW_S = (250e-12, 600e-12)  # word-sampling window after the launching ckw edge (block page)
LEVEL_SHARE = 0.3  # a q sample must lie within this share of vdd of its rail
WORD_BITS = 16


def say(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}", flush=True)


# ---------------------------------------------------------------- waveforms

def read_wave(path: Path) -> list[dict[str, np.ndarray]]:
    """The blocks of an ngspice `wrdata` file (wr_singlescale, wr_vecnames): one dict per run."""
    text = Path(path).read_text()
    blocks = re.split(r"(?m)^\s*time\s", text)
    out = []
    for block in blocks[1:]:
        lines = block.splitlines()
        names = ["time"] + lines[0].split()
        data = np.loadtxt(lines[1:], ndmin=2)
        if data.shape[1] != len(names):
            raise spice.SpiceError(f"{path}: {data.shape[1]} columns for {len(names)} names")
        out.append({name: data[:, i] for i, name in enumerate(names)})
    if not out:
        raise spice.SpiceError(f"{path}: no waveforms")
    return out


def crossings(t: np.ndarray, v: np.ndarray, level: float, edge: str = "both") -> np.ndarray:
    """Times where v crosses level (rise, fall or both), by linear interpolation."""
    above = v > level
    if edge == "rise":
        idx = np.where(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        idx = np.where(above[:-1] & ~above[1:])[0]
    else:
        idx = np.where(above[:-1] != above[1:])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def value_at(t: np.ndarray, v: np.ndarray, when: float) -> float:
    return float(np.interp(when, t, v))


# ---------------------------------------------------------------- flip-flop timing

@dataclass(frozen=True)
class FlopTiming:
    setup_s: float
    hold_s: float
    ck_to_q_rise_s: float
    ck_to_q_fall_s: float
    glitch_v: float  # largest move of a held output after the edge, data stepping 10 ps or more after it


def flop_timing(folder: Path, corner: str | None, vdd: float, wire_scale: float | None = None) -> FlopTiming:
    """Run ser16to4_flop.sp and read setup, hold and clock-to-q from its sweep of data steps."""
    spice.prepare(folder, corner, CELLS, wire_scale)
    spice.place_deck(folder, "ser16to4_flop.sp", (HERE / "ser16to4_flop.sp").read_text())
    wave = folder / "ser16to4_flop_wave.txt"
    if wave.exists():
        wave.unlink()
    log = spice.run(folder, "ser16to4_flop.sp", expect=["flop_sweeps"])
    runs = read_wave(wave)
    if len(runs) != int(spice.figures(log)["flop_sweeps"]):
        raise spice.SpiceError(f"{wave}: {len(runs)} sweeps written")
    half = vdd / 2
    rows = []  # (data step - edge, polarity, taken, clock-to-q, disturbance)
    for run in runs:
        t = run["time"]
        edge = [e for e in crossings(t, run["v(ck)"], half, "rise") if 390e-12 < e < 420e-12]
        if len(edge) != 1:
            raise spice.SpiceError("flop sweep: no clock edge near 400 ps")
        edge = edge[0]
        for pol, dname, qname in (("rise", "v(dr)", "v(qr)"), ("fall", "v(df)", "v(qf)")):
            step = crossings(t, run[dname], half)
            if len(step) != 1:
                raise spice.SpiceError("flop sweep: the data step is not one crossing")
            q = run[qname]
            old = value_at(t, q, edge - 5e-12)
            new_level = vdd if pol == "rise" else 0.0
            q_end = value_at(t, q, edge + PERIOD_S - 10e-12)
            taken = abs(q_end - new_level) < 0.1 * vdd
            moves = crossings(t, q, half, pol)
            moves = moves[(moves > edge) & (moves < edge + PERIOD_S)]
            tcq = moves[0] - edge if taken and len(moves) else np.nan
            window = (t > edge) & (t < edge + PERIOD_S - 5e-12)
            disturb = float(np.max(np.abs(q[window] - old)))
            rows.append((step[0] - edge, pol, taken, tcq, disturb))
    setup, hold, tcq_nom = [], [], {}
    for pol in ("rise", "fall"):
        mine = sorted((r for r in rows if r[1] == pol), key=lambda r: r[0])
        early = [r for r in mine if r[0] < -15e-12]
        if not early or not all(r[2] for r in early):
            raise spice.SpiceError(f"flop sweep ({pol}): an early data step is not taken")
        nominal = float(np.mean([r[3] for r in early]))
        tcq_nom[pol] = nominal
        good = [r[2] and r[3] <= 1.1 * nominal for r in mine]
        # setup: the latest offset of the run of good points that starts at the earliest offset
        last_good = None
        for r, ok in zip(mine, good):
            if not ok:
                break
            last_good = r[0]
        if last_good is None:
            raise spice.SpiceError(f"flop sweep ({pol}): the earliest data step is already late")
        setup.append(-last_good)
        held = [(not r[2]) and r[4] < 0.1 * vdd for r in mine]
        if not held[-1]:
            raise spice.SpiceError(f"flop sweep ({pol}): a late data step is taken")
        first_held = mine[-1][0]
        for r, ok in zip(reversed(mine), reversed(held)):
            if not ok:
                break
            first_held = r[0]
        hold.append(first_held)
    glitch = max(r[4] for r in rows if r[0] >= 10e-12)
    return FlopTiming(max(setup), max(hold), tcq_nom["rise"], tcq_nom["fall"], glitch)


# ---------------------------------------------------------------- the PRBS run

DIVIDER_NODES = {  # forced power-up states of the divider: (div_a, div_b)
    "00": (0, 0), "01": (0, 1), "10": (1, 0), "11": (1, 1),
}


def start_lines(tstop_s: float, state: str | None, vdd: float) -> str:
    lines = [f".param tstop={tstop_s:.6g}"]
    if state is not None:
        a, b = DIVIDER_NODES[state]
        lines.append(f"* power-up state of the divider forced: div_a = {a}, div_b = {b}")
        # each flip-flop as it holds a bit while ck is low: y precharged high, qb = !q, q the bit
        for flop, net, bit in (("xfa", "div_a", a), ("xfb", "div_b", b)):
            q = vdd if bit else 0.0
            lines.append(f".ic v(xser.{flop}.y)={vdd:g} v(xser.{flop}.qb)={vdd - q:g} v(xser.{net})={q:g}")
    return "\n".join(lines) + "\n"


@dataclass
class PrbsResult:
    errors: int
    bits: int
    words: int
    figures: dict


def prbs_run(folder: Path, corner: str | None, vdd: float, n_words: int, state: str | None,
             flop: FlopTiming | None, wire_scale: float | None = None) -> PrbsResult:
    """Run ser16to4_prbs.sp (from power-up, or from a forced divider state) and analyse it."""
    spice.prepare(folder, corner, CELLS, wire_scale)
    stream = prbs.prbs7(prbs.PRBS7_PERIOD * WORD_BITS)
    words = prbs.words(stream, WORD_BITS)
    if len(set(words)) != len(words):
        raise ValueError("PRBS7 words are not all different; the word index can't be read back")
    (folder / "words.in").write_text(state_table(words))
    tstop = FIRST_EDGE_S + (n_words + SKIP_WORDS + 3) * WORD_S
    (folder / "start.spice").write_text(start_lines(tstop, state, vdd))
    spice.place_deck(folder, "ser16to4_prbs.sp", (HERE / "ser16to4_prbs.sp").read_text())
    wave = folder / "ser16to4_wave.txt"
    if wave.exists():
        wave.unlink()
    spice.run(folder, "ser16to4_prbs.sp", expect=["ser_wave_written"])
    return analyse(read_wave(wave)[0], vdd, words, n_words, flop)


def analyse(w: dict[str, np.ndarray], vdd: float, words: list[int], n_words: int,
            flop: FlopTiming | None, latency_edges: int = 3) -> PrbsResult:
    """Bits, timing, power and margins from the PRBS deck's waveforms."""
    t = w["time"]
    half = vdd / 2
    ck = crossings(t, w["v(ck)"], half, "rise")
    ckw = crossings(t, w["v(ckw)"], half, "rise")
    ckl = crossings(t, w["v(xser.ckl)"], half, "rise")
    if len(ckw) < SKIP_WORDS + 2:
        raise spice.SpiceError("too few ckw edges: the divider does not run")
    periods = np.diff(ckw[SKIP_WORDS:])
    if np.max(np.abs(periods - WORD_S)) > 2e-12:
        raise spice.SpiceError(f"ckw period off 640 ps: {periods.min()*1e12:.2f} .. {periods.max()*1e12:.2f} ps")
    figs: dict[str, float] = {}
    errors, bits, counted, last_index = 0, 0, 0, None
    capture_edges, sample_after = [], []
    got_stream, want_stream = [], []
    for n, tw in enumerate(ckw):
        if n < SKIP_WORDS:
            continue
        before = np.where(ck < tw)[0]
        if not len(before):
            continue
        mc = before[-1] + latency_edges
        if mc + 3 >= len(ck) or ck[mc + 3] + PERIOD_S > t[-1]:
            break
        if n_words and counted >= n_words:
            break
        # the word the bench launched on this edge, read at the middle of the sampling window
        value = 0
        for k in range(WORD_BITS):
            if value_at(t, w[f"v(d{k})"], tw + sum(WINDOW_S) / 2) > half:
                value |= 1 << k
        if value not in words:
            raise spice.SpiceError(f"the bench word {value:#06x} at {tw*1e12:.0f} ps is not a PRBS7 word")
        index = words.index(value)
        if last_index is not None and index != (last_index + 1) % len(words):
            raise spice.SpiceError("the bench's words are not consecutive")
        last_index = index
        cl = ckl[(ckl > ck[mc]) & (ckl < ck[mc] + PERIOD_S / 2)]
        if len(cl) != 1:
            raise spice.SpiceError("no ckl edge after the capture edge of ck")
        capture_edges.append(cl[0])
        sample_after.append(cl[0] - tw)
        for p in range(4):
            for k in range(4):
                want = (words[index] >> (4 * p + k)) & 1
                v = value_at(t, w[f"v(q{k})"], ck[mc + p] + Q_SAMPLE_S)
                got = int(v > half)
                solid = abs(v - (vdd if got else 0.0)) < LEVEL_SHARE * vdd
                errors += int(got != want or not solid)
                bits += 1
                got_stream.append(got)
                want_stream.append(want)
        counted += 1
    if counted == 0:
        raise spice.SpiceError("no word was counted")
    if errors:
        g, e = np.array(got_stream), np.array(want_stream)
        # errors of the stream read `lag` bits later (negative: earlier) than the design latency
        lags = {lag: int(np.sum(g[lag:] != e[: len(e) - lag])) if lag >= 0 else int(np.sum(g[:lag] != e[-lag:]))
                for lag in range(-32, 33)}
        best = min(lags, key=lambda lag: (lags[lag], abs(lag)))
        print(f"# diagnostic: {errors} errors at the design latency; read {best} bits later, {lags[best]} errors")
    figs["ser_errors"] = errors
    figs["ser_bits"] = bits
    figs["ser_words"] = counted

    # timing at the pins
    tq = []
    for k in range(4):
        for edge in ("rise", "fall"):
            cr = crossings(t, w[f"v(q{k})"], half, edge)
            cr = cr[cr > ckw[SKIP_WORDS]]
            for c in cr:
                prev = ck[ck < c]
                if len(prev):
                    tq.append((k, edge, c - prev[-1]))
    if not tq:
        raise spice.SpiceError("q never moves")
    d = np.array([x[2] for x in tq])
    figs["ck_to_q_ps"] = float(np.mean(d)) * 1e12
    figs["ck_to_q_min_ps"] = float(np.min(d)) * 1e12
    figs["ck_to_q_max_ps"] = float(np.max(d)) * 1e12
    for edge in ("rise", "fall"):
        figs[f"ck_to_q_{edge}_ps"] = float(np.mean([x[2] for x in tq if x[1] == edge])) * 1e12
    ckw_delay = [tw - ck[ck < tw][-1] for tw in ckw[SKIP_WORDS:]]
    figs["ck_to_ckw_ps"] = float(np.mean(ckw_delay)) * 1e12
    sample_after = np.array(sample_after)
    figs["sample_after_ckw_min_ps"] = float(np.min(sample_after)) * 1e12
    figs["sample_after_ckw_max_ps"] = float(np.max(sample_after)) * 1e12
    figs["window_early_margin_ps"] = float(np.min(sample_after) - WINDOW_S[0]) * 1e12
    figs["window_late_margin_ps"] = float(WINDOW_S[1] - np.max(sample_after)) * 1e12

    # supply power over whole word periods
    a, b = ckw[SKIP_WORDS], ckw[SKIP_WORDS + counted - 1] if counted > 1 else ckw[-1]
    m = (t >= a) & (t <= b)
    charge = -np.trapezoid(w["i(vdd)"][m], t[m])
    figs["ser_power_uw"] = vdd * charge / (t[m][-1] - t[m][0]) * 1e6

    # input charge per rising edge: ck (from its source) and d0, d12 (through their 100 ohm)
    late = ck[-3]
    m = (t > late - 20e-12) & (t < late + PERIOD_S / 2 - 10e-12)
    figs["c_in_ck_ff"] = -np.trapezoid(w["i(vck)"][m], t[m]) / vdd * 1e15
    for k in (0, 12):
        i_in = (w[f"v(v{k})"] - w[f"v(d{k})"]) / 100.0
        rises = crossings(t, w[f"v(d{k})"], half, "rise")
        rises = rises[rises > ckw[SKIP_WORDS]]
        if len(rises):
            r = rises[-1]
            m = (t > r - 60e-12) & (t < r + 120e-12)
            figs[f"c_in_d{k}_ff"] = np.trapezoid(i_in[m], t[m]) / vdd * 1e15

    # setup and hold margins at every flip-flop input of the block (from the transistor waveforms)
    if flop is not None:
        t0 = ckw[SKIP_WORDS]
        edges = ckl[ckl > t0]

        def margins(nodes, at_edges, span):
            su, ho = [], []
            for node in nodes:
                tr = crossings(t, w[node], half)
                tr = tr[tr > t0]
                for e in at_edges:
                    before = tr[(tr < e) & (tr > e - span)]
                    after = tr[(tr > e) & (tr < e + span)]
                    if len(before):
                        su.append(e - before[-1])
                    if len(after):
                        ho.append(after[0] - e)
            if not su or not ho:
                raise spice.SpiceError(f"no input transition near the clock edges of {nodes[0]}")
            return min(su), min(ho)

        shift_nodes = [f"v(xser.m{j}_{k})" for j in range(3) for k in range(4)]
        load_edges = np.array(capture_edges)
        near_load = np.min(np.abs(edges[:, None] - load_edges[None, :]), axis=1) < PERIOD_S / 4
        shift_edges = edges[~near_load & (edges < load_edges[-1])]
        groups = {
            "shift": (shift_nodes, shift_edges, PERIOD_S),
            "load": (shift_nodes, load_edges, PERIOD_S),
            "div": (["v(xser.div_a)", "v(xser.div_b_b)"], edges, PERIOD_S),
            "word": ([f"v(d{k})" for k in range(WORD_BITS)], np.array(capture_edges), WORD_S),
        }
        for name, (nodes, at, span) in groups.items():
            su, ho = margins(nodes, at, span)
            figs[f"slack_setup_{name}_ps"] = (su - flop.setup_s) * 1e12
            figs[f"slack_hold_{name}_ps"] = (ho - flop.hold_s) * 1e12
    return PrbsResult(errors, bits, counted, figs)


def state_table(words: list[int]) -> str:
    """The d_state table: state j outputs word j (bit 0 = d0) and moves to state j+1, cyclically."""
    lines = []
    for j, word in enumerate(words):
        bits = " ".join("1s" if (word >> k) & 1 else "0s" for k in range(WORD_BITS))
        lines.append(f"{j} {bits} 0 -> {(j + 1) % len(words)}")
    return "\n".join(lines) + "\n"


def device_count(path: Path = ROOT / "circuits" / "ser16to4.sp") -> int:
    """Transistors of ser16to4, its sibling subcircuits expanded (read from the netlist, not simulated)."""
    subs: dict[str, list[str]] = {}
    current = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            subs[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "NnXx":
            subs[current].append(words[0][0].upper() + " " + words[-1].lower() if words[0][0] in "Xx" else "N")

    def count(name: str) -> int:
        total = 0
        for item in subs[name]:
            total += 1 if item == "N" else count(item.split()[1])
        return total

    return count("ser16to4")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--words", type=int, default=40, help="words counted in the main run")
    parser.add_argument("--start-words", type=int, default=6, help="words counted from each forced start")
    parser.add_argument("--start-states", action="store_true", help="also run from the four forced divider states")
    parser.add_argument("--no-flop", action="store_true", help="skip the flip-flop sweep (no slacks)")
    parser.add_argument("--wire-scale", type=float, default=None, help="every wire load times this (default: the corner's)")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    out = Path(args.out) if args.out else ROOT / "build" / "work" / "ser16to4" / args.corner
    vdd = corners.corners()[args.corner].vdd
    say("ser_devices", device_count())
    flop = None
    if not args.no_flop:
        flop = flop_timing(out / "flop", args.corner, vdd, args.wire_scale)
        say("dff_setup_ps", flop.setup_s * 1e12)
        say("dff_hold_ps", flop.hold_s * 1e12)
        say("dff_ck_to_q_rise_ps", flop.ck_to_q_rise_s * 1e12)
        say("dff_ck_to_q_fall_ps", flop.ck_to_q_fall_s * 1e12)
        say("dff_held_glitch_mv", flop.glitch_v * 1e3)
    result = prbs_run(out / "prbs", args.corner, vdd, args.words, None, flop, args.wire_scale)
    for name, value in result.figures.items():
        say(name, value)
    failed = result.errors > 0
    if args.start_states:
        for state in DIVIDER_NODES:
            r = prbs_run(out / f"start_{state}", args.corner, vdd, args.start_words, state, None, args.wire_scale)
            say(f"ser_errors_start_{state}", r.errors)
            say(f"ser_bits_start_{state}", r.bits)
            say(f"ck_to_ckw_start_{state}_ps", r.figures["ck_to_ckw_ps"])
            failed |= r.errors > 0
    return 1 if failed else 0


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it: one copy of the module's state,
    # and the classes and pool jobs the other benches pickle and check under one name.
    from benches.blocks import ser16to4_prbs as _package_module

    sys.exit(_package_module.main())
