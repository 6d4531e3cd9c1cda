"""The dcc bench's figures from delay tables with known answers (no ngspice)."""
import re

import numpy as np
import pytest

from benches.blocks import clock_path as cp
from benches.blocks import dcc_bench
from bandboost import spice

CODES = np.arange(cp.CODES)


def table(steps=(0.5, 0.6, 0.55, 0.52), base=(45.0, 42.0, 42.5, 42.2), duty=None, power=250.0):
    """Linear tables: D_k(c) = base_k + step_k c; rise - fall = duty[k][c] (0 unless given)."""
    d = np.array([b + s * CODES for b, s in zip(base, steps)])
    half = np.zeros_like(d) if duty is None else np.asarray(duty) / 2
    return cp.PhaseDelays("tt", None, tuple(map(tuple, d + half)), tuple(map(tuple, d - half)), power_uw=power)


def test_linear_table_figures():
    fig = dcc_bench.figures(table())
    assert fig["dcc_step_ps"] == pytest.approx(np.mean([0.5, 0.6, 0.55, 0.52]))
    assert fig["dcc_range_ps"] == pytest.approx(31 * 0.5)
    assert fig["dcc_up_ps"] == pytest.approx(15 * 0.5)     # 16 -> 31: 15 steps of the least phase
    assert fig["dcc_down_ps"] == pytest.approx(16 * 0.5)   # 0 -> 16: 16 steps
    assert fig["dcc_dnl_worst_ps"] == pytest.approx(0.0, abs=1e-9)
    assert fig["dcc_duty_err_ps"] == pytest.approx(0.0, abs=1e-12)
    # ck0 at 45 + 8 against the others' mean at code 16 (42.0 + 9.6, 42.5 + 8.8, 42.2 + 8.32)
    others = np.mean([42.0 + 16 * 0.6, 42.5 + 16 * 0.55, 42.2 + 16 * 0.52])
    assert fig["dcc_skew_ps"] == pytest.approx(45.0 + 8.0 - others)
    assert fig["dcc_power_uw"] == 250.0


@pytest.mark.parametrize("order", [(0.5, 0.6, 0.55, 0.52), (0.6, 0.55, 0.52, 0.5)])
def test_least_range_is_found_on_any_phase(order):
    fig = dcc_bench.figures(table(steps=order))
    assert fig["dcc_range_ps"] == pytest.approx(31 * 0.5)
    assert fig["dcc_up_ps"] == pytest.approx(15 * 0.5)


def test_up_and_down_are_separate_halves():
    # steps of 0.4 ps below code 16 and 0.7 ps above it on every phase
    d = np.where(CODES < 16, 40 + 0.4 * CODES, 40 + 0.4 * 16 + 0.7 * (CODES - 16))
    t = cp.PhaseDelays("ss", None, tuple([tuple(d)] * 4), tuple([tuple(d)] * 4), power_uw=1.0)
    fig = dcc_bench.figures(t)
    assert fig["dcc_down_ps"] == pytest.approx(6.4)
    assert fig["dcc_up_ps"] == pytest.approx(10.5)
    mean = (6.4 + 10.5) / 31
    assert fig["dcc_dnl_worst_ps"] == pytest.approx(max(abs(0.4 - mean), abs(0.7 - mean)))
    assert fig["dcc_skew_ps"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_duty_error_is_the_worst_magnitude_either_sign(sign):
    duty = np.zeros((4, cp.CODES))
    duty[1, 7] = 0.3 * sign
    duty[3, 29] = -0.45 * sign
    duty[2, 0] = 0.2
    fig = dcc_bench.figures(table(duty=duty))
    assert fig["dcc_duty_err_ps"] == pytest.approx(0.45)


def test_refusals():
    bad = table()
    rise = [list(r) for r in bad.rise_ps]
    rise[2][9] = rise[2][8] - 0.01
    with pytest.raises(cp.TableError, match="phase 180: the rise delay does not rise from code 8 to 9"):
        dcc_bench.figures(cp.PhaseDelays("tt", None, tuple(map(tuple, rise)), bad.fall_ps, power_uw=1.0))
    with pytest.raises(cp.TableError, match="4 x 32"):
        dcc_bench.figures(cp.PhaseDelays("tt", None, bad.rise_ps[:3], bad.fall_ps[:3], power_uw=1.0))
    rise = [list(r) for r in bad.rise_ps]
    rise[0][3] = float("nan")
    with pytest.raises(cp.TableError, match="not finite"):
        dcc_bench.figures(cp.PhaseDelays("tt", None, tuple(map(tuple, rise)), bad.fall_ps, power_uw=1.0))
    with pytest.raises(cp.TableError, match="power"):
        dcc_bench.figures(table(power=None))


def test_command_prints_figures_and_fails_on_a_failed_run(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(cp, "phase_delays", lambda folder, corner, seed=None, wire_scale=None: table())
    monkeypatch.setattr(cp, "edges_from_raw", lambda path: {0: ((4.0, 4.5),) * 4, 31: ((5.0, 4.0),) * 4})
    assert dcc_bench.main(["--corner", "tt", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figs = spice.figures(out)
    assert set(dcc_bench.FIGURES) <= set(figs)
    assert figs["dcc_range_ps"] == pytest.approx(15.5)
    assert figs["dcc_edge_ps"] == 5.0
    for line in out.splitlines():
        assert line.startswith("*") or re.fullmatch(r"[a-z_]+ = [-+0-9.e]+", line)

    def failing(folder, corner, seed=None, wire_scale=None):
        raise spice.SpiceError("ngspice exited 1")

    monkeypatch.setattr(cp, "phase_delays", failing)
    assert dcc_bench.main(["--corner", "tt", "--out", str(tmp_path)]) == 1
    assert "dcc_" not in capsys.readouterr().out


def test_edge_figure_is_the_worst_and_refuses_nonsense():
    assert dcc_bench.edge_figure({0: ((4.0, 6.5), (4.1, 4.2)), 31: ((5.0, 4.0), (3.0, 3.0))}) == 6.5
    assert dcc_bench.edge_figure({0: ((6.5, 4.0),), 31: ((5.0, 4.0),)}) == 6.5
    with pytest.raises(cp.TableError):
        dcc_bench.edge_figure({})
    with pytest.raises(cp.TableError):
        dcc_bench.edge_figure({0: ((float("nan"), 4.0),)})
    with pytest.raises(cp.TableError):
        dcc_bench.edge_figure({0: ((-1.0, 4.0),)})
