"""Tests of the model bench's readers and picks (benches/model.py) on inputs with known answers."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402


def test_facts_read_and_garbled_line_fails():
    facts = bench.facts_of("vdrv_v 0.8709\ni_load_a 4.36e-3\n", ("vdrv_v", "i_load_a"))
    assert facts == {"vdrv_v": 0.8709, "i_load_a": 4.36e-3}
    with pytest.raises(bench.BenchError, match="not understood"):
        bench.facts_of("vdrv_v 0.8709\ni_load_a = 4.36e-3\n", ("vdrv_v",))
    with pytest.raises(bench.BenchError, match="not understood"):
        bench.facts_of("vdrv_v abc\n", ("vdrv_v",))
    with pytest.raises(bench.BenchError, match="lacks"):
        bench.facts_of("vdrv_v 0.87\n", ("vdrv_v", "out_noise_vrms"))
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.facts_of("vdrv_v nan\n", ("vdrv_v",))


def test_wire_capacitance_of_the_extracted_array():
    netlist = (".subckt other A OUT\nC1 OUT 0 9e-12\n.ends other\n"
               ".subckt leg_array VDRV VSS OUT PG0\nX0 OUT n1 VSS rppd l=12.2u w=2u\n"
               "Cw1 OUT VSS 3.4e-14\nCw2 n1 OUT 1.5e-16\nCw3 PG0 VSS 1e-15\n.ends leg_array\n")
    assert bench.wire_capacitance(netlist) == pytest.approx(3.4e-14 + 1.5e-16)
    schematic = ".subckt leg_array VDRV VSS OUT PG0\nX0 OUT n1 VSS rppd l=12.2u w=2u\n.ends leg_array\n"
    with pytest.raises(bench.BenchError, match="no capacitor"):
        bench.wire_capacitance(schematic)
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.wire_capacitance(netlist.replace("3.4e-14", "3.4e-1x"))
    with pytest.raises(bench.BenchError, match="0 subcircuits"):
        bench.wire_capacitance(".subckt other A\n.ends\n")


def test_slopes():
    d = {"nom": 300e-12, "vdd_lo": 310e-12, "vdd_hi": 290e-12, "vdrv_hi": 301e-12}
    k_vdd, k_vdrv = bench.slopes(d, 1.2, 0.87)
    assert k_vdd == pytest.approx(-20e-12 / 0.048)
    assert k_vdrv == pytest.approx(1e-12 / (0.02 * 0.87))


def crossing_facts(skew=5e-12, d_rise=290e-12, d_fall=280e-12):
    """Crossing times as the predriver deck writes them: DIN edges at 0.3, 1.1 ns (rise)
    and 0.7, 1.3 ns (fall); TXN crosses skew after TXP."""
    f = {"vdd_nom": 1.2}
    for run, _, _ in bench.PREDRIVER_RUNS:
        for k, (tr, tf) in enumerate(((0.3e-9, 0.7e-9), (1.1e-9, 1.3e-9)), 1):
            f |= {f"din_r{k}_{run}": tr, f"din_f{k}_{run}": tf,
                  f"out_r{k}_{run}": tr + d_rise, f"out_f{k}_{run}": tf + d_fall}
            if run == "nom":
                f |= {f"txp_r{k}_nom": tr + d_rise, f"txn_f{k}_nom": tr + d_rise + skew,
                      f"txp_f{k}_nom": tf + d_fall, f"txn_r{k}_nom": tf + d_fall + skew,
                      f"pg80_f{k}_nom": tr + 200e-12, f"pg20_f{k}_nom": tr + 230e-12,
                      f"pg20_r{k}_nom": tf + 200e-12, f"pg80_r{k}_nom": tf + 240e-12,
                      f"ng20_r{k}_nom": tf + 190e-12, f"ng80_r{k}_nom": tf + 225e-12,
                      f"ng80_f{k}_nom": tr + 190e-12, f"ng20_f{k}_nom": tr + 222e-12,
                      f"pg50_f{k}_nom": tr + 215e-12, f"ng50_f{k}_nom": tr + 205e-12}
    return f


@pytest.mark.parametrize("skew", [5e-12, -5e-12])
def test_predriver_figures_signs(skew):
    r = bench.predriver_figures(crossing_facts(skew=skew))
    assert r["skew_rise_s"] == pytest.approx(skew)
    assert r["skew_fall_s"] == pytest.approx(skew)
    assert r["delay_rise_nom"] == pytest.approx(290e-12)
    assert r["delay_fall_nom"] == pytest.approx(280e-12)
    assert r["edge_pg_s"] == pytest.approx(40e-12)   # the 20-80 % of PG's rise, the slower
    assert r["edge_ng_s"] == pytest.approx(35e-12)
    assert r["edge_s"] == pytest.approx(40e-12)
    assert r["delay_din_gate_s"] == pytest.approx(205e-12)


def test_predriver_missing_or_swapped_crossing_fails():
    f = crossing_facts()
    del f["out_r2_vdd_hi"]
    with pytest.raises(bench.BenchError, match="out_r2_vdd_hi"):
        bench.predriver_figures(f)
    f = crossing_facts()
    f["pg20_f1_nom"], f["pg80_f1_nom"] = f["pg80_f1_nom"], f["pg20_f1_nom"]
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.predriver_figures(f)


def test_group_bits_and_din_source():
    assert bench.group_bits(18) == [1, 0, 1, 0, 0, 1]
    assert bench.group_bits(0) == [1, 0, 0, 0, 0, 0]
    with pytest.raises(bench.BenchError):
        bench.group_bits(32)
    text = bench.din_pwl([0, 1, 1, 0], 200e-12, 1e-9)
    # inverted: the source starts high (DIN low) and falls at the first one
    assert text.split("\n")[1].split()[1:] == ["0.000000e+00", "{1*vdd}"]
    assert "+ 1.200000e-09 {1*vdd}" in text and "+ 1.600000e-09 {0*vdd}" in text


def test_bench_fails_outside_a_run_folder(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], capture_output=True, text=True,
                          cwd=tmp_path, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "model.py:" in done.stderr
