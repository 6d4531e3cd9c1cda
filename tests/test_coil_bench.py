"""The coil bench's own computations on synthetic inputs, its deck insertion on the driver bench's real
decks, and the coil block alone in a tiny ngspice AC run (passives only, well under a second).

    python3 -m pytest -q tests/test_coil_bench.py

Known answers: a differential load of 100 ohm in parallel with C has
  Zdd = 100 / (1 + j x),  x = 2 pi f 100 ohm C,  |Gamma| = x / sqrt(4 + x^2),
so RL = 8 dB (|Gamma| = 10^(-8/20)) falls at x8 = 2 |Gamma| / sqrt(1 - |Gamma|^2) (0.8681), that is at
f8 = x8 / (2 pi 100 ohm C): 13.82 GHz for 100 fF, 6.91 GHz for 200 fF (a factor of 2 apart).
"""
from __future__ import annotations

import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

from benches.blocks import coil_bench  # noqa: E402
from bandboost import measure, rawfile, spice  # noqa: E402

F = np.arange(1e8, 3e10 + 1, 5e7)  # drv_cap's sweep: 100 MHz to 30 GHz in 50 MHz steps


def rc_load(c_diff: float, f=F) -> SimpleNamespace:
    """A PadLoad-like load of 100 ohm || c_diff, driven +-0.5 V as drv_cap drives the pads."""
    zdd = 100.0 / (1 + 1j * 2 * np.pi * f * 100.0 * c_diff)
    vp, vn = np.full(f.size, 0.5 + 0j), np.full(f.size, -0.5 + 0j)
    i_d = (vp - vn) / zdd
    rl = measure.diff_return_loss_db(f, vp, vn, i_d, -i_d)
    return SimpleNamespace(f_hz=f, rl_db=rl)


def rl_of(c_diff: float, f: float) -> float:
    x = 2 * math.pi * f * 100.0 * c_diff
    return -20 * math.log10(x / math.sqrt(4 + x * x))


def f8(c_diff: float) -> float:
    g = 10 ** (-8 / 20)
    return 2 * g / math.sqrt(1 - g * g) / (2 * math.pi * 100.0 * c_diff)


# ---- band_edge_hz ----------------------------------------------------------------------------------

@pytest.mark.parametrize("c_diff", [100e-15, 200e-15])
def test_band_edge_of_a_known_rc_load(c_diff):
    load = rc_load(c_diff)
    f_from = 1e9 if c_diff > 150e-15 else 6.25e9
    edge = coil_bench.band_edge_hz(load.f_hz, load.rl_db, 8.0, f_from)
    # linear interpolation over a 50 MHz step of a smooth curve: well inside 5 MHz
    assert edge == pytest.approx(f8(c_diff), abs=5e6)


def test_band_edge_ends_of_the_range():
    load = rc_load(100e-15)
    # never below 3 dB in the sweep: the sweep's end; already below 8 dB at 20 GHz: f_from itself
    assert coil_bench.band_edge_hz(load.f_hz, load.rl_db, 1.0, 6.25e9) == pytest.approx(3e10)
    assert coil_bench.band_edge_hz(load.f_hz, load.rl_db, 8.0, 20e9) == pytest.approx(20e9)


def test_band_edge_refuses_garbled_input():
    load = rc_load(100e-15)
    bad = load.rl_db.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        coil_bench.band_edge_hz(load.f_hz, bad, 8.0, 6.25e9)
    with pytest.raises(ValueError):
        coil_bench.band_edge_hz(load.f_hz[::-1], load.rl_db, 8.0, 6.25e9)
    with pytest.raises(ValueError):
        coil_bench.band_edge_hz(load.f_hz, load.rl_db[:-1], 8.0, 6.25e9)
    with pytest.raises(ValueError):
        coil_bench.band_edge_hz(load.f_hz, load.rl_db, 8.0, 40e9)


# ---- rl_figures --------------------------------------------------------------------------------------

@pytest.mark.parametrize("one_worse", [True, False])
def test_rl_figures_take_the_worse_state_in_either_order(one_worse):
    c_worse, c_better = 120e-15, 60e-15
    loads = {"one": rc_load(c_worse if one_worse else c_better),
             "zero": rc_load(c_better if one_worse else c_worse)}
    figs = coil_bench.rl_figures(loads)
    # an RC load's RL falls with f: the band's worst is at 6.25 GHz, the upper band's at 12.5 GHz
    assert figs["rl_db"] == pytest.approx(rl_of(c_worse, 6.25e9), abs=1e-6)
    assert figs["rl_12g5_db"] == pytest.approx(rl_of(c_worse, 12.5e9), abs=1e-6)
    assert figs["rl_upper_db"] == pytest.approx(rl_of(c_worse, 12.5e9), abs=1e-6)
    assert figs["rl_8db_edge_ghz"] == pytest.approx(f8(c_worse) / 1e9, abs=5e-3)
    for name in ("rl_db", "rl_12g5_db", "rl_upper_db", "rl_8db_edge_ghz"):
        assert figs[f"{name}_state_is_one"] == (1.0 if one_worse else 0.0)
    # a factor of 2 in C is far outside these
    assert abs(rl_of(2 * c_worse, 12.5e9) - figs["rl_12g5_db"]) > 2


def test_rl_figures_refuse_a_missing_state_or_point():
    with pytest.raises(ValueError, match="zero"):
        coil_bench.rl_figures({"one": rc_load(100e-15)})
    f = np.arange(1e8, 3e10, 7e7)  # no point at 12.5 GHz
    with pytest.raises(ValueError, match="12.5 GHz"):
        coil_bench.rl_figures({"one": rc_load(100e-15, f), "zero": rc_load(100e-15, f)})


# ---- the deck insertion ------------------------------------------------------------------------------

def real_deck(name: str) -> str:
    return (coil_bench.DECKS / name).read_text()


@pytest.mark.parametrize("variant,master,include", [
    ("coil", "tx_drv_coil", ".include $ROOT/circuits/pad_coil.sp"),
    ("nocoil", "tx_drv_nocoil", ".subckt tx_drv_nocoil ")])
@pytest.mark.parametrize("name,instances", [("drv_cap.sp", 3), ("drv_boost.sp", 1)])
def test_coil_deck_swaps_every_driver_and_nothing_else(name, instances, variant, master, include):
    text = real_deck(name)
    out = coil_bench.coil_deck(text, variant)
    assert len(re.findall(rf"^X\S*\s.*\s{master}\s*$", out, re.M)) == instances
    assert not re.findall(r"^X\S*\s.*\stx_drv\s*$", out, re.M)
    # the variant's definition follows tx_drv's include, once
    assert out.count(include) == 1
    assert out.index(coil_bench.TX_DRV_INCLUDE) < out.index(include)
    # every other line is the driver bench's own
    added = coil_bench.coil_includes(variant).splitlines()
    strip = [ln for ln in out.splitlines() if ln not in added and not re.match(rf"^X\S*\s.*\s{master}\s*$", ln)]
    assert strip == [ln for ln in text.splitlines() if not re.match(r"^X\S*\s.*\stx_drv\s*$", ln)]


def test_coil_deck_refuses_a_deck_it_cannot_change():
    text = real_deck("drv_boost.sp")
    with pytest.raises(ValueError, match="include"):
        coil_bench.coil_deck(text.replace(coil_bench.TX_DRV_INCLUDE, ""))
    with pytest.raises(ValueError, match="no instance"):
        coil_bench.coil_deck(re.sub(r"\stx_drv\s*$", " other", text, flags=re.M))
    with pytest.raises(ValueError):
        coil_bench.variant_deck(text, "base")
    with pytest.raises(ValueError):
        coil_bench.coil_deck(text, "tcoil")  # the built driver is tx_drv itself: nothing to swap
    assert coil_bench.variant_deck(text, "tcoil") == text


def _ports(text: str, name: str) -> list[str]:
    m = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    assert m, f"no .subckt {name}"
    return m.group(1).split()


def _instances(text: str, name: str) -> dict[str, list[str]]:
    """{instance: nets and master} of the subcircuit `name` in text."""
    body = text.split(f".subckt {name} ", 1)[1].split(".ends", 1)[0]
    return {ln.split()[0]: ln.split()[1:] for ln in body.splitlines()[1:] if ln[:1] and ln[:1] in "XxVv"}


def test_coil_variants_keep_tx_drv_ports():
    tx = _ports((ROOT / "circuits" / "tx_drv.sp").read_text(), "tx_drv")
    assert _ports((ROOT / "circuits" / "tx_drv_coil.sp").read_text(), "tx_drv_coil") == tx
    assert _ports(coil_bench.NOCOIL_SUBCKT, "tx_drv_nocoil") == tx
    assert not (ROOT / "circuits" / "tx_drv_tcoil.sp").exists()


def test_tx_drv_carries_the_tcoil_and_the_variants_do_not():
    """tx_drv: the drains on the centre taps, the terminations on the far ends, pad_esd on the pads;
    the no-coil variant: everything on one node a side, joined to the pad; every variant names its
    drains' node ctap_p / ctap_n (drv_boost's headroom probes read x1.ctap_p and x1.ctap_n)."""
    x = _instances((ROOT / "circuits" / "tx_drv.sp").read_text(), "tx_drv")
    assert x["Xcoil_p"] == ["pad_p", "ctap_p", "term_p", "vss", "tcoil"]
    assert x["Xcoil_n"] == ["pad_n", "ctap_n", "term_n", "vss", "tcoil"]
    assert x["Xdc"][3:5] == ["ctap_p", "ctap_n"] and x["Xbst"][7:9] == ["ctap_p", "ctap_n"]
    assert x["Xterm_p"][0] == "term_p" and x["Xterm_n"][0] == "term_n"
    assert x["Xesd_p"][0] == "pad_p" and x["Xesd_n"][0] == "pad_n"
    n = _instances(coil_bench.NOCOIL_SUBCKT, "tx_drv_nocoil")
    assert not any(v[-1] == "tcoil" for v in n.values())
    assert n["Xdc"][3:5] == ["ctap_p", "ctap_n"] and n["Xterm_p"][0] == "ctap_p" and n["Xesd_n"][0] == "ctap_n"
    assert n["Vj_p"][:2] == ["ctap_p", "pad_p"] and n["Vj_n"][:2] == ["ctap_n", "pad_n"]
    c = _instances((ROOT / "circuits" / "tx_drv_coil.sp").read_text(), "tx_drv_coil")
    assert c["Xdc"][3:5] == ["ctap_p", "ctap_n"] and c["Xcoil_p"] == ["ctap_p", "pad_p", "vss", "pad_coil"]
    boost = real_deck("drv_boost.sp")
    assert "v(x1.ctap_n) - v(x1.xdc.tail)" in boost and "v(x1.ctap_p) - v(x1.xdc.tail)" in boost


# ---- the coil alone (ngspice, passives only) -----------------------------------------------------------

COIL_AC = """* pad_coil alone: drv driven by 1 V AC, pad held at AC ground by a 0 V source
.include header.spice
.include {coil}
vsrc drv 0 dc 0 ac 1
vpad pad 0 dc 0
X1 drv pad 0 pad_coil
.control
ac lin 3 1e6 12.5e9
let iin = -i(vsrc)
write coil_ac.raw iin v(drv)
echo "coil_ac_done = 1"
.endc
.end
"""


@pytest.mark.parametrize("corner,res_scale,cap_scale", [("tt", 1.0, 1.0), ("ss", 1.15, 1.1)])
def test_pad_coil_series_arm_has_its_stated_resistance_inductance_and_q(tmp_path, corner, res_scale, cap_scale):
    """With pad at AC ground, Y_in = 1 / Z_s + j w (C_w + C_sub_d); the header's figures: R_dc 0.8 ohm
    x res_scale (the 1 MHz resistance), L 0.45 nH and Q at 12.5 GHz 9.4 at tt, 8.1 at ss."""
    folder = spice.prepare(tmp_path / corner, corner, [])
    spice.place_deck(folder, "coil_ac.sp", COIL_AC.format(coil=ROOT / "circuits" / "pad_coil.sp"))
    spice.run(folder, "coil_ac.sp", timeout_s=60, expect=["coil_ac_done"])
    raw = rawfile.read(folder / "coil_ac.raw")
    f = raw.freq
    y = raw.vec("i(iin)") / raw.vec("v(drv)")
    zs = 1 / (y - 1j * 2 * np.pi * f * 7e-15 * cap_scale)
    assert f[0] == pytest.approx(1e6) and f[-1] == pytest.approx(12.5e9)
    assert zs[0].real == pytest.approx(0.8 * res_scale, rel=0.01)
    w = 2 * np.pi * f[-1]
    assert zs[-1].imag / w == pytest.approx(0.45e-9, rel=0.03)
    q = zs[-1].imag / zs[-1].real
    # the header's Q: 9.35 at tt; 8.1 at ss, where the metal's resistance (res_scale) lowers it
    assert q == pytest.approx({"tt": 9.35, "ss": 8.1}[corner], abs=0.1)


TCOIL_AC = """* tcoil alone: pad driven by 1 V AC, term held at AC ground by a 0 V source, the centre tap open
.include header.spice
.include {coil}
vsrc pad 0 dc 0 ac 1
vterm term 0 dc 0
X1 pad ctap term 0 tcoil
.control
ac lin 3 1e6 12.5e9
let iin = -i(vsrc)
write tcoil_ac.raw iin v(pad)
echo "tcoil_ac_done = 1"
.endc
.end
"""


def test_tcoil_end_to_end_has_its_stated_resistance_inductance_and_q(tmp_path):
    """Centre tap open, term at AC ground: Y_in = 1 / Z_end + j w (Cb + C_sub_p) (the centre tap's
    2 fF, about 6 kohm at 12.5 GHz against 35 ohm, moves Z_end by under 1 %). The header's figures at
    tt: R_dc 0.8 ohm end to end, L = La + Lb + 2 k sqrt(La Lb) = 0.525 nH, Q = 9.8 at 12.5 GHz; a
    coupling of the wrong sign would read 0.175 nH."""
    folder = spice.prepare(tmp_path / "tt", "tt", [])
    spice.place_deck(folder, "tcoil_ac.sp", TCOIL_AC.format(coil=ROOT / "circuits" / "tcoil.sp"))
    spice.run(folder, "tcoil_ac.sp", timeout_s=60, expect=["tcoil_ac_done"])
    raw = rawfile.read(folder / "tcoil_ac.raw")
    f = raw.freq
    y = raw.vec("i(iin)") / raw.vec("v(pad)")
    z = 1 / (y - 1j * 2 * np.pi * f * 8e-15)
    assert f[-1] == pytest.approx(12.5e9)
    assert z[0].real == pytest.approx(0.8, rel=0.01)
    assert z[-1].imag / (2 * np.pi * f[-1]) == pytest.approx(0.525e-9, rel=0.02)
    assert z[-1].imag / z[-1].real == pytest.approx(9.8, abs=0.2)
