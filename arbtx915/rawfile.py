"""Reader for ngspice raw files (binary and ASCII, real and complex).

A raw file holds one or more plots. Each plot has a text header:

    Title: ...
    Date: ...
    Plotname: Transient Analysis
    Flags: real            (or: complex; 'padded' may follow)
    No. Variables: N
    No. Points: P
    Variables:
        0  time    time
        1  v(out)  voltage
    Binary:                (or: Values:)

followed by the data, point by point: P x N little-endian doubles (two
doubles, real and imaginary, per value in a complex plot), or in ASCII one
block per point: the point index, then N values ('re,im' when complex).
"""

import numpy as np

FLAG_WORDS = {"real", "complex", "padded"}
HEADER_KEYS = {"title", "date", "plotname", "flags", "no. variables",
               "no. points", "command", "option", "dimensions", "offset"}


class RawFileError(Exception):
    """A raw file that cannot be read completely and unambiguously."""


class Plot:
    """One plot of a raw file: its header and its vectors."""

    def __init__(self, title, plotname, flags, names, types, vectors):
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names            # names as written, in file order
        self.types = types            # 'time', 'voltage', 'current', ...
        self.vectors = vectors        # lower-case name -> ndarray

    @property
    def is_complex(self):
        return "complex" in self.flags

    def __len__(self):
        return len(next(iter(self.vectors.values())))

    def __repr__(self):
        return "Plot(%r, %d vectors, %d points)" % (
            self.plotname, len(self.names), len(self))

    def get(self, name):
        """Vector by name, case-insensitive; 'out' also finds 'v(out)' and
        'v1#branch' also finds 'i(v1)' (the names ngspice writes)."""
        key = name.strip().lower()
        tries = [key, "v(%s)" % key]
        if key.endswith("#branch"):
            tries.append("i(%s)" % key[:-len("#branch")])
        for k in tries:
            if k in self.vectors:
                return self.vectors[k]
        raise RawFileError("vector %r not in plot %r (has: %s)" % (
            name, self.plotname, ", ".join(self.names)))


def _next_line(data, pos, path):
    end = data.find(b"\n", pos)
    if end < 0:
        raise RawFileError("%s: header ends without a newline" % path)
    return data[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _parse_header(data, pos, path):
    """Header of the plot starting at pos -> (fields, names, types, mode, pos
    of the first data byte)."""
    fields = {}
    names, types = [], []
    while True:
        line, pos = _next_line(data, pos, path)
        if not line.strip():
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            mode = "binary" if line.startswith("Binary:") else "ascii"
            break
        if line.startswith("Variables:"):
            try:
                nvar = int(fields["no. variables"])
            except (KeyError, ValueError):
                raise RawFileError("%s: 'Variables:' before a valid "
                                   "'No. Variables:' line" % path)
            first = line[len("Variables:"):].split()
            for i in range(nvar):
                if i == 0 and first:
                    words = first
                else:
                    line, pos = _next_line(data, pos, path)
                    words = line.split()
                if len(words) < 3 or words[0] != str(i):
                    raise RawFileError("%s: garbled variable line %d: %r"
                                       % (path, i, line))
                names.append(words[1])
                types.append(words[2])
            continue
        key, sep, value = line.partition(":")
        if not sep or key.strip().lower() not in HEADER_KEYS:
            raise RawFileError("%s: garbled header line %r" % (path, line))
        fields[key.strip().lower()] = value.strip()
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawFileError("%s: header lacks '%s'" % (path, key))
    if not names:
        raise RawFileError("%s: header lacks the variable list" % path)
    return fields, names, types, mode, pos


def _plot_from(fields, names, types, values, path):
    flags = tuple(fields["flags"].lower().split())
    vectors = {}
    for i, name in enumerate(names):
        v = values[:, i]
        if np.iscomplexobj(v) and (types[i] == "frequency"
                                   or name.lower() == "frequency"):
            if np.any(v.imag != 0):
                raise RawFileError("%s: frequency vector is not real" % path)
            v = v.real.copy()
        if not np.all(np.isfinite(v)):
            raise RawFileError("%s: vector %r holds non-finite values"
                               % (path, name))
        key = name.lower()
        if key in vectors:
            raise RawFileError("%s: vector %r appears twice" % (path, name))
        vectors[key] = v
    t = vectors.get("time")
    if t is not None and np.any(np.diff(t) <= 0):
        raise RawFileError("%s: time vector is not increasing" % path)
    return Plot(fields.get("title", ""), fields["plotname"], flags,
                names, types, vectors)


def read_raw(path):
    """All plots of an ngspice raw file, in file order."""
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as e:
        raise RawFileError("cannot read raw file %s: %s" % (path, e))
    plots = []
    pos = 0
    while True:
        while pos < len(data) and data[pos:pos + 1] in b" \t\r\n":
            pos += 1
        if pos >= len(data):
            break
        if not data.startswith(b"Title:", pos):
            raise RawFileError("%s: garbled data at byte %d (expected a "
                               "'Title:' line)" % (path, pos))
        fields, names, types, mode, pos = _parse_header(data, pos, path)
        flags = set(fields["flags"].lower().split())
        if not flags <= FLAG_WORDS or len(flags & {"real", "complex"}) != 1:
            raise RawFileError("%s: unknown flags %r"
                               % (path, fields["flags"]))
        cplx = "complex" in flags
        try:
            nvar = int(fields["no. variables"])
            npts = int(fields["no. points"])
        except ValueError:
            raise RawFileError("%s: garbled variable or point count" % path)
        if nvar != len(names) or nvar < 1:
            raise RawFileError("%s: %d variables listed, header says %d"
                               % (path, len(names), nvar))
        if npts < 1:
            raise RawFileError("%s: plot %r has no points"
                               % (path, fields["plotname"]))
        if mode == "binary":
            width = 16 if cplx else 8
            nbytes = npts * nvar * width
            if len(data) - pos < nbytes:
                raise RawFileError(
                    "%s: truncated: plot %r needs %d data bytes, %d present"
                    % (path, fields["plotname"], nbytes, len(data) - pos))
            values = np.frombuffer(data, dtype="<f8", count=npts * nvar *
                                   (2 if cplx else 1), offset=pos)
            pos += nbytes
            if cplx:
                values = values[0::2] + 1j * values[1::2]
            values = values.reshape(npts, nvar)
        else:
            end = data.find(b"\nTitle:", pos)
            end = len(data) if end < 0 else end + 1
            values = _parse_ascii(data[pos:end].decode("latin-1"),
                                  npts, nvar, cplx, path)
            pos = end
        plots.append(_plot_from(fields, names, types, values, path))
    if not plots:
        raise RawFileError("%s: no plot in file" % path)
    return plots


def _parse_ascii(text, npts, nvar, cplx, path):
    if not text.endswith("\n"):     # a cut inside the last number
        raise RawFileError("%s: truncated: ASCII data does not end with a "
                           "newline" % path)
    words = text.split()
    if len(words) < npts * (nvar + 1):
        raise RawFileError("%s: truncated: %d values for %d points of %d "
                           "variables" % (path, len(words), npts, nvar))
    if len(words) > npts * (nvar + 1):
        raise RawFileError("%s: %d values more than the point count allows"
                           % (path, len(words) - npts * (nvar + 1)))
    values = np.empty((npts, nvar), dtype=complex if cplx else float)
    k = 0
    try:
        for p in range(npts):
            if int(words[k]) != p:
                raise RawFileError("%s: point index %r where %d belongs"
                                   % (path, words[k], p))
            k += 1
            for i in range(nvar):
                if cplx:
                    re, im = words[k].split(",")
                    values[p, i] = complex(float(re), float(im))
                else:
                    values[p, i] = float(words[k])
                k += 1
    except ValueError:
        raise RawFileError("%s: unparsed value %r" % (path, words[k]))
    return values


def read_vectors(path, names, plot=-1):
    """Vectors of one plot (default: the last) by name, case-insensitive.
    Returns a dict keyed by the names as asked."""
    plots = read_raw(path)
    try:
        p = plots[plot]
    except IndexError:
        raise RawFileError("%s: no plot %d (file has %d)"
                           % (path, plot, len(plots)))
    if isinstance(names, str):
        names = [names]
    return {n: p.get(n) for n in names}


def vector_names(path, plot=-1):
    """The lower-case names of one plot's vectors (default: the last plot)."""
    plots = read_raw(path)
    try:
        return set(plots[plot].vectors)
    except IndexError:
        raise RawFileError("%s: no plot %d (file has %d)" % (path, plot, len(plots)))
