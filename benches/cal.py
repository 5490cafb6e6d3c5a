#!/usr/bin/env python3
"""cal: the calibration on transistors, then every code of each main array swept in DC."""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
ARRAYS = ("up_p", "up_n", "dn_p", "dn_n")
TARGET = 50.0
CODES = range(32)
PARENTS = ("heltra_io", "replica", "regulator", "tx_analog")
# tx_analog's output path: left out of the calibration run, last in the sweep run
OUTPUT_PATH = ("XSPL", "XPREP", "XPREN", "XARRP", "XARRN", "XCWP", "XCWN", "XCPP", "XCPN")
SAME_V = 20e-6    # two runs of one sample: the same rail and taps within 20 uV
TSTOP = "30u"     # the transient stops one cycle after CAL_DONE (~13.6 us at tt), else here
# 1 Tohm from every node to ground: the replica's readiness divider (rhigh, switched
# off at both ends while the comparator is off) floats, and at ss_cold no operating
# point was found without it (gmin and source stepping and the transient op failed)
RSHUNT = ".option rshunt=1e12\n"
# KLU in place of Sparse 1.3: the same figures in less time (at tt the calibration run
# 191 -> 146 s, the sweep run 66 -> 43 s, every figure and code unchanged)
SOLVER = ".option klu\n"
# the driver rail's nominal level (vdrv_nom), which benches/cal_circuit.sp's reference takes
NOMINAL = ROOT / "benches" / "vdrv_nom.inc"
TRAN_NEEDS = ("cal_done", "cal_err", "code_p", "code_n", "id_vdrv", "id_h2", "id_q1")
DC_NEEDS = ("diff_hi", "diff_lo", "id_vdrv", "id_h2", "id_q1")
TROUBLE = re.compile(r"^\s*(Error|error:|ERROR)|[Tt]imestep too small|simulation\(s\) aborted|"
                     r"no convergence|already run|Unable to open|mismatched XSPICE", re.M)


class BadInput(Exception):
    pass


def parse(text):
    """An output file -> (facts, sweeps): facts {name: float}, sweeps {array: {code: ohm}}."""
    facts, sweeps = {}, {name: {} for name in ARRAYS}
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "sweep" and len(words) == 4 and words[1] in sweeps:
                code = int(words[2])
                if code in sweeps[words[1]]:
                    raise ValueError
                sweeps[words[1]][code] = float(words[3])
            elif len(words) == 2 and re.fullmatch(r"[a-z][a-z0-9_]*", words[0]) and words[0] not in facts:
                facts[words[0]] = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise BadInput(f"line {number} is not understood or repeated: {line!r}") from None
    return facts, sweeps


def best_code(table):
    """The code whose V/I is nearest TARGET; a tie goes to the lower code."""
    missing = [code for code in CODES if code not in table]
    if missing:
        raise BadInput(f"the sweep lacks codes {missing[:5]}")
    bad = [code for code, ohm in table.items() if not (math.isfinite(ohm) and ohm > 0)]
    if bad:
        raise BadInput(f"the sweep has no valid impedance at codes {bad[:5]}")
    return min(CODES, key=lambda code: (abs(table[code] - TARGET), code))


def same_sample(tran, dc):
    """Largest difference (V) of the rail and taps between the two runs; fails above SAME_V."""
    worst = max(abs(tran[name] - dc[name]) for name in ("id_vdrv", "id_h2", "id_q1"))
    if not worst <= SAME_V:
        raise BadInput(f"the two runs are not one mismatch sample: rail or tap differs by {worst * 1e6:.1f} uV")
    return worst


def calibrated_codes(tran):
    """{"up": code_p, "dn": code_n} of a calibration that raised CAL_DONE, codes in range."""
    if tran["cal_done"] < 0.5:
        raise BadInput("the calibration never raised CAL_DONE")
    codes = {"up": tran["code_p"], "dn": tran["code_n"]}
    if any(c not in CODES for c in codes.values()):
        raise BadInput(f"calibrated codes out of range: {codes}")
    return {kind: int(c) for kind, c in codes.items()}


def figures(tran, dc, sweeps):
    """Facts of both runs and the sweeps -> {figure: [values]}."""
    for need in TRAN_NEEDS:
        if need not in tran:
            raise BadInput(f"the calibration run wrote no {need}")
    for need in DC_NEEDS:
        if need not in dc:
            raise BadInput(f"the sweep run wrote no {need}")
    codes = calibrated_codes(tran)
    worst = same_sample(tran, dc)
    out = {"cal_done": [tran["cal_done"]], "cal_err": [tran["cal_err"]],
           "code_p": [codes["up"]], "code_n": [codes["dn"]],
           "z_up_ohm": [], "z_dn_ohm": [], "code_error": [], "legs": [], "best_code": []}
    for array in ARRAYS:
        kind = array[:2]
        table = sweeps[array]
        best = best_code(table)
        code = codes[kind]
        out[f"z_{kind}_ohm"].append(table[code])
        out["code_error"].append(abs(code - best))
        out["legs"].append(16 + code)
        out["best_code"].append(best)
    out["swing_vppd"] = [dc["diff_hi"] - dc["diff_lo"]]
    out["same_sample_uv"] = [worst * 1e6]
    if "tran_reruns" in tran:
        out["tran_reruns"] = [tran["tran_reruns"]]
    return out


def parents():
    """The parent cells, in order, without their .include lines (the leaves are in the netlist)."""
    text = []
    for name in PARENTS:
        lines = (ROOT / "analog" / f"{name}.sp").read_text().split("\n")
        text += [line for line in lines if not line.lower().startswith(".include")]
    return "\n".join(text) + "\n"


def output_path(text, keep):
    """tx_analog's output-path instances moved to the end of its subcircuit (keep) or left out."""
    lines = text.split("\n")
    start = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt tx_analog ")]
    end = [i for i, line in enumerate(lines) if line.lower().startswith(".ends tx_analog")]
    if len(start) != 1 or len(end) != 1:
        raise BadInput("the parents should hold one tx_analog subcircuit")
    body, moved, i = [], {}, start[0] + 1
    while i < end[0]:
        j = i + 1
        while j < end[0] and lines[j].startswith("+"):
            j += 1
        name = lines[i].split()[0] if lines[i].split() else ""
        if name in OUTPUT_PATH and name not in moved:
            moved[name] = lines[i:j]
        else:
            body += lines[i:j]
        i = j
    missing = [name for name in OUTPUT_PATH if name not in moved]
    if missing:
        raise BadInput(f"tx_analog lacks the output-path instances {missing}")
    tail = [line for name in OUTPUT_PATH for line in moved[name]] if keep else []
    return "\n".join(lines[:start[0] + 1] + body + tail + lines[end[0]:])


def hold_logic(text):
    """Replace the d_cosim instance ALOGIC by one d_pulldown per output bit."""
    lines = text.split("\n")
    starts = [i for i, line in enumerate(lines) if line.split()[:1] == ["ALOGIC"]]
    if len(starts) != 1:
        raise BadInput(f"heltra_io should hold one ALOGIC instance, found {len(starts)}")
    end = starts[0] + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    instance = " ".join(line.lstrip("+") for line in lines[starts[0]:end])
    vectors = re.findall(r"\[([^\]]*)\]", instance)
    if len(vectors) != 2 or len(vectors[1].split()) != 44:
        raise BadInput("the ALOGIC instance is not [4 inputs] [44 outputs] as expected")
    hold = [f"AHOLD_{node} {node} heltra_hold" for node in vectors[1].split()]
    return "\n".join(lines[:starts[0]] + hold + lines[end:])


def ngspice(folder, name, text):
    deck = folder / f"{name}_run.sp"
    deck.write_text(text)
    out = folder / f"{name}.out"
    out.unlink(missing_ok=True)
    with open(folder / f"{name}_run.log", "w") as log_file:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log_file,
                              stderr=subprocess.STDOUT, timeout=3600)
    log = (folder / f"{name}_run.log").read_text(errors="replace")
    trouble = TROUBLE.findall(log)
    if done.returncode != 0 or trouble:
        first = [line for line in log.split("\n") if TROUBLE.search(line)][:3]
        raise BadInput(f"ngspice {name} failed (exit {done.returncode}): {first}; see {name}_run.log")
    if not out.exists():
        raise BadInput(f"the {name} deck wrote no {out.name}")
    return out.read_text()


# The calibration transients (here and in the readiness bench) integrate with the
# trapezoidal rule damped toward backward Euler (xmu 0.4) at the XSPICE truncation
# tolerance 7: at tt 68 s against 150 s with gear at ngspice's own 1 for 'A' devices,
# the same codes, taps and CAL_DONE time at the four corners and eight mismatch
# samples. One of those twelve runs stopped on a too-small time step, as runs of
# these decks at other settings have (doc/failures.md); such a run is made once more
# with these options taken out (gear, truncation tolerance 1), and the bench prints
# how many were (tran_reruns).
FAST_TRAN = "xtrtol=7 method=trap xmu=0.4"
STEP_STOP = re.compile(r"[Tt]imestep too small")


def transient(folder, name, text):
    """ngspice(folder, name, text), made again without FAST_TRAN if it stopped on a
    too-small time step; its output text with a last line "tran_reruns 0" or "1",
    written back to {name}.out."""
    if FAST_TRAN not in text:
        raise BadInput(f"the {name} deck does not set {FAST_TRAN}")
    try:
        out, reruns = ngspice(folder, name, text), 0
    except BadInput:
        log = (folder / f"{name}_run.log").read_text(errors="replace")
        if not STEP_STOP.search(log):
            raise
        (folder / f"{name}_run.log").rename(folder / f"{name}_stopped_run.log")
        out, reruns = ngspice(folder, name, text.replace(FAST_TRAN, "")), 1
    out += f"tran_reruns {reruns}\n"
    (folder / f"{name}.out").write_text(out)
    return out


def decks(header, netlist):
    """(calibration deck, sweep deck with {code_p} {code_n} to fill) as text."""
    cells = parents()
    circuit = (ROOT / "benches" / "cal_circuit.sp").read_text()
    outputs = (ROOT / "benches" / "cal_outputs.sp").read_text()

    def deck(title, cells, lines, control):
        return (f"* cal: {title}\n" + header + RSHUNT + SOLVER + f".include {NOMINAL}\n" + netlist + cells + circuit + lines
                + (ROOT / "benches" / control).read_text() + ".end\n")
    tran = deck("calibration", output_path(cells, keep=False), f".csparam tstop={TSTOP}\n", "cal_tran.sp")
    dc = deck("code sweeps", hold_logic(output_path(cells, keep=True)),
              outputs + ".model heltra_hold d_pulldown\n"
              ".param code_p=CODE_P code_n=CODE_N\n.csparam code_p={code_p} code_n={code_n}\n", "cal_dc.sp")
    return tran, dc


def run(folder):
    """The calibration run, then the sweep run at its codes (benches/cal_circuit.sp): their outputs' text."""
    tran_deck, dc_deck = decks(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                               pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    # ngspice lowers the case of a sim_args path: give d_cosim a link in the run folder
    vvp = ROOT / "build" / "logic" / "heltra_logic.vvp"
    if not vvp.exists():
        raise BadInput(f"{vvp} is missing: run make logic")
    link = folder / "heltra_logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    tran = transient(folder, "cal_tran", tran_deck)
    facts, _ = parse(tran)
    for need in ("code_p", "code_n", "cal_done"):
        if need not in facts:
            raise BadInput(f"the calibration run wrote no {need}")
    codes = calibrated_codes(facts)
    for name, code in (("CODE_P", codes["up"]), ("CODE_N", codes["dn"])):
        dc_deck = dc_deck.replace(f"={name}", f"={code}")
    dc = ngspice(folder, "cal_dc", dc_deck)
    return tran, dc


def main(argv):
    """Simulate (or read FILE_TRAN FILE_DC), print "name = value" lines; non-zero on any failure or CAL_ERR."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if len(argv) == 3:
            tran, dc = ((folder / name).read_text() for name in argv[1:])
        elif len(argv) == 1:
            tran, dc = run(folder)
        else:
            raise BadInput("usage: cal.py [FILE_TRAN FILE_DC]")
        tran_facts, tran_sweeps = parse(tran)
        dc_facts, sweeps = parse(dc)
        if any(tran_sweeps.values()):
            raise BadInput("the calibration run's file holds sweep lines")
        result = figures(tran_facts, dc_facts, sweeps)
    except (BadInput, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"cal.py: {error}", file=sys.stderr)
        return 1
    for name in ("t_done_us", "q_up", "q_dn"):
        if name in tran_facts:
            result[name] = [tran_facts[name]]
    for name, values in result.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    if result["cal_err"][0] >= 0.5:
        print("cal.py: CAL_ERR is high: the logic flagged its codes as unusable", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
