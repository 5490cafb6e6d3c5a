#!/usr/bin/env python3
"""Records too long for CI, through the Heltra model (model/heltra.py).

Usage: records.py SIM_FOLDER OUT_FOLDER [CORNER,CORNER,...] [SIM_LOG]
Reads SIM_FOLDER/spec/model/CORNER/model_params.json, which the model bench wrote at
each corner (`make records` runs it first), and writes into OUT_FOLDER:
  impedance.csv  corner, array, code, z_ohm, error_pct: each array at every code 0..31,
                 the other array at its best code, at the driven levels of that state
  eye_rate.csv   corner, rate_gbps, eye_v, eye_ratio, ripple_mvpp, bit_errors: PRBS7
                 (16 warm-up bits, one period), 1 to 10 Gb/s in 0.5 Gb/s steps
  jitter.csv     corner, f_hz, jitter_ps_pp_per_mv: VDD ripple to jitter, 10 kHz to 1 GHz
  records.md     the run (with the sign-off's row lines and failed runs from SIM_LOG, the
                 output of the signoff sim command that ran the model bench), the results
                 and the failures (a corner whose parameters are missing or garbled, or a
                 failed run in SIM_LOG, is a failure: the script then exits non-zero)
Every figure here is the model's; the noise figures are estimates from .noise.
"""

import csv
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import heltra  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
RATES_GBPS = tuple(float(r) for r in np.arange(1.0, 10.01, 0.5))
JITTER_F = tuple(float(f) for f in np.logspace(4, 9, 51))
EYE_LIMIT = 0.70           # the eye row: ratio of the DC swing at 5 Gb/s (Heltra specification, section Conditions and binding rows)


def first_rate_below(rates, ratios, limit=EYE_LIMIT):
    """The lowest data rate whose eye ratio is below limit, or None (rates need not be sorted)."""
    below = [r for r, x in zip(rates, ratios) if x < limit]
    return min(below) if below else None


def worst(values, lowest=True):
    """(corner, value) of the worst corner: the lowest value, or the highest."""
    if not values:
        raise ValueError("no corner to compare")
    pick = min if lowest else max
    corner = pick(values, key=lambda c: (values[c], c))
    return corner, values[corner]


def impedance_rows(corner, p):
    op = heltra.operating_point(p)
    rows = []
    for kind in ("up", "dn"):
        for code in heltra.CODES:
            codes = (code, op["code_dn"]) if kind == "up" else (op["code_up"], code)
            z = heltra.operating_point(p, codes=codes)[f"z_{kind}"]
            rows.append({"corner": corner, "array": kind, "code": code, "z_ohm": z,
                         "error_pct": 100.0 * (z - heltra.TARGET_OHM) / heltra.TARGET_OHM})
    return op, rows


def corner_records(corner, p):
    op, z_rows = impedance_rows(corner, p)
    eye_rows = []
    for rate in RATES_GBPS:
        e = heltra.eye(p, 1e-9 / rate, op=op)
        eye_rows.append({"corner": corner, "rate_gbps": rate, "eye_v": e["eye_v"], "eye_ratio": e["eye_ratio"],
                         "ripple_mvpp": 1e3 * e["ripple_vpp"], "bit_errors": e["bit_errors"]})
    jit = heltra.ripple_jitter_ps_per_mv(p, np.array(JITTER_F))
    jit_rows = [{"corner": corner, "f_hz": f, "jitter_ps_pp_per_mv": float(j)} for f, j in zip(JITTER_F, jit)]
    e5 = next(r for r in eye_rows if r["rate_gbps"] == 5.0)
    noise = heltra.noise_estimates(p, e5["eye_v"], op)
    summary = {
        "codes": (op["code_up"], op["code_dn"]), "z": (op["z_up"], op["z_dn"]),
        "step_pct": max(float(heltra.code_step_pct(op["code_up"])), float(heltra.code_step_pct(op["code_dn"]))),
        "swing": op["swing_vppd"], "eye5": e5["eye_ratio"],
        "eye8": next(r for r in eye_rows if r["rate_gbps"] == 8.0)["eye_ratio"],
        "below": first_rate_below([r["rate_gbps"] for r in eye_rows], [r["eye_ratio"] for r in eye_rows]),
        "jit_1m": float(heltra.ripple_jitter_ps_per_mv(p, 1e6)), "jit_max": (float(np.max(jit)),
                                                                           JITTER_F[int(np.argmax(jit))]),
        "cmp_q": noise["cmp_noise_est_per_quarter_leg"], "out_eye": noise["out_noise_est_per_eye"],
        "legs": (heltra.BASE_LEGS + op["code_up"], heltra.BASE_LEGS + op["code_dn"])}
    return z_rows, eye_rows, jit_rows, summary


def write_csv(path, rows):
    if not rows:
        return
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in row.items()})


def sim_log_lines(text):
    """(row lines, failed-run lines) of a signoff sim output."""
    rows = [line.strip() for line in text.split("\n") if line.startswith("row ")]
    failed = [line.strip() for line in text.split("\n") if "exited with" in line and not line.startswith("row ")]
    return rows, failed


def markdown(sim, corners, summaries, failures, rows=()):
    lines = ["# Heltra records (model)", "",
             "Generated by model/records.py (`make records`) from the parameters that the model bench "
             f"(benches/model.py) wrote at each corner under {sim}. Every figure is the model's "
             "(model/heltra.py) with those parameters; noise figures are estimates from .noise "
             "(ngspice has no periodic noise analysis).", "",
             "The model is held against transistors at 5 Gb/s only (row model_eye, the model bench's own "
             "transistor eye); its eye at other rates leaves out the predriver's own inter-symbol "
             "interference and the legs' gate-drive coupling, so above 5 Gb/s it is an upper bound, not a "
             "prediction.", "",
             f"Corners asked: {', '.join(corners)}. Read: {', '.join(summaries) or 'none'}.", ""]
    if rows:
        lines += ["The model bench's own row (its eye against its transistor eye at 5 Gb/s), as the "
                  "signoff sim command printed it:", ""] + [f"    {r}" for r in rows] + [""]
    if summaries:
        lines += ["| corner | codes up/dn (legs) | Z up/dn ohm | step % | swing Vppd | eye 5 Gb/s | eye 8 Gb/s | "
                  "eye < 0.70 from | jitter at 1 MHz ps pp/mV | peak jitter (f) | cmp noise est / quarter leg | "
                  "output noise est / eye |", "|" + "---|" * 12]
        for c, s in summaries.items():
            below = f"{s['below']:g} Gb/s" if s["below"] is not None else "above 10 Gb/s"
            lines.append(f"| {c} | {s['codes'][0]}/{s['codes'][1]} ({s['legs'][0]}/{s['legs'][1]}) | "
                         f"{s['z'][0]:.2f}/{s['z'][1]:.2f} | {s['step_pct']:.2f} | {s['swing']:.3f} | "
                         f"{s['eye5']:.3f} | {s['eye8']:.3f} | {below} | {s['jit_1m']:.3f} | "
                         f"{s['jit_max'][0]:.3f} ({s['jit_max'][1]:.3g} Hz) | {s['cmp_q']:.3f} | {s['out_eye']:.2e} |")
        c5, v5 = worst({c: s["eye5"] for c, s in summaries.items()})
        cs, vs = worst({c: s["step_pct"] for c, s in summaries.items()}, lowest=False)
        lines += ["", f"Worst eye ratio at 5 Gb/s: {v5:.3f} ({c5}); largest code step at the best code: "
                      f"{vs:.2f} % ({cs}).",
                  "Files: impedance.csv (every code of each array), eye_rate.csv (1 to 10 Gb/s), "
                  "jitter.csv (10 kHz to 1 GHz)."]
    lines += ["", "## Failures", ""]
    lines += [f"- {f}" for f in failures] or ["- none"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (3, 4, 5):
        print("usage: records.py SIM_FOLDER OUT_FOLDER [CORNERS] [SIM_LOG]", file=sys.stderr)
        return 2
    sim, out = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    corners = argv[3].split(",") if len(argv) >= 4 else list(CORNERS)
    out.mkdir(parents=True, exist_ok=True)
    z_all, eye_all, jit_all, summaries, failures, rows = [], [], [], {}, [], []
    if len(argv) == 5:
        try:
            rows, failed = sim_log_lines(pathlib.Path(argv[4]).read_text())
        except OSError as error:
            rows, failed = [], [f"the sim log: {error}"]
        failures += failed
        if not rows:
            failures.append("the sim log holds no row line of the model bench")
    for corner in corners:
        path = sim / "spec" / "model" / corner / "model_params.json"
        try:
            p = heltra.load_params(path)
            z_rows, eye_rows, jit_rows, summaries[corner] = corner_records(corner, p)
        except (heltra.BadParams, ValueError) as error:
            failures.append(f"{corner}: {error}")
            continue
        z_all += z_rows
        eye_all += eye_rows
        jit_all += jit_rows
    write_csv(out / "impedance.csv", z_all)
    write_csv(out / "eye_rate.csv", eye_all)
    write_csv(out / "jitter.csv", jit_all)
    (out / "records.md").write_text(markdown(sim, corners, summaries, failures, rows))
    print((out / "records.md").read_text())
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
