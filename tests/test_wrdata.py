"""Tests of the one reader of ngspice wrdata files (heltra_py.wrdata) and of the rail level
(heltra_py.read_vdrv_nom), with the benches' and tools' error classes."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402
from heltra_py import read_vdrv_nom, wrdata  # noqa: E402

TEXT = " frequency zre zim\n 1e4 0.02 0.001\n 1e5 0.03 0.002\n 1e6 0.04 0.003\n"


def test_columns_read_and_garbled_fail():
    d = wrdata.read_columns(TEXT, ("frequency", "zim"))
    assert list(d["zim"]) == [0.001, 0.002, 0.003]
    assert list(d["zre"]) == [0.02, 0.03, 0.04]
    with pytest.raises(wrdata.BadData, match="no column"):
        wrdata.read_columns(TEXT, ("hre",))
    with pytest.raises(wrdata.BadData, match="not numbers"):
        wrdata.read_columns(TEXT.replace("0.002", "0.0O2"), ("zre",))
    with pytest.raises(wrdata.BadData, match="do not match"):
        wrdata.read_columns(TEXT.replace(" 0.03 0.002", " 0.03"), ("zre",))
    with pytest.raises(wrdata.BadData, match="fewer"):
        wrdata.read_columns(" frequency zre\n 1 2\n", ("zre",))
    with pytest.raises(wrdata.BadData, match="not finite"):
        wrdata.read_columns(TEXT.replace("0.002", "nan"), ("zre",))


def test_two_rows_are_enough_and_vector_names_are_read():
    d = wrdata.read_columns(" frequency tndb\n 1e3 55\n 1e4 54\n", ("frequency", "tndb"))
    assert list(d["tndb"]) == [55.0, 54.0]
    d = wrdata.read_columns(" time v(txp) V(TXN)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n", ("time", "txp", "txn"))
    assert list(d["txn"]) == [0.2, 0.4]


def test_files_and_error_classes(tmp_path):
    class Mine(Exception):
        pass
    with pytest.raises(Mine, match="is missing"):
        wrdata.read_file(tmp_path / "none.dat", ("frequency",), error=Mine)
    path = tmp_path / "loop.dat"
    path.write_text(TEXT)
    assert list(wrdata.read_file(path, ("zre",))["frequency"]) == [1e4, 1e5, 1e6]
    with pytest.raises(Mine, match="loop.dat has no column tfdb"):
        wrdata.read_file(path, ("tfdb",), error=Mine)
    # the model bench's reader raises the bench's own error
    assert list(bench.read_columns(TEXT, ("zim",))["zim"]) == [0.001, 0.002, 0.003]
    with pytest.raises(bench.BenchError, match="fewer"):
        bench.read_columns(" frequency zre\n 1 2\n", ("zre",))


def test_vdrv_nom(tmp_path):
    assert read_vdrv_nom() == pytest.approx(0.87, abs=1e-12)
    inc = tmp_path / "v.inc"
    inc.write_text("* a comment\n.param vdrv_nom=0.9\n")
    assert read_vdrv_nom(inc) == 0.9
    inc.write_text("* no line\n")
    with pytest.raises(ValueError, match="not one"):
        read_vdrv_nom(inc)
    inc.write_text(".param vdrv_nom=8.7\n")
    with pytest.raises(ValueError, match="not a driver rail level"):
        read_vdrv_nom(inc)
    with pytest.raises(ValueError):
        read_vdrv_nom(tmp_path / "none.inc")
