"""tools/plots.py: the worst-eye corner, the cal sweep reader and the wrdata reader."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import plots  # noqa: E402

HEAD = "row,where,value,unit,netlist\n"


def write(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("order", [(0.95, 0.90), (0.90, 0.95)])
def test_worst_eye_corner_both_orders(tmp_path, order):
    a, b = order
    p = write(tmp_path / "values.csv", HEAD + f"eye,tt,{a},ratio,schematic\neye,ss_hot,{b},ratio,schematic\n"
              "power,tt,0.1,mW,schematic\n")
    assert plots.worst_eye_corner(p) == ("ss_hot" if b < a else "tt")


def test_worst_eye_corner_missing_and_garbled(tmp_path):
    with pytest.raises(plots.BadInput):
        plots.worst_eye_corner(tmp_path / "none.csv")
    with pytest.raises(plots.BadInput):
        plots.worst_eye_corner(write(tmp_path / "a.csv", HEAD + "power,tt,16,mW,schematic\n"))
    with pytest.raises(plots.BadInput):
        plots.worst_eye_corner(write(tmp_path / "b.csv", HEAD + "eye,tt,abc,ratio,schematic\n"))


def sweep_text(skip=None):
    lines = ["id_vdrv 0.87"]
    for name in plots.ARRAYS:
        for code in range(32):
            if (name, code) != skip:
                lines.append(f"sweep {name} {code} {100.0 - code}")
    return "\n".join(lines) + "\n"


def test_read_sweeps_known_values(tmp_path):
    table = plots.read_sweeps(write(tmp_path / "cal_dc.out", sweep_text()))
    codes, ohms = table["dn_n"]
    assert list(codes) == list(range(32))
    assert ohms[0] == 100.0 and ohms[31] == 69.0


def test_read_sweeps_missing_code_and_garbled(tmp_path):
    with pytest.raises(plots.BadInput):
        plots.read_sweeps(write(tmp_path / "a.out", sweep_text(skip=("up_p", 7))))
    with pytest.raises(plots.BadInput):
        plots.read_sweeps(write(tmp_path / "b.out", sweep_text() + "sweep up_p x 50\n"))
    with pytest.raises(plots.BadInput):
        plots.read_sweeps(tmp_path / "none.out")


def test_model_params_missing_and_garbled(tmp_path):
    with pytest.raises(plots.BadInput):
        plots.model_params(tmp_path, "tt")
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_params.json").write_text("{not json")
    with pytest.raises(plots.BadInput):
        plots.model_params(tmp_path, "tt")
