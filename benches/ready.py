#!/usr/bin/env python3
"""ready: calibration with RST_N released at the foot of the readiness window, on transistors.

A command bench (one run per corner), for the design review's R5-2: readiness
can pass while VDDA is still low, where the rail sags under the replica and the
comparator is slowest. It writes three ngspice decks in $SIGNOFF_DIR, each from
the sign-off header, the netlist (the leaf cells, with the extracted leg_array),
the parent cells (as benches/cal.py reads them), benches/ready_circuit.sp and a
control file:
  1. ready_find.sp: DC, the logic held in readiness B (PD_A on RREF at the mid
     code, sel 01), VDDA swept, straight and swapped: vdda_ready, the lowest
     VDDA from which both decisions are right up to the sweep's top (5 mV grid),
     and vdda_release, the same with MARGIN of input each way (below);
  2. ready_tran.sp: VDDA ramps at 3.3 V/ms (a 1 ms ramp to 3.3 V), RST_N is
     released as it passes vdda_release, the logic calibrates on that slow
     ramp (14.5 us), then VDDA goes on to the corner's level in 2 us;
  3. ready_dc.sp with benches/cal_outputs.sp, code sweeps at the corner's
     VDDA over the calibrated code +-4 (WINDOW): the best code of TXP's pull-up
     and TXN's pull-down arrays, nearest 50 ohm as benches/cal.py picks it (the
     other two arrays are copies at the same codes). The impedance falls with
     every code (one more leg), so a best code inside the window is the best of
     all 32; one at a window edge short of 0 or 31 fails the run.
Found by the bench (signoff sim, tt and ss_cold, one run each): the window's DC
foot, where readiness B first decides right with the rail loaded (0.836 V, i.e.
0.96 VREF), is VDDA 2.315 V at tt and 2.405 V at ss_cold (the error amplifier's
output clamp at VDDA - ~0.55 V keeps the pass gate, so the rail, low below it);
the bench releases at 2.43 V and 2.525 V, and step 1 starts at 2.436 and 2.531 V
with the loaded rail at 0.858 V, on the first readiness try (on_ramp 1).
The figure wrong_code is 1 when CAL_DONE is high without CAL_ERR and a
calibrated code is more than one code from its array's best code, else 0 (the
logic's own CAL_ERR is an allowed outcome: its codes are not to be used).
Prints "name = value" lines. Exits non-zero when a simulation fails, when a
line is missing or garbled, when the window's foot is not inside the sweep, or
when the calibration neither finished nor failed by the end of the run.
Given FILE_FIND FILE_TRAN FILE_DC it reads three such files instead of simulating.
"""

import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import cal  # noqa: E402  (the cal bench: its parents, output path, pick and runner)

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
# heltra_logic's outputs held in readiness B (bit numbers of o[43:0], rtl/heltra_logic.sv):
# ENA 41, SEL0 38, CMPEN 36, CD6 35 (cd = 64, the mid code) high; SWAP 37 from a source
READY_B_HIGH = (41, 38, 36, 35)
SWAP_BIT = 37
SLOPE = 3300.0       # V/s: the slow ramp, 3.3 V in 1 ms
T_RST = 0.5e-6       # RST_N's release, s
T_SLOW = 14.5e-6     # the slow ramp ends 14.5 us after the release (CAL_DONE at ~13.1 us)
TR_ON = 2e-6         # then on to the corner's VDDA
T_END = T_SLOW + TR_ON + 0.2e-6   # the run may stop (at CAL_DONE) from here
TSTOP = 45e-6        # room for a second readiness try (27.2 us later) and its search
# readiness B's DC input at the release, V. Measured in 3 us runs of ready_tran at
# fixed VDDA while the window's foot lay at 1.84 V (tt) and 1.905 V (ss_cold), before
# the error amplifier's output clamp: readiness's first try passed in the transient
# only from a DC input of ~6 mV (tt) or ~10 mV (ss_cold), as the 0.48 VREF tap (~340
# kohm) starts from the previous select's level and the comparator's output rose
# 184 and 197 ns after the select, of the 200 ns to the sample; at 3.7 mV (tt) the
# first try failed and the next came 27 us later. 11 mV passed at both
MARGIN = 11e-3
ARRAYS = ("up_p", "dn_n")   # the arrays that ready_dc sweeps
WINDOW = 4                  # ready_dc sweeps each array's calibrated code +-WINDOW
TRAN_NEEDS = ("cal_done", "cal_err", "code_p", "code_n", "q_up", "q_dn", "t_done_us",
              "t_step1_us", "vdda_step1_v", "vdrv_step1_v", "vdda_end_v")


class BadInput(Exception):
    pass


def parse_find(text):
    """ready_find.out -> (vdd, {swap: [(vdda, cmp, vdrv, vin), ...]}) in the file's order."""
    vdd, points = None, {0: [], 1: []}
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "vdd" and len(words) == 2 and vdd is None:
                vdd = float(words[1])
            elif words[0] == "find" and len(words) == 6 and words[1] in ("0", "1"):
                values = tuple(float(w) for w in words[2:])
                if not all(math.isfinite(v) for v in values):
                    raise ValueError
                points[int(words[1])].append(values)
            else:
                raise ValueError
        except ValueError:
            raise BadInput(f"ready_find: line {number} is not understood or repeated: {line!r}") from None
    if vdd is None or not vdd > 0:
        raise BadInput("ready_find: no vdd line")
    return vdd, points


def window_foot(vdd, points, margin=0.0):
    """(VDDA, VDRV there): the lowest VDDA from which, at every point up to the sweep's
    top, the straight decision is high with at least margin of input, and the
    swapped one low with at least margin the other way."""
    straight, swapped = points[0], points[1]
    if len(straight) < 3 or len(straight) != len(swapped):
        raise BadInput(f"ready_find: {len(straight)} straight and {len(swapped)} swapped points")
    if any(abs(a[0] - b[0]) > 1e-6 for a, b in zip(straight, swapped)):
        raise BadInput("ready_find: the straight and swapped sweeps are not on one VDDA grid")
    order = sorted(range(len(straight)), key=lambda k: -straight[k][0])   # top first
    if any(straight[order[k]][0] - straight[order[k + 1]][0] <= 0 for k in range(len(order) - 1)):
        raise BadInput("ready_find: a VDDA repeats in the sweep")
    foot = None
    for k in order:
        right = (straight[k][1] > vdd / 2 and straight[k][3] >= margin
                 and swapped[k][1] < vdd / 2 and swapped[k][3] <= -margin)
        if not right:
            break
        foot = k
    if foot is None:
        raise BadInput("ready_find: readiness B is wrong at the sweep's top VDDA")
    if foot == order[-1]:
        raise BadInput("ready_find: readiness B is right down to the sweep's foot; the window starts lower")
    return straight[foot][0], straight[foot][2]


def wrong_code(tran, best):
    """1 when CAL_DONE is high, CAL_ERR low and a calibrated code is more than one off
    its array's best code; 0 when the codes are within one, or CAL_ERR is high."""
    for need in ("cal_done", "cal_err", "code_p", "code_n"):
        if need not in tran:
            raise BadInput(f"the calibration run wrote no {need}")
    if set(best) != set(ARRAYS):
        raise BadInput(f"best codes for {sorted(best)}, not {list(ARRAYS)}")
    if tran["cal_err"] >= 0.5:
        return 0
    if tran["cal_done"] < 0.5:
        raise BadInput("the calibration neither finished nor failed by the end of the run")
    codes = {"up": tran["code_p"], "dn": tran["code_n"]}
    return int(max(abs(codes[array[:2]] - best[array]) for array in ARRAYS) > 1)


def window_best(table):
    """The best code of a contiguous window of codes ({code: ohm}), nearest TARGET
    (a tie to the lower code). The impedance must fall with every code; a best code
    at the window's edge, unless that edge is code 0 or 31, fails (it may lie beyond)."""
    codes = sorted(table)
    if len(codes) < 3 or codes != list(range(codes[0], codes[-1] + 1)) or codes[0] < 0 or codes[-1] > 31:
        raise BadInput(f"the sweep window is not 3 or more contiguous codes in 0..31: {codes}")
    ohms = [table[code] for code in codes]
    if not all(math.isfinite(z) and z > 0 for z in ohms):
        raise BadInput("the sweep window has an impedance that is not a positive number")
    if any(b >= a for a, b in zip(ohms, ohms[1:])):
        raise BadInput("the impedance does not fall with every code in the sweep window")
    best = min(codes, key=lambda code: (abs(table[code] - cal.TARGET), code))
    if (best == codes[0] and best > 0) or (best == codes[-1] and best < 31):
        raise BadInput(f"the best code {best} lies at the sweep window's edge {codes[0]}..{codes[-1]}")
    return best


def on_ramp(t_step1_us, t_done_us):
    """1 when step 1 started and CAL_DONE rose while VDDA was still on its slow ramp
    (the whole search ran at the window's foot, as the bench means it to), else 0
    (a time of -1: it never happened)."""
    return int(0 <= t_step1_us <= t_done_us <= T_SLOW * 1e6)


def hold_ready_b(text):
    """Replace the d_cosim instance ALOGIC by holds: readiness B's bits high, SWAP from VSWP."""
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
    nodes = vectors[1].split()            # o[43] first
    hold = []
    for bit in range(43, -1, -1):
        node = nodes[43 - bit]
        if bit == SWAP_BIT:
            hold += [f"ASWP [swp_a] [{node}] ready_swp_adc"]
        else:
            hold += [f"AHOLD_{node} {node} {'ready_hi' if bit in READY_B_HIGH else 'ready_lo'}"]
    hold += [".model ready_hi d_pullup", ".model ready_lo d_pulldown",
             ".model ready_swp_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})",
             "VSWP swp_a 0 0"]
    return "\n".join(lines[:starts[0]] + hold + lines[end:])


def params(vdda_dc, vdda_rel):
    return (f".param vdda_dc={vdda_dc} vdda_rel={vdda_rel} slope={SLOPE:g} t_rst={T_RST:g} "
            f"t_slow={T_RST + T_SLOW:g} tr_on={TR_ON:g} t_end={T_RST + T_END:g}\n")


def deck(title, header, netlist, cells, lines, control):
    return (f"* ready: {title}\n" + header + cal.RSHUNT + cal.SOLVER + netlist
            + (BENCHES / "vdrv_nom.inc").read_text() + cells
            + (BENCHES / "ready_circuit.sp").read_text() + lines
            + (BENCHES / control).read_text() + ".end\n")


def windows(codes):
    """The .csparam line of ready_dc's two sweep windows, each calibrated code +-WINDOW in 0..31."""
    (up_lo, up_hi), (dn_lo, dn_hi) = ((max(0, codes[k] - WINDOW), min(31, codes[k] + WINDOW))
                                      for k in ("code_p", "code_n"))
    return f".csparam up_lo={up_lo} up_hi={up_hi} dn_lo={dn_lo} dn_hi={dn_hi}\n"


def run(folder):
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cells = cal.parents()
    quiet = cal.output_path(cells, keep=False)
    # 1. the window's foot
    find = cal.ngspice(folder, "ready_find", deck(
        "readiness window's foot", header, netlist, hold_ready_b(quiet),
        params(3.0, 3.0) + ".csparam vdd_sw={vdd}\n", "ready_find.sp"))
    vdda_rel, _ = window_foot(*parse_find(find), margin=MARGIN)
    # 2. the calibration, released there on the slow ramp
    vvp = ROOT / "build" / "logic" / "heltra_logic.vvp"
    if not vvp.exists():
        raise BadInput(f"{vvp} is missing: run make logic")
    link = folder / "heltra_logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    tran = cal.transient(folder, "ready_tran", deck(
        "calibration released at the window's foot", header, netlist, quiet,
        params(f"{vdda_rel - SLOPE * T_RST:.6g}", f"{vdda_rel:.6g}")
        + f".csparam tstop={TSTOP:g}\n", "ready_tran.sp"))
    facts, _ = cal.parse(tran)
    codes = {name: int(facts.get(name, 0)) for name in ("code_p", "code_n")}
    if any(c not in cal.CODES for c in codes.values()):
        raise BadInput(f"calibrated codes out of range: {codes}")
    # 3. the code sweeps at the corner's VDDA
    dc = cal.ngspice(folder, "ready_dc", deck(
        "best codes at the final VDDA", header, netlist,
        cal.hold_logic(cal.output_path(cells, keep=True)),
        (BENCHES / "cal_outputs.sp").read_text() + ".model heltra_hold d_pulldown\n"
        + params("{vdda}", "{vdda}")
        + f".param code_p={codes['code_p']} code_n={codes['code_n']}\n"
        + windows(codes), "ready_dc.sp"))
    return find, tran, dc


def figures(find, tran, dc):
    """The three files' text -> {figure: [values]}."""
    vdd, points = parse_find(find)
    vdda_ready, vdrv_ready = window_foot(vdd, points)
    vdda_rel, vdrv_rel = window_foot(vdd, points, margin=MARGIN)
    tran_facts, tran_sweeps = cal.parse(tran)
    if any(tran_sweeps.values()):
        raise BadInput("the calibration run's file holds sweep lines")
    for need in TRAN_NEEDS:
        if need not in tran_facts:
            raise BadInput(f"the calibration run wrote no {need}")
    dc_facts, sweeps = cal.parse(dc)
    if "vdda_v" not in dc_facts or any(sweeps[array] for array in cal.ARRAYS if array not in ARRAYS):
        raise BadInput("the sweep run's file lacks vdda_v or holds other arrays")
    best = {array: window_best(sweeps[array]) for array in ARRAYS}
    out = {"wrong_code": [wrong_code(tran_facts, best)],
           "on_ramp": [on_ramp(tran_facts["t_step1_us"], tran_facts["t_done_us"])],
           "cal_done": [tran_facts["cal_done"]], "cal_err": [tran_facts["cal_err"]],
           "code_p": [tran_facts["code_p"]], "code_n": [tran_facts["code_n"]],
           "best_code_p": [best["up_p"]], "best_code_n": [best["dn_n"]],
           "code_error_p": [abs(tran_facts["code_p"] - best["up_p"])],
           "code_error_n": [abs(tran_facts["code_n"] - best["dn_n"])],
           "vdda_final_v": [dc_facts["vdda_v"]],
           "vdda_ready_v": [vdda_ready], "vdrv_ready_v": [vdrv_ready],
           "vdda_release_v": [vdda_rel], "vdrv_release_v": [vdrv_rel]}
    for name in ("t_step1_us", "vdda_step1_v", "vdrv_step1_v", "t_done_us", "vdda_end_v", "q_up", "q_dn"):
        out[name] = [tran_facts[name]]
    if "tran_reruns" in tran_facts:
        out["tran_reruns"] = [tran_facts["tran_reruns"]]
    return out


def main(argv):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if len(argv) == 4:
            texts = [(folder / name).read_text() for name in argv[1:]]
        elif len(argv) == 1:
            texts = run(folder)
        else:
            raise BadInput("usage: ready.py [FILE_FIND FILE_TRAN FILE_DC]")
        result = figures(*texts)
    except (BadInput, cal.BadInput, OSError, KeyError, cal.subprocess.TimeoutExpired) as error:
        print(f"ready.py: {error}", file=sys.stderr)
        return 1
    for name, values in result.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
