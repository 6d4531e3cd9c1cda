"""The boost deck's pin half (the half-rate mode's cut) as a run parameter: its deck text, its run
folders and its memo, and the refusal of a garbled level.

    python3 -m pytest -q tests/test_drv_boost_half.py
"""
from __future__ import annotations

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.blocks import drv_bench  # noqa: E402


@pytest.fixture
def pin(monkeypatch):
    monkeypatch.setattr(drv_bench, "ser_ck_pin", lambda folder, corner: 0.512)


@pytest.mark.parametrize("half", [0, 1])
def test_the_pin_is_a_static_bench_level_through_100_ohm(pin, half):
    params, extra = drv_bench.boost_setup(Path("unused"), "tt", 5, 16, short=True, half=half)
    assert params["half"] == half
    text = drv_bench.deck_text("drv_boost.sp", params)
    # the run's line sets it after the deck's own (whose standalone value is 0: 25 Gb/s)
    own, run_line = re.findall(r"^\.param (.*)$", text, re.M)
    assert "half=0" in own.split() and run_line.split()[-1] == f"half={half}"
    # the bench level vdd*half, through 100 ohm into the driver's pin, as the codes are fed
    assert re.search(r"^vhalf halfs 0 \{vdd\*half\}$", text, re.M)
    assert re.search(r"^Rhalf halfs half 100$", text, re.M)
    assert re.search(r"^Rb0 b0s b0 100$", text, re.M)
    x1 = re.search(r"^X1 (.*) tx_drv$", text, re.M).group(1).split()
    assert x1[10] == "half"  # tx_drv's pin after c4 (circuits/tx_drv.sp)
    # the pattern is the 25 Gb/s one at either level
    assert extra["drv_boost_data.spice"] == drv_bench.mux_data_sources(drv_bench.boost_pattern().bits)


def test_the_25g_runs_are_unchanged(pin):
    params, _ = drv_bench.boost_setup(Path("unused"), "tt", 5, 16)
    assert params["half"] == 0
    assert drv_bench.boost_folder_name(5, False) == "boost_5" and drv_bench.boost_folder_name(5, True) == "boost_short_5"


def test_the_mode_s_runs_have_folders_of_their_own():
    assert drv_bench.boost_folder_name(3, False, 1) == "boost_half_3"
    assert drv_bench.boost_folder_name(3, True, 1) == "boost_short_half_3"


@pytest.mark.parametrize("bad", [2, -1, 0.5, "1", True, None])
def test_a_garbled_level_is_refused(pin, bad):
    with pytest.raises(ValueError, match="half is 0 or 1"):
        drv_bench.boost_setup(Path("unused"), "tt", 5, 16, half=bad)
    with pytest.raises(ValueError, match="half is 0 or 1"):
        drv_bench.boost_folder_name(5, True, bad)


def test_neither_level_serves_the_other(tmp_path, monkeypatch, pin):
    ran = []
    monkeypatch.setattr(drv_bench, "_BOOST_MEMO", {})
    monkeypatch.setattr(drv_bench, "run", lambda folder, corner, name, params, expect, extra=None:
                        ran.append((Path(folder).name, params["half"])) or (folder, ""))
    monkeypatch.setattr(drv_bench, "boost_analysis", lambda folder, code, vdd, short=False:
                        SimpleNamespace(folder=Path(folder).name, short=short))
    full_low = drv_bench.boost_run(tmp_path, "tt", 4, 16, short=False)
    # a short run with the pin high is not served by the full run with it low
    short_high = drv_bench.boost_run(tmp_path, "tt", 4, 16, short=True, half=1)
    assert (full_low.folder, short_high.folder) == ("boost_4", "boost_short_half_4")
    # but a full run serves a short one of the same level, and each run is memoised
    full_high = drv_bench.boost_run(tmp_path, "tt", 4, 16, short=False, half=1)
    assert drv_bench.boost_run(tmp_path, "tt", 4, 16, short=True, half=1) is full_high
    assert drv_bench.boost_run(tmp_path, "tt", 4, 16, short=True) is full_low
    assert ran == [("boost_4", 0), ("boost_short_half_4", 1), ("boost_half_4", 1)]
