"""The project's command bench, in two stages that signoff runs as two benches.

  python3 benches/lane.py blocks [--corner C] [--out DIR]   the block benches at the corner
  python3 benches/lane.py lane   [--corner C] [--out DIR]   the same, then the whole transistor lane

Under `signoff run` the corner, the cells ($SIGNOFF_NETLIST), the models ($SIGNOFF_HEADER) and the run
folder ($SIGNOFF_DIR) are signoff's; outside it they come from --corner and circuits/. Figures are
printed as `name = number` in the units of the specification's rows. The script exits non-zero when a
simulation fails or a figure can't be made; it never prints a figure it did not measure.

The lane's codes are set by hand here (termination mid-code, a boost code chosen for the channel):
the register block and the sequencer that will find them are not built yet.
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

from bandboost import corners, link, prbs, rawfile, spice  # noqa: E402
import lane_deck  # noqa: E402

LEAVES = ["ser16to4", "mux4", "predrv", "dcdrv", "booster", "term", "pad_esd", "clkbuf", "bias"]

# Hand-set codes of the lane (no logic yet): termination mid-code; boost code for the project's channel.
TERM_CODE = 16
BOOST_CODE = 4

# PRBS7 through the lane: bits before the count are for settling and for finding the latency.
COUNTED_BITS = 254
ALIGN_BITS = 40
# The first data reach the pads about 1.1 ns after the clocks start (the first words, the
# serialiser and mux4 latencies) and the far end 1.03 ns later (the channel); the check starts after.
T_START_S = 2.8e-9


def say(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}", flush=True)


def run_blocks(folder: Path, corner: str) -> None:
    """The block benches at the corner, at the lane's codes: the composite driver with its
    terminations and pads (benches/blocks/drv_*.sp through drv_bench.py).

    swing_mvppd        DC swing at the pad into 100 ohm, at the lane's boost code (drv_boost)
    zout_ohm           each side's output impedance, term, pad and driver together, one line a side,
                       with a 1 on the data (the high and the low pad: both are judged) (drv_op)
    rl_db, rl_12g5_db  differential return loss at the pads, worst over 100 MHz .. 6.25 GHz, and at
                       12.5 GHz, at the lane's boost code (drv_cap)
    boost_*_db         boost at 12.5 GHz over 781.25 MHz at the pad into 100 ohm, codes 0 .. 7: the
                       lowest, the highest, the largest and the smallest step (drv_boost)
    """
    import drv_bench  # benches/blocks/drv_bench.py

    run = folder / "blocks"
    boost = drv_bench.boost_table(run, corner, TERM_CODE)
    for code in range(8):
        say(f"boost_db_code_{code}", boost[f"boost_db_{code}"])
    for name in ("boost_low_db", "boost_high_db", "boost_step_db", "boost_step_least_db"):
        say(name, boost[name])
    say("swing_mvppd", boost[f"swing_mvppd_code_{BOOST_CODE}"])
    op = drv_bench.op_points(run, corner, TERM_CODE)
    say("zout_ohm", op[f"drv_op_zout_p_ohm_{BOOST_CODE}"])
    say("zout_ohm", op[f"drv_op_zout_n_ohm_{BOOST_CODE}"])
    cap = drv_bench.cap_run(run, corner, BOOST_CODE, TERM_CODE, "one")
    say("rl_db", cap["rl_db"])
    say("rl_12g5_db", cap["rl_12g5_db"])


def run_lane(folder: Path, corner: str) -> link.LaneResult:
    run = folder / "lane"
    spice.prepare(run, corner, LEAVES)
    bits = prbs.prbs7(127 * 16)
    words = prbs.words(bits, 16)
    (run / "words.in").write_text(lane_deck.word_state_file(words))
    n_total = ALIGN_BITS + COUNTED_BITS
    tstop = T_START_S + (n_total + 3) * lane_deck.UI_S
    setup = lane_deck.LaneSetup(term_code=TERM_CODE, boost_code=BOOST_CODE, tstop_s=tstop)
    spice.place_deck(run, "lane.sp", lane_deck.lane_deck(setup, f"bandboost-tx whole lane, corner {corner}"))
    start = time.monotonic()
    spice.run(run, "lane.sp", timeout_s=60 * 60, expect=["lane_deck_done"])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    raw = rawfile.read(run / "lane.raw")
    t = raw.time
    far = raw.vec("v(fe_p)") - raw.vec("v(fe_n)")
    vdd = float(os.environ.get("SIGNOFF_VDD") or corners.corners()[corner].vdd)
    # Power from the lane's supply and from the far-end termination supply (both at vdd):
    # ngspice's i(V) is the current into the source's + node, so the delivered power is -v*i.
    power = -vdd * (raw.vec("i(vdd)") + raw.vec("i(vtt)"))
    result = link.check_lane(
        t, far, power,
        ui=lane_deck.UI_S,
        pattern=bits[:127],
        t_start=T_START_S,
        align_bits=ALIGN_BITS,
        counted_bits=COUNTED_BITS,
    )
    print(f"# lane deck: {time.monotonic() - start:.0f} s of wall time; CPU of every ngspice run so far "
          f"{cpu:.0f} s; {n_total} bits simulated after {T_START_S * 1e9:g} ns", flush=True)
    return result


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("stage", choices=["blocks", "lane"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.out:
        parser.error("--out is needed outside signoff")
    if not os.environ.get("SIGNOFF_HEADER") and not args.corner:
        parser.error("--corner is needed outside signoff")
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    corner = args.corner or os.environ["SIGNOFF_CORNER"]
    say("code_term", TERM_CODE)
    say("code_boost", BOOST_CODE)
    run_blocks(folder, corner)
    if args.stage == "lane":
        result = run_lane(folder, corner)
        say("errors", result.errors)
        say("bits", result.bits)
        say("eye_height_mv", result.eye_height_v * 1e3)
        say("eye_width_ui", result.eye_width_ui)
        say("energy_pj", result.energy_j_per_bit * 1e12)
        # where in the 127-bit PRBS7 period the first checked UI falls (found on the alignment bits)
        say("prbs_shift_bits", result.lag_bits)
    return 0


if __name__ == "__main__":
    sys.exit(main())
