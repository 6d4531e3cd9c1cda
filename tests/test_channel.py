"""Tests of the channel model (bandboost/channel.py) and of its generated subcircuit benches/channel.sp.

The ngspice test runs the committed subcircuit between a 50 ohm a side source and a 50 ohm a side load
and compares its pulse response with an FFT of its network's S21, and its SDD21 with that network (the
cascade of the same lines and loss cells). It needs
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
    # apart) is far smaller than the loss's slope, so any step down is a fault of the segments (at
    # 25 ps their stop band near 20 GHz makes the loss fall from 20 to 21 GHz).
    il = channel.insertion_loss_db(sdd)
    band = sdd.f <= 25e9
    assert np.all(np.diff(il[band]) > 0)
    assert il[at(sdd, 25e9)] > il[at(sdd, 12.5e9)] > il[at(sdd, 6.25e9)] > il[at(sdd, 1e9)] > 0


def test_dc_loss_is_small_and_positive(des):
    # At DC the channel is Rdc * length in series a side: IL = 20 log10(1 + R / (2 Z0)), 0.13 dB here.
    # 1e-3 dB: the rounding of the element values; 0.5 dB would mean a series resistance of 6 ohm a side.
    s = channel.single_ended_s(des.elements, np.array([0.0]), 50.0)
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
    # The channel's input impedance, far end in 100 ohm, within 7 ohm: Zc's own 1.6 ohm, and the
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
    s2 = channel.single_ended_s(des.elements, f.f, 50.0)
    sdd = channel.differential(net4)
    assert np.allclose(sdd.s, s2, rtol=0, atol=1e-12)
    assert np.all(net4.s[:, 3, 0] == 0) and np.all(net4.s[:, 2, 1] == 0)  # in_p -> out_n, in_n -> out_p
    assert np.all(np.abs(net4.s[:, 2, 0]) > 0.01) and np.allclose(net4.s[:, 2, 0], net4.s[:, 3, 1])
    assert np.allclose(sdd.z0, 100.0)


def test_differential_rejects_a_two_port(des):
    f = channel.frequency(1e9, 0.5e9)
    two = skrf.Network(frequency=f, s=channel.single_ended_s(des.elements, f.f, 50.0), z0=50)
    with pytest.raises(ValueError):
        channel.differential(two)


def test_shares_and_parameters(des):
    ch = des.channel
    # Dielectric and skin (conductor less DC) parts equal for a share of 0.5, to solver precision.
    assert des.dielectric_db == pytest.approx(des.conductor_db - des.dc_db, rel=1e-6)
    # The lines' loss plus the reflections (the connector's and the loss cells') make the 14 dB: the
    # low-loss sum is 0.024 dB short of it (model, this design); 0.1 dB bounds that, and a lumped
    # L-C ladder of 100 GHz cut-off (0.11 dB of excess at 12.5 GHz) would not fit under it.
    assert 0 < ch.loss_db - (des.conductor_db + des.dielectric_db) < 0.1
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


def test_segments_meet_the_limit(des):
    # Known answers: 1 ns in segments of at most 12.5 ps is 80, in 25 ps 40, and a hair over 1 ns 81.
    assert channel.segment_count(1e-9, 12.5e-12) == 80
    assert channel.segment_count(1e-9, 25e-12) == 40
    assert channel.segment_count(1.001e-9, 12.5e-12) == 81
    for part in des.parts:
        assert part.segment_delay <= des.channel.segment_max * (1 + 1e-9)
        assert part.delay / (part.segments - 1) > des.channel.segment_max if part.segments > 1 else True  # the least N
        lines = [e for e in des.elements if isinstance(e, channel.Line)]
        assert all(0 < e.delay <= des.channel.segment_max for e in lines)
    total = sum(part.delay for part in des.parts)
    assert total == pytest.approx(1.031e-9, rel=1e-3)
    # The lines' delays add up to the channel's (6 digits of each).
    assert sum(e.delay for e in des.elements if isinstance(e, channel.Line)) == pytest.approx(total, rel=1e-5)


def test_line_segment_known_answers():
    # A 100 ohm line in a 50 ohm reference: at a quarter wave it turns the 50 ohm load into 200 ohm,
    # S11 = (200 - 50) / (200 + 50) = 0.6 and |S21| = 0.8; at a half wave it is gone (S11 = 0,
    # S21 = -1). A matched 50 ohm line is a pure delay: S21 = exp(-j w t).
    t = 10e-12
    f = np.array([1 / (4 * t), 1 / (2 * t)])
    s = channel.single_ended_s((channel.Line(100.0, t),), f, 50.0)
    assert abs(s[0, 0, 0]) == pytest.approx(0.6, abs=1e-12) and abs(s[0, 1, 0]) == pytest.approx(0.8, abs=1e-12)
    assert abs(s[1, 0, 0]) < 1e-12 and s[1, 1, 0] == pytest.approx(-1.0, abs=1e-12)
    f = np.array([1e9, 7e9, 31e9])
    s = channel.single_ended_s((channel.Line(50.0, t),), f, 50.0)
    assert np.allclose(s[:, 1, 0], np.exp(-2j * np.pi * f * t), atol=1e-12)
    assert np.allclose(s[:, 0, 0], 0, atol=1e-12)
    with pytest.raises(TypeError):
        channel.element_abcd((50.0, t), f)


def test_segments_follow_the_distributed_line(des):
    # The segments against the distributed line of the same elements per metre, loss on the 10 MHz
    # grid to 25 GHz within 0.1 dB (measured 0.046 dB, near 25 GHz as the stop band at 40 GHz nears);
    # segments of 25 ps are 1.1 dB off at 20 GHz, in their stop band.
    f = np.arange(1, 2501) * 10e6
    seg = -20 * np.log10(np.abs(channel.single_ended_s(des.elements, f, 50.0)[:, 1, 0]))
    line = -20 * np.log10(np.abs(channel.distributed_s(des, f)[:, 1, 0]))
    assert np.max(np.abs(seg - line)) < 0.1
    # The pulse of the ngspice test (1 V of EMF, 10 ps edges, 40 ps wide, 100 ohm at both ends) by FFT
    # of both: within 0.2 % of the peak everywhere (measured 0.09 %), peaks on the same 0.5 ps sample.
    grid = channel.fft_grid(0.5e-12, 8e-9)
    g = grid.copy()
    g[0] = 1.0  # the lines' formulas at DC: 1 Hz stands in (the cells' real parts vanish there)
    waves = [channel.pulse_response(s, 50.0, grid, 0.5, 20e-12, 10e-12, 40e-12, 50.0, 50.0)
             for s in (channel.single_ended_s(des.elements, g, 50.0), channel.distributed_s(des, g))]
    peak = waves[1].v.max()
    assert np.max(np.abs(waves[0].v - waves[1].v)) < 2e-3 * peak
    assert int(np.argmax(waves[0].v)) == int(np.argmax(waves[1].v))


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


def test_netlist_holds_lines_r_l_c_only(des):
    text = channel.netlist(des)
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by `python3 -m bandboost.channel write benches/channel.sp`")
    assert "do not edit" in lines[0]
    body = lines[lines.index(".subckt channel in_p in_n out_p out_n") + 1:lines.index(".ends channel")]
    elements = [line for line in body if not line.startswith("*")]
    assert elements and all(line[0] in "RLCT" for line in elements)
    rlc = [line for line in elements if line[0] in "RLC"]
    tlines = [line for line in elements if line[0] == "T"]
    nets = {net for line in rlc for net in line.split()[1:3]} | {net for line in tlines for net in line.split()[1:5]}
    assert "eq" not in {net.lower() for net in nets}
    assert {"in_p", "in_n", "out_p", "out_n", "0"} <= nets
    # Every value is a plain positive number: no parameter, so no res_scale or cap_scale.
    assert all(float(line.split()[3]) > 0 for line in rlc)
    assert all(len(line.split()) == 4 for line in rlc)
    # Each line: ports to ground, z0 and td as numbers, td at most segment_max, rel=10 abs=10.
    pattern = re.compile(r"^T\S+ (\S+) 0 (\S+) 0 z0=(\S+) td=(\S+) rel=10 abs=10$")
    assert len(tlines) == 2 * sum(isinstance(e, channel.Line) for e in des.elements)
    for line in tlines:
        match = pattern.match(line)
        assert match, line
        assert float(match.group(3)) in (50.0, 45.0)
        assert 0 < float(match.group(4)) <= des.channel.segment_max
    # Both sides carry the same elements.
    def value(line: str):
        words = line.split()
        return (line[0], words[3] if line[0] in "RLC" else tuple(words[5:7]))

    side = lambda s: [value(l) for l in elements if re.match(rf"^[RLCT]{s}\d", l)]  # noqa: E731,E741
    assert side("p") == side("n") and len(side("p")) * 2 == len(elements)
    # Each side is one connected network from in_ to out_ with no node left dangling: every node but
    # ground meets at least two element terminals, and out_p is reached from in_p without ground.
    links = [(l.split()[1], l.split()[2]) if l[0] in "RLC" else (l.split()[1], l.split()[3])
             for l in elements if l[1] == "p"]
    degree: dict[str, int] = {}
    for a, b in links:
        degree[a] = degree.get(a, 0) + 1
        degree[b] = degree.get(b, 0) + 1
    assert all(n >= 2 for node, n in degree.items() if node not in ("0", "in_p", "out_p")), degree
    reached, frontier = {"in_p"}, ["in_p"]
    while frontier:
        node = frontier.pop()
        for a, b in links:
            for x, y in ((a, b), (b, a)):
                if x == node and y != "0" and y not in reached:
                    reached.add(y)
                    frontier.append(y)
    assert "out_p" in reached and not any(node.startswith("n") for node in reached)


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
    # Peak value within 0.5 %: measured 0.014 % low here (the segments' lines are exact in time; the
    # loss cells' trapezoidal steps of 0.5 ps are what is left); a channel 0.1 dB lossier moves it 0.6 %.
    assert v_spice[i_spice] == pytest.approx(peak, rel=5e-3)
    # Peak time within 1 ps: both are sampled on the 0.5 ps grid, and the time integration delays by < 0.2 ps;
    # a channel 10 ps longer peaks 10 ps later.
    assert abs(t[i_spice] - t[i_model]) <= 1.0e-12
    assert 1.05e-9 < t[i_model] < 1.15e-9  # the 1.03 ns channel, plus the 70 ps rise of a lossy line
    # rms error over the 3 ns within 0.3 % of the peak (measured 0.002 %), the largest error within 2 %
    # (measured 0.05 %).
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
