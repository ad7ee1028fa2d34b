"""Reader of ngspice `wrdata` files, shared by the post scripts (t_en.py, iip3.py)."""
import math
import os

import numpy as np


class WrdataError(Exception):
    pass


def read_wrdata(path, columns, least_points):
    """ngspice wrdata: pairs (x, y) per vector on each line. Returns time and the y columns.
    A missing file, an unparsed line, nan or inf, too few points or time going back is an error."""
    if not os.path.isfile(path):
        raise WrdataError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise WrdataError(f"{path}:{number}: unparsed line: {line.strip()[:60]}")
            if len(values) != 2 * columns or not all(math.isfinite(v) for v in values):
                raise WrdataError(f"{path}:{number}: expected {2 * columns} numbers, got: {line.strip()[:60]}")
            rows.append(values)
    if len(rows) < least_points:
        raise WrdataError(f"{path}: {len(rows)} points, too short a run")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WrdataError(f"{path}: time is not increasing")
    return time, [data[:, 2 * k + 1] for k in range(columns)]
