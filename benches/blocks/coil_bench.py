"""Block bench of the pad coils: the driver as built (circuits/tx_drv.sp, a bridged T-coil a side,
circuits/tcoil.sp) beside two variants on the same decks, corner and codes: the driver without a coil
(tx_drv_nocoil, written here: the drains, the termination and pad_esd on one node a side, the wire
loads of the span rule on that node as before the coil) and the driver with a series coil a side
between its drain node and its pad (circuits/pad_coil.sp in circuits/tx_drv_coil.sp).

The decks are the driver bench's own (benches/blocks/drv_cap.sp, drv_boost.sp, drv_zout.sp), with
the variant's composite put in place of tx_drv at deck level (coil_deck): every source, load and bias
stays as the driver bench has it, so the variants differ by the coils alone. Each variant names its
drains' node ctap_p / ctap_n, as tx_drv does, so that drv_boost's headroom probes resolve in every
one. What is computed (SI units in the code; printed as `name = number` in the units the names give;
bandboost.measure holds the equations, through drv_bench's analyses):
  cap    drv_cap's AC run, both data states, every boost code, the pads driven differentially:
           Zdd = vd / id, vd = v(pad_p) - v(pad_n), id = (ip - in) / 2           (ohm)
           RL  = -20 log10 |(Zdd - 100) / (Zdd + 100)|                         (dB)
         rl_db: the worst over 100 MHz .. 6.25 GHz and both data states (the specification's
         return-loss row); rl_12g5_db: at 12.5 GHz, the worse state (its stretch row); rl_upper_db:
         the worst over 6.25 .. 12.5 GHz; rl_8db_edge_ghz: the lowest frequency above 6.25 GHz at
         which RL falls below 8 dB in either state (the sweep's end, 30 GHz, if it never does).
  boost  drv_boost's transient (mux4 and the lane's clock path, the pads into 50 ohm a side), at the
         boost codes asked for (0 and 7 by default) and the judged code:
           boost_db = 20 log10(A(12.5 GHz, 1010) / A(781.25 MHz, 16/16))         (dB)
           swing    = settled vd after 16 ones - after 16 zeros                  (mVppd)
         with every code 0 .. 7 asked for, the largest and smallest step too.
  zout   drv_zout's operating points, both pads, both data states, at the judged boost code:
           Zout = -(v+ - v-) / (i+ - i-), i the current the block delivers out of the pad (ohm)
Figures are named after the variant: tcoil_* (tx_drv as built), nocoil_* (tx_drv_nocoil), coil_*
(tx_drv_coil). Every figure is from transistors (schematic): ngspice on the ASAP7 models at the
corner; the coils are estimates (L elements with their stated losses and capacitances). The lane is
not run here. The figures of its runs at ss (the three variants, and tx_drv with the T-coil's L and k
at the ends of their spreads, in scratch copies of circuits/tcoil.sp) are in circuits/tcoil.sp's
header; at ss one run of two variants (codes 0, 6 and 7) took 237 CPU-s and 160 s of wall on 2 cores.

    python3 benches/blocks/coil_bench.py --corner ss --variants tcoil nocoil coil
"""
from __future__ import annotations

import argparse
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DECKS = Path(__file__).resolve().parent
if str(ROOT) not in sys.path:  # run as a script: the repository root, for bandboost and benches
    sys.path.insert(0, str(ROOT))

from bandboost import measure, spice  # noqa: E402
from benches.blocks import drv_bench  # noqa: E402

JOBS = 2  # ngspice runs at a time (one thread each, that only waits for a slot of bandboost.slots)
_SLOTS = threading.BoundedSemaphore(JOBS)
STATES = drv_bench.STATES
RL_BAND_HZ = drv_bench.RL_BAND_HZ
RL_NYQUIST_HZ = drv_bench.RL_NYQUIST_HZ
RL_FLOOR_DB = 8.0  # the specification's stretch row at 12.5 GHz, used for rl_8db_edge_ghz
VARIANTS = ("tcoil", "nocoil", "coil")
BUILT = "tcoil"  # the variant that is tx_drv itself: its decks run as the driver bench has them
# The termination and boost codes the logic and the model found at each corner with the T-coil in
# tx_drv (the blocks stage at tt, ss and ff on c829d47, transistors): (termination code, boost code).
LOGIC_CODES = {"tt": (15, 5), "ss": (25, 6), "ff": (7, 6)}

TX_DRV_INCLUDE = ".include $ROOT/circuits/tx_drv.sp"
# The driver without a coil: tx_drv's blocks with the drains, the terminations and pad_esd on one node
# a side (ctap_p / ctap_n, joined to the pad by a 0 V source so that the pad's nets are the decks'
# own), and the span rule's loads as tx_drv carried them before the coil (circuits/tx_drv.sp's rule:
# 4588 fins of drain and pad on that node, 1.46 fF; pre_p / pre_n 1.39 fF).
NOCOIL_SUBCKT = """* tx_drv_nocoil (coil_bench.py): tx_drv without its T-coils, the ports of tx_drv
.subckt tx_drv_nocoil in_p in_n b0 b1 b2 c0 c1 c2 c3 c4 half vbn_cml vbn_dc vbn_bst vhp pad_p pad_n vdd vss
Xpre in_p in_n vbn_bst half pre_p pre_n vdd vss predrv
Xdc pre_p pre_n vbn_dc ctap_p ctap_n vdd vss dcdrv
Xbst pre_p pre_n b0 b1 b2 vbn_bst vhp ctap_p ctap_n vdd vss booster
Xterm_p ctap_p c0 c1 c2 c3 c4 vdd vss term
Xterm_n ctap_n c0 c1 c2 c3 c4 vdd vss term
Xesd_p ctap_p vdd vss pad_esd
Xesd_n ctap_n vdd vss pad_esd
Vj_p ctap_p pad_p 0
Vj_n ctap_n pad_n 0
Cw_pad_p_span ctap_p vss {1.46f*wire_scale}
Cw_pad_n_span ctap_n vss {1.46f*wire_scale}
Cw_pre_p_span pre_p vss {1.39f*wire_scale}
Cw_pre_n_span pre_n vss {1.39f*wire_scale}
.ends tx_drv_nocoil"""
# Each variant other than the built one: the composite put in place of tx_drv (same ports) and its
# text: files of circuits/ to include, or the subcircuit itself. pad_coil is not a cell of the signoff
# configuration, so the deck includes its files itself.
MASTERS = {"nocoil": ("tx_drv_nocoil", NOCOIL_SUBCKT),
           "coil": ("tx_drv_coil", ("pad_coil.sp", "tx_drv_coil.sp"))}
_TX_DRV_INSTANCE = re.compile(r"^(X\S*\s.*\s)tx_drv[ \t]*$", re.MULTILINE | re.IGNORECASE)


def coil_includes(variant: str) -> str:
    """The lines that define a variant's composite: its files' include lines, or its subcircuit."""
    if variant not in MASTERS:
        raise ValueError(f"variant {variant!r} is not one of {tuple(MASTERS)}")
    master, body = MASTERS[variant]
    lines = [f"* the {variant} variant (coil_bench.py): {master}"]
    if isinstance(body, str):
        lines.append(body)
    else:
        lines += [f".include $ROOT/circuits/{name}" for name in body]
    return "\n".join(lines)


# ---- decks ---------------------------------------------------------------------------------------

def coil_deck(text: str, variant: str = "coil") -> str:
    """A driver bench deck with every instance of tx_drv made an instance of the variant's composite
    (tx_drv_nocoil or tx_drv_coil, the same ports), defined after tx_drv's include. A deck with
    no tx_drv include line or no tx_drv instance is refused: the insertion would silently do nothing."""
    includes = coil_includes(variant)
    if text.count(TX_DRV_INCLUDE) != 1:
        raise ValueError(f"the deck must include tx_drv once as `{TX_DRV_INCLUDE}`")
    return swap_instances(text, variant).replace(TX_DRV_INCLUDE, TX_DRV_INCLUDE + "\n" + includes)


def swap_instances(text: str, variant: str = "coil") -> str:
    """Every instance line of tx_drv made one of the variant's composite; none is refused."""
    if variant not in MASTERS:
        raise ValueError(f"variant {variant!r} is not one of {tuple(MASTERS)}")
    out, n = _TX_DRV_INSTANCE.subn(r"\g<1>" + MASTERS[variant][0], text)
    if n == 0:
        raise ValueError("the deck has no instance of tx_drv")
    return out


def variant_deck(text: str, variant: str) -> str:
    if variant == BUILT:
        return text
    if variant in MASTERS:
        return coil_deck(text, variant)
    raise ValueError(f"variant {variant!r} is not one of {VARIANTS}")


def _run(folder: Path, corner: str, name: str, text: str, expect: list[str],
         extra: dict[str, str] | None = None) -> tuple[Path, str]:
    spice.prepare(folder, corner, drv_bench.CELLS)
    for fname, body in (extra or {}).items():
        (folder / fname).write_text(body)
    spice.place_deck(folder, name, text)
    with _SLOTS:
        log = spice.run(folder, name, expect=expect)
    return folder, log


# ---- return loss ---------------------------------------------------------------------------------

def cap_run(folder: Path, corner: str, variant: str, term_code: int, state: str) -> dict:
    """drv_cap (or its coil variant) at one data state: {boost code: drv_bench.PadLoad}."""
    drv_bench._check_codes(term_code)
    if state not in STATES:
        raise ValueError(f"state {state!r} is not one of {STATES}")
    text = variant_deck(drv_bench.deck_text("drv_cap.sp", drv_bench.cap_params(term_code, state)), variant)
    run_folder, _ = _run(Path(folder) / f"{variant}_cap_{state}", corner, "drv_cap.sp", text, ["drv_cap_done"])
    return drv_bench.cap_analysis(run_folder)


def band_edge_hz(f, rl, floor_db: float, f_from: float) -> float:
    """The lowest frequency f >= f_from (Hz) at which rl(f) (dB) falls below floor_db, interpolated
    linearly between the sweep's points; f[-1] when it never does, f_from when it is already below.
    """
    f = np.asarray(f, dtype=float)
    rl = np.asarray(rl, dtype=float)
    if f.ndim != 1 or f.size < 2 or rl.shape != f.shape:
        raise ValueError("f and rl must be 1-D arrays of one length, at least 2 points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(rl))):
        raise ValueError("f and rl must be finite")
    if not np.all(np.diff(f) > 0):
        raise ValueError("f must rise")
    if not f[0] <= f_from < f[-1]:
        raise ValueError(f"f_from = {f_from:.6g} Hz is outside the sweep")
    r0 = float(np.interp(f_from, f, rl))
    if r0 < floor_db:
        return float(f_from)
    after = np.nonzero((f > f_from) & (rl < floor_db))[0]
    if after.size == 0:
        return float(f[-1])
    k = int(after[0])
    fa, ra = (f_from, r0) if f[k - 1] < f_from else (f[k - 1], rl[k - 1])
    return float(fa + (floor_db - ra) * (f[k] - fa) / (rl[k] - ra))


def rl_figures(loads: dict) -> dict[str, float]:
    """The return-loss figures of one boost code from its loads in both data states.

    loads: {state: object with f_hz and rl_db arrays (drv_bench.PadLoad)}, both states of STATES.
    rl_db = min over states of the worst RL over RL_BAND_HZ; rl_12g5_db = min over states of RL at
    12.5 GHz; rl_upper_db = min over states of the worst over 6.25 .. 12.5 GHz; rl_8db_edge_ghz = min
    over states of band_edge_hz(RL, 8 dB, from 6.25 GHz); each worst state is printed too.
    """
    missing = [s for s in STATES if s not in loads]
    if missing:
        raise ValueError(f"no load in data state {missing[0]!r}")
    band, upper, at12, edge = {}, {}, {}, {}
    for s in STATES:
        f, rl = loads[s].f_hz, loads[s].rl_db
        band[s] = measure.worst_return_loss(f, rl, *RL_BAND_HZ).rl_db
        upper[s] = measure.worst_return_loss(f, rl, RL_BAND_HZ[1], RL_NYQUIST_HZ).rl_db
        k = int(np.argmin(np.abs(f - RL_NYQUIST_HZ)))
        if abs(f[k] / RL_NYQUIST_HZ - 1) > 1e-6:
            raise ValueError("no point at 12.5 GHz in the sweep")
        at12[s] = float(rl[k])
        edge[s] = band_edge_hz(f, rl, RL_FLOOR_DB, RL_BAND_HZ[1])
    out = {}
    for name, values, scale in (("rl_db", band, 1.0), ("rl_12g5_db", at12, 1.0),
                                ("rl_upper_db", upper, 1.0), ("rl_8db_edge_ghz", edge, 1e-9)):
        state, worst = measure.worst_over_states(values)
        out[name] = worst * scale
        out[f"{name}_state_is_one"] = 1.0 if state == "one" else 0.0
    return out


# ---- boost and swing, output impedance -----------------------------------------------------------

def boost_run(folder: Path, corner: str, variant: str, code: int, term_code: int) -> drv_bench.BoostRun:
    """drv_boost (or its coil variant) at one boost code: the driver bench's full run (its run parameters,
    clock path and ser16to4 pin load, drv_bench.boost_setup)."""
    params, extra = drv_bench.boost_setup(Path(folder), corner, code, term_code)
    text = variant_deck(drv_bench.deck_text("drv_boost.sp", params), variant)
    run_folder, _ = _run(Path(folder) / f"{variant}_boost_{code}", corner, "drv_boost.sp", text,
                         ["drv_boost_done"], extra=extra)
    return drv_bench.boost_analysis(run_folder, code, drv_bench.corner_vdd(corner))


def zout_run(folder: Path, corner: str, variant: str, term_code: int, codes) -> dict:
    """drv_zout (or its coil variant): {(code, state, pad): ohm}."""
    drv_bench._check_codes(term_code)
    if variant in MASTERS:
        text = drv_bench.zout_deck(term_code, codes, dut=swap_instances(drv_bench.DRIVER_DUT, variant),
                                   includes=TX_DRV_INCLUDE + "\n" + coil_includes(variant))
    elif variant == BUILT:
        text = drv_bench.zout_deck(term_code, codes)
    else:
        raise ValueError(f"variant {variant!r} is not one of {VARIANTS}")
    _, log = _run(Path(folder) / f"{variant}_zout", corner, "drv_zout.sp", text, ["drv_zout_done"])
    return drv_bench.zout_from_figures(spice.figures(log), codes)


# ---- all figures of one corner -------------------------------------------------------------------

def corner_figures(folder: Path, corner: str, term_code: int, boost_code: int, boost_codes=(0, 7),
                   variants=VARIANTS) -> dict[str, float]:
    drv_bench._check_codes(term_code, boost_code)
    folder = Path(folder)
    boost_codes = tuple(sorted(set(boost_codes) | {boost_code}))  # the swing row is judged at boost_code
    out: dict[str, float] = {}
    with ThreadPoolExecutor(JOBS) as pool:
        caps = {(v, s): pool.submit(cap_run, folder, corner, v, term_code, s) for v in variants for s in STATES}
        zouts = {v: pool.submit(zout_run, folder, corner, v, term_code, [boost_code]) for v in variants}
        boosts = {(v, c): pool.submit(boost_run, folder, corner, v, c, term_code)
                  for v in variants for c in boost_codes}
        for v in variants:
            loads = {s: caps[(v, s)].result() for s in STATES}
            for c in sorted(loads[STATES[0]]):
                figs = rl_figures({s: loads[s][c] for s in STATES})
                tag = "" if c == boost_code else f"_code_{c}"
                for name, value in figs.items():
                    if name.endswith("_state_is_one") and tag:
                        continue
                    out[f"{v}_{name}{tag}"] = value
            z = zouts[v].result()
            for (c, s, p), value in sorted(z.items()):
                out[f"{v}_zout_ohm_{p}_{s}"] = value
            for c in boost_codes:
                r = boosts[(v, c)].result()
                out[f"{v}_boost_db_code_{c}"] = r.boost_db
                out[f"{v}_swing_mvppd_code_{c}"] = r.swing_v * 1e3
            if set(boost_codes) == set(drv_bench.CODES):
                steps = measure.boost_steps({c: boosts[(v, c)].result().boost_db for c in boost_codes})
                out[f"{v}_boost_step_db"] = steps.largest_db
                out[f"{v}_boost_step_least_db"] = steps.least_db
    return out


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(description=__doc__.split("\n", 1)[0])
    parser.add_argument("--corner", default="tt", help="a corner of signoff/bandboost.limits.toml")
    parser.add_argument("--term-code", type=int, default=None, help="default: LOGIC_CODES at the corner")
    parser.add_argument("--boost-code", type=int, default=None, help="the judged code; default: LOGIC_CODES")
    parser.add_argument("--boost-codes", type=int, nargs="+", default=[0, 7], help="codes of the boost runs")
    parser.add_argument("--variants", nargs="+", default=list(VARIANTS), choices=VARIANTS)
    parser.add_argument("--out", type=Path, default=None, help="run folder (default build/run/coil/CORNER)")
    args = parser.parse_args(argv)
    if args.term_code is None or args.boost_code is None:
        if args.corner not in LOGIC_CODES:
            raise SystemExit(f"no codes known for corner {args.corner!r}: give --term-code and --boost-code")
    term_code = args.term_code if args.term_code is not None else LOGIC_CODES[args.corner][0]
    boost_code = args.boost_code if args.boost_code is not None else LOGIC_CODES[args.corner][1]
    folder = args.out or ROOT / "build" / "run" / "coil" / args.corner
    drv_bench.show({"coil_term_code": term_code, "coil_boost_code": boost_code})
    drv_bench.show(corner_figures(folder, args.corner, term_code, boost_code, tuple(args.boost_codes),
                                  tuple(args.variants)))


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy of it: one copy of the module's state,
    # and the classes and pool jobs the other benches pickle and check under one name.
    from benches.blocks import coil_bench as _package_module

    _package_module.main()
