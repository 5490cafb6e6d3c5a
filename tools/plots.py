#!/usr/bin/env python3
"""The datasheet's curves, as small PNGs in doc/ (generated: `make plots`).

    python3 tools/plots.py SPEC_DIR OUT_DIR

SPEC_DIR is a sign-off run's spec folder (build/signoff/heltra/spec after
`signoff run signoff/heltra.toml`), which holds values.csv and one folder per
bench and corner. It reads:
  values.csv                 the corner with the smallest eye ratio (row eye)
  top/CORNER/eye.dat, .info  the 5 Gb/s waves at that corner (the eye post script's inputs)
  cal/CORNER/cal_dc.out      V/I of every code of each main array (benches/cal.py)
  loop/CORNER/loop.dat       loop gain and phase, no load and full load (benches/loop.sp)
  model/CORNER/model_params.json   the model's parameters from its block runs
                             (benches/model.py): PSRR against frequency and the
                             model's ripple-to-jitter
and writes eye_5g.png, impedance_code.png, loop_gain.png, psrr.png and
ripple_jitter.png into OUT_DIR. Each picture's title names its corner and source
(transistors with the extracted leg array, or the model). A missing or garbled
input stops it with a message (exit 1): no picture is drawn from part of a run.
"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
import heltra  # noqa: E402
from heltra_py import eye, prbs  # noqa: E402
from heltra_py import wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLOURS = ("k", "tab:blue", "tab:red", "tab:green")   # one a corner, in CORNERS' order
ARRAYS = {"up_p": "pull-up, TXP", "up_n": "pull-up, TXN", "dn_p": "pull-down, TXP", "dn_n": "pull-down, TXN"}
SIZE = (6.0, 3.6)
DPI = 80


class BadInput(Exception):
    pass


def worst_eye_corner(values_csv):
    """The corner whose eye ratio (row eye) is smallest."""
    if not values_csv.exists():
        raise BadInput(f"{values_csv} is missing")
    rows = {}
    with values_csv.open() as handle:
        for line in csv.DictReader(handle):
            if line.get("row") == "eye":
                try:
                    rows[line["where"]] = float(line["value"])
                except (TypeError, ValueError):
                    raise BadInput(f"{values_csv}: the eye value {line.get('value')!r} is not a number") from None
    if not rows:
        raise BadInput(f"{values_csv} has no eye row")
    return min(rows, key=rows.get)


def read_sweeps(path):
    """{array: (codes, ohms)} from a cal bench's cal_dc.out ('sweep ARRAY CODE OHM' lines)."""
    if not path.exists():
        raise BadInput(f"{path} is missing")
    table = {name: {} for name in ARRAYS}
    for line in path.read_text().split("\n"):
        words = line.split()
        if words and words[0] == "sweep":
            if len(words) != 4 or words[1] not in table:
                raise BadInput(f"{path}: cannot read {line!r}")
            try:
                table[words[1]][int(words[2])] = float(words[3])
            except ValueError:
                raise BadInput(f"{path}: cannot read {line!r}") from None
    out = {}
    for name, points in table.items():
        if sorted(points) != list(range(32)):
            raise BadInput(f"{path}: array {name} does not hold codes 0..31")
        codes = np.arange(32)
        out[name] = (codes, np.array([points[c] for c in codes]))
    return out


def save(fig, axes, path):
    """Grid on each axis, then the figure to path at the datasheet's size."""
    for ax in axes:
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def plot_eye(spec, out):
    corner = worst_eye_corner(spec / "values.csv")
    folder = spec / "top" / corner
    info = eye.read_info(folder / "eye.info")
    waves = eye.read_waves(folder / "eye.dat")
    ui, t0 = info["ui"], info["tdata"]
    nwarm, nprbs = int(info["nwarm"]), int(info["nprbs"])
    found = eye.measure(waves, info, prbs.stream())
    tau = found["sample_phase_ps"] * 1e-12
    # fold the measured period on 2 UI centred on the sampling instant
    t, v = waves["time"], waves["txp"] - waves["txn"]
    fig, ax = plt.subplots(figsize=SIZE)
    for k in range(nwarm, nwarm + nprbs):
        start = t0 + k * ui + tau - ui
        grid = np.linspace(start, start + 2 * ui, 120)
        ax.plot((grid - start) * 1e12 - ui * 1e12, np.interp(grid, t, v), color="tab:blue", lw=0.5, alpha=0.4)
    ax.axvline(0, color="k", lw=0.5, ls=":")
    ax.set_xlabel("time from the sampling instant (ps)")
    ax.set_ylabel("TXP - TXN (V)")
    ax.set_title(f"5 Gb/s PRBS7, {corner} (worst eye): height {found['eye_height_v']:.3f} V, "
                 f"{found['eye_ratio']:.3f} of the DC swing\ntransistors, extracted leg array, 0.5 pF per pad",
                 fontsize=8)
    save(fig, (ax,), out / "eye_5g.png")


def plot_impedance(spec, out):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner, colour in zip(CORNERS, COLOURS):
        sweeps = read_sweeps(spec / "cal" / corner / "cal_dc.out")
        for name, style in (("up_p", "-"), ("dn_p", "--")):
            codes, ohms = sweeps[name]
            ax.plot(codes, ohms, style, color=colour, lw=1,
                    label=f"{corner}, {'pull-up' if name.startswith('up') else 'pull-down'}")
    ax.axhspan(45, 55, color="0.9", zorder=0)
    ax.axhline(50, color="0.5", lw=0.5)
    ax.set_xlabel("code (legs enabled = 16 + code)")
    ax.set_ylabel("V/I at the driven level (ohm)")
    ax.set_title("Output impedance against code, TXP, 100 ohm load\n"
                 "transistors, extracted leg array (cal bench's DC sweep); grey: 45-55 ohm", fontsize=8)
    ax.legend(fontsize=6, ncol=2)
    save(fig, (ax,), out / "impedance_code.png")


def plot_loop(spec, out):
    fig, (ag, ap) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    for corner, colour in zip(CORNERS, COLOURS):
        c = wrdata.read_file(spec / "loop" / corner / "loop.dat", ("frequency", "tndb", "tnph", "tfdb", "tfph"),
                              error=BadInput)
        for load, style in (("n", "-"), ("f", "--")):
            ag.semilogx(c["frequency"], c[f"t{load}db"], style, color=colour, lw=1,
                        label=f"{corner}, {'no load' if load == 'n' else 'full load'}")
            ap.semilogx(c["frequency"], c[f"t{load}ph"], style, color=colour, lw=1)
    ag.axhline(0, color="0.5", lw=0.5)
    ag.set_ylabel("loop gain (dB)")
    ag.set_title("Regulator loop gain and phase (loop bench, Middlebrook injection)\n"
                 "transistors (schematic regulator)", fontsize=8)
    ag.legend(fontsize=6, ncol=2)
    ap.set_ylabel("phase (deg)")
    ap.set_xlabel("frequency (Hz)")
    save(fig, (ag, ap), out / "loop_gain.png")


def model_params(spec, corner):
    try:
        return heltra.load_params(spec / "model" / corner / "model_params.json")
    except heltra.BadParams as error:
        raise BadInput(str(error)) from None


def plot_psrr(spec, out):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner, colour in zip(CORNERS, COLOURS):
        p = model_params(spec, corner)
        f = np.logspace(4, 10, 300)
        ax.semilogx(f, -20 * np.log10(np.abs(heltra.psrr_gain_at(p, f))), color=colour, lw=1, label=corner)
    ax.axhline(30, color="0.5", lw=0.5, ls="--")
    ax.axvline(1e6, color="0.5", lw=0.5, ls=":")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("rejection VDD to VDRV (dB)")
    ax.set_title("Supply rejection, 1.2 V supply to the driver rail, output static at full current\n"
                 "transistors (model bench's regulator run); dashed: the 30 dB row at 1 MHz", fontsize=8)
    ax.legend(fontsize=6)
    save(fig, (ax,), out / "psrr.png")


def plot_jitter(spec, out):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner, colour in zip(CORNERS, COLOURS):
        p = model_params(spec, corner)
        f = np.logspace(4, 9, 200)
        ax.semilogx(f, heltra.ripple_jitter_ps_per_mv(p, f), color=colour, lw=1, label=corner)
    ax.set_xlabel("frequency of the ripple on VDD (Hz)")
    ax.set_ylabel("jitter (ps pp per mV of VDD ripple)")
    ax.set_title("Supply-ripple-to-jitter: predriver delay against VDD, and VDRV through PSRR(f)\n"
                 "model (parameters from the model bench's block runs)", fontsize=8)
    ax.set_ylim(bottom=0)
    ax.legend(fontsize=6)
    save(fig, (ax,), out / "ripple_jitter.png")


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    spec, out = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_eye(spec, out)
        plot_impedance(spec, out)
        plot_loop(spec, out)
        plot_psrr(spec, out)
        plot_jitter(spec, out)
    except (BadInput, eye.BadInput) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
