"""Tests of tests/logic/run_logic.sh, the logic bench's command.

Each test runs the script in a copy of rtl/ and tests/logic/ under a temporary
folder, with one piece replaced: a stub self-checking bench with known figures,
a stub without its closing line, a stub that stops, a reset test whose planted
X is removed, the reset test against a logic with a known reset slip, and an
RTL file that does not build. The real self-checking bench takes ~15 s and is
run by the sign-off's logic bench, not here.
"""
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make_copy(tmp_path):
    for sub in ("rtl", "tests/logic"):
        shutil.copytree(ROOT / sub, tmp_path / sub)
    return tmp_path


def stub_bench(tmp_path, body):
    (tmp_path / "tests/logic/tb_heltra_cal.sv").write_text(
        "module tb_heltra_cal;\n  initial begin\n" + body + "  end\nendmodule\n")


def run(tmp_path):
    return subprocess.run(["bash", str(tmp_path / "tests/logic/run_logic.sh")],
                          capture_output=True, text=True, timeout=120)


def figure(out, name):
    values = re.findall(rf"^{name} = (\d+)$", out, re.M)
    assert len(values) == 1, out
    return int(values[0])


# the stub's failed cases: the script must still exit 0, the row judges them
FAILING = ('    $display("FAIL  a: why");\n    $display("FAIL  b: why");\n'
           '    $display("miss: a");\n    $display("miss: b");\n'
           '    $display("failures = 2");\n')


def test_failures_are_a_figure_not_an_exit(tmp_path):
    make_copy(tmp_path)
    stub_bench(tmp_path, FAILING + '    $display("1 passed, 2 failed");\n    $finish;\n')
    r = run(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert figure(r.stdout, "failures") == 2
    assert figure(r.stdout, "reset_unknowns") == 0


def test_missing_closing_line_fails(tmp_path):
    make_copy(tmp_path)
    stub_bench(tmp_path, FAILING + '    $finish;\n')
    r = run(tmp_path)
    assert r.returncode != 0
    assert "closing line" in r.stderr


def test_stopped_bench_fails(tmp_path):
    make_copy(tmp_path)
    stub_bench(tmp_path, FAILING + '    $fatal(1, "stopped");\n'
               '    $display("1 passed, 2 failed");\n')
    r = run(tmp_path)
    assert r.returncode != 0


def test_figure_printed_twice_fails(tmp_path):
    make_copy(tmp_path)
    stub_bench(tmp_path, FAILING + '    $display("failures = 0");\n'
               '    $display("1 passed, 2 failed");\n    $finish;\n')
    r = run(tmp_path)
    assert r.returncode != 0


def test_blind_unknown_counter_fails(tmp_path):
    make_copy(tmp_path)
    stub_bench(tmp_path, '    $display("failures = 0");\n    $display("0 passed, 0 failed");\n'
               '    $finish;\n')
    tb = tmp_path / "tests/logic/tb_reset.sv"
    text = tb.read_text()
    planted = "assign oc = {c[43:2], c[1] ^ 1'bx, 1'bz};"
    assert planted in text
    tb.write_text(text.replace(planted, "assign oc = c;"))
    r = run(tmp_path)
    assert r.returncode != 0
    assert "planted" in r.stdout


def test_reset_slip_counts_its_bits(tmp_path):
    # code_p left out of heltra_cal's reset: its 5 output bits are unknown
    # until step 2 ends, and code_n's 5 stay known
    make_copy(tmp_path)
    stub_bench(tmp_path, '    $display("failures = 0");\n    $display("0 passed, 0 failed");\n'
               '    $finish;\n')
    cal = tmp_path / "rtl/heltra_cal.sv"
    text = cal.read_text()
    line = "            code_p   <= 5'd0;\n"
    assert text.count(line) == 1
    cal.write_text(text.replace(line, ""))
    r = run(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert figure(r.stdout, "reset_unknowns") == 5


def test_build_error_fails(tmp_path):
    make_copy(tmp_path)
    ctrl = tmp_path / "rtl/heltra_ctrl.sv"
    ctrl.write_text(ctrl.read_text().replace("endmodule", "endmodul"))
    r = run(tmp_path)
    assert r.returncode != 0
    assert "failures =" not in r.stdout
