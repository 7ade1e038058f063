# ------------------------------------------------------------------------------
# test_tables.py  --  shared reader of numeric text tables
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import tables  # noqa: E402


class Garbled(Exception):
    pass


def test_columns_in_order(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    names, table = tables.read_columns(path, Garbled)
    assert names == ["time", "v(a)", "v(b)"]
    assert np.allclose(table[:, 2], [2.0, 4.0]) and np.allclose(table[:, 1], [1.0, 3.0])


def test_scale_and_order(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("frequency i(v)\n1e6 2\n")
    with pytest.raises(Garbled, match="starting with time"):
        tables.read_columns(path, Garbled)
    assert tables.read_columns(path, Garbled, scales=("time", "frequency"))[0][0] == "frequency"
    path.write_text("time v\n0 1\n0 2\n")
    assert len(tables.read_columns(path, Garbled)[1]) == 2
    with pytest.raises(Garbled, match="runs backwards"):
        tables.read_columns(path, Garbled, strictly=True)
    path.write_text("time v\n1 1\n0 2\n")
    with pytest.raises(Garbled, match="runs backwards"):
        tables.read_columns(path, Garbled)


def test_missing_and_garbled(tmp_path):
    with pytest.raises(Garbled, match="no such data file"):
        tables.read_columns(tmp_path / "none.dat", Garbled)
    path = tmp_path / "run.dat"
    for text, message in [("time v\n0 1\n1 x\n", "unreadable"), ("time v\n0 1 2\n", "3 columns"),
                          ("time v\n", "no data rows"), ("time v\n0 nan\n", "finite")]:
        path.write_text(text)
        with pytest.raises(Garbled, match=message):
            tables.read_columns(path, Garbled)
    path.write_text("time v\n0 1\n")
    with pytest.raises(Garbled, match="fewer than 2"):
        tables.read_columns(path, Garbled, least_rows=2)
