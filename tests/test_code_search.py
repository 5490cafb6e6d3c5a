"""Test of the benches' DC code search (benches/code_search.inc) in ngspice, on arrays of
ideal legs whose impedance at every code is known: R_leg / (16 + code) per side."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEARCH = ROOT / "benches" / "code_search.inc"


def deck(r_up, r_dn):
    """Pull-up legs from VDRV to txp and pull-down legs from txn to ground, as behavioural
    conductances of 16 + code legs; the code bits come from sources as in the benches
    (pull-up: level high = bit set, pull-down: level low = bit set)."""
    gu = " + ".join(f"v(eu{k})/1.2*{2 ** (k - 1)}" for k in range(1, 6))
    gd = " + ".join(f"(1.2-v(ed{k}))/1.2*{2 ** (k - 1)}" for k in range(1, 6))
    lines = ["code search test", "VD vdrv 0 0.87", "VIL txp tl 0", "RL tl txn 100",
             f"BU vdrv txp I=(v(vdrv)-v(txp))*(16 + {gu})/{r_up}",
             f"BD txn 0 I=v(txn)*(16 + {gd})/{r_dn}"]
    lines += [f"VEU{k} eu{k} 0 0" for k in range(1, 6)] + [f"VED{k} ed{k} 0 1.2" for k in range(1, 6)]
    lines += [".control", "set cs_su = VEU", "set cs_sd = VED", "set cs_u1 = 1.2", "set cs_u0 = 0",
              "set cs_d1 = 0", "set cs_d0 = 1.2", ".endc", f".include {SEARCH}",
              ".control", 'echo "picks $cs_pu $cs_pd $cs_zu $cs_zd"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def nearest(r_leg):
    z = [r_leg / (16 + c) for c in range(32)]
    code = min(range(32), key=lambda c: (abs(z[c] - 50), c))
    return code, z[code]


@pytest.mark.parametrize("r_up, r_dn", [(1700, 1650), (1690, 1640), (1730, 1660), (2400, 1250), (700, 3000)])
def test_search_finds_the_nearest_code(tmp_path, r_up, r_dn):
    path = tmp_path / "search.sp"
    path.write_text(deck(r_up, r_dn))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.findall(r"^picks (\S+) (\S+) (\S+) (\S+)$", done.stdout, re.MULTILINE)
    assert done.returncode == 0 and len(found) == 1, done.stdout[-2000:] + done.stderr[-2000:]
    pu, pd, zu, zd = found[0]
    (cu, zu_true), (cd, zd_true) = nearest(r_up), nearest(r_dn)
    assert (int(pu), int(pd)) == (cu, cd)
    assert float(zu) == pytest.approx(zu_true, rel=1e-4)
    assert float(zd) == pytest.approx(zd_true, rel=1e-4)


@pytest.mark.parametrize("setting", ["set cs_su = VEU", "set cs_d0 = 1.2"])
def test_a_missing_setting_gives_errors(tmp_path, setting):
    # ngspice goes on after a control-language error, so the error lines are what void the
    # run (the sign-off and benches/model.py fail a run whose log holds them)
    text = deck(1700, 1650)
    assert setting + "\n" in text
    path = tmp_path / "search.sp"
    path.write_text(text.replace(setting + "\n", ""))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert re.search(r"^Error: cs_\w+: no such variable", done.stdout + done.stderr, re.MULTILINE)
