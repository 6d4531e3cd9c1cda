"""The measurements against signals with known answers, and their refusals of missing or garbled input."""
import math

import numpy as np
import pytest

from bandboost import measure, rawfile, spice

F_HF = 12.5e9
F_LF = 781.25e6


# ---- tone_amplitude ----------------------------------------------------------------------------

def two_tones(dt=0.25e-12, span=1.2e-9):
    """0.3 V at 12.5 GHz (phase 0.4 rad), 0.2 V one 1/T-bin above it (T = 8 periods), 0.05 V at the
    third harmonic and 0.35 V of DC, sampled every dt."""
    t = np.arange(0, span, dt)
    v = (0.35 + 0.3 * np.cos(2 * np.pi * F_HF * t + 0.4) + 0.2 * np.sin(2 * np.pi * F_HF * 9 / 8 * t)
         + 0.05 * np.cos(2 * np.pi * 3 * F_HF * t))
    return t, v


def test_tone_beside_another_tone():
    t, v = two_tones()
    t0 = 100e-12
    # 8.6 periods asked for: 8 whole periods are used, on which the neighbour at 9/8 f, the harmonic
    # and the DC are orthogonal. The 0.25 ps points are interpolated linearly, which lowers a tone by
    # (2 pi f dt)^2 / 12 = 3e-5 of itself; 1e-4 V is far inside a factor of 2 or a swapped tone (0.2 V).
    tone = measure.tone(t, v, F_HF, t0, t0 + 8.6 / F_HF)
    assert tone.periods == 8
    assert tone.t1_s == pytest.approx(t0 + 8 / F_HF)
    assert tone.amplitude_v == pytest.approx(0.3, abs=1e-4)
    # The phase is referred to t0: cos(w (t - t0) + 0.4 + w t0).
    assert math.remainder(tone.phase_rad - (0.4 + 2 * np.pi * F_HF * t0), 2 * math.pi) == pytest.approx(0, abs=1e-3)
    # The neighbour, over the same 8 periods of f (9 of its own), is found as well.
    near = measure.tone(t, v, F_HF * 9 / 8, t0, t0 + 8 / F_HF)
    assert near.periods == 9
    assert near.amplitude_v == pytest.approx(0.2, abs=1e-4)


def test_tone_off_bin_neighbour_leaks_as_stated():
    t = np.arange(0, 1.2e-9, 0.25e-12)
    # A neighbour 1.5 bins away leaks at most its amplitude / (pi * 1.5) = 0.042 of 0.2 V.
    v = 0.3 * np.cos(2 * np.pi * F_HF * t) + 0.2 * np.cos(2 * np.pi * F_HF * (1 + 1.5 / 8) * t)
    a = measure.tone_amplitude(t, v, F_HF, 0.0, 8 / F_HF)
    assert abs(a - 0.3) <= 0.2 / (math.pi * 1.5)
    assert abs(a - 0.3) > 1e-3  # it does leak: the test would not tell a DFT from a fit otherwise


# ---- boost -------------------------------------------------------------------------------------

def square(period, level, t_edge, span, offset=0.0):
    """A 50 % square wave of +-level (V) about offset, straight edges of t_edge (s), at its knots."""
    knots = []
    for k in range(int(span / period) + 2):
        start = k * period
        knots += [start, start + t_edge, start + period / 2, start + period / 2 + t_edge]
    t = np.array([x for x in knots if x <= span])
    v = np.empty_like(t)
    for j, x in enumerate(t):
        phase = x % period
        if phase < t_edge:
            v[j] = -level + 2 * level * phase / t_edge
        elif phase < period / 2:
            v[j] = level
        elif phase < period / 2 + t_edge:
            v[j] = level - 2 * level * (phase - period / 2) / t_edge
        else:
            v[j] = -level
    # Knots at a period's end fall on the next period's start, where the expression restarts at -level.
    return t, v + offset


def trapezoid_fundamental(level, f, t_edge):
    """(4/pi) * level * sin(x)/x, x = pi f t_edge: a square wave convolved with its edge."""
    x = math.pi * f * t_edge
    return 4 / math.pi * level * math.sin(x) / x


def test_boost_db_known_ratio_both_orders():
    assert measure.boost_db(0.2, 0.1) == pytest.approx(20 * math.log10(2), abs=1e-12)
    assert measure.boost_db(0.1, 0.2) == pytest.approx(-20 * math.log10(2), abs=1e-12)


@pytest.mark.parametrize("hf_level, lf_level", [(0.15, 0.10), (0.08, 0.12)])
def test_pad_boost_of_two_known_square_waves(hf_level, lf_level):
    t_hf, v_hf = square(2 * 40e-12, hf_level, 10e-12, 3.0e-9, offset=0.45)
    t_lf, v_lf = square(32 * 40e-12, lf_level, 10e-12, 9.0e-9, offset=0.45)
    b = measure.pad_boost(t_hf, v_hf, t_lf, v_lf, t0_hf=0.5e-9, t0_lf=1.0e-9)
    a_hf = trapezoid_fundamental(hf_level, F_HF, 10e-12)  # 0.9745 of (4/pi) level
    a_lf = trapezoid_fundamental(lf_level, F_LF, 10e-12)
    # Knot-exact trapezoids on 256+ points a period: the trapezoid rule's 5e-5 of the amplitude.
    assert b.hf_amplitude_v == pytest.approx(a_hf, rel=2e-4)
    assert b.lf_amplitude_v == pytest.approx(a_lf, rel=2e-4)
    # the ratio of fundamentals: the levels' ratio times the 10 ps edges' own sin(x)/x at f_high
    assert b.boost_db == pytest.approx(20 * math.log10(hf_level / lf_level) + 20 * math.log10(
        math.sin(math.pi * F_HF * 10e-12) / (math.pi * F_HF * 10e-12)), abs=2e-3)
    assert (b.f_high_hz, b.f_low_hz) == (F_HF, F_LF)


def test_pad_boost_equal_squares_read_zero_and_a_sine_reads_its_share():
    """Equal square waves (ideal edges) read 0 dB; a 1010 wave that is a sine whose peak is the
    low-frequency square's level reads 20 log10(pi/4) = -2.10 dB, its fundamental being pi/4 of the
    square's."""
    t_hf, v_hf = square(2 * 40e-12, 0.1, 1e-15, 3.0e-9)
    t_lf, v_lf = square(32 * 40e-12, 0.1, 1e-15, 9.0e-9)
    assert measure.pad_boost(t_hf, v_hf, t_lf, v_lf, t0_hf=0.2e-9, t0_lf=1.0e-9).boost_db == pytest.approx(0.0, abs=5e-3)
    t_sine = np.arange(0, 2e-9, 0.5e-12)
    v_sine = 0.1 * np.sin(2 * np.pi * F_HF * t_sine)
    b = measure.pad_boost(t_sine, v_sine, t_lf, v_lf, t0_hf=0.2e-9, t0_lf=1.0e-9)
    assert b.boost_db == pytest.approx(20 * math.log10(math.pi / 4), abs=5e-3)


# ---- return loss -------------------------------------------------------------------------------

R_SIDE = 50.0
C_SIDE = 220e-15


def rc_load(f):
    """Two sides of 50 ohm || 220 fF in series across the pads: Zdiff = 2R / (1 + j w R C)."""
    return 2 * R_SIDE / (1 + 2j * np.pi * f * R_SIDE * C_SIDE)


def test_return_loss_of_parallel_rc_against_closed_form():
    f = np.array([6.25e9, 12.5e9])
    v = np.array([1.0 + 0j, 0.3 - 0.2j])
    rl = measure.return_loss_db(f, v, v / rc_load(f))
    # Gamma = -j w R C / (2 + j w R C) with Z0 = 2R, so |Gamma| = w R C / sqrt(4 + (w R C)^2):
    # w R C = 0.4320 and 0.8639, RL = 13.51 and 8.03 dB.
    x = 2 * np.pi * f * R_SIDE * C_SIDE
    assert rl == pytest.approx(-20 * np.log10(x / np.sqrt(4 + x**2)), abs=1e-9)
    assert rl == pytest.approx([13.510, 8.032], abs=2e-3)


def test_return_loss_matched_and_short():
    f = np.array([1e8, 1e9, 1e10])
    v = np.array([1.0, 0.5j, -0.25])
    matched = measure.return_loss_db(f, v, v / 100.0)
    assert np.all(matched > 200)
    assert np.all(np.isfinite(matched))
    short = measure.return_loss_db(f, np.zeros(3), np.array([1e-2, 1e-2j, -1e-2]))
    assert short == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)


def test_return_loss_refuses_reversed_current():
    f = np.array([1e9, 2e9])
    v = np.ones(2, dtype=complex)
    with pytest.raises(ValueError, match="reversed"):
        measure.return_loss_db(f, v, -v / rc_load(f))


@pytest.mark.parametrize("low_first", [True, False])
def test_worst_return_loss_both_orders(low_first):
    f = np.array([1e7, 1e8, 1e9, 3e9, 6.25e9, 1e10])
    inband = [20.0, 15.0, 18.0, 25.0] if low_first else [25.0, 18.0, 15.0, 20.0]
    rl = np.array([1.0] + inband + [2.0])  # lower values outside the band must not count
    w = measure.worst_return_loss(f, rl, 1e8, 6.25e9)
    assert w.rl_db == 15.0
    assert w.f_hz == (1e9 if low_first else 3e9)


def test_worst_return_loss_interpolates_the_band_edge():
    f = np.array([1e8, 1e9, 1e10])
    rl = np.array([30.0, 20.0, 10.0])  # 10 dB a decade
    w = measure.worst_return_loss(f, rl, 1e8, 6.25e9)
    assert w.f_hz == 6.25e9
    assert w.rl_db == pytest.approx(20.0 - 10.0 * math.log10(6.25), abs=1e-12)


RL_DECK = """* return loss of 50 ohm || 220 fF a side, driven differentially through 50 ohm a side
.include header.spice
.include cells.spice
Vsp sp 0 DC 0 AC 0.5
Vsn sn 0 DC 0 AC -0.5
Rsp sp mp 50
Rsn sn mn 50
* 0 V ammeters: i(vmp) flows from the source into pad_p
Vmp mp pad_p DC 0
Vmn mn pad_n DC 0
Rp pad_p 0 50
Cp pad_p 0 220f
Rn pad_n 0 50
Cn pad_n 0 220f
.ac dec 20 1e7 1e11
.control
run
write rl.raw v(pad_p) v(pad_n) i(vmp)
.endc
.end
"""


def test_return_loss_from_an_ngspice_ac_run(tmp_path):
    folder = spice.prepare(tmp_path / "rl", "tt", [])
    spice.place_deck(folder, "rl.sp", RL_DECK)
    spice.run(folder, "rl.sp", timeout_s=300)
    raw = rawfile.read(folder / "rl.raw")
    f = raw.freq
    rl = measure.return_loss_db(f, raw.vec("v(pad_p)") - raw.vec("v(pad_n)"), raw.vec("i(vmp)"))
    x = 2 * np.pi * f * R_SIDE * C_SIDE
    assert rl == pytest.approx(-20 * np.log10(x / np.sqrt(4 + x**2)), abs=1e-6)
    w = measure.worst_return_loss(f, rl, 1e8, 6.25e9)
    assert w.f_hz == 6.25e9
    # 6.25 GHz falls between points a twentieth of a decade apart: the log-f interpolation is within
    # 0.01 dB of the closed form (13.510 dB) there.
    assert w.rl_db == pytest.approx(13.510, abs=0.01)


# ---- output impedance and energy ---------------------------------------------------------------

def test_output_impedance_of_a_known_resistor():
    # A 50 ohm termination to 0.7 V: the pad falls 50 mV when it delivers 1 mA.
    assert measure.output_impedance(0.7, 0.0, 0.65, 1e-3) == pytest.approx(50.0, rel=1e-12)
    assert measure.output_impedance(0.65, 1e-3, 0.7, 0.0) == pytest.approx(50.0, rel=1e-12)
    assert measure.output_impedance(0.69, 0.2e-3, 0.67, 0.6e-3) == pytest.approx(50.0, rel=1e-9)


def test_energy_of_constant_and_ramp():
    t = np.linspace(0, 10e-9, 11)
    # 20 mW for 10 ns over 250 bits: 0.8 pJ a bit.
    assert measure.energy_per_bit(t, np.full(11, 20e-3), 0.0, 10e-9, 250) == pytest.approx(0.8e-12, rel=1e-12)
    # p = a t: the integral from t0 to t1 is a (t1^2 - t0^2) / 2; ends off the points.
    a = 5e6  # W/s: 50 mW at 10 ns
    t0, t1 = 1.3e-9, 7.7e-9
    e = measure.energy_per_bit(t, a * t, t0, t1, 100)
    assert e == pytest.approx(a * (t1**2 - t0**2) / 2 / 100, rel=1e-12)


# ---- refusals ----------------------------------------------------------------------------------

T = np.linspace(0, 4e-9, 4001)
V = np.sin(2 * np.pi * 1e9 * T)
P = np.full(T.size, 1e-3)
FQ = np.array([1e8, 1e9, 1e10])
ZV = np.ones(3, dtype=complex)


@pytest.mark.parametrize("call", [
    # tone
    lambda: measure.tone_amplitude(T, np.where(T == T[5], np.nan, V), 1e9, 0, 2e-9),
    lambda: measure.tone_amplitude(T[:1], V[:1], 1e9, 0, 2e-9),
    lambda: measure.tone_amplitude(T[::-1], V, 1e9, 0, 2e-9),
    lambda: measure.tone_amplitude(None, V, 1e9, 0, 2e-9),
    lambda: measure.tone_amplitude(T, V, 0.0, 0, 2e-9),
    lambda: measure.tone_amplitude(T, V, 1e9, 0, 0.5e-9),  # less than one period
    lambda: measure.tone_amplitude(T, V, 1e9, 0, 5e-9),  # past the end
    lambda: measure.tone_amplitude(T, V, 1e9, 2e-9, 1e-9),
    # boost
    lambda: measure.boost_db(0.0, 0.1),
    lambda: measure.boost_db(0.1, -0.1),
    lambda: measure.boost_db(float("nan"), 0.1),
    lambda: measure.boost_db(None, 0.1),
    lambda: measure.pad_boost(T, V, T, V, t0_hf=0.0, t0_lf=3.5e-9),  # no whole LF period left
    lambda: measure.pad_boost(T, V, T[:-1], V, t0_hf=0.0, t0_lf=0.0),
    lambda: measure.pad_boost(T, V, T, V, t0_hf=0.0, t0_lf=0.0, ui=0.0),
    # return loss
    lambda: measure.return_loss_db(FQ, ZV, np.zeros(3)),
    lambda: measure.return_loss_db(FQ, ZV[:2], ZV[:2]),
    lambda: measure.return_loss_db(FQ[::-1], ZV, ZV),
    lambda: measure.return_loss_db(-FQ, ZV, ZV),
    lambda: measure.return_loss_db(FQ, np.array([1, np.nan, 1]), ZV),
    lambda: measure.return_loss_db(FQ, ZV, ZV, z0_diff=0.0),
    lambda: measure.return_loss_db(FQ, ["a"] * 3, ZV),
    lambda: measure.worst_return_loss(FQ, [10.0, 12.0], 1e8, 1e9),
    lambda: measure.worst_return_loss(FQ, [10.0, np.nan, 12.0], 1e8, 1e9),
    lambda: measure.worst_return_loss(FQ, [10.0, 11.0, 12.0], 5e7, 1e9),  # below the sweep
    lambda: measure.worst_return_loss(FQ, [10.0, 11.0, 12.0], 1e8, 2e10),  # above the sweep
    lambda: measure.worst_return_loss(FQ, [10.0, 11.0, 12.0], 1e9, 1e8),
    # output impedance
    lambda: measure.output_impedance(0.7, 0.0, 0.65, -1e-3),  # current the wrong way
    lambda: measure.output_impedance(0.7, 1e-3, 0.65, 1e-3),
    lambda: measure.output_impedance(0.7, 0.0, float("nan"), 1e-3),
    lambda: measure.output_impedance(0.7, 0.0, None, 1e-3),
    # energy
    lambda: measure.energy_per_bit(T, -P, 0.0, 1e-9, 10),
    lambda: measure.energy_per_bit(T, P, 0.0, 1e-9, 0),
    lambda: measure.energy_per_bit(T, P, 0.0, 1e-9, 2.5),
    lambda: measure.energy_per_bit(T, P, 0.0, 5e-9, 10),
    lambda: measure.energy_per_bit(T, P, 1e-9, 1e-9, 10),
    lambda: measure.energy_per_bit(T, np.where(T == T[9], np.inf, P), 0.0, 1e-9, 10),
    lambda: measure.energy_per_bit(T[:10], P, 0.0, 1e-12, 10),
])
def test_missing_or_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()


def test_unknown_keyword_fails():
    with pytest.raises(TypeError):
        measure.pad_boost(T, V, T, V, t0_hf=0.0, t0_lf=0.0, run_length=16)
    with pytest.raises(TypeError):
        measure.return_loss_db(FQ, ZV, ZV, z0=100.0)


# ---- differential return loss from both pads, mode conversion -----------------------------------

def side_currents(zp, zn, vp=0.5, vn=-0.5):
    """Pads driven by ideal sources vp and vn, each side a load to AC ground: ip = vp/zp, in = vn/zn."""
    return vp / zp, vn / zn


def test_diff_return_loss_of_rc_sides_against_closed_form():
    f = np.array([1e8, 6.25e9, 12.5e9])
    z = R_SIDE / (1 + 2j * np.pi * f * R_SIDE * C_SIDE)
    vp, vn = np.full(3, 0.5 + 0j), np.full(3, -0.5 + 0j)
    ip, i_n = side_currents(z, z)
    # Zdd = vd / ((ip - in)/2) = 1 / (0.5/z) = 2z: the closed form of test_return_loss_of_parallel_rc
    assert measure.diff_impedance(f, vp, vn, ip, i_n) == pytest.approx(2 * z, rel=1e-12)
    x = 2 * np.pi * f * R_SIDE * C_SIDE
    rl = measure.diff_return_loss_db(f, vp, vn, ip, i_n)
    assert rl == pytest.approx(-20 * np.log10(x / np.sqrt(4 + x**2)), abs=1e-9)
    assert rl[1:] == pytest.approx([13.510, 8.032], abs=2e-3)


@pytest.mark.parametrize("rp, rn", [(40.0, 60.0), (60.0, 40.0)])
def test_diff_return_loss_unequal_sides_either_order(rp, rn):
    """Sides of 40 and 60 ohm: id = (0.5/40 + 0.5/60)/2, Zdd = 4 / (1/40 + 1/60) = 96 ohm, whichever
    pad holds which side; one pad's current alone would read 80 or 120 ohm."""
    f = np.array([1e9, 2e9])
    vp, vn = np.full(2, 0.5 + 0j), np.full(2, -0.5 + 0j)
    ip, i_n = side_currents(np.full(2, rp), np.full(2, rn))
    z = measure.diff_impedance(f, vp, vn, ip, i_n)
    assert z == pytest.approx([96.0, 96.0], rel=1e-12)
    gamma = 4.0 / 196.0
    assert measure.diff_return_loss_db(f, vp, vn, ip, i_n) == pytest.approx(-20 * math.log10(gamma), abs=1e-9)
    # the one-pad figure would not be 96 ohm: the test tells the two apart
    assert abs(measure.return_loss_db(f, vp - vn, ip)[0] - (-20 * math.log10(gamma))) > 5


@pytest.mark.parametrize("rp, rn", [(40.0, 60.0), (60.0, 40.0)])
def test_mode_conversion_of_unequal_resistors(rp, rn):
    """Two resistors to ground: S11 = (rp - 50)/(rp + 50), S22 likewise, S12 = S21 = 0, so
    Scd11 = (S11 - S22)/2 and Sdd11 = (S11 + S22)/2: -0.1010 and -0.0101 for 40 / 60 ohm (sign flips
    with the order; the magnitude, -19.9 dB, does not)."""
    f = np.array([1e9, 5e9])
    drive_d = (np.full(2, 0.5 + 0j), np.full(2, -0.5 + 0j), np.full(2, 0.5 / rp + 0j), np.full(2, -0.5 / rn + 0j))
    drive_c = (np.full(2, 0.5 + 0j), np.full(2, 0.5 + 0j), np.full(2, 0.5 / rp + 0j), np.full(2, 0.5 / rn + 0j))
    y = measure.admittance_from_two_drives(f, drive_d, drive_c)
    assert y[0] == pytest.approx(np.diag([1 / rp, 1 / rn]), abs=1e-15)
    s11, s22 = (rp - 50) / (rp + 50), (rn - 50) / (rn + 50)
    mm = measure.mixed_mode(f, y)
    assert mm.scd == pytest.approx(np.full(2, (s11 - s22) / 2), abs=1e-12)
    assert mm.sdd == pytest.approx(np.full(2, (s11 + s22) / 2), abs=1e-12)
    assert measure.mode_conversion_db(f, y) == pytest.approx(np.full(2, 20 * math.log10(abs(s11 - s22) / 2)), abs=1e-9)
    assert measure.mode_conversion_db(f, y)[0] == pytest.approx(-19.91, abs=0.01)


def test_mode_conversion_of_a_balanced_load_is_nil():
    f = np.array([1e9])
    y = np.array([[[1 / 50, -1e-3], [-1e-3, 1 / 50]]], dtype=complex)
    assert measure.mode_conversion_db(f, y)[0] <= -290


@pytest.mark.parametrize("first, second", [(("one", 10.2), ("zero", 11.0)), (("one", 11.0), ("zero", 10.2))])
def test_worst_over_states_either_order(first, second):
    key, value = measure.worst_over_states(dict([first, second]))
    assert value == 10.2
    assert key == (first[0] if first[1] < second[1] else second[0])


# ---- incremental impedance, swing, steps ------------------------------------------------------

def test_incremental_impedance_of_a_resistor_either_sign_order():
    # 47.619 ohm (50 || 1000) to 0.7 V: +-0.2 mA moves it by -+9.52 mV
    z = 50 * 1000 / 1050
    assert measure.incremental_impedance(0.7 - z * 2e-4, 2e-4, 0.7 + z * 2e-4, -2e-4) == pytest.approx(z, rel=1e-12)
    assert measure.incremental_impedance(0.7 + z * 2e-4, -2e-4, 0.7 - z * 2e-4, 2e-4) == pytest.approx(z, rel=1e-12)


def test_dc_swing_and_settled_level():
    ui = 40e-12
    t = np.arange(0, 64 * ui, 0.5e-12)
    # 16 UI of +0.2 V then 16 of -0.15 V, with a decaying overshoot after each edge
    v = np.where((t // (16 * ui)) % 2 == 0, 0.2, -0.15) + 0.05 * np.exp(-(t % (16 * ui)) / 20e-12)
    # the ones end at 16 and 48 UI, the zeros at 32 UI
    swing = measure.dc_swing(t, v, 48 * ui, 32 * ui, ui)
    # The overshoot has died away in the last 4 UI and the window stops half a UI before the next edge.
    assert swing == pytest.approx(0.35, abs=1e-6)
    # Without the guard the window reaches the next edge (here a jump, linear over the last 0.5 ps
    # step): it reads within (0.5 ps / 160 ps) x 0.35 V = 1.1 mV of it, and never more.
    assert measure.dc_swing(t, v, 48 * ui, 32 * ui, ui, guard_ui=0.0) == pytest.approx(0.35, abs=2e-3)
    # A half-done edge inside the window (a ramp of 20 ps centred on the boundary) reads low without
    # the guard, as the driver's first swing figures did, and right with it.
    ramp = np.clip((t - 48 * ui) / 20e-12 + 0.5, 0, 1)
    v2 = np.where(t < 48 * ui - 10e-12, v, v - 0.35 * ramp)
    assert measure.dc_swing(t, v2, 48 * ui, 32 * ui, ui) == pytest.approx(0.35, abs=1e-6)
    assert measure.dc_swing(t, v2, 48 * ui, 32 * ui, ui, guard_ui=0.0) < 0.35 - 5e-3
    with pytest.raises(ValueError, match="swapped"):
        measure.dc_swing(t, v, 32 * ui, 48 * ui, ui)


@pytest.mark.parametrize("table, largest, at_hi, least, at_lo", [
    ({0: -2.0, 1: -0.5, 2: 1.4, 3: 1.6}, 1.9, 1, 0.2, 2),
    ({0: -2.0, 1: -1.8, 2: 0.1, 3: 1.6}, 1.9, 1, 0.2, 0),
    ({0: 0.0, 1: 1.0, 2: 0.7}, 1.0, 0, -0.3, 1),
])
def test_boost_steps_largest_and_least_either_order(table, largest, at_hi, least, at_lo):
    s = measure.boost_steps(table)
    assert s.largest_db == pytest.approx(largest)
    assert s.least_db == pytest.approx(least)
    assert (s.largest_at, s.least_at) == (at_hi, at_lo)


def test_cut_step_grid_and_edge():
    t = np.linspace(0, 1e-9, 2001)
    v = np.clip((t - 0.4e-9) / 20e-12, 0, 1)
    samples, edge = measure.cut_step(t, v, 0.4e-9, 0.5e-12, 0.16e-9, 0.6e-9)
    assert edge == pytest.approx(0.16e-9)
    assert samples.size == 1201
    k = int(round(edge / 0.5e-12))
    assert samples[k] == pytest.approx(0.0, abs=1e-12)
    assert samples[k + 40] == pytest.approx(1.0, abs=1e-12)  # 20 ps after the edge
    with pytest.raises(ValueError):
        measure.cut_step(t, v, 0.9e-9, 0.5e-12, 0.16e-9, 0.6e-9)  # runs past the waveform


@pytest.mark.parametrize("delay", [13e-12, 57e-12])
def test_ui_grid_finds_phase_and_latency(delay):
    ui = 40e-12
    bits = np.array(([1, 0] * 4 + [1] * 8 + [0] * 8 + [1, 1, 0, 1, 0, 0]) * 2)
    t_ref = 100e-12
    t = np.arange(0, t_ref + (bits.size + 4) * ui, 0.5e-12)
    k = np.floor((t - t_ref - delay) / ui).astype(int)
    v = np.where((k >= 0) & (k < bits.size), 2.0 * bits[np.clip(k, 0, bits.size - 1)] - 1.0, -1.0) * 0.2
    t0 = measure.ui_grid(t, v, bits, t_ref, ui, max_lag=4)
    assert t0 == pytest.approx(t_ref + delay, abs=0.6e-12)


@pytest.mark.parametrize("call", [
    lambda: measure.diff_impedance(FQ, ZV, ZV, ZV, ZV),  # no differential current
    lambda: measure.diff_impedance(FQ, ZV, -ZV, ZV[:2], -ZV),
    lambda: measure.diff_return_loss_db(FQ, ZV, -ZV, np.array([1, np.nan, 1]), -ZV),
    lambda: measure.diff_return_loss_db(FQ, ["a"] * 3, -ZV, ZV, -ZV),
    lambda: measure.diff_return_loss_db(FQ, ZV, -ZV, -ZV / 50, ZV / 50),  # currents reversed
    lambda: measure.admittance_from_two_drives(FQ, (ZV, -ZV, ZV, -ZV), (ZV, -ZV, ZV, -ZV)),  # not independent
    lambda: measure.admittance_from_two_drives(FQ, (ZV, -ZV, ZV), (ZV, ZV, ZV, ZV)),
    lambda: measure.mixed_mode(FQ, np.zeros((2, 2, 2))),
    lambda: measure.worst_over_states({}),
    lambda: measure.worst_over_states({"one": float("nan")}),
    lambda: measure.incremental_impedance(0.7, 0.0, 0.6, 1e-3),  # 100 mV: not incremental
    lambda: measure.incremental_impedance(0.7, 1e-4, 0.7, -1e-4),  # no change: Zout 0
    lambda: measure.boost_steps({0: 1.0}),
    lambda: measure.boost_steps({0: 1.0, 2: 2.0}),
    lambda: measure.boost_steps({0: 1.0, 1: float("nan")}),
    lambda: measure.settled_level(T, V, 0.0, 40e-12),  # window before the waveform
    lambda: measure.ui_grid(T, V, np.array([0, 1, 2, 1, 0, 1, 0, 1]), 0.0, 40e-12),
    lambda: measure.ui_grid(T, np.full(T.size, 0.1), np.array([0, 1] * 8), 0.0, 1e-9),  # no crossings
])
def test_pad_measurements_refuse_missing_or_garbled_input(call):
    with pytest.raises(ValueError):
        call()


# ---- ui_widths ---------------------------------------------------------------------------------

PERIOD = 160e-12


def pad_1010(widths_ps, periods=6, t_start=50e-12, edge=12e-12, dt=0.25e-12, glitch_at=None):
    """vd of a 1010 pattern whose UI k is widths_ps[k] wide, UI 0 high and starting at t_start + 20 ps;
    straight edges of `edge` (s) centred on each boundary, 0.2 V; a 20 ps lead-in low before it."""
    b = [t_start + 20e-12]
    for _ in range(periods + 1):
        for w in widths_ps:
            b.append(b[-1] + w * 1e-12)
    t = np.arange(0.0, b[-1] + 40e-12, dt)
    v = np.full(t.size, -0.2)
    for j, tb in enumerate(b):
        sign = 1.0 if j % 2 == 0 else -1.0  # boundary 0 rises into UI 0 (high)
        ramp = np.clip((t - tb) / edge + 0.5, 0.0, 1.0)
        v = np.where(t >= tb - edge / 2, -sign * 0.2 + sign * 0.4 * ramp, v)
    if glitch_at is not None:
        v = np.where(np.abs(t - glitch_at) < 0.6e-12, -v, v)
    return t, v


@pytest.mark.parametrize("widths", [(43.0, 37.5, 41.0, 38.5), (38.5, 41.0, 37.5, 43.0)])
def test_ui_widths_known_answer_both_orders(widths):
    t, v = pad_1010(widths)
    r = measure.ui_widths(t, v, PERIOD, 60e-12, 4)
    assert r.periods == 4 and r.rising_first
    assert r.t0_s == pytest.approx(70e-12, abs=0.05e-12)
    assert [w * 1e12 for w in r.widths_s] == pytest.approx(list(widths), abs=0.05)
    # the spread is the widest less the narrowest, whichever UIs they are
    assert measure.ui_spread(r) == pytest.approx((43.0 - 37.5) * 1e-12, abs=0.05e-12)
    assert measure.ui_spread([w * 1e12 for w in r.widths_s]) == pytest.approx(5.5, abs=0.1)


def test_ui_widths_start_at_t_from_and_factor_of_two():
    widths = (43.0, 37.5, 41.0, 38.5)
    t, v = pad_1010(widths)
    # from just after UI 0's start, UI 0 is the next UI (the old UI 1): the order rotates, and the
    # first crossing falls
    r = measure.ui_widths(t, v, PERIOD, 71e-12, 4)
    assert not r.rising_first
    assert [w * 1e12 for w in r.widths_s] == pytest.approx([37.5, 41.0, 38.5, 43.0], abs=0.05)
    # a period twice the real one cannot be made of these crossings
    with pytest.raises(ValueError):
        measure.ui_widths(t, v, 2 * PERIOD, 60e-12, 2)
    with pytest.raises(ValueError):
        measure.ui_widths(t, v, PERIOD / 2, 60e-12, 4)


def test_ui_widths_swapped_edge_is_seen():
    # UI 1 and UI 2 swapped against the first case: the answer follows them, to well under a ps
    t, v = pad_1010((43.0, 41.0, 37.5, 38.5))
    r = measure.ui_widths(t, v, PERIOD, 60e-12, 4)
    assert r.widths_s[1] * 1e12 == pytest.approx(41.0, abs=0.05)
    assert r.widths_s[2] * 1e12 == pytest.approx(37.5, abs=0.05)
    # the pattern inverted (the pads swapped): the same crossings, but UI 0 starts on a falling one
    inverted = measure.ui_widths(t, -v, PERIOD, 60e-12, 4)
    assert not inverted.rising_first


@pytest.mark.parametrize("call", [
    lambda t, v: measure.ui_widths(None, v, PERIOD, 60e-12, 4),             # missing
    lambda t, v: measure.ui_widths(t, v[:-3], PERIOD, 60e-12, 4),           # lengths differ
    lambda t, v: measure.ui_widths(t, np.where(t > 300e-12, np.nan, v), PERIOD, 60e-12, 4),  # not finite
    lambda t, v: measure.ui_widths(t[::-1], v, PERIOD, 60e-12, 4),          # time runs back
    lambda t, v: measure.ui_widths(t, np.full(t.size, 0.1), PERIOD, 60e-12, 1),  # no crossing
    lambda t, v: measure.ui_widths(t, v, PERIOD, 60e-12, 40),               # too few crossings
    lambda t, v: measure.ui_widths(t, v, PERIOD, 60e-12, 0),
    lambda t, v: measure.ui_widths(t, v, -PERIOD, 60e-12, 4),
    lambda t, v: measure.ui_spread([40.0]),
    lambda t, v: measure.ui_spread([40.0, float("nan")]),
    lambda t, v: measure.ui_spread(["a", "b"]),
])
def test_ui_widths_refuse_missing_or_garbled(call):
    t, v = pad_1010((43.0, 37.5, 41.0, 38.5))
    with pytest.raises(ValueError):
        call(t, v)


def test_ui_widths_refuse_a_glitch():
    # a 1.2 ps glitch in the middle of UI 1 of the second period adds two crossings
    t, v = pad_1010((43.0, 37.5, 41.0, 38.5), glitch_at=70e-12 + 160e-12 + 43e-12 + 18e-12)
    with pytest.raises(ValueError):
        measure.ui_widths(t, v, PERIOD, 60e-12, 4)


# ---- headroom, least level, peak-to-peak, percent, static swing ---------------------------------

def ramp_margin():
    """vds falls linearly from 0.30 V at t = 0 to 0.10 V at 100 ps, vdsat constant 0.20 V: the margin
    runs from +0.1 V to -0.1 V, crossing 0 at 50 ps."""
    t = np.linspace(0, 100e-12, 11)
    return t, 0.30 - 0.2 * t / 100e-12, np.full(t.size, 0.20)


def test_least_headroom_known_ramp_window_and_triode_share():
    t, vds, vdsat = ramp_margin()
    # whole run: least -0.1 V at its end; below 0 over its second half
    h = measure.least_headroom(t, vds, vdsat, 0.0, 100e-12)
    assert h.least_v == pytest.approx(-0.1, abs=1e-12) and h.at_s == pytest.approx(100e-12)
    assert h.below_fraction == pytest.approx(0.5, abs=1e-12)
    # a window ending between points (at 35 ps): the margin interpolated there, +0.03 V; never below 0
    h = measure.least_headroom(t, vds, vdsat, 0.0, 35e-12)
    assert h.least_v == pytest.approx(0.03, abs=1e-12) and h.below_fraction == 0.0
    # a window from 40 to 80 ps: 10 ps above 0, 30 below; least -0.06 V at 80 ps
    h = measure.least_headroom(t, vds, vdsat, 40e-12, 80e-12)
    assert h.least_v == pytest.approx(-0.06, abs=1e-12) and h.below_fraction == pytest.approx(0.75, abs=1e-12)
    # vds and vdsat swapped: the sign flips (+0.1 V at the end is now the most, -0.1 V at the start the least)
    h = measure.least_headroom(t, vdsat, vds, 0.0, 100e-12)
    assert h.least_v == pytest.approx(-0.1, abs=1e-12) and h.at_s == pytest.approx(0.0)


def test_least_headroom_on_follows_the_device_that_carries_the_current():
    # two devices switching every 50 ps: a carries 1 mA over [0, 50) ps and b over [50, 100] ps;
    # a's margin is 0.05 V when on and -0.2 V when off, b's 0.02 V when on and -0.3 V when off
    t = np.linspace(0, 100e-12, 101)
    on_a = t < 50e-12
    a = (np.where(on_a, 0.25, 0.0), np.full(t.size, 0.2), np.where(on_a, 1e-3, 1e-6))
    b = (np.where(on_a, -0.1, 0.22), np.full(t.size, 0.2), np.where(on_a, 1e-6, 1e-3))
    h = measure.least_headroom_on(t, a, b, 0.0, 100e-12)
    # the least of the on sides is b's 0.02 V (the off sides' -0.2 and -0.3 V are not counted)
    assert h.least_v == pytest.approx(0.02, abs=1e-12) and h.at_s >= 50e-12
    assert h.below_fraction == 0.0
    # both orders give the same least
    assert measure.least_headroom_on(t, b, a, 0.0, 100e-12).least_v == pytest.approx(0.02, abs=1e-12)
    # a window over a's part alone
    assert measure.least_headroom_on(t, a, b, 0.0, 40e-12).least_v == pytest.approx(0.05, abs=1e-12)


@pytest.mark.parametrize("call", [
    lambda t, v, s: measure.least_headroom(t, v, s[:-1], 0.0, 100e-12),  # lengths differ
    lambda t, v, s: measure.least_headroom(t, v, np.where(t > 5e-11, np.nan, s), 0.0, 100e-12),  # NaN
    lambda t, v, s: measure.least_headroom(t, v, s, 0.0, 200e-12),  # window past the run
    lambda t, v, s: measure.least_headroom(t, v, s, 50e-12, 50e-12),  # empty window
    lambda t, v, s: measure.least_headroom(t[::-1], v, s, 0.0, 100e-12),  # time falls
    lambda t, v, s: measure.least_headroom(t, None, s, 0.0, 100e-12),  # missing
    lambda t, v, s: measure.least_headroom_on(t, (v, s), (v, s, s), 0.0, 100e-12),  # no current
    lambda t, v, s: measure.least_headroom_on(t, (v, s, s), (v, s, s[:-2]), 0.0, 100e-12),
    lambda t, v, s: measure.least_headroom_on(t, (v, s, ["x"] * t.size), (v, s, s), 0.0, 100e-12),
])
def test_headroom_refuses_missing_or_garbled(call):
    t, vds, vdsat = ramp_margin()
    with pytest.raises(ValueError):
        call(t, vds, vdsat)


def test_least_level_and_peak_to_peak():
    t = np.linspace(0, 1e-9, 1001)
    vp = 0.5 + 0.1 * np.sin(2 * np.pi * 2e9 * t)  # least 0.4 V
    vn = 0.45 - 0.2 * t / 1e-9  # least 0.25 V at the end
    assert measure.least_level(t, [vp, vn], 0.0, 1e-9) == pytest.approx(0.25, abs=1e-9)
    # both orders; a window over vp's first 0.4 period (vp >= 0.5 V there), vn's 0.41 V at its end
    assert measure.least_level(t, [vn, vp], 0.0, 1e-9) == pytest.approx(0.25, abs=1e-9)
    assert measure.least_level(t, [vp, vn], 0.0, 0.2e-9) == pytest.approx(0.41, abs=1e-9)
    assert measure.peak_to_peak(t, vp, 0.0, 1e-9) == pytest.approx(0.2, abs=1e-6)
    assert measure.peak_to_peak(t, vn, 0.5e-9, 1e-9) == pytest.approx(0.1, abs=1e-9)
    with pytest.raises(ValueError):
        measure.least_level(t, [], 0.0, 1e-9)
    with pytest.raises(ValueError):
        measure.least_level(t, [vp, vn[:-1]], 0.0, 1e-9)
    with pytest.raises(ValueError):
        measure.peak_to_peak(t, vp, 0.0, 2e-9)


def test_percent_of_and_static_swing():
    assert measure.percent_of(2.5, 6.25) == pytest.approx(40.0)
    assert measure.percent_of(0.0, 6.25) == 0.0
    for part, whole in ((-1.0, 6.0), (1.0, 0.0), (1.0, -6.0), (float("nan"), 6.0), (1.0, None), ("1", 6.0)):
        with pytest.raises(ValueError):
            measure.percent_of(part, whole)
    assert measure.static_swing(0.154, -0.153) == pytest.approx(0.307)
    for one, zero in ((-0.154, 0.153), (0.154, 0.01), (0.0, -0.1), (float("nan"), -0.1), (None, -0.1)):
        with pytest.raises(ValueError):
            measure.static_swing(one, zero)


# ---- a steady current's sag, UI by UI (ui_means, current_sag) -------------------------------------

def test_ui_means_of_known_signals():
    ui = 40e-12
    t = np.linspace(0.0, 1e-9, 2001)
    # a ramp x = a t: the mean over UI k is a (t_first + (k + 0.5) ui), exactly
    a = 3e6
    m = measure.ui_means(t, a * t, 13e-12, ui, 20)
    assert m == pytest.approx(a * (13e-12 + (np.arange(20) + 0.5) * ui), rel=1e-12)
    # a level of 6 mA with a 10 % dip over UI 5 (edges on the bounds): 5.4 mA there, 6 elsewhere
    tt = np.array([0.0, 5 * ui, 5 * ui + 1e-15, 6 * ui, 6 * ui + 1e-15, 20 * ui])
    x = np.array([6e-3, 6e-3, 5.4e-3, 5.4e-3, 6e-3, 6e-3])
    m = measure.ui_means(tt, x, 0.0, ui, 10)
    assert m[5] == pytest.approx(5.4e-3, rel=1e-4)
    assert np.delete(m, 5) == pytest.approx(6e-3, rel=1e-4)
    # half a UI at 0 and half at 1: a mean of 0.5, not 1 (a factor of 2)
    tt = np.array([0.0, 0.5 * ui, 0.5 * ui + 1e-16, 2 * ui])
    assert measure.ui_means(tt, np.array([0.0, 0.0, 1.0, 1.0]), 0.0, ui, 1)[0] == pytest.approx(0.5, rel=1e-4)


def test_current_sag_known_answer_in_both_orders():
    settled = 6.3e-3
    per_ui = np.array([6.3e-3, 6.3e-3 * 0.95, 6.3e-3 * 0.90, 6.3e-3 * 1.02])
    s = measure.current_sag(per_ui, settled)
    assert s.worst_pct == pytest.approx(10.0, abs=1e-9) and s.worst_index == 2
    assert s.mean_pct == pytest.approx((0 + 5 + 10 - 2) / 4, abs=1e-9)
    assert s.settled_a == settled
    r = measure.current_sag(per_ui[::-1], settled)  # the worst first in the other order
    assert r.worst_pct == pytest.approx(10.0, abs=1e-9) and r.worst_index == 1
    # a loss of 20 % reads 20, not 10: a factor of 2 caught; a current above settled reads negative
    assert measure.current_sag([6.3e-3 * 0.8, 6.3e-3], settled).worst_pct == pytest.approx(20.0, abs=1e-9)
    assert measure.current_sag([6.3e-3 * 1.05], settled).worst_pct == pytest.approx(-5.0, abs=1e-9)


@pytest.mark.parametrize("per_ui, settled", [
    ([], 6e-3), ([6e-3, float("nan")], 6e-3), ([[6e-3]], 6e-3), (["6e-3"], 6e-3),
    ([6e-3], 0.0), ([6e-3], -6e-3), ([6e-3], float("nan")), ([6e-3], None), (None, 6e-3),
])
def test_current_sag_refuses_garbled_input(per_ui, settled):
    with pytest.raises(ValueError):
        measure.current_sag(per_ui, settled)


def test_ui_means_refuses_garbled_input():
    t = np.linspace(0.0, 1e-9, 101)
    x = np.ones_like(t)
    for call in (lambda: measure.ui_means(t, x, 0.0, 40e-12, 30),      # runs past the waveform
                 lambda: measure.ui_means(t, x, -1e-12, 40e-12, 2),     # starts before it
                 lambda: measure.ui_means(t, x[:-1], 0.0, 40e-12, 2),   # unequal lengths
                 lambda: measure.ui_means(t, np.where(t > 5e-10, np.nan, x), 0.0, 40e-12, 2),
                 lambda: measure.ui_means(t, x, 0.0, 0.0, 2),
                 lambda: measure.ui_means(t, x, 0.0, 40e-12, 0),
                 lambda: measure.ui_means(t[::-1], x, 0.0, 40e-12, 2)):
        with pytest.raises(ValueError):
            call()
