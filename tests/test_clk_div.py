"""The word clock's divider under reset (rtl/bbtx_clk_div.sv): bbtx_logic in Icarus with rst_ni
asserted at arbitrary times (tests/cases/clk_div/clk_word_phases_tb.sv), every high and low phase of
clk_word_o at least one ckw period (640 ps) long, clk_word_o never unknown once known, and the
divider running again after every release. The same bench on the divider as it was, reset
asynchronously (tests/cases/clk_div/bbtx_clk_div_async.sv), must see runts: the check can fail."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches.logic import logic_bench as lb

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "clk_div"
TB = CASES / "clk_word_phases_tb.sv"
CKW_PERIOD_PS = 640
N_RESETS = 40          # the bench's resets after the power-up one
RUN_CKW_PERIODS = 40   # ckw periods the bench runs after each release


def run_bench(tmp_path: Path, divider: Path | None = None) -> str:
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus (iverilog, vvp) is not on PATH"
    files = lb.rtl_files()
    if divider is not None:
        files = [divider if f.name == "bbtx_clk_div.sv" else f for f in files]
        assert divider in files
    vvp = tmp_path / "tb.vvp"
    compile_cmd = ["iverilog", "-g2012", "-Wno-timescale", "-s", "clk_word_phases_tb", "-o", str(vvp)]
    proc = subprocess.run(compile_cmd + [str(f) for f in files] + [str(TB)], capture_output=True,
                          text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    proc = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return proc.stdout


def summary(out: str) -> dict[str, int]:
    found = re.findall(r"^SUMMARY phases (\d+) shortest (\d+) runts (\d+) unknown (\d+)$", out, re.M)
    assert len(found) == 1, out[-2000:]
    return dict(zip(("phases", "shortest", "runts", "unknown"), map(int, found[0])))


def releases(out: str) -> list[int]:
    rows = [(int(k), int(n)) for k, n in re.findall(r"^RELEASE (\d+) (\d+)$", out, re.M)]
    assert [k for k, _ in rows] == list(range(N_RESETS + 1)), out[-2000:]
    return [n for _, n in rows]


def test_no_runt_on_clk_word_o_whenever_reset_comes(tmp_path):
    out = run_bench(tmp_path)
    s = summary(out)
    assert s["runts"] == 0 and "PHASE" not in out, out[-2000:]
    assert s["unknown"] == 0
    assert s["shortest"] == CKW_PERIOD_PS        # a running divider's phase: one ckw period
    # after each release the divider runs: a word period is two ckw periods, one rising edge
    # each, less the reset synchronisers' few edges
    assert all(RUN_CKW_PERIODS // 2 - 3 <= n <= RUN_CKW_PERIODS // 2 for n in releases(out))
    assert s["phases"] > (N_RESETS + 1) * (RUN_CKW_PERIODS - 6)


def test_an_asynchronously_reset_divider_is_caught(tmp_path):
    out = run_bench(tmp_path, CASES / "bbtx_clk_div_async.sv")
    s = summary(out)
    assert s["runts"] > 0 and s["shortest"] < CKW_PERIOD_PS
    runts = [int(n) for n in re.findall(r"^PHASE \d+ 1 (\d+)$", out, re.M)]
    assert len(runts) == s["runts"]                # every runt is a cut high phase
    assert all(0 < n < CKW_PERIOD_PS for n in runts)
