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


def test_the_project_composites():
    """The corrector's two domains inside the slice's top, on the project's own netlists."""
    from bandboost import spice
    root = spice.ROOT / "circuits"
    names = ["clkbuf", "dcc_dly", "pd_xor", "cmp", "ser16to4", "mux4", "predrv", "dcdrv", "booster",
             "term", "pad_esd", "bias", "rcal_rep", "dcc", "phase_det", "tx_drv", "rcal", "bandboost_tx"]
    text = "\n".join((root / f"{n}.sp").read_text() for n in names)
    out, top = mismatch.seeded(text, "bandboost_tx", 2)
    assert top == "bandboost_tx__s2"
    subs = mismatch.parse(out)
    assert {"clkbuf__dcc_xcb90__s2", "dcc_dly__dcc_xd270__s2", "pd_xor__phase_det_xpd__s2",
            "cmp__phase_det_xcmp__s2", "dcc__s2", "phase_det__s2"} <= set(subs)
    # the calibration's comparator, outside the domains, keeps the plain cmp
    assert "rcal__s2" not in subs and not any(s.startswith("cmp__rcal") for s in subs)


MUX = """
.subckt sel a b y vdd vss
Nn1 y a m vss nmos_slvt l=20n nfin=2
Nn2 m b vss vss nmos_slvt l=20n nfin=2
Np1 y a vdd vdd pmos_slvt l=20n nfin=1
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
    from bandboost import spice
    root = spice.ROOT / "circuits"
    names = ["clkbuf", "dcc_dly", "pd_xor", "cmp", "ser16to4", "mux4", "predrv", "dcdrv", "booster",
             "term", "pad_esd", "bias", "rcal_rep", "dcc", "phase_det", "tx_drv", "rcal", "bandboost_tx"]
    text = "\n".join((root / f"{n}.sp").read_text() for n in names)
    assert "mux4" in mismatch.DOMAINS
    out, _ = mismatch.seeded(text, "bandboost_tx", 4)
    old, _ = mismatch.seeded(text, "bandboost_tx", 4, domains=("dcc", "phase_det"))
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
