"""Reader for ngspice raw files (binary and ASCII, real and complex).

An ngspice raw file holds one or more plots back to back. Each plot is a text header

    Title: <title>
    Date: <date>
    Plotname: <analysis name>
    Flags: real | complex
    No. Variables: N
    No. Points: P
    Variables:
        <index> <name> <type> [key=value ...]      (N lines, index 0 .. N-1)
    Values:   (ASCII)   or   Binary:   (binary)

followed by the data. In ASCII each point is its index followed by N values, one a line, a complex
value written as "re,im". In binary the data is P records of N little-endian float64 values (real) or
N pairs (re, im) of float64 (complex), with nothing between records and nothing after the last one.

Anything that does not match this layout raises RawError: an empty file, a header line that is not
"Key: value", a missing or non-numeric count, an unknown variable type, a variable list that does not
count 0 .. N-1, fewer points than "No. Points" or a partial record.
"""

from dataclasses import dataclass, field

import numpy as np


class RawError(ValueError):
    """A raw file that cannot be read as ngspice wrote it."""


# ngspice's vector type names (its frontend type table, in its own order).
KNOWN_TYPES = frozenset((
    "notype", "time", "frequency", "voltage", "current", "voltage-density", "current-density",
    "sqr-voltage-density", "sqr-current-density", "sqr-voltage", "sqr-current", "pole", "zero",
    "s-param", "temp-sweep", "res-sweep", "impedance", "admittance", "power", "phase", "decibel",
    "capacitance", "charge",
))

# Header keys ngspice writes before "Variables:".
_HEADER_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points", "Dimensions",
                "Command", "Option")


@dataclass
class Plot:
    """One plot of a raw file.

    vectors maps each variable name, as written in the file (ngspice writes lower case), to a numpy
    array of P values (float64, or complex128 when the plot is complex). types maps the same names to
    ngspice's type names. The first variable is the plot's scale (time, frequency, ...).
    """

    title: str
    plotname: str
    flags: tuple
    vectors: dict
    types: dict = field(default_factory=dict)

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def names(self):
        return list(self.vectors)

    @property
    def scale(self):
        """The first variable (time for .tran, frequency for .ac/.sp/.noise)."""
        return next(iter(self.vectors.values()))

    def __getitem__(self, name):
        """Vector by name; an exact match first, then a case-insensitive one (S_2_1 finds s_2_1)."""
        if name in self.vectors:
            return self.vectors[name]
        folded = {k.lower(): k for k in self.vectors}
        if name.lower() in folded:
            return self.vectors[folded[name.lower()]]
        raise KeyError(f"no vector {name!r} in plot {self.plotname!r}; has {self.names}")

    def __contains__(self, name):
        try:
            self[name]
        except KeyError:
            return False
        return True


def _read_line(data, pos):
    """Return (line text without the newline, position after it); None at end of data."""
    if pos >= len(data):
        return None, pos
    end = data.find(b"\n", pos)
    if end < 0:
        end = len(data)
    try:
        text = data[pos:end].decode("ascii")
    except UnicodeDecodeError as exc:
        raise RawError(f"non-ASCII bytes in a header line at byte {pos}") from exc
    return text.rstrip("\r"), end + 1


def _count(header, key):
    if key not in header:
        raise RawError(f"header lacks '{key}:'")
    text = header[key].strip()
    if not text.isdigit():
        raise RawError(f"'{key}: {text}' is not a count")
    return int(text)


def _parse_header(data, pos):
    """Parse one plot header starting at pos. Return (header dict, variables, kind, position of data)."""
    header = {}
    while True:
        line, pos = _read_line(data, pos)
        if line is None:
            raise RawError("file ends inside a header (no 'Variables:')")
        if not line.strip():
            continue
        key, sep, value = line.partition(":")
        if not sep:
            raise RawError(f"garbled header line {line!r}")
        key = key.strip()
        if key == "Variables":
            break
        if key not in _HEADER_KEYS:
            raise RawError(f"unknown header line {line!r}")
        header[key] = value.strip()
    for required in ("Plotname", "Flags"):
        if required not in header:
            raise RawError(f"header lacks '{required}:'")
    nvars = _count(header, "No. Variables")
    npoints = _count(header, "No. Points")
    if nvars < 1:
        raise RawError("a plot with no variables")
    flags = tuple(header["Flags"].split())
    if ("real" in flags) == ("complex" in flags):
        raise RawError(f"Flags must name one of real or complex, got {header['Flags']!r}")

    variables = []
    for i in range(nvars):
        line, pos = _read_line(data, pos)
        if line is None:
            raise RawError("file ends inside the variable list")
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(i):
            raise RawError(f"garbled variable line {line!r} (expected index {i})")
        name, vtype = parts[1], parts[2]
        if vtype not in KNOWN_TYPES:
            raise RawError(f"unknown variable type {vtype!r} of {name!r}")
        if any("=" not in p for p in parts[3:]):
            raise RawError(f"garbled variable line {line!r}")
        variables.append((name, vtype))
    if len({n for n, _ in variables}) != nvars:
        raise RawError("repeated variable name")

    line, pos = _read_line(data, pos)
    if line is None:
        raise RawError("file ends before 'Values:' or 'Binary:'")
    kind = line.strip()
    if kind not in ("Values:", "Binary:"):
        raise RawError(f"expected 'Values:' or 'Binary:', got {line!r}")
    header["Flags"] = flags
    return header, variables, kind, nvars, npoints, pos


def _parse_ascii_values(data, pos, nvars, npoints, is_complex):
    """Read npoints ASCII records: an index then nvars values. Return (array P x N, position after)."""
    out = np.empty((npoints, nvars), dtype=complex if is_complex else float)
    for p in range(npoints):
        tokens = []
        while len(tokens) < nvars + 1:
            line, pos = _read_line(data, pos)
            if line is None:
                raise RawError(f"truncated: {p} of {npoints} points"
                               + (" and a partial record" if tokens else ""))
            if pos > len(data):
                # ngspice ends every value line with a newline: a last line without one was cut,
                # possibly inside a number that still reads as a (wrong) number
                raise RawError(f"truncated: record {p} of {npoints} ends without a newline")
            tokens.extend(line.split())
        if len(tokens) != nvars + 1 or tokens[0] != str(p):
            raise RawError(f"garbled record {p}: {' '.join(tokens)[:80]!r}")
        for j, tok in enumerate(tokens[1:]):
            try:
                if is_complex:
                    re_s, sep, im_s = tok.partition(",")
                    if not sep:
                        raise ValueError(tok)
                    out[p, j] = complex(float(re_s), float(im_s))
                else:
                    out[p, j] = float(tok)
            except ValueError as exc:
                raise RawError(f"bad value {tok!r} in record {p}") from exc
    return out, pos


def _parse_binary_values(data, pos, nvars, npoints, is_complex):
    """Read npoints binary records of float64. Return (array P x N, position after)."""
    width = 16 if is_complex else 8
    record = nvars * width
    need = npoints * record
    have = len(data) - pos
    if have < need:
        full = have // record
        partial = " and a partial record" if have % record else ""
        raise RawError(f"truncated: {full} of {npoints} points{partial}")
    raw = np.frombuffer(data, dtype="<f8", count=need // 8, offset=pos)
    if is_complex:
        raw = raw[0::2] + 1j * raw[1::2]
    return raw.reshape(npoints, nvars).copy(), pos + need


def parse_raw(data):
    """Parse the bytes of an ngspice raw file. Return a list of Plot (see read_raw)."""
    if not data or not data.strip():
        raise RawError("empty raw file")
    plots = []
    pos = 0
    while True:
        # skip blank lines between plots; stop at the end of the data
        while pos < len(data) and data[pos:pos + 1] in (b"\n", b"\r", b" ", b"\t"):
            pos += 1
        if pos >= len(data):
            break
        header, variables, kind, nvars, npoints, pos = _parse_header(data, pos)
        is_complex = "complex" in header["Flags"]
        if kind == "Values:":
            values, pos = _parse_ascii_values(data, pos, nvars, npoints, is_complex)
        else:
            values, pos = _parse_binary_values(data, pos, nvars, npoints, is_complex)
        vectors = {name: values[:, j] for j, (name, _) in enumerate(variables)}
        plots.append(Plot(title=header.get("Title", ""), plotname=header["Plotname"],
                          flags=header["Flags"], vectors=vectors, types=dict(variables)))
    return plots


def read_raw(path):
    """Read an ngspice raw file (binary or ASCII, real or complex, one or more plots).

    Returns a list of Plot, in file order. Raises RawError (a ValueError) on an empty, truncated or
    garbled file, or one with an unknown variable type.
    """
    with open(path, "rb") as fh:
        data = fh.read()
    return parse_raw(data)
