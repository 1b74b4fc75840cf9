import numpy as np


def write_wrdata(path, time, **columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")

