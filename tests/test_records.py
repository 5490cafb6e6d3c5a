"""Tests of the records script (model/records.py): its picks and its failures."""

import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import records  # noqa: E402
from test_model import ideal_params  # noqa: E402


def test_first_rate_below_either_order():
    assert records.first_rate_below([1, 2, 3, 4], [0.99, 0.8, 0.69, 0.5]) == 3
    assert records.first_rate_below([4, 3, 2, 1], [0.5, 0.69, 0.8, 0.99]) == 3
    assert records.first_rate_below([1, 2], [0.9, 0.71]) is None


@pytest.mark.parametrize("values, low, high", [({"a": 0.9, "b": 0.8}, "b", "a"), ({"a": 0.8, "b": 0.9}, "a", "b")])
def test_worst_corner_both_orders(values, low, high):
    assert records.worst(values)[0] == low
    assert records.worst(values, lowest=False)[0] == high


def test_records_of_one_corner_and_a_missing_one(tmp_path):
    folder = tmp_path / "sim" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_params.json").write_text(json.dumps(ideal_params()))
    out = tmp_path / "rec"
    done = subprocess.run([sys.executable, str(ROOT / "model" / "records.py"), str(tmp_path / "sim"), str(out),
                           "tt,ss_hot"], capture_output=True, text=True)
    assert done.returncode == 1
    text = (out / "records.md").read_text()
    assert "ss_hot:" in text and "No such file" in text
    assert "| tt | 18/18 (34/34) | 50.00/50.00 |" in text
    rows = (out / "impedance.csv").read_text().split("\n")
    assert rows[0] == "corner,array,code,z_ohm,error_pct"
    assert "tt,up,18,50,0" in rows
    assert len([r for r in rows if r.startswith("tt,")]) == 64


def test_records_garbled_parameters_fail(tmp_path):
    folder = tmp_path / "sim" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_params.json").write_text("{not json")
    done = subprocess.run([sys.executable, str(ROOT / "model" / "records.py"), str(tmp_path / "sim"),
                           str(tmp_path / "rec"), "tt"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "not JSON" in (tmp_path / "rec" / "records.md").read_text()


def test_sim_log_rows_and_failed_runs():
    text = ("model tt: eye_error_pct=0.3\n"
            "model ss_hot: the command of bench model exited with 1: model.py: ngspice eye failed\n"
            "row model_eye, missed on the schematic: 6.5 % (at most 5) at ss_cold\n")
    rows, failed = records.sim_log_lines(text)
    assert rows == ["row model_eye, missed on the schematic: 6.5 % (at most 5) at ss_cold"]
    assert failed == ["model ss_hot: the command of bench model exited with 1: model.py: ngspice eye failed"]


def test_records_with_a_sim_log_lacking_rows_fail(tmp_path):
    folder = tmp_path / "sim" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_params.json").write_text(json.dumps(ideal_params()))
    (tmp_path / "sim.log").write_text("nothing useful\n")
    done = subprocess.run([sys.executable, str(ROOT / "model" / "records.py"), str(tmp_path / "sim"),
                           str(tmp_path / "rec"), "tt", str(tmp_path / "sim.log")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no row line" in (tmp_path / "rec" / "records.md").read_text()
