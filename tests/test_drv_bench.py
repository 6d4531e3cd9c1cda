"""The driver bench's own computations on synthetic inputs, and its output-impedance procedure on a
plain resistor network in place of the driver (a tiny ngspice run)."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches.blocks import drv_bench
from bandboost import spice

UI = drv_bench.UI


def test_boost_windows_hold_whole_periods_inside_their_parts():
    p = drv_bench.boost_pattern()
    t0 = 123e-12
    lf, hf = drv_bench.boost_windows(t0, p)
    f_lf, f_hf = 1 / (32 * UI), 1 / (2 * UI)
    assert (lf[1] - lf[0]) * f_lf == pytest.approx(drv_bench.LF_PERIODS, abs=1e-9)
    assert (hf[1] - hf[0]) * f_hf == pytest.approx(16.0, abs=1e-9)
    bits = np.array(p.bits)
    i_lf = slice(round((lf[0] - t0) / UI), round((lf[1] - t0) / UI))
    i_hf = slice(round((hf[0] - t0) / UI), round((hf[1] - t0) / UI))
    # the low-frequency window is whole periods of 16 ones then 16 zeros (LF_PERIODS), each after a
    # period of the same bits (the first period settles), the other 1010 throughout
    assert list(bits[i_lf]) == ([1] * 16 + [0] * 16) * drv_bench.LF_PERIODS
    assert list(bits[i_lf.start - 32:i_lf.start]) == [1] * 16 + [0] * 16
    assert list(bits[i_hf]) == [1, 0] * 16
    # the edges of the step responses: 16 zeros before the rise, 16 ones before the fall
    assert list(bits[p.rise - 16:p.rise + 1]) == [0] * 16 + [1]
    assert list(bits[p.fall - 16:p.fall + 1]) == [1] * 16 + [0]
    assert p.ones_end == p.fall and list(bits[p.zeros_end - 16:p.zeros_end]) == [0] * 16
    # the step window (4 UI before, 15 after) holds no other edge
    assert len(set(bits[p.rise - 4:p.rise])) == 1 and len(set(bits[p.rise:p.rise + 15])) == 1


def test_mux_data_sources_put_bit_4m_plus_k_on_qk():
    bits = [0, 1, 0, 1] + [1, 1, 0, 0] + [0, 0, 0, 1]
    text = drv_bench.mux_data_sources(bits, vdd_token="V")
    q = {}
    for k in range(4):
        body = text.split(f"vq{k} qg{k} 0 PWL(")[1].split(")")[0].replace("+", " ").split()
        q[k] = list(zip(map(float, body[0::2]), body[1::2]))
    t1 = drv_bench.TCK0 + drv_bench.PERIOD + drv_bench.CLOCK_PATH_DELAY + drv_bench.C2Q  # word 1's launch
    t2 = t1 + drv_bench.PERIOD
    e = drv_bench.Q_EDGE / 2
    # q0 carries bits 0, 4, 8 = 0, 1, 0; q1 bits 1, 5, 9 = 1, 1, 0; q3 bits 3, 7, 11 = 1, 0, 1
    assert [lvl for _, lvl in q[0]] == ["0", "0", "V", "V", "0"]
    assert [t for t, _ in q[0]] == pytest.approx([0.0, t1 - e, t1 + e, t2 - e, t2 + e], abs=1e-15)
    assert [lvl for _, lvl in q[1]] == ["V", "V", "0"]
    assert [t for t, _ in q[1]] == pytest.approx([0.0, t2 - e, t2 + e], abs=1e-15)
    assert [lvl for _, lvl in q[3]] == ["V", "V", "0", "0", "V"]
    with pytest.raises(ValueError):
        drv_bench.mux_data_sources([0, 1, 0])  # not whole words
    with pytest.raises(ValueError):
        drv_bench.mux_data_sources([0, 1, 2, 1])


def synthetic_zout_figures(z: dict, vdd=0.7, delta=2e-4, rfar=50.0):
    """drv_zout's printed points for pads of known Zout (ohm), each pad at vdd - 5 mV, the far end
    of rfar to vdd: v = v0 - Z_total * i_src with Z_total = Z || rfar."""
    figs = {}
    for (c, s, p), zo in z.items():
        zt = zo * rfar / (zo + rfar)
        for sg, i in (("plus", delta), ("minus", -delta)):
            v = vdd - 5e-3 - zt * i
            figs |= {f"zr_{c}_{s}_{p}_{sg}_v": v, f"zr_{c}_{s}_{p}_{sg}_isrc": i,
                     f"zr_{c}_{s}_{p}_{sg}_ifar": (v - vdd) / rfar}
    return figs


def test_zout_from_figures_keeps_pads_and_states_apart():
    z = {(4, "one", "p"): 49.0, (4, "one", "n"): 47.5, (4, "zero", "p"): 47.4, (4, "zero", "n"): 49.1}
    got = drv_bench.zout_from_figures(synthetic_zout_figures(z), [4])
    assert got == pytest.approx(z, rel=1e-9)
    figs = synthetic_zout_figures(z)
    del figs["zr_4_zero_n_minus_ifar"]
    with pytest.raises(spice.SpiceError, match="zr_4_zero_n_minus_ifar"):
        drv_bench.zout_from_figures(figs, [4])


RESISTOR_DUT = """* a plain resistor network in place of tx_drv: each pad a termination and a sink to vss
Rtp pad_p vdd_t 50
Rsp pad_p 0 1k
Rtn pad_n vdd_t 56
Rsn pad_n 0 820"""


def test_zout_procedure_on_a_resistor_network(tmp_path):
    """The same deck and computation as the driver's, with resistors for the driver: each pad must
    read its own resistance, 50 || 1000 = 47.62 and 56 || 820 = 52.42 ohm, in both data states."""
    folder = spice.prepare(tmp_path / "zout", "tt", [])
    spice.place_deck(folder, "drv_zout.sp", drv_bench.zout_deck(16, [0, 5], dut=RESISTOR_DUT, includes="", pad_load=""))
    log = spice.run(folder, "drv_zout.sp", timeout_s=120, expect=["drv_zout_done"])
    z = drv_bench.zout_from_figures(spice.figures(log), [0, 5])
    # echo prints 6 significant digits: about 1e-6 V on the 9.5 mV step, 0.01 ohm
    for c in (0, 5):
        for s in ("one", "zero"):
            assert z[(c, s, "p")] == pytest.approx(50 * 1000 / 1050, abs=0.02)
            assert z[(c, s, "n")] == pytest.approx(56 * 820 / 876, abs=0.02)
    # the mask zcodes runs codes 0 and 5 alone, and every point of each
    figs = spice.figures(log)
    assert {int(k.split("_")[1]) for k in figs if k.startswith("zr_")} == {0, 5}
    assert sum(1 for k in figs if k.startswith("zr_")) == 2 * (2 * 2 + 2 * 2 * 3 * 2)  # codes x (inputs + pads x signs x values x states)



def test_zout_counts_the_pads_next_stage_in_the_pad(tmp_path):
    """The pads' next stage (in the benches the UI detector) draws a current that is neither the step
    source's nor the far end's: Zout is the block's and the load's together, the pad as the line sees
    it. Known answer: 10 kohm a pad to vss beside the resistor network, 50 || 1000 || 10000 = 45.45
    and 56 || 820 || 10000 = 50.17 ohm."""
    folder = spice.prepare(tmp_path / "zout", "tt", [])
    load = "Rlp pad_p 0 10k\nRln pad_n 0 10k"
    # every code (the mask 255, which ngspice's .csparam reads 2.8e-14 low)
    spice.place_deck(folder, "drv_zout.sp", drv_bench.zout_deck(16, range(8), dut=RESISTOR_DUT, includes="",
                                                                pad_load=load))
    log = spice.run(folder, "drv_zout.sp", timeout_s=120, expect=["drv_zout_done"])
    z = drv_bench.zout_from_figures(spice.figures(log), range(8))
    par = lambda *r: 1 / sum(1 / x for x in r)  # noqa: E731
    for c in range(8):
        for s in ("one", "zero"):
            assert z[(c, s, "p")] == pytest.approx(par(50, 1000, 10000), abs=0.02)
            assert z[(c, s, "n")] == pytest.approx(par(56, 820, 10000), abs=0.02)

def test_zout_mask_and_deck():
    assert drv_bench.zout_mask([0, 5]) == 33 and drv_bench.zout_mask([7]) == 128
    assert drv_bench.zout_mask(range(8)) == 255
    for bad in ([], [8], [-1], [2.0]):
        with pytest.raises(ValueError):
            drv_bench.zout_mask(bad)
    text = drv_bench.zout_deck(25, [6])
    assert re.findall(r"^\.param (.*)$", text, re.M)[1] == "tcode=25 zcodes=64 zdelta=0.0002"
    assert drv_bench.DRIVER_DUT in text and drv_bench.TX_DRV_INCLUDE in text
    assert re.search(r"^X1 .* tx_drv$", drv_bench.DRIVER_DUT, re.M)
    other = drv_bench.zout_deck(25, [6], dut=RESISTOR_DUT, includes="")
    start, end = drv_bench.ZOUT_DUT_MARKS
    block = other.split(start, 1)[1].split(end, 1)[0]
    assert RESISTOR_DUT in block and not re.search(r"^X", block, re.M)
    assert drv_bench.TX_DRV_INCLUDE not in other
    with pytest.raises(ValueError):
        drv_bench.zout_deck(32, [6])


# ---- the decks' run parameters ---------------------------------------------------------------------

def _eval_level(expr: str, name: str, value: float, vdd: float, **more) -> float:
    """A deck's level expression (the text inside {...}) evaluated in Python, floor as ngspice's."""
    return eval(expr, {"__builtins__": {}, "floor": math.floor, "vdd": vdd, name: value, **more})


@pytest.mark.parametrize("deck,param,width,prefix", [
    ("drv_boost.sp", "bcode", 3, "vb"), ("drv_boost.sp", "tcode", 5, "vc"),
    ("drv_prbs.sp", "bcode", 3, "vb"), ("drv_prbs.sp", "tcode", 5, "vc"),
    ("drv_cap.sp", "tcode", 5, "vc"), ("drv_op.sp", "tcode", 5, "vc"), ("drv_zout.sp", "tcode", 5, "vc")])
def test_code_lines_carry_each_codes_bits(deck, param, width, prefix):
    """Bit k of the code on line <prefix>k, for every code: a swapped or repeated bit fails."""
    text = (drv_bench.DECKS / deck).read_text()
    exprs = {int(k): e for k, e in re.findall(rf"^{prefix}(\d) \S+ 0 \{{(.*)\}}$", text, re.M)}
    assert sorted(exprs) == list(range(width))
    for code in range(2 ** width):
        for k, e in exprs.items():
            # a code read a hair off its integer (a .csparam of 255 reads 2.8e-14 low) keeps its bits
            for off in (0.0, -1e-9, 1e-9):
                want = 0.665 * ((code >> k) & 1)
                assert _eval_level(e, param, code + off, 0.665) == pytest.approx(want), (code, k, off)


def test_cap_deck_takes_the_data_state():
    text = (drv_bench.DECKS / "drv_cap.sp").read_text()
    for state, (hi_p, hi_n) in (("one", (True, False)), ("zero", (False, True))):
        params = drv_bench.cap_params(25, state)
        assert drv_bench.deck_text("drv_cap.sp", params).count(f"tcode=25 data={params['data']} in_swing=0.3") == 1
        for src in ("vinp", "vdip", "vcip", "vinn", "vdin", "vcin"):
            expr = re.search(rf"^{src} \S+ 0 (?:dc )?\{{(.*?)\}}", text, re.M).group(1)
            v = _eval_level(expr, "data", params["data"], 0.665, in_swing=params["in_swing"])
            high = hi_p if src.endswith("p") else hi_n
            assert v == pytest.approx(0.665 if high else 0.365), (state, src)
    with pytest.raises(ValueError):
        drv_bench.cap_params(25, "high")


DECK = """* a deck of run parameters
.param code=3 tstop=1n
.csparam tstop={tstop}
v1 a 0 {code}
r1 a 0 1k
.control
op
let x = v(a)
echo "va = $&x"
echo "ts = $&tstop"
.endc
.end
"""


def test_run_values_stand_over_the_decks_own(tmp_path):
    """ngspice takes the later .param line: the run's values, in an instance line and in the control
    section (.csparam), not the deck's."""
    text = drv_bench.with_params(DECK, {"tstop": "2.5n", "code": 6})
    lines = re.findall(r"^\.param (.*)$", text, re.M)
    assert lines == ["code=3 tstop=1n", "code=6 tstop=2.5n"]  # the deck's order
    folder = spice.prepare(tmp_path / "p", "tt", [])
    spice.place_deck(folder, "p.sp", text)
    figs = spice.figures(spice.run(folder, "p.sp", timeout_s=60, expect=["va", "ts"]))
    assert figs["va"] == pytest.approx(6.0) and figs["ts"] == pytest.approx(2.5e-9)


def test_run_parameters_refused():
    with pytest.raises(ValueError, match="no run parameter nope"):
        drv_bench.with_params(DECK, {"code": 1, "tstop": "1n", "nope": 2})
    with pytest.raises(ValueError, match="tstop is left unset"):
        drv_bench.with_params(DECK, {"code": 1})
    with pytest.raises(ValueError, match="2 .param lines"):
        drv_bench.with_params(DECK + ".param x=1\n", {"code": 1, "tstop": "1n"})
    with pytest.raises(ValueError, match="0 .param lines"):
        drv_bench.with_params(DECK.replace(".param", "* param"), {"code": 1, "tstop": "1n"})
    with pytest.raises(ValueError, match="name=value"):
        drv_bench.with_params(DECK.replace("tstop=1n", "tstop = 1n"), {"code": 1, "tstop": "1n"})
    for bad in ("1n; x", float("nan"), None, "{vdd}"):
        with pytest.raises(ValueError):
            drv_bench.with_params(DECK, {"code": 1, "tstop": bad})
    assert drv_bench.param_text(0.000200000001) == "0.000200000001" and drv_bench.param_text(7) == "7"


@pytest.mark.parametrize("deck", ["drv_boost.sp", "drv_prbs.sp", "drv_cap.sp", "drv_op.sp", "drv_zout.sp"])
def test_decks_carry_no_token(deck):
    """Every value a run sets is a run parameter: no @TOKEN@ text is left in a deck."""
    text = (drv_bench.DECKS / deck).read_text()
    assert not re.findall(r"@[A-Z0-9_]+@", text)
    drv_bench.run_parameters(text, deck)
    assert not re.findall(r"@[A-Z0-9_]+@", drv_bench.SER_PIN_DECK)


def tables(rl_one_worse: bool):
    codes = range(8)
    boost = {c: -2.0 + 1.2 * c for c in codes}
    swing = {c: 0.36 - 0.005 * c for c in codes}
    zout = {(c, s, p): 50.0 - 0.1 * c - (0.5 if p == "n" else 0) - (0.2 if s == "zero" else 0)
            for c in codes for s in drv_bench.STATES for p in drv_bench.PADS}
    lo, hi = (10.2, 10.9) if rl_one_worse else (10.9, 10.2)
    rl = {(c, s): (lo if s == "one" else hi) for c in codes for s in drv_bench.STATES}
    rl12 = {(c, s): 6.0 + (0.1 if s == "one" else 0.0) for c in codes for s in drv_bench.STATES}
    mode = {(c, s): -30.0 - c for c in codes for s in drv_bench.STATES}
    return boost, swing, zout, rl, rl12, mode


@pytest.mark.parametrize("rl_one_worse", [True, False])
def test_judged_figures_at_the_judged_code(rl_one_worse):
    figs = drv_bench.judged_figures(*tables(rl_one_worse), boost_code=3)
    assert figs["swing_mvppd"] == pytest.approx(345.0)
    assert figs["swing_mvppd_code_5"] == pytest.approx(335.0)
    assert "swing_mvppd_code_3" not in figs
    assert figs["zout_ohm"] == pytest.approx([49.7, 49.2, 49.5, 49.0])  # p one, n one, p zero, n zero
    assert figs["zout_ohm_code_6_n_zero"] == pytest.approx(50 - 0.6 - 0.5 - 0.2)
    assert figs["rl_db"] == 10.2  # the worse state, whichever it is
    assert figs["rl_12g5_db"] == 6.0
    assert figs["boost_low_db"] == -2.0 and figs["boost_high_db"] == pytest.approx(6.4)
    assert figs["boost_step_db"] == pytest.approx(1.2) and figs["boost_step_least_db"] == pytest.approx(1.2)
    assert figs["mode_conversion_db"] == -33.0


def test_judged_figures_refuse_a_missing_code():
    boost, swing, zout, rl, rl12, mode = tables(True)
    del zout[(3, "zero", "n")]
    with pytest.raises(KeyError):
        drv_bench.judged_figures(boost, swing, zout, rl, rl12, mode, boost_code=3)


@pytest.mark.parametrize("tmax", [0.0, -3e-12, float("nan"), 20e-12, "3p"])
def test_boost_setup_refuses_a_garbled_time_step(monkeypatch, tmax):
    monkeypatch.setattr(drv_bench, "ser_ck_pin", lambda folder, corner: 0.512)
    monkeypatch.setattr(drv_bench, "BOOST_TMAX", tmax)
    with pytest.raises(ValueError, match="largest time step"):
        drv_bench.boost_setup(Path("unused"), "tt", 5, 16)


def test_boost_setup_writes_the_time_step_it_is_given(monkeypatch):
    monkeypatch.setattr(drv_bench, "ser_ck_pin", lambda folder, corner: 0.512)
    for tmax, text in ((3e-12, "3p"), (2e-12, "2p"), (2.5e-12, "2.5p")):
        monkeypatch.setattr(drv_bench, "BOOST_TMAX", tmax)
        params, _ = drv_bench.boost_setup(Path("unused"), "tt", 5, 16)
        assert params["tmax"] == text


def test_boost_decks_carry_the_clock_path_and_the_measured_pin(monkeypatch):
    monkeypatch.setattr(drv_bench, "ser_ck_pin", lambda folder, corner: 0.512)
    pat = drv_bench.boost_pattern()
    for short in (False, True):
        params, extra = drv_bench.boost_setup(Path("unused"), "tt", 5, 16, short=short)
        text = drv_bench.deck_text("drv_boost.sp", params)
        # the run's values on a .param line after the deck's own: the pin, the codes, the end, the solver
        run_line = re.findall(r"^\.param (.*)$", text, re.M)[1].split()
        tstop = f"{drv_bench.boost_tstop(short) * 1e12:.1f}p"
        assert run_line == ["bcode=5", "tcode=16", "cser=0.5120", f"tstop={tstop}", "tmax=3p", "headroom=0",
                            "use_klu=1", "half=0"]
        assert re.search(r"^Cser ck0 0 \{cser\*1e-15\}$", text, re.M)
        # the largest time step is the run parameter tmax (3 ps), the 0.5 ps print step as before
        assert re.search(r"^tran 0\.5p \$&tstop 0 \$&tmax$", text, re.M)
        assert re.search(r"^\.csparam tmax=\{tmax\}$", text, re.M)
        assert re.search(r"^if use_klu > 0\.5\noption klu\nelse\noption sparse\nend$", text, re.M)
        # the four phases through clkbuf and dcc_dly (dcc), every trim at 16: t4 high, t0..t3 low
        assert re.search(r"^Xdcc ckin0 ckin90 ckin180 ckin270$", text, re.M)
        assert ".include $ROOT/circuits/dcc.sp" in text
        for phase in (0, 90, 180, 270):
            for b in range(5):
                level = "trim_hi" if b == 4 else "trim_lo"
                assert re.search(rf"^Rt{phase}_{b} {level} t{phase}_{b} 100$", text, re.M)
        # no phase is driven another way, and the clocks stay in exact quadrature
        assert not re.search(r"^Xcb", text, re.M)
        starts = [float(m) for m in re.findall(r"^Bck\d+\s+ckg\d+\s+0 V = \{vdd\}\*u\(time-([\d.]+)p\)", text, re.M)]
        assert starts == pytest.approx([192.5, 232.5, 272.5, 312.5])
        # a short run carries the whole pattern's sources: it is the full run's first part
        assert extra["drv_boost_data.spice"] == drv_bench.mux_data_sources(pat.bits)
    # the short run ends 6 UI after the last step window (the after-edge rise's, after the isolated
    # 0); the full run 6 UI after the pattern
    t_stream = drv_bench.TCK0 + drv_bench.PERIOD
    assert pat.short_end == pat.lone_zero + 1 + drv_bench.STEP_AFTER_UI
    assert drv_bench.boost_tstop(True) == pytest.approx(t_stream + (pat.short_end + 6) * UI)
    assert drv_bench.boost_tstop(False) == pytest.approx(t_stream + (len(pat.bits) + 6) * UI)
    assert drv_bench.boost_tstop(True) < 7.3e-9 < drv_bench.boost_tstop(False)


def test_a_short_run_is_served_by_a_full_run_of_the_same_codes(tmp_path, monkeypatch):
    marker = object()
    key = (str(tmp_path.resolve()), "tt", 3, 16, 0)
    monkeypatch.setitem(drv_bench._BOOST_MEMO, (key, False), marker)
    monkeypatch.setattr(drv_bench, "run", lambda *a, **k: pytest.fail("a run was started"))
    assert drv_bench.boost_run(tmp_path, "tt", 3, 16, short=True) is marker
    # but a full run is never served by a short one
    monkeypatch.delitem(drv_bench._BOOST_MEMO, (key, False))
    monkeypatch.setitem(drv_bench._BOOST_MEMO, (key, True), marker)
    monkeypatch.setattr(drv_bench, "ser_ck_pin", lambda folder, corner: 0.5)
    with pytest.raises(pytest.fail.Exception):
        drv_bench.boost_run(tmp_path, "tt", 3, 16, short=False)


def test_prbs_pattern_fills_whole_words():
    bits, sent = drv_bench.prbs_pattern()
    assert len(bits) % 4 == 0
    lead, tail = drv_bench.PULSE_LEAD, drv_bench.PULSE_TAIL
    assert bits[:lead] == [0] * lead and bits[lead] == 1 and bits[lead + 1:lead + 1 + tail] == [0] * tail
    assert bits[lead + 1 + tail:lead + 1 + tail + len(sent)] == [int(b) for b in sent]
    assert set(bits[lead + 1 + tail + len(sent):]) <= {0}


def test_bench_clock_expressions_are_the_quadrature_trapezoids():
    """drv_boost's clocks, evaluated as ngspice would (time in s, vdd 0.7 V): 0..vdd, 15 ps edges, 50 %
    rises of phase k at 200 ps + k*40 ps + m*160 ps, falls 80 ps after them, high between."""
    text = (drv_bench.DECKS / "drv_boost.sp").read_text()
    exprs = dict(re.findall(r"^Bck(\d+)\s+ckg\d+\s+0 V = (.*)$", text, re.M))
    assert sorted(map(int, exprs)) == [0, 90, 180, 270]
    t = np.arange(0.0, 2e-9, 0.25e-12)

    def value(expr: str) -> np.ndarray:
        py = re.sub(r"(\d+(?:\.\d+)?)p", r"(\1e-12)", expr.replace("{vdd}", "0.7"))
        return eval(py, {"time": t, "floor": np.floor, "u": lambda x: (x > 0).astype(float),  # noqa: S307
                         "min": np.minimum, "max": np.maximum})

    for k, phase in enumerate((0, 90, 180, 270)):
        v = value(exprs[str(phase)].strip())
        assert v.min() == pytest.approx(0.0) and v.max() == pytest.approx(0.7)
        s = v - 0.35
        rises = t[1:][(s[:-1] < 0) & (s[1:] >= 0)]
        falls = t[1:][(s[:-1] > 0) & (s[1:] <= 0)]
        want = 200e-12 + k * UI + drv_bench.PERIOD * np.arange(len(rises))
        assert len(rises) >= 11 and rises == pytest.approx(want, abs=0.3e-12)
        assert falls[:len(rises)] == pytest.approx(want[:len(falls)] + 80e-12, abs=0.3e-12)
        # 15 ps edges: 20 % to 80 % in 9 ps
        up = t[(v > 0.14) & (v < 0.56) & (t < 230e-12 + k * UI)]
        assert up.max() - up.min() == pytest.approx(9e-12, abs=0.6e-12)


def test_main_prints_the_cost_line_last(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(drv_bench, "op_points", lambda folder, corner, code, boost: dict(OP_FIGURES, drv_op_test=1.5))
    drv_bench.main(["op", "--term-code", "16", "--out", str(tmp_path), "--jobs", "1"])
    lines = capsys.readouterr().out.strip().splitlines()
    assert "drv_op_test = 1.5" in lines
    assert re.fullmatch(r"# cost: wall_s=\d+\.\d\d cpu_s=\d+\.\d\d", lines[-1]), lines[-1]
    with pytest.raises(SystemExit):
        drv_bench.main(["op", "--term-code", "16", "--out", str(tmp_path), "--jobs", "0"])


def test_a_boost_run_that_fails_under_klu_runs_again_on_the_sparse_solver(monkeypatch, tmp_path):
    from bandboost import spice

    monkeypatch.setattr(drv_bench, "ser_ck_pin", lambda folder, corner: 0.5)
    monkeypatch.setattr(drv_bench, "boost_analysis", lambda folder, code, vdd, short=False: ("read", folder))
    solvers = []

    def fake_run(folder, corner, name, params, expect, extra=None):
        solvers.append(params["use_klu"])
        if params["use_klu"] == 1:
            raise spice.SpiceError("timestep too small")
        return folder, ""
    monkeypatch.setattr(drv_bench, "run", fake_run)
    drv_bench._BOOST_MEMO.clear()
    assert drv_bench.boost_run(tmp_path, "tt", 3, 16, short=True)[0] == "read"
    assert solvers == [1, 0]

    def always_fails(folder, corner, name, params, expect, extra=None):
        raise spice.SpiceError(f"fails on {'klu' if params['use_klu'] else 'sparse'}")
    monkeypatch.setattr(drv_bench, "run", always_fails)
    drv_bench._BOOST_MEMO.clear()
    with pytest.raises(spice.SpiceError, match="sparse"):
        drv_bench.boost_run(tmp_path, "tt", 4, 16, short=True)
    drv_bench._BOOST_MEMO.clear()


# ---- the margins: headroom (drv_boost's probes), rest current and the swing with iref low --------

class FakeRaw:
    """A raw file's vectors by name (drv_boost's probes), for headroom_figures."""

    def __init__(self, vectors):
        self.vectors = vectors

    def vec(self, name):
        if name not in self.vectors:
            raise KeyError(name)
        return np.asarray(self.vectors[name], dtype=complex)


def probe_vectors(t):
    """drv_boost's probe vectors with known answers: the DC pair switching each 100 ps (on side 30 mV
    above Vdsat, off side -0.2 V), stage 3's pair 10 mV below Vdsat while on for the first 20 ps of
    each half, tails at fixed margins, pads 0.5 +- 0.15 V and a common mode of 20 mVpp."""
    on = (np.floor(t / 100e-12) % 2) == 0
    one, off = np.ones(t.size), np.zeros(t.size)
    v = {}
    for a, b, m_on in (("dc1", "dc2", 0.03), ("p3a", "p3b", 0.05)):
        v[f"hd_{a}_vdsat"] = v[f"hd_{b}_vdsat"] = 0.2 * one
        v[f"hd_{a}_vds"] = np.where(on, 0.2 + m_on, 0.0)
        v[f"hd_{b}_vds"] = np.where(on, 0.0, 0.2 + m_on)
        v[f"hd_{a}_ids"] = np.where(on, 6e-3, 1e-5)
        v[f"hd_{b}_ids"] = np.where(on, 1e-5, 6e-3)
    early = (t % 100e-12) < 20e-12
    v["hd_p3a_vds"] = np.where(on, np.where(early, 0.19, 0.25), 0.0)
    for stem, m in (("pt1", -0.06), ("pt2", -0.063), ("pt3", -0.07), ("mxt", -0.058), ("dct", 0.04)):
        v[f"hd_{stem}_vdsat"] = 0.25 * one
        v[f"hd_{stem}_vds"] = (0.25 + m) * one + 0.01 * (1 + np.sin(2 * np.pi * t / 80e-12))
    cm = 0.5 + 0.01 * np.sin(2 * np.pi * t / 160e-12)
    v["v(pad_p)"] = cm + np.where(on, 0.15, -0.15) + off
    v["v(pad_n)"] = cm - np.where(on, 0.15, -0.15)
    return v


def test_headroom_figures_known_answers():
    t = np.linspace(0, 1.6e-9, 16001)
    figs = drv_bench.headroom_figures(FakeRaw(probe_vectors(t)), t, (0.1e-9, 1.5e-9))
    # the on side's least, not the off side's -0.2 V; 1e-6 mV is far inside a factor of 2
    assert figs["headroom_dc_pair_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figs["headroom_dc_pair_below_pct"] == 0.0
    # stage 3: -10 mV for 20 ps of each 100 ps half in which a is on (half the time): 10 % of the window
    assert figs["headroom_predrv3_pair_mv"] == pytest.approx(-10.0, abs=1e-6)
    assert figs["headroom_predrv3_pair_below_pct"] == pytest.approx(10.0, abs=0.2)
    for name, m in (("predrv1", -60), ("predrv2", -63), ("predrv3", -70), ("mux4", -58), ("dcdrv", 40)):
        assert figs[f"headroom_tail_{name}_mv"] == pytest.approx(m, abs=1e-3), name
    assert figs["pad_low_v"] == pytest.approx(0.34, abs=1e-6)
    assert figs["pad_cm_mvpp"] == pytest.approx(20.0, abs=1e-3)


def test_headroom_figures_refuse_a_missing_probe():
    t = np.linspace(0, 1.6e-9, 1601)
    vectors = probe_vectors(t)
    del vectors["hd_mxt_vdsat"]
    with pytest.raises(KeyError):
        drv_bench.headroom_figures(FakeRaw(vectors), t, (0.1e-9, 1.5e-9))
    vectors = probe_vectors(t)
    vectors["hd_dc1_ids"] = vectors["hd_dc1_ids"][:-3]
    with pytest.raises(ValueError):
        drv_bench.headroom_figures(FakeRaw(vectors), t, (0.1e-9, 1.5e-9))


def test_the_deck_probes_every_device_of_the_tables():
    deck = (drv_bench.DECKS / "drv_boost.sp").read_text()
    stems = list(drv_bench.HEADROOM_TAILS.values()) + [x for ab in drv_bench.HEADROOM_PAIRS.values() for x in ab]
    write = deck.split("write drv_headroom.raw")[1].split("end")[0]
    for stem in stems:
        for q in ("vds", "vdsat"):
            assert f"let hd_{stem}_{q} = " in deck and f"hd_{stem}_{q}" in write, (stem, q)
    for a, b in drv_bench.HEADROOM_PAIRS.values():
        assert f"hd_{a}_ids" in write and f"hd_{b}_ids" in write
    # every vdssat read is saved before the run
    saved = " ".join(line for line in deck.splitlines() if line.startswith("save "))
    for dev in re.findall(r"(@n\.[\w.]+\[vdssat\])", deck):
        assert dev in saved, dev


def test_only_full_runs_at_the_headroom_codes_carry_the_probes(monkeypatch, tmp_path):
    monkeypatch.setattr(drv_bench, "ser_ck_pin", lambda folder, corner: 0.5)
    for code in drv_bench.CODES:
        for short in (False, True):
            params, _ = drv_bench.boost_setup(tmp_path, "tt", code, 16, short)
            want = 1 if code in drv_bench.HEADROOM_CODES and not short else 0
            assert params["headroom"] == want, (code, short)


def test_headroom_table_takes_code_7_unsuffixed_and_refuses_a_short_run():
    def row(code, short=False, headroom=None):
        return drv_bench.BoostRun(code=code, boost_db=1.0, a_hf_v=0.1, a_lf_v=0.1, swing_v=0.3, step=None,
                                  gate_ratio=1.0, pre_pp_v=0.3, power_w={}, short=short,
                                  headroom={"pad_low_v": 0.1 * code + 0.1} if headroom is None else headroom)
    out = drv_bench.headroom_table({0: row(0), 7: row(7)})
    assert out == {"pad_low_v_code_0": pytest.approx(0.1), "pad_low_v": pytest.approx(0.8)}
    with pytest.raises(ValueError):
        drv_bench.headroom_table({0: row(0), 7: row(7, short=True)})
    with pytest.raises(ValueError):
        drv_bench.headroom_table({0: row(0), 7: row(7, headroom={})})


OP_FIGURES = {"drv_op_i_bst_padn_ma_7": 1.2, "drv_op_i_bst_padp_ma_7": 1.3, "drv_op_i_dc_tail_ma_7": 6.25,
              "drv_op_judged_vd_one_v_iref_100": 0.154, "drv_op_judged_vd_zero_v_iref_100": -0.153,
              "drv_op_judged_vd_one_v_iref_95": 0.147, "drv_op_judged_vd_zero_v_iref_95": -0.146}


def test_rest_and_reference_figures_known_answers_and_refusals():
    out = drv_bench.rest_and_reference_figures(OP_FIGURES, 7)
    assert out["booster_rest_ma"] == pytest.approx(2.5)
    assert out["booster_rest_pct_of_dc_tail"] == pytest.approx(40.0)
    assert out["swing_mvppd_dc_iref_nom"] == pytest.approx(307.0)
    assert out["swing_mvppd_iref_low"] == pytest.approx(293.0)
    assert out["swing_margin_mv_iref_low"] == pytest.approx(-7.0)
    # a figure missing from the run, or states swapped, is refused
    missing = dict(OP_FIGURES)
    del missing["drv_op_judged_vd_zero_v_iref_95"]
    with pytest.raises(spice.SpiceError):
        drv_bench.rest_and_reference_figures(missing, 7)
    swapped = dict(OP_FIGURES, drv_op_judged_vd_one_v_iref_95=-0.147, drv_op_judged_vd_zero_v_iref_95=0.146)
    with pytest.raises(ValueError):
        drv_bench.rest_and_reference_figures(swapped, 7)
    with pytest.raises(ValueError):
        drv_bench.rest_and_reference_figures(dict(OP_FIGURES, drv_op_i_dc_tail_ma_7=0.0), 7)


def test_op_deck_takes_the_judged_code_and_both_references():
    text = drv_bench.deck_text("drv_op.sp", {"tcode": 25, "jcode": 5})
    assert re.findall(r"^\.param (.*)$", text, re.M)[1] == "tcode=25 jcode=5"
    assert "alter vb0 dc = $&jb0" in text and "alter vb1 dc = $&jb1" in text and "alter vb2 dc = $&jb2" in text
    # jcode's bits, as the control section reads them: 5 = 101 (b0 and b2 high)
    levels = {m[0]: _eval_level(m[1], "jcode", 5, 0.665)
              for m in re.findall(r"^\.csparam (jb\d)=\{(.*)\}$", text, re.M)}
    assert levels == pytest.approx({"jb0": 0.665, "jb1": 0.0, "jb2": 0.665})
    assert "foreach iref " + " ".join(str(i) for i in drv_bench.OP_IREF_UA) in text


# ---- the wide nets' wire loads follow the rule in tx_drv's header ------------------------------------

def _subckt(cell):
    """(ports, device lines) of circuits/<cell>.sp's subcircuit."""
    text = (drv_bench.ROOT / "circuits" / f"{cell}.sp").read_text()
    lines, ports, body = [], None, False
    for line in text.splitlines():
        if line.lower().startswith(f".subckt {cell} "):
            ports, body = line.split()[2:], True
        elif line.lower().startswith(".ends"):
            body = False
        elif body and line and line[0] in "NnXxCc":
            lines.append(line.split())
    return ports, lines


def _fins_on(cell, net):
    """Fins of drain or gate on `net` inside a leaf cell (N lines: name drain gate source bulk ...)."""
    _, lines = _subckt(cell)
    total = 0
    for f in lines:
        if f[0][0] in "Nn" and net in (f[1], f[2]):
            total += int(re.search(r"nfin=(\d+)", " ".join(f)).group(1))
    return total


def _span_load_ff(fins):
    """The rule: area = fins x 27 nm x 54 nm / 0.5, span = 2 sqrt(area), 0.2 fF/um, at least 1 fF."""
    area_um2 = fins * 0.027 * 0.054 / 0.5
    return max(1.0, 0.2 * 2 * math.sqrt(area_um2))


def _wire_ff(cell, name):
    _, lines = _subckt(cell)
    for f in lines:
        if f[0] == name:
            return float(re.fullmatch(r"\{([\d.]+)f\*wire_scale\}", f[3]).group(1))
    raise AssertionError(f"{cell}: no {name}")


def test_wide_nets_carry_the_span_rule_load():
    ports, lines = _subckt("tx_drv")
    fins = {"ctap_p": 0, "pad_p": 0, "term_p": 0, "pre_p": 0}
    for f in lines:
        if f[0][0] not in "Xx":
            continue
        cell, nets = f[-1], f[1:-1]
        sub_ports, _ = _subckt(cell)
        for net in fins:
            for port, n in zip(sub_ports, nets):
                if n == net:
                    fins[net] += _fins_on(cell, port)
    # the counts the header gives (the drains on the T-coils' centre taps, pad_esd on the pads, no fins
    # on the terminations' ends), and the loads from the rule within 0.01 fF (its rounding)
    assert fins == {"ctap_p": 2828, "pad_p": 1760, "term_p": 0, "pre_p": 4160}
    for net, side in (("ctap", "p"), ("ctap", "n"), ("pad", "p"), ("pad", "n"), ("pre", "p"), ("pre", "n")):
        assert _wire_ff("tx_drv", f"Cw_{net}_{side}_span") == pytest.approx(_span_load_ff(fins[f"{net}_p"]), abs=0.01)
    assert not [f for f in lines if f[0].startswith("Cw_term")]
    # the decks that instance tx_drv's blocks one by one carry the same loads on the same nets
    for deck in ("drv_op.sp", "drv_prbs.sp"):
        text = (drv_bench.DECKS / deck).read_text()
        for net, side in (("ctap", "p"), ("ctap", "n"), ("pad", "p"), ("pad", "n"), ("pre", "p"), ("pre", "n")):
            m = re.search(rf"^Cw_{net}_{side}_span {net}_{side} 0 \{{([\d.]+)f\*wire_scale\}}$", text, re.M)
            assert m, (deck, net, side)
            assert float(m.group(1)) == _wire_ff("tx_drv", f"Cw_{net}_{side}_span")
    g = _fins_on("booster", "g_p")
    assert g == _fins_on("booster", "g_n") == 2248
    for side in "pn":
        assert _wire_ff("booster", f"Cw_g_{side}_span") == pytest.approx(_span_load_ff(g), abs=0.01)
    # the rule's floor: a short net still carries a clock spine's 1 fF; a factor of 2 in fins is not lost
    assert _span_load_ff(10) == 1.0
    assert _span_load_ff(4 * 2828) == pytest.approx(2 * _span_load_ff(2828), rel=1e-9)


# ---- the pads' next stage: the UI detector on every driver deck ----------------------------------------

@pytest.mark.parametrize("deck,pads", [
    ("drv_boost.sp", [("pad_p", "pad_n")]), ("drv_prbs.sp", [("pad_p", "pad_n")]),
    ("drv_op.sp", [("pad_p", "pad_n")]), ("drv_zout.sp", [("pad_p", "pad_n")]),
    ("drv_cap.sp", [(f"{c}_pad_p", f"{c}_pad_n") for c in "admc"])])
def test_every_driver_deck_carries_the_detector_on_its_pads(deck, pads):
    text = (drv_bench.DECKS / deck).read_text()
    assert text.count(".include $ROOT/circuits/pd_sense.sp") == 1
    assert "phase_det" not in text.replace("phase_det's", "")
    found = re.findall(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) vdd 0 pd_sense$", text, re.M)
    assert [(p, n) for _, p, n, _, _ in found] == pads
    # each output loaded by 3 fF for cmp's inputs, scaled with the corner's capacitance
    for name, _, _, out_p, out_n in found:
        for out, side in ((out_p, "sp"), (out_n, "sn")):
            assert re.search(rf"^C{re.escape(name)}_{side} {re.escape(out)} 0 \{{3f\*cap_scale\}}$", text, re.M), out


def test_pd_sense_ports_are_the_ones_the_decks_use():
    """pd_sense pad_p pad_n out_p out_n vdd vss (circuits/pd_sense.sp): the decks' instance order."""
    text = (drv_bench.ROOT / "circuits" / "pd_sense.sp").read_text()
    assert re.search(r"^\.subckt pd_sense pad_p pad_n out_p out_n vdd vss\s*$", text, re.M)
    assert "pd_sense" in drv_bench.CELLS and "cmp" not in drv_bench.CELLS and "pd_xor" not in drv_bench.CELLS
    for cell in drv_bench.CELLS:
        assert (drv_bench.ROOT / "circuits" / f"{cell}.sp").is_file(), cell


def test_zout_deck_leaves_the_detector_out_only_when_asked():
    text = drv_bench.zout_deck(25, [6])
    start, end = drv_bench.ZOUT_LOAD_MARKS
    block = text.split(start, 1)[1].split(end, 1)[0]
    assert re.search(r"^Xpdet pad_p pad_n pd_pe_sp pd_pe_sn vdd 0 pd_sense$", block, re.M)
    assert ".include $ROOT/circuits/pd_sense.sp" in block
    bare = drv_bench.zout_deck(25, [6], pad_load="")
    assert not bare.split(start, 1)[1].split(end, 1)[0].split("\n", 1)[1].strip()
    assert not re.search(r"^X\S+ .*pd_sense$", bare, re.M)


# ---- the T-coil on every deck that builds the driver's pads ---------------------------------------------

def _x_lines(text: str) -> dict[str, list[str]]:
    return {ln.split()[0]: ln.split()[1:] for ln in text.splitlines() if ln[:1] and ln[:1] in "Xx"}


@pytest.mark.parametrize("deck", ["drv_op.sp", "drv_prbs.sp"])
def test_decks_of_the_driver_blocks_one_by_one_wire_the_tcoil_as_tx_drv(deck):
    """drv_op and drv_prbs instance tx_drv's blocks one by one: the drains on the centre taps, the
    coil from the pad to the termination, pad_esd on the pad, as tx_drv (its own supplies aside)."""
    x = _x_lines((drv_bench.DECKS / deck).read_text())
    _, tx = _subckt("tx_drv")
    tx = {f[0]: f[1:] for f in tx if f[0][0] in "Xx"}
    for name in ("Xcoil_p", "Xcoil_n"):
        assert x[name] == [n if n != "vss" else "0" for n in tx[name]], (deck, name)
    for name, nets in (("Xdc", slice(3, 5)), ("Xbst", slice(7, 9)), ("Xterm_p", slice(0, 1)),
                       ("Xterm_n", slice(0, 1)), ("Xesd_p", slice(0, 1)), ("Xesd_n", slice(0, 1))):
        assert x[name][nets] == tx[name][nets], (deck, name)
        assert x[name][-1] == tx[name][-1]


def test_drv_cap_pads_alone_carry_the_tcoil():
    """drv_cap's C copy is tx_drv's pads without its drivers: the coil, its centre tap open, the
    termination on its far end, pad_esd and the detector on the pad."""
    x = _x_lines((drv_bench.DECKS / "drv_cap.sp").read_text())
    assert x["XCcp"] == ["c_pad_p", "c_ctap_p", "c_term_p", "0", "tcoil"]
    assert x["XCcn"] == ["c_pad_n", "c_ctap_n", "c_term_n", "0", "tcoil"]
    assert x["XCtp"][0] == "c_term_p" and x["XCtn"][0] == "c_term_n"
    assert x["XCep"][0] == "c_pad_p" and x["XCen"][0] == "c_pad_n"


def test_every_cell_list_of_a_driver_deck_holds_the_tcoil():
    """tx_drv instances tcoil: every bench that includes tx_drv asks for the cell (outside signoff,
    cells.spice holds the cells asked for), and signoff's configuration lists it for every bench."""
    import tomllib
    from benches import lane_deck
    from benches.blocks import pd_bench, ui_bench
    for cells in (drv_bench.CELLS, lane_deck.LANE_CELLS, ui_bench.LEAVES, pd_bench.DRIVER_LEAVES):
        assert "tcoil" in cells and "term" in cells
    conf = tomllib.loads((drv_bench.ROOT / "signoff" / "bandboost.toml").read_text())
    assert "tcoil" in conf["library"]["cells"]
    for bench in conf["bench"]:
        if "cell" in bench:
            assert "tcoil" in bench["cell"], bench["name"]


def test_supply_energy_figures_known_answer_and_refusals():
    from types import SimpleNamespace

    watts = {"vdd_cur": 12.5e-3, "far_cur": 5e-3, "mux_cur": 2.5e-3, "ck_cur": 1e-3, "bias_cur": 0.5e-3}
    row = SimpleNamespace(code=6, short=False, power_w=watts)
    out = drv_bench.supply_energy_figures(row)
    assert out["drv_energy_fj_vdd_cur"] == pytest.approx(500.0)  # 12.5 mW at 25 Gb/s
    assert out["drv_energy_fj_bias_cur"] == pytest.approx(20.0)
    assert set(out) == {f"drv_energy_fj_{n}" for n in drv_bench.SUPPLY_NAMES}
    with pytest.raises(ValueError):  # a short run carries no power
        drv_bench.supply_energy_figures(SimpleNamespace(code=6, short=True, power_w={}))
    for bad in ({k: v for k, v in watts.items() if k != "mux_cur"}, dict(watts, ck_cur=float("nan")),
                dict(watts, far_cur=-1e-3)):
        with pytest.raises(ValueError):
            drv_bench.supply_energy_figures(SimpleNamespace(code=6, short=False, power_w=bad))


def test_prbs_codes_are_the_judged_code_and_code_7():
    assert drv_bench.prbs_codes(6) == (6, 7)
    assert drv_bench.prbs_codes(5) == (5, 7)
    assert drv_bench.prbs_codes(7) == (7,)
    for bad in (-1, 8, 2.5, None):
        with pytest.raises(ValueError):
            drv_bench.prbs_codes(bad)
    # the judged code's SNDR is asked of a code the runs do not have: refused before any run
    with pytest.raises(ValueError, match="judged"):
        drv_bench.prbs_checks(Path("/nonexistent"), "ss", 25, (6, 7), judged_code=5)
