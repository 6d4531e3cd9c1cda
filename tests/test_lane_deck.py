"""Quick tests of the whole-lane deck (benches/lane_deck.py): its text (every XSPICE delay and edge
set, the bench's source impedances, bandboost_tx's ports in their order, trims driven by their
bits), the words the RTL sends through the bench's wrapper against bandboost.prbs (one Icarus
compile), and its refusals. No ngspice runs here."""
import os
import re
from pathlib import Path

import numpy as np
import pytest

from bandboost import prbs

ROOT = Path(__file__).resolve().parent.parent

from benches import lane_deck as ld  # noqa: E402

# bandboost_tx's ports in the order of the block page's contract (typed in, not taken from the deck)
CONTRACT_PORTS = (
    [f"d{k}" for k in range(16)] + ["ckw", "c0", "c1", "c2", "c3", "c4", "b0", "b1", "b2", "idle", "half",
                                     "ckin0", "ckin90", "ckin180", "ckin270"]
    + [f"t0_{k}" for k in range(5)] + [f"t90_{k}" for k in range(5)]
    + [f"t180_{k}" for k in range(5)] + [f"t270_{k}" for k in range(5)]
    + ["pe_strobe", "pe", "iref", "rref", "cal_en", "cal_strobe", "cal", "pad_p", "pad_n",
       "vdd", "vss"]
)


def setup(**kw):
    args = dict(term_code=21, boost_code=5, tstop_s=12e-9)
    args.update(kw)
    return ld.LaneSetup(**args)


def lines_of(text):
    """The deck's element lines, continuation lines joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def element(text, name):
    found = [ln.split() for ln in lines_of(text) if ln.split() and ln.split()[0].lower() == name.lower()]
    assert len(found) == 1, f"{name}: {len(found)} lines"
    return found[0]


def si(value: str) -> float:
    """A SPICE number with an optional scale suffix (p, n, f, k)."""
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", value.lower())
    assert m, value
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}[m.group(2)]
    return float(m.group(1)) * scale


def models(text):
    """{model name: (type, {param: text})} of the deck's .model lines."""
    out = {}
    for ln in lines_of(text):
        m = re.match(r"\.model\s+(\S+)\s+(\w+)\s*\((.*)\)\s*$", ln, re.IGNORECASE)
        if m:
            params = dict(re.findall(r"(\w+)\s*=\s*(\"[^\"]*\"|\[[^\]]*\]|\{[^}]*\}|\S+)", m.group(3)))
            out[m.group(1)] = (m.group(2).lower(), params)
    return out


# ---------------------------------------------------------------- deck text

def test_every_xspice_delay_and_edge_is_set():
    text = ld.lane_deck(setup())
    mods = models(text)
    # every A device's model is defined here, and of a type whose delays this test knows
    a_models = {ln.split()[-1] for ln in lines_of(text) if ln[:1].lower() == "a"}
    assert a_models == set(mods), (a_models, set(mods))
    needed = {"adc_bridge": ("rise_delay", "fall_delay"), "dac_bridge": ("t_rise", "t_fall"), "d_cosim": ("delay",)}
    kinds = {kind for kind, _ in mods.values()}
    assert kinds == set(needed)
    for name, (kind, params) in mods.items():
        for p in needed[kind]:
            assert p in params, f"{name} ({kind}) leaves {p} at its 1 ns default"
    adc = next(p for k, p in mods.values() if k == "adc_bridge")
    dac = next(p for k, p in mods.values() if k == "dac_bridge")
    cos = next(p for k, p in mods.values() if k == "d_cosim")
    assert si(adc["rise_delay"]) == si(adc["fall_delay"]) == pytest.approx(1e-12)
    assert si(dac["t_rise"]) == si(dac["t_fall"]) == pytest.approx(30e-12)
    # the logic's clock-to-output: the adc_bridge's delay plus d_cosim's, 60 ps (not 1 ns, not 120 ps)
    assert si(adc["rise_delay"]) + si(cos["delay"]) == pytest.approx(60e-12)
    assert cos["simulation"] == '"ivlng"'
    assert cos["sim_args"].strip("[]").strip() == f'"{ld.LOGIC_VVP}"'
    assert dac["out_high"] == "{vdd}" and dac["out_low"] == "0"


def test_words_from_cosim_most_significant_node_first():
    text = ld.lane_deck(setup())
    joined = "\n".join(lines_of(text))
    cos_name = next(name for name, (kind, _) in models(text).items() if kind == "d_cosim")
    # one input vector (the pre-roll, then ckw, through the adc_bridge: the pre-roll is its most
    # significant bit, ck_i[1] of the wrapper), sixteen outputs listed d15 first (ivlng's order)
    adc = re.search(r"^a\S+\s+\[\s*ckpre\s+ckw\s*\]\s+\[\s*(\S+)\s+(\S+)\s*\]", joined, re.MULTILINE | re.IGNORECASE)
    assert adc
    cosim = re.search(r"^(a\S+)\s+\[\s*(\S+)\s+(\S+)\s*\]\s+\[([^\]]*)\]\s+" + cos_name + "$", joined, re.MULTILINE)
    assert cosim and (cosim.group(2), cosim.group(3)) == (adc.group(1), adc.group(2))
    cosim = re.search(r"^(a\S+)\s+\[([^\]]*)\]\s+\[([^\]]*)\]\s+" + cos_name + "$", joined, re.MULTILINE)
    assert cosim.group(3).split() == [f"w{k}" for k in range(15, -1, -1)]
    dac = re.search(r"^a\S+\s+\[([^\]]*)\]\s+\[([^\]]*)\]\s+dac_logic$", joined, re.MULTILINE)
    assert dac.group(1).split() == [f"w{k}" for k in range(16)]
    assert dac.group(2).split() == [f"dv{k}" for k in range(16)]
    # and no bench table of words is left
    assert "d_state" not in text and "words.in" not in text


def test_source_impedances_and_loads():
    text = ld.lane_deck(setup())
    for k in range(16):
        assert element(text, f"Rd{k}")[1:] == [f"dv{k}", f"d{k}", "100"]
    for name in ("ck0", "ck90", "ck180", "ck270"):
        r = element(text, f"R{name}")
        assert r[2] == f"ckin{name[2:]}" and r[3] == "100"
    for pin in ("pe_strobe", "cal_en", "cal_strobe", "half"):
        assert element(text, f"R{pin}")[1:] == ["0", pin, "100"]
    assert si(element(text, "Cpe")[3]) == pytest.approx(2e-15) and element(text, "Cpe")[1:3] == ["pe", "0"]
    assert si(element(text, "Cckw")[3]) == pytest.approx(2e-15)
    assert element(text, "Rpre")[1:] == ["ckpre_g", "ckpre", "100"]
    assert element(text, "Cckpre")[1:3] == ["ckpre", "0"] and si(element(text, "Cckpre")[3]) == pytest.approx(2e-15)
    assert element(text, "Rref")[1:] == ["rref", "0", "50"]


def test_lane_ports_in_contract_order():
    text = ld.lane_deck(setup())
    x = element(text, "Xtx")
    assert x[-1] == "bandboost_tx"
    assert x[1:-1] == [p if p != "vss" else "0" for p in CONTRACT_PORTS]
    # and the top's own .subckt line agrees
    sub = [ln.split() for ln in lines_of((ROOT / "circuits" / "bandboost_tx.sp").read_text())
           if ln.lower().startswith(".subckt bandboost_tx ")]
    assert len(sub) == 1 and sub[0][2:] == CONTRACT_PORTS
    for inc in ("dcc.sp", "phase_det.sp", "bandboost_tx.sp", "tx_drv.sp", "rcal.sp"):
        assert f".include $ROOT/circuits/{inc}" in text


@pytest.mark.parametrize("trims", [(0, 31, 5, 26), (26, 5, 31, 0)])
def test_trims_driven_by_their_bits(trims):
    text = ld.lane_deck(setup(trims=trims))
    for phase, trim in zip((0, 90, 180, 270), trims):
        for k in range(5):
            r = element(text, f"Rt{phase}_{k}")
            assert r[2:] == [f"t{phase}_{k}", "100"]
            assert r[1] == ("vhi" if (trim >> k) & 1 else "0"), (phase, k, trim)


def test_codes_and_default_trims():
    text = ld.lane_deck(setup(term_code=0b10110, boost_code=0b011))
    assert [element(text, f"Rc{k}")[1] for k in range(5)] == ["0", "vhi", "vhi", "0", "vhi"]
    assert [element(text, f"Rb{k}")[1] for k in range(3)] == ["vhi", "vhi", "0"]
    text = ld.lane_deck(setup())  # mid-code 16 on every phase: only bit 4 high
    for phase in (0, 90, 180, 270):
        assert [element(text, f"Rt{phase}_{k}")[1] for k in range(5)] == ["0", "0", "0", "0", "vhi"]


def test_phase_errors_reach_the_clocks():
    text = ld.lane_deck(setup(phase_error_s=(0.0, 4e-12, 0.0, 4e-12)))
    assert ".param perr0=0 perr1=4e-12 perr2=0 perr3=4e-12" in text
    assert "+perr1+" in " ".join(element(text, "Vck90"))


def test_words_must_start_or_the_deck_fails():
    text = ld.lane_deck(setup())
    control = text[text.index(".control"):]
    assert re.search(r"^tran 0\.5p 1\.2e-08 0 2e-12$", control, re.MULTILINE)  # from the operating point, tmax 2 ps
    assert re.search(r"meas tran lane_first_word_s when v\(d0\)=\$&lane_vmid rise=1", control)
    ok = control.index("echo lane_deck_done = 1")
    cond = control.index(f"if lane_first_word_s < {ld.WORDS_BY_S:.6g}")
    assert cond < ok < control.index("else")


def test_solver_options():
    text = ld.lane_deck(setup())
    opts = [ln.lower() for ln in lines_of(text) if ln.lower().startswith(".options")]
    assert ".options klu" in opts and ".options method=trap" in opts and ".options rshunt=1e9" in opts
    assert ld.LaneSetup(term_code=1, boost_code=1, tstop_s=3e-9).tstep_max_s == 2e-12
    assert ".include $ROOT/benches/channel.sp" in text


def preroll_points(text):
    pwl = " ".join(element(text, "Vpre")[3:])
    m = re.fullmatch(r"PWL\((.*)\)", pwl)
    assert m, pwl
    words = m.group(1).split()
    return [(si(words[k]), words[k + 1]) for k in range(0, len(words), 2)]


def test_preroll_is_nine_pulses_after_the_reset():
    text = ld.lane_deck(setup())
    pts = preroll_points(text)
    times = [t for t, _ in pts]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert pts[0] == (0.0, "0") and pts[-1][1] == "0"
    # 50 % points of the rises: 40, 60, ... 200 ps (known answer: nine, 20 ps apart, from 40 ps);
    # each 10 ps wide at its 50 % points, 3 ps edges, 0 to vdd
    rises = [(pts[k][0] + pts[k + 1][0]) / 2 for k in range(len(pts) - 1) if pts[k][1] == "0" and pts[k + 1][1] == "{vdd}"]
    falls = [(pts[k][0] + pts[k + 1][0]) / 2 for k in range(len(pts) - 1) if pts[k][1] == "{vdd}" and pts[k + 1][1] == "0"]
    assert rises == pytest.approx([40e-12 + 20e-12 * k for k in range(9)], abs=1e-18)
    assert np.allclose(np.array(falls) - np.array(rises), 10e-12, atol=1e-18)
    edges = [pts[k + 1][0] - pts[k][0] for k in range(len(pts) - 1) if pts[k][1] != pts[k + 1][1]]
    assert np.allclose(edges, 3e-12, atol=1e-18) and len(edges) == 18
    # the wrapper's reset ends at 20 ps: the first pulse starts after it
    sv = ld.LOGIC_SV.read_text()
    reset_end = int(re.search(r"RESET_END_PS\s*=\s*(\d+)", sv).group(1)) * 1e-12
    assert pts[1][0] > reset_end
    # and the wrapper's own pre-roll (its self-clocked check) has the deck's timing
    for name, value in (("PREROLL_PULSES", 9), ("PREROLL_START_PS", 40), ("PREROLL_PERIOD_PS", 20), ("PREROLL_HIGH_PS", 10)):
        assert int(re.search(rf"{name}\s*=\s*(\d+)", sv).group(1)) == value, name


# ---------------------------------------------------------------- the lane run's measures

def test_first_departure_known_answers():
    t = np.linspace(0, 10e-12, 11)
    # at rest at -1 V, a ramp of 1 V/ps from 4 ps to 3 V: 10 % of the 4 V excursion is passed at 5 ps
    v = np.clip((t - 4e-12) / 1e-12 - 1, -1, 3)
    assert ld.first_departure(t, v) == pytest.approx(5e-12, abs=1e-18)
    # the other polarity, from 0 V: -0.5 V from 7 ps
    v = np.where(t < 7e-12, 0.0, -0.5)
    assert ld.first_departure(t, v) == pytest.approx(7e-12, abs=1e-18)
    # a small wobble (under 10 % of the swing) before the data is not the data
    v = np.where(t < 3e-12, 0.0, np.where(t < 8e-12, 0.02, 0.3))
    assert ld.first_departure(t, v) == pytest.approx(8e-12, abs=1e-18)
    with pytest.raises(ld.LaneDeckError, match="never leaves"):
        ld.first_departure(t, -np.ones_like(t))
    with pytest.raises(ld.LaneDeckError):
        ld.first_departure(t[:1], v[:1])
    with pytest.raises(ld.LaneDeckError):
        ld.first_departure(t, v[:-1])


def test_prbs_bits_before_known_answers():
    ui = ld.UI_S
    # lag 31: the first counted bit is bit (40 + 31) mod 127 = 71; 71 UI before 5.117 ns is 2.277 ns,
    # after the far end first moved at 1.3 ns, and 71 + 127 would be before t = 0
    assert ld.prbs_bits_before(31, 5.117e-9, 1.3e-9) == 71
    # a longer lead-in (counted from 10 ns): 71 would start at 7.16 ns, 198 at 2.08 ns, both after
    # the activity at 1.3 ns: the larger is the count
    assert ld.prbs_bits_before(31, 10e-9, 1.3e-9) == 198
    # lag 100: bit (40 + 100) mod 127 = 13
    assert ld.prbs_bits_before(100, 13 * ui + 2e-9, 2e-9) == 13
    # the far end moved later than the first bit could have arrived: refused
    with pytest.raises(ld.LaneDeckError, match="first moved"):
        ld.prbs_bits_before(31, 5.117e-9, 3.0e-9)


def test_lane_budget():
    assert ld.STOP_S == pytest.approx(ld.T_START_S + (ld.ALIGN_BITS + ld.COUNTED_BITS + 3) * ld.UI_S)
    assert ld.COUNTED_BITS >= 254 and ld.ALIGN_BITS >= 32 and ld.MIN_DATA_UI >= 70
    assert ld.WORDS_BY_S < ld.T_START_S < ld.STOP_S


class FakeRaw:
    def __init__(self, t, vecs):
        self.time, self._vecs = t, vecs

    def vec(self, name):
        return self._vecs[name]


def fake_lane(monkeypatch, t_data, flip=None, ui=ld.UI_S, stop=ld.STOP_S, half_seen=None):
    """run_lane with its tools stood in: the far end is PRBS7 (+-0.1 V, 10 ps ramps) from t_data on,
    -0.1 V before, at one bit a `ui`; the supplies draw 1 mA each. flip: a UI index (from t_data)
    sent inverted. half_seen: a list that gets each setup's half flag (the deck that was asked for)."""
    from bandboost import link, rawfile, spice

    dt = 1e-12
    t = np.arange(0.0, stop + dt / 2, dt)
    n = int((t[-1] - t_data) / ui) + 2
    bits = prbs.prbs7(n).astype(float)
    if flip is not None:
        bits[flip] = 1 - bits[flip]
    levels = np.r_[-0.1, 0.2 * bits - 0.1]
    edges = t_data + ui * np.arange(n)
    v = np.full(t.shape, -0.1)
    for k in range(n):  # each UI boundary a 10 ps ramp from the last level to the next
        step = levels[k + 1] - levels[k]
        if step:
            v += step * np.clip((t - edges[k]) / 10e-12 + 0.5, 0.0, 1.0)
    vecs = {"v(fe_p)": v / 2, "v(fe_n)": -v / 2, "i(vdd)": np.full(t.shape, -1e-3), "i(vtt)": np.full(t.shape, -1e-3)}
    monkeypatch.setattr(spice, "prepare", lambda run, corner, cells: run)

    def prepare(run, setup, title):
        if half_seen is not None:
            half_seen.append((setup.half, setup.tstop_s))
        return prbs.prbs7(127)

    monkeypatch.setattr(ld, "prepare_lane", prepare)

    def run(folder, deck, **kw):
        (Path(folder) / "lane.log").write_text("lane_deck_done = 1\n* stderr:\n* cpu_s: 123.456\n")
        return "lane_deck_done = 1\nlane_first_word_ns = 0.65\n"

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(rawfile, "read", lambda path: FakeRaw(t, vecs))
    return link


def test_run_lane_on_a_known_far_end(monkeypatch, tmp_path):
    fake_lane(monkeypatch, 2.25e-9)
    result, counted, notes = ld.run_lane(tmp_path, "tt", 16, 5, (16, 11, 17, 11))
    assert result.errors == 0 and result.bits == ld.COUNTED_BITS
    assert result.eye_height_v == pytest.approx(0.2, abs=0.01)
    # the counted bits are the far end's own: PRBS7 from the UI after ALIGN_BITS of the check's start
    assert len(counted) == result.bits and set(counted) <= {0, 1}
    k0 = round((result.t_counted_s - 2.25e-9) / ld.UI_S)
    assert counted == [int(b) for b in prbs.prbs7(k0 + result.bits)[k0:]]
    # the energy of 2 mA at 0.7 V for a UI: 1.4 mW x 40 ps = 56 fJ
    assert result.energy_j_per_bit == pytest.approx(56e-15, rel=1e-3)
    moved = float(re.search(r"first moved at ([\d.]+) ns", notes).group(1)) * 1e-9
    assert moved == pytest.approx(2.25e-9, abs=6e-12)  # the 10 ps ramp's 10 % point
    # the deck's own CPU from its log's line, and its time points
    assert "ngspice 123 s of CPU" in notes and f"{round(ld.STOP_S / 1e-12) + 1} time points" in notes
    assert f"{k0} UI of it before" in notes


def test_run_lane_counts_an_error(monkeypatch, tmp_path):
    # one bit inverted in the counted window: one error, not zero and not two
    k = round((ld.T_START_S + (ld.ALIGN_BITS + 10) * ld.UI_S - 2.25e-9) / ld.UI_S)
    fake_lane(monkeypatch, 2.25e-9, flip=k)
    result, _, _ = ld.run_lane(tmp_path, "tt", 16, 5, (16, 11, 17, 11))
    assert result.errors == 1


def test_run_lane_refuses_too_little_data_before_the_count(monkeypatch, tmp_path):
    # data from 3.5 ns: about 55 UI before the counted bits, under MIN_DATA_UI
    fake_lane(monkeypatch, 3.5e-9)
    with pytest.raises(ld.LaneDeckError, match="UI of PRBS7"):
        ld.run_lane(tmp_path, "tt", 16, 5, (16, 11, 17, 11))


# ---------------------------------------------------------------- refusals of the setup

@pytest.mark.parametrize("kw", [
    dict(term_code=32), dict(term_code=-1), dict(boost_code=8), dict(boost_code=True),
    dict(trims=(16, 16, 16)), dict(trims=(16, 32, 16, 16)), dict(trims=(16, 16, -1, 16)),
    dict(trims=(16, 16, 16, 15.5)), dict(idle=2), dict(phase_error_s=(0.0, 4e-12, 0.0)),
    dict(phase_error_s=(0.0, float("nan"), 0.0, 0.0)), dict(tstop_s=1.5e-9), dict(tstep_max_s=0.0),
])
def test_bad_setups_refused(kw):
    with pytest.raises(ValueError):
        setup(**kw)


# ---------------------------------------------------------------- the RTL's words

@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    """prepare_lane once (one Icarus compile and one self-clocked run) in a folder set up by hand,
    named by a path relative to the working directory (the tools run inside the folder)."""
    run = tmp_path_factory.mktemp("lane")
    (run / "header.spice").write_text("* header\n")
    (run / "cells.spice").write_text("* cells\n")
    here = os.getcwd()
    os.chdir(run.parent)
    try:
        pattern = ld.prepare_lane(Path(run.name), setup(trims=(16, 20, 12, 16)), "test lane")
    finally:
        os.chdir(here)
    return run, pattern


def test_prepare_lane_pattern_is_prbs7_first_sent_first(prepared):
    run, pattern = prepared
    assert pattern.dtype == np.uint8 and pattern.shape == (127,)
    assert np.array_equal(pattern, prbs.prbs7(127))
    assert "".join(map(str, pattern[:21])) == "111111100000010000011"
    assert (run / ld.LOGIC_VVP).is_file()
    deck = (run / "lane.sp").read_text()
    assert "$ROOT" not in deck and str(ROOT / "circuits" / "bandboost_tx.sp") in deck
    assert element(deck, "Rt90_2")[1] == "vhi" and element(deck, "Rt180_2")[1] == "vhi"


def test_wrapper_words_as_printed(prepared):
    run, _ = prepared
    words = ld.parse_words((run / "lane_logic_check.log").read_text())
    assert len(words) == ld.CHECK_WORDS
    first = ld.FIRST_WORD_CKW_EDGE - 1
    assert all(w == 0 for _, w in words[:first])
    # the first words of PRBS7 as 16-bit words, d0 = bit 0 (the order the serialiser sends)
    assert [w for _, w in words[first:first + 3]] == [0x207F, 0x8A18, 0x9A27]


def synthetic(words16, lead=ld.FIRST_WORD_CKW_EDGE - 1):
    return [(k + 1, w) for k, w in enumerate([0] * lead + list(words16))]


GOOD = prbs.words(prbs.prbs7(16 * 127), 16)


def test_sent_pattern_known_answer():
    assert np.array_equal(ld.sent_pattern(synthetic(GOOD)), prbs.prbs7(127))


@pytest.mark.parametrize("words, why", [
    (synthetic([]), "no word"),
    (synthetic(GOOD, lead=ld.FIRST_WORD_CKW_EDGE), "edge"),          # one ckw cycle late
    (synthetic(GOOD, lead=ld.FIRST_WORD_CKW_EDGE - 2), "edge"),      # one early
    (synthetic(GOOD[1:]), "not PRBS7"),                              # a word missing at the start
    (synthetic([int(f"{w:016b}"[::-1], 2) for w in GOOD]), "not PRBS7"),   # bits reversed (d15 first)
    (synthetic([((w & 0xFF) << 8) | (w >> 8) for w in GOOD]), "not PRBS7"),  # bytes swapped
    (synthetic(GOOD[:5] + [GOOD[5] ^ 0x0400] + GOOD[6:]), "not PRBS7"),       # one bit flipped
    (synthetic(GOOD[:7]), "fewer"),                                  # 112 bits, under a period
])
def test_sent_pattern_refusals(words, why):
    with pytest.raises(ld.LaneDeckError, match=why):
        ld.sent_pattern(words)


@pytest.mark.parametrize("text, why", [
    ("WORD 1 0000\nWORD 2 207f\n", "DONE"),
    ("WORD 1 0000\nWORD 3 207f\nDONE\n", "order"),
    ("WORD 1 0000\nWORD 2 20x7f\nDONE\n", "unparsed"),
    ("WORD 1 0000\nDONE\nWORD 2 207f\n", "after DONE"),
    ("WORD 1 0000\nwarning: something\nDONE\n", "unparsed"),
    ("", "DONE"),
])
def test_parse_words_refusals(text, why):
    with pytest.raises(ld.LaneDeckError, match=why):
        ld.parse_words(text)


def test_parse_words_reads_finish_note():
    text = "WORD 1 0000\nWORD 2 207f\nDONE\n/x/lane_logic.sv:140: $finish called at 13121 (1ps)\n"
    assert ld.parse_words(text) == [(1, 0), (2, 0x207F)]


# ---------------------------------------------------------------- refusals of the tools

def test_missing_iverilog_refused(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("*\n")
    (tmp_path / "cells.spice").write_text("*\n")
    real = ld.shutil.which
    monkeypatch.setattr(ld.shutil, "which", lambda name: None if name == "iverilog" else real(name))
    with pytest.raises(ld.LaneDeckError, match="iverilog is not on PATH"):
        ld.prepare_lane(tmp_path, setup(), "t")
    assert not (tmp_path / "lane.sp").exists()


def test_missing_vvp_refused(tmp_path, monkeypatch):
    real = ld.shutil.which
    monkeypatch.setattr(ld.shutil, "which", lambda name: None if name == "vvp" else real(name))
    with pytest.raises(ld.LaneDeckError, match="vvp is not on PATH"):
        ld.check_logic(tmp_path)


def test_unprepared_folder_refused(tmp_path):
    (tmp_path / "header.spice").write_text("*\n")
    with pytest.raises(ld.LaneDeckError, match="cells.spice is missing"):
        ld.prepare_lane(tmp_path, setup(), "t")


def fake_tool(folder: Path, name: str, body: str) -> str:
    """A stand-in for a tool (a shell script), so that the failure paths need no second compile."""
    path = folder / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


@pytest.mark.parametrize("body", ["echo 'syntax error' >&2; exit 2", "exit 0"])  # fails; or makes no .vvp
def test_failed_compile_refused(tmp_path, monkeypatch, body):
    tool = fake_tool(tmp_path, "iverilog", body)
    monkeypatch.setattr(ld, "_tool", lambda name: tool)
    with pytest.raises(ld.LaneDeckError, match="iverilog failed"):
        ld.compile_logic(tmp_path)
    assert not (tmp_path / ld.LOGIC_VVP).exists()


@pytest.mark.parametrize("body, why", [
    ("echo 'WORD 1 0000'; exit 1", "vvp exited 1"),
    ("echo 'WORD 1 0000'; echo 'WORD 2 0000'", "no DONE"),
    ("echo 'ERROR: could not open lane_logic.vvp'", "unparsed"),
])
def test_failed_check_run_refused(tmp_path, monkeypatch, body, why):
    tool = fake_tool(tmp_path, "vvp", body)
    monkeypatch.setattr(ld, "_tool", lambda name: tool)
    with pytest.raises(ld.LaneDeckError, match=why):
        ld.check_logic(tmp_path)


# ---------------------------------------------------------------- the 12.5 Gb/s half-rate mode

def test_half_timing_known_answers():
    # the same start and alignment as 25 Gb/s, in 80 ps UIs: 4.1 ns + (40 + 254 + 3) x 80 ps = 27.86 ns
    assert ld.HALF_UI_S == pytest.approx(80e-12, abs=1e-24)
    assert ld.HALF_STOP_S == pytest.approx(27.86e-9, abs=1e-15)
    assert ld.STOP_S == pytest.approx(15.98e-9, abs=1e-15)
    # the channel's memory as a time: 70 x 40 ps = 35 x 80 ps = 2.8 ns
    assert ld.HALF_MIN_DATA_UI == 35 and ld.HALF_MIN_DATA_UI * ld.HALF_UI_S == pytest.approx(2.8e-9)
    assert ld.lane_timing(True) == ld.LaneTiming(ld.HALF_UI_S, ld.HALF_STOP_S, 35, "12.5 Gb/s half-rate mode")
    assert ld.lane_timing() == ld.lane_timing(False) == ld.LaneTiming(40e-12, ld.STOP_S, 70, "25 Gb/s")
    for bad in (1, "yes", None):
        with pytest.raises(ValueError):
            ld.lane_timing(bad)


def test_half_deck_passes_plusarg_and_stops_late():
    plain = ld.lane_deck(setup())
    text = ld.lane_deck(setup(half=1, tstop_s=ld.HALF_STOP_S))
    cos = next(p for k, p in models(text).values() if k == "d_cosim")
    assert cos["sim_args"] == f'["{ld.LOGIC_VVP}" "+half"]'
    assert "+half" not in next(p for k, p in models(plain).values() if k == "d_cosim")["sim_args"]
    control = text[text.index(".control"):]
    assert re.search(r"^tran 0\.5p 2\.786e-08 0 2e-12$", control, re.MULTILINE)
    # the analog pin half: high through 100 ohm in the mode, low at 25 Gb/s
    assert element(text, "Rhalf")[1:] == ["vhi", "half", "100"]
    assert element(plain, "Rhalf")[1:] == ["0", "half", "100"]
    # the mode changes nothing else of the deck: the same lines but the pin's level, the logic's model,
    # its comment and tran
    differ = [a for a, b in zip(plain.splitlines(), text.splitlines()) if a != b]
    assert len(plain.splitlines()) == len(text.splitlines()) and len(differ) == 4, differ
    assert any(a.startswith("Rhalf ") for a in differ)
    for bad in (2, True, -1):
        with pytest.raises(ValueError, match="half"):
            setup(half=bad)


def half_words(bits):
    """16-bit words of the mode: bit j of the stream on slots d_2j and d_2j+1 (mod 16)."""
    return prbs.words(np.repeat(np.asarray(bits, dtype=np.uint8), 2), 16)


HALF_GOOD = half_words(prbs.prbs7(8 * 127))


def test_half_sent_pattern_known_answer():
    # the first mode word: PRBS7's first 8 bits 11111110, each twice: slots 0..13 high, 14 and 15 low
    assert HALF_GOOD[0] == 0x3FFF and HALF_GOOD[1] == int("".join("11" if b else "00" for b in prbs.prbs7(16)[8:][::-1]), 2)
    assert np.array_equal(ld.sent_pattern(synthetic(HALF_GOOD), half=True), prbs.prbs7(127))
    # the 25 Gb/s reading of the mode's words is not PRBS7, and the mode's reading of 25 Gb/s words
    # finds the bits not sent twice
    with pytest.raises(ld.LaneDeckError, match="not PRBS7"):
        ld.sent_pattern(synthetic(HALF_GOOD))
    with pytest.raises(ld.LaneDeckError, match="not sent twice"):
        ld.sent_pattern(synthetic(GOOD), half=True)


@pytest.mark.parametrize("words, why", [
    (synthetic(HALF_GOOD[:3] + [HALF_GOOD[3] ^ 0x0040] + HALF_GOOD[4:]), "d6 and d7 of word 3 differ"),  # one slot
    (synthetic(HALF_GOOD[:3] + [HALF_GOOD[3] ^ 0x00C0] + HALF_GOOD[4:]), "not PRBS7"),  # a whole bit flipped
    (synthetic([((w << 1) | (n >> 15)) & 0xFFFF for w, n in zip(HALF_GOOD, HALF_GOOD[1:] + [0])]), "differ"),  # one slot late
    (synthetic(HALF_GOOD[1:]), "not PRBS7"),           # a word missing at the start
    (synthetic(HALF_GOOD, lead=ld.FIRST_WORD_CKW_EDGE), "edge"),
    (synthetic(HALF_GOOD[:15]), "fewer"),              # 120 bits, under a period
    (synthetic([]), "no word"),
])
def test_half_sent_pattern_refusals(words, why):
    with pytest.raises(ld.LaneDeckError, match=why):
        ld.sent_pattern(words, half=True)


def test_prbs_bits_before_in_the_mode():
    ui = ld.HALF_UI_S
    # lag 31: bit 71 first; 71 x 80 ps = 5.68 ns before 7.0 ns is 1.32 ns, after the activity at 1.3 ns
    assert ld.prbs_bits_before(31, 7.0e-9, 1.3e-9, ui) == 71
    # at 40 ps the same times hold 71 + 127 = 198 bits (15.84 ns would be before t = 0: no)
    assert ld.prbs_bits_before(31, 9.3e-9, 1.3e-9) == 198 and ld.prbs_bits_before(31, 9.3e-9, 1.3e-9, ui) == 71
    with pytest.raises(ld.LaneDeckError, match="first moved"):
        ld.prbs_bits_before(31, 7.0e-9, 1.4e-9, ui)  # 71 x 80 ps ends 1.32 ns, 80 ps before the activity
    for bad in (0.0, -80e-12, float("nan"), True, "80p"):
        with pytest.raises(ValueError, match="UI"):
            ld.prbs_bits_before(31, 7.0e-9, 1.3e-9, bad)


def test_run_lane_half_on_a_known_far_end(monkeypatch, tmp_path):
    seen = []
    fake_lane(monkeypatch, 2.25e-9, ui=ld.HALF_UI_S, stop=ld.HALF_STOP_S, half_seen=seen)
    result, counted, notes = ld.run_lane(tmp_path, "tt", 16, 2, (16, 16, 16, 16), half=True)
    assert seen == [(1, ld.HALF_STOP_S)]
    assert result.errors == 0 and result.bits == ld.COUNTED_BITS
    assert result.eye_height_v == pytest.approx(0.2, abs=0.01)
    k0 = round((result.t_counted_s - 2.25e-9) / ld.HALF_UI_S)
    assert counted == [int(b) for b in prbs.prbs7(k0 + result.bits)[k0:]]
    # 2 mA at 0.7 V for an 80 ps bit: 112 fJ (56 fJ at 40 ps)
    assert result.energy_j_per_bit == pytest.approx(112e-15, rel=1e-3)
    assert "12.5 Gb/s half-rate mode (UI 80 ps)" in notes and "27.86 ns simulated" in notes
    assert f"{k0} UI of it before" in notes
    # the 25 Gb/s check on the same far end: each bit read as two finds no PRBS7
    with pytest.raises(ValueError, match="match"):
        ld.run_lane(tmp_path, "tt", 16, 2, (16, 16, 16, 16))


def test_run_lane_half_counts_an_error_and_reads_at_80_ps(monkeypatch, tmp_path):
    k = round((ld.T_START_S + (ld.ALIGN_BITS + 10) * ld.HALF_UI_S - 2.25e-9) / ld.HALF_UI_S)
    fake_lane(monkeypatch, 2.25e-9, flip=k, ui=ld.HALF_UI_S, stop=ld.HALF_STOP_S)
    result, _, _ = ld.run_lane(tmp_path, "tt", 16, 2, (16, 16, 16, 16), half=True)
    assert result.errors == 1
    # a far end at 40 ps read by the mode's 80 ps check: no PRBS7 is found
    fake_lane(monkeypatch, 2.25e-9, ui=ld.UI_S, stop=ld.HALF_STOP_S)
    with pytest.raises(ValueError):
        ld.run_lane(tmp_path, "tt", 16, 2, (16, 16, 16, 16), half=True)


def test_run_lane_half_refuses_too_little_data_before_the_count(monkeypatch, tmp_path):
    # data from 4.6 ns: the grid's first UI starts at 4.12 ns (the first crossing phase after 4.1 ns),
    # the count at 4.12 + 40 x 0.08 = 7.32 ns, so 34 UI (2.72 ns) before it, one under 35 (the
    # alignment still places the pattern: its first 6 UIs are the far end at rest)
    fake_lane(monkeypatch, 4.6e-9, ui=ld.HALF_UI_S, stop=ld.HALF_STOP_S)
    with pytest.raises(ld.LaneDeckError, match="only 34 UI .* at least 35 are needed"):
        ld.run_lane(tmp_path, "tt", 16, 2, (16, 16, 16, 16), half=True)
    # from 4.52 ns: 35 UI, enough
    fake_lane(monkeypatch, 4.52e-9, ui=ld.HALF_UI_S, stop=ld.HALF_STOP_S)
    result, _, notes = ld.run_lane(tmp_path, "tt", 16, 2, (16, 16, 16, 16), half=True)
    assert result.errors == 0 and "35 UI of it before" in notes


def test_plot_eye_draws_the_mode_and_refuses_a_short_run(monkeypatch, tmp_path):
    pytest.importorskip("matplotlib")
    from benches import plot_eye

    dt = 1e-12
    t = np.arange(0.0, ld.HALF_STOP_S + dt / 2, dt)
    bits = prbs.prbs7(int(t[-1] / ld.HALF_UI_S) + 1)
    v = 0.1 * (2.0 * bits[(t / ld.HALF_UI_S).astype(int)] - 1)
    raw = FakeRaw(t, {"v(fe_p)": v / 2, "v(fe_n)": -v / 2})
    monkeypatch.setattr(plot_eye.rawfile, "read", lambda path: raw)
    png = tmp_path / "eye_half.png"
    plot_eye.main([str(tmp_path), str(png), "--half"])
    assert png.is_file() and png.stat().st_size > 1000
    # a 25 Gb/s run (to STOP_S) drawn as the mode is refused: it ends before the mode's counted bits
    keep = t <= ld.STOP_S
    monkeypatch.setattr(plot_eye.rawfile, "read", lambda path: FakeRaw(t[keep], {"v(fe_p)": v[keep] / 2,
                                                                               "v(fe_n)": -v[keep] / 2}))
    with pytest.raises(SystemExit, match="before the counted bits"):
        plot_eye.main([str(tmp_path), str(tmp_path / "x.png"), "--half"])


@pytest.mark.parametrize("text, why", [
    ("lane_deck_done = 1\n", "no `\\* cpu_s:` line"),
    ("* cpu_s: 12.5\n* cpu_s: 3.0\n", "2 per-run CPU lines"),
    ("* cpu_s: lots\n", "garbled"),
])
def test_deck_cpu_refuses_a_log_without_one_line(tmp_path, text, why):
    log = tmp_path / "lane.log"
    log.write_text(text)
    with pytest.raises(ld.LaneDeckError, match=why):
        ld.deck_cpu_s(log)
    with pytest.raises(ld.LaneDeckError, match="no log"):
        ld.deck_cpu_s(tmp_path / "missing.log")
    log.write_text("x = 1\n* stderr:\n* cpu_s: 314.159\n")
    assert ld.deck_cpu_s(log) == pytest.approx(314.159)


@pytest.fixture(scope="module")
def prepared_half(tmp_path_factory):
    """prepare_lane once in the mode (the wrapper's +half on the self-clocked check)."""
    run = tmp_path_factory.mktemp("lane_half")
    (run / "header.spice").write_text("* header\n")
    (run / "cells.spice").write_text("* cells\n")
    pattern = ld.prepare_lane(run, setup(half=1, tstop_s=ld.HALF_STOP_S), "test lane, half-rate mode")
    return run, pattern


def test_prepare_lane_in_the_mode_sends_each_prbs7_bit_twice(prepared_half):
    run, pattern = prepared_half
    assert pattern.dtype == np.uint8 and np.array_equal(pattern, prbs.prbs7(127))
    words = ld.parse_words((run / "lane_logic_check.log").read_text())
    first = ld.FIRST_WORD_CKW_EDGE - 1
    assert all(w == 0 for _, w in words[:first])
    # the first words: PRBS7's bits 0..7, 8..15, 16..23, each on two slots (0x3fff: 1111111 0)
    assert [w for _, w in words[first:first + 3]] == HALF_GOOD[:3] == [0x3FFF, 0x0C00, 0x03C0]
    assert np.array_equal(prbs.bits_from_words([w for _, w in words[first:]], 16),
                          prbs.doubled(prbs.prbs7(8 * (len(words) - first))))
    deck = (run / "lane.sp").read_text()
    assert 'sim_args=["lane_logic.vvp" "+half"]' in deck
    # the same compiled wrapper without +half sends the 25 Gb/s words
    assert np.array_equal(ld.check_logic(run), prbs.prbs7(127))
    assert [w for _, w in ld.parse_words((run / "lane_logic_check.log").read_text())[first:first + 2]] == [0x207F, 0x8A18]


# ---------------------------------------------------------------- the lane stage's mode part (benches/lane.py)

from types import SimpleNamespace  # noqa: E402


def stage_codes():
    from benches import lane

    return lane.Codes(15, 6, (16, 11, 16, 11), corrector=SimpleNamespace(source="the pad run"))


def fake_train(calls, **over):
    from benches.logic import logic_bench

    def train(folder, corner, replica, vos, boost, corrector, term_override=None, trim0_override=None, half=False):
        calls.append(dict(corner=corner, replica=replica, boost=boost, corrector=corrector,
                          term_override=term_override, half=half))
        flags = {"term_timeout": 0, "trim90_timeout": 0, "trim180_timeout": 0, "trim270_timeout": 0,
                 "boost_timeout": 0} | over.get("flags", {})
        return logic_bench.TrainResult(term_code=over.get("term", term_override), boost_code=over.get("boost", boost),
                                       trims=(16, 16, 14, 16), flags=flags, cycles=341)
    return train


def test_half_codes_train_in_the_mode_on_the_stage_corrector(monkeypatch, tmp_path):
    from benches import lane
    from benches.logic import logic_bench

    calls = []
    monkeypatch.setattr(logic_bench, "train", fake_train(calls))
    codes = stage_codes()
    half = lane.half_codes(tmp_path, "tt", codes, 3)
    assert calls == [dict(corner="tt", replica=None, boost=3, corrector=codes.corrector, term_override=15, half=True)]
    assert (half.term_code, half.boost_code, half.trims, half.cycles) == (15, 3, (16, 16, 14, 16), 341)
    # a training that leaves another termination or boost code, or timed out, fails the stage
    for over, why in ((dict(term=14), "termination code 14"), (dict(boost=2), "boost code 2"),
                      (dict(flags={"trim180_timeout": 1}), "timed out")):
        monkeypatch.setattr(logic_bench, "train", fake_train([], **over))
        with pytest.raises(RuntimeError, match=why):
            lane.half_codes(tmp_path, "tt", codes, 3)
    with pytest.raises(ValueError, match="corrector"):
        lane.half_codes(tmp_path, "tt", lane.Codes(15, 6, (16, 11, 16, 11)), 3)


def test_half_widths_are_slot_pairs_in_order(monkeypatch):
    from benches import lane
    from benches.blocks import ui_bench

    asked = []
    monkeypatch.setattr(ui_bench, "position_widths_ps",
                        lambda corrector, trims: asked.append(trims) or (41.0, 39.5, 40.5, 39.0))
    w = lane.half_widths(stage_codes(), (16, 16, 14, 16))
    assert asked == [(16, 16, 14, 16)]  # the mode's trims, not the 25 Gb/s ones
    # W0 = w0 + w1 (ck0's rise to ck180's), W1 = w2 + w3: unequal, in that order
    assert w.widths_s == pytest.approx((80.5e-12, 79.5e-12), abs=1e-18) and w.first_slot == 0
    monkeypatch.setattr(ui_bench, "position_widths_ps", lambda corrector, trims: (39.0, 40.5, 39.5, 41.0))
    assert lane.half_widths(stage_codes(), (16, 16, 14, 16)).widths_s == pytest.approx((79.5e-12, 80.5e-12), abs=1e-18)
    with pytest.raises(ValueError, match="corrector"):
        lane.half_widths(lane.Codes(15, 6, (16, 11, 16, 11)), (16, 16, 14, 16))


def test_half_lane_runs_the_mode_deck_on_the_mode_codes(monkeypatch, tmp_path):
    from benches import lane
    from benches.logic import logic_bench
    from bandboost import link

    calls, decks = [], []
    monkeypatch.setattr(logic_bench, "train", fake_train(calls))
    monkeypatch.setattr(lane, "half_boost_choice", lambda folder, corner, codes: (3, {"mode_model_code_boost_lean": 3},
                                                                                 ["climb"], 60.0))
    result = link.LaneResult(errors=0, bits=254, eye_height_v=0.2, eye_width_ui=0.95, energy_j_per_bit=1.2e-12,
                             lag_bits=23, crossing_phase_s=30e-12, t_counted_s=7.3e-9)

    def run_lane(run, corner, term, boost, trims, quadrature_ps=4.0, half=False):
        decks.append((Path(run).name, corner, term, boost, tuple(trims), quadrature_ps, half))
        Path(run).mkdir(parents=True, exist_ok=True)
        (Path(run) / "lane.log").write_text("* cpu_s: 450.5\n")
        return result, [1, 0] * 127, "deck note"

    monkeypatch.setattr(ld, "run_lane", run_lane)
    monkeypatch.setattr(lane, "half_comparison", lambda folder, corner, codes, half, r, counted: (
        {"mode_model_eye_height_mv": 190.0, "mode_model_error_pct": 5.0}, ["cmp"]))
    out = lane.half_lane(tmp_path, "tt", stage_codes())
    assert decks == [("lane_half", "tt", 15, 3, (16, 16, 14, 16), lane.QUADRATURE_PS, True)]
    f = out.figures
    assert (f["mode_errors"], f["mode_bits"], f["mode_code_boost"], f["mode_code_term"]) == (0, 254, 3, 15)
    assert f["mode_eye_height_mv"] == pytest.approx(200.0) and f["mode_energy_pj"] == pytest.approx(1.2)
    assert [f[f"mode_code_trim{p}"] for p in (0, 90, 180, 270)] == [16, 16, 14, 16]
    assert f["mode_model_error_pct"] == 5.0 and "deck note" in out.notes
    assert out.cpu_s["deck"] == pytest.approx(450.5) and out.cpu_s["boost runs"] == 60.0
    # every figure the rows to come read is there
    for name in ("mode_errors", "mode_bits", "mode_eye_height_mv", "mode_eye_width_ui", "mode_energy_pj",
                 "mode_code_boost", "mode_model_eye_height_mv", "mode_model_error_pct"):
        assert name in f


def test_boost_run_cpu_reads_each_run_log(tmp_path):
    from benches import lane

    for code, cpu in ((4, 30.5), (5, 29.0)):
        (tmp_path / f"boost_short_half_{code}").mkdir()
        (tmp_path / f"boost_short_half_{code}" / "drv_boost.log").write_text(f"x = 1\n* cpu_s: {cpu}\n")
    # the 25 Gb/s run of code 4 is not the mode's
    (tmp_path / "boost_short_4").mkdir()
    (tmp_path / "boost_short_4" / "drv_boost.log").write_text("x = 1\n* cpu_s: 99.0\n")
    assert lane._boost_run_cpu_s(tmp_path, [4, 5]) == pytest.approx(59.5)
    assert lane._boost_run_cpu_s(tmp_path, [4], half=0) == pytest.approx(99.0)
    assert lane._boost_run_cpu_s(tmp_path, []) == 0
    with pytest.raises(ld.LaneDeckError, match="no log"):
        lane._boost_run_cpu_s(tmp_path, [5], half=0)
    with pytest.raises(ld.LaneDeckError, match="no log"):
        lane._boost_run_cpu_s(tmp_path, [3])


@pytest.mark.parametrize("corner, mode", [("tt", True), ("ss", False), ("ff", False)])
def test_lane_stage_runs_the_mode_s_lane_at_tt_and_its_model_at_ss(monkeypatch, tmp_path, capsys, corner, mode):
    from benches import lane
    from bandboost import link

    result = link.LaneResult(errors=0, bits=254, eye_height_v=0.17, eye_width_ui=0.92, energy_j_per_bit=0.94e-12,
                             lag_bits=46, crossing_phase_s=30e-12, t_counted_s=5.7e-9)
    monkeypatch.setattr(lane, "find_codes", lambda folder, c, **kw: stage_codes())
    monkeypatch.setattr(lane, "run_lane", lambda folder, c, codes: (result, {"model_eye_height_mv": 172.0,
                                                                           "model_error_pct": 1.0}))
    ran, modelled = [], []
    monkeypatch.setattr(lane, "half_lane", lambda folder, c, codes: ran.append(c) or lane.HalfLane(
        {"mode_errors": 0, "mode_bits": 254}, ["mode note"], {"deck": 450.0}))
    monkeypatch.setattr(lane, "half_boost_choice", lambda folder, c, codes: modelled.append(c) or (
        7, {"mode_stat_eye_height_mv": 201.5, "mode_stat_eye_width_ui": 0.81}, ["climb note"], 61.0))
    assert lane.main(["lane", "--corner", corner, "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert ran == ([corner] if mode else [])
    # at ss the mode's model alone (its climb and code), at ff nothing of the mode
    assert modelled == (["ss"] if corner == "ss" else [])
    assert ("mode_stat_eye_height_mv = 201.5" in out) == (corner == "ss")
    assert ("mode_code_boost = 7" in out) == (corner == "ss")
    if corner == "ff":
        assert "mode_" not in out and "# climb note" not in out
    if corner == "ss":
        assert out.index("model_error_pct = 1") < out.index("mode_stat_eye_height_mv = 201.5")
        assert "the mode's own CPU (s): boost runs 61.0" in out
    assert ("mode_bits = 254" in out) == mode and ("# mode note" in out) == mode
    assert "errors = 0" in out and "bits = 254" in out
    if mode:  # the mode's figures after the 25 Gb/s ones
        assert out.index("model_error_pct = 1") < out.index("mode_errors = 0")


def test_half_boost_choice_climbs_on_the_pin_high_runs_and_names_the_mode_s_figures(monkeypatch, tmp_path):
    from benches import lane
    from benches import model_bench
    from bandboost import model

    widths = {5: 0.78, 6: 0.83, 7: 0.80}
    heights = {5: 0.190, 6: 0.2125, 7: 0.205}
    choice = model.Choice(code=6, corner="ss", widths_ui=widths, heights_v=heights, min_ber=dict.fromkeys(widths, 0.0),
                          assumptions=model.Assumptions(), eyes=dict.fromkeys(widths), far_ends=dict.fromkeys(widths),
                          half=True)
    asked = []
    monkeypatch.setattr(model_bench, "mode_climb_choice", lambda drv, corner, term, short=True:
                        asked.append((Path(drv).name, corner, term, short)) or choice)
    drv = tmp_path / "drv"
    for code, cpu in ((5, 20.0), (6, 21.5), (7, 22.0)):
        (drv / f"boost_short_half_{code}").mkdir(parents=True)
        (drv / f"boost_short_half_{code}" / "drv_boost.log").write_text(f"* cpu_s: {cpu}\n")
        (drv / f"boost_short_{code}").mkdir()  # the 25 Gb/s climb's runs are not counted
        (drv / f"boost_short_{code}" / "drv_boost.log").write_text("* cpu_s: 99.0\n")
    code, figs, notes, cpu = lane.half_boost_choice(tmp_path, "ss", lane.Codes(25, 7, (16, 11, 16, 11)))
    assert asked == [("drv", "ss", 25, True)]
    assert code == 6 and cpu == pytest.approx(63.5)
    # the chosen code's eye, not the widest height's or the last code's
    assert figs["mode_stat_eye_height_mv"] == pytest.approx(212.5) and figs["mode_stat_eye_width_ui"] == 0.83
    assert [figs[f"mode_stat_eye_height_mv_code_{c}"] for c in (5, 6, 7)] == pytest.approx([190.0, 212.5, 205.0])
    assert figs["mode_model_code_boost_lean"] == 6 and "mode_code_boost" not in figs
    assert "pin half high" in notes[0] and "5, 6, 7" in notes[0]
    # at ss the stage prints the climb's code as the mode's code
    m = lane.mode_model(tmp_path, "ss", lane.Codes(25, 7, (16, 11, 16, 11)))
    assert m.figures["mode_code_boost"] == 6 and m.cpu_s == {"boost runs": pytest.approx(63.5)}
    # a climbed code whose pin-high run left no log fails
    (drv / "boost_short_half_7" / "drv_boost.log").unlink()
    with pytest.raises(ld.LaneDeckError, match="no log"):
        lane.half_boost_choice(tmp_path, "ss", lane.Codes(25, 7, (16, 11, 16, 11)))
