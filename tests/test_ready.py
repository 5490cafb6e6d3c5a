"""Tests of benches/ready.py, the readiness-window bench's figures, on files with known answers."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ready  # noqa: E402

ARRAYS = ("up_p", "dn_n")


def tran_facts(done=1, err=0, code_p=18, code_n=18):
    return {"cal_done": done, "cal_err": err, "code_p": code_p, "code_n": code_n}


def best(up_p=18, dn_n=18):
    return {"up_p": up_p, "dn_n": dn_n}


# ---- wrong_code: the figure ----
def test_codes_on_best_give_0():
    assert ready.wrong_code(tran_facts(), best()) == 0


def test_off_by_one_gives_0_both_ways_both_codes():
    for code_p, code_n in ((19, 18), (17, 18), (18, 19), (18, 17)):
        assert ready.wrong_code(tran_facts(code_p=code_p, code_n=code_n), best()) == 0


def test_off_by_two_gives_1_on_either_code_in_either_direction():
    # the pull-up code off, the pull-down right, and the reverse; above and below
    for code_p, code_n in ((20, 18), (16, 18), (18, 20), (18, 16)):
        assert ready.wrong_code(tran_facts(code_p=code_p, code_n=code_n), best()) == 1


def test_each_array_is_checked():
    # one array's best code two away from the calibrated code is enough
    for array in ARRAYS:
        table = best()
        table[array] = 20
        assert ready.wrong_code(tran_facts(), table) == 1, array


def test_pull_up_code_is_held_against_pull_up_arrays_only():
    # code_p 10 and code_n 20 on arrays whose best codes are 10 and 20: right;
    # the same codes exchanged: wrong
    table = best(up_p=10, dn_n=20)
    assert ready.wrong_code(tran_facts(code_p=10, code_n=20), table) == 0
    assert ready.wrong_code(tran_facts(code_p=20, code_n=10), table) == 1


def test_cal_err_gives_0_even_with_wrong_codes():
    assert ready.wrong_code(tran_facts(err=1, code_p=5), best()) == 0
    assert ready.wrong_code(tran_facts(done=0, err=1, code_p=0, code_n=0), best()) == 0


def test_neither_done_nor_err_fails():
    with pytest.raises(ready.BadInput):
        ready.wrong_code(tran_facts(done=0, err=0), best())


def test_missing_fact_or_array_fails():
    facts = tran_facts()
    del facts["code_n"]
    with pytest.raises(ready.BadInput):
        ready.wrong_code(facts, best())
    table = best()
    del table["dn_n"]
    with pytest.raises(ready.BadInput):
        ready.wrong_code(tran_facts(), table)


# ---- window_foot: the lowest VDDA from which readiness B is right ----
def find_text(flip_straight, flip_swapped, top=2.0, foot=1.7, step=0.01, vdd=1.2):
    """Straight decision high above flip_straight, swapped low above flip_swapped; the
    input difference 0.1 V a volt of VDDA from each flip (positive straight)."""
    lines = [f"vdd {vdd}"]
    n = round((top - foot) / step) + 1
    for swap, flip in ((0, flip_straight), (1, flip_swapped)):
        for k in range(n):
            vdda = round(top - k * step, 6)
            right = vdda > flip
            cmp = (vdd if right else 0.0) if swap == 0 else (0.0 if right else vdd)
            vin = 0.1 * (vdda - flip) * (1 if swap == 0 else -1)
            lines.append(f"find {swap} {vdda} {cmp} {0.8 + 0.05 * (vdda - 1.7)} {vin:.6g}")
    return "\n".join(lines) + "\n"


def test_foot_is_the_later_of_the_two_flips_in_either_order():
    for flips in ((1.835, 1.855), (1.855, 1.835)):
        vdda, vdrv = ready.window_foot(*ready.parse_find(find_text(*flips)))
        assert vdda == pytest.approx(1.86)
        assert vdrv == pytest.approx(0.8 + 0.05 * 0.16)


def test_foot_counts_from_the_top_down():
    # right again at the bottom (a dead comparator's output) does not move the foot
    text = find_text(1.835, 1.835).replace("find 0 1.7 0.0", "find 0 1.7 1.2").replace(
        "find 1 1.7 1.2", "find 1 1.7 0.0")
    vdda, _ = ready.window_foot(*ready.parse_find(text))
    assert vdda == pytest.approx(1.84)


def test_margin_moves_the_foot_up_by_its_input_in_either_order():
    # 2 mV at 0.1 V/V is 20 mV of VDDA above the later flip: 1.855 + 0.02 -> 1.88
    for flips in ((1.835, 1.855), (1.855, 1.835)):
        vdda, _ = ready.window_foot(*ready.parse_find(find_text(*flips)), margin=2e-3)
        assert vdda == pytest.approx(1.88)


def test_margin_is_checked_on_the_input_not_only_the_decision():
    # the decisions right from 1.84 but the input stays under 2 mV up to 1.95 in the
    # swapped sweep: the foot with the margin is 1.96
    text = find_text(1.835, 1.835)
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if words[:2] == ["find", "1"] and float(words[2]) < 1.955:
            words[5] = "-0.001"
            line = " ".join(words)
        lines.append(line)
    vdda, _ = ready.window_foot(*ready.parse_find("\n".join(lines)), margin=2e-3)
    assert vdda == pytest.approx(1.96)


def test_foot_outside_the_sweep_fails():
    with pytest.raises(ready.BadInput):      # wrong at the top
        ready.window_foot(*ready.parse_find(find_text(2.05, 1.8)))
    with pytest.raises(ready.BadInput):      # right down to the foot
        ready.window_foot(*ready.parse_find(find_text(1.6, 1.6)))


def test_garbled_or_short_find_file_fails():
    good = find_text(1.835, 1.855)
    for bad in (good.replace("find 1 1.9 ", "find 1 1.9x "),     # a garbled number
                good.replace("find 0 1.9 1.2 ", "find 0 1.9 1.2 nan "),   # a column too many
                good.replace("vdd 1.2\n", ""),                   # no vdd line
                "\n".join(good.split("\n")[:-5]) + "\n",         # swapped sweep cut short
                good + "hello\n"):
        with pytest.raises(ready.BadInput):
            ready.window_foot(*ready.parse_find(bad))


# ---- on_ramp: the search ran on the slow ramp ----
def test_on_ramp_known_answers():
    assert ready.on_ramp(1.9, 13.6) == 1
    assert ready.on_ramp(29.1, 40.3) == 0      # a second readiness try
    assert ready.on_ramp(1.9, 14.6) == 0       # CAL_DONE after the ramp ended
    assert ready.on_ramp(-1, -1) == 0          # never started
    assert ready.on_ramp(1.9, -1) == 0         # started, never done (CAL_ERR alone)


# ---- the whole script on files ----
TRAN = ("cal_done 1\ncal_err 0\ncode_p CP\ncode_n CN\nq_up 73\nq_dn 75\nt_done_us 13.6\n"
        "t_step1_us 1.9\nvdda_step1_v 1.845\nvdrv_step1_v 0.836\nvdda_end_v 3.3\n")


def dc_text(best_up=18, best_dn=18):
    lines = ["vdda_v 3.3"]
    for array, centre in (("up_p", best_up), ("dn_n", best_dn)):
        for code in range(32):
            lines.append(f"sweep {array} {code} {50.0 + 1.5 * (centre - code)}")
    return "\n".join(lines) + "\n"


def run_files(tmp_path, tran, dc, find=None):
    (tmp_path / "f.out").write_text(find if find is not None else find_text(1.835, 1.855))
    (tmp_path / "t.out").write_text(tran)
    (tmp_path / "d.out").write_text(dc)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ready.py"), "f.out", "t.out", "d.out"],
                          capture_output=True, text=True, cwd=tmp_path, timeout=60,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})


def figure(out, name):
    values = [line.split(" = ")[1] for line in out.split("\n") if line.startswith(name + " = ")]
    assert len(values) == 1, out
    return float(values[0])


def test_script_off_by_two_prints_1(tmp_path):
    r = run_files(tmp_path, TRAN.replace("CP", "20").replace("CN", "18"), dc_text())
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "wrong_code") == 1
    assert figure(r.stdout, "vdda_ready_v") == pytest.approx(1.86)
    # the margin at 0.1 V/V above the swapped flip at 1.855, up to the 10 mV grid
    assert figure(r.stdout, "vdda_release_v") == pytest.approx(
        math.ceil((1.855 + ready.MARGIN / 0.1) / 0.01 - 1e-9) * 0.01)
    assert figure(r.stdout, "on_ramp") == 1


def test_script_off_by_one_prints_0(tmp_path):
    r = run_files(tmp_path, TRAN.replace("CP", "18").replace("CN", "17"), dc_text())
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "wrong_code") == 0


def test_script_picks_best_from_the_sweep(tmp_path):
    # the same codes against sweeps centred two codes away, either array: wrong
    for centres in ((18, 16), (20, 18)):
        r = run_files(tmp_path, TRAN.replace("CP", "18").replace("CN", "18"), dc_text(*centres))
        assert r.returncode == 0, r.stderr
        assert figure(r.stdout, "wrong_code") == 1
        assert (figure(r.stdout, "best_code_p"), figure(r.stdout, "best_code_n")) == centres


def test_script_cal_err_prints_0(tmp_path):
    tran = TRAN.replace("CP", "3").replace("CN", "30").replace("cal_err 0", "cal_err 1")
    r = run_files(tmp_path, tran, dc_text())
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "wrong_code") == 0


def test_script_missing_or_garbled_files_fail(tmp_path):
    tran = TRAN.replace("CP", "18").replace("CN", "18")
    cases = [(tran.replace("vdda_step1_v 1.845\n", ""), dc_text()),     # a fact missing
             (tran.replace("code_n 18", "code_n 1x8"), dc_text()),       # garbled
             (tran, dc_text().replace("sweep dn_n 7 ", "sweep dn_n 7x ")),
             (tran, "\n".join(dc_text().split("\n")[:-20]) + "\n"),       # sweep cut short
             (tran, dc_text().replace("vdda_v 3.3\n", "")),                # no VDDA line
             (tran, dc_text() + "sweep dn_p 3 50.0\n"),                    # an array not swept
             (tran.replace("cal_done 1", "cal_done 0"), dc_text())]      # neither done nor err
    for t, d in cases:
        r = run_files(tmp_path, t, d)
        assert r.returncode != 0, (t, r.stdout)
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "ready.py"), "f.out", "none.out", "d.out"],
                       capture_output=True, text=True, cwd=tmp_path, timeout=60,
                       env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert r.returncode != 0


# ---- the best code of a sweep window ----
def window(lo, hi, centre):
    return {code: 50.0 + 1.5 * (centre - code) for code in range(lo, hi + 1)}


def test_window_best_known_answers():
    assert ready.window_best(window(14, 22, 18)) == 18
    assert ready.window_best(window(14, 22, 15)) == 15
    # a tie (49.25 and 50.75 ohm) goes to the lower code
    table = window(14, 22, 18)
    table = {code: 50.0 + 1.5 * (17.5 - code) for code in table}
    assert ready.window_best(table) == 17


def test_window_best_at_an_inner_edge_fails_either_side():
    for centre in (14, 22, 12, 25):
        with pytest.raises(ready.BadInput):
            ready.window_best(window(14, 22, centre))


def test_window_best_at_a_range_end_stands():
    assert ready.window_best(window(0, 4, -2)) == 0
    assert ready.window_best(window(27, 31, 33)) == 31


def test_window_must_fall_with_code_and_be_contiguous():
    table = window(14, 22, 18)
    table[20], table[21] = table[21], table[20]
    with pytest.raises(ready.BadInput):
        ready.window_best(table)
    table = window(14, 22, 18)
    del table[16]
    with pytest.raises(ready.BadInput):
        ready.window_best(table)
    with pytest.raises(ready.BadInput):
        ready.window_best(window(14, 15, 14))
    table = window(14, 22, 18)
    table[15] = float("nan")
    with pytest.raises(ready.BadInput):
        ready.window_best(table)


def test_windows_clip_to_the_code_range():
    assert ready.windows({"code_p": 18, "code_n": 2}) == ".csparam up_lo=14 up_hi=22 dn_lo=0 dn_hi=6\n"
    assert ready.windows({"code_p": 30, "code_n": 27}) == ".csparam up_lo=26 up_hi=31 dn_lo=23 dn_hi=31\n"


def test_script_window_sweep_gives_the_same_pick(tmp_path):
    lines = ["vdda_v 3.3"]
    for array, centre in (("up_p", 19), ("dn_n", 17)):
        for code in range(14, 23):
            lines.append(f"sweep {array} {code} {50.0 + 1.5 * (centre - code)}")
    r = run_files(tmp_path, TRAN.replace("CP", "18").replace("CN", "18"), "\n".join(lines) + "\n")
    assert r.returncode == 0, r.stderr
    assert (figure(r.stdout, "best_code_p"), figure(r.stdout, "best_code_n")) == (19, 17)
    assert figure(r.stdout, "wrong_code") == 0
