"""Tests of the eye, bit-error and power measurement (heltra_py.eye, printed by benches/eye.py) on signals
with known answers."""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from heltra_py import eye, prbs  # noqa: E402

UI = 200e-12
T0 = 1e-9
A = 0.4  # single-ended-equivalent amplitude: differential levels +-A


def info(**changes):
    base = {"ui": UI, "tdata": T0, "nwarm": prbs.WARMUP, "nprbs": prbs.PERIOD, "ntail": prbs.TAIL_BITS}
    return base | changes


def rc_wave(bits, tau_rise, tau_fall, latency=0.0, amp=A, points_per_ui=200):
    """Differential NRZ +-amp through a first-order response, with its own time constant
    for rising and falling transitions, delayed by latency."""
    n = len(bits)
    stop = T0 + (n + 1) * UI
    t = np.linspace(0, stop, int(stop / UI * points_per_ui) + 1)
    v = np.empty_like(t)
    level, begin, start, k = -amp, -amp, 0.0, -1
    for i, time in enumerate(t):
        while k + 1 < n and time >= T0 + latency + (k + 1) * UI:
            k += 1
            target = amp if bits[k] else -amp
            if target != level:
                begin = v[i - 1]  # the transition starts from where the wave is
                level, start = target, T0 + latency + k * UI
        tau = tau_rise if level > 0 else tau_fall
        v[i] = level + (begin - level) * math.exp(-(time - start) / tau)
    return t, v


def whole_bit(t, k):
    """Samples of bit k of the stream, both ends included (a sample at the next bit's
    start still belongs to this bit when the latency is zero)."""
    return (t > T0 + k * UI) & (t <= T0 + (k + 1) * UI + UI / 100)


def waves_of(t, v, p=None):
    return {"time": t, "txp": v / 2, "txn": -v / 2, "ptot": np.full_like(t, 0.010) if p is None else p}


def test_known_eye_first_order():
    bits = prbs.stream()
    tau = UI / 3
    t, v = rc_wave(bits, tau, tau)
    r = eye.measure(waves_of(t, v), info(), bits)
    # with no latency the best sample is the end of the bit, s = UI
    expected = 2 * A * (1 - 2 * math.exp(-UI / tau))
    assert r["eye_height_v"] == pytest.approx(expected, rel=0.01)
    assert r["swing_dc_vppd"] == pytest.approx(2 * A, rel=0.002)
    assert r["eye_ratio"] == pytest.approx(expected / (2 * A), rel=0.01)
    assert r["bit_errors"] == 0


def test_amplitude_scales_height_not_ratio():
    bits = prbs.stream()
    t, v = rc_wave(bits, UI / 4, UI / 4)
    small = eye.measure(waves_of(t, v / 2), info(), bits)
    full = eye.measure(waves_of(t, v), info(), bits)
    assert full["eye_height_v"] == pytest.approx(2 * small["eye_height_v"], rel=1e-6)
    assert full["eye_ratio"] == pytest.approx(small["eye_ratio"], rel=1e-6)


def test_slow_edge_either_way_gives_the_same_eye():
    """Ones limited by a slow rise, or zeros by a slow fall: the worst side is found both ways."""
    bits = prbs.stream()
    fast, slow = UI / 8, UI / 2
    t, v1 = rc_wave(bits, slow, fast)
    t, v2 = rc_wave(bits, fast, slow)
    r1 = eye.measure(waves_of(t, v1), info(), bits)
    r2 = eye.measure(waves_of(t, v2), info(), bits)
    s = UI
    expected = A * (1 - 2 * math.exp(-s / slow)) + A * (1 - 2 * math.exp(-s / fast))
    assert r1["eye_height_v"] == pytest.approx(expected, rel=0.02)
    assert r2["eye_height_v"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("which", ["first", "last"])
def test_single_weak_one_is_found_wherever_it_is(which):
    bits = prbs.stream()
    t, v = rc_wave(bits, UI / 10, UI / 10)
    ones = [k for k in range(prbs.WARMUP, prbs.WARMUP + prbs.PERIOD) if bits[k]]
    k = ones[0] if which == "first" else ones[-1]
    v = v.copy()
    v[whole_bit(t, k)] -= 0.2
    r = eye.measure(waves_of(t, v), info(), bits)
    clean = eye.measure(waves_of(*rc_wave(bits, UI / 10, UI / 10)), info(), bits)
    assert r["eye_height_v"] == pytest.approx(clean["eye_height_v"] - 0.2, abs=0.01)


def test_latency_is_found_and_inverted_output_errs():
    bits = prbs.stream()
    t, v = rc_wave(bits, UI / 5, UI / 5, latency=430e-12)
    r = eye.measure(waves_of(t, v), info(), bits)
    assert r["bit_errors"] == 0
    assert r["eye_ratio"] > 0.8
    with pytest.raises(eye.BadInput, match="not high then low"):
        eye.measure({"time": t, "txp": -v / 2, "txn": v / 2, "ptot": np.zeros_like(t)}, info(), bits)


def test_power_is_averaged_over_the_prbs_period_only():
    bits = prbs.stream()
    t, v = rc_wave(bits, UI / 5, UI / 5)
    lo, hi = T0 + prbs.WARMUP * UI, T0 + (prbs.WARMUP + prbs.PERIOD) * UI
    p = np.where((t >= lo) & (t <= hi), 0.012, 0.100)
    r = eye.measure(waves_of(t, v, p), info(), bits)
    assert r["power_mw"] == pytest.approx(12.0, rel=0.01)
    p2 = np.where((t >= lo) & (t <= (lo + hi) / 2), 0.020, 0.010)
    r2 = eye.measure(waves_of(t, v, p2), info(), bits)
    assert r2["power_mw"] == pytest.approx(15.0, rel=0.02)


def test_missing_and_garbled_inputs_fail(tmp_path):
    script = ROOT / "benches" / "eye.py"
    run = lambda: subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    done = run()
    assert done.returncode != 0 and "eye.info is missing" in done.stderr
    (tmp_path / "eye.info").write_text("ui=2e-10\ntdata=1e-9\nnwarm=16\nnprbs=127\nntail=10\n")
    done = run()
    assert done.returncode != 0 and "eye.dat is missing" in done.stderr
    (tmp_path / "eye.dat").write_text("time txp txn\n0 0 0\n1 0 0\n2 0 0\n")
    done = run()
    assert done.returncode != 0 and "no column ptot" in done.stderr
    (tmp_path / "eye.dat").write_text("time txp txn ptot\n0 0 0 0\n1 0 x 0\n2 0 0 0\n")
    done = run()
    assert done.returncode != 0 and "not numbers" in done.stderr
    (tmp_path / "eye.info").write_text("ui=2e-10\ntdata=oops\n")
    done = run()
    assert done.returncode != 0 and "cannot read" in done.stderr


def test_short_waveform_fails():
    bits = prbs.stream()
    t, v = rc_wave(bits, UI / 5, UI / 5)
    cut = t < T0 + 100 * UI
    with pytest.raises(eye.BadInput):
        eye.measure(waves_of(t[cut], v[cut]), info(), bits)


def test_one_wrong_bit_is_counted_once():
    bits = prbs.stream()
    t, v = rc_wave(bits, UI / 10, UI / 10)
    k = [k for k in range(prbs.WARMUP, prbs.WARMUP + prbs.PERIOD) if bits[k]][5]
    v = v.copy()
    v[whole_bit(t, k)] -= 0.5  # this one lands at -0.1 V
    r = eye.measure(waves_of(t, v), info(), bits)
    assert r["bit_errors"] == 1
    assert r["eye_height_v"] == pytest.approx(-0.1 - (-0.4), abs=0.01)  # min of ones less max of zeros
