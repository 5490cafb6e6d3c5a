#!/usr/bin/env python3
"""Write doc/crossings.md from the logs of `make crossings`.

Reads every run folder under build/crossings/ (SIMDIR/spec/BENCH/CORNER/, its
run.log for a deck or command.log for a command bench), takes each "name = value"
line the bench printed, and holds a few figures of each bench to the
specification's limits or the architecture's budgets (LIMITS below). A later
folder (sorted by name) replaces an earlier one's run of the same bench and
corner. A run with no figure or an ngspice error is written as failed, never
skipped; a figure that a bench should print and did not is written as missing.

    python3 tools/crossings_table.py [BUILD_DIR] [OUT]   (build/crossings, doc/crossings.md)
"""

import pathlib
import re
import sys

CROSSINGS = {
    "ss_cold": "slow and cold: ss, 0 C, 1.08 V, 3.0 V, wcs passives (the sign-off corner)",
    "x_ff_hot_low": "fast and hot at low supply: ff, 85 C, 1.08 V, 3.0 V, bcs passives",
    "x_ss_bcs_cold": "ss MOS, bcs rppd/cmim, 0 C, 1.08 V, 3.0 V",
    "x_ss_bcs_hot": "ss MOS, bcs rppd/cmim, 85 C, 1.08 V, 3.0 V",
    "x_ff_wcs_cold": "ff MOS, wcs rppd/cmim, 0 C, 1.32 V, 3.6 V",
    "x_ff_wcs_hot": "ff MOS, wcs rppd/cmim, 85 C, 1.32 V, 3.6 V",
    "x_tt_vdda_hi": "typical at the top of VDDA: tt, 27 C, 1.2 V, 3.6 V, typical passives",
    "x_ss_cold_vdda_hi": "slow and cold at the top of VDDA: ss, 0 C, 1.08 V, 3.6 V, wcs passives",
    "x_ss_hot_vdda_hi": "slow and hot at the top of VDDA: ss, 85 C, 1.08 V, 3.6 V, wcs passives",
    "x_ss_cold_vdd_hi": "slow with both supplies at the top: ss, 0 C, 1.32 V, 3.6 V, wcs passives",
}
BENCHES = ("leg", "reg", "comp", "replica", "loop", "cal")
# bench -> [(figure, low, high, what it is held to)]; every value printed under the
# name must lie within [low, high]
LIMITS = {
    "leg": [("count_dn", 25, 47, "legs for 50 ohm, 25..47"),
            ("count_up", 25, 47, "legs for 50 ohm, 25..47"),
            ("cout_ff", 0, 800, "array output capacitance <= 800 fF (budget)")],
    "reg": [("vdrv_nl", 0.8613, 0.8787, "rail within VREF +-1 %"),
            ("vdrv_fl", 0.8613, 0.8787, "rail within VREF +-1 %"),
            ("psrr_fl_db", 30, None, "PSRR at 1 MHz >= 30 dB"),
            ("vhv_max", None, 3.3, "hv devices <= 3.3 V in both start-up orders")],
    "comp": [("t_dec_ns", None, 100, "decision <= 100 ns (one settle cycle)"),
             ("offset_mv", -0.3, 0.3, "offset within 0.3 mV (budget)"),
             ("vlv_gate_max", None, 1.32, "lv gates <= 1.32 V"),
             ("vhv_max", None, 3.3, "hv devices <= 3.3 V")],
    "replica": [("cross_step1_legs", 16, 47, "step 1 target inside the code range 16..47 legs"),
                ("cross_step2_legs", 16, 47, "step 2 target inside the code range 16..47 legs"),
                ("ready_b_mv", 0, None, "readiness B decides (VDRV/2 above 0.48 VREF)")],
    "loop": [("pm_deg", 45, None, "phase margin >= 45 deg (budget 60)")],
    "cal": [("cal_done", 1, 1, "CAL_DONE rises"),
            ("cal_err", 0, 0, "no CAL_ERR"),
            ("z_up_ohm", 45, 55, "45..55 ohm"),
            ("z_dn_ohm", 45, 55, "45..55 ohm"),
            ("code_error", None, 1, "cal_code <= 1"),
            ("swing_vppd", 0.8, None, ">= 0.8 Vppd"),
            ("legs", 25, None, ">= 25 legs")],
}
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
TROUBLE = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*Error", re.M)


def figures(text):
    """{name: [values]} of the "name = value" lines of a log."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            found.setdefault(m.group(1), []).append(float(m.group(2)))
    return found


def runs(build):
    """{(bench, corner): (folder, text)}, later folders replacing earlier ones."""
    found, replaced = {}, []
    for sim in sorted(p for p in build.iterdir() if p.is_dir()):
        for bench in BENCHES:
            for corner in CROSSINGS:
                folder = sim / "spec" / bench / corner
                for name in ("run.log", "command.log"):
                    if (folder / name).is_file():
                        if (bench, corner) in found:
                            replaced.append((bench, corner, found[(bench, corner)][0], folder))
                        found[(bench, corner)] = (folder, (folder / name).read_text(errors="replace"))
    return found, replaced


def judge(values, low, high):
    return all((low is None or v >= low) and (high is None or v <= high) for v in values)


def span(values):
    lo, hi = min(values), max(values)
    return f"{lo:.4g}" if lo == hi else f"{lo:.4g}..{hi:.4g}"


def table(build):
    found, replaced = runs(build)
    lines = ["| crossing | bench | figure | value | held to | met |", "|---|---|---|---|---|---|"]
    misses = 0
    for corner in CROSSINGS:
        for bench in BENCHES:
            if (bench, corner) not in found:
                lines.append(f"| {corner} | {bench} | - | not run | - | no |")
                misses += 1
                continue
            folder, text = found[(bench, corner)]
            got = figures(text)
            if TROUBLE.search(text) or not got:
                lines.append(f"| {corner} | {bench} | - | run failed ({folder.relative_to(build)}) | - | no |")
                misses += 1
                continue
            for name, low, high, what in LIMITS[bench]:
                if name not in got:
                    lines.append(f"| {corner} | {bench} | {name} | missing | {what} | no |")
                    misses += 1
                    continue
                ok = judge(got[name], low, high)
                misses += not ok
                lines.append(f"| {corner} | {bench} | {name} | {span(got[name])} | {what} | {'yes' if ok else '**no**'} |")
    notes = [f"- {bench} at {corner}: the run in {old.relative_to(build)} is replaced by the later "
             f"one in {new.relative_to(build)}" + (" (the earlier one failed)" if TROUBLE.search(
                 ((old / "run.log") if (old / "run.log").is_file() else (old / "command.log")).read_text(
                     errors="replace")) else "")
             for bench, corner, old, new in replaced]
    return lines, misses, notes


def main(argv):
    build = pathlib.Path(argv[1] if len(argv) > 1 else "build/crossings")
    out = pathlib.Path(argv[2] if len(argv) > 2 else "doc/crossings.md")
    if not build.is_dir():
        sys.exit(f"crossings_table: no folder {build} (make crossings writes it)")
    lines, misses, notes = table(build)
    head = ["# Heltra at the crossings", "",
            "Generated by tools/crossings_table.py from the logs of `make crossings`",
            "(crossings/heltra_crossings.toml: each block's shortest bench at the corners that",
            "the specification's ranges allow beyond the sign-off corners). Schematic cells,",
            "the extracted leg array. Each figure is every value the bench printed under that",
            "name (both outputs, both start-up orders, all copies).", "",
            "Crossings:", ""]
    head += [f"- {name}: {what}" for name, what in CROSSINGS.items()]
    head += ["", f"Items not met or not run: {misses}.", ""]
    if notes:
        head += ["Runs made again:", ""] + notes + [""]
    out.write_text("\n".join(head + lines) + "\n")
    print(f"crossings_table: {out}, {misses} items not met or not run")


if __name__ == "__main__":
    main(sys.argv)
