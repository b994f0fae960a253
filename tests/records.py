"""Waveform records for the measurement tests"""

import numpy as np


def write_wrdata(path, columns):
    """Write columns in the layout of ngspice wrdata with wr_vecnames and numdgt=12."""
    lines = [" " + "".join(f"{name:<20}" for name in columns)]
    table = np.column_stack(list(columns.values()))
    lines += [" " + "".join(f"{value: .12e} " for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path
