"""Tests of the channel model (bandboost/channel.py) and of its generated subcircuit benches/channel.sp.

The ngspice test runs the committed subcircuit between a 50 ohm a side source and a 50 ohm a side load
and compares its pulse response and its SDD21 with the scikit-rf network of the same ladder. It needs
ngspice and PDK_ROOT (the run folder's .spiceinit), and fails without them.
"""
from __future__ import annotations

import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import skrf

from bandboost import channel, spice

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "benches" / "channel.sp"


@pytest.fixture(scope="module")
def des() -> channel.Design:
    return channel.design()


@pytest.fixture(scope="module")
def sdd(des) -> skrf.Network:
    return channel.differential(channel.network(des))


def at(net: skrf.Network, f_hz: float) -> int:
    index = int(np.argmin(np.abs(net.f - f_hz)))
    assert abs(net.f[index] - f_hz) < 1.0, f"{f_hz:g} Hz is not on the grid"
    return index


# ---- Loss and impedance ---------------------------------------------------------------------------


def test_loss_at_12g5_is_14_db(sdd):
    # 0.25 dB: the specification's figure is 14 dB; the solver (xtol 1e-9) and the rounding of the
    # element values to 6 digits move it by less than 0.001 dB, so only a wrong design misses it.
    il = channel.insertion_loss_db(sdd)[at(sdd, 12.5e9)]
    assert abs(il - 14.0) < 0.25, il


def test_loss_rises_with_frequency(sdd):
    # Strictly, on the 10 MHz grid to 25 GHz: the connector's ripple (two reflections of 0.05, 30 ps
    # apart) is far smaller than the loss's slope, so any step down is a fault of the ladder.
    il = channel.insertion_loss_db(sdd)
    band = sdd.f <= 25e9
    assert np.all(np.diff(il[band]) > 0)
    assert il[at(sdd, 25e9)] > il[at(sdd, 12.5e9)] > il[at(sdd, 6.25e9)] > il[at(sdd, 1e9)] > 0


def test_dc_loss_is_small_and_positive(des):
    # At DC the ladder is Rdc * length in series a side: IL = 20 log10(1 + R / (2 Z0)), 0.13 dB here.
    # 1e-3 dB: the rounding of the element values; 0.5 dB would mean a series resistance of 6 ohm a side.
    s = channel.single_ended_s(des.ladder, np.array([0.0]), 50.0)
    il_dc = -20 * math.log10(abs(s[0, 1, 0]))
    r_total = des.channel.rdc * (des.channel.host_length + des.channel.module_length)
    assert 0 < il_dc < 0.5
    assert il_dc == pytest.approx(20 * math.log10(1 + r_total / 100.0), abs=1e-3)


def test_line_impedance_is_near_100_ohm_differential(des, sdd):
    # The line's own impedance, 2 Zc = 2 sqrt(Z'/Y'), within 2 % of 100 ohm from 2 to 5 GHz: the skin
    # cells' internal inductance, the dielectric branches' capacitance and R / (j w L) move it by 1.6 %.
    f = np.linspace(2e9, 5e9, 31)
    zc = 2 * channel.characteristic_impedance(des.parts[0].line, f)
    assert np.all(np.abs(zc - 100) < 2.0), zc
    # The ladder's input impedance, far end in 100 ohm, within 7 ohm: Zc's own 1.6 ohm, and the
    # connector's reflection (0.04 at 2 GHz) back through the round trip of the host trace (8.8 dB at
    # 2 GHz), 0.015 at the input, 3 ohm; the largest on the 10 MHz grid is 5.2 ohm.
    idx = (sdd.f >= 2e9) & (sdd.f <= 5e9)
    s11 = sdd.s[idx, 0, 0]
    zin = 100 * (1 + s11) / (1 - s11)
    assert np.all(np.abs(zin - 100) < 7.0)


def test_differential_is_the_single_ended_side(des):
    # Two uncoupled equal sides: SDD equals one side's S (in 50 ohm), and p does not reach n.
    # 1e-12: floating-point rounding of the mixed-mode transform.
    f = channel.frequency(25e9, 250e6)
    net4 = channel.network(des, f)
    s2 = channel.single_ended_s(des.ladder, f.f, 50.0)
    sdd = channel.differential(net4)
    assert np.allclose(sdd.s, s2, rtol=0, atol=1e-12)
    assert np.all(net4.s[:, 3, 0] == 0) and np.all(net4.s[:, 2, 1] == 0)  # in_p -> out_n, in_n -> out_p
    assert np.all(np.abs(net4.s[:, 2, 0]) > 0.01) and np.allclose(net4.s[:, 2, 0], net4.s[:, 3, 1])
    assert np.allclose(sdd.z0, 100.0)


def test_differential_rejects_a_two_port(des):
    f = channel.frequency(1e9, 0.5e9)
    two = skrf.Network(frequency=f, s=channel.single_ended_s(des.ladder, f.f, 50.0), z0=50)
    with pytest.raises(ValueError):
        channel.differential(two)


def test_shares_and_parameters(des):
    ch = des.channel
    # Dielectric and skin (conductor less DC) parts equal for a share of 0.5, to solver precision.
    assert des.dielectric_db == pytest.approx(des.conductor_db - des.dc_db, rel=1e-6)
    # The lines' loss plus the ladder's excess and reflections make the 14 dB: the excess at
    # 12.5 GHz, 1 / sqrt(1 - (12.5 / 100)^2) - 1 = 0.8 % of 14 dB, is 0.11 dB; 0.3 dB bounds it.
    assert 0 < ch.loss_db - (des.conductor_db + des.dielectric_db) < 0.3
    # A loss tangent of 0.02 and the copper's skin coefficient: FR-4-class values (between half and twice).
    assert 0.01 < des.tan_d < 0.04
    assert 2e-3 < des.rs < 1e-2


def test_realised_resistance_and_conductance_follow_the_equations(des):
    # Re Z' against Rdc + Rs sqrt(f), Re Y' against 2 pi f C tan_d, from 0.3 to 25 GHz: three cells
    # each fit within 3.1 % and 4.4 % (measured); 5 % and 6 % leave room for the corners' rounding, and
    # a missing cell (over 20 %) or a cell of the wrong corner fails.
    line = des.parts[0].line
    f = np.geomspace(0.3e9, 25e9, 200)
    r = channel.series_per_metre(line, f).real / channel.skin_resistance(f, line.rdc, des.rs)
    g = channel.shunt_per_metre(line, f).real / channel.dielectric_conductance(f, line.c, des.tan_d)
    assert np.all(np.abs(r - 1) < 0.05), (r.min(), r.max())
    assert np.all(np.abs(g - 1) < 0.06), (g.min(), g.max())
    # At DC the cells vanish: R(0) = Rdc, G(0) = 0.
    assert channel.series_per_metre(line, np.array([0.0]))[0] == pytest.approx(line.rdc)
    assert channel.shunt_per_metre(line, np.array([0.0]))[0] == 0


def test_sections_meet_the_cutoff(des):
    # Known answer: 1 ns at 100 GHz needs ceil(pi * 100) = 315 sections.
    assert channel.section_count(1e-9, 100e9) == 315
    for part in des.parts:
        assert part.cutoff >= des.channel.cutoff_min
        assert channel.section_cutoff(part.delay, part.sections - 1) < des.channel.cutoff_min  # the least N
    total = sum(part.delay for part in des.parts)
    assert total == pytest.approx(1.031e-9, rel=1e-3)


def test_ladder_loss_exceeds_the_line_by_the_cutoff_rule(des):
    # The lumped ladder's loss over the distributed line's of the same elements is 1 / sqrt(1 - u^2),
    # u = f / f_c. 0.004: the connector's and the ends' reflections move the loss by up to 0.05 dB
    # (0.004 of 14 dB); a ladder of half the sections would be off by 0.025 at 12.5 GHz.
    f = np.array([6.25e9, 12.5e9])
    ladder = -20 * np.log10(np.abs(channel.single_ended_s(des.ladder, f, 50.0)[:, 1, 0]))
    line = -20 * np.log10(np.abs(channel.distributed_s(des, f)[:, 1, 0]))
    u = f / des.parts[0].cutoff
    assert np.allclose(ladder / line, 1 / np.sqrt(1 - u**2), rtol=0, atol=0.004), ladder / line


# ---- The model's time domain ------------------------------------------------------------------------


def test_transfer_known_answers():
    # A zero-length thru between unequal impedances is a divider, in both orders: 150 / 200 and 50 / 200.
    thru = np.zeros((3, 2, 2), dtype=complex)
    thru[:, 0, 1] = thru[:, 1, 0] = 1.0
    assert np.allclose(channel.transfer(thru, 50.0, 50.0, 150.0), 0.75)
    assert np.allclose(channel.transfer(thru, 50.0, 150.0, 50.0), 0.25)
    assert np.allclose(channel.transfer(thru, 50.0, 50.0, 50.0), 0.5)
    # A 6 dB matched attenuator (S21 = 0.5) into matched ends: a quarter.
    att = thru * 0.5
    assert np.allclose(channel.transfer(att, 50.0, 50.0, 50.0), 0.25)


def test_pulse_response_of_a_thru_is_half_the_trapezoid():
    # Known answer: through a matched thru the load sees half the EMF; the trapezoid's value at its
    # middle, its 50 % points and outside it. 1e-3 V: the spectrum's truncation at 1 THz (1 / (2 dt)).
    f = channel.fft_grid(0.5e-12, 2e-9)
    thru = np.zeros((len(f), 2, 2), dtype=complex)
    thru[:, 0, 1] = thru[:, 1, 0] = 1.0
    w = channel.pulse_response(thru, 50.0, f, 1.0, 100e-12, 10e-12, 40e-12, 50.0, 50.0)
    value = lambda t: float(np.interp(t, w.t, w.v))  # noqa: E731
    assert value(130e-12) == pytest.approx(0.5, abs=1e-3)  # flat top, 110 to 140 ps
    assert value(105e-12) == pytest.approx(0.25, abs=1e-3)  # 50 % point of the rising edge
    assert value(145e-12) == pytest.approx(0.25, abs=1e-3)  # 50 % point of the falling edge
    assert value(50e-12) == pytest.approx(0.0, abs=1e-3) and value(300e-12) == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(ValueError):
        channel.pulse_response(thru[1:], 50.0, f[1:], 1.0, 0.0, 10e-12, 40e-12, 50.0, 50.0)


# ---- The netlist --------------------------------------------------------------------------------------


def test_committed_netlist_is_what_the_writer_writes(des):
    assert COMMITTED.read_text() == channel.netlist(des), \
        f"benches/channel.sp is stale: run `{channel.WRITE_COMMAND}`"


def test_netlist_holds_r_l_c_only(des):
    text = channel.netlist(des)
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by `python3 -m bandboost.channel write benches/channel.sp`")
    assert "do not edit" in lines[0]
    body = lines[lines.index(".subckt channel in_p in_n out_p out_n") + 1:lines.index(".ends channel")]
    elements = [line for line in body if not line.startswith("*")]
    assert elements and all(line[0] in "RLC" for line in elements)
    nets = {net for line in elements for net in line.split()[1:3]}
    assert "eq" not in {net.lower() for net in nets}
    assert {"in_p", "in_n", "out_p", "out_n", "0"} <= nets
    # Every value is a plain positive number: no parameter, so no res_scale or cap_scale.
    assert all(float(line.split()[3]) > 0 for line in elements)
    assert all(len(line.split()) == 4 for line in elements)
    # Both sides carry the same elements.
    side = lambda s: [(l[0], l.split()[3]) for l in elements if re.match(rf"^[RLC]{s}\d", l)]  # noqa: E731,E741
    assert side("p") == side("n") and len(side("p")) * 2 == len(elements)


# ---- ngspice against the model ------------------------------------------------------------------------

PULSE_DECK = """* The channel's pulse response and SDD21 in ngspice, 50 ohm a side source and load
.include $ROOT/benches/channel.sp
* one differential bit: 1 V of EMF differential, 10 ps edges, 40 ps between the 50 % points
Vp sp 0 dc 0 ac 0.5 pulse(0 0.5 20p 10p 10p 30p 100n)
Vn sn 0 dc 0 ac -0.5 pulse(0 -0.5 20p 10p 10p 30p 100n)
Rsp sp in_p 50
Rsn sn in_n 50
Xch in_p in_n out_p out_n channel
Rlp out_p 0 50
Rln out_n 0 50
.control
set wr_singlescale
set wr_vecnames
tran 0.5p 3n 0 0.5p
let vd = v(out_p) - v(out_n)
wrdata pulse.txt vd
echo "pulse_done = 1"
ac lin 100 250meg 25g
let h_re = real(2 * (v(out_p) - v(out_n)))
let h_im = imag(2 * (v(out_p) - v(out_n)))
wrdata ac.txt h_re h_im
echo "ac_done = 1"
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    folder = spice.prepare(tmp_path_factory.mktemp("channel_ngspice"), "tt", [])
    spice.place_deck(folder, "pulse.sp", PULSE_DECK)
    spice.run(folder, "pulse.sp", timeout_s=300, expect=["pulse_done", "ac_done"])
    return folder


def test_ngspice_pulse_response_matches_the_network(des, ngspice_run):
    table = channel.read_wrdata(ngspice_run / "pulse.txt", 2)
    model = channel.channel_pulse_response(des, 1.0, 20e-12, 10e-12, 40e-12, 100.0, 100.0, dt=0.5e-12, window=8e-9)
    keep = model.t <= 3e-9
    t, v_model = model.t[keep], model.v[keep]
    v_spice = np.interp(t, table[:, 0], table[:, 1])
    i_model, i_spice = int(np.argmax(v_model)), int(np.argmax(v_spice))
    peak = v_model[i_model]
    # Peak value within 0.5 %: ngspice's trapezoidal rule at 0.5 ps steps is measured 0.15 % high here
    # (its error goes as the step squared: 0.55 % at 1 ps); a channel 0.1 dB lossier moves it 0.6 %.
    assert v_spice[i_spice] == pytest.approx(peak, rel=5e-3)
    # Peak time within 1 ps: both are sampled on the 0.5 ps grid, and the time integration delays by < 0.2 ps;
    # a ladder of half the sections peaks 8.5 ps later.
    assert abs(t[i_spice] - t[i_model]) <= 1.0e-12
    assert 1.05e-9 < t[i_model] < 1.15e-9  # the 1.03 ns channel, plus the 70 ps rise of a lossy line
    # rms error over the 3 ns within 0.3 % of the peak (measured 0.05 %), the largest error within 2 %.
    error = v_spice - v_model
    assert math.sqrt(np.mean(error**2)) < 3e-3 * peak
    assert np.max(np.abs(error)) < 2e-2 * peak


def test_ngspice_sdd21_matches_the_network(des, ngspice_run):
    # ngspice's AC analysis and the cascaded ABCD are both exact for the same element values; 1e-4
    # relative covers wrdata's 9 printed digits many times over.
    table = channel.read_wrdata(ngspice_run / "ac.txt", 3)
    sdd = channel.differential(channel.network(des, skrf.Frequency.from_f(table[:, 0], unit="hz")))
    h = table[:, 1] + 1j * table[:, 2]
    assert np.allclose(h, sdd.s[:, 1, 0], rtol=1e-4, atol=0)


# ---- Readers and inputs that must fail ----------------------------------------------------------------


def test_read_wrdata_reads_a_good_table(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" time vd\n 0.0 0.0\n 1e-12 0.5\n 2e-12 0.25\n")
    table = channel.read_wrdata(path, 2)
    assert table.shape == (3, 2) and table[1, 1] == 0.5


@pytest.mark.parametrize("text", [
    "",  # empty
    " time vd\n",  # names only
    " time vd\n 0.0 0.0\n 1e-12 oops\n",  # garbled value
    " time vd\n 0.0 0.0\n 1e-12\n",  # a column missing
    " time vd\n 0.0 0.0 1.0\n 1e-12 0.5 2.0\n",  # a column too many
    " time vd\n 0.0 0.0\n 1e-12 nan\n",  # not finite
    " time vd\n 0.0 0.0\n 0.0 0.5\n",  # time does not rise
    " 0.0 0.0\n 1e-12 0.5\n time vd\n",  # a name line after data
])
def test_read_wrdata_rejects_garbled_tables(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        channel.read_wrdata(path, 2)


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.read_wrdata(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("argv", [[], ["draw", "x.png"], ["write"], ["plot"], ["plot", "loss.txt"],
                                  ["write", "a.sp", "b.sp"]])
def test_command_line_rejects_garbled_arguments(argv):
    with pytest.raises(SystemExit) as exit_info:
        channel.main(argv)
    assert exit_info.value.code != 0


@pytest.mark.parametrize("field, value", [
    ("z0_line", 0.0), ("z0_line", -50.0), ("er_eff", float("nan")), ("host_length", -0.1),
    ("module_length", -0.01), ("dielectric_share", 0.0), ("dielectric_share", 1.5), ("loss_db", "14"),
    ("skin_corners", ()), ("dielectric_corners", (1e9, -1e9)), ("fit_band", (40e9, 0.2e9)), ("digits", 2),
])
def test_channel_rejects_bad_parameters(field, value):
    with pytest.raises(ValueError):
        replace(channel.Channel(), **{field: value})


def test_unknown_keywords_raise():
    with pytest.raises(TypeError):
        channel.Channel(loss=14.0)
    with pytest.raises(TypeError):
        channel.frequency(f_max=25e9, points=100)


# ---- Command line and plot ----------------------------------------------------------------------------


def test_writer_and_plot_from_the_command_line(tmp_path, des):
    sp, png = tmp_path / "channel.sp", tmp_path / "loss.png"
    channel.main(["write", str(sp)])
    assert sp.read_text() == channel.netlist(des)
    channel.main(["plot", str(png)])
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 100_000
    committed = ROOT / "docs" / "channel_loss.png"
    assert committed.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and committed.stat().st_size < 100_000
