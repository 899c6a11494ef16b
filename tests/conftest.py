"""Shared test helpers."""
import numpy as np
import pytest


def wrdata_text(columns):
    """Text laid out as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + "".join(f"{name:<16} " for name in names)]
    for row in table:
        lines.append("".join(f"{value: .9e} " for value in row))
    return "\n".join(lines) + "\n"


@pytest.fixture
def write_wrdata(tmp_path):
    """Write named columns as a wrdata file in the test's folder and return its path."""
    def write(name, columns):
        path = tmp_path / name
        path.write_text(wrdata_text(columns))
        return path
    return write
