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


def test_plot_eye_draws_the_worst_corner_from_a_known_wave(tmp_path):
    """An NRZ wave of the bench's own stream with 20 ps linear edges: the eye is drawn
    (a slip in the stream's import stopped this plot once)."""
    import numpy as np
    from heltra_py import prbs
    ui, t0 = 200e-12, 1e-9
    bits = prbs.stream()
    edges_t, edges_v, level = [0.0], [-0.4], -0.4
    for k, bit in enumerate(bits):
        target = 0.4 if bit else -0.4
        if target != level:
            edges_t += [t0 + k * ui, t0 + k * ui + 20e-12]
            edges_v += [level, target]
            level = target
    stop = t0 + (len(bits) + 1) * ui
    t = np.arange(0, stop, 2e-12)
    v = np.interp(t, edges_t + [stop], edges_v + [level])
    spec = tmp_path / "spec"
    (spec / "top" / "ss_hot").mkdir(parents=True)
    write(spec / "values.csv", HEAD + "eye,tt,0.95,ratio,schematic\neye,ss_hot,0.90,ratio,schematic\n")
    write(spec / "top" / "ss_hot" / "eye.info", f"ui={ui}\ntdata={t0}\nnwarm={prbs.WARMUP}\n"
          f"nprbs={prbs.PERIOD}\nntail={prbs.TAIL_BITS}\n")
    rows = "\n".join(f"{a:.6e} {b / 2:.6e} {-b / 2:.6e} 0.01" for a, b in zip(t, v))
    write(spec / "top" / "ss_hot" / "eye.dat", "time txp txn ptot\n" + rows + "\n")
    plots.plot_eye(spec, tmp_path)
    assert (tmp_path / "eye_5g.png").stat().st_size > 1000
