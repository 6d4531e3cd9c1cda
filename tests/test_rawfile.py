"""The raw-file reader: tiny files written here, one real ngspice run, and the garbled cases.

tests/cases/raw_*.ngraw (the suffix keeps them out of the ignored *.raw) are a good ascii plot of
8 points (raw_good_ascii) and copies of it each with one defect: empty, truncated binary and ascii
bodies, a non-numeric No. Variables, a variable count that does not match the list, a NaN, time
that steps back, more values than No. Points, no body at all, and 256 bytes of noise.
"""
import math
import struct
from pathlib import Path

import numpy as np
import pytest

from bandboost import rawfile, spice

CASES = Path(__file__).parent / "cases"


def write_raw(path, names, types, data, *, binary=True, plotname="Transient Analysis"):
    """A raw file as ngspice writes one (the layout read from ngspice's own output)."""
    data = np.asarray(data)
    is_complex = np.iscomplexobj(data)
    head = [
        "Title: * test", "Date: Thu Jan  1 00:00:00  2026", f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}", f"No. Variables: {len(names)}",
        f"No. Points: {data.shape[0]}", "Variables:",
    ]
    head += [f"\t{k}\t{n}\t{t}" for k, (n, t) in enumerate(zip(names, types))]
    head.append("Binary:" if binary else "Values:")
    blob = ("\n".join(head) + "\n").encode()
    if binary:
        for row in data:
            for x in row:
                blob += struct.pack("<dd", x.real, x.imag) if is_complex else struct.pack("<d", x)
    else:
        for k, row in enumerate(data):
            cells = [f"{x.real:.15e},{x.imag:.15e}" if is_complex else f"{x:.15e}" for x in row]
            blob += (f" {k}\t{cells[0]}\n" + "".join(f"\t{c}\n" for c in cells[1:]) + "\n").encode()
    Path(path).write_bytes(blob)
    return path


T = np.array([0.0, 1e-12, 3e-12, 6e-12])
V = np.array([0.0, 0.1, 0.35, 0.6])
I = np.array([1e-3, 2e-3, -1e-3, 0.5e-3])


@pytest.mark.parametrize("binary", [True, False])
def test_tiny_real_plot(tmp_path, binary):
    path = write_raw(tmp_path / "a.raw", ["time", "v(out)", "i(v1)"], ["time", "voltage", "current"],
                     np.column_stack([T, V, I]), binary=binary)
    raw = rawfile.read(path)
    assert raw.names == ("time", "v(out)", "i(v1)")
    assert not raw.complex
    assert np.array_equal(raw.time, T)
    assert np.array_equal(raw.vec("v(out)"), V)
    assert np.array_equal(raw.vec("I(V1)"), I)  # case is ignored
    with pytest.raises(rawfile.RawError):
        raw.vec("v(nowhere)")
    with pytest.raises(rawfile.RawError):
        raw.freq


@pytest.mark.parametrize("binary", [True, False])
def test_tiny_complex_plot(tmp_path, binary):
    f = np.array([1e6, 1e8, 1e10])
    v = np.array([1 + 0j, 0.5 - 0.5j, 0.01 - 0.1j])
    path = write_raw(tmp_path / "ac.raw", ["frequency", "v(out)"], ["frequency", "voltage"],
                     np.column_stack([f + 0j, v]), binary=binary, plotname="AC Analysis")
    raw = rawfile.read(path)
    assert raw.complex
    assert np.array_equal(raw.freq, f)
    assert np.array_equal(raw.vec("v(out)"), v)
    with pytest.raises(rawfile.RawError):
        raw.time


def test_two_plots_need_a_choice(tmp_path):
    one = write_raw(tmp_path / "1.raw", ["time", "v(a)"], ["time", "voltage"], np.column_stack([T, V]))
    two = write_raw(tmp_path / "2.raw", ["time", "v(b)"], ["time", "voltage"], np.column_stack([T, 2 * V]),
                    binary=False)
    both = tmp_path / "both.raw"
    both.write_bytes(one.read_bytes() + two.read_bytes())
    assert len(rawfile.read_all(both)) == 2
    with pytest.raises(rawfile.RawError, match="2 plots"):
        rawfile.read(both)
    assert np.array_equal(rawfile.read(both, plot=1).vec("v(b)"), 2 * V)
    with pytest.raises(rawfile.RawError):
        rawfile.read(both, plot=2)


def test_good_case_reads():
    raw = rawfile.read(CASES / "raw_good_ascii.ngraw")
    assert raw.names == ("time", "v(in)", "v(out)")
    assert raw.time.size == 8
    assert raw.vec("v(out)")[-1] == pytest.approx(0.7 * (1 - math.exp(-3.5)), rel=1e-12)


@pytest.mark.parametrize("case, message", [
    ("raw_empty.ngraw", "empty"),
    ("raw_truncated_binary.ngraw", "truncated"),
    ("raw_truncated_ascii.ngraw", "truncated"),
    ("raw_bad_header.ngraw", "No. Variables"),
    ("raw_count_mismatch.ngraw", "variables listed|bad variable line"),
    ("raw_nan.ngraw", "not a number"),
    ("raw_time_not_rising.ngraw", "does not rise"),
    ("raw_extra_values.ngraw", "more values"),
    ("raw_no_body.ngraw", "no Binary"),
    ("raw_noise.ngraw", "header"),
])
def test_garbled_cases_fail(case, message):
    with pytest.raises(rawfile.RawError, match=message):
        rawfile.read(CASES / case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawError, match="no such"):
        rawfile.read(tmp_path / "absent.raw")


@pytest.mark.parametrize("flags", ["real unpadded", "real complex", "forward", "sideways"])
def test_flags_refused(tmp_path, flags):
    path = write_raw(tmp_path / "a.raw", ["time", "v(a)"], ["time", "voltage"], np.column_stack([T, V]))
    path.write_bytes(path.read_bytes().replace(b"Flags: real", f"Flags: {flags}".encode()))
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_more_variables_than_counted_refused(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "v(a)", "v(b)"], ["time", "voltage", "voltage"],
                     np.column_stack([T, V, V]))
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 3", b"No. Variables: 2"))
    with pytest.raises(rawfile.RawError, match="more variables listed"):
        rawfile.read(path)


def test_trailing_bytes_refused(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "v(a)"], ["time", "voltage"], np.column_stack([T, V]))
    path.write_bytes(path.read_bytes() + b"\x01\x02\x03")
    with pytest.raises(rawfile.RawError, match="after the binary body"):
        rawfile.read(path)


def test_infinite_value_refused(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "v(a)"], ["time", "voltage"],
                     np.column_stack([T, [0.0, np.inf, 0.0, 0.0]]))
    with pytest.raises(rawfile.RawError, match="not a number"):
        rawfile.read(path)


RC_DECK = """* rawfile test: 1 kohm, 100 fF from a 0.7 V step (1 ps edge) at 100 ps, and its AC response
.include header.spice
.include cells.spice
V1 in 0 DC 0 AC 1 PULSE(0 0.7 100p 1p 1p 2n 4n)
R1 in out 1k
C1 out 0 100f
.tran 0.5p 1n
.control
run
write rc_bin.raw v(in) v(out) i(v1)
set filetype=ascii
write rc_asc.raw v(in) v(out) i(v1)
set filetype=binary
ac dec 10 1e7 1e11
write rc_ac.raw v(out) i(v1)
.endc
.end
"""


def test_real_ngspice_run(tmp_path):
    """ngspice's own binary and ascii output, against each other and against the RC's closed form."""
    folder = spice.prepare(tmp_path / "rc", "tt", [])
    spice.place_deck(folder, "rc.sp", RC_DECK)
    spice.run(folder, "rc.sp", timeout_s=300)
    binary = rawfile.read(folder / "rc_bin.raw")
    text = rawfile.read(folder / "rc_asc.raw")
    assert binary.plotname == "Transient Analysis"
    assert binary.names == ("time", "v(in)", "v(out)", "i(v1)")
    # ascii holds 16 significant digits (%.15e): agreement to 1e-14 relative.
    assert np.allclose(binary.time, text.time, rtol=1e-14, atol=0)
    assert np.max(np.abs(binary.vec("v(out)") - text.vec("v(out)"))) < 1e-14
    assert binary.time[0] == 0 and binary.time[-1] == pytest.approx(1e-9, rel=1e-9)
    # v(out) = 0.7 (1 - exp(-(t - 100.5 ps) / 100 ps)) after the edge (the 1 ps ramp centred at 100.5 ps
    # shifts the step by half its length; the rest is within the 1e-3 relative local truncation of ngspice).
    t = binary.time
    after = t > 150e-12
    closed = 0.7 * (1 - np.exp(-(t[after] - 100.5e-12) / 100e-12))
    assert np.max(np.abs(binary.vec("v(out)")[after] - closed)) < 2e-3
    ac = rawfile.read(folder / "rc_ac.raw")
    assert ac.complex and ac.plotname == "AC Analysis"
    f = ac.freq
    expected = 1 / (1 + 2j * np.pi * f * 1e3 * 100e-15)
    assert np.max(np.abs(ac.vec("v(out)") - expected)) < 1e-9
