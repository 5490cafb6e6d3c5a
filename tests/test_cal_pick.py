"""Tests of the cal bench's reading, best-code pick and deck assembly (benches/cal.py)."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402


def table(unit_leg):
    """V/I of 16 + code equal legs of unit_leg ohm."""
    return {code: unit_leg / (16 + code) for code in range(32)}


def tran_text(code_p, code_n, done=1, err=0, vdrv=0.8712, h2=0.4356, q1=0.2178):
    return "\n".join([f"cal_done {done}", f"cal_err {err}", f"code_p {code_p}", f"code_n {code_n}",
                      "q_up 72", "q_dn 75", "t_done_us 12.9",
                      f"id_vdrv {vdrv}", f"id_h2 {h2}", f"id_q1 {q1}"]) + "\n"


def dc_text(unit_up, unit_dn, hi=0.43, lo=-0.43, vdrv=0.8712, h2=0.4356, q1=0.2178, units=None):
    units = units or {"up_p": unit_up, "up_n": unit_up, "dn_p": unit_dn, "dn_n": unit_dn}
    lines = [f"id_vdrv {vdrv}", f"id_h2 {h2}", f"id_q1 {q1}", f"diff_hi {hi}", f"diff_lo {lo}"]
    for array, unit in units.items():
        lines += [f"sweep {array} {code} {ohm}" for code, ohm in table(unit).items()]
    return "\n".join(lines) + "\n"


def result(tran, dc):
    tran_facts, _ = cal.parse(tran)
    return cal.figures(tran_facts, *cal.parse(dc))


def test_best_code_is_nearest_50_ohm():
    # 1700 ohm legs: 34 legs = 50.0 ohm, code 18
    assert cal.best_code(table(1700)) == 18
    # 1720 ohm: 34 -> 50.59, 35 -> 49.14: nearer is 34 legs (code 18)
    assert cal.best_code(table(1720)) == 18
    # 1735 ohm: 34 -> 51.03, 35 -> 49.57: code 19
    assert cal.best_code(table(1735)) == 19


def test_best_code_does_not_depend_on_the_table_order():
    rising = {code: 40 + code * 0.7 for code in range(32)}   # crosses 50 near code 14.3
    falling = {code: 62 - code * 0.7 for code in range(32)}  # crosses 50 near code 17.1
    assert cal.best_code(rising) == 14
    assert cal.best_code(falling) == 17
    # the same values given in reverse order of codes: the same pick
    assert cal.best_code(dict(reversed(list(falling.items())))) == 17


def test_figures_give_error_in_codes_and_levels():
    r = result(tran_text(code_p=20, code_n=18), dc_text(1700, 1700))
    assert r["code_error"] == [2, 2, 0, 0]
    assert r["legs"] == [36, 36, 34, 34]
    assert r["best_code"] == [18, 18, 18, 18]
    assert r["z_up_ohm"] == [pytest.approx(1700 / 36)] * 2
    assert r["z_dn_ohm"] == [pytest.approx(50.0)] * 2
    assert r["swing_vppd"] == [pytest.approx(0.86)]
    assert r["code_p"] == [20] and r["code_n"] == [18]
    # calibrated below the best: the same error, the other sign of the miss
    r = result(tran_text(code_p=16, code_n=17), dc_text(1700, 1700))
    assert r["code_error"] == [2, 2, 1, 1]


def test_each_array_is_judged_on_its_own_sweep():
    # the four arrays differ: best codes 18 (1700), 22 (1900), 14 (1500), 26 (2100)
    units = {"up_p": 1700, "up_n": 1900, "dn_p": 1500, "dn_n": 2100}
    r = result(tran_text(code_p=18, code_n=14), dc_text(0, 0, units=units))
    assert r["best_code"] == [18, 22, 14, 26]
    assert r["code_error"] == [0, 4, 0, 12]
    assert r["z_up_ohm"] == [pytest.approx(1700 / 34), pytest.approx(1900 / 34)]
    assert r["z_dn_ohm"] == [pytest.approx(1500 / 30), pytest.approx(2100 / 30)]
    # the same arrays, the P and N values exchanged: the figures follow the array
    units = {"up_p": 1900, "up_n": 1700, "dn_p": 2100, "dn_n": 1500}
    r = result(tran_text(code_p=18, code_n=14), dc_text(0, 0, units=units))
    assert r["best_code"] == [22, 18, 26, 14]
    assert r["code_error"] == [4, 0, 12, 0]


def test_swapped_levels_give_a_negative_swing():
    r = result(tran_text(18, 18), dc_text(1700, 1700, hi=-0.43, lo=0.43))
    assert r["swing_vppd"] == [pytest.approx(-0.86)]


def test_two_runs_must_be_one_mismatch_sample():
    r = result(tran_text(18, 18, vdrv=0.87120), dc_text(1700, 1700, vdrv=0.87121))
    assert r["same_sample_uv"] == [pytest.approx(10, abs=0.01)]
    # 100 uV apart on the rail, in either run, or on a tap: not one sample
    for tran, dc in ((tran_text(18, 18, vdrv=0.8713), dc_text(1700, 1700, vdrv=0.8712)),
                     (tran_text(18, 18, vdrv=0.8712), dc_text(1700, 1700, vdrv=0.8713)),
                     (tran_text(18, 18, h2=0.4357), dc_text(1700, 1700)),
                     (tran_text(18, 18), dc_text(1700, 1700, q1=0.2177))):
        with pytest.raises(cal.BadInput, match="not one mismatch sample"):
            result(tran, dc)


def test_bad_inputs_fail():
    with pytest.raises(cal.BadInput, match="not understood"):
        cal.parse("sweep up_p x 50\n")
    with pytest.raises(cal.BadInput, match="not understood"):
        cal.parse("code_p 18\ncode_p 19\n")
    with pytest.raises(cal.BadInput, match="not understood"):
        cal.parse("sweep up_p 3 50\nsweep up_p 3 51\n")
    with pytest.raises(cal.BadInput):
        result(tran_text(18, 18), dc_text(1700, 1700).replace("sweep dn_n 5 ", "sweep dn_n 5x "))
    lacking = "\n".join(line for line in dc_text(1700, 1700).split("\n") if line != "sweep up_n 7 " + str(1700 / 23))
    with pytest.raises(cal.BadInput, match="lacks codes"):
        result(tran_text(18, 18), lacking)
    with pytest.raises(cal.BadInput, match="CAL_DONE"):
        result(tran_text(18, 18, done=0), dc_text(1700, 1700))
    with pytest.raises(cal.BadInput, match="no code_n"):
        result(tran_text(18, 18).replace("code_n 18\n", ""), dc_text(1700, 1700))
    with pytest.raises(cal.BadInput, match="no diff_lo"):
        result(tran_text(18, 18), dc_text(1700, 1700).replace("diff_lo -0.43\n", ""))
    with pytest.raises(cal.BadInput, match="no id_q1"):
        result(tran_text(18, 18), dc_text(1700, 1700).replace("id_q1 0.2178\n", ""))
    with pytest.raises(cal.BadInput, match="out of range"):
        result(tran_text(32, 18), dc_text(1700, 1700))
    with pytest.raises(cal.BadInput, match="out of range"):
        result(tran_text(17.5, 18), dc_text(1700, 1700))
    nan = dc_text(1700, 1700).replace("sweep up_p 0 " + str(1700 / 16), "sweep up_p 0 nan")
    with pytest.raises(cal.BadInput, match="no valid impedance"):
        result(tran_text(18, 18), nan)


def command(tmp_path, tran, dc):
    (tmp_path / "t.out").write_text(tran)
    (tmp_path / "d.out").write_text(dc)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "cal.py"), "t.out", "d.out"], cwd=tmp_path,
                          capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})


def test_the_command_prints_figures_and_fails_on_bad_files(tmp_path):
    done = command(tmp_path, tran_text(20, 18), dc_text(1700, 1700))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.split("\n")
    assert lines.count("code_error = 2") == 2 and lines.count("code_error = 0") == 2
    assert "swing_vppd = 0.86" in lines and lines.count("legs = 34") == 2
    done = command(tmp_path, "garbage here now\n", dc_text(1700, 1700))
    assert done.returncode != 0 and "not understood" in done.stderr
    done = command(tmp_path, tran_text(18, 18), "")
    assert done.returncode != 0 and "no diff_hi" in done.stderr
    # the sweep file given as the calibration file
    done = command(tmp_path, dc_text(1700, 1700) + tran_text(18, 18), dc_text(1700, 1700))
    assert done.returncode != 0


def test_cal_err_fails_the_run_but_keeps_the_figures(tmp_path):
    done = command(tmp_path, tran_text(18, 18, err=1), dc_text(1700, 1700))
    assert done.returncode != 0 and "CAL_ERR" in done.stderr
    assert "cal_err = 1" in done.stdout.split("\n")


def devices(deck):
    """{subcircuit ('' for the top): its device lines in order}, continuations joined, XSPICE left out."""
    joined = []
    for line in deck.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    blocks, name = {"": []}, ""
    for line in joined:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            break
        if word == ".subckt":
            name = line.split()[1]
            blocks[name] = []
        elif word == ".ends":
            name = ""
        elif word and word[0] in "xrcvibml":
            blocks[name].append(line)
    return blocks


def test_the_sweep_deck_holds_the_calibration_decks_devices_first():
    tran, dc = cal.decks("* header\n", "* leaf cells\n")
    tran, dc = devices(tran), devices(dc)
    assert set(tran) <= set(dc)
    for name, lines in tran.items():
        assert dc[name][:len(lines)] == lines, name
    # the output path: missing from the calibration, last in the sweep's tx_analog
    assert [line.split()[0] for line in dc["tx_analog"][len(tran["tx_analog"]):]] == list(cal.OUTPUT_PATH)
    assert len(dc[""]) > len(tran[""])


def test_the_logic_is_held_by_one_pulldown_a_bit():
    cells = cal.parents()
    held = cal.hold_logic(cells)
    assert not [line for line in cells.split("\n") if line.lower().startswith(".include")]
    for name in cal.PARENTS:
        assert cells.count(f".subckt {name} ") == 1
    assert "ALOGIC" in cells and "ALOGIC" not in held
    holds = [line for line in held.split("\n") if line.startswith("AHOLD_")]
    assert len(holds) == 44 and holds[0] == "AHOLD_do43 do43 heltra_hold" and holds[-1] == "AHOLD_do0 do0 heltra_hold"
    with pytest.raises(cal.BadInput, match="one ALOGIC"):
        cal.hold_logic(held)
    with pytest.raises(cal.BadInput, match="44 outputs"):
        cal.hold_logic("ALOGIC [a b c d] [o1 o0] heltra_logic\n")
    with pytest.raises(cal.BadInput, match="lacks the output-path"):
        cal.output_path(cells.replace("XARRN ", "XARRN2 "), keep=True)


def test_a_failed_simulation_is_seen_in_its_log():
    for line in ("Error: no such vector xa.inp", "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
                 "Warning: This VVP simulation has already run and can not be reused",
                 "Unable to open input file heltra_logic.vvp", "tran simulation(s) aborted"):
        assert cal.TROUBLE.search("Note: fine\n" + line + "\n"), line
    for line in ("Note: Source stepping completed", "Note: Transient op finished successfully",
                 "Warning: Dynamic gmin stepping failed", "tran simulation interrupted"):
        assert not cal.TROUBLE.search(line + "\n"), line


def fake_ngspice(logs):
    """A stand-in for cal.ngspice: each call takes the next log text; a log holding
    'Timestep too small' or 'Error' fails the run as cal.ngspice would."""
    calls = []

    def run(folder, name, text):
        log = logs[len(calls)]
        calls.append(text)
        (folder / f"{name}_run.log").write_text(log)
        if cal.TROUBLE.search(log):
            raise cal.BadInput(f"ngspice {name} failed")
        return "cal_done 1\n"
    return run, calls


DECK = f".option reltol=1e-3 {cal.FAST_TRAN}\ntran 1n 30u\n"


def test_transient_runs_once_when_it_goes_through(tmp_path, monkeypatch):
    run, calls = fake_ngspice(["done\n"])
    monkeypatch.setattr(cal, "ngspice", run)
    assert cal.transient(tmp_path, "cal_tran", DECK) == "cal_done 1\ntran_reruns 0\n"
    assert (tmp_path / "cal_tran.out").read_text() == "cal_done 1\ntran_reruns 0\n"
    assert calls == [DECK]


def test_transient_reruns_without_the_fast_options_after_a_step_stop(tmp_path, monkeypatch):
    run, calls = fake_ngspice(["doAnalyses: TRAN:  Timestep too small; time = 1.6e-06\n", "done\n"])
    monkeypatch.setattr(cal, "ngspice", run)
    assert cal.transient(tmp_path, "cal_tran", DECK) == "cal_done 1\ntran_reruns 1\n"
    assert len(calls) == 2 and cal.FAST_TRAN in calls[0] and cal.FAST_TRAN not in calls[1]
    assert "method=trap" not in calls[1] and ".option reltol=1e-3" in calls[1]
    assert (tmp_path / "cal_tran_stopped_run.log").read_text().startswith("doAnalyses")


def test_transient_does_not_rerun_other_failures(tmp_path, monkeypatch):
    run, calls = fake_ngspice(["Error: no such vector\n", "done\n"])
    monkeypatch.setattr(cal, "ngspice", run)
    with pytest.raises(cal.BadInput):
        cal.transient(tmp_path, "cal_tran", DECK)
    assert len(calls) == 1


def test_transient_fails_when_the_rerun_stops_too(tmp_path, monkeypatch):
    stop = "doAnalyses: TRAN:  Timestep too small\n"
    run, calls = fake_ngspice([stop, stop])
    monkeypatch.setattr(cal, "ngspice", run)
    with pytest.raises(cal.BadInput):
        cal.transient(tmp_path, "cal_tran", DECK)
    assert len(calls) == 2


def test_transient_refuses_a_deck_without_the_fast_options(tmp_path, monkeypatch):
    run, calls = fake_ngspice(["done\n"])
    monkeypatch.setattr(cal, "ngspice", run)
    with pytest.raises(cal.BadInput):
        cal.transient(tmp_path, "cal_tran", ".option reltol=1e-3\n")
    assert calls == []


def test_the_calibration_deck_sets_the_fast_options():
    assert cal.FAST_TRAN in (ROOT / "benches" / "cal_tran.sp").read_text()
