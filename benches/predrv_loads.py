"""The pre-driver's last-stage loads: the design rule that sets them, and the lane at +-10 % of them.

    python3 benches/predrv_loads.py rule [--out DIR]
    python3 benches/predrv_loads.py rule-mode [--out DIR]
    python3 benches/predrv_loads.py lanes [--corner ss] [--out build/predrv_loads] [--write docs/predrv_loads.md]

rule (transistors, schematic: operating points at the corner, one ngspice run): the pre-driver's
stage 3 alone with a static 1 on its input gives its current I3 and its high level V_high; dcdrv and
the booster (at the lane's boost code, on the bias block, the T-coils, terminations, pad_esd and the
far end, wired as tx_drv)
take their gates from two DC sources in place of the pre-driver, and the load R of stage 3 must meet
three conditions (predrv.sp's header gives the figures):

  (1) the swing I3 R fully switches the DC pair: with one gate at V_high and the other I3 R below,
      the off side carries at most OFF_SHARE of the pair's current;  R >= dV_switch / I3
  (2) the booster's inverters switch too: with their input at the CML low V_high - I3 R, the
      inverter's output (h) comes within 2 % of vdd;                R >= dV_inverter / I3
  (3) the DC driver's headroom at the crossing: where both gates sit at the crossing level
      V_high - I3 R / 2, the tail's Vds - Vdsat stays >= 0;         R <= 2 (V_high - V_cross,min) / I3
  (and the time constant R C_load against the UI, C_load the stage's output node: with the R of (1)
  to (3) it is about a seventh of the UI, and the stage's output settles within the UI; header)

Run at tt, ss and ff (each corner's lane codes, RULE_CODES), the rule's value is the least R that
meets (1) and (2) at every corner, checked against (3) at every corner (rule_all): every condition
but the switching prefers the smaller swing (the DC tail's node dips by about half the swing at each
crossing, and its current with it). It prints each corner's bounds (predrv_rule_*_<corner>) and the
window; a window that is empty fails. I3 follows R (the stage's drains sit higher with a smaller R),
so R is found as the fixed point R = dV_switch / I3(R), the loads of each round's runs at the last
round's value.

rule-mode: the same operating points with the pin half high (the 12.5 Gb/s half-rate mode: stage
3 at half its tail, its load 2 rl3, circuits/predrv.sp), each corner's bounds against 2 rl3.

lanes: the lane stage (benches/lane.py lane) at the corner with stage 3's two loads at -10 % and
+10 % of the design value, each in a copy of the tree under OUT (the copy's circuits/predrv.sp
edited here, its parameter rl3, which sets R2p and R2n and the mode's switched branches beside
them; the product is not switched), one after the other; then a generated
table (docs/predrv_loads.md) of the model's agreement (model_error_pct), the eye height and the
errors at each, a failed run recorded as a failure. Not in CI (two lane runs, about 20 minutes).
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bandboost import corners, cost, spice  # noqa: E402

CELLS = ["predrv", "dcdrv", "booster", "bias", "term", "pad_esd", "tcoil", "pd_sense"]
OFF_SHARE = 0.01   # (1): the off side's share of the pair's current at the full swing
H_HIGH = 0.98      # (2): the inverter's output high as a share of vdd: its step within 2 % of the rail,
#                    the same share of the swing as the pair's 1 % of off current (2 % of the DC swing)
# The codes of each corner's lane (the pads' rest levels under the booster's rest current): the
# logic's termination code and the model's boost code of the CI run of 0c97499 (tt / ss / ff)
RULE_CODES = {"tt": (15, 5), "ss": (25, 6), "ff": (7, 6)}
# Stage 3's load at 25 Gb/s is predrv.sp's parameter rl3 (its two branches of 2 rl3 each, one switched
# off in the half-rate mode, are written from it): the one value the rule sets
LOAD_LINE = re.compile(r"^(\.param\b[^\n]*?\brl3=)([0-9.]+)(\s|$)", re.MULTILINE)
LOAD_USE = re.compile(r"\{2\*rl3\*res_scale\}")
STEP_V = 0.005

RULE_DECK = """* predrv_rule: the pre-driver's last-stage load by design (benches/predrv_loads.py rule)
.param tcode={tcode} bcode={bcode}
.include header.spice
.include cells.spice
vdd_pre vdd_pre 0 {{vdd}}
vdd_t vdd_t 0 {{vdd}}
vdd_bst vdd_bst 0 {{vdd}}
vfar vfar 0 {{vdd}}
vbias vddb 0 {{vdd}}
viref vref 0 {{vdd}}
iref vref iref dc 100u
vidle idle 0 0
Xbias iref idle vbn_cml vbn_dc vbn_bst vhp vddb 0 bias
* the pre-driver alone, a static 1 on its input (mux4's levels): I3 and V_high
vsp in_p 0 {{vdd}}
vsn in_n 0 {{vdd-0.3}}
* the half-rate mode's pin (fed as the codes): low at 25 Gb/s, high for the mode's check (rule_mode)
vhalf half 0 {half}
Xpre in_p in_n vbn_bst half pre_p pre_n vdd_pre 0 predrv
* dcdrv and the booster on two gate sources in place of the pre-driver: gp = V_high - xd,
* gn = gp - dv (V_high is the standalone pre-driver's high level, pre_p)
vxd xd 0 0
vdv dv 0 0
Egp gp 0 pre_p xd 1
Egn gn 0 gp dv 1
vb0 b0 0 {{vdd*(floor((bcode+0.5)) - 2*floor((bcode+0.5)/2))}}
vb1 b1 0 {{vdd*(floor((bcode+0.5)/2) - 2*floor((bcode+0.5)/4))}}
vb2 b2 0 {{vdd*floor((bcode+0.5)/4)}}
vc0 c0 0 {{vdd*(floor((tcode+0.5)) - 2*floor((tcode+0.5)/2))}}
vc1 c1 0 {{vdd*(floor((tcode+0.5)/2) - 2*floor((tcode+0.5)/4))}}
vc2 c2 0 {{vdd*(floor((tcode+0.5)/4) - 2*floor((tcode+0.5)/8))}}
vc3 c3 0 {{vdd*(floor((tcode+0.5)/8) - 2*floor((tcode+0.5)/16))}}
vc4 c4 0 {{vdd*floor((tcode+0.5)/16)}}
Xdc gp gn vbn_dc ctap_p ctap_n vdd_t 0 dcdrv
Xbst gp gn b0 b1 b2 vbn_bst vhp ctap_p ctap_n vdd_bst 0 booster
Xcoil_p pad_p ctap_p term_p 0 tcoil
Xcoil_n pad_n ctap_n term_n 0 tcoil
Xterm_p term_p c0 c1 c2 c3 c4 vdd_t 0 term
Xterm_n term_n c0 c1 c2 c3 c4 vdd_t 0 term
Xesd_p pad_p vdd_t 0 pad_esd
Xesd_n pad_n vdd_t 0 pad_esd
Rfp pad_p vfar 50
Rfn pad_n vfar 50
Xpdet pad_p pad_n pd_pe_sp pd_pe_sn vdd_t 0 pd_sense
.options noopiter
.control
save all
save @n.xdc.nt[vdssat] @n.xdc.n1_0[ids] @n.xdc.n2_0[ids] @n.xpre.n2t[ids] @n.xpre.n2th[ids]
op
* I3: stage 3's tail, both its halves (N2t on vbn, N2th on vbh: at 25 Gb/s, half low, both on)
let x = @n.xpre.n2t[ids] + @n.xpre.n2th[ids]
echo "rule_i3_a = $&x"
let x = v(pre_p)
echo "rule_vhigh_v = $&x"
let x = v(pre_n)
echo "rule_vlow_v = $&x"
let x = @vdd_t[dc]
echo "rule_vdd_v = $&x"
* (3) the crossing: both gates at V_high - xd (the units of a side are equal: unit 0 stands for its side)
dc vxd 0 0.5 {step}
let m = v(xdc.tail) - @n.xdc.nt[vdssat]
let vx = v(gp)
wrdata rule_cross.txt vx m
* (1), (2): gp at V_high, gn dv below it
dc vdv 0 0.5 {step}
let share = @n.xdc.n2_0[ids] / (@n.xdc.n1_0[ids] + @n.xdc.n2_0[ids])
let h = v(xbst.h_p)
let dvv = v(gp) - v(gn)
wrdata rule_switch.txt dvv share h
echo "predrv_rule_done = 1"
.endc
.end
"""

def _wrdata(path: Path, columns: int) -> list[list[float]]:
    """The rows of an ngspice wrdata file of `columns` vectors: x, value pairs; the x columns dropped."""
    if not path.is_file():
        raise spice.SpiceError(f"predrv_rule: no {path.name}")
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        vals = [float(v) for v in parts]
        if len(vals) != 2 * columns:
            raise spice.SpiceError(f"predrv_rule: {path.name}: a row of {len(vals)} values, not {2 * columns}")
        rows.append(vals[1::2])
    return rows


def _first_crossing(x, y, level, rising=True):
    """The first x where y passes `level` (linear between points), y read in x's order."""
    for k in range(1, len(x)):
        a, b = y[k - 1] - level, y[k] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            return x[k - 1] + (x[k] - x[k - 1]) * (-a) / (b - a)
    return None


def rule_figures(log: str, folder: Path) -> dict[str, float]:
    """The bounds of the rule from the run's log and its two sweeps (module docstring); refused where
    a sweep is missing or a bound is not reached inside its sweep."""
    figs = spice.figures(log)
    for name in ("rule_i3_a", "rule_vhigh_v", "rule_vdd_v", "predrv_rule_done"):
        if name not in figs:
            raise spice.SpiceError(f"predrv_rule: no {name} in the log")
    rows = {"cross": _wrdata(folder / "rule_cross.txt", 2), "switch": _wrdata(folder / "rule_switch.txt", 3)}
    if len(rows["cross"]) < 10 or len(rows["switch"]) < 10:
        raise spice.SpiceError("predrv_rule: a sweep is missing")
    rows["cross"].sort()
    i3, vh, vdd = figs["rule_i3_a"], figs["rule_vhigh_v"], figs["rule_vdd_v"]
    vx = [r[0] for r in rows["cross"]]
    margin = [r[1] for r in rows["cross"]]
    v_cross_min = _first_crossing(vx, margin, 0.0, rising=True)
    dv = [r[0] for r in rows["switch"]]
    share = [r[1] for r in rows["switch"]]
    h = [r[2] for r in rows["switch"]]
    dv_switch = _first_crossing(dv, share, OFF_SHARE, rising=False)
    dv_inv = _first_crossing(dv, h, H_HIGH * vdd, rising=True)
    missing = [n for n, v in (("the crossing level of 0 margin", v_cross_min), ("the full switch", dv_switch),
                              ("the inverter's high", dv_inv)) if v is None]
    if missing:
        raise ValueError(f"predrv_rule: {', '.join(missing)} not reached in the sweep")
    r_switch = dv_switch / i3
    r_inv = dv_inv / i3
    r_head = 2 * (vh - v_cross_min) / i3
    out = {"predrv_rule_i3_ma": i3 * 1e3, "predrv_rule_vhigh_v": vh, "predrv_rule_dv_switch_mv": dv_switch * 1e3,
           "predrv_rule_dv_inverter_mv": dv_inv * 1e3, "predrv_rule_v_cross_min_v": v_cross_min,
           "predrv_rule_r_min_switch_ohm": r_switch, "predrv_rule_r_min_inverter_ohm": r_inv,
           "predrv_rule_r_max_headroom_ohm": r_head}
    if max(r_switch, r_inv) > r_head:
        raise ValueError(f"predrv_rule: the window is empty: R >= {max(r_switch, r_inv):.2f} ohm (swing) against "
                         f"R <= {r_head:.2f} ohm (headroom)")
    out["predrv_rule_r_ohm"] = max(r_switch, r_inv)
    return out


def rule_deck(corner: str, half: int = 0) -> str:
    """The rule's deck at the corner's lane codes, the pin half low (25 Gb/s) or high (the mode)."""
    if half not in (0, 1):
        raise ValueError(f"half is 0 or 1, not {half!r}")
    tcode, bcode = RULE_CODES[corner]
    return RULE_DECK.format(tcode=tcode, bcode=bcode, step=STEP_V, half="{vdd}" if half else "0")


def rule(folder: Path, corner: str, r_ohm: float | None = None, half: int = 0) -> dict[str, float]:
    """The rule's bounds at one corner (rule_figures), with stage 3's loads at r_ohm (default: the
    tree's): I3 and V_high follow the loads (a smaller R raises the stage's drains, and its current
    with them). With half = 1 the pre-driver is in the half-rate mode: I3 is its tail's half on vbn
    and the bounds are those of the mode's load, 2 rl3."""
    spice.prepare(folder, corner, CELLS)
    if r_ohm is not None:
        cells = folder / "cells.spice"
        cells.write_text(with_load(cells.read_text(), r_ohm))
    spice.place_deck(folder, "predrv_rule.sp", rule_deck(corner, half))
    log = spice.run(folder, "predrv_rule.sp", expect=["predrv_rule_done"])
    return rule_figures(log, folder)


RULE_TOL_OHM = 0.05  # the fixed point's tolerance
RULE_ROUNDS = 8


def rule_all(folder: Path) -> dict[str, float]:
    """The rule at every corner: each corner's bounds (_<corner>), then the value: the least R that
    fully switches the DC pair and the booster's inverters at every corner (the largest lower bound),
    refused unless it keeps the DC tail saturated at the crossing at every corner (the least upper
    bound). Every other condition prefers the smaller swing: the crossing dip of the DC tail's node
    (its current falls about 8 % from 0.267 to 0.183 V of drain voltage at ss, a scratch sweep of the
    735-fin tail) and the time constant. I3 depends on R, so R is the fixed point R = dV / I3(R):
    from the tree's value, each round runs the corners with the loads at the last round's value,
    until R moves by less than RULE_TOL_OHM (refused after RULE_ROUNDS)."""
    r = load_ohm((ROOT / "circuits" / "predrv.sp").read_text())
    for k in range(RULE_ROUNDS):
        out, lows, highs = {}, [], []
        for corner in RULE_CODES:
            figs = rule(folder / f"round{k}" / corner, corner, r)
            out |= {f"{n}_{corner}": v for n, v in figs.items() if n != "predrv_rule_r_ohm"}
            lows.append(max(figs["predrv_rule_r_min_switch_ohm"], figs["predrv_rule_r_min_inverter_ohm"]))
            highs.append(figs["predrv_rule_r_max_headroom_ohm"])
        if max(lows) > min(highs):
            raise ValueError(f"predrv_rule: no R meets every corner: R >= {max(lows):.2f} against R <= {min(highs):.2f} ohm")
        moved = abs(max(lows) - r)
        out |= {"predrv_rule_loads_in_run_ohm": r, "predrv_rule_rounds": k + 1}
        r = max(lows)
        if moved < RULE_TOL_OHM:
            out["predrv_rule_r_min_ohm"] = r
            out["predrv_rule_r_max_ohm"] = min(highs)
            out["predrv_rule_r_ohm"] = r
            return out
    raise ValueError(f"predrv_rule: R did not settle in {RULE_ROUNDS} rounds (last {r:.3f} ohm)")


def rule_mode(folder: Path) -> dict[str, float]:
    """The rule in the half-rate mode at every corner (half high, the tree's loads): each corner's
    bounds (predrv_rule_mode_*_<corner>) and the mode's load 2 rl3 (predrv_rule_mode_load_ohm), which
    must lie in every corner's window as rl3 lies in the 25 Gb/s one (rule_all); a load outside a
    corner's window is refused. Read in the rule's own terms: each corner's bounds in its own ohms
    against the load's value at tt (failure note 179)."""
    load = 2 * load_ohm((ROOT / "circuits" / "predrv.sp").read_text())
    out = {}
    for corner in RULE_CODES:
        figs = rule(folder / corner, corner, half=1)
        out |= {f"predrv_rule_mode_{n.removeprefix('predrv_rule_')}_{corner}": v for n, v in figs.items()}
        low = max(figs["predrv_rule_r_min_switch_ohm"], figs["predrv_rule_r_min_inverter_ohm"])
        if not low <= load <= figs["predrv_rule_r_max_headroom_ohm"]:
            raise ValueError(f"predrv_rule_mode: the mode's load {load:.2f} ohm lies outside {corner}'s window "
                             f"{low:.2f} .. {figs['predrv_rule_r_max_headroom_ohm']:.2f} ohm")
    out["predrv_rule_mode_load_ohm"] = load
    return out


# ---- the lane at +-10 % of the loads -------------------------------------------------------------

def load_ohm(text: str) -> float:
    """Stage 3's load at 25 Gb/s (ohm) in predrv.sp's text: its parameter rl3, given once on a .param
    line, which R2p and R2n (vdd to out_p / out_n, 2 rl3 each) must use; anything else is refused."""
    found = LOAD_LINE.findall(text)
    if len(found) != 1:
        raise ValueError(f"predrv.sp: {len(found)} .param values of rl3 (stage 3's load); one is needed")
    for side in "pn":
        if not re.search(rf"^R2{side} vdd out_{side} \{{2\*rl3\*res_scale\}}", text, re.MULTILINE):
            raise ValueError(f"predrv.sp: R2{side} is not vdd to out_{side} of {{2*rl3*res_scale}}")
    return float(found[0][1])


def with_load(text: str, ohm: float) -> str:
    """predrv.sp's text with stage 3's load at 25 Gb/s at `ohm` (rl3: both branches of each side follow)."""
    load_ohm(text)
    return LOAD_LINE.sub(lambda m: f"{m.group(1)}{ohm:.4g}{m.group(3)}", text)


def copy_tree(dest: Path) -> None:
    """The tracked files of the tree (git ls-files) into dest, fresh."""
    if dest.exists():
        shutil.rmtree(dest)
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True, capture_output=True).stdout.split(b"\0")
    for f in files:
        if not f:
            continue
        src = ROOT / f.decode()
        if src.is_file():
            (dest / f.decode()).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dest / f.decode())


_FIG = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+|nan|inf)\s*$", re.MULTILINE)


def lane_row(out_text: str, rc: int) -> dict[str, object]:
    figs = {k: float(v) for k, v in _FIG.findall(out_text)}
    need = ("model_error_pct", "eye_height_mv", "errors", "code_term", "code_boost")
    if rc != 0 or any(n not in figs for n in need):
        last = [ln for ln in out_text.strip().splitlines() if ln.strip()][-1:] or ["no output"]
        return {"failed": True, "reason": f"exit {rc}; " + last[0][:160]}
    row = {n: figs[n] for n in need}
    row["failed"] = False
    return row


def lanes(out: Path, corner: str, write: Path | None) -> list[dict[str, object]]:
    base = load_ohm((ROOT / "circuits" / "predrv.sp").read_text())
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    rows = []
    for tag, factor in (("minus10", 0.9), ("plus10", 1.1)):
        tree = out / tag / "tree"
        copy_tree(tree)
        pre = tree / "circuits" / "predrv.sp"
        ohm = base * factor
        pre.write_text(with_load(pre.read_text(), ohm))
        start = time.monotonic()
        proc = subprocess.run([sys.executable, "benches/lane.py", "lane", "--corner", corner,
                               "--out", str((out / tag / "run").resolve())], cwd=tree, capture_output=True, text=True)
        (out / tag / "lane.log").write_text(proc.stdout + proc.stderr)
        row = lane_row(proc.stdout, proc.returncode)
        row |= {"tag": tag, "ohm": ohm, "wall_s": time.monotonic() - start}
        cost_m = re.search(r"# cost: wall_s=([0-9.]+) cpu_s=([0-9.]+)", proc.stdout)
        row["cpu_s"] = float(cost_m.group(2)) if cost_m else float("nan")
        rows.append(row)
        print(f"# {tag}: {ohm:.4g} ohm: {row}", flush=True)
    if write:
        write.write_text(table(rows, base, corner, commit))
    return rows


def table(rows, base: float, corner: str, commit: str) -> str:
    lines = [f"<!-- generated by `make predrv-loads` (benches/predrv_loads.py lanes) on {commit}; do not edit -->",
             "",
             f"# The pre-driver's last-stage loads at -10 % and +10 % (lane stage at {corner})",
             "",
             f"The lane stage (benches/lane.py lane, transistors, schematic) at {corner} with stage 3's two loads "
             f"(R2p, R2n of circuits/predrv.sp, design value {base:.4g} ohm) at -10 % and +10 %, each in a copy of "
             f"the tree; the codes are the ones each run found. The aim: the model's agreement (model_error_pct) "
             f"inside 20 % at both.",
             "",
             "| loads | ohm | termination | boost | errors | eye height (mV) | model_error_pct | CPU-s |",
             "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        if r["failed"]:
            lines.append(f"| {r['tag']} | {r['ohm']:.4g} | - | - | - | - | failed: {r['reason']} | {r['cpu_s']:.0f} |")
        else:
            lines.append(f"| {r['tag']} | {r['ohm']:.4g} | {r['code_term']:.0f} | {r['code_boost']:.0f} | "
                         f"{r['errors']:.0f} | {r['eye_height_mv']:.2f} | {r['model_error_pct']:.2f} | {r['cpu_s']:.0f} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    start = time.monotonic()
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("what", choices=["rule", "rule-mode", "lanes"])
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("--write", type=Path, default=None)
    args = parser.parse_args(argv)
    if args.corner not in corners.corners():
        parser.error(f"no corner {args.corner!r}")
    if args.what == "rule":
        for name, value in rule_all((args.out or ROOT / "build" / "predrv_rule").resolve()).items():
            print(f"{name} = {value:.6g}", flush=True)
    elif args.what == "rule-mode":
        for name, value in rule_mode((args.out or ROOT / "build" / "predrv_rule_mode").resolve()).items():
            print(f"{name} = {value:.6g}", flush=True)
    else:
        rows = lanes((args.out or ROOT / "build" / "predrv_loads").resolve(), args.corner, args.write)
        if any(r["failed"] for r in rows):
            print("# a lane run failed (recorded in the table)", flush=True)
    print(cost.process_line(start), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
