"""The channel from switch to retimer: lossless transmission-line segments of the 100 ohm differential
stripline with its skin and dielectric cells lumped between them and its 90 ohm connector section, the
scikit-rf network of that very netlist, and its ngspice subcircuit.

Odd mode. The pair is modelled as two uncoupled single-ended lines of 50 ohm, one a side, each referred
to the stripline's ground planes. A symmetric pair driven differentially carries only its odd mode, and
two uncoupled lines of the odd-mode impedance (half the differential impedance) carry that mode exactly.
The model's common mode is therefore also 50 ohm a side, which a coupled pair's would not be (its
even-mode impedance is higher): the model is for differential signals.

Per unit length, a side (SI units; f in Hz, lengths in m):
    L    = Z0 * sqrt(er) / c            external inductance, H/m
    C    = sqrt(er) / (Z0 * c)          capacitance, F/m
    R(f) = Rdc + Rs * sqrt(f)           conductor resistance (DC and skin effect), ohm/m
    G(f) = 2 pi f C tan_d               dielectric conductance, S/m
Realised with lossless lines, R, L and C only, so that the model is causal and ngspice runs it in AC
and transient:
    L and C by lossless lines (ngspice T elements) of Z0 = sqrt(L / C) and delay dx sqrt(L C);
    R(f) by K series cells R_k || L_k, corner f_k = R_k / (2 pi L_k), in series with Rdc;
    G(f) by M series R_k - C_k branches to ground, corner f_k = 1 / (2 pi R_k C_k).
A cell's real part is A_k x / (1 + x), x = (f / f_k)^2; the amplitudes A_k are a non-negative least
squares fit of Rs sqrt(f) (or 2 pi f C tan_d) with relative error, on a logarithmic grid over the
fit band. Below its corner a skin cell is an inductance and a dielectric branch a capacitance, so the
line's low-frequency inductance (internal inductance) and capacitance are slightly higher than L and C.

The channel, from the switch's pads (in_p, in_n) to the retimer's (out_p, out_n):
    host trace (stripline) -> host-port connector (45 ohm a side) -> module trace (stripline)
150 mm of FR-4-class stripline (er 4, 1.0 ns) in all. The length follows the lecture 'High Speed
SerDes Basics' (M. Moyal, Mixed Signal Electronic Circuits, lecture 10): its ISI slides put about
15 dB at 10 GHz on a line close to 20 cm, and its cable-model slides give about 2 ns per 30 cm in FR-4.
With the solved loss tangent (0.02) and skin coefficient, the line is about 2.4 dB/inch at 12.5 GHz.
The host port of a switch is the cage and connector at the board edge; the retimer sits in the module
that plugs into it, a short module trace behind the connector. So the connector is near the far end:
its reflection reaches the transmitter through the round trip of the host trace, and the far-end
receiver sees it close by. The connector section is lossless (its length is a few millimetres).

The segments: each lossy part is cut into N equal segments of delay t = delay / N, N the least count
with t at or below `segment_max` (12.5 ps). A segment is half a line (t / 2), a loss cell (half the
series arm, the shunt branches, half the series arm, all of dx = length / N) and half a line; adjacent
halves merge into one line of t. The lines carry the distributed L and C exactly, so the segments
have no cut-off; what the lumping leaves is the loss placed every t instead of spread: the cells'
small reflections (mostly the reactance of the skin cells' and dielectric branches' corners) add in
phase near f = 1 / (2 t), a stop band. Model figures of this module's networks against distributed_s
of the same elements per metre, 10 MHz steps to 25 GHz and the pulse of the channel's ngspice test:
at 25 ps (t = 24.6 ps on the host trace) the stop band sits at 20 GHz, 1.1 dB deep, and the loss
falls with frequency from 20 to 21 GHz, pulse within 0.25 % of its peak; at 12.5 ps it moves to
40 GHz, the loss keeps rising to 25 GHz within 0.05 dB of the line's, and the pulse is within 0.09 %.
The lossless connector is N lines of t. (The lumped L-C ladder of the same elements cut off at
100 GHz that this replaced delayed 12.5 GHz by 8 ps and needed 9,524 elements; in ngspice, the
channel alone between 50 ohm ends with a 3.6 GHz square wave, 4 ns at tmax 2 ps, took 24.1 s of
CPU as that ladder and 3.9 s as these segments, 1.7 s at 25 ps.)

Losses: Rs and tan_d are solved so that the channel as built (element values as written to the
netlist) has `loss_db` (14 dB) of differential insertion loss at `loss_freq` (12.5 GHz) in a 100 ohm
differential reference, with the skin and dielectric shares of the line's loss at that frequency
(low-loss approximation alpha = R / (2 Z0) + G Z0 / 2) set by `dielectric_share`.

Network ports: the single-ended 4-port has ports in_p, in_n, out_p, out_n in that order (scikit-rf
indices 0, 1, 2, 3; Touchstone ports 1 to 4), each referred to 50 ohm; the pairs are (0, 1) at the
input and (2, 3) at the output, as scikit-rf's se2gmm takes them. The differential 2-port (Sdd) is
referred to 100 ohm. The network is the cascade of the netlist's elements' exact ABCD matrices (a
line's from its Z0 and delay), so it is the netlist's own, at every frequency.

Command line:
    python3 -m bandboost.channel write benches/channel.sp   the subcircuit `channel in_p in_n out_p out_n`
    python3 -m bandboost.channel plot docs/channel_loss.png SDD21 and SDD11 to 25 GHz
"""
from __future__ import annotations

import argparse
import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, nnls

C_LIGHT = 299_792_458.0  # m/s
SIDES = ("p", "n")
WRITE_COMMAND = "python3 -m bandboost.channel write benches/channel.sp"


# ---- Parameters ----------------------------------------------------------------------------------


@dataclass(frozen=True)
class Channel:
    """The channel's parameters; every field is in SI units (ohm, m, s, Hz)."""

    z0_line: float = 50.0  # ohm a side: the odd mode of the 100 ohm pair
    er_eff: float = 4.0  # effective permittivity of the stripline's dielectric (FR-4 class)
    host_length: float = 0.140  # m, switch to host-port connector
    module_length: float = 0.010  # m, connector to retimer
    rdc: float = 10.0  # ohm/m a side: a 0.1 mm by 17.5 um copper trace is 9.8 ohm/m
    z0_connector: float = 45.0  # ohm a side: the 90 ohm connector section
    connector_delay: float = 30e-12  # s
    loss_db: float = 14.0  # differential insertion loss at loss_freq, dB
    loss_freq: float = 12.5e9  # Hz
    dielectric_share: float = 0.5  # dielectric part of the line's loss at loss_freq (rest: conductor)
    segment_max: float = 12.5e-12  # s, longest delay of one lossless line segment (stop band at 1 / (2 t))
    skin_corners: tuple[float, ...] = (0.17e9, 2.0e9, 18e9)  # Hz, corners of the R || L cells
    dielectric_corners: tuple[float, ...] = (0.3e9, 2.8e9, 27e9)  # Hz, corners of the R - C branches
    fit_band: tuple[float, float] = (0.2e9, 40e9)  # Hz, band of the cells' fit
    digits: int = 6  # significant digits of every element value (netlist and network alike)

    def __post_init__(self) -> None:
        positive = ("z0_line", "er_eff", "host_length", "rdc", "z0_connector", "connector_delay",
                    "loss_db", "loss_freq", "segment_max")
        for name in positive:
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"Channel.{name} must be a positive number, not {value!r}")
        if not (math.isfinite(self.module_length) and self.module_length >= 0):
            raise ValueError(f"Channel.module_length must be zero or positive, not {self.module_length!r}")
        if not 0.0 < self.dielectric_share < 1.0:
            raise ValueError(f"Channel.dielectric_share must lie strictly between 0 and 1, not {self.dielectric_share!r}")
        for name in ("skin_corners", "dielectric_corners"):
            corners = getattr(self, name)
            if not corners or any(not (math.isfinite(c) and c > 0) for c in corners):
                raise ValueError(f"Channel.{name} must be positive frequencies, not {corners!r}")
        lo, hi = self.fit_band
        if not 0 < lo < hi:
            raise ValueError(f"Channel.fit_band must be (low, high) with 0 < low < high, not {self.fit_band!r}")
        if not (isinstance(self.digits, int) and 4 <= self.digits <= 12):
            raise ValueError(f"Channel.digits must be an integer from 4 to 12, not {self.digits!r}")


# ---- Per unit length ------------------------------------------------------------------------------


def line_inductance(z0: float, er: float) -> float:
    """L = Z0 sqrt(er) / c, in H/m (Z0 in ohm)."""
    return z0 * math.sqrt(er) / C_LIGHT


def line_capacitance(z0: float, er: float) -> float:
    """C = sqrt(er) / (Z0 c), in F/m (Z0 in ohm)."""
    return math.sqrt(er) / (z0 * C_LIGHT)


def line_delay(length: float, er: float) -> float:
    """t = length sqrt(er) / c, in s (length in m)."""
    return length * math.sqrt(er) / C_LIGHT


def skin_resistance(f: np.ndarray, rdc: float, rs: float) -> np.ndarray:
    """R(f) = Rdc + Rs sqrt(f), in ohm/m (Rdc in ohm/m, Rs in ohm/(m sqrt(Hz)), f in Hz)."""
    return rdc + rs * np.sqrt(f)


def dielectric_conductance(f: np.ndarray, c: float, tan_d: float) -> np.ndarray:
    """G(f) = 2 pi f C tan_d, in S/m (C in F/m, f in Hz)."""
    return 2 * np.pi * np.asarray(f) * c * tan_d


def cell_shape(f: np.ndarray, corner: float) -> np.ndarray:
    """x / (1 + x), x = (f / corner)^2: the real part of a unit R || L cell or R - C branch (f in Hz)."""
    x = (np.asarray(f, dtype=float) / corner) ** 2
    return x / (1 + x)


def fit_cells(exponent: float, corners: tuple[float, ...], band: tuple[float, float], f_ref: float) -> np.ndarray:
    """Amplitudes A_k >= 0 with sum_k A_k cell_shape(f, f_k) ~ (f / f_ref)^exponent over the band.

    Non-negative least squares of the relative error on 300 logarithmic points; dimensionless.
    """
    f = np.geomspace(band[0], band[1], 300)
    target = (f / f_ref) ** exponent
    basis = np.column_stack([cell_shape(f, corner) for corner in corners])
    amplitudes, _ = nnls(basis / target[:, None], np.ones_like(f))
    return amplitudes


@dataclass(frozen=True)
class PerMetre:
    """One line's realised elements per unit length, a side."""

    z0: float  # ohm, sqrt(L / C)
    l: float  # H/m
    c: float  # F/m
    rdc: float  # ohm/m
    skin_cells: tuple[tuple[float, float], ...]  # (R_k ohm/m, L_k H/m), in series
    dielectric_branches: tuple[tuple[float, float], ...]  # (R_k ohm m, C_k F/m), across C

    def delay_per_metre(self) -> float:
        """sqrt(L C), in s/m: the delay of the lossless line of L and C."""
        return math.sqrt(self.l * self.c)


def skin_cells(corners: tuple[float, ...], amplitudes: np.ndarray) -> tuple[tuple[float, float], ...]:
    """R || L cells from corners (Hz) and resistances A_k (ohm/m): L_k = R_k / (2 pi f_k), in H/m."""
    return tuple((float(a), float(a) / (2 * np.pi * fk)) for a, fk in zip(amplitudes, corners) if a > 0)


def dielectric_branches(corners: tuple[float, ...], amplitudes: np.ndarray) -> tuple[tuple[float, float], ...]:
    """R - C branches from corners (Hz) and conductances A_k (S/m): R_k = 1 / A_k (ohm m), C_k = A_k / (2 pi f_k) (F/m)."""
    return tuple((1.0 / float(a), float(a) / (2 * np.pi * fk)) for a, fk in zip(amplitudes, corners) if a > 0)


def _series(r0: float, l0: float, cells, f: np.ndarray) -> np.ndarray:
    """Z(f) = r0 + j w l0 + sum_k (j w l_k r_k) / (r_k + j w l_k): an R-L arm with R || L skin cells."""
    w = 2j * np.pi * np.asarray(f, dtype=float)
    z = r0 + w * l0
    for r, l in cells:
        z = z + w * l * r / (r + w * l)
    return z


def _shunt(c0: float, branches, f: np.ndarray) -> np.ndarray:
    """Y(f) = j w c0 + sum_k j w c_k / (1 + j w r_k c_k): a C arm with series R-C loss branches."""
    w = 2j * np.pi * np.asarray(f, dtype=float)
    y = w * c0
    for r, c in branches:
        y = y + w * c / (1 + w * r * c)
    return y


def series_per_metre(line: PerMetre, f: np.ndarray) -> np.ndarray:
    """Z'(f) = Rdc + j w L + sum_k R_k || j w L_k, in ohm/m."""
    return _series(line.rdc, line.l, line.skin_cells, f)


def shunt_per_metre(line: PerMetre, f: np.ndarray) -> np.ndarray:
    """Y'(f) = j w C + sum_k j w C_k / (1 + j w R_k C_k), in S/m."""
    return _shunt(line.c, line.dielectric_branches, f)


def characteristic_impedance(line: PerMetre, f: np.ndarray) -> np.ndarray:
    """Zc(f) = sqrt(Z' / Y') of the distributed line, in ohm (f > 0, Hz)."""
    return np.sqrt(series_per_metre(line, f) / shunt_per_metre(line, f))


def propagation(line: PerMetre, f: np.ndarray) -> np.ndarray:
    """gamma(f) = sqrt(Z' Y'), in 1/m (real part Np/m)."""
    return np.sqrt(series_per_metre(line, f) * shunt_per_metre(line, f))


# ---- The segments --------------------------------------------------------------------------------


@dataclass(frozen=True)
class Series:
    """A series arm: r + j w l + sum_k r_k || j w l_k (ohm, H)."""

    r: float
    l: float
    cells: tuple[tuple[float, float], ...] = ()


@dataclass(frozen=True)
class Shunt:
    """A shunt arm to ground: j w c + sum_k (r_k in series with c_k) (F, ohm)."""

    c: float
    branches: tuple[tuple[float, float], ...] = ()


@dataclass(frozen=True)
class Line:
    """A lossless transmission line referred to ground: impedance z0 (ohm), delay (s)."""

    z0: float
    delay: float


Element = Series | Shunt | Line


def round_sig(value: float, digits: int) -> float:
    """value to `digits` significant digits, as written to the netlist."""
    return float(f"{value:.{digits}g}")


def segment_count(delay: float, segment_max: float) -> int:
    """Least N with delay / N <= segment_max (both in s)."""
    return max(1, math.ceil(delay / segment_max - 1e-9))


def series_arm(line: PerMetre, length: float, digits: int) -> Series:
    """The loss cell's series arm of `length` m of line: Rdc and the skin cells times length (ohm, H).

    The line's own inductance L is in the lossless segments, not here (l = 0)."""
    cells = tuple((round_sig(r * length, digits), round_sig(l * length, digits)) for r, l in line.skin_cells)
    return Series(round_sig(line.rdc * length, digits), 0.0, cells)


def shunt_arm(line: PerMetre, length: float, digits: int) -> Shunt:
    """The loss cell's shunt arm of `length` m of line: the branches R / length and C times length.

    The line's own capacitance C is in the lossless segments, not here (c = 0)."""
    branches = tuple((round_sig(r / length, digits), round_sig(c * length, digits)) for r, c in line.dielectric_branches)
    return Shunt(0.0, branches)


def segmented_line(line: PerMetre, length: float, n: int, digits: int) -> list[Element]:
    """`length` m of line as n segments: for a lossy line, half a line, (cell, line) n - 1 times, cell,
    half a line, a cell being half the series arm, the shunt arm and half the series arm of dx =
    length / n; for a lossless one (no Rdc, cells or branches), n lines of length / n."""
    dx = length / n
    z0 = round_sig(math.sqrt(line.l / line.c), digits)
    t = line.delay_per_metre() * dx
    if line.rdc == 0 and not line.skin_cells and not line.dielectric_branches:
        return [Line(z0, round_sig(t, digits))] * n
    half_line, full_line = Line(z0, round_sig(t / 2, digits)), Line(z0, round_sig(t, digits))
    half_arm, shunt = series_arm(line, dx / 2, digits), shunt_arm(line, dx, digits)
    cell = [half_arm, shunt, half_arm]
    return [half_line] + (cell + [full_line]) * (n - 1) + cell + [half_line]


def series_impedance(arm: Series, f: np.ndarray) -> np.ndarray:
    """Z(f) = r + j w l + sum_k j w l_k r_k / (r_k + j w l_k), in ohm."""
    return _series(arm.r, arm.l, arm.cells, f)


def shunt_admittance(arm: Shunt, f: np.ndarray) -> np.ndarray:
    """Y(f) = j w c + sum_k j w c_k / (1 + j w r_k c_k), in S."""
    return _shunt(arm.c, arm.branches, f)


def line_segment_abcd(element: Line, f: np.ndarray) -> np.ndarray:
    """ABCD of a lossless line, shape (F, 2, 2): A = D = cos(w t), B = j z0 sin(w t), C = j sin(w t) / z0."""
    theta = 2 * np.pi * np.asarray(f, dtype=float) * element.delay
    out = np.empty((len(f), 2, 2), dtype=complex)
    out[:, 0, 0] = out[:, 1, 1] = np.cos(theta)
    out[:, 0, 1] = 1j * element.z0 * np.sin(theta)
    out[:, 1, 0] = 1j * np.sin(theta) / element.z0
    return out


def element_abcd(element: Element, f: np.ndarray) -> np.ndarray:
    """ABCD of one element, shape (F, 2, 2): [[1, Z], [0, 1]] for a series arm, [[1, 0], [Y, 1]] for a
    shunt, line_segment_abcd for a line."""
    if isinstance(element, Line):
        return line_segment_abcd(element, f)
    out = np.zeros((len(f), 2, 2), dtype=complex)
    out[:, 0, 0] = out[:, 1, 1] = 1.0
    if isinstance(element, Series):
        out[:, 0, 1] = series_impedance(element, f)
    elif isinstance(element, Shunt):
        out[:, 1, 0] = shunt_admittance(element, f)
    else:
        raise TypeError(f"not an element of the channel: {element!r}")
    return out


def cascade_abcd(elements: list[Element], f: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """The product of the elements' ABCD matrices, in to out, as (M, log_scale): ABCD = M exp(log_scale).

    Each partial product is divided by its largest entry, so that no cascade of many elements (a
    lumped network's stop band grows its entries by orders of magnitude an element) overflows.
    """
    f = np.asarray(f, dtype=float)
    m = np.broadcast_to(np.eye(2, dtype=complex), (len(f), 2, 2)).copy()
    log_scale = np.zeros(len(f))
    for element in elements:
        m = m @ element_abcd(element, f)
        peak = np.abs(m).reshape(len(f), 4).max(axis=1)
        m /= peak[:, None, None]
        log_scale += np.log(peak)
    return m, log_scale


def abcd_to_s(m: np.ndarray, log_scale: np.ndarray, z0: float) -> np.ndarray:
    """S of a reciprocal 2-port from ABCD = m exp(log_scale), referred to real z0 (ohm); shape (F, 2, 2).

    S11 = (A + B/z0 - C z0 - D) / den, S22 = (-A + B/z0 - C z0 + D) / den, S21 = S12 = 2 / den,
    den = A + B/z0 + C z0 + D (det ABCD = 1 for a cascade of R, L, C and lossless lines).
    """
    a, b, c, d = m[:, 0, 0], m[:, 0, 1] / z0, m[:, 1, 0] * z0, m[:, 1, 1]
    den = a + b + c + d
    s = np.empty_like(m)
    s[:, 0, 0] = (a + b - c - d) / den
    s[:, 1, 1] = (-a + b - c + d) / den
    s[:, 1, 0] = s[:, 0, 1] = 2 * np.exp(-log_scale) / den
    return s


# ---- The design: losses solved for the channel as built --------------------------------------------


@dataclass(frozen=True)
class Part:
    """One uniform part of the channel."""

    name: str
    line: PerMetre
    length: float  # m
    delay: float  # s
    segments: int
    segment_delay: float  # s, of one segment's line


@dataclass(frozen=True)
class Design:
    """The channel as built: its parts, the elements of one side, and its figures."""

    channel: Channel
    rs: float  # ohm / (m sqrt(Hz))
    tan_d: float
    parts: tuple[Part, ...]
    elements: tuple[Element, ...]  # one side, in to out
    conductor_db: float  # the lines' conductor loss at loss_freq (low-loss approximation), dB
    dielectric_db: float  # the lines' dielectric loss at loss_freq (low-loss approximation), dB
    dc_db: float  # the lines' DC part of conductor_db, dB


def line_per_metre(ch: Channel, rs: float, tan_d: float) -> PerMetre:
    """The stripline's realised elements per unit length for skin coefficient rs and loss tangent tan_d."""
    c = line_capacitance(ch.z0_line, ch.er_eff)
    skin = fit_cells(0.5, ch.skin_corners, ch.fit_band, ch.loss_freq) * rs * math.sqrt(ch.loss_freq)
    diel = fit_cells(1.0, ch.dielectric_corners, ch.fit_band, ch.loss_freq) * 2 * np.pi * ch.loss_freq * c * tan_d
    return PerMetre(
        z0=ch.z0_line,
        l=line_inductance(ch.z0_line, ch.er_eff),
        c=c,
        rdc=ch.rdc,
        skin_cells=skin_cells(ch.skin_corners, skin),
        dielectric_branches=dielectric_branches(ch.dielectric_corners, diel),
    )


def connector_per_metre(ch: Channel) -> PerMetre:
    """The connector section, lossless, as a line of er_eff and z0_connector (only L and C)."""
    return PerMetre(ch.z0_connector, line_inductance(ch.z0_connector, ch.er_eff),
                    line_capacitance(ch.z0_connector, ch.er_eff), 0.0, (), ())


def line_loss_db(line: PerMetre, length: float, f: float) -> tuple[float, float]:
    """(conductor, dielectric) loss of `length` m of line at f: alpha = R / (2 Z0) + G Z0 / 2, in dB."""
    f_arr = np.array([f])
    z, y = series_per_metre(line, f_arr)[0], shunt_per_metre(line, f_arr)[0]
    np_to_db = 20 / math.log(10)
    return (z.real / (2 * line.z0) * length * np_to_db, y.real * line.z0 / 2 * length * np_to_db)


def build(ch: Channel, rs: float, tan_d: float) -> tuple[tuple[Part, ...], tuple[Element, ...]]:
    """The parts and the one-side elements for skin coefficient rs and loss tangent tan_d."""
    line, conn = line_per_metre(ch, rs, tan_d), connector_per_metre(ch)
    conn_length = ch.connector_delay * C_LIGHT / math.sqrt(ch.er_eff)
    spans = [("host trace", line, ch.host_length), ("connector", conn, conn_length),
             ("module trace", line, ch.module_length)]
    parts, elements = [], []
    for name, per_metre, length in spans:
        if length <= 0:
            continue
        delay = line_delay(length, ch.er_eff)
        n = segment_count(delay, ch.segment_max)
        parts.append(Part(name, per_metre, length, delay, n, delay / n))
        elements += segmented_line(per_metre, length, n, ch.digits)
    return tuple(parts), tuple(elements)


def single_ended_s(elements: tuple[Element, ...], f: np.ndarray, z0: float) -> np.ndarray:
    """S of one side's elements referred to z0 (ohm), shape (F, 2, 2)."""
    return abcd_to_s(*cascade_abcd(list(elements), f), z0)


@lru_cache(maxsize=8)
def design(ch: Channel = Channel()) -> Design:
    """Solve Rs and tan_d so that the channel as built has ch.loss_db at ch.loss_freq, with the shares.

    The lines' loss at loss_freq (low-loss approximation) is conductor + dielectric with
    dielectric = share * (skin + dielectric); one scale x sets skin + dielectric, and brentq finds the
    x at which the elements' insertion loss |S21| (50 ohm a side, equal to SDD21 in 100 ohm) is loss_db.
    """
    length = ch.host_length + ch.module_length
    unit = line_per_metre(ch, 1.0, 1.0)
    skin_unit = line_loss_db(PerMetre(unit.z0, unit.l, unit.c, 0.0, unit.skin_cells, ()), length, ch.loss_freq)[0]
    diel_unit = line_loss_db(unit, length, ch.loss_freq)[1]

    def loss_minus_target(x: float) -> float:
        rs, tan_d = x * (1 - ch.dielectric_share) / skin_unit, x * ch.dielectric_share / diel_unit
        _, elements = build(ch, rs, tan_d)
        s21 = single_ended_s(elements, np.array([ch.loss_freq]), ch.z0_line)[0, 1, 0]
        return -20 * math.log10(abs(s21)) - ch.loss_db

    x = brentq(loss_minus_target, 0.05 * ch.loss_db, 2.0 * ch.loss_db, xtol=1e-9)
    rs, tan_d = x * (1 - ch.dielectric_share) / skin_unit, x * ch.dielectric_share / diel_unit
    parts, elements = build(ch, rs, tan_d)
    line = parts[0].line
    conductor, dielectric = line_loss_db(line, length, ch.loss_freq)
    dc = line.rdc / (2 * line.z0) * length * 20 / math.log(10)
    return Design(ch, rs, tan_d, parts, elements, conductor, dielectric, dc)


# ---- Networks -------------------------------------------------------------------------------------


def frequency(f_max: float = 50e9, step: float = 10e6) -> skrf.Frequency:
    """The default grid: step to f_max in steps of step (Hz), DC excluded (10 MHz to 50 GHz)."""
    n = int(round(f_max / step))
    return skrf.Frequency.from_f(step * np.arange(1, n + 1), unit="hz")


def network(des: Design, freq: skrf.Frequency | None = None) -> skrf.Network:
    """The single-ended 4-port of the two sides' elements: ports in_p, in_n, out_p, out_n, 50 ohm each.

    The sides are uncoupled and equal: S[in_p, out_p] = S[in_n, out_n] = S21 of one side's elements.
    """
    freq = frequency() if freq is None else freq
    s2 = single_ended_s(des.elements, freq.f, des.channel.z0_line)
    s4 = np.zeros((len(freq.f), 4, 4), dtype=complex)
    for side in (0, 1):  # p is ports 0 -> 2, n is ports 1 -> 3
        i, o = side, side + 2
        s4[:, i, i], s4[:, i, o], s4[:, o, i], s4[:, o, o] = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    return skrf.Network(frequency=freq, s=s4, z0=des.channel.z0_line, name="channel")


def differential(net4: skrf.Network) -> skrf.Network:
    """The differential 2-port (Sdd, 100 ohm) of a 4-port with ports in_p, in_n, out_p, out_n."""
    if net4.nports != 4:
        raise ValueError(f"a 4-port is needed, not a {net4.nports}-port")
    mm = net4.copy()
    mm.se2gmm(p=2)  # ports become d_in, d_out, c_in, c_out
    sdd = skrf.Network(frequency=mm.frequency, s=mm.s[:, :2, :2], z0=mm.z0[:, :2], name="channel_sdd")
    return sdd


def insertion_loss_db(sdd: skrf.Network) -> np.ndarray:
    """IL(f) = -20 log10 |SDD21|, in dB."""
    return -20 * np.log10(np.abs(sdd.s[:, 1, 0]))


def line_abcd(part: Part, f: np.ndarray) -> np.ndarray:
    """ABCD of the distributed line of one part (telegrapher's equations), shape (F, 2, 2), f > 0 (Hz).

    A = D = cosh(gamma l), B = Zc sinh(gamma l), C = sinh(gamma l) / Zc.
    """
    zc = characteristic_impedance(part.line, f)
    gl = propagation(part.line, f) * part.length
    out = np.empty((len(f), 2, 2), dtype=complex)
    out[:, 0, 0] = out[:, 1, 1] = np.cosh(gl)
    out[:, 0, 1] = zc * np.sinh(gl)
    out[:, 1, 0] = np.sinh(gl) / zc
    return out


def distributed_s(des: Design, f: np.ndarray) -> np.ndarray:
    """S of one side of the channel as distributed lines of the same elements per metre (50 ohm), f > 0.

    The reference against which the segments' error (their lumped loss cells) is judged; it is not
    netlisted.
    """
    f = np.asarray(f, dtype=float)
    m = np.broadcast_to(np.eye(2, dtype=complex), (len(f), 2, 2)).copy()
    for part in des.parts:
        m = m @ line_abcd(part, f)
    return abcd_to_s(m, np.zeros(len(f)), des.channel.z0_line)


# ---- Time domain ----------------------------------------------------------------------------------


def transfer(s: np.ndarray, z0: float, z_source: np.ndarray | float, z_load: np.ndarray | float) -> np.ndarray:
    """H(f) = V_load / V_source (source EMF behind z_source) of a 2-port S referred to z0 (ohm).

    H = S21 (1 + GL)(1 - GS) / (2 [(1 - S11 GS)(1 - S22 GL) - S12 S21 GS GL]),
    GS = (zs - z0) / (zs + z0), GL = (zl - z0) / (zl + z0); H = S21 / 2 when both are z0.
    """
    gs = (np.asarray(z_source) - z0) / (np.asarray(z_source) + z0)
    gl = (np.asarray(z_load) - z0) / (np.asarray(z_load) + z0)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    return s21 * (1 + gl) * (1 - gs) / (2 * ((1 - s11 * gs) * (1 - s22 * gl) - s12 * s21 * gs * gl))


def trapezoid_spectrum(f: np.ndarray, amplitude: float, start: float, edge: float, width: float) -> np.ndarray:
    """X(f) of a trapezoid (V s): 0 until start, linear edges of `edge` s, `width` s between 50 % points.

    The trapezoid is a rectangle of `width` convolved with a unit-area rectangle of `edge`, so
    X(f) = amplitude width sinc(f width) sinc(f edge) exp(-j 2 pi f (start + edge / 2 + width / 2)).
    """
    f = np.asarray(f, dtype=float)
    centre = start + edge / 2 + width / 2
    return amplitude * width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)


@dataclass(frozen=True)
class Waveform:
    """A uniformly sampled waveform: t in s, v in V."""

    t: np.ndarray
    v: np.ndarray


def fft_grid(dt: float, window: float) -> np.ndarray:
    """f_k = k / window, k = 0 .. n / 2, n = window / dt: the frequencies of an n-point real FFT (Hz)."""
    n = int(round(window / dt))
    return np.arange(n // 2 + 1) / (n * dt)


def pulse_response(s: np.ndarray, z0: float, f: np.ndarray, amplitude: float, start: float, edge: float,
                   width: float, z_source: float, z_load: float) -> Waveform:
    """The load voltage of a 2-port S (referred to z0, on the grid f = fft_grid) for a trapezoid EMF.

    y(t_n) = (1 / dt) irfft(X(f_k) H(f_k)), t_n = n dt: X is the trapezoid's spectrum (V s) and H the
    transfer with the source and load impedances (ohm). The window must hold the whole response
    (it wraps round otherwise), and the grid must start at DC.
    """
    f = np.asarray(f, dtype=float)
    if f[0] != 0 or len(f) < 2:
        raise ValueError("the grid must be fft_grid(dt, window), starting at DC")
    n = 2 * (len(f) - 1)
    dt = 1 / (n * f[1])
    h = transfer(s, z0, z_source, z_load)
    y = np.fft.irfft(trapezoid_spectrum(f, amplitude, start, edge, width) * h, n) / dt
    return Waveform(np.arange(n) * dt, y)


def channel_pulse_response(des: Design, amplitude: float, start: float, edge: float, width: float,
                           z_source: float, z_load: float, dt: float = 0.5e-12, window: float = 8e-9) -> Waveform:
    """The channel's differential far-end voltage for a differential trapezoid EMF (V), through SDD.

    z_source and z_load are differential (ohm); dt and window in s (8 ns holds the 1 ns channel's tail).
    """
    f = fft_grid(dt, window)
    sdd = differential(network(des, skrf.Frequency.from_f(f, unit="hz")))
    return pulse_response(sdd.s, 2 * des.channel.z0_line, f, amplitude, start, edge, width, z_source, z_load)


def read_wrdata(path: Path | str, columns: int) -> np.ndarray:
    """The numeric table an ngspice `wrdata` writes (with `set wr_singlescale`), as (rows, columns).

    A header line of vector names is allowed. Raises FileNotFoundError if the file is missing and
    ValueError if it is empty, holds a line that is not `columns` numbers, a non-finite value, or a
    first column (time or frequency) that does not rise.
    """
    path = Path(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1 and not rows:
                continue  # the vector names of wr_vecnames
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != columns:
            raise ValueError(f"{path}:{number}: {len(values)} columns, {columns} expected")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows of data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: the first column does not rise")
    return table


# ---- The netlist ----------------------------------------------------------------------------------


# A T element's breakpoints: ngspice puts a time point wherever the wave it delays bends by more than
# REL (relative) or ABS (absolute) times its default test; with the defaults (1 and 1) the lane's far
# end is marked at nearly every step of the source's edges many times over, with 10 and 10 only at
# the edges' corners.
LINE_OPTIONS = "rel=10 abs=10"


def netlist(des: Design) -> str:
    """The subcircuit `channel in_p in_n out_p out_n`: lossless lines (T), R, L and C, both sides."""
    ch = des.channel
    def fmt(value: float) -> str:
        return f"{value:.{ch.digits}g}"

    s21 = single_ended_s(des.elements, np.array([ch.loss_freq, ch.loss_freq / 2]), ch.z0_line)[:, 1, 0]
    loss_db, half_db = -20 * np.log10(np.abs(s21))
    lines = [
        f"* Generated by `{WRITE_COMMAND}` from bandboost/channel.py; do not edit.",
        "* The channel from switch to retimer: lossless line segments of the 100 ohm differential stripline",
        "* with its skin and dielectric loss cells lumped between them, and its 90 ohm connector section,",
        "* modelled as two uncoupled 50 ohm lines (odd mode), one a side, referred to ground (node 0).",
        "* Bench side: no res_scale or cap_scale.",
        f"* SDD21 of these element values (model), 100 ohm differential: -{loss_db:.3f} dB at {ch.loss_freq / 1e9:g} GHz,"
        f" -{half_db:.3f} dB at {ch.loss_freq / 2e9:g} GHz.",
        "* tests/test_channel.py runs this subcircuit in ngspice (pulse response, AC) against the model's network.",
        f"* Line: Z0 {ch.z0_line:g} ohm a side, er {ch.er_eff:g}, Rdc {ch.rdc:g} ohm/m, Rs {des.rs:.4g} ohm/(m sqrt(Hz)),"
        f" tan_d {des.tan_d:.4g}.",
        f"* Loss of the lines at {ch.loss_freq / 1e9:g} GHz: conductor {des.conductor_db:.2f} dB"
        f" (of which DC {des.dc_db:.2f} dB), dielectric {des.dielectric_db:.2f} dB.",
    ]
    for part in des.parts:
        lines.append(f"* {part.name}: {part.length * 1e3:.1f} mm, {part.delay * 1e12:.1f} ps,"
                     f" Z0 {part.line.z0:g} ohm a side, {part.segments} segments of {part.segment_delay * 1e12:.2f} ps.")
    lines.append(f"* {sum(isinstance(e, Line) for e in des.elements)} lines and "
                 f"{sum(not isinstance(e, Line) for e in des.elements)} loss arms a side; every line with {LINE_OPTIONS}"
                 " (fewer breakpoints).")
    lines.append(".subckt channel in_p in_n out_p out_n")
    moving = [i for i, e in enumerate(des.elements) if not isinstance(e, Shunt)]
    for side in SIDES:
        lines.append(f"* side {side}")
        node, count = f"in_{side}", 0
        for index, element in enumerate(des.elements):
            if isinstance(element, Shunt):
                lines += _shunt_lines(element, f"{side}{count}", node, fmt)
                continue
            count += 1
            end = f"out_{side}" if index == moving[-1] else f"{side}{count}"
            if isinstance(element, Line):
                lines.append(f"T{side}{count} {node} 0 {end} 0 z0={fmt(element.z0)} td={fmt(element.delay)} {LINE_OPTIONS}")
            else:
                lines += _series_lines(element, f"{side}{count}", node, end, fmt)
            node = end
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def _series_lines(arm: Series, name: str, start: str, end: str, fmt) -> list[str]:
    """The elements of a series arm, in a chain start -> end: Rdc, L (if any), then the R || L cells."""
    pieces = []
    if arm.r > 0:
        pieces.append([f"R{name}dc {{a}} {{b}} {fmt(arm.r)}"])
    if arm.l > 0:
        pieces.append([f"L{name} {{a}} {{b}} {fmt(arm.l)}"])
    for k, (r, l) in enumerate(arm.cells, start=1):
        pieces.append([f"R{name}s{k} {{a}} {{b}} {fmt(r)}", f"L{name}s{k} {{a}} {{b}} {fmt(l)}"])
    nodes = [start] + [f"{name}_{k}" for k in range(1, len(pieces))] + [end]
    out = []
    for k, piece in enumerate(pieces):
        out += [text.format(a=nodes[k], b=nodes[k + 1]) for text in piece]
    return out


def _shunt_lines(arm: Shunt, name: str, node: str, fmt) -> list[str]:
    """The elements of a shunt arm at node: C to ground (if any), then each R - C branch to ground."""
    out = [f"C{name} {node} 0 {fmt(arm.c)}"] if arm.c > 0 else []
    for k, (r, c) in enumerate(arm.branches, start=1):
        out += [f"R{name}d{k} {node} {name}_d{k} {fmt(r)}", f"C{name}d{k} {name}_d{k} 0 {fmt(c)}"]
    return out


def write_netlist(path: Path | str, des: Design | None = None) -> Path:
    """Write the subcircuit to path."""
    path = Path(path)
    path.write_text(netlist(design() if des is None else des))
    return path


# ---- The plot -------------------------------------------------------------------------------------


def plot(path: Path | str, des: Design | None = None) -> Path:
    """SDD21 and SDD11 in dB to 25 GHz, loss_freq marked, as a small PNG."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    des = design() if des is None else des
    ch = des.channel
    sdd = differential(network(des, frequency(25e9, 25e6)))
    f_ghz = sdd.f / 1e9
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    ax.plot(f_ghz, 20 * np.log10(np.abs(sdd.s[:, 1, 0])), color="tab:blue", label="SDD21")
    ax.plot(f_ghz, 20 * np.log10(np.abs(sdd.s[:, 0, 0])), color="tab:orange", label="SDD11")
    ax.axvline(ch.loss_freq / 1e9, color="grey", linestyle=":", linewidth=1)
    ax.plot([ch.loss_freq / 1e9], [-ch.loss_db], "o", color="tab:blue")
    ax.annotate(f"{-ch.loss_db:g} dB at {ch.loss_freq / 1e9:g} GHz", (ch.loss_freq / 1e9, -ch.loss_db),
                xytext=(8, 8), textcoords="offset points")
    ax.set_xlim(0, 25)
    ax.set_ylim(-60, 0)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("magnitude (dB, 100 ohm differential)")
    ax.set_title("Channel model: switch to retimer, line segments and loss cells")
    ax.grid(True, linewidth=0.5, alpha=0.5)
    ax.legend(loc="lower left")
    fig.tight_layout()
    path = Path(path)
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)
    return path


# ---- Command line ---------------------------------------------------------------------------------


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(prog="python3 -m bandboost.channel",
                                     description="the channel model: write its subcircuit or plot its loss")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("write", help="write the subcircuit `channel in_p in_n out_p out_n`").add_argument("path")
    commands.add_parser("plot", help="plot SDD21 and SDD11 to 25 GHz as a PNG").add_argument("path")
    args = parser.parse_args(argv)
    if args.command == "write":
        write_netlist(args.path)
    else:
        if not args.path.endswith(".png"):
            parser.error("the plot is written as PNG: give a path ending in .png")
        plot(args.path)


if __name__ == "__main__":
    main()
