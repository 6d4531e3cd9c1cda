"""Block benches of the composite driver: predrv, dcdrv, booster and bias, with term and pad_esd.

What each bench computes (SI units in the code; figures printed as `name = number`, in the units
their names give):
  boost  benches/blocks/drv_boost.sp, one run a boost code k = 0..7, tx_drv at the pads into 50 ohm a
         side to vdd:
           boost_db_k  = 20 log10(A_hf / A_lf) (dB), A_hf the amplitude of the 12.5 GHz component of
                         vd = v(pad_p) - v(pad_n) over 32 UI of 1010, A_lf that of the 781.25 MHz
                         component over two periods of 16 ones and 16 zeros (bandboost.measure:
                         tone_amplitude, boost_db): the ratio of the fundamentals
           swing_mvppd_k = mean vd over the last 4 UI of 16 ones - the same over 16 zeros (mVppd)
         and then boost_low_db (code 0), boost_high_db (code 7), boost_step_db (largest step between
         adjacent codes), boost_step_least_db (smallest step), swing_mvppd (least over the codes);
         booster_gate_ratio_1010_code_7 = ptp v(g_p) / ptp v(pre_p) over the 1010 run, the share of
         the pre-driver's swing the high-pass filter passes to the booster's gate.
  prbs   benches/blocks/drv_prbs.sp at codes 0 and 7: PRBS7 through the driver; drv_prbs_errors_k from
         bandboost.eye.receive with a 0 V threshold (a 1 must make pad_p > pad_n), the pad's eye;
         drv_superpose_err_pct_k = 100 max |vd - vs| / (peak-to-peak vd) at the UI centres, vs the
         superposition of the isolated bit's pulse response (drv_superpose_rms_pct_k: the rms instead
         of the max); supply power of each block over the PRBS.
  op     benches/blocks/drv_op.sp: tail and supply currents, pad levels, output impedance with the
         driver at the pad, electrical idle.
  cap    benches/blocks/drv_cap.sp at codes 0, 4 and 7: predrv's input capacitance a side, the
         capacitance dcdrv and booster add at each pad, the return loss at the pads (RL = -20 log10
         |Gamma|, Gamma = (Zin - 100) / (Zin + 100), bandboost.measure.return_loss_db).

The termination code of each run is the one the termination's own bench finds nearest 50 ohm at the
corner (benches/blocks/term_bench.py zout; no calibration logic exists yet), unless --term-code says.
Every figure is from transistors (schematic): ngspice on the ASAP7 models at the corner. Under
`signoff run` the header and netlist are signoff's own ($SIGNOFF_HEADER, $SIGNOFF_NETLIST).

    python3 benches/blocks/drv_bench.py all --corner tt
"""
from __future__ import annotations

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DECKS = Path(__file__).resolve().parent
for p in (ROOT, DECKS):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

from bandboost import corners, eye, measure, prbs, rawfile, spice  # noqa: E402

CELLS = ["predrv", "dcdrv", "booster", "bias", "term", "pad_esd"]
UI = 40e-12  # s, 25 Gb/s
EDGE = 15e-12  # s, the bench source's linear edges
SWING = 0.3  # V, mux4's single-ended swing below vdd
RUN_BITS = 16  # the low-frequency pattern: 16 ones, 16 zeros
CODES = range(8)
JOBS = 2  # ngspice runs at a time
RL_BAND_HZ = (100e6, 6.25e9)


# ---- patterns and decks ------------------------------------------------------------------------

def pwl(bits, hi: float, lo: float) -> str:
    """A PWL source text: bit k from k*UI, linear edges of EDGE centred on the UI boundaries."""
    bits = [int(b) for b in bits]
    pts = [(0.0, hi if bits[0] else lo)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            a, b = (hi, lo) if bits[k - 1] else (lo, hi)
            pts += [(k * UI - EDGE / 2, a), (k * UI + EDGE / 2, b)]
    return " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in pts)


def boost_pattern() -> tuple[list[int], tuple[float, float], tuple[float, float]]:
    """Bits, the low-frequency window and the 1010 window (s): each holds whole periods."""
    warm = [1, 0] * 8
    square = ([1] * RUN_BITS + [0] * RUN_BITS) * 3
    settle = [1, 0] * 24
    alt = [1, 0] * 16
    bits = warm + square + settle + alt
    lf0 = (len(warm) + 2 * RUN_BITS) * UI  # the first period settles the filters and the bias
    lf = (lf0, lf0 + 4 * RUN_BITS * UI)
    hf0 = (len(warm) + len(square) + len(settle)) * UI
    hf = (hf0, hf0 + len(alt) * UI)
    return bits, lf, hf


PULSE_LEAD = 32  # zeros before the isolated 1
PULSE_TAIL = 31  # zeros after it


def prbs_pattern() -> tuple[list[int], np.ndarray]:
    """Bits of the PRBS run: 32 zeros, a 1, 31 zeros, then PRBS7 (two periods and 16 bits)."""
    sent = prbs.prbs7(2 * 127 + 16)
    bits = [0] * PULSE_LEAD + [1] + [0] * PULSE_TAIL + [int(b) for b in sent]
    return bits, sent


def code_levels(code: int, width: int, vdd: float, prefix: str) -> dict[str, str]:
    return {f"@{prefix}{k}@": f"{vdd * ((code >> k) & 1):.4f}" for k in range(width)}


def deck_text(name: str, tokens: dict[str, str]) -> str:
    text = (DECKS / name).read_text()
    for token, value in tokens.items():
        if token not in text:
            raise ValueError(f"{name}: no token {token}")
        text = text.replace(token, value)
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise ValueError(f"{name}: token {left[0]} is left unset")
    return text


def run(folder: Path, corner: str | None, name: str, tokens: dict[str, str], expect: list[str]) -> tuple[Path, str]:
    """Prepare a run folder for one deck and run it; return the folder and the log."""
    spice.prepare(folder, corner, CELLS)
    spice.place_deck(folder, name, deck_text(name, tokens))
    log = spice.run(folder, name, expect=expect)
    return folder, log


def corner_vdd(corner: str | None) -> float:
    """The corner's vdd (V): the bench sources' levels (data, codes) follow it."""
    if corner is None:
        raise ValueError("a corner name is needed to set the bench sources' levels")
    return corners.corners()[corner].vdd


# ---- boost and swing ---------------------------------------------------------------------------

def boost_run(folder: Path, corner: str, code: int, term_code: int) -> dict[str, float]:
    vdd = corner_vdd(corner)
    bits, lf, hf = boost_pattern()
    inv = [1 - b for b in bits]
    tokens = {"@PWL_P@": pwl(bits, vdd, vdd - SWING), "@PWL_N@": pwl(inv, vdd, vdd - SWING),
              "@TSTOP@": f"{(len(bits) + 2) * UI * 1e12:.1f}p"}  # 2 UI past the pattern
    tokens |= code_levels(code, 3, vdd, "B") | code_levels(term_code, 5, vdd, "C")
    run_folder, _ = run(folder / f"boost_{code}", corner, "drv_boost.sp", tokens, ["drv_boost_done"])
    raw = rawfile.read(run_folder / "drv_boost.raw")
    t, vd = raw.time, raw.vec("vd").real
    a_lf = measure.tone_amplitude(t, vd, 1.0 / (2 * RUN_BITS * UI), *lf)
    a_hf = measure.tone_amplitude(t, vd, 1.0 / (2 * UI), *hf)
    hi = (t > lf[0] + (RUN_BITS - 4) * UI) & (t < lf[0] + RUN_BITS * UI)
    lo = (t > lf[0] + (2 * RUN_BITS - 4) * UI) & (t < lf[0] + 2 * RUN_BITS * UI)
    if hi.sum() < 10 or lo.sum() < 10:
        raise spice.SpiceError(f"{run_folder}: too few points to read the settled levels")
    # The booster's gate drive on 1010: peak-to-peak of its gate over that of the pre-driver's output.
    alt = (t > hf[0]) & (t < hf[1])
    gate = np.ptp(raw.vec("v(x1.xbst.g_p)").real[alt]) / np.ptp(raw.vec("v(x1.pre_p)").real[alt])
    return {"boost_db": measure.boost_db(a_hf, a_lf), "a_hf_mv": a_hf * 1e3, "a_lf_mv": a_lf * 1e3,
            "swing_mvppd": (vd[hi].mean() - vd[lo].mean()) * 1e3, "gate_ratio": float(gate),
            "pre_pp_mv": float(np.ptp(raw.vec("v(x1.pre_p)").real[alt])) * 1e3}


def boost_table(folder: Path, corner: str, term_code: int) -> dict[str, float]:
    with ThreadPoolExecutor(JOBS) as pool:
        rows = dict(zip(CODES, pool.map(lambda c: boost_run(folder, corner, c, term_code), CODES)))
    out = {}
    for c in CODES:
        out[f"boost_db_{c}"] = rows[c]["boost_db"]
    for c in CODES:
        out[f"swing_mvppd_code_{c}"] = rows[c]["swing_mvppd"]
    for c in CODES:
        out[f"boost_hf_mv_{c}"] = rows[c]["a_hf_mv"]
        out[f"boost_lf_mv_{c}"] = rows[c]["a_lf_mv"]
    out["booster_gate_ratio_1010_code_7"] = rows[7]["gate_ratio"]
    out["predrv_pp_mv_1010_code_7"] = rows[7]["pre_pp_mv"]
    steps = [rows[c + 1]["boost_db"] - rows[c]["boost_db"] for c in CODES if c + 1 in rows]
    out |= {"boost_low_db": rows[0]["boost_db"], "boost_high_db": rows[7]["boost_db"],
            "boost_step_db": max(steps), "boost_step_least_db": min(steps),
            "swing_mvppd": min(rows[c]["swing_mvppd"] for c in CODES)}
    return out


# ---- PRBS7: polarity, eye, superposition, power ----------------------------------------------

def prbs_run(folder: Path, corner: str, code: int, term_code: int) -> dict[str, float]:
    vdd = corner_vdd(corner)
    bits, sent = prbs_pattern()
    inv = [1 - b for b in bits]
    tstop = (len(bits) + 4) * UI
    tokens = {"@PWL_P@": pwl(bits, vdd, vdd - SWING), "@PWL_N@": pwl(inv, vdd, vdd - SWING),
              "@TSTOP@": f"{tstop * 1e12:.1f}p"}
    tokens |= code_levels(code, 3, vdd, "B") | code_levels(term_code, 5, vdd, "C")
    run_folder, _ = run(folder / f"prbs_{code}", corner, "drv_prbs.sp", tokens, ["drv_prbs_done"])
    raw = rawfile.read(run_folder / "drv_prbs.raw")
    t, vd = raw.time, raw.vec("vd").real
    t_prbs = (PULSE_LEAD + 1 + PULSE_TAIL) * UI
    rx = eye.receive(t, vd, UI, t_prbs, sent, max_lag=4)

    # Pulse response of the isolated 1 against the settled zero level, on a 0.5 ps grid.
    grid = eye.resample(t, vd, 0.5e-12)
    v0 = float(np.mean(grid.v[(grid.t > (PULSE_LEAD - 12) * UI) & (grid.t < (PULSE_LEAD - 1) * UI)]))
    span = int(round((PULSE_TAIL - 1) * UI / grid.dt))
    k0 = int(round(PULSE_LEAD * UI / grid.dt))
    pulse = grid.v[k0:k0 + span] - v0
    # Superposition over every bit sent (the leading zeros add nothing): vs = v0 + sum b_j p(t - j UI).
    vs = np.full_like(grid.v, v0)
    step = int(round(UI / grid.dt))
    for j, b in enumerate(bits):
        if b:
            a = j * step
            n = min(span, vs.size - a)
            if n > 0:
                vs[a:a + n] += pulse[:n]
    t_s = rx.t_first_s + rx.eye.best_phase_s + UI * np.arange(rx.bits)
    keep = t_s > t_prbs + 8 * UI
    actual = np.interp(t_s[keep], grid.t, grid.v)
    predicted = np.interp(t_s[keep], grid.t, vs)
    superpose = 100.0 * float(np.max(np.abs(actual - predicted))) / float(np.ptp(actual))
    superpose_rms = 100.0 * float(np.sqrt(np.mean((actual - predicted) ** 2))) / float(np.ptp(actual))

    window = t > t_prbs
    # ngspice names a vector made from currents i(name) in the raw file
    mean = {name: float(np.mean(raw.vec(f"i({name})").real[window])) for name in ("pre_cur", "term_cur", "far_cur", "bias_cur")}
    return {"errors": float(rx.errors), "bits": float(rx.bits), "lag": float(rx.alignment.lag),
            "eye_mv": rx.eye.height_v * 1e3, "eye_ui": rx.eye.width_ui, "superpose_err_pct": superpose,
            "superpose_rms_pct": superpose_rms,
            "p_pre_mw": vdd * mean["pre_cur"] * 1e3, "p_pads_mw": vdd * (mean["term_cur"] + mean["far_cur"]) * 1e3,
            "p_bias_mw": vdd * mean["bias_cur"] * 1e3}


def prbs_checks(folder: Path, corner: str, term_code: int, codes=(0, 7)) -> dict[str, float]:
    with ThreadPoolExecutor(JOBS) as pool:
        rows = dict(zip(codes, pool.map(lambda c: prbs_run(folder, corner, c, term_code), codes)))
    out = {}
    for c, r in rows.items():
        out |= {f"drv_prbs_errors_{c}": r["errors"], f"drv_prbs_bits_{c}": r["bits"],
                f"drv_prbs_lag_ui_{c}": r["lag"], f"drv_prbs_eye_mv_{c}": r["eye_mv"],
                f"drv_prbs_eye_ui_{c}": r["eye_ui"], f"drv_superpose_err_pct_{c}": r["superpose_err_pct"],
                f"drv_superpose_rms_pct_{c}": r["superpose_rms_pct"],
                f"drv_power_predrv_mw_{c}": r["p_pre_mw"], f"drv_power_pads_mw_{c}": r["p_pads_mw"],
                f"drv_power_bias_mw_{c}": r["p_bias_mw"]}
    return out


# ---- operating points --------------------------------------------------------------------------

def op_points(folder: Path, corner: str, term_code: int) -> dict[str, float]:
    vdd = corner_vdd(corner)
    expect = ["drv_op_i_dc_tail_ma_0", "drv_op_zout_p_ohm_7", "drv_op_idle_pad_p_v"]
    _, log = run(folder / "op", corner, "drv_op.sp", code_levels(term_code, 5, vdd, "C"), expect)
    figs = {k: v for k, v in spice.figures(log).items() if k.startswith("drv_op_")}
    figs["drv_power_dcdrv_mw"] = vdd * figs["drv_op_i_dc_tail_ma_0"]
    figs["drv_power_booster_rest_mw_7"] = vdd * figs["drv_op_i_bst_ma_7"]
    return figs


# ---- small-signal loads --------------------------------------------------------------------------

def _at(f: np.ndarray, y: np.ndarray, f0: float) -> complex:
    k = int(np.argmin(np.abs(np.log(f / f0))))
    if abs(f[k] / f0 - 1) > 0.03:
        raise spice.SpiceError(f"no point near {f0:.4g} Hz in the sweep")
    return complex(y[k])


def cap_run(folder: Path, corner: str, code: int, term_code: int, state: str) -> dict[str, float]:
    vdd = corner_vdd(corner)
    vin = {"mid": (vdd - SWING / 2, vdd - SWING / 2), "one": (vdd, vdd - SWING)}[state]
    tokens = {"@VIN_P@": f"{vin[0]:.4f}", "@VIN_N@": f"{vin[1]:.4f}"}
    tokens |= code_levels(code, 3, vdd, "B") | code_levels(term_code, 5, vdd, "C")
    run_folder, _ = run(folder / f"cap_{code}_{state}", corner, "drv_cap.sp", tokens, ["drv_cap_done"])
    raw = rawfile.read(run_folder / "drv_cap.raw")
    f = raw.freq
    w = 2 * np.pi * f
    out = {}
    y_in = raw.vec("i(a_iin)") / raw.vec("v(a_in_p)")
    for f0, tag in ((1e9, "1g"), (12.5e9, "12g5")):
        out[f"cin_ff_{tag}"] = (_at(f, y_in, f0).imag / (2 * np.pi * f0)) * 1e15
    cb = (2 * raw.vec("i(b_id)") / raw.vec("b_vd")).imag / w
    cc = (2 * raw.vec("i(c_id)") / raw.vec("c_vd")).imag / w
    for f0, tag in ((1e9, "1g"), (6.25e9, "6g25")):
        out[f"cpad_ff_{tag}"] = _at(f, cb, f0).real * 1e15
        out[f"cpad_added_ff_{tag}"] = (_at(f, cb, f0).real - _at(f, cc, f0).real) * 1e15
    rl = measure.return_loss_db(f, raw.vec("b_vd"), raw.vec("i(b_id)"), z0_diff=100.0)
    worst = measure.worst_return_loss(f, rl, *RL_BAND_HZ)
    out["rl_db"] = worst.rl_db
    out["rl_12g5_db"] = float(_at(f, rl, 12.5e9).real)
    return out


def cap_table(folder: Path, corner: str, term_code: int, codes=(0, 4, 7)) -> dict[str, float]:
    jobs = [(c, "one") for c in codes] + [(0, "mid")]
    with ThreadPoolExecutor(JOBS) as pool:
        rows = list(pool.map(lambda j: (j, cap_run(folder, corner, j[0], term_code, j[1])), jobs))
    out = {}
    for (c, state), r in rows:
        if state == "mid":
            out |= {f"predrv_cin_ff_{k[7:]}_mid": v for k, v in r.items() if k.startswith("cin_ff_")}
            continue
        if c == codes[0]:
            out |= {f"predrv_cin_ff_{k[7:]}_one": v for k, v in r.items() if k.startswith("cin_ff_")}
        out |= {f"drv_{k}_code_{c}": v for k, v in r.items() if k.startswith(("cpad", "rl"))}
    return out


# ---- main --------------------------------------------------------------------------------------

def term_code_for(folder: Path, corner: str) -> int:
    import term_bench  # benches/blocks/term_bench.py
    return term_bench.code_nearest(term_bench.zout(folder / "term", corner))


def show(figs: dict[str, float]) -> None:
    for name, value in figs.items():
        print(f"{name} = {value:.6g}", flush=True)


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(description=__doc__.split("\n", 1)[0])
    parser.add_argument("bench", choices=["boost", "prbs", "op", "cap", "all"])
    parser.add_argument("--corner", default="tt", help="a corner of signoff/bandboost.limits.toml")
    parser.add_argument("--term-code", type=int, default=None,
                        help="termination code (default: the code term_bench finds nearest 50 ohm)")
    parser.add_argument("--out", type=Path, default=None, help="run folder (default build/run/CORNER/drv)")
    args = parser.parse_args(argv)
    folder = args.out or ROOT / "build" / "run" / args.corner / "drv"
    code = args.term_code if args.term_code is not None else term_code_for(folder, args.corner)
    if not 0 <= code < 32:
        raise SystemExit(f"termination code {code} is not 5 bits")
    show({"drv_term_code": code})
    if args.bench in ("op", "all"):
        show(op_points(folder, args.corner, code))
    if args.bench in ("boost", "all"):
        show(boost_table(folder, args.corner, code))
    if args.bench in ("prbs", "all"):
        show(prbs_checks(folder, args.corner, code))
    if args.bench in ("cap", "all"):
        show(cap_table(folder, args.corner, code))


if __name__ == "__main__":
    main()
