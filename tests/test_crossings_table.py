"""tools/crossings_table.py: known logs in a scratch build folder."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings_table", ROOT / "tools" / "crossings_table.py")
ct = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ct)


def write(build, sim, bench, corner, text, name="run.log"):
    folder = build / sim / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def rows(lines, corner, bench):
    return {l.split("|")[3].strip(): l for l in lines if l.startswith(f"| {corner} | {bench} |")}


def test_figures_every_value():
    got = ct.figures("pm_deg = 6.3e+01\n pm_deg = 79\nnoise\nx = abc\n")
    assert got == {"pm_deg": [63.0, 79.0]}


def test_limits_both_ends_and_worst_of_two(tmp_path):
    # one value in, one out: the row fails whichever order they come in
    write(tmp_path, "s1", "loop", "ss_cold", "pm_deg = 62\npm_deg = 44\n")
    write(tmp_path, "s1", "loop", "x_ff_hot_low", "pm_deg = 44\npm_deg = 62\n")
    write(tmp_path, "s1", "leg", "ss_cold", "count_dn = 48\ncount_up = 24\ncout_ff = 700\n")
    lines, misses, _ = ct.table(tmp_path)
    assert "**no**" in rows(lines, "ss_cold", "loop")["pm_deg"]
    assert "**no**" in rows(lines, "x_ff_hot_low", "loop")["pm_deg"]
    leg = rows(lines, "ss_cold", "leg")
    assert "**no**" in leg["count_dn"] and "**no**" in leg["count_up"]
    assert leg["cout_ff"].endswith("| yes |")
    assert misses > 4


def test_missing_failed_and_replaced(tmp_path):
    write(tmp_path, "s1", "comp", "ss_cold", "Timestep too small\nt_dec_ns = 50\n")
    write(tmp_path, "s1", "cal", "ss_cold", "cal_done = 1\n", name="command.log")
    lines, _, notes = ct.table(tmp_path)
    assert "run failed" in lines[[i for i, l in enumerate(lines) if "| ss_cold | comp |" in l][0]]
    cal = rows(lines, "ss_cold", "cal")
    assert cal["cal_done"].endswith("| yes |") and "missing" in cal["z_up_ohm"]
    assert "| x_ff_wcs_hot | reg | - | not run |" in "\n".join(lines)
    write(tmp_path, "s2", "comp", "ss_cold", "t_dec_ns = 50\noffset_mv = 0.1\nvlv_gate_max = 1.0\nvhv_max = 3.0\n")
    lines, _, notes = ct.table(tmp_path)
    assert all(l.endswith("| yes |") for l in rows(lines, "ss_cold", "comp").values())
    assert notes and "earlier one failed" in notes[0]


def test_no_build_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        ct.main(["x", str(tmp_path / "none"), str(tmp_path / "out.md")])
