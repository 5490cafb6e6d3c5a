"""Tests of the Heltra model (model/heltra.py) on cases with known answers."""

import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import heltra  # noqa: E402

UI = 200e-12
VDRV = 0.87


def ideal_params(r_leg=1700.0, c_node=None, zout_ohm=1e-9, **changes):
    """Legs of a constant resistance (no switch), no edge, no skew, no delay, a rail
    with a negligible output impedance; c_node the capacitance at each pad in all."""
    v = np.linspace(0.01, 0.86, 20)
    curve = {"v": v.tolist(), "r_leg": [r_leg] * 20, "r_sw": [0.0] * 20, "r_poly": [r_leg] * 20}
    f = np.logspace(4, 10, 13)
    c_array = (c_node - heltra.C_PAD - heltra.C_PAD_WIRE) if c_node else 0.6e-12
    params = {"temp_c": 27.0, "vdd_v": 1.2, "vdrv_v": VDRV, "c_array_f": c_array, "c_array_wire_f": 50e-15,
              "edge_s": 1e-15, "skew_rise_s": 0.0, "skew_fall_s": 0.0, "delay_rise_s": 0.0, "delay_fall_s": 0.0,
              "k_vdd_s_per_v": 0.0, "k_vdrv_s_per_v": 0.0, "cmp_noise_vrms": 50e-6,
              "out_noise_vrms": 80e-6, "out_noise_band_hz": 1e10,
              "leg_up": curve, "leg_dn": dict(curve),
              "zout": {"f": f.tolist(), "re": [zout_ohm] * 13, "im": [0.0] * 13},
              "psrr": {"f": f.tolist(), "re": [1e-3] * 13, "im": [0.0] * 13}}
    params.update(changes)
    return params


# legs, codes, swing
def test_ideal_legs_give_r_over_n():
    assert heltra.array_impedance(1700.0, 18) == pytest.approx(50.0)
    assert heltra.array_impedance(1600.0, 0) == pytest.approx(100.0)
    assert heltra.array_impedance(470.0, 31) == pytest.approx(10.0)
    assert heltra.impedance_error_pct(1700.0, 0) == pytest.approx(100 * (1700 / 16 - 50) / 50)
    assert heltra.code_step_pct(9) == pytest.approx(4.0)


@pytest.mark.parametrize("r_leg, best", [(1715.0, 18), (1725.0, 19), (1675.0, 18), (1665.0, 17)])
def test_best_code_nearest_50_either_side(r_leg, best):
    # 1715: 50.44 (18) against 49.00 (19); 1725: 50.74 against 49.29; and below
    assert heltra.best_code(r_leg) == best


def test_best_code_ends_of_the_range():
    assert heltra.best_code(100.0) == 0
    assert heltra.best_code(1e5) == 31


def test_swing_divider():
    dc = heltra.dc_levels(VDRV, 50.0, 50.0)
    assert dc["i_a"] == pytest.approx(VDRV / 200)
    assert dc["v_high"] == pytest.approx(0.75 * VDRV)
    assert dc["v_low"] == pytest.approx(0.25 * VDRV)
    assert dc["swing_vppd"] == pytest.approx(0.87)


@pytest.mark.parametrize("z_up, z_dn", [(40.0, 60.0), (60.0, 40.0)])
def test_swing_divider_unequal_both_orders(z_up, z_dn):
    dc = heltra.dc_levels(VDRV, z_up, z_dn)
    assert dc["swing_vppd"] == pytest.approx(2 * 100 * VDRV / 200)
    assert dc["v_high"] == pytest.approx(VDRV - VDRV / 200 * z_up)
    assert dc["v_low"] == pytest.approx(VDRV / 200 * z_dn)
    assert dc["v_high"] - dc["v_low"] == pytest.approx(dc["vdiff"])


def test_operating_point_of_ideal_legs():
    op = heltra.operating_point(heltra.check_params(ideal_params()))
    assert (op["code_up"], op["code_dn"]) == (18, 18)
    assert op["z_up"] == pytest.approx(50.0) and op["z_dn"] == pytest.approx(50.0)
    assert op["swing_vppd"] == pytest.approx(0.87)


def test_leg_resistance_depends_on_the_driven_level():
    """A leg whose resistance rises with the voltage across it: the pull-up is read at
    VDRV - V_high, the pull-down at V_low."""
    p = ideal_params()
    v = np.array(p["leg_up"]["v"])
    p["leg_up"] = {"v": v.tolist(), "r_leg": (1700 + 1000 * v).tolist(), "r_sw": (1000 * v).tolist(),
                   "r_poly": [1700.0] * len(v)}
    op = heltra.operating_point(heltra.check_params(p), codes=(18, 18))
    across = VDRV - op["v_high"]
    assert op["r_leg_up"] == pytest.approx(1700 + 1000 * across, rel=1e-3)
    assert op["r_sw_up"] + op["r_poly_up"] == pytest.approx(op["r_leg_up"], rel=1e-6)
    assert op["z_up"] == pytest.approx(op["r_leg_up"] / 34)


# eye
def test_single_pole_eye_closed_form():
    """Ideal legs at 50 ohm, a step source: each side is 25 ohm (50 ohm source and half
    the load) onto C, so tau = 25 C. With tau = UI/3 the worst bits (a single one after
    zeros and the reverse) end at +-(1 - 2 exp(-3)) of the level: eye = swing (1 - 2 e^-3)."""
    tau = UI / 3
    p = heltra.check_params(ideal_params(c_node=tau / 25.0))
    e = heltra.eye(p, UI)
    assert e["tau_d"] == pytest.approx(tau)
    expected = 0.87 * (1 - 2 * math.exp(-UI / tau))
    assert e["eye_v"] == pytest.approx(expected, rel=0.01)
    assert e["swing_dc_vppd"] == pytest.approx(0.87)
    assert e["ripple_vpp"] < 1e-6


def test_eye_falls_with_data_rate_and_opens_at_low_rate():
    p = heltra.check_params(ideal_params(c_node=1.15e-12))
    slow = heltra.eye(p, 1e-9)["eye_ratio"]
    fast = heltra.eye(p, 100e-12)["eye_ratio"]
    assert slow == pytest.approx(1.0, abs=1e-3)
    assert fast < slow


@pytest.mark.parametrize("rise, fall", [(180e-12, 150e-12), (150e-12, 180e-12)])
def test_rise_and_fall_delay_either_way(rise, fall):
    """Unequal rise and fall delays shorten the ones (or the zeros) by the difference,
    whichever is the later edge: the eye is the same both ways, and smaller than with
    equal delays."""
    p = heltra.check_params(ideal_params(c_node=1.15e-12, delay_rise_s=rise, delay_fall_s=fall))
    q = heltra.check_params(ideal_params(c_node=1.15e-12, delay_rise_s=150e-12, delay_fall_s=150e-12))
    e = heltra.eye(p, UI)["eye_v"]
    e0 = heltra.eye(q, UI)["eye_v"]
    assert e < e0
    other = heltra.check_params(ideal_params(c_node=1.15e-12, delay_rise_s=fall, delay_fall_s=rise))
    assert heltra.eye(other, UI)["eye_v"] == pytest.approx(e, rel=0.01)


@pytest.mark.parametrize("skew", [30e-12, -30e-12])
def test_skew_either_sign_closes_the_eye_alike(skew):
    base = heltra.eye(heltra.check_params(ideal_params(c_node=1.15e-12)), UI)["eye_v"]
    e = heltra.eye(heltra.check_params(ideal_params(c_node=1.15e-12, skew_rise_s=skew, skew_fall_s=skew)),
                   UI)["eye_v"]
    e_other = heltra.eye(heltra.check_params(ideal_params(c_node=1.15e-12, skew_rise_s=-skew,
                                                          skew_fall_s=-skew)), UI)["eye_v"]
    assert e < base
    assert e == pytest.approx(e_other, rel=0.01)


@pytest.mark.parametrize("rise, fall", [(30e-12, 10e-12), (10e-12, 30e-12)])
def test_sources_take_the_mean_skew_either_order(rise, fall):
    """TXN's source is offset by the mean of the rising-data and falling-data skews."""
    mean = heltra.eye(heltra.check_params(ideal_params(c_node=1.15e-12, skew_rise_s=20e-12,
                                                       skew_fall_s=20e-12)), UI)["eye_v"]
    e = heltra.eye(heltra.check_params(ideal_params(c_node=1.15e-12, skew_rise_s=rise, skew_fall_s=fall)),
                   UI)["eye_v"]
    assert e == pytest.approx(mean, rel=1e-9)
    p = heltra.check_params(ideal_params(skew_rise_s=rise, skew_fall_s=fall))
    assert heltra.common_skew(p) == pytest.approx(20e-12)


def test_edges_of_each_direction():
    got = heltra.edges([0, 1, 1, 0, 1], UI, 1e-9, 300e-12, 280e-12, 5e-12, -3e-12)
    assert [s for _, s in got] == [1, -1, 1]
    assert [t for t, _ in got] == pytest.approx([1e-9 + UI + 305e-12, 1e-9 + 3 * UI + 277e-12,
                                                 1e-9 + 4 * UI + 305e-12])


# ripple
def test_ripple_through_a_resistive_rail():
    p = heltra.check_params(ideal_params(zout_ohm=0.5))
    t = np.arange(0, 20e-9, 2e-12)
    i = np.where(t > 5e-9, 0.010, 0.0)
    dv = heltra.vdrv_ripple(t, i, p)
    assert dv[t < 4e-9] == pytest.approx(0.0, abs=1e-6)
    assert dv[t > 6e-9] == pytest.approx(-0.005, rel=1e-3)


def test_ripple_of_a_charge_on_a_capacitive_rail():
    """1 pC drawn in 10 ps from 30 pF (with 10 kohm across it: RC = 300 ns): -Q/C = -33.3 mV."""
    c, r = 30e-12, 1e4
    p = heltra.check_params(ideal_params(zout=rc_rail(r, c)))
    t = np.arange(0, 10e-9, 1e-12)
    i = np.where((t >= 2e-9) & (t < 2.01e-9), 0.1, 0.0)
    dv = heltra.vdrv_ripple(t, i, p)
    assert dv[(t > 2.5e-9) & (t < 3e-9)].mean() == pytest.approx(-1e-12 / c, rel=0.03)


def rc_rail(r, c):
    f = np.logspace(4, 10, 121)
    z = r / (1 + 2j * np.pi * f * r * c)
    return {"f": f.tolist(), "re": z.real.tolist(), "im": z.imag.tolist()}


def test_pad_charge_makes_ripple_and_closes_the_eye():
    """A rail of 5 ohm with 30 pF across it (150 ps): the pads' charge at each rising
    transition sags it for longer than the transition, and the eye loses part of it."""
    quiet = heltra.eye(heltra.check_params(ideal_params(c_node=1.15e-12)), UI)
    noisy = heltra.eye(heltra.check_params(ideal_params(c_node=1.15e-12, zout=rc_rail(5.0, 30e-12))), UI)
    assert noisy["ripple_vpp"] > 5e-3
    assert noisy["eye_v"] < quiet["eye_v"] - 0.2 * noisy["ripple_vpp"]


def test_resistive_rail_spikes_only_at_transitions():
    """A purely resistive rail follows the current, which is back at its static value
    when the bits are sampled: ripple, but the eye stays."""
    quiet = heltra.eye(heltra.check_params(ideal_params(c_node=1.15e-12)), UI)
    spiky = heltra.eye(heltra.check_params(ideal_params(c_node=1.15e-12, zout_ohm=3.0)), UI)
    assert spiky["ripple_vpp"] > 5e-3
    assert spiky["eye_v"] == pytest.approx(quiet["eye_v"], rel=2e-3)


# jitter and noise
def test_ripple_jitter_direct_and_through_the_rail():
    p = heltra.check_params(ideal_params(k_vdd_s_per_v=1e-9))      # 1 ps per mV
    assert heltra.ripple_jitter_ps_per_mv(p, 1e6) == pytest.approx(2.0)
    q = ideal_params(k_vdrv_s_per_v=1e-9)
    q["psrr"]["re"] = [0.5] * 13
    assert heltra.ripple_jitter_ps_per_mv(heltra.check_params(q), 1e6) == pytest.approx(1.0)


def test_quarter_leg_at_the_comparator():
    """R_pd = 50 ohm (34 legs of 1700 ohm) on 150 ohm from 0.87 V: dV/dN =
    0.87 * 150 * 1700 / (34 * 200)^2 = 4.80 mV a leg, 1.20 mV a quarter."""
    p = heltra.check_params(ideal_params())
    assert heltra.quarter_leg_at_comparator(p) == pytest.approx(0.87 * 150 * 1700 / (34 * 200) ** 2 / 4)


def test_kt_over_c():
    assert heltra.thermal_noise_kt_c(27.0, 1e-12) == pytest.approx(64.37e-6, rel=1e-3)


# parameters file
def test_parameters_file_round_trip(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(ideal_params()))
    assert heltra.load_params(path)["vdrv_v"] == VDRV


def test_missing_parameters_file_fails(tmp_path):
    with pytest.raises(heltra.BadParams, match="No such file"):
        heltra.load_params(tmp_path / "model_params.json")


def test_garbled_parameters_file_fails(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text('{"vdrv_v": 0.87, "edge_s": ')
    with pytest.raises(heltra.BadParams, match="not JSON"):
        heltra.load_params(path)


@pytest.mark.parametrize("key", ["vdrv_v", "c_array_f", "zout", "leg_dn"])
def test_missing_key_fails(tmp_path, key):
    p = ideal_params()
    del p[key]
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(p))
    with pytest.raises(heltra.BadParams, match=key):
        heltra.load_params(path)


@pytest.mark.parametrize("change", [{"edge_s": "fast"}, {"vdrv_v": -0.87}, {"skew_rise_s": None},
                                    {"psrr": {"f": [1, 2, 3], "re": [1, "x", 1], "im": [0, 0, 0]}},
                                    {"zout": {"f": [3, 2, 1], "re": [1, 1, 1], "im": [0, 0, 0]}}])
def test_garbled_values_fail(change):
    with pytest.raises(heltra.BadParams):
        heltra.check_params(ideal_params(**change))
