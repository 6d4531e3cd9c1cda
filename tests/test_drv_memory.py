"""Known answers of the driver bench's after-edge steps (benches/blocks/drv_bench.py step_response,
bandboost.model (7b)), the isolated bits' place in the boost pattern, the figures' grid and the
headroom's two windows, and the lane's UI widths from the corrector's model (ui_bench
position_widths_ps, lane.lane_widths); a missing or garbled input fails."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.blocks import drv_bench  # noqa: E402
from bandboost import corrector, model  # noqa: E402

UI = drv_bench.UI
DT = 0.25e-12
EDGE = 10e-12
T0 = 0.5e-9  # bit 0's start at the pad


def pad_wave(bits, t, loss=0.0, slot3_s=0.0, loss_ui=1.0):
    """vd of the bits from T0: linear edges of EDGE centred on each boundary (slot-3 boundaries moved
    by slot3_s); an edge that follows an edge one UI before loses `loss` of the swing for loss_ui
    after its boundary (a known after-edge step), +-0.15 V levels."""
    b = np.asarray(bits)
    v = np.full(t.size, 0.15 if b[0] else -0.15)
    for k in range(1, b.size):
        if b[k] == b[k - 1]:
            continue
        tc = T0 + k * UI + (slot3_s if k % 4 == 3 else 0.0)
        sign = 1.0 if b[k] else -1.0
        v += sign * 0.3 * np.clip((t - tc) / EDGE + 0.5, 0.0, 1.0)
        if k >= 2 and b[k - 1] != b[k - 2]:
            v -= sign * loss * 0.3 * ((t > tc) & (t < tc + loss_ui * UI))
    return v


def test_the_isolated_bits_lie_between_runs_and_in_slot_3():
    p = drv_bench.boost_pattern()
    bits = np.array(p.bits)
    assert list(bits[p.lone_one - 19:p.lone_one + 18]) == [0] * 19 + [1] + [0] * 16 + [1]
    assert list(bits[p.lone_zero - 19:p.lone_zero + 18]) == [1] * 19 + [0] + [1] * 16 + [0]
    assert p.lone_one % 4 == 3 and p.lone_zero % 4 == 3 and p.rise % 4 == 0 and p.fall % 4 == 0
    # the part starts and ends in runs of zeros and the 1010 run after it starts as it did without it
    assert list(bits[p.memory_end - 16:p.memory_end + 2]) == [0] * 16 + [1, 0]
    assert list(bits[p.memory - 16:p.memory]) == [0] * 16
    assert p.memory == p.steps_end + 1 and p.hf == p.memory_end + 8  # 8 UI of 1010 settle the tone
    # the low-frequency window and the swing's runs are before it, the 1010 windows after it
    lf, hf = drv_bench.boost_windows(0.0, p)
    assert lf[1] <= p.memory * UI + 1e-18 and hf[0] >= p.memory_end * UI
    assert p.short_end < len(p.bits) and p.short_end == p.lone_zero + 16


@pytest.mark.parametrize("loss", [0.0, 0.1])
def test_after_edge_steps_known_answer(loss):
    p = drv_bench.boost_pattern()
    t = np.arange(0.0, T0 + (p.short_end + 3) * UI, DT)
    vd = pad_wave(p.bits, t, loss=loss, slot3_s=0.8e-12)
    st = drv_bench.step_response(t, vd, T0, p, 3)
    model.check_step(st)
    # the after-run steps are the plain edges; the after-edge ones differ by the known loss alone,
    # with the bench's slot-3 offset (0.8 ps) taken out of the first edge
    k = np.arange(st.rise_v.size) * st.dt_s - st.edge_s
    dip = loss * 0.3 * ((k > 0) & (k < UI))
    assert st.slot3_shift_s == pytest.approx((0.8e-12, 0.8e-12), abs=0.01e-12)
    assert st.rise_edge_v == pytest.approx(st.rise_v - dip, abs=2e-3)
    assert st.fall_edge_v == pytest.approx(st.fall_v + dip, abs=2e-3)
    far = np.abs(k - 0.5 * UI) < 0.3 * UI  # away from the dip's own edges
    assert (st.rise_edge_v - st.rise_v)[far] == pytest.approx(-dip[far], abs=1e-9)
    assert (st.fall_edge_v - st.fall_v)[far] == pytest.approx(dip[far], abs=1e-9)


def test_after_edge_steps_refuse_a_run_with_no_isolated_edge():
    p = drv_bench.boost_pattern()
    t = np.arange(0.0, T0 + (p.short_end + 3) * UI, DT)
    bits = list(p.bits)
    bits[p.lone_one] = 0  # the isolated 1 is missing: no crossing where its first edge should be
    with pytest.raises(ValueError):
        drv_bench.step_response(t, pad_wave(bits, t), T0, p, 3)
    # a waveform that ends before the last record
    short = t < T0 + (p.lone_zero + 4) * UI
    with pytest.raises(ValueError):
        drv_bench.step_response(t[short], pad_wave(p.bits, t)[short], T0, p, 3)


def test_figures_grid_leaves_the_isolated_bits_out():
    p = drv_bench.boost_pattern()
    t = np.arange(0.0, drv_bench.TCK0 + drv_bench.PERIOD + (len(p.bits) + 6) * UI, DT)
    t0 = drv_bench.TCK0 + drv_bench.PERIOD + 1.3 * UI
    bits = np.array(p.bits)
    base = pad_wave_at(bits, t, t0, {})
    # the isolated bits' crossings 3 ps late: the grid is where the other crossings put it
    late = pad_wave_at(bits, t, t0, {k: 3e-12 for k in range(p.memory, p.memory_end)})
    assert drv_bench.figures_grid(t, late, t0, p) == pytest.approx(drv_bench.figures_grid(t, base, t0, p), abs=1e-15)
    assert drv_bench.figures_grid(t, base, t0, p) == pytest.approx(t0, abs=0.05e-12)


def pad_wave_at(bits, t, t0, late):
    v = np.full(t.size, 0.15 if bits[0] else -0.15)
    for k in range(1, bits.size):
        if bits[k] != bits[k - 1]:
            tc = t0 + k * UI + late.get(k, 0.0)
            v += (0.3 if bits[k] else -0.3) * np.clip((t - tc) / EDGE + 0.5, 0.0, 1.0)
    return v


class FakeRaw:
    def __init__(self, vectors):
        self.vectors = vectors

    def vec(self, name):
        if name not in self.vectors:
            raise KeyError(name)
        return self.vectors[name]


def probes(t):
    out = {}
    for stem in ("dc1", "dc2", "p3a", "p3b"):
        out[f"hd_{stem}_vds"] = 0.2 + 0.0 * t
        out[f"hd_{stem}_vdsat"] = 0.1 + 0.0 * t
        out[f"hd_{stem}_ids"] = (1e-3 if stem in ("dc1", "p3a") else 0.5e-3) + 0.0 * t
    for stem in drv_bench.HEADROOM_TAILS.values():
        out[f"hd_{stem}_vds"] = 0.2 + 0.0 * t
        out[f"hd_{stem}_vdsat"] = 0.1 + 0.0 * t
    out["v(pad_p)"] = 0.5 + 0.0 * t
    out["v(pad_n)"] = 0.5 + 0.0 * t
    return out


def test_headroom_over_two_windows_leaves_the_gap_out():
    t = np.linspace(0, 4e-9, 4001)
    vec = probes(t)
    # a dip of the DC pair's margin to -0.05 V and a common-mode step inside the gap (1.5 .. 2.5 ns)
    gap = (t > 1.5e-9) & (t < 2.5e-9)
    vec["hd_dc1_vds"] = np.where(gap, 0.05, 0.2)
    vec["v(pad_p)"] = np.where(gap, 0.9, 0.5)
    # below Vdsat for 0.2 ns in the first window (0.5 .. 1.5) and 0.3 ns in the second (2.5 .. 3.5)
    below = ((t > 0.6e-9) & (t < 0.8e-9)) | ((t > 2.7e-9) & (t < 3.0e-9))
    vec["hd_dc1_vds"] = np.where(below, 0.09, vec["hd_dc1_vds"])
    figs = drv_bench.headroom_figures(FakeRaw(vec), t, (0.5e-9, 1.5e-9), (2.5e-9, 3.5e-9))
    assert figs["headroom_dc_pair_mv"] == pytest.approx(-10.0, abs=1e-9)
    assert figs["headroom_dc_pair_below_pct"] == pytest.approx(25.0, abs=0.2)  # 0.5 ns of 2 ns
    assert figs["pad_cm_mvpp"] == pytest.approx(0.0, abs=1e-9)
    one = drv_bench.headroom_figures(FakeRaw(vec), t, (0.5e-9, 3.5e-9))
    assert one["headroom_dc_pair_mv"] == pytest.approx(-50.0, abs=1e-9) and one["pad_cm_mvpp"] > 100
    # either window's order
    swapped = drv_bench.headroom_figures(FakeRaw(vec), t, (2.5e-9, 3.5e-9), (0.5e-9, 1.5e-9))
    assert swapped == pytest.approx(figs)
    with pytest.raises(ValueError):
        drv_bench.headroom_figures(FakeRaw(vec), t)
    with pytest.raises(ValueError):
        drv_bench.headroom_figures(FakeRaw(vec), t, (1.5e-9, 0.5e-9))


def corrector_model(rise, fall, delay_step=0.8):
    rows = tuple(tuple(delay_step * c for c in range(32)) for _ in range(4))
    return corrector.Corrector(corner="ss", seed=None, quadrature_ps=4.0, delay_ps=rows, ref_trims=(16, 12, 16, 12),
                               pad_rise_ps=tuple(rise), pad_fall_ps=tuple(fall), amp_v=0.15, dc_v=0.0,
                               sense_gain=0.5, sense_offset_v=0.0, cmp_offset_v=0.0, tau_ns=5.0)


def test_position_widths_at_trims_known_answer():
    from benches.blocks import ui_bench

    # boundaries at 0, 40, 80, 120 ps as rises, each fall 1 ps later (a distortion the widths leave out)
    m = corrector_model([10.0, 50.0, 90.0, 130.0], [11.0, 51.0, 91.0, 131.0])
    assert ui_bench.position_widths_ps(m, (16, 12, 16, 12)) == pytest.approx((40.0, 40.0, 40.0, 40.0))
    # one code more on phases 90 and 270: boundaries 1 and 3 0.8 ps later
    assert ui_bench.position_widths_ps(m, (16, 13, 16, 13)) == pytest.approx((40.8, 39.2, 40.8, 39.2))
    # and the 1010 widths carry the distortion: UI 0 from a rise to a fall
    assert m.pad_widths_ps((16, 12, 16, 12)) == pytest.approx([41.0, 39.0, 41.0, 39.0])
    with pytest.raises(ValueError):
        ui_bench.position_widths_ps(m, (16, 12, 16, 40))


def test_lane_widths_need_the_corrector_and_trims():
    from benches import lane

    m = corrector_model([10.0, 50.0, 90.0, 130.0], [11.0, 51.0, 91.0, 131.0])
    w = lane.lane_widths(lane.Codes(25, 6, (16, 13, 16, 13), corrector=m))
    assert w.widths_s == pytest.approx((40.8e-12, 39.2e-12, 40.8e-12, 39.2e-12))
    assert w.first_slot == 0 and "16/13/16/13" in w.source
    with pytest.raises(ValueError):
        lane.lane_widths(lane.Codes(25, 6, (16, 13, 16, 13)))
    with pytest.raises(ValueError):
        lane.lane_widths(lane.Codes(25, 6, None, corrector=m))


def lane_pads(first_slot_offsets, t_pad0, n_bits):
    """PRBS7 at the pads from sent bit 0 at t_pad0, each boundary of slot q moved by offsets[q], 10 ps edges."""
    from bandboost import prbs

    pattern = prbs.prbs7(127)
    sent = pattern[np.arange(n_bits) % 127]
    t = np.arange(0.0, t_pad0 + (n_bits + 2) * UI, 0.25e-12)
    v = np.full(t.size, 0.15 if sent[0] else -0.15)
    for s in range(1, n_bits):
        if sent[s] != sent[s - 1]:
            tc = t_pad0 + s * UI + first_slot_offsets[s % 4]
            v += (0.3 if sent[s] else -0.3) * np.clip((t - tc) / EDGE + 0.5, 0.0, 1.0)
    return t, v


def test_pad_slot_check_finds_the_slots_and_refuses_a_turn():
    from types import SimpleNamespace

    from benches import model_bench

    widths = model.LaneWidths((38.8e-12, 40.7e-12, 40.3e-12, 40.2e-12), "test", 0)
    offsets = model.slot_offsets(widths.widths_s, 4, 0)
    t_pad0, first, delay = 0.3e-9, 86, 1.0123e-9
    t, pad = lane_pads(offsets, t_pad0, first + 254 + 10)
    result = SimpleNamespace(bits=254, t_counted_s=t_pad0 + first * UI + delay)
    out = model_bench.pad_slot_check(t, pad, result, first, widths, delay)
    got = [out[f"model_lane_pad_slot_err_ps_q{q}"] for q in range(4)]
    assert got == pytest.approx(offsets * 1e12, abs=0.01)
    assert out["model_lane_slot_fit_ps_r0"] < 0.01 and out["model_lane_first_slot"] == (first % 4)
    assert out["model_lane_pad_index_shift"] == 0
    # a channel delay guessed a UI and a half off still finds the same UIs (the pads' own alignment)
    late = model_bench.pad_slot_check(t, pad, SimpleNamespace(bits=254, t_counted_s=result.t_counted_s + 1.4 * UI),
                                      first, widths, delay)
    assert late["model_lane_slot_fit_ps_r0"] < 0.01
    # the widths of another slot order: the check fails
    turned = model.LaneWidths(tuple(np.roll(widths.widths_s, 1)), "turned", 0)
    with pytest.raises(ValueError, match="turned"):
        model_bench.pad_slot_check(t, pad, result, first, turned, delay)
