"""Heltra model: impedance against code, DC swing, PRBS7 eye, supply-ripple jitter, noise.

The equations of the technique are those of the lecture notes "High-swing VM output
driver". The notes carry no numbered sections; they are cited below by the part that
holds the equation: section R_T (R_T = R_mos + R_p with R_p >> R_mos, and
R_T = (R_mos + R_poly) / N for N legs in parallel), section Trim (N at the typical
corner, M > N legs at the slow corner), section Levels (V_op = 3/4 V_DD,Tx,
V_on = 1/4 V_DD,Tx with the off side open, and V_op - V_on). Every parameter comes
from a block simulation that benches/model.py makes at the same corner and writes to
model_params.json; the deck that measured it is named beside its use.

ngspice has no periodic noise analysis and its devices are silent in transient: every
noise figure here is an estimate from .noise in a static state, and is named "est".
"""

import json
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from heltra_py import eye as eye_measure  # noqa: E402
from heltra_py import prbs  # noqa: E402

TARGET_OHM = 50.0          # per side (Heltra specification, section The product)
BASE_LEGS = 16             # legs always on; code 0..31 adds one leg a step (Heltra architecture, section Blocks)
CODES = range(32)
R_LOAD = 100.0             # differential termination
R_REF = 150.0              # the calibration's reference resistor (Heltra architecture, section Top-level ports)
C_PAD = 0.5e-12            # pad load per output (Heltra specification, section Conditions and binding rows)
C_PAD_WIRE = 10e-15        # pad routing wire load per output (analog/tx_analog.sp, XCPP/XCPN)
K_BOLTZMANN = 1.380649e-23

# keys of model_params.json (written by benches/model.py) and their shapes
SCALARS = ("temp_c", "vdd_v", "vdrv_v", "c_array_f", "c_array_wire_f", "edge_s", "skew_rise_s", "skew_fall_s",
           "delay_rise_s", "delay_fall_s", "k_vdd_s_per_v", "k_vdrv_s_per_v",
           "cmp_noise_vrms", "out_noise_vrms", "out_noise_band_hz")
CURVES = {"leg_up": ("v", "r_leg", "r_sw", "r_poly"), "leg_dn": ("v", "r_leg", "r_sw", "r_poly"),
          "zout": ("f", "re", "im"), "psrr": ("f", "re", "im")}


class BadParams(Exception):
    pass


# parameters
def check_params(params):
    """The parameters as a dict of floats and numpy curves; raises BadParams on any fault."""
    if not isinstance(params, dict):
        raise BadParams("the parameters are not a table of names")
    out = {}
    for key in SCALARS:
        if key not in params:
            raise BadParams(f"the parameters lack {key}")
        try:
            value = float(params[key])
        except (TypeError, ValueError):
            raise BadParams(f"{key} is not a number: {params[key]!r}") from None
        if not math.isfinite(value):
            raise BadParams(f"{key} is not finite")
        out[key] = value
    for key in ("vdrv_v", "c_array_f", "edge_s", "out_noise_band_hz"):
        if out[key] <= 0:
            raise BadParams(f"{key} must be positive, not {out[key]}")
    for key, columns in CURVES.items():
        table = params.get(key)
        if not isinstance(table, dict):
            raise BadParams(f"the parameters lack the curve {key}")
        curve = {}
        for col in columns:
            try:
                curve[col] = np.asarray(table[col], dtype=float)
            except KeyError:
                raise BadParams(f"the curve {key} lacks {col}") from None
            except (TypeError, ValueError):
                raise BadParams(f"the curve {key}.{col} is not numbers") from None
            if curve[col].ndim != 1 or len(curve[col]) < 3 or not np.all(np.isfinite(curve[col])):
                raise BadParams(f"the curve {key}.{col} is short or not finite")
        if len({len(c) for c in curve.values()}) != 1:
            raise BadParams(f"the curve {key} has columns of unequal length")
        x = curve[columns[0]]
        if np.any(np.diff(x) <= 0):
            raise BadParams(f"the curve {key} is not increasing in {columns[0]}")
        out[key] = curve
    for kind in ("leg_up", "leg_dn"):
        if np.any(out[kind]["r_leg"] <= 0):
            raise BadParams(f"{kind} has a non-positive leg resistance")
    if out["zout"]["f"][0] <= 0 or out["psrr"]["f"][0] <= 0:
        raise BadParams("the frequency curves must start above 0 Hz")
    if "corner" in params:
        out["corner"] = str(params["corner"])
    return out


def load_params(path):
    """model_params.json -> checked parameters; a missing or garbled file or key raises BadParams."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BadParams(f"{path}: {error}") from None
    try:
        raw = json.loads(text)
    except json.JSONDecodeError as error:
        raise BadParams(f"{path} is not JSON: {error}") from None
    return check_params(raw)


# legs and arrays
def leg_parts(params, kind, v_across):
    """Unit leg at the voltage v_across across it (pull-up: VDRV - V(pad); pull-down: V(pad)):
    (R_leg, R_switch, R_rppd), interpolated in the leg sweep (benches/model.py, deck legs).
    Lecture notes, section R_T: R_T = R_mos + R_p, the poly resistor taking most of it."""
    curve = params[f"leg_{kind}"]
    v = curve["v"]
    if not v[0] <= v_across <= v[-1]:
        raise ValueError(f"{v_across:.3f} V across the {kind} leg is outside the sweep {v[0]:.3f}..{v[-1]:.3f} V")
    return tuple(float(np.interp(v_across, v, curve[c])) for c in ("r_leg", "r_sw", "r_poly"))


def array_impedance(r_leg, code):
    """Lecture notes, section R_T: R_T = (R_mos + R_poly) / N, with N = 16 + code enabled legs."""
    return r_leg / (BASE_LEGS + np.asarray(code))


def impedance_error_pct(r_leg, code):
    """Percent from 50 ohm of the array at code (a positive error is too high an impedance)."""
    return 100.0 * (array_impedance(r_leg, code) - TARGET_OHM) / TARGET_OHM


def best_code(r_leg):
    """Lecture notes, section Trim: the number of legs that puts the array nearest 50 ohm
    (M > N at the slow corner). A tie goes to the lower code."""
    return min(CODES, key=lambda c: (abs(float(array_impedance(r_leg, c)) - TARGET_OHM), c))


def code_step_pct(code):
    """One code step changes the impedance by Z(c)/Z(c+1) - 1 = 1/(16 + c)."""
    return 100.0 / (BASE_LEGS + np.asarray(code))


# DC levels
def dc_levels(vdrv, z_up, z_dn, r_load=R_LOAD):
    """Lecture notes, section Levels (R_up || R_dn -> the off side open): one pull-up,
    the load and one pull-down in series from VDRV: I = VDRV / (Z_up + R_load + Z_dn),
    V_high = VDRV - I Z_up, V_low = I Z_dn, Vdiff = I R_load, swing = 2 Vdiff (pp)."""
    current = vdrv / (z_up + r_load + z_dn)
    return {"i_a": current, "v_high": vdrv - current * z_up, "v_low": current * z_dn,
            "vdiff": current * r_load, "swing_vppd": 2.0 * current * r_load}


def operating_point(params, codes=None):
    """Codes, impedances and levels solved together: R_leg depends on the driven level,
    which depends on the impedances. codes = (up, dn) holds the codes; None picks the
    best code of each array at its own driven level."""
    vdrv = params["vdrv_v"]
    v_high, v_low = 0.75 * vdrv, 0.25 * vdrv     # lecture notes, section Levels: 3/4, 1/4 VDRV
    for _ in range(20):
        r_up = leg_parts(params, "up", vdrv - v_high)
        r_dn = leg_parts(params, "dn", v_low)
        code_up = best_code(r_up[0]) if codes is None else codes[0]
        code_dn = best_code(r_dn[0]) if codes is None else codes[1]
        z_up = float(array_impedance(r_up[0], code_up))
        z_dn = float(array_impedance(r_dn[0], code_dn))
        dc = dc_levels(vdrv, z_up, z_dn)
        moved = abs(dc["v_high"] - v_high) + abs(dc["v_low"] - v_low)
        v_high, v_low = dc["v_high"], dc["v_low"]
        if moved < 1e-7:
            break
    return {"code_up": code_up, "code_dn": code_dn, "z_up": z_up, "z_dn": z_dn,
            "r_leg_up": r_up[0], "r_leg_dn": r_dn[0], "r_sw_up": r_up[1], "r_sw_dn": r_dn[1],
            "r_poly_up": r_up[2], "r_poly_dn": r_dn[2], **dc}


# transient
def ramp(t, t0, rise):
    """A linear transition from 0 to 1 over [t0, t0 + rise]."""
    if rise <= 0:
        return (t >= t0).astype(float)
    return np.clip((t - t0) / rise, 0.0, 1.0)


def ramp_response(t, t0, rise, tau):
    """The response of a single pole (time constant tau, unit DC gain) to ramp(t, t0, rise)."""
    x = t - t0
    out = np.zeros_like(t)
    if rise <= 0:
        on = x >= 0
        out[on] = 1.0 - np.exp(-x[on] / tau)
        return out
    mid = (x >= 0) & (x < rise)
    out[mid] = (x[mid] - tau * (1.0 - np.exp(-x[mid] / tau))) / rise
    late = x >= rise
    out[late] = 1.0 - tau / rise * (np.exp(-(x[late] - rise) / tau) - np.exp(-x[late] / tau))
    return out


def edges(bits, ui, t_start, delay_rise, delay_fall, skew_rise=0.0, skew_fall=0.0):
    """(time, +1 or -1) of each data transition at one side's source: a data edge at bit
    k reaches it at t_start + k ui + the delay of rising or falling data (DIN to the
    differential crossing, deck predriver), plus that edge's skew. The data is 0 before
    the first bit."""
    out, level = [], 0
    for k, bit in enumerate(bits):
        if bit != level:
            rising = bit == 1
            delay = (delay_rise + skew_rise) if rising else (delay_fall + skew_fall)
            out.append((t_start + k * ui + delay, 1 if rising else -1))
            level = bit
    return out


def common_skew(params):
    """The TXN-TXP timing offset of the sources: the mean of the skews measured at
    rising and at falling data (deck predriver, each output's mid-level crossing).
    Their difference, the same sign for both outputs (the rising pad crosses mid level
    earlier than the falling one: +10/-11 ps at tt, +21/-28 ps at ss_hot, model bench),
    is not a timing offset of the sources: applied as one (TXN's pull-up still on while
    TXP's comes on) it drew about twice the transistors' VDRV ripple at ss_cold and
    ss_hot (57-59 mVpp against 26-30 mVpp) and put the model's eye 6.5 % under the
    transistors' there. The pull-up leg conducts only in the lowest ~0.4 V of its
    gate's 1.2 V swing (its VSG is VDRV), so the pads' rise and fall differ in shape
    more than in time. It stays in the parameters file and is printed."""
    return 0.5 * (params["skew_rise_s"] + params["skew_fall_s"])


def side_waves(t, bits, ui, t_start, params, op):
    """Differential and common-mode response of the two outputs, normalised (0..1 per side).

    The output network per side (lecture notes, section Levels): a Thevenin source that
    switches between VDRV through Z_up and ground through Z_dn, the pad and the array's
    capacitance C = C_pad + C_wire + C_array to ground at each pad, 100 ohm between the
    pads. With Z_s = (Z_up + Z_dn) / 2 as the source resistance in both states (the
    codes hold them within a step of each other):
      differential  tau_d = C / (1/Z_s + 2/R_load)   common mode  tau_c = Z_s C
    The source's transition is a ramp of 0-100 % duration edge_20_80 / 0.6 (the
    predriver's leg-gate edge, benches/model.py deck predriver). TXN's source switches
    common_skew after TXP's (deck predriver). Superposition of ramp responses over the bits."""
    c_node = C_PAD + C_PAD_WIRE + params["c_array_f"]
    z_s = 0.5 * (op["z_up"] + op["z_dn"])
    tau_d = c_node / (1.0 / z_s + 2.0 / R_LOAD)
    tau_c = z_s * c_node
    rise = params["edge_s"] / 0.6
    d_r, d_f = params["delay_rise_s"], params["delay_fall_s"]
    p_edges = edges(bits, ui, t_start, d_r, d_f)
    # TXN's source moves the other way at the same data edge, skew later
    skew = common_skew(params)
    n_edges = [(te, -s) for te, s in edges(bits, ui, t_start, d_r, d_f, skew, skew)]
    # from data 0: s_p = 0, s_n = 1, so d = s_p - s_n = -1 and c = (s_p + s_n) / 2 = 1/2
    src_p = np.zeros_like(t)
    src_n = np.ones_like(t)
    d = np.full_like(t, -1.0)
    c = np.full_like(t, 0.5)
    for te, s in p_edges:
        src_p += s * ramp(t, te, rise)
        d += s * ramp_response(t, te, rise, tau_d)
        c += 0.5 * s * ramp_response(t, te, rise, tau_c)
    for te, s in n_edges:
        src_n += s * ramp(t, te, rise)
        d -= s * ramp_response(t, te, rise, tau_d)
        c += 0.5 * s * ramp_response(t, te, rise, tau_c)
    return {"d": d, "c": c, "src_p": src_p, "src_n": src_n, "tau_d": tau_d, "tau_c": tau_c}


def zout_at(params, f):
    """The regulator's output impedance at frequencies f (Hz), from the measured curve
    (deck regulator): magnitude interpolated in log-log, phase in log f; held at the
    ends of the measured range."""
    return _complex_curve(params["zout"], f)


def psrr_gain_at(params, f):
    """v(VDRV)/v(VDD) at f, from the measured curve (deck regulator)."""
    return _complex_curve(params["psrr"], f)


def _complex_curve(curve, f):
    fm = curve["f"]
    z = curve["re"] + 1j * curve["im"]
    mag = np.abs(z)
    if np.any(mag <= 0):
        raise BadParams("a measured transfer curve passes through zero")
    phase = np.unwrap(np.angle(z))
    lf = np.log(np.clip(np.asarray(f, dtype=float), fm[0], fm[-1]))
    m = np.exp(np.interp(lf, np.log(fm), np.log(mag)))
    p = np.interp(lf, np.log(fm), phase)
    return m * np.exp(1j * p)


def vdrv_ripple(t, i_drawn, params, pad=2e-6):
    """VDRV deviation from the current drawn beyond its value at t[0]: the switching
    current through the regulator's output impedance, dV = -Zout(f) I(f), by FFT over
    the record zero-padded to pad seconds (the regulator's loop settles well within it;
    the current returns to its static value in the static state at the record's end)."""
    dt = t[1] - t[0]
    n = 1 << int(math.ceil(math.log2(max(len(t), pad / dt))))
    di = np.zeros(n)
    di[:len(t)] = i_drawn - i_drawn[0]
    # after the record the current stays at its last value less the start's (zero when static)
    di[len(t):] = di[len(t) - 1]
    f = np.fft.rfftfreq(n, dt)
    spec = np.fft.rfft(di)
    z = zout_at(params, np.maximum(f, 1.0))
    dv = -np.fft.irfft(spec * z, n)
    return dv[:len(t)]


def model_waves(params, ui, bits, nwarm, nprbs, ntail, op=None, t_start=0.4e-9, points_per_ui=100):
    """Pad voltages of the model over the bits (warm-up, PRBS7, static tail), and the
    VDRV ripple. The levels: V = V_low + (V_high - V_low) y with y the normalised
    response of each side; the supply current is the pull-up's, (VDRV - V) / Z_up,
    weighted by its source's share of the transition; the ripple it makes through
    Zout scales the levels: V (1 + dVDRV / VDRV) (the network is linear in VDRV)."""
    op = op or operating_point(params)
    nbits = nwarm + nprbs + 2 * ntail
    stop = t_start + (nbits + 6) * ui
    t = np.arange(0.0, stop, ui / points_per_ui)
    w = side_waves(t, bits[:nbits], ui, t_start, params, op)
    yp = w["c"] + 0.5 * w["d"]
    yn = w["c"] - 0.5 * w["d"]
    vh, vl, vdrv = op["v_high"], op["v_low"], params["vdrv_v"]
    vp = vl + (vh - vl) * yp
    vn = vl + (vh - vl) * yn
    i_drawn = (np.clip(w["src_p"], 0, 1) * (vdrv - vp) + np.clip(w["src_n"], 0, 1) * (vdrv - vn)) / op["z_up"]
    dv = vdrv_ripple(t, i_drawn, params)
    scale = 1.0 + dv / vdrv
    return {"time": t, "txp": vp * scale, "txn": vn * scale, "ptot": np.zeros_like(t),
            "dvdrv": dv, "i_drawn": i_drawn, "tau_d": w["tau_d"]}


def eye(params, ui, bits=None, nwarm=prbs.WARMUP, nprbs=prbs.PERIOD, ntail=4, op=None):
    """PRBS7 eye height (V) at the best sampling phase, with heltra_py.eye's definition (the top benches')
    (min over ones - max over zeros), the DC swing, the eye ratio and the VDRV ripple
    (mV pp over the PRBS7 period)."""
    if bits is None:
        bits = prbs.prbs7(nwarm + nprbs) + [1] * ntail + [0] * ntail
    op = op or operating_point(params)
    t_start = 0.4e-9
    w = model_waves(params, ui, bits, nwarm, nprbs, ntail, op=op, t_start=t_start)
    info = {"ui": ui, "tdata": t_start, "nwarm": nwarm, "nprbs": nprbs, "ntail": ntail}
    r = eye_measure.measure(w, info, bits)
    window = (w["time"] >= t_start + nwarm * ui) & (w["time"] <= t_start + (nwarm + nprbs) * ui)
    ripple = float(np.ptp(w["dvdrv"][window]))
    return {"eye_v": r["eye_height_v"], "swing_dc_vppd": op["swing_vppd"],
            "eye_ratio": r["eye_height_v"] / op["swing_vppd"], "bit_errors": r["bit_errors"],
            "ripple_vpp": ripple, "tau_d": w["tau_d"]}


# jitter and noise
def ripple_jitter_ps_per_mv(params, f):
    """Jitter (ps peak-to-peak) per mV of VDD ripple at frequency f: the ripple moves the
    predrivers' delay directly (k_vdd, s/V) and through VDRV (k_vdrv times the measured
    v(VDRV)/v(VDD), deck regulator), both quasi-static (the delays are ~0.2 ns, far
    shorter than the ripple's period): pp = 2 |k_vdd + k_vdrv H(f)| x 1 mV."""
    h = psrr_gain_at(params, f)
    return 2.0 * np.abs(params["k_vdd_s_per_v"] + params["k_vdrv_s_per_v"] * h) * 1e-3 * 1e12


def quarter_leg_at_comparator(params, op=None):
    """Calibration step 1 (Heltra architecture, section Calibration sequence): the replica pull-down of
    N legs against R_REF from VDRV: V = VDRV R_pd / (R_pd + R_REF), R_pd = R_leg / N,
    dV/dN = -VDRV R_REF R_leg / (N (R_pd + R_REF))^2; a quarter leg is a quarter of it."""
    op = op or operating_point(params)
    n = BASE_LEGS + op["code_dn"]
    r_pd = op["r_leg_dn"] / n
    per_leg = params["vdrv_v"] * R_REF * op["r_leg_dn"] / (n * (r_pd + R_REF)) ** 2
    return per_leg / 4.0


def noise_estimates(params, eye_v, op=None):
    """Estimates from .noise (deck noise): the comparator's input-referred noise against
    a quarter leg at its input, and the pads' differential output noise against the eye."""
    q = quarter_leg_at_comparator(params, op)
    return {"cmp_noise_est_vrms": params["cmp_noise_vrms"], "quarter_leg_v": q,
            "cmp_noise_est_per_quarter_leg": params["cmp_noise_vrms"] / q,
            "out_noise_est_vrms": params["out_noise_vrms"],
            "out_noise_est_per_eye": params["out_noise_vrms"] / eye_v}


def thermal_noise_kt_c(temp_c, capacitance):
    """sqrt(kT/C): the integrated noise of any resistor onto a capacitor."""
    return math.sqrt(K_BOLTZMANN * (temp_c + 273.15) / capacitance)
