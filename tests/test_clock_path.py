"""The clock-path deck's text and the delay table's measurement, on synthetic waveforms with known
delays (no ngspice)."""
import re
from pathlib import Path

import numpy as np
import pytest

from benches.blocks import clock_path as cp

P = cp.CLOCK_PERIOD_S
EDGE = cp.CLOCK_EDGE_S
VDD = 0.7
START = cp.START_PERIODS * P
HOLD = cp.HOLD_PERIODS * P
TSTOP = START + cp.CODES * HOLD + P


def trapezoid_points(first_rise_s, tstop, delay_rise, delay_fall):
    """PWL corners of a 50 % clock (mid-level crossings at first_rise + n P and + P / 2), its rising
    edges shifted by delay_rise(t) and its falling edges by delay_fall(t) (functions of the
    undelayed crossing time)."""
    pts = [(0.0, 0.0)]
    n = 0
    while True:
        rise_mid = first_rise_s + n * P
        if rise_mid > tstop:
            break
        for mid, lo, hi in ((rise_mid, 0.0, VDD), (rise_mid + P / 2, VDD, 0.0)):
            shift = delay_rise(mid) if lo == 0.0 else delay_fall(mid)
            c = mid + shift
            pts += [(c - EDGE / 2, lo), (c + EDGE / 2, hi)]
        n += 1
    t, v = zip(*pts)
    return np.array(t), np.array(v)


def code_at(t):
    """The code held at time t by the table's schedule: code c from START + c HOLD (code 0 through
    the start-up), code 31 to the end."""
    return int(min(max(0, (t - START) // HOLD), cp.CODES - 1))


def synthetic(rise_ps, fall_ps):
    """Time grid, sources and outputs of four phases with the given delay tables (ps)."""
    t = np.arange(0.0, TSTOP + 2e-12, 0.5e-12)
    sources, outputs = [], []
    for k in range(4):
        first = P + k * cp.UI_S + EDGE / 2
        ts, vs = trapezoid_points(first, TSTOP + P, lambda m: 0.0, lambda m: 0.0)
        to, vo = trapezoid_points(first, TSTOP + P, lambda m: rise_ps[k][code_at(m)] * 1e-12,
                                  lambda m: fall_ps[k][code_at(m)] * 1e-12)
        sources.append(np.interp(t, ts, vs))
        outputs.append(np.interp(t, to, vo))
    return t, sources, outputs


def tables(rise0, fall0, step_r, step_f):
    codes = np.arange(cp.CODES)
    rise = [rise0 + 0.7 * k + step_r * codes for k in range(4)]
    fall = [fall0 + 0.3 * k + step_f * codes for k in range(4)]
    return np.array(rise), np.array(fall)


@pytest.mark.parametrize("rise0, fall0", [(30.0, 33.0), (33.0, 30.0), (70.0, 48.0)])
def test_delay_table_recovers_known_delays_in_both_orders(rise0, fall0):
    # rise delay above, then below the fall delay, and delays past half a period (the output's
    # opposite edge comes first after the source edge): a swapped edge or a wrong pairing shows
    rise, fall = tables(rise0, fall0, 0.5, 0.45)
    t, src, out = synthetic(rise, fall)
    r, f = cp.delay_table(t, src, out, VDD, START, HOLD)
    assert np.max(np.abs(r * 1e12 - rise)) < 0.01  # linear edges, linear interpolation: exact
    assert np.max(np.abs(f * 1e12 - fall)) < 0.01
    cp.check_monotonic(r * 1e12, f * 1e12)


def test_an_output_edge_past_the_hold_raises():
    # phase 90's source rises 207.5 ps into a code's 320 ps hold, inside the window: a rise delay of
    # 60.7 + 2 ps a code passes the remaining 112.5 ps from code 26 on
    rise, fall = tables(60.0, 40.0, 2.0, 0.5)
    t, src, out = synthetic(rise, fall)
    with pytest.raises(cp.TableError, match="lands past the code's hold"):
        cp.delay_table(t, src, out, VDD, START, HOLD)


def test_a_table_that_does_not_rise_raises_with_phase_and_code():
    rise, fall = tables(30.0, 30.0, 0.5, 0.5)
    fall[2][20] = fall[2][19] - 0.1
    t, src, out = synthetic(rise, fall)
    r, f = cp.delay_table(t, src, out, VDD, START, HOLD)
    with pytest.raises(cp.TableError, match=r"phase 180: the fall delay does not rise from code 19 to 20"):
        cp.check_monotonic(r * 1e12, f * 1e12)
    rise[0][5] = rise[0][4]  # equal is not rising
    with pytest.raises(cp.TableError, match=r"phase 0: the rise delay .* code 4 to 5"):
        cp.check_monotonic(rise, tables(30.0, 30.0, 0.5, 0.5)[1])


def test_missing_or_garbled_waveforms_fail():
    rise, fall = tables(30.0, 30.0, 0.5, 0.5)
    t, src, out = synthetic(rise, fall)
    flat = [np.zeros_like(t)] + out[1:]
    with pytest.raises(cp.TableError, match="phase 0, code 0, rise: no output edge"):
        cp.delay_table(t, src, flat, VDD, START, HOLD)
    short = t < START + 10 * HOLD
    with pytest.raises(cp.TableError, match="no source edge"):
        cp.delay_table(t[short], [s[short] for s in src], [o[short] for o in out], VDD, START, HOLD)
    bad = out[3].copy()
    bad[100] = np.nan
    with pytest.raises(cp.TableError, match="not finite"):
        cp.delay_table(t, src, out[:3] + [bad], VDD, START, HOLD)
    with pytest.raises(cp.TableError, match="time does not rise"):
        cp.crossings(t[::-1], src[0], VDD / 2, True)
    with pytest.raises(cp.TableError, match="supply"):
        cp.delay_table(t, src, out, 0.0, START, HOLD)


def write_ascii_raw(path, names, t, columns):
    lines = ["Title: * synthetic clock path", "Date: Thu Jan  1 00:00:00  2026", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names) + 1}", f"No. Points: {t.size}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{k + 1}\t{n}\t{'current' if n.startswith('i(') else 'voltage'}" for k, n in enumerate(names)]
    lines.append("Values:")
    for j in range(t.size):
        lines.append(f" {j}\t{t[j]:.15e}")
        lines += [f"\t{c[j]:.15e}" for c in columns]
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")


def synthetic_raw(path, rise, fall, drop=None, stride=2):
    t, src, out = synthetic(rise, fall)
    t, src, out = t[::stride], [s[::stride] for s in src], [o[::stride] for o in out]
    names = [f"v(ckg{p})" for p in cp.PHASES] + [f"v(ck{p})" for p in cp.PHASES] + ["v(vdd_dcc)", "i(vdd_dcc)"]
    cols = src + out + [np.full_like(t, VDD), np.full_like(t, -100e-6)]
    keep = [k for k, n in enumerate(names) if n != drop]
    write_ascii_raw(path, [names[k] for k in keep], t, [cols[k] for k in keep])


def test_table_from_a_raw_file_and_its_power(tmp_path):
    rise, fall = tables(40.0, 40.5, 0.55, 0.5)
    synthetic_raw(tmp_path / "clock_path.raw", rise, fall)
    table = cp.table_from_raw(tmp_path / "clock_path.raw", "tt", None)
    assert np.max(np.abs(np.array(table.rise_ps) - rise)) < 0.02
    assert np.max(np.abs(np.array(table.fall_ps) - fall)) < 0.02
    assert table.power_uw == pytest.approx(70.0, rel=1e-3)  # 100 uA from 0.7 V
    assert table.delay_ps(1, 16) == pytest.approx((rise[1][16] + fall[1][16]) / 2, abs=0.02)


def test_a_raw_file_without_a_vector_or_garbled_fails(tmp_path):
    rise, fall = tables(40.0, 40.5, 0.55, 0.5)
    synthetic_raw(tmp_path / "a.raw", rise, fall, drop="v(ck270)")
    with pytest.raises(cp.TableError, match="ck270"):
        cp.table_from_raw(tmp_path / "a.raw", "tt", None)
    text = (tmp_path / "a.raw").read_text().replace("No. Points:", "No. Pts:")
    (tmp_path / "b.raw").write_text(text)
    with pytest.raises(cp.TableError):
        cp.table_from_raw(tmp_path / "b.raw", "tt", None)
    with pytest.raises(cp.TableError):
        cp.table_from_raw(tmp_path / "missing.raw", "tt", None)


def test_a_non_monotonic_raw_file_raises(tmp_path):
    rise, fall = tables(40.0, 40.5, 0.55, 0.5)
    rise[3][31] = rise[3][30] - 0.3
    synthetic_raw(tmp_path / "c.raw", rise, fall)
    with pytest.raises(cp.TableError, match="phase 270: the rise delay does not rise from code 30 to 31"):
        cp.table_from_raw(tmp_path / "c.raw", "tt", None)


# ---- the deck's text ---------------------------------------------------------------------------

def test_deck_has_the_lane_loads_and_bench_sources():
    text = cp.deck(cp.ClockSetup(tstop_s=2e-9, perr_s=(0.0, 4e-12, 0.0, 4e-12), trims=(16, 3, 31, 0)))
    assert ".include header.spice" in text and ".include cells.spice" in text
    assert ".include $ROOT/circuits/dcc.sp" in text and "phase_det" not in text
    assert "seeded.spice" not in text
    # the device under test and its contract's instance names
    assert re.search(r"^Xcp ckin0 ckin90 ckin180 ckin270 t0_0 .* t270_4 ck0 ck90 ck180 ck270 "
                     r"vdd_dcc 0 clock_path$", text, re.M)
    assert re.search(r"^Xdcc ckin0 ckin90 ckin180 ckin270$", text, re.M)
    # the spines carry no phase detector: the UI detector sits at the pads
    assert not re.search(r"^\s*Xpdet|\bpd_xor\b|\bvdd_pd\b|\bstrobe\b|^Vs[01] ", text, re.M | re.I)
    # loads: mux4 with its bias, ser16to4 on ck0
    assert "Xmux q0 q1 q2 q3 ck0 ck90 ck180 ck270 vbn_cml mux_p mux_n vdd 0 mux4" in text
    assert "Xbias iref idle vbn_cml" in text and "Iref vdd iref 0.0001" in text
    assert re.search(r"^Xser d0 .* d15 ck0 ckw ", text, re.M)
    # clocks through 100 ohm with 15 ps edges; phase 90 4 ps late
    assert "Vck90 ckg90 0 PULSE(0 {vdd} 2.04e-10 1.5e-11 1.5e-11 6.5e-11 1.6e-10)" in text
    assert "Rck270 ckg270 ckin270 100" in text
    # static trims: code 3 on phase 90 is bits 0 and 1 high; 31 on phase 180 every bit
    assert "Vt90_0 tg90_0 0 PWL(0 {vdd})" in text and "Vt90_2 tg90_2 0 PWL(0 0)" in text
    assert all(f"Vt180_{b} tg180_{b} 0 PWL(0 {{vdd}})" in text for b in range(5))
    assert "Rt0_4 tg0_4 t0_4 100" in text


def test_deck_schedules_have_real_edges():
    setup = cp.ClockSetup(tstop_s=3e-9, trims=((0.0, (16, 16, 16, 16)), (1e-9, (16, 17, 16, 16)),
                                               (2e-9, (16, 16, 16, 16))))
    text = cp.deck(setup)
    assert "Vt90_0 tg90_0 0 PWL(0 0 1e-09 0 1.03e-09 {vdd} 2e-09 {vdd} 2.03e-09 0)" in text
    assert "Vt0_0 tg0_0 0 PWL(0 0)" in text


def test_seeded_top_is_used_when_seed_is_given():
    text = cp.deck(cp.ClockSetup(tstop_s=1e-9, seed=3))
    assert ".include seeded.spice" in text
    top = cp.seeded_top(3)
    assert top != "clock_path" and "s3" in top
    assert re.search(rf"^Xcp .* vdd_dcc 0 {re.escape(top)}$", text, re.M)
    assert cp.seeded_top(4) != top


def test_prepare_writes_the_seeded_copy(tmp_path, monkeypatch):
    # cells.spice as the run folder would hold it, from the project's circuits; no corner header needed
    from bandboost import spice

    def fake_prepare(folder, corner, cells, wire_scale=None):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "cells.spice").write_text(spice.cell_text(cells))
        return Path(folder)

    monkeypatch.setattr(cp.spice, "prepare", fake_prepare)
    path = cp.prepare(tmp_path, "tt", cp.ClockSetup(tstop_s=1e-9, seed=2))
    seeded = (tmp_path / "seeded.spice").read_text()
    assert f".subckt {cp.seeded_top(2)} " in seeded
    assert "delvtrand=" in seeded and "xd90" in seeded.lower()
    assert cp.seeded_top(2) in path.read_text()


@pytest.mark.parametrize("kwargs", [dict(trims=(16, 16, 16)), dict(trims=(16, 16, 16, 32)),
                                    dict(perr_s=(0.0, 0.0)), dict(tstop_s=0.0), dict(seed=-1),
                                    dict(trims=((1e-9, (1, 1, 1, 1)),)),
                                    dict(trims=((0.0, (1, 1, 1, 1)), (1e-9, (2, 2, 2, 2)), (0.5e-9, (3, 3, 3, 3))))])
def test_setup_refuses_bad_fields(kwargs):
    args = dict(tstop_s=1e-9) | kwargs
    with pytest.raises(ValueError):
        cp.ClockSetup(**args)


@pytest.mark.parametrize("kwargs", [dict(sel=1), dict(strobe=(1e-9,))])
def test_setup_has_no_phase_detector_fields(kwargs):
    # the spines no longer carry the phase detector: a select or a strobe is an unknown field
    with pytest.raises(TypeError):
        cp.ClockSetup(tstop_s=1e-9, **kwargs)


def test_table_setup_steps_every_code_once():
    setup = cp.table_setup()
    sched = setup.trim_schedule()
    assert [codes[0] for _, codes in sched] == list(range(cp.CODES))
    assert all(len(set(codes)) == 1 for _, codes in sched)
    assert setup.tstop_s == pytest.approx(START + cp.CODES * HOLD + P)


@pytest.mark.parametrize("t_rise, t_fall", [(10e-12, 20e-12), (20e-12, 10e-12)])
def test_edge_times_of_known_ramps(t_rise, t_fall):
    # linear ramps 0..vdd: the 20-80 % time is 0.6 of the ramp; unequal ramps catch a swap
    pts_t = [0.0, 100e-12, 100e-12 + t_rise, 180e-12, 180e-12 + t_fall, 400e-12]
    pts_v = [0.0, 0.0, VDD, VDD, 0.0, 0.0]
    t = np.linspace(0.0, 400e-12, 4001)
    v = np.interp(t, pts_t, pts_v)
    rise, fall = cp.edge_ps(t, v, VDD, 50e-12, 250e-12)
    assert rise == pytest.approx(0.6 * t_rise * 1e12, abs=1e-3)
    assert fall == pytest.approx(0.6 * t_fall * 1e12, abs=1e-3)
    with pytest.raises(cp.TableError, match="no rising edge"):
        cp.edge_ps(t, v, VDD, 300e-12, 400e-12)


def test_edges_from_a_raw_file(tmp_path):
    rise, fall = tables(40.0, 40.5, 0.55, 0.5)
    synthetic_raw(tmp_path / "e.raw", rise, fall)
    edges = cp.edges_from_raw(tmp_path / "e.raw")
    assert set(edges) == {0, 16, 31}
    for per_code in edges.values():
        for r, f in per_code:
            assert r == pytest.approx(0.6 * EDGE * 1e12, abs=0.05)
            assert f == pytest.approx(0.6 * EDGE * 1e12, abs=0.05)
    synthetic_raw(tmp_path / "f.raw", rise, fall, drop="v(ck90)")
    with pytest.raises(cp.TableError, match="ck90"):
        cp.edges_from_raw(tmp_path / "f.raw")


def test_table_run_keeps_its_time_step_and_start_up():
    # the table's transient: 2 ps at most (against 1 ps at tt, see TABLE_TSTEP_MAX_S) and code 0's
    # window after the start-up periods, which begin one period after t = 0 (the sources' first edge)
    setup = cp.table_setup()
    assert setup.tstep_max_s == pytest.approx(2e-12)
    assert re.search(rf"^tran 0\.5p {setup.tstop_s:.6g} 0 2e-12 uic$", cp.deck(setup), re.M)
    lo, hi, end = cp.window(0, START, HOLD)
    assert lo >= 3 * P and hi - lo == pytest.approx(P) and end == pytest.approx(START + HOLD)
    # the other decks keep their own step: ClockSetup's default is unchanged
    assert cp.ClockSetup(tstop_s=1e-9).tstep_max_s == pytest.approx(1e-12)


def test_a_raw_file_of_another_start_up_is_refused(tmp_path):
    # a table run with a longer start-up (codes two holds later than this schedule reads them) gives
    # equal delays at the first codes: the reading raises, it does not shift the table silently
    codes = np.arange(cp.CODES)
    rise = np.array([30.0 + 0.7 * codes] * 4)
    fall = np.array([31.0 + 0.7 * codes] * 4)
    shifted = lambda m: max(0, int((m - START) // HOLD) - 2)  # noqa: E731
    t = np.arange(0.0, TSTOP + 2 * HOLD + 2e-12, 0.5e-12)
    sources, outputs = [], []
    for k in range(4):
        first = P + k * cp.UI_S + EDGE / 2
        ts, vs = trapezoid_points(first, TSTOP + 2 * HOLD + P, lambda m: 0.0, lambda m: 0.0)
        to, vo = trapezoid_points(first, TSTOP + 2 * HOLD + P,
                                  lambda m: rise[k][min(shifted(m), cp.CODES - 1)] * 1e-12,
                                  lambda m: fall[k][min(shifted(m), cp.CODES - 1)] * 1e-12)
        sources.append(np.interp(t, ts, vs))
        outputs.append(np.interp(t, to, vo))
    r, f = cp.delay_table(t, sources, outputs, VDD, START, HOLD)
    with pytest.raises(cp.TableError, match=r"does not rise from code [01] to [12] "):
        cp.check_monotonic(r * 1e12, f * 1e12)
