"""A reader of ngspice raw files (binary and ascii), as `write file.raw v(a) v(b)` makes them.

A raw file holds one plot or more, each a text header and a body:

    Title: ...            Plotname: Transient Analysis     Flags: real | complex [padded]
    No. Variables: N      No. Points: M                    Variables: (N lines: index name type ...)
    Binary:  then M x N little-endian float64 (x 2 for complex: real, imaginary)
    Values:  then M records, each the point's index and N values (complex as re,im)

The first variable is the plot's scale (time in s for a transient, frequency in Hz for an AC run).
Real plots (transient, DC, operating point) and complex plots (AC) are read. Anything that does not
fit the format, or data that no simulation can give (NaN or infinite values, a scale that does not
rise), raises RawError: a garbled file never yields a waveform.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, empty, garbled or holds impossible data."""


_HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points",
                "dimensions", "option", "variables")
_KNOWN_FLAGS = {"real", "complex", "padded"}


@dataclass(frozen=True, eq=False)
class Raw:
    """One plot of a raw file. `data` is points x variables, float64 (real) or complex128 (complex)."""

    path: str
    title: str
    plotname: str
    complex: bool
    names: tuple[str, ...]
    types: tuple[str, ...]
    data: np.ndarray = field(repr=False)

    @property
    def scale(self) -> np.ndarray:
        """The plot's scale, the first variable (time in s, or frequency in Hz)."""
        return self.data[:, 0]

    @property
    def time(self) -> np.ndarray:
        """The time of a transient plot (s); RawError for a plot whose scale is not time."""
        if self.types[0] != "time":
            raise RawError(f"{self.path}: plot {self.plotname!r} has no time scale (its scale is {self.names[0]!r})")
        return self.data[:, 0].real

    @property
    def freq(self) -> np.ndarray:
        """The frequency of an AC plot (Hz); RawError for a plot whose scale is not frequency."""
        if self.types[0] != "frequency":
            raise RawError(
                f"{self.path}: plot {self.plotname!r} has no frequency scale (its scale is {self.names[0]!r})")
        return self.data[:, 0].real

    def vec(self, name: str) -> np.ndarray:
        """The vector of a variable, by its name as written (v(out), i(v1)); case is ignored."""
        for k, known in enumerate(self.names):
            if known == name:
                return self.data[:, k]
        folded = [k for k, known in enumerate(self.names) if known.lower() == str(name).lower()]
        if len(folded) == 1:
            return self.data[:, folded[0]]
        raise RawError(f"{self.path}: no variable {name!r} in plot {self.plotname!r}; it holds {', '.join(self.names)}")


def read(path, plot: int | None = None) -> Raw:
    """Read a raw file. A file of several plots needs `plot`, the index of the one wanted."""
    plots = read_all(path)
    if plot is None:
        if len(plots) != 1:
            names = ", ".join(f"{k}: {p.plotname}" for k, p in enumerate(plots))
            raise RawError(f"{path}: {len(plots)} plots ({names}); say which with plot=")
        return plots[0]
    if isinstance(plot, bool) or not isinstance(plot, int) or not 0 <= plot < len(plots):
        raise RawError(f"{path}: no plot {plot!r}; it holds {len(plots)}")
    return plots[plot]


def read_all(path) -> tuple[Raw, ...]:
    """Every plot of a raw file, in the order written."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    blob = path.read_bytes()
    if not blob.strip():
        raise RawError(f"{path}: the raw file is empty")
    plots = []
    pos = 0
    while pos < len(blob):
        raw, pos = _plot(blob, pos, str(path))
        plots.append(raw)
        # Blank lines between plots are allowed; anything else must be the next plot's header.
        while pos < len(blob) and blob[pos : pos + 1] in (b"\n", b"\r", b" ", b"\t"):
            pos += 1
    return tuple(plots)


def _line(blob: bytes, pos: int, where: str) -> tuple[str, int]:
    end = blob.find(b"\n", pos)
    if end < 0:
        end = len(blob)
    try:
        text = blob[pos:end].decode("ascii")
    except UnicodeDecodeError as error:
        raise RawError(f"{where}: a header line that is not text at byte {pos}") from error
    return text.rstrip("\r"), min(end + 1, len(blob))


def _int_field(value: str, key: str, where: str) -> int:
    if not re.fullmatch(r"\s*\d+\s*", value):
        raise RawError(f"{where}: bad header line {key}: {value.strip()!r}")
    return int(value)


def _plot(blob: bytes, pos: int, where: str) -> tuple[Raw, int]:
    header: dict[str, str] = {}
    title = ""
    names: list[str] = []
    types: list[str] = []
    body = None
    while pos < len(blob):
        line, pos = _line(blob, pos, where)
        if not line.strip():
            continue
        if ":" not in line:
            if names and re.fullmatch(r"\s*\d+\s+\S+\s+\S+.*", line):
                raise RawError(f"{where}: more variables listed than No. Variables ({len(names)}) says")
            raise RawError(f"{where}: bad header line {line[:60]!r}")
        key, value = line.split(":", 1)
        key = key.strip().lower()
        if key in ("binary", "values"):
            body = key
            break
        if key not in _HEADER_KEYS:
            raise RawError(f"{where}: bad header line {line[:60]!r}")
        if key == "title":
            if "plotname" in header:
                raise RawError(f"{where}: a Title line inside a plot's header")
            title = value.strip()
        elif key == "variables":
            if "no. variables" not in header:
                raise RawError(f"{where}: Variables before No. Variables")
            count = _int_field(header["no. variables"], "No. Variables", where)
            first = value.strip()
            entries = []
            if first:
                entries.append(first)
            while len(entries) < count:
                if pos >= len(blob):
                    raise RawError(f"{where}: the header ends inside the variable list")
                entry, pos = _line(blob, pos, where)
                if entry.strip().lower() in ("binary:", "values:"):
                    raise RawError(f"{where}: {len(entries)} variables listed, No. Variables says {count}")
                entries.append(entry)
            for k, entry in enumerate(entries):
                parts = entry.split()
                if len(parts) < 3 or parts[0] != str(k):
                    raise RawError(f"{where}: bad variable line {entry.strip()!r} (expected index {k}, name, type)")
                names.append(parts[1])
                types.append(parts[2].lower())
            header[key] = value
        else:
            header[key] = value
    if body is None:
        raise RawError(f"{where}: the header has no Binary: or Values: line")
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawError(f"{where}: the header has no {key.title()} line")
    if "variables" not in header:
        raise RawError(f"{where}: the header has no Variables list")
    nvars = _int_field(header["no. variables"], "No. Variables", where)
    npoints = _int_field(header["no. points"], "No. Points", where)
    if nvars < 1 or len(names) != nvars:
        raise RawError(f"{where}: {len(names)} variables listed, No. Variables says {nvars}")
    if npoints < 1:
        raise RawError(f"{where}: No. Points is {npoints}: the plot holds no data")
    flags = {f.lower() for f in header["flags"].split()}
    if "unpadded" in flags:
        raise RawError(f"{where}: unpadded plots (vectors of unequal length) are not read")
    unknown = flags - _KNOWN_FLAGS
    if unknown or len(flags & {"real", "complex"}) != 1:
        raise RawError(f"{where}: bad Flags line {header['flags'].strip()!r}")
    is_complex = "complex" in flags
    plotname = header["plotname"].strip()

    if body == "binary":
        data, pos = _binary(blob, pos, nvars, npoints, is_complex, where)
    else:
        data, pos = _ascii(blob, pos, nvars, npoints, is_complex, where)

    if not np.all(np.isfinite(data)):
        bad = np.argwhere(~np.isfinite(data))[0]
        raise RawError(f"{where}: a value that is not a number ({names[bad[1]]} at point {bad[0]})")
    scale = data[:, 0].real
    if types[0] in ("time", "frequency") and npoints > 1:
        steps = np.diff(scale)
        if not np.all(steps > 0):
            k = int(np.argmax(~(steps > 0)))
            raise RawError(
                f"{where}: {names[0]} does not rise at point {k + 1} ({scale[k]:.6g} then {scale[k + 1]:.6g})")
    if types[0] == "time" and is_complex:
        raise RawError(f"{where}: a time scale in a complex plot")
    data.setflags(write=False)
    raw = Raw(path=where, title=title, plotname=plotname, complex=is_complex,
              names=tuple(names), types=tuple(types), data=data)
    return raw, pos


def _binary(blob, pos, nvars, npoints, is_complex, where):
    width = 2 if is_complex else 1
    size = npoints * nvars * width * 8
    if len(blob) - pos < size:
        raise RawError(f"{where}: the binary body is truncated ({len(blob) - pos} bytes of {size})")
    values = np.frombuffer(blob, dtype="<f8", count=npoints * nvars * width, offset=pos).astype(np.float64)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    data = values.reshape(npoints, nvars)
    end = pos + size
    rest = blob[end:].lstrip(b"\r\n\t ")
    if rest and not _starts_header(rest):
        raise RawError(f"{where}: {len(blob) - end} bytes after the binary body that are not a plot")
    return data, end


def _starts_header(rest: bytes) -> bool:
    head = rest[:16].lower()
    return head.startswith(b"title:") or head.startswith(b"plotname:") or head.startswith(b"date:")


def _number(token: str, where: str, point: int) -> float:
    try:
        return float(token)
    except ValueError as error:
        raise RawError(f"{where}: a value that is not a number, {token!r}, at point {point}") from error


def _ascii(blob, pos, nvars, npoints, is_complex, where):
    dtype = np.complex128 if is_complex else np.float64
    data = np.empty((npoints, nvars), dtype=dtype)
    tokens: list[str] = []
    point = 0
    expected = nvars + 1
    while point < npoints:
        if pos >= len(blob):
            raise RawError(f"{where}: the ascii body is truncated ({point} points of {npoints})")
        line, pos = _line(blob, pos, where)
        if not line.strip():
            continue
        tokens.extend(line.split())
        if len(tokens) > expected:
            raise RawError(f"{where}: point {point} has more than {nvars} values")
        if len(tokens) == expected:
            if tokens[0] != str(point):
                raise RawError(f"{where}: point {point} is numbered {tokens[0]!r}")
            for k, token in enumerate(tokens[1:]):
                if is_complex:
                    parts = token.split(",")
                    if len(parts) != 2:
                        raise RawError(f"{where}: a complex value that is not re,im: {token!r} at point {point}")
                    data[point, k] = complex(_number(parts[0], where, point), _number(parts[1], where, point))
                else:
                    if "," in token:
                        raise RawError(f"{where}: a complex value {token!r} in a real plot at point {point}")
                    data[point, k] = _number(token, where, point)
            tokens = []
            point += 1
    # What follows must be blank or the next plot's header.
    probe = pos
    while probe < len(blob):
        line, nxt = _line(blob, probe, where)
        if line.strip():
            if not _starts_header(line.lstrip().encode()):
                raise RawError(f"{where}: more values than No. Points ({npoints}) says")
            break
        probe = nxt
    return data, pos
