"""Eye height, bit errors and power of a top bench's waves (benches/eye.py prints them).

Inputs, written by a deck in its run folder:
  eye.dat   ngspice wrdata with wr_singlescale and wr_vecnames: columns time, txp,
            txn (pad voltages) and ptot (instantaneous power drawn from VDD and VDDA)
  eye.info  lines name=value written by the deck: ui, tdata (start of the first bit
            after TX_EN), and the bench's bit counts nwarm, nprbs, ntail
and the sent bits (heltra_py.prbs, the functions that made the DIN source).

Definitions:
  differential v(t) = txp - txn; bit k of the stream occupies tdata + [k, k+1) ui at
  DIN, and reaches the pads after the circuit's latency, which is unknown here: the
  sampling instant tdata + k ui + tau is scanned over tau in [0, 1 ns) in steps of
  ui/50. At each tau, over the measured PRBS7 period (the bits after the warm-up),
  eye height = min(v at sent ones) - max(v at sent zeros) and bit errors = samples on
  the wrong side of 0 V. The tau with the largest eye height is taken (a shift by
  whole bits gives PRBS7 against a shifted copy of itself, which errs on about half
  the bits, so it never wins). DC swing = mean v over bits ntail/2 .. ntail-1 of the static
  high tail (shifted by tau) minus the same over the static low tail. eye_ratio = eye height / DC swing.
  power_mw = time average of ptot over the measured PRBS7 period.
A missing or bad input raises BadInput.
"""

import math

import numpy as np

from heltra_py import wrdata

LATENCY_MAX = 1e-9
PHASE_STEPS = 50


class BadInput(Exception):
    pass


def read_info(path):
    if not path.exists():
        raise BadInput(f"{path} is missing")
    info = {}
    for line in path.read_text().split("\n"):
        line = line.strip()
        if not line:
            continue
        name, sep, value = line.partition("=")
        try:
            info[name.strip().lower()] = float(value)
        except ValueError:
            raise BadInput(f"{path}: cannot read the line {line!r}") from None
        if not sep:
            raise BadInput(f"{path}: cannot read the line {line!r}")
    for need in ("ui", "tdata", "nwarm", "nprbs", "ntail"):
        if need not in info or not math.isfinite(info[need]):
            raise BadInput(f"{path} has no {need}")
    if info["ui"] <= 0:
        raise BadInput(f"{path}: ui must be positive")
    return info


def read_waves(path):
    """{name: array} of a wrdata file (heltra_py.wrdata) with time, txp, txn and ptot,
    time increasing."""
    waves = wrdata.read_file(path, ("time", "txp", "txn", "ptot"), error=BadInput)
    if np.any(np.diff(waves["time"]) < 0):
        raise BadInput(f"{path}: time is not increasing")
    return waves


def measure(waves, info, bits):
    ui, t0 = info["ui"], info["tdata"]
    nwarm, nprbs, ntail = int(info["nwarm"]), int(info["nprbs"]), int(info["ntail"])
    if len(bits) < nwarm + nprbs + 2 * ntail:
        raise BadInput("fewer bits sent than the info file says")
    t, v = waves["time"], waves["txp"] - waves["txn"]
    end = t0 + (nwarm + nprbs + 2 * ntail) * ui
    if t[0] > t0 or t[-1] < end:
        raise BadInput(f"the waveform spans {t[0]:g}..{t[-1]:g} s, not the bits' {t0:g}..{end:g} s")
    sent = np.array(bits[nwarm:nwarm + nprbs])
    if sent.min() == sent.max():
        raise BadInput("the measured bits are all equal")
    k = np.arange(nwarm, nwarm + nprbs)
    best = None
    for step in range(int(round(LATENCY_MAX / ui * PHASE_STEPS))):
        tau = step * ui / PHASE_STEPS
        sample = np.interp(t0 + k * ui + tau, t, v)
        height = sample[sent == 1].min() - sample[sent == 0].max()
        errors = int(np.sum((sample > 0) != (sent == 1)))
        if best is None or height > best[0]:
            best = (height, errors, tau)
    height, errors, tau = best

    def plateau(first):
        # tau is the latency plus up to one UI, so the window ends a bit early
        lo, hi = t0 + (first + ntail / 2) * ui, t0 + (first + ntail - 1) * ui
        grid = np.linspace(lo, hi, 50) + tau
        return float(np.mean(np.interp(grid, t, v)))

    vhigh = plateau(nwarm + nprbs)
    vlow = plateau(nwarm + nprbs + ntail)
    swing = vhigh - vlow
    if swing <= 0:
        raise BadInput(f"the static tail is not high then low: {vhigh:.4g} V then {vlow:.4g} V")
    lo, hi = t0 + nwarm * ui, t0 + (nwarm + nprbs) * ui
    inside = (t >= lo) & (t <= hi)
    tt = np.concatenate(([lo], t[inside], [hi]))
    pp = np.interp(tt, t, waves["ptot"])
    power = float(np.trapezoid(pp, tt) / (hi - lo)) if hasattr(np, "trapezoid") else float(np.trapz(pp, tt) / (hi - lo))
    return {"eye_height_v": float(height), "swing_dc_vppd": swing, "eye_ratio": float(height) / swing,
            "bit_errors": errors, "sample_phase_ps": tau * 1e12, "power_mw": power * 1e3}
