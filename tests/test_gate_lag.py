"""Test of the drv bench's gate-net edges and group lags (benches/gate_lag.inc) in ngspice,
on pulse sources whose crossings are known: lag = the difference of their delays (or
widths, for the falling edges alone), 20-80 % edge = 0.6 of the ramp."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAG = ROOT / "benches" / "gate_lag.inc"
NETS = [f"{kind}{out}{g}" for kind in ("pg", "ng") for out in ("p", "n") for g in (0, 2, 5)]
PERIOD, WIDTH, DELAY, RAMP = 400e-12, 180e-12, 100e-12, 40e-12


def deck(shape):
    """shape: {net: (extra delay, extra width, rise ramp, fall ramp)} in seconds; others plain."""
    lines = ["gate lag test"]
    for net in NETS:
        dt, dw, tr, tf = shape.get(net, (0.0, 0.0, RAMP, RAMP))
        lines.append(f"V{net} {net} 0 PULSE(0 1.2 {DELAY + dt:.4e} {tr:.4e} {tf:.4e} {WIDTH + dw:.4e} {PERIOD:.4e})")
    lines += [".control", "tran 1p 3n 0 1p", "set v20 = 0.24", "set v50 = 0.6", "set v80 = 0.96", ".endc",
              f".include {LAG}", ".control", 'echo "result $&epg $&eng $&lpg $&lng"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(tmp_path, shape):
    path = tmp_path / "lag.sp"
    path.write_text(deck(shape))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done, done.stdout + done.stderr


def figures(tmp_path, shape):
    done, log = run(tmp_path, shape)
    found = re.findall(r"^result (\S+) (\S+) (\S+) (\S+)$", log, re.MULTILINE)
    assert done.returncode == 0 and len(found) == 1 and "failed" not in log, log[-3000:]
    return [float(x) * 1e12 for x in found[0]]


def lag_cases():
    """Each code group's net of each kind and output, late or early (the mark is group 5's
    own crossing, so a late group 5 is a lag too), with a smaller lag elsewhere on the same
    kind; then the base group late, and late on its falling edges alone."""
    cases = []
    for i, net in enumerate(n for n in NETS if not n.endswith("0")):
        big = (15e-12 if i % 2 else -15e-12)
        other = next(n for n in NETS if n[:2] == net[:2] and n != net and not n.endswith("0"))
        shape = {net: (big, 0, RAMP, RAMP), other: (5e-12, 0, RAMP, RAMP)}
        lags = (15, 0) if net.startswith("pg") else (0, 15)
        cases.append((shape, *lags))
    for i, net in enumerate(("pgp0", "pgn0", "ngp0", "ngn0")):
        lags = (10 + i, 0) if net.startswith("pg") else (0, 10 + i)
        cases.append(({net: ((10 + i) * 1e-12, 0, RAMP, RAMP)}, *lags))
    cases.append(({"ngn0": (0, 20e-12, RAMP, RAMP)}, 0, 20))
    return cases


# the largest lag is picked wherever it sits, and PG and NG are kept apart
@pytest.mark.parametrize("shape, lag_pg, lag_ng", lag_cases())
def test_lags(tmp_path, shape, lag_pg, lag_ng):
    epg, eng, lpg, lng = figures(tmp_path, shape)
    assert lpg == pytest.approx(lag_pg, abs=0.2)
    assert lng == pytest.approx(lag_ng, abs=0.2)
    assert epg == pytest.approx(0.6 * RAMP * 1e12, abs=0.2)
    assert eng == pytest.approx(0.6 * RAMP * 1e12, abs=0.2)


def edge_cases():
    """Each 16-leg group's net (0 and 5) with a slow rise, then with a slow fall (the
    other ramp plain); code group 2's slow edges count for no edge."""
    cases = []
    for net in (n for n in NETS if not n.endswith("2")):
        for slow in ("rise", "fall"):
            ramps = (60e-12, RAMP) if slow == "rise" else (RAMP, 60e-12)
            edges = (36, 24) if net.startswith("pg") else (24, 36)
            cases.append(({net: (0, 0, *ramps)}, *edges))
    cases.append(({"pgp2": (0, 0, 90e-12, 90e-12), "ngn2": (0, 0, 90e-12, 90e-12)}, 24, 24))
    return cases


@pytest.mark.parametrize("shape, edge_pg, edge_ng", edge_cases())
def test_edges(tmp_path, shape, edge_pg, edge_ng):
    epg, eng, _, _ = figures(tmp_path, shape)
    assert epg == pytest.approx(edge_pg, abs=0.2)
    assert eng == pytest.approx(edge_ng, abs=0.2)


def test_a_net_that_never_switches_fails(tmp_path):
    lines = deck({}).replace(f"Vpgp2 pgp2 0 PULSE(0 1.2 {DELAY:.4e} {RAMP:.4e} {RAMP:.4e} {WIDTH:.4e} {PERIOD:.4e})",
                             "Vpgp2 pgp2 0 0")
    assert "Vpgp2 pgp2 0 0\n" in lines
    path = tmp_path / "lag.sp"
    path.write_text(lines)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    # a failed measure, which voids a sign-off run
    assert "failed" in done.stdout + done.stderr
