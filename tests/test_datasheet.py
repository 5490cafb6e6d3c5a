"""tools/datasheet.py: worst value and margin against each kind of limit, the table
markers, and missing or garbled inputs."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402

HEAD = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("order", [("tt", 49.0, "ss_hot", 53.0), ("ss_hot", 53.0, "tt", 49.0)])
def test_worst_of_a_window_row_both_orders(order):
    spec = {"name": "z_up", "min": 45, "max": 55}
    points = [(order[0], order[1]), (order[2], order[3])]
    least, typ, greatest, worst, room = datasheet.summary(spec, points)
    assert (least, greatest, typ) == (49.0, 53.0, 49.0)
    assert worst == ("ss_hot", 53.0)        # 2 ohm from 55, against 4 from 45
    assert room == pytest.approx(2.0)


@pytest.mark.parametrize("values", [(0.95, 0.92), (0.92, 0.95)])
def test_worst_of_a_min_row_both_orders(values):
    spec = {"name": "eye", "min": 0.70}
    least, _, _, worst, room = datasheet.summary(spec, [("tt", values[0]), ("ss_hot", values[1])])
    assert worst[1] == 0.92 and room == pytest.approx(0.22)


def test_missed_max_row_has_negative_margin():
    spec = {"name": "power", "max": 20}
    assert datasheet.summary(spec, [("tt", 21.0)])[4] == pytest.approx(-1.0)


def test_mismatch_typical_is_the_samples_mean():
    spec = {"name": "z_up_mismatch", "min": 45, "max": 55}
    assert datasheet.summary(spec, [("tt sample 1", 50.0), ("tt sample 2", 51.0)])[1] == pytest.approx(50.5)


def test_table_marks_unmeasured_and_missed():
    specs = {"eye": {"name": "eye", "min": 0.7, "unit": "ratio"},
             "eye_8g": {"name": "eye_8g", "min": 0.6, "stretch": True},
             "route": {"name": "route", "max": 0}}
    text = datasheet.table(specs, {"eye": [("tt", 0.9)], "eye_8g": [("ss_hot", -1.9)]})
    assert "| met |" in text and "missed, gates nothing" in text and "not measured" in text


def test_read_values_missing_and_garbled(tmp_path):
    with pytest.raises(datasheet.BadInput):
        datasheet.read_values(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text(HEAD + "eye,tt,x,ratio,schematic\n")
    with pytest.raises(datasheet.BadInput):
        datasheet.read_values(bad)
    nohead = tmp_path / "nohead.csv"
    nohead.write_text("a,b\n1,2\n")
    with pytest.raises(datasheet.BadInput):
        datasheet.read_values(nohead)


def test_splice_needs_one_pair_of_markers():
    text = f"a\n{datasheet.BEGIN}\nold\n{datasheet.END}\nb\n"
    assert datasheet.splice(text, "new") == f"a\n{datasheet.BEGIN}\nnew\n{datasheet.END}\nb\n"
    with pytest.raises(datasheet.BadInput):
        datasheet.splice("no markers", "new")
    with pytest.raises(datasheet.BadInput):
        datasheet.splice(text + datasheet.BEGIN, "new")


def test_limits_read_from_the_configuration():
    specs = datasheet.limits()
    assert specs["eye"]["min"] == 0.70 and specs["power"]["max"] == 20
