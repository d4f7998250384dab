"""Minimal ngspice raw-file writer, to make test inputs for the reader."""

import numpy as np


def raw_bytes(plots, binary=True):
    """plots: list of (plotname, [(name, type, array)]); complex when any
    array is complex. Returns the file content as bytes."""
    out = b""
    for plotname, vectors in plots:
        cplx = any(np.iscomplexobj(v) for _, _, v in vectors)
        npts = len(vectors[0][2])
        head = ["Title: test data", "Date: none", "Plotname: " + plotname,
                "Flags: " + ("complex" if cplx else "real"),
                "No. Variables: %d" % len(vectors),
                "No. Points: %d" % npts, "Variables:"]
        head += ["\t%d\t%s\t%s" % (i, n, t)
                 for i, (n, t, _) in enumerate(vectors)]
        head.append("Binary:" if binary else "Values:")
        out += ("\n".join(head) + "\n").encode()
        data = np.array([np.asarray(v, dtype=complex if cplx else float)
                         for _, _, v in vectors]).T      # points x vars
        if binary:
            if cplx:
                data = np.stack([data.real, data.imag], axis=-1)
            out += data.astype("<f8").tobytes()
        else:
            lines = []
            for p in range(npts):
                vals = ["%.17e,%.17e" % (x.real, x.imag) if cplx
                        else "%.17e" % x for x in data[p]]
                lines.append(" %d\t%s" % (p, vals[0]))
                lines += ["\t" + x for x in vals[1:]]
                lines.append("")
            out += ("\n".join(lines) + "\n").encode()
    return out


def write_raw(path, plots, binary=True):
    with open(path, "wb") as f:
        f.write(raw_bytes(plots, binary))
    return path
