"""Reading ngspice `wrdata` files written with `set wr_singlescale` and `set wr_vecnames`."""
import re

import numpy as np


def read(path):
    """Columns of a wrdata file by name. A missing, empty or garbled file raises."""
    with open(path) as fh:
        header = fh.readline().split()
        rows = [line.split() for line in fh if line.strip()]
    if not header:
        raise ValueError(f"{path}: no header line (set wr_vecnames)")
    if not rows:
        raise ValueError(f"{path}: no data rows")
    width = len(header)
    bad = [k for k, r in enumerate(rows) if len(r) != width]
    if bad:
        raise ValueError(f"{path}: row {bad[0] + 2} has {len(rows[bad[0]])} fields, header has {width}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as exc:
        raise ValueError(f"{path}: unparsed number: {exc}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinity in the data")
    return {name: data[:, k] for k, name in enumerate(header)}


def nano_in_name(name, prefix, what):
    """The value in a record's name PREFIX_<n>n.dat, in nano-units (1e-9 x n): `what` names it
    in the error when the name does not have that form."""
    m = re.fullmatch(rf"{re.escape(prefix)}_(\d+)n\.dat", name)
    if not m:
        raise ValueError(f"record name {name} is not {prefix}_<{what} in nA>n.dat")
    return int(m.group(1)) * 1e-9
