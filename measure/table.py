import math
from pathlib import Path

import numpy as np


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise ValueError(f"{path}:{number} has {len(words)} values for {len(header)} columns")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 3:
        raise ValueError(f"{path} has too few rows")

    data = np.array(rows)
    return {name: data[:, header.index(name.lower())] for name in names}


def report(**figures):
    """Print figures as the sign-off tool reads them."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
