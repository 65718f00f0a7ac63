"""Reading ngspice output

Waveforms come from wrdata with wr_singlescale and wr_vecnames set, so a file
holds one header line of vector names and one time column. Bench constants come
from 'stimulus NAME VALUE' lines that the deck echoes into its log.
"""
import math
from pathlib import Path

import numpy as np


class Waveforms:
    def __init__(self, path):
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
        if len(lines) < 3:
            raise ValueError(f"{path}: too few lines for a waveform")
        self.names = [name.lower() for name in lines[0].split()]
        if len(set(self.names)) != len(self.names):
            raise ValueError(f"{path}: repeated vector name")
        rows = []
        for number, line in enumerate(lines[1:], start=2):
            words = line.split()
            if len(words) != len(self.names):
                raise ValueError(f"{path}:{number}: {len(words)} columns, header has {len(self.names)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise ValueError(f"{path}:{number}: a column is not a number") from None
        self.data = np.array(rows)
        if not np.all(np.isfinite(self.data)):
            raise ValueError(f"{path}: a value is not finite")
        self.t = self.data[:, 0]

    def __getitem__(self, name):
        try:
            return self.data[:, self.names.index(name.lower())]
        except ValueError:
            raise KeyError(f"no vector {name} in the waveform file") from None


def stimulus(log_path):
    """Bench constants echoed as 'stimulus NAME VALUE'."""
    values = {}
    for line in Path(log_path).read_text().splitlines():
        words = line.split()
        if len(words) >= 1 and words[0] == "stimulus":
            if len(words) != 3:
                raise ValueError(f"garbled stimulus line: {line!r}")
            value = float(words[2])
            if not math.isfinite(value):
                raise ValueError(f"stimulus {words[1]} is not finite")
            values[words[1]] = value
    if not values:
        raise ValueError(f"{log_path}: no stimulus lines")
    return values
