"""Tests of bandboost.mismatch: one seed's draws instance by instance, the same in every deck."""
import numpy as np
import pytest

from bandboost import mismatch

LEAVES = """
.subckt inv a y vdd vss
Nn y a vss vss nmos_slvt l=20n nfin=2
Np y a vdd vdd pmos_slvt l=20n
+ nfin=2
.ends inv
.subckt buf a y vdd vss
Xi1 a m vdd vss inv
Xi2 m y vdd vss inv
.ends buf
"""
DOMAIN = """
.subckt dom a b y0 y1 vdd vss
Xb0 a y0 vdd vss buf
Xb1 b y1 vdd vss buf
.ends dom
"""
TOP = """
.subckt top a b y0 y1 z vdd vss
Xd a b y0 y1 vdd vss dom
Xo a z vdd vss inv
.ends top
"""
TEXT = LEAVES + DOMAIN + TOP


def test_each_instance_has_its_own_draws():
    text, top = mismatch.seeded(TEXT, "top", 3, domains=("dom",))
    assert top == "top__s3"
    subs = mismatch.parse(text)
    # two bufs x two invs = four drawn inverter copies, two drawn buf copies, and the domain
    drawn_invs = [s for s in subs if s.startswith("inv__")]
    assert len(drawn_invs) == 4
    assert "inv" not in subs  # the original leaf is not redefined
    values = mismatch.draws(text)
    assert len(values) == 8 and len(set(values)) == 8
    # the instance outside the domain still uses the plain leaf
    assert any(line.split()[-1] == "inv" for line in subs["top__s3"].lines if line.startswith("Xo"))
    # the continuation line carries the draw of its device
    assert all("delvtrand=" in s.lines[-2] for s in subs.values() if s.name.startswith("inv__"))


def test_same_draws_whatever_the_top():
    a, _ = mismatch.seeded(TEXT, "top", 5, domains=("dom",))
    b, top_b = mismatch.seeded(TEXT, "dom", 5, domains=("dom",))
    assert top_b == "dom__s5"
    pa, pb = mismatch.parse(a), mismatch.parse(b)
    for name in ("inv__dom_xb0_xi1__s5", "inv__dom_xb1_xi2__s5"):
        assert mismatch.draws("\n".join(pa[name].lines)) == mismatch.draws("\n".join(pb[name].lines))


def test_draws_follow_the_rule_and_the_seed():
    text, _ = mismatch.seeded(TEXT, "dom", 7, domains=("dom",), sigma_v=0.015)
    sub = mismatch.parse(text)["inv__dom_xb1_xi1__s7"]
    import zlib
    rng = np.random.default_rng([7, zlib.crc32(b"dom.xb1.xi1")])
    expected = [rng.normal(0, 0.015), rng.normal(0, 0.015)]
    assert mismatch.draws("\n".join(sub.lines)) == pytest.approx(expected, rel=1e-6)
    other, _ = mismatch.seeded(TEXT, "dom", 8, domains=("dom",))
    assert mismatch.draws(other) != mismatch.draws(text)
    again, _ = mismatch.seeded(TEXT, "dom", 7, domains=("dom",))
    assert again == text


def test_sigma_of_many_draws():
    big = LEAVES + ".subckt dom a y vdd vss\n" + "".join(
        f"Xb{k} a y vdd vss buf\n" for k in range(400)) + ".ends dom\n"
    text, _ = mismatch.seeded(big, "dom", 1, domains=("dom",), sigma_v=0.015)
    values = np.array(mismatch.draws(text))
    assert values.size == 1600
    assert 0.0135 < values.std() < 0.0165 and abs(values.mean()) < 0.002


def test_refusals():
    with pytest.raises(ValueError, match="no subcircuit"):
        mismatch.seeded(TEXT, "nosuch", 1, domains=("dom",))
    with pytest.raises(ValueError, match="no mismatch domain"):
        mismatch.seeded(TEXT, "buf", 1, domains=("dom",))
    twice = TEXT + ".subckt two a b y0 y1 vdd vss\nXd1 a b y0 y1 vdd vss dom\nXd2 a b y0 y1 vdd vss dom\n.ends two\n"
    with pytest.raises(ValueError, match="appears 2 times"):
        mismatch.seeded(twice, "two", 1, domains=("dom",))
    carried = TEXT.replace("nfin=2\n.ends inv", "nfin=2 delvtrand=0.01\n.ends inv", 1)
    with pytest.raises(ValueError, match="already carries"):
        mismatch.seeded(carried, "dom", 1, domains=("dom",))
    missing = LEAVES.replace("Xi2 m y vdd vss inv", "Xi2 m y vdd vss nosuch") + DOMAIN
    with pytest.raises(ValueError, match="nosuch"):
        mismatch.seeded(missing, "dom", 1, domains=("dom",))
    with pytest.raises(ValueError, match="no .ends"):
        mismatch.parse(".subckt open a\nNn a a 0 0 nmos_slvt\n")
    with pytest.raises(ValueError, match="seed"):
        mismatch.seeded(TEXT, "dom", -1, domains=("dom",))


def _project_text() -> str:
    from bandboost import spice
    root = spice.ROOT / "circuits"
    names = ["clkbuf", "dcc_dly", "pd_sense", "cmp", "ser16to4", "mux4", "predrv", "dcdrv", "booster",
             "term", "pad_esd", "tcoil", "bias", "rcal_rep", "dcc", "phase_det", "tx_drv", "rcal", "bandboost_tx"]
    return "\n".join((root / f"{n}.sp").read_text() for n in names)


def test_the_project_composites():
    """The corrector's two domains inside the slice's top, on the project's own netlists."""
    from bandboost import spice
    root = spice.ROOT / "circuits"
    text = _project_text()
    out, top = mismatch.seeded(text, "bandboost_tx", 2)
    assert top == "bandboost_tx__s2"
    subs = mismatch.parse(out)
    assert {"clkbuf__dcc_xcb90__s2", "dcc_dly__dcc_xd270__s2", "pd_sense__phase_det_xsense__s2",
            "cmp__phase_det_xcmp__s2", "dcc__s2", "phase_det__s2"} <= set(subs)
    # the calibration's comparator, outside the domains, keeps the plain cmp
    assert "rcal__s2" not in subs and not any(s.startswith("cmp__rcal") for s in subs)


MUX = """
.subckt sel a b y vdd vss
Nn1 y a m vss nmos_slvt l=20n nfin=2
Nn2 m b vss vss nmos_slvt l=20n nfin=2
Np1 y a vdd vdd pmos_slvt l=20n
+ nfin=1
.ends sel
"""
SLICE = """
.subckt slice a b y0 y1 z vdd vss
Xd a b y0 y1 vdd vss dom
Xs a b z vdd vss sel
.ends slice
"""


def test_the_leaf_domain_keyed_by_its_name():
    import zlib
    text = LEAVES + DOMAIN + MUX + SLICE
    out, top = mismatch.seeded(text, "slice", 6, domains=("dom", "sel"))
    subs = mismatch.parse(out)
    rng = np.random.default_rng([6, zlib.crc32(b"sel")])
    expected = [rng.normal(0, 0.015) for _ in range(3)]
    assert mismatch.draws("\n".join(subs["sel__s6"].lines)) == pytest.approx(expected, rel=1e-6)
    # the continuation line carries its device's draw
    assert "delvtrand=" in subs["sel__s6"].lines[-2]
    assert any(line.split()[-1] == "sel__s6" for line in subs["slice__s6"].lines if line.startswith("Xs"))
    # the same draws with the leaf domain as the top, and another seed gives others
    alone, top_alone = mismatch.seeded(text, "sel", 6, domains=("dom", "sel"))
    assert top_alone == "sel__s6"
    assert mismatch.draws(alone) == pytest.approx(expected, rel=1e-6)
    assert mismatch.draws(mismatch.seeded(text, "sel", 7, domains=("sel",))[0]) != mismatch.draws(alone)
    # the other domain's copies are the same, line for line, with and without the leaf domain
    without, _ = mismatch.seeded(text, "slice", 6, domains=("dom",))
    subs0 = mismatch.parse(without)
    assert "sel__s6" not in subs0
    for name in subs0:
        if name != "slice__s6":
            assert subs0[name].lines == subs[name].lines, name
    # twice under the top: refused
    twice = text + ".subckt two a b z vdd vss\nXs1 a b z vdd vss sel\nXs2 a b z vdd vss sel\n.ends two\n"
    with pytest.raises(ValueError, match="domain sel appears 2 times"):
        mismatch.seeded(twice, "two", 1, domains=("sel",))
    # a leaf domain device that already carries a draw: refused
    carried = text.replace("Nn2 m b vss vss nmos_slvt l=20n nfin=2", "Nn2 m b vss vss nmos_slvt l=20n nfin=2 delvtrand=0")
    with pytest.raises(ValueError, match="already carries"):
        mismatch.seeded(carried, "slice", 1, domains=("dom", "sel"))


def test_mux4_in_the_project_top_leaves_the_corrector_draws():
    """mux4 is drawn in the slice's top (one draw a device line, 165 lines), keyed by its name, and
    the corrector's copies (dcc, phase_det) are the same, line for line, with and without it."""
    import zlib
    text = _project_text()
    assert "mux4" in mismatch.DOMAINS
    out, _ = mismatch.seeded(text, "bandboost_tx", 4)
    old, _ = mismatch.seeded(text, "bandboost_tx", 4, domains=("dcc", "phase_det", "predrv", "dcdrv", "booster"))
    subs, subs0 = mismatch.parse(out), mismatch.parse(old)
    mux = subs["mux4__s4"]
    n_lines = sum(1 for line in mux.lines if line.lstrip()[:1] in ("N", "n"))
    values = mismatch.draws("\n".join(mux.lines))
    assert len(values) == n_lines and n_lines >= 165
    rng = np.random.default_rng([4, zlib.crc32(b"mux4")])
    assert values[:3] == pytest.approx([rng.normal(0, 0.015) for _ in range(3)], rel=1e-6)
    assert set(subs) - set(subs0) == {"mux4__s4"}
    for name in subs0:
        if not name.startswith("bandboost_tx"):
            assert subs0[name].lines == subs[name].lines, name
    # the top differs only in the mux4 instance's target
    changed = [(a, b) for a, b in zip(subs0["bandboost_tx__s4"].lines, subs["bandboost_tx__s4"].lines) if a != b]
    assert len(changed) == 1 and changed[0][1].split()[0] == "Xmux" and changed[0][1].split()[-1] == "mux4__s4"


def _lines(sub) -> list[str]:
    return [line for line in sub.lines if line.lstrip()[:1] in ("N", "n")]


def test_the_driver_leaves_are_domains_and_move_no_other_draw():
    """predrv, dcdrv and booster under tx_drv: each drawn from its own name, one draw a line at its
    sigma under the rule (15 mV a 3-fin unit), and the copies of dcc, phase_det and mux4 the same, line for line, with them drawn or not."""
    import zlib
    text = _project_text()
    assert {"predrv", "dcdrv", "booster"} <= set(mismatch.DOMAINS)
    new, top = mismatch.seeded(text, "bandboost_tx", 3)
    old, _ = mismatch.seeded(text, "bandboost_tx", 3, domains=("dcc", "phase_det", "mux4"))
    subs, subs0 = mismatch.parse(new), mismatch.parse(old)
    assert set(subs) - set(subs0) == {"predrv__s3", "dcdrv__s3", "booster__s3", "tx_drv__s3"}
    for name in subs0:
        if name != "bandboost_tx__s3":
            assert subs0[name].lines == subs[name].lines, name
    for leaf in ("predrv", "dcdrv", "booster"):
        sub = subs[f"{leaf}__s3"]
        values = mismatch.draws("\n".join(sub.lines))
        assert len(values) == len(_lines(sub)) == len(_lines(mismatch.parse(text)[leaf]))
        rng = np.random.default_rng([3, zlib.crc32(leaf.encode())])
        sigmas = [mismatch.statement_sigma_v(line) for line in _lines(mismatch.parse(text)[leaf])]
        assert values == pytest.approx([rng.standard_normal() * s for s in sigmas], rel=1e-6)
    # tx_drv's copy points at the drawn leaves; term and pad_esd keep their plain cells
    xs = {line.split()[0]: line.split()[-1] for line in subs["tx_drv__s3"].lines if line.startswith("X")}
    assert xs["Xpre"] == "predrv__s3" and xs["Xdc"] == "dcdrv__s3" and xs["Xbst"] == "booster__s3"
    assert xs["Xterm_p"] == "term" and xs["Xesd_n"] == "pad_esd"
    assert any(line.split()[0] == "Xdrv" and line.split()[-1] == "tx_drv__s3" for line in subs[top].lines)


def _fins(sub, prefix: str) -> list[int]:
    import re
    return [int(re.search(r"nfin=(\d+)", line).group(1)) for line in _lines(sub)
            if re.match(rf"{prefix}(_\d+)?\s", line.lstrip())]


def test_the_arrays_keep_the_fins_and_draw_each_unit():
    """predrv's pairs (20 units a side) and dcdrv's pair (10 a side) as arrays: the same total fins
    as the devices they replace, every unit its own draw; the tails one line each."""
    subs = mismatch.parse(_project_text())
    pre, dc = subs["predrv"], subs["dcdrv"]
    for side, total in (("N0a", 40), ("N0b", 40), ("N1a", 180), ("N1b", 180), ("N2a", 880), ("N2b", 880)):
        fins = _fins(pre, side)
        assert len(fins) == 20 and sum(fins) == total and len(set(fins)) == 1, side
    for side in ("N1", "N2"):
        fins = _fins(dc, side)
        assert len(fins) == 10 and sum(fins) == 580, side
    for tail, fins in (("N0t", [40]), ("N1t", [90]), ("N2t", [440]), ("N1th", [90]), ("N2th", [440])):
        assert _fins(pre, tail) == fins
    assert _fins(dc, "Nt") == [735]
    out, _ = mismatch.seeded(_project_text(), "bandboost_tx", 1)
    drawn = mismatch.parse(out)["predrv__s1"]
    units = [line for line in _lines(drawn) if line.split()[0].startswith("N0a_")]
    values = [float(line.split("delvtrand=")[1]) for line in units]
    assert len(values) == 20 and len(set(values)) == 20
    # the unit's junction is a twentieth of the whole device's: the same nominal circuit
    assert "adej={40*fa/20}" in units[0] and "pdej={2*(40*fp+gp0)/20}" in units[0]


def test_the_half_rate_cut_is_drawn_after_the_lines_before_it():
    """predrv's half-rate cut (its switched tail halves, pass and pull-down, inverter and load
    switches) follows every line it did not replace, so those lines keep their place in the draws'
    order; each of its transistors is drawn by the rule from its own literal fins."""
    subs = mismatch.parse(_project_text())
    names = [line.split()[0] for line in _lines(subs["predrv"]) if line.lstrip().upper().startswith("N")]
    cut = ["N1th", "N2th", "Npass", "Npd", "Nhbn", "Nhbp", "Ns2p", "Ns2n", "Ns3p", "Ns3n"]
    assert names[-len(cut):] == cut
    assert names[:-len(cut)][-1] == "N2t"
    out, _ = mismatch.seeded(_project_text(), "bandboost_tx", 1)
    drawn = {line.split()[0]: line for line in _lines(mismatch.parse(out)["predrv__s1"])
             if line.lstrip().upper().startswith("N")}
    for name in cut:
        assert "delvtrand=" in drawn[name], name
    sigma = {name: mismatch.statement_sigma_v(drawn[name].split("delvtrand=")[0]) for name in cut}
    assert sigma["Ns3p"] == pytest.approx(0.015 * (3 / 2200) ** 0.5)
    assert sigma["Nhbn"] == pytest.approx(0.015)


def test_array_sigma():
    assert mismatch.array_sigma_v(20) == pytest.approx(0.015 / 20 ** 0.5)
    assert mismatch.array_sigma_v(1, 0.01) == pytest.approx(0.01)
    # the mean of many 20-unit arrays' draws has that sigma
    big = ".subckt u a vdd vss\n" + "".join(f"N{k} a a vss vss nmos_slvt l=20n nfin=2\n" for k in range(20)) + ".ends u\n"
    top = ".subckt top a vdd vss\n" + "".join(f"X{k} a vdd vss u\n" for k in range(400)) + ".ends top\n"
    text, _ = mismatch.seeded(big + top, "top", 2, domains=("top",))
    means = np.array(mismatch.draws(text)).reshape(400, 20).mean(axis=1)
    assert 0.9 * mismatch.array_sigma_v(20) < means.std() < 1.1 * mismatch.array_sigma_v(20)
    for bad in (0, -1, 2.5, True):
        with pytest.raises(ValueError):
            mismatch.array_sigma_v(bad)


def test_the_rule_one_unit_of_three_fins():
    """15 mV a 3-fin unit; a line of more fins at its array's sigma; none above 15 mV."""
    assert mismatch.UNIT_FINS == 3 and mismatch.SIGMA_VT_V == 0.015
    for nfin in (1, 2, 3):
        assert mismatch.line_sigma_v(nfin) == pytest.approx(0.015)
    assert mismatch.line_sigma_v(12) == pytest.approx(0.0075)  # four units: half, not a quarter
    assert mismatch.line_sigma_v(540) == pytest.approx(0.015 / 180 ** 0.5)
    # the line of n units has the sigma of an array of n unit lines
    assert mismatch.line_sigma_v(60) == pytest.approx(mismatch.array_sigma_v(20))
    for bad in (0, -3, 2.5, True):
        with pytest.raises(ValueError):
            mismatch.line_sigma_v(bad)
    assert mismatch.statement_sigma_v("Nx d g s b nmos_rvt l=20n\n+ nfin=27") == pytest.approx(0.005)
    for bad in ("Nx d g s b nmos_rvt l=20n", "Nx d g s b nmos_rvt l=20n nfin=3 nfin=3",
                "Nx d g s b nmos_rvt l=20n nfin={2*n}", "Nx d g s b nmos_rvt l=20n nfin=6 m=2"):
        with pytest.raises(ValueError):
            mismatch.statement_sigma_v(bad)


def test_wide_lines_draw_their_arrays_sigma_and_small_ones_keep_their_values():
    """The draws are the generator's standard normals times each line's sigma, in line order: a
    2-fin line keeps the value of a flat 15 mV draw, a 27-fin line takes a third of it."""
    import zlib
    text = (".subckt w a y vdd vss\nNs y a vss vss nmos_slvt l=20n nfin=2\n"
            "Nw y a vdd vdd pmos_slvt l=20n nfin=27\n.ends w\n"
            ".subckt top a y vdd vss\nXw a y vdd vss w\n.ends top\n")
    out, _ = mismatch.seeded(text, "top", 4, domains=("w",))
    rng = np.random.default_rng([4, zlib.crc32(b"w")])
    z = [rng.standard_normal() for _ in range(2)]
    assert mismatch.draws(out) == pytest.approx([0.015 * z[0], 0.005 * z[1]], rel=1e-6)
