"""The UI-spread bench without ngspice: its deck's text, the widths read from a synthetic pad
waveform with a known answer, its refusals, and the seeds' loop on stand-in blocks (Icarus runs the
logic's training; the transistor deck is replaced by the model's own widths)."""
import re
from pathlib import Path

import numpy as np
import pytest

from benches.logic import logic_bench as lb
from benches.blocks import ui_bench as ub
from benches.blocks import clock_path
from benches.blocks import pd_bench


def test_deck_levels_ports_and_error():
    text = ub.deck(ub.UiSetup(term_code=0b10110, boost_code=0b011, trims=(16, 9, 17, 1), quadrature_ps=-4.0))
    # words: d even high, d odd low
    assert "Rd0 vhi d0 100" in text and "Rd1 0 d1 100" in text and "Rd14 vhi d14 100" in text and "Rd15 0 d15 100" in text
    # codes and trims, bit 0 first
    assert [l.split()[1] for l in text.splitlines() if re.match(r"Rc\d ", l)] == ["0", "vhi", "vhi", "0", "vhi"]
    assert [l.split()[1] for l in text.splitlines() if re.match(r"Rb\d ", l)] == ["vhi", "vhi", "0"]
    assert [l.split()[1] for l in text.splitlines() if l.startswith("Rt90_")] == ["vhi", "0", "0", "vhi", "0"]
    assert [l.split()[1] for l in text.splitlines() if l.startswith("Rt270_")] == ["vhi", "0", "0", "0", "0"]
    # the Q pair 4 ps early, the I pair on time
    assert ".param perr0=0 perr1=-4e-12 perr2=0 perr3=-4e-12" in text
    # the select and strobes low, the pads into 50 ohm to vdd
    for n in ("s0", "s1", "pe_strobe", "cal_en", "cal_strobe", "idle"):
        assert f"R{n} 0 {n} 100" in text
    assert "Rlp pad_p vfar 50" in text and "Rln pad_n vfar 50" in text
    ports = " ".join(l[1:].strip() if l.startswith("+") else l for l in text.splitlines()
                     if l.startswith("Xtx") or (l.startswith("+") and "pad_p" in text))
    assert ports.split()[-1] == "bandboost_tx"
    assert ".include seeded.spice" not in text
    seeded = ub.deck(ub.UiSetup(1, 1, (16,) * 4, seed=3), top="bandboost_tx_s3")
    assert ".include seeded.spice" in seeded and "vdd 0 bandboost_tx_s3" in seeded


def test_parallel_jobs_follow_the_cpus(monkeypatch):
    """No more jobs at once than MAX_PARALLEL, nor than the CPUs the process may use."""
    monkeypatch.setattr(ub, "MAX_PARALLEL", 4)
    monkeypatch.setattr(ub.os, "sched_getaffinity", lambda pid: {0, 1}, raising=False)
    assert ub.parallel_jobs() == 2
    monkeypatch.setattr(ub.os, "sched_getaffinity", lambda pid: set(range(8)), raising=False)
    assert ub.parallel_jobs() == 4
    monkeypatch.setattr(ub, "MAX_PARALLEL", 0)
    assert ub.parallel_jobs() == 1


def test_the_clocks_start_at_once_and_the_run_ends_after_the_periods_read():
    """From the operating point nothing moves before the first edge: ck0 rises at t = 0, ck90 a UI
    later plus its error; the run covers the first selection pulse after t_measure (up to a period
    later), UI 0's latency and the periods read."""
    setup = ub.UiSetup(1, 1, (16,) * 4, quadrature_ps=4.0)
    text = ub.deck(setup)
    assert "Vck0 ckg0 0 PULSE(0 {vdd} {0+perr0+0} " in text
    assert "Vck90 ckg90 0 PULSE(0 {vdd} {4e-11+perr1+0} " in text
    need = setup.t_measure_s + ub.PERIOD_S + ub.LATENCY_S + ub.UI_S / 2 + setup.periods * ub.PERIOD_S
    assert need < setup.tstop_s < need + ub.UI_S
    assert f"tran 0.5p {setup.tstop_s:.6g} 0 {setup.tstep_max_s:.6g}" in text


def test_setup_refuses_bad_codes():
    for kw in ({"term_code": 32}, {"boost_code": 8}, {"trims": (16, 16, 16)}, {"trims": (16, 16, 16, 40)},
               {"seed": -1}, {"quadrature_ps": float("nan")}):
        args = {"term_code": 1, "boost_code": 1, "trims": (16,) * 4} | kw
        with pytest.raises(ValueError):
            ub.UiSetup(**args)


def synthetic(widths_ps, latency_ps=35.0, polarity=1.0, t_sel0=170e-12, periods=10, dt=0.25e-12, drift_ps=0.0):
    """one0 rising at t_sel0 + 160 p ps (50 ps pulses), the pad's UI 0 starting latency later,
    UI k widths_ps[k] wide, q0 = 1 (UI 0 high): 10 ps straight edges centred on the boundaries."""
    t = np.arange(0.0, t_sel0 + (periods + 1) * 160e-12, dt)
    one0 = np.where(((t - t_sel0) % 160e-12 < 50e-12) & (t >= t_sel0), 0.7, 0.0)
    b = [t_sel0 + latency_ps * 1e-12 - 160e-12]        # a period before too, so UI 0 is not the first
    for p in range(periods + 2):
        for k, w in enumerate(widths_ps):   # UI 0 wider and UI 1 narrower by drift_ps each period
            b.append(b[-1] + (w + drift_ps * p * (1 if k == 0 else -1 if k == 1 else 0)) * 1e-12)
    knots_t, knots_v = [0.0], [-1.0]
    for j, tb in enumerate(b):
        after = 1.0 if j % 2 == 0 else -1.0
        knots_t += [tb - 5e-12, tb + 5e-12]
        knots_v += [-after, after]
    return t, polarity * 0.3 * np.interp(t, knots_t, knots_v), one0


@pytest.mark.parametrize("widths", [(42.0, 38.5, 40.5, 39.0), (39.0, 40.5, 38.5, 42.0)])
def test_widths_from_raw_known_answer(widths):
    t, vd, one0 = synthetic(widths)
    setup = ub.UiSetup(1, 1, (16,) * 4, t_measure_s=0.9e-9, periods=3)
    w, latency = ub.widths_from_raw(t, vd, one0, setup, 0.7)
    assert latency == pytest.approx(35e-12, abs=0.2e-12)  # one0 is a step between two 0.25 ps samples
    assert [x * 1e12 for x in w.widths_s] == pytest.approx(list(widths), abs=0.05)


def test_widths_from_raw_refusals():
    setup = ub.UiSetup(1, 1, (16,) * 4, t_measure_s=0.9e-9, periods=3)
    t, vd, one0 = synthetic((42.0, 38.5, 40.5, 39.0))
    with pytest.raises(ub.UiBenchError):      # pads swapped: UI 0 starts on a falling edge
        ub.widths_from_raw(t, -vd, one0, setup, 0.7)
    for latency in (10.0, 60.0):              # more than half a UI from the expected 36 ps
        t2, vd2, one02 = synthetic((42.0, 38.5, 40.5, 39.0), latency_ps=latency)
        with pytest.raises(ub.UiBenchError):
            ub.widths_from_raw(t2, vd2, one02, setup, 0.7)
    t3, vd3, one03 = synthetic((42.0, 38.5, 40.5, 39.0), drift_ps=0.4)
    with pytest.raises(ub.UiBenchError):      # still moving from period to period: not settled
        ub.widths_from_raw(t3, vd3, one03, setup, 0.7)
    with pytest.raises(ub.UiBenchError):      # the selection never rises
        ub.widths_from_raw(t, vd, np.zeros_like(t), setup, 0.7)
    with pytest.raises(ub.UiBenchError):      # no crossings at the pad
        ub.widths_from_raw(t, np.full_like(t, 0.1), one0, setup, 0.7)
    with pytest.raises(ub.UiBenchError):
        ub.widths_from_raw(t, vd, one0[:-1], setup, 0.7)


Delays = clock_path.PhaseDelays
Detector = pd_bench.Detector


SKEW = {1: (0.0, 0.7, -0.4, 0.3), 2: (0.0, -0.6, 0.5, -0.2)}   # each seed's rise offset (ps)
NOMINAL_RISE = [[20.0 + 0.5 * c for c in range(32)] for _ in range(4)]


def nominal_stand_in(corner="tt"):
    """The nominal blocks: 20 + 0.5 c ps on every phase, falls 3 ps later on phase 90 (which the
    model must not read), 8.8 mV/ps."""
    fall = [[x + (3.0 if k == 1 else 0.0) for x in row] for k, row in enumerate(NOMINAL_RISE)]
    det = Detector(corner, None, {0: 4.4e-3, 1: 8.8e-3, 2: 8.7e-3, 3: 4.3e-3}, {s: 0.0 for s in range(4)},
                   0.0, 2.0, 0.33, rise_delay_ps=(28.0, 30.2, 29.9, 26.0), codes=(16, 20, 20, 12))
    return Delays(corner, None, tuple(map(tuple, NOMINAL_RISE)), tuple(map(tuple, fall))), det


def seed_stand_in(folder, corner, seed, nominal_det):
    """A seed's short detector run: selects 0..2 on the nominal gain, its own offset, and the rise
    delays at mid-code 16 carrying the seed's skew."""
    return Detector(corner, seed, {s: nominal_det.gain_v_per_ps[s] for s in (0, 1, 2)},
                    {s: 1e-3 * seed for s in (0, 1, 2)}, -0.5e-3 * seed, nominal_det.tau_ns, 0.33,
                    rise_delay_ps=tuple(28.0 + SKEW[seed][k] for k in range(4)), codes=(16, 16, 16, 16))


def alone_stand_in(seed):
    """phase_det alone: v0 = 0.2 mV with no seed; a seed's 1 mV x seed more on a 0.1 ps pair
    difference, so that its split detector's offsets are seed_stand_in's (the nominal's are 0)."""
    g = nominal_stand_in()[1].gain_v_per_ps
    d = 0.0 if seed is None else 0.1e-12
    extra = 0.0 if seed is None else 1e-3 * seed
    return pd_bench.RunFigures(d_s={("S", s): d for s in (0, 1, 2)},
                               vd_v={("S", s): 0.2e-3 + extra + g[s] * d * 1e12 for s in (0, 1, 2)},
                               ripple_v={}, settle_s=float("nan"), vcm_v=0.31 + (0.0 if seed is None else 1e-3),
                               power_w=50e-6, short=True)


def short_run_stand_in(seed):
    """A seed's short clock-path run: on the nominal gain its offsets are seed_stand_in's, its rise
    delays at mid-code 16 carry the seed's skew; with its comparator's offset."""
    g = nominal_stand_in()[1].gain_v_per_ps
    figs = pd_bench.RunFigures(d_s={("S", s): 0.3e-12 for s in (0, 1, 2)},
                               vd_v={("S", s): 1e-3 * seed + g[s] * 0.3 for s in (0, 1, 2)},
                               ripple_v={}, settle_s=float("nan"), vcm_v=0.33, power_w=60e-6,
                               rise_s={"S": tuple((28.0 + SKEW[seed][k]) * 1e-12 for k in range(4))}, short=True)
    return figs, -0.5e-3 * seed


def split_fakes(monkeypatch, seen):
    def fake_nominal_alone(folder, corner):
        seen["nominal"] += 1
        return alone_stand_in(None)

    def fake_seed_alone(folder, corner, seed):
        seen["seed"].append(seed)
        return alone_stand_in(seed), -0.5e-3 * seed

    def fake_seed_rise(folder, corner, seed):
        return tuple(28.0 + SKEW[seed][k] for k in range(4))

    def fake_short_run(folder, corner, seed):
        seen["seed"].append(seed)
        return short_run_stand_in(seed)

    monkeypatch.setattr(lb, "seed_short_run", fake_short_run)
    monkeypatch.setattr(lb, "seed_detector", None)   # the loop no longer waits on a whole seeded detector
    monkeypatch.setattr(lb, "nominal_alone", fake_nominal_alone)
    monkeypatch.setattr(lb, "seed_alone", fake_seed_alone)
    monkeypatch.setattr(lb, "seed_rise", fake_seed_rise)


def fake_simulate(folder, corner, setup, title="", prepared=False):
    """The deck replaced by the model's pad widths on the seed's true skews and offsets."""
    rise = [[x + SKEW[setup.seed][k] for x in row] for k, row in enumerate(NOMINAL_RISE)]
    det = seed_stand_in(folder, corner, setup.seed, nominal_stand_in(corner)[1])
    m = lb.corrector_model(Delays(corner, setup.seed, rise, rise), det, setup.quadrature_ps)
    w = tuple(m.pad_widths_ps(setup.trims))
    return ub.UiResult(widths_ps=w, spread_ps=max(w) - min(w), setup=setup, latency_ps=35.0)


@pytest.mark.parametrize("given, workers, mode", [(False, 1, "short"), (True, 1, "short"), (False, 2, "short"),
                                                  (False, 1, "split"), (True, 1, "split"), (True, 2, "split")])
def test_seed_loop_on_stand_ins(tmp_path, monkeypatch, given, workers, mode):
    """Seeds 1 and 2, each with its own phase skews and detector offset; the deck replaced by the
    model's pad widths on the seed's true skews: the loop runs the nominal blocks once (or takes the
    caller's), one short detector run a seed, the training per seed and sign, judges every value,
    and names the information figures."""
    seen = {"nominal": 0, "seed": []}

    def fake_table(folder, corner):
        seen["nominal"] += 1
        return nominal_stand_in(corner)[0]

    def fake_detector(folder, corner):
        seen["nominal"] += 1
        return nominal_stand_in(corner)[1]

    calls = []

    def recording_simulate(folder, corner, setup, title="", prepared=False):
        calls.append(setup)
        return fake_simulate(folder, corner, setup, title, prepared)

    monkeypatch.setattr(lb, "nominal_phase_delays", fake_table)
    monkeypatch.setattr(lb, "nominal_detector", fake_detector)
    split_fakes(monkeypatch, seen)
    monkeypatch.setattr(ub, "simulate", recording_simulate)
    monkeypatch.setattr(ub, "MAX_PARALLEL", workers)
    monkeypatch.setattr(ub, "SEED_RUNS", mode)
    kw = {"nominal": nominal_stand_in("tt")} if given else {}
    figs = ub.ui_spread_figures(tmp_path, "tt", 15, 4, seeds=(1, 2), **kw)
    if workers == 1:
        assert seen["nominal"] == (0 if given else 2) + (mode == "split") and seen["seed"] == [1, 2]
    import json
    record = json.loads((tmp_path / ub.RECORD).read_text())
    jobs = set(record["job_wall_s"])
    seed_jobs = ({"detector_seed1", "detector_seed2"} if mode == "short"
                 else {"alone_nominal", "alone_seed1", "alone_seed2", "rise_seed1", "rise_seed2"})
    assert jobs == (seed_jobs | {"deck_seed1_mid"} | ({"table", "detector"} if not given else set())
                    | {f"{kind}_seed{s}_{q}" for kind in ("deck", "train") for s in (1, 2) for q in ("p4", "m4")}), jobs
    assert record["seed_runs"] == mode and record["started"] is False
    # the seeds' detectors: the split one gives the short one's offsets and comparator (the stand-ins')
    for seed in (1, 2):
        d = record["seed_detectors"][str(seed)]
        assert [d["v0_v"][str(s)] for s in (0, 1, 2)] == pytest.approx([1e-3 * seed] * 3, abs=1e-9)
        assert d["cmp_offset_v"] == pytest.approx(-0.5e-3 * seed)
        assert d["codes"] == [16, 16, 16, 16]
    if mode == "split":
        assert record["alone_v0_v"]["nominal"]["1"] == pytest.approx(0.2e-3)
        assert record["alone_v0_v"]["2"]["1"] == pytest.approx(2.2e-3)
    # every job's CPU is recorded beside its wall time (the trainings' Icarus in their workers)
    assert set(record["job_cpu_s"]) == jobs and all(v >= 0 for v in record["job_cpu_s"].values())
    assert record["workers"] == min(workers, ub.parallel_jobs())
    assert len(figs["ui_spread_ps"]) == 4
    # the seed's table is the nominal one shifted by its offset: the trims balance the true skews
    assert all(0.0 <= s < 1.0 for s in figs["ui_spread_ps"]), figs["ui_spread_ps"]
    assert figs["ui_spread_worst_ps"] == max(figs["ui_spread_ps"])
    assert [figs[f"ui_seed1_rise_offset{p}_ps"] for p in (0, 90, 180, 270)] == pytest.approx(SKEW[1])
    assert [figs[f"ui_seed2_rise_offset{p}_ps"] for p in (0, 90, 180, 270)] == pytest.approx(SKEW[2])
    # the nominal detector run against the nominal table at its codes (20 + 0.5 c)
    assert [figs[f"ui_nominal_rise_diff{p}_ps"] for p in (0, 90, 180, 270)] == pytest.approx([0.0, 0.2, -0.1, 0.0])
    # +4 ps: the Q pair late, so its trims fall below 16; -4 ps: above
    assert figs["ui_seed1_p4_trim90"] < 16 < figs["ui_seed1_m4_trim90"]
    assert figs["ui_seed2_p4_trim270"] < 16 < figs["ui_seed2_m4_trim270"]
    assert figs["ui_seed1_p4_trim0"] == 16
    # seed 1's phase 90 runs 0.7 ps late: one code less at 0.5 ps a code than seed 2's (0.6 early)
    assert figs["ui_seed1_p4_trim90"] < figs["ui_seed2_p4_trim90"]
    # the mid-trim run of the first seed only, with its spread near 8 ps
    assert figs["ui_mid_seed1_p4_spread_ps"] > 6.0 and "ui_mid_seed2_p4_spread_ps" not in figs
    if workers == 1:
        assert [c.trims for c in calls if c.trims == (16, 16, 16, 16)] == [(16, 16, 16, 16)]
        assert len(calls) == 5
        # one worker: the seeds' decks as their trainings end, the mid-trim deck (nothing waits for it) last
        assert [(c.seed, c.quadrature_ps) for c in calls[:4]] == [(1, 4.0), (1, -4.0), (2, 4.0), (2, -4.0)]
        assert calls[-1].trims == (16, 16, 16, 16)
    with pytest.raises(ValueError):
        ub.ui_spread_figures(tmp_path, "tt", 15, 4, seeds=(1, 1))
    # the plot reads the record the loop wrote
    png = tmp_path / "ui_widths.png"
    ub.plot([tmp_path], png)
    assert png.stat().st_size > 10_000
    with pytest.raises(ub.UiBenchError):
        ub.plot([tmp_path / "nothing"], png)


def test_seed_loop_without_the_mid_trim_deck(tmp_path, monkeypatch):
    """mid=False (the corrector stage): no deck at mid trims, no ui_mid figure, the same judged
    values, and a plot from that record is refused (it has no "before")."""
    seen = {"nominal": 0, "seed": []}
    calls = []

    def recording_simulate(folder, corner, setup, title="", prepared=False):
        calls.append(setup)
        return fake_simulate(folder, corner, setup, title, prepared)

    split_fakes(monkeypatch, seen)
    monkeypatch.setattr(ub, "simulate", recording_simulate)
    monkeypatch.setattr(ub, "MAX_PARALLEL", 1)
    monkeypatch.setattr(ub, "SEED_RUNS", "short")
    with_mid = ub.ui_spread_figures(tmp_path / "a", "tt", 15, 4, seeds=(1, 2), nominal=nominal_stand_in("tt"))
    n_with = len(calls)
    figs = ub.ui_spread_figures(tmp_path / "b", "tt", 15, 4, seeds=(1, 2), nominal=nominal_stand_in("tt"), mid=False)
    assert len(calls) - n_with == n_with - 1 == 4
    assert all(c.trims != (16, 16, 16, 16) for c in calls[n_with:])
    assert figs["ui_spread_ps"] == with_mid["ui_spread_ps"]
    assert not any(k.startswith("ui_mid_") for k in figs) and any(k.startswith("ui_mid_") for k in with_mid)
    import json
    assert json.loads((tmp_path / "b" / ub.RECORD).read_text())["mid_deck"] is False
    with pytest.raises(ub.UiBenchError, match="mid-trim"):
        ub.plot([tmp_path / "b"], tmp_path / "ui_widths.png")


def test_seed_loop_refuses_nominal_of_another_corner_or_a_seed(tmp_path, monkeypatch):
    monkeypatch.setattr(ub, "MAX_PARALLEL", 1)
    d, det = nominal_stand_in("ss")
    with pytest.raises(ValueError):
        ub.ui_spread_figures(tmp_path, "tt", 15, 4, seeds=(1,), nominal=(d, det))
    d, det = nominal_stand_in("tt")
    with pytest.raises(ValueError):
        ub.ui_spread_figures(tmp_path, "tt", 15, 4, seeds=(1,), nominal=(Delays("tt", 4, d.rise_ps, d.fall_ps), det))


def test_seed_loop_fails_when_a_deck_fails(tmp_path, monkeypatch):
    def failing_simulate(folder, corner, setup, title="", prepared=False):
        if setup.seed == 2:
            raise ub.UiBenchError("the pad's UI widths can't be read")
        return ub.UiResult(widths_ps=(40.0,) * 4, spread_ps=0.0, setup=setup, latency_ps=35.0)

    split_fakes(monkeypatch, {"nominal": 0, "seed": []})
    monkeypatch.setattr(ub, "simulate", failing_simulate)
    monkeypatch.setattr(ub, "MAX_PARALLEL", 1)
    for mode in ("short", "split"):
        monkeypatch.setattr(ub, "SEED_RUNS", mode)
        with pytest.raises(ub.UiBenchError):
            ub.ui_spread_figures(tmp_path, "tt", 15, 4, seeds=(1, 2), nominal=nominal_stand_in("tt"))
        assert not (tmp_path / ub.RECORD).exists()


@pytest.mark.parametrize("workers, mode", [(1, "short"), (2, "short"), (1, "split"), (2, "split")])
def test_started_seed_runs_give_the_same_figures(tmp_path, monkeypatch, workers, mode):
    """Seed runs started before the nominal blocks exist, then handed over: the same figures as the
    runs started inside the call, each job recorded once, the workers ended."""
    seen = {"nominal": 0, "seed": []}
    split_fakes(monkeypatch, seen)
    monkeypatch.setattr(ub, "simulate", fake_simulate)
    monkeypatch.setattr(ub, "MAX_PARALLEL", workers)
    monkeypatch.setattr(ub, "SEED_RUNS", mode)
    handle = ub.start_seeds(tmp_path / "a", "tt", seeds=(1, 2))
    assert 1 <= len(handle.procs) <= workers
    figs = ub.ui_spread_figures(tmp_path / "a", "tt", 15, 4, seeds=(1, 2), nominal=nominal_stand_in("tt"),
                                started=handle)
    assert not any(p.is_alive() for p in handle.procs)
    inside = ub.ui_spread_figures(tmp_path / "b", "tt", 15, 4, seeds=(1, 2), nominal=nominal_stand_in("tt"))
    assert figs == inside
    import json
    record = json.loads((tmp_path / "a" / ub.RECORD).read_text())
    assert record["started"] is True and record["seed_runs"] == mode
    assert ({"alone_nominal", "alone_seed1", "alone_seed2", "rise_seed1", "rise_seed2"} if mode == "split"
            else {"detector_seed1", "detector_seed2"}) <= set(record["job_cpu_s"])
    with pytest.raises(ValueError):   # a handle is used once
        ub.ui_spread_figures(tmp_path / "a", "tt", 15, 4, seeds=(1, 2), nominal=nominal_stand_in("tt"),
                             started=handle)


@pytest.mark.parametrize("mode", ["short", "split"])
def test_a_failed_started_seed_run_fails_the_row(tmp_path, monkeypatch, mode):
    """A started run that raises, or whose worker dies, fails ui_spread_figures: no record, no skip."""
    split_fakes(monkeypatch, {"nominal": 0, "seed": []})
    monkeypatch.setattr(ub, "simulate", fake_simulate)
    monkeypatch.setattr(ub, "MAX_PARALLEL", 2)
    monkeypatch.setattr(ub, "SEED_RUNS", mode)
    name = "seed_alone" if mode == "split" else "seed_short_run"
    real = getattr(lb, name)

    def failing(folder, corner, seed):
        if seed == 2:
            raise ub.spice.SpiceError("pd_det_alone.sp: timestep too small")
        return real(folder, corner, seed)

    monkeypatch.setattr(lb, name, failing)
    handle = ub.start_seeds(tmp_path, "tt", seeds=(1, 2))
    job = "alone_seed2" if mode == "split" else "detector_seed2"
    with pytest.raises(ub.UiBenchError, match=f"{job}.*timestep too small"):
        ub.ui_spread_figures(tmp_path, "tt", 15, 4, seeds=(1, 2), nominal=nominal_stand_in("tt"), started=handle)
    assert not (tmp_path / ub.RECORD).exists()
    assert not any(p.is_alive() for p in handle.procs)

    def dying_rise(folder, corner, seed):
        import os
        os._exit(3)

    split_fakes(monkeypatch, {"nominal": 0, "seed": []})
    monkeypatch.setattr(lb, "seed_rise" if mode == "split" else "seed_short_run", dying_rise)
    handle = ub.start_seeds(tmp_path, "tt", seeds=(1, 2))
    with pytest.raises(ub.UiBenchError, match="gave no result"):
        ub.ui_spread_figures(tmp_path, "tt", 15, 4, seeds=(1, 2), nominal=nominal_stand_in("tt"), started=handle)
    assert not (tmp_path / ub.RECORD).exists()


def test_started_seed_runs_of_another_corner_or_seeds_are_refused(tmp_path, monkeypatch):
    split_fakes(monkeypatch, {"nominal": 0, "seed": []})
    monkeypatch.setattr(ub, "MAX_PARALLEL", 2)
    for corner, seeds in (("ss", (1, 2)), ("tt", (1, 3))):
        handle = ub.start_seeds(tmp_path, corner, seeds=seeds)
        with pytest.raises(ValueError):
            ub.ui_spread_figures(tmp_path, "tt", 15, 4, seeds=(1, 2), nominal=nominal_stand_in("tt"), started=handle)
        assert not any(p.is_alive() for p in handle.procs)
    with pytest.raises(ValueError):
        ub.start_seeds(tmp_path, "tt", seeds=(1, 1))
    with pytest.raises(ValueError):
        ub.start_seeds(tmp_path, "tt", seeds=(1, 2), workers=0)
    handle = ub.start_seeds(tmp_path, "tt", seeds=(1, 2), workers=1)   # fewer workers than parallel_jobs()
    assert len(handle.procs) == 1 and handle.workers == 1
    handle.stop()


def test_the_deck_runs_on_sparse_and_klu_falls_back_to_sparse(tmp_path, monkeypatch):
    """The sparse solver by default; with KLU chosen, a deck that fails under it is run once more on
    the sparse solver, and one that fails there too fails."""
    setup = ub.UiSetup(1, 1, (16,) * 4)
    assert ".options sparse" in ub.deck(setup) and ".options klu" not in ub.deck(setup)
    assert ".options klu" in ub.deck(setup, solver="klu")
    monkeypatch.setattr(ub, "SOLVER", "klu")
    with pytest.raises(ValueError):
        ub.deck(setup, solver="nokit")
    seen = []

    def failing_run(folder, deck, timeout_s=0, expect=None):
        text = (Path(folder) / deck).read_text()
        seen.append("klu" if ".options klu" in text else "sparse" if ".options sparse" in text else "?")
        (Path(folder) / "ui.log").write_text("op failed\n")
        raise ub.spice.SpiceError("ui.sp: op failed")

    monkeypatch.setattr(ub.spice, "prepare", lambda folder, corner, cells: Path(folder).mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(ub.spice, "place_deck", lambda folder, name, text: (Path(folder) / name).write_text(text))
    monkeypatch.setattr(ub.spice, "run", failing_run)
    with pytest.raises(ub.spice.SpiceError):
        ub.simulate(tmp_path / "deck", "tt", setup)
    assert seen == ["klu", "sparse"]
    assert (tmp_path / "deck" / "ui_klu.log").is_file()


def test_the_command_line_refuses_no_jobs(tmp_path, capsys):
    with pytest.raises(SystemExit):
        ub.main(["run", "--corner", "tt", "--out", str(tmp_path), "--term", "1", "--boost", "1", "--jobs", "0"])
    assert "--jobs" in capsys.readouterr().err


def test_stopping_started_runs_ends_their_simulator(tmp_path, monkeypatch):
    """A started worker stopped in the middle of a job ends the process it runs (as ngspice under
    spice.run), and is reaped."""
    import os
    import subprocess
    import time

    pidfile = tmp_path / "child.pid"

    def long_run(folder, corner, seed):
        subprocess.run(["sh", "-c", f"echo $$ > {pidfile}; exec sleep 60"], check=True)
        return short_run_stand_in(seed)

    split_fakes(monkeypatch, {"nominal": 0, "seed": []})
    monkeypatch.setattr(lb, "seed_short_run", long_run)
    monkeypatch.setattr(ub, "MAX_PARALLEL", 1)
    monkeypatch.setattr(ub, "SEED_RUNS", "short")
    handle = ub.start_seeds(tmp_path, "tt", seeds=(1,))
    for _ in range(100):
        if pidfile.is_file() and pidfile.read_text().strip():
            break
        time.sleep(0.1)
    child = int(pidfile.read_text())
    handle.stop()
    assert not any(p.is_alive() for p in handle.procs)
    time.sleep(0.2)
    with pytest.raises(ProcessLookupError):
        os.kill(child, 0)


def test_seeded_decks_carry_mux4_draws(tmp_path):
    """The UI deck's seeded copy draws mux4 (its selection gates make the pad's edges) beside the
    corrector's domains, and the clock path's copies are those of a seed without mux4."""
    from bandboost import mismatch, spice
    (tmp_path / "cells.spice").write_text(spice.cell_text(ub.LEAVES))
    text, top = ub.seeded_text(tmp_path, 2)
    assert top == "bandboost_tx__s2"
    subs = mismatch.parse(text)
    mux = subs["mux4__s2"]
    n_lines = sum(1 for line in mux.lines if line.lstrip()[:1] in ("N", "n"))
    assert len(mismatch.draws("\n".join(mux.lines))) == n_lines > 100
    assert any(line.split()[0] == "Xmux" and line.split()[-1] == "mux4__s2" for line in subs[top].lines)
    full = (tmp_path / "cells.spice").read_text() + "\n" + "\n".join(
        (spice.CIRCUITS / f"{n}.sp").read_text() for n in ub.COMPOSITES)
    old = mismatch.parse(mismatch.seeded(full, "bandboost_tx", 2, domains=("dcc", "phase_det"))[0])
    assert subs["dcc_dly__dcc_xd90__s2"].lines == old["dcc_dly__dcc_xd90__s2"].lines
    assert subs["cmp__phase_det_xcmp__s2"].lines == old["cmp__phase_det_xcmp__s2"].lines
