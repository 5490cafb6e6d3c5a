#!/usr/bin/env python3
"""model: block simulations -> the Heltra model (model/heltra.py) -> its eye against a transistor eye.

A command bench (one run per corner). In $SIGNOFF_DIR it writes ngspice decks from the
sign-off header (models, corner, seed), the netlist (the leaf cells, the leg array
extracted from its layout) and the parent cells (analog/heltra_io, replica, regulator,
tx_analog without their .include lines, by benches/cal.py's functions), and runs them
one after the other, one ngspice thread each:
  search      tx_analog on transistors, the codes nearest 50 ohm by the benches' DC
              search in data 1 (benches/code_search.inc)
  regulator   tx_analog static in data 1 at those codes into 100 ohm and 0.5 pF pads
              (bleed and load current present): the rail VDRV (op), its output
              impedance Zout(f) (1 A AC injected at VDRV), the rejection v(VDRV)/v(VDD)
              (AC on the VDD source, 50 mohm source resistance), 10 kHz to 10 GHz; and
              the pads' differential output noise (.noise, an estimate)
  legs        one pull-up and one pull-down unit leg (leg_pu, leg_pd, gate on, VDRV from
              the regulator deck) against the voltage across them: R_leg and its switch
              and rppd parts; the extracted array's pad capacitance at 2.5 GHz (code 18
              driven low, as the leg bench)
  netlist     the extracted leg array's wire capacitance on OUT, summed from
              $SIGNOFF_NETLIST (the extraction is capacitance only); absent: failure
  predriver   splitter and two predrivers into two extracted leg arrays, DIN from a
              PWL through a kit inverter, VDRV a bench source at the regulator's level
              through 0.5 ohm and 30 pF: leg-gate edge (20-80 %), DIN-to-gate and
              DIN-to-output delays of rising and falling data, TXN-TXP skew; again at
              VDD -2 % and +2 % and at VDRV +2 %: delay slopes
  noise       the comparator's input-referred noise (its step-1 bias, as the comp bench)
              and one rppd onto 1 pF against kT/C (the kit's rppd must make noise)
  eye         tx_analog at the searched codes: 16 warm-up bits, one PRBS7 period, 4 bits
              high and 4 low at 5 Gb/s into 100 ohm and 0.5 pF pads, DIN from a kit
              inverter driven by a PWL made here from heltra_py.prbs; measured by
              heltra_py.eye (the top benches' definitions)
Then the model at the same corner from those parameters (written to model_params.json
in $SIGNOFF_DIR), and "name = value" lines, each name saying model or transistors:
eye_error_pct = 100 |eye_model - eye_transistors| / eye_transistors is the row model_eye.
Noise figures are estimates from .noise (ngspice has no periodic noise analysis and its
devices are silent in transient) and carry "est" in their names.
Exits non-zero when a simulation fails or a result is missing or garbled.
"""

import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import cal  # noqa: E402
import heltra  # noqa: E402
from heltra_py import VDRV_NOM, eye, prbs, wrdata  # noqa: E402

UI = 200e-12               # 5 Gb/s
T_DATA = 0.4e-9            # first data bit after the operating point
N_TAIL = 4                 # static bits high, then low, after the PRBS7 period
BAND = (1e4, 1e10)         # AC and noise range, Hz
SUPPLY_STEP = 0.02         # +-2 % on VDD, +2 % on VDRV for the delay slopes
BenchError = cal.BadInput


# reading results
def read_columns(text, names):
    """The named columns of an ngspice wrdata text (heltra_py.wrdata); a bad file raises BenchError."""
    return wrdata.read_columns(text, names, error=BenchError)


def facts_of(text, needs):
    """'name value' lines (cal.parse) with every needed name present."""
    facts, sweeps = cal.parse(text)
    if any(sweeps.values()):
        raise BenchError("an output file holds sweep lines")
    missing = [n for n in needs if n not in facts]
    if missing:
        raise BenchError(f"the output lacks {missing}")
    bad = [n for n in needs if not math.isfinite(facts[n])]
    if bad:
        raise BenchError(f"the output has values that are not finite: {bad}")
    return facts


def wire_capacitance(netlist, cell="leg_array", port="OUT"):
    """Sum of the extracted capacitors on the array's OUT inside its subcircuit (F)."""
    lines = netlist.split("\n")
    start = [i for i, l in enumerate(lines) if l.lower().startswith(f".subckt {cell} ")]
    if len(start) != 1:
        raise BenchError(f"the netlist holds {len(start)} subcircuits {cell}, not one")
    total, count = 0.0, 0
    for line in lines[start[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and port in (words[1], words[2]):
            try:
                total += float(words[3])
            except ValueError:
                raise BenchError(f"an extracted capacitor is not a number: {line!r}") from None
            count += 1
    if count == 0:
        raise BenchError(f"the netlist's {cell} has no capacitor on {port}: not the extracted array")
    return total


def slopes(delays, vdd, vdrv, step=SUPPLY_STEP):
    """Delay slopes (s/V) from the runs at VDD -step, +step and VDRV +step."""
    k_vdd = (delays["vdd_hi"] - delays["vdd_lo"]) / (2 * step * vdd)
    k_vdrv = (delays["vdrv_hi"] - delays["nom"]) / (step * vdrv)
    return k_vdd, k_vdrv


PREDRIVER_RUNS = (("nom", 1.0, 1.0), ("vdd_lo", 1 - SUPPLY_STEP, 1.0), ("vdd_hi", 1 + SUPPLY_STEP, 1.0),
                  ("vdrv_hi", 1.0, 1 + SUPPLY_STEP))


def predriver_figures(facts):
    """Crossing times of the predriver deck -> delays, skew and edges (seconds).
    delay_rise_RUN: DIN rising through VDD/2 to the differential zero crossing (mean of
    two edges), delay_fall_RUN the same for falling data; skew_rise_s, skew_fall_s:
    TXN's mid-level crossing less TXP's at rising and at falling data (mean of two edges
    each; the two can differ in sign); edge_s: the worst 20-80 % time of the
    16-leg groups' gate nets PG0 and NG0 of TXP, two rises and two falls each;
    delay_din_gate_s: DIN to the first gate net to reach mid level, mean of the edges."""
    def get(name):
        if name not in facts or not math.isfinite(facts[name]):
            raise BenchError(f"the predriver run lacks {name}")
        return facts[name]
    out = {}
    for run, _, _ in PREDRIVER_RUNS:
        out[f"delay_rise_{run}"] = sum(get(f"out_r{k}_{run}") - get(f"din_r{k}_{run}") for k in (1, 2)) / 2
        out[f"delay_fall_{run}"] = sum(get(f"out_f{k}_{run}") - get(f"din_f{k}_{run}") for k in (1, 2)) / 2
    out["skew_rise_s"] = sum(get(f"txn_f{k}_nom") - get(f"txp_r{k}_nom") for k in (1, 2)) / 2
    out["skew_fall_s"] = sum(get(f"txn_r{k}_nom") - get(f"txp_f{k}_nom") for k in (1, 2)) / 2
    edges_pg = [get(f"pg20_f{k}_nom") - get(f"pg80_f{k}_nom") for k in (1, 2)]
    edges_pg += [get(f"pg80_r{k}_nom") - get(f"pg20_r{k}_nom") for k in (1, 2)]
    edges_ng = [get(f"ng80_r{k}_nom") - get(f"ng20_r{k}_nom") for k in (1, 2)]
    edges_ng += [get(f"ng20_f{k}_nom") - get(f"ng80_f{k}_nom") for k in (1, 2)]
    if min(edges_pg + edges_ng) <= 0:
        raise BenchError("a gate edge of the predriver run is not positive")
    out["edge_pg_s"], out["edge_ng_s"] = max(edges_pg), max(edges_ng)
    out["edge_s"] = max(out["edge_pg_s"], out["edge_ng_s"])
    # DIN rising: PG0 falls (pull-up on) and NG0 falls (pull-down off); the earlier one
    out["delay_din_gate_s"] = sum(min(get(f"pg50_f{k}_nom"), get(f"ng50_f{k}_nom")) - get(f"din_r{k}_nom")
                                  for k in (1, 2)) / 2
    for name in ("delay_rise_nom", "delay_fall_nom"):
        if not 0 < out[name] < 1e-9:
            raise BenchError(f"{name} = {out[name]:.3g} s is not a delay")
    return out


# deck pieces
def group_bits(code):
    """Group enables of a code: group 0 (the base) always, group k = 1..5 for bit k-1."""
    if code not in heltra.CODES:
        raise BenchError(f"code {code} is outside 0..31")
    return [1] + [(code >> (k - 1)) & 1 for k in range(1, 6)]


def tx_bench(din_source):
    """tx_analog with the bench around it (as the top benches): supplies (VDD through
    50 mohm, VSUP carries AC), reference, bias sink, RREF, 100 ohm line (VIL reads its
    current), 0.5 pF pads, DIN through a kit inverter from din_source (a line defining
    VDINSRC on node dinsrc), main enables from bench levels VENPk/VENNk through kit
    inverters (level high = enable low), replica and comparator off."""
    lines = [
        "VSUP vsup 0 {vdd} ac 0", "RSUP vsup vdd 0.05", "VDDA vdda 0 {vdda}", "VDDB vddb 0 {vdd}",
        f"VR vr 0 {VDRV_NOM:g}", "RVR vr vref 1k", "IREF 0 nref 10u",
        "XMR nref nref 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "XMI ibias nref 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "RREF vdrv rref 150",
        "VIL txp tl 0", "RT tl txn 100", "CPP txp 0 0.5p", "CPN txn 0 0.5p",
        "IZ 0 vdrv 0 ac 0",
        din_source,
        "XDN din dinsrc 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=8.68u pd=4.38u",
        "XDP din dinsrc vddb vddb sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
        ".subckt model_inv A Y VDD VSS",
        "XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "XP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        ".ends model_inv",
        "XOFF vddb off vddb 0 model_inv"]
    for side in ("P", "N"):
        for k in range(6):
            lines += [f"VEN{side}{k} sen{side.lower()}{k} 0 {{vdd}}",
                      f"XEN{side}{k} sen{side.lower()}{k} en{side.lower()}{k} vddb 0 model_inv"]
    enp = " ".join(f"enp{k}" for k in range(6))
    enn = " ".join(f"enn{k}" for k in range(6))
    lines += [f"XA vdd 0 vdda vref ibias vdrv rref din txp txn {enp} {enn}",
              "+ " + " ".join(["off"] * 20) + " cmp tx_analog"]
    return "\n".join(lines) + "\n"


def set_codes(up, dn):
    """Control lines that set the main enables to codes up (ENP) and dn (ENN)."""
    out = []
    for side, code in (("P", up), ("N", dn)):
        for k, on in enumerate(group_bits(code)):
            out.append(f"alter VEN{side}{k} dc = {0 if on else '$vh'}")
    return out


def din_pwl(bits, ui, start, name="VDINSRC", node="dinsrc"):
    """A PWL source of the bits, inverted (a kit inverter follows it), from heltra_py.prbs."""
    points = prbs.pwl([1 - b for b in bits], ui, start, 0.0, 1.0, idle=1)
    return f"{name} {node} 0 PWL(\n" + "\n".join(f"+ {t:.6e} {{{v:g}*vdd}}" for t, v in points) + "\n+ )"


def eye_bits():
    return prbs.prbs7(prbs.WARMUP + prbs.PERIOD) + [1] * N_TAIL + [0] * N_TAIL


# decks
class Run:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.base = header + cal.RSHUNT + netlist + cal.parents()

    def ngspice(self, name, body):
        return cal.ngspice(self.folder, name, f"* model bench: {name}\n" + self.base + body + ".end\n")

    def search(self):
        """Transistor codes: the benches' DC search (benches/code_search.inc) in data 1."""
        ctrl = [".control", "set num_threads=1", "save vdd vdrv txp txn vil#branch", "op",
                "let vhv = v(vdd)", 'set vh = "$&vhv"',
                # the base group on; the code groups' sources: level low = group enabled
                "alter VENP0 dc = 0", "alter VENN0 dc = 0",
                "set cs_su = VENP", "set cs_sd = VENN", "set cs_u1 = 0", "set cs_u0 = $vh",
                "set cs_d1 = 0", "set cs_d0 = $vh", ".endc",
                f".include {ROOT / 'benches' / 'code_search.inc'}",
                ".control", 'echo "code_up $cs_pu" > search.out', 'echo "code_dn $cs_pd" >> search.out',
                'echo "z_up $cs_zu" >> search.out', 'echo "z_dn $cs_zd" >> search.out', ".endc"]
        # data 1: the DIN source held at 0, so the inverter drives DIN high
        facts = facts_of(self.ngspice("search", tx_bench("VDINSRC dinsrc 0 0") + "\n".join(ctrl) + "\n"),
                         ("code_up", "code_dn", "z_up", "z_dn"))
        codes = {}
        for kind in ("up", "dn"):
            code = facts[f"code_{kind}"]
            if code != int(code) or int(code) not in heltra.CODES:
                raise BenchError(f"the search's {kind} code {code} is not a code")
            codes[kind] = int(code)
        return codes, {"z_up": facts["z_up"], "z_dn": facts["z_dn"]}

    def regulator(self, codes):
        lo, hi = BAND
        ctrl = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                "save vdd vdrv txp txn vil#branch", "op", "let vhv = v(vdd)", 'set vh = "$&vhv"']
        ctrl += set_codes(codes["up"], codes["dn"])
        ctrl += ["op", "let vd = v(vdrv)", "let il = vil#branch",
                 'echo "vdrv_v $&vd" > regulator.out', 'echo "i_load_a $&il" >> regulator.out',
                 "alter IZ acmag=1", f"ac dec 10 {lo:g} {hi:g}",
                 "let zre = real(v(vdrv))", "let zim = imag(v(vdrv))", "wrdata zout.dat zre zim",
                 "alter IZ acmag=0", "alter VSUP acmag=1", f"ac dec 10 {lo:g} {hi:g}",
                 "let h = v(vdrv)/v(vdd)", "let hre = real(h)", "let him = imag(h)", "wrdata psrr.dat hre him",
                 # the pads' output noise in this static state; the source of the
                 # transfer is VSUP (only the output noise is used)
                 "delete all", f"noise v(txp,txn) VSUP dec 10 {lo:g} {hi:g}",
                 # the integrated noise is the current plot after the analysis
                 "let on = onoise_total", 'echo "out_noise_vrms $&on" >> regulator.out', ".endc"]
        # the sparse solver for this deck: KLU breaks .noise in ngspice
        text = self.ngspice("regulator", ".options sparse\n" + tx_bench("VDINSRC dinsrc 0 0") + "\n".join(ctrl) + "\n")
        facts = facts_of(text, ("vdrv_v", "i_load_a", "out_noise_vrms"))
        zout = read_columns((self.folder / "zout.dat").read_text(), ("frequency", "zre", "zim"))
        psrr = read_columns((self.folder / "psrr.dat").read_text(), ("frequency", "hre", "him"))
        return facts, zout, psrr

    def legs(self, vdrv):
        v = f"{vdrv:.6f}"
        top = vdrv - 0.02
        body = [
            f"VDRVA vdrva 0 {v}", "VGU gu 0 0", "VGD gd 0 {vdd}",
            "XPU vdrva 0 gu pu leg_pu", "XPD 0 gd pd leg_pd", "VPU pu 0 0", "VPD pd 0 0",
            # the extracted array, pull-down on at code 18 (groups 0, 2, 5), AC at the pad
            f"VCM vcm 0 {vdrv / 2:.6f} ac 1", "RTA vcm ao 50",
            "XARR vdrva 0 ao pg0 pg1 pg2 pg3 pg4 pg5 ng0 ng1 ng2 ng3 ng4 ng5 leg_array"]
        for k, on in enumerate(group_bits(18)):
            body += [f"VPG{k} pg{k} 0 {{vdd}}", f"VNG{k} ng{k} 0 {'{vdd}' if on else 0}"]
        ctrl = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                f"dc VPU 0 {top:.4f} 0.01",
                "let ileg = i(VPU)", f"let vacross = {v} - v(pu)", "let rleg = vacross/ileg",
                f"let rsw = ({v} - v(xpu.sw))/ileg", "let rpoly = (v(xpu.sw) - v(pu))/ileg",
                "wrdata leg_up.dat vacross rleg rsw rpoly",
                f"dc VPD 0.02 {vdrv:.4f} 0.01",
                "let ileg = -i(VPD)", "let vacross = v(pd)", "let rleg = v(pd)/ileg",
                "let rsw = v(xpd.sw)/ileg", "let rpoly = (v(pd) - v(xpd.sw))/ileg",
                "wrdata leg_dn.dat vacross rleg rsw rpoly",
                "ac lin 1 2.5e9 2.5e9", "let y = -i(VCM)/v(ao)", "let cf = imag(y)/(2*pi*2.5e9)",
                'echo "c_array_f $&cf" > legs.out', ".endc"]
        facts = facts_of(self.ngspice("legs", "\n".join(body + ctrl) + "\n"), ("c_array_f",))
        curves = {}
        for kind in ("up", "dn"):
            d = read_columns((self.folder / f"leg_{kind}.dat").read_text(), ("vacross", "rleg", "rsw", "rpoly"))
            order = np.argsort(d["vacross"])
            curves[f"leg_{kind}"] = {"v": d["vacross"][order].tolist(), "r_leg": d["rleg"][order].tolist(),
                                     "r_sw": d["rsw"][order].tolist(), "r_poly": d["rpoly"][order].tolist()}
        return facts, curves

    def predriver(self, codes, vdrv):
        # DIN: low, then rises at 0.3 ns, falls at 1.3 ns, rises at 2.3 ns, falls at 3.3 ns: runs of
        # five bits, so that a gate whose edge is several times slower than the design's (a
        # slip in a final stage) still completes each edge and is measured, not lost; the run
        # ends 1.2 ns after the last edge (the delay is ~0.29 ns at tt and longer at ss).
        # Largest step 2 ps: ten or more points on the fastest gate edge (24 ps 20-80 % at
        # ff_cold, drv bench)
        bits = [0] + [1] * 5 + [0] * 5 + [1] * 5 + [0] * 6
        body = ["VDD vdd 0 {vdd}", "VDDB vddb 0 {vdd}", f"VDRVS vdrvs 0 {vdrv:.6f}", "RDRV vdrvs vdrv 0.5",
                "CDEC vdrv 0 30p", din_pwl(bits, UI, 0.1e-9, name="VDINS", node="dins"),
                "RDINS dins dinr 100",
                "XMDN din dinr 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=8.68u pd=4.38u",
                "XMDP din dinr vddb vddb sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
                "XSPL din d db vdd 0 splitter"]
        ep = " ".join(f"ep{k}" for k in range(6))
        en = " ".join(f"en{k}" for k in range(6))
        for s in ("p", "n"):
            pg = " ".join(f"pg{s}{k}" for k in range(6))
            ng = " ".join(f"ng{s}{k}" for k in range(6))
            body += [f"XPRE{s.upper()} {'d' if s == 'p' else 'db'} {ep} {en}", f"+ {pg} {ng} vdd 0 predriver",
                     f"XARR{s.upper()} vdrv 0 tx{s} {pg} {ng} leg_array", f"CPAD{s.upper()} tx{s} 0 0.5p"]
        body.append("RLOAD txp txn 100")
        for k, (u, d) in enumerate(zip(group_bits(codes["up"]), group_bits(codes["dn"]))):
            body += [f"VEP{k} ep{k} 0 {'{vdd}' if u else 0}", f"VEN{k} en{k} 0 {'{vdd}' if d else 0}"]
        ctrl = [".control", "set num_threads=1", "save din txp txn pgp0 ngp0 vdd",
                "op", "let vnom = v(vdd)", 'set vn = "$&vnom"', "let h0 = 0.5*vnom", 'set h = "$&h0"',
                "let v20 = 0.2*vnom", "let v80 = 0.8*vnom", 'set v20 = "$&v20"', 'set v80 = "$&v80"',
                'echo "vdd_nom $&vnom" > predriver.out']
        for name, fv, fd in PREDRIVER_RUNS:
            ctrl += [f"let x = {fv}*$vn", "alter VDD dc = $&x", f"alter VDRVS dc = {vdrv * fd:.6f}",
                     "tran 1p 4.5n 0 2p", "let vdf = v(txp) - v(txn)",
                     "let mp = (vecmax(v(txp)) + vecmin(v(txp)))/2", "let mn = (vecmax(v(txn)) + vecmin(v(txn)))/2",
                     'set mp = "$&mp"', 'set mn = "$&mn"']
            meas = [(f"din_r{k}", f"v(din)=$h rise={k}") for k in (1, 2)]
            meas += [(f"din_f{k}", f"v(din)=$h fall={k}") for k in (1, 2)]
            meas += [(f"out_r{k}", f"vdf=0 rise={k}") for k in (1, 2)]
            meas += [(f"out_f{k}", f"vdf=0 fall={k}") for k in (1, 2)]
            if name == "nom":
                for k in (1, 2):
                    meas += [(f"txp_r{k}", f"v(txp)=$mp rise={k}"), (f"txn_f{k}", f"v(txn)=$mn fall={k}"),
                             (f"txp_f{k}", f"v(txp)=$mp fall={k}"), (f"txn_r{k}", f"v(txn)=$mn rise={k}"),
                             (f"pg80_f{k}", f"v(pgp0)=$v80 fall={k}"), (f"pg20_f{k}", f"v(pgp0)=$v20 fall={k}"),
                             (f"pg20_r{k}", f"v(pgp0)=$v20 rise={k}"), (f"pg80_r{k}", f"v(pgp0)=$v80 rise={k}"),
                             (f"ng20_r{k}", f"v(ngp0)=$v20 rise={k}"), (f"ng80_r{k}", f"v(ngp0)=$v80 rise={k}"),
                             (f"ng80_f{k}", f"v(ngp0)=$v80 fall={k}"), (f"ng20_f{k}", f"v(ngp0)=$v20 fall={k}"),
                             (f"pg50_f{k}", f"v(pgp0)=$h fall={k}"), (f"ng50_f{k}", f"v(ngp0)=$h fall={k}")]
            for m, cond in meas:
                ctrl += [f"meas tran {m} when {cond}", f'echo "{m}_{name} $&{m}" >> predriver.out']
        ctrl.append(".endc")
        text = self.ngspice("predriver", "\n".join(body + ctrl) + "\n")
        return predriver_figures(facts_of(text, ("vdd_nom",)))

    def noise(self, temp_c):
        lo, hi = BAND
        body = ["VDDA vdda 0 {vdda}", "VDDX vddx 0 {vdd}", f"VDRVN vdrvn 0 {VDRV_NOM:g}",
                "XMB bp bp vdda vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u", "IB bp 0 10u",
                # EN high: a kit inverter with its input at VSS
                "XMEN en 0 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
                "XMEP en 0 vddx vddx sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
                # step 1's common mode (VDRV/4) through the divider tap's 2.4 kohm
                "VCP cp 0 0.218 ac 1", "RCP cp inp 2.4k", "VCN cn 0 0.218", "RCN cn inn 2.4k",
                "XC inp inn en cout vdda vddx vdrvn 0 bp comparator",
                "XCL cb cout 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u",
                # one rppd onto 1 pF: its integrated noise is sqrt(kT/C) if the model makes noise
                "VRN rn0 0 0 ac 1", "XRN rn0 rn 0 rppd w=2u l=12.2u", "CRN rn 0 1p"]
        ctrl = [".control", "set num_threads=1",
                f"noise v(xc.out1) VCP dec 10 {lo:g} {hi:g}",
                "setplot noise1", "let g1 = onoise_spectrum[0]/inoise_spectrum[0]",
                "setplot noise2", "let cn = onoise_total/noise1.g1",
                'echo "cmp_noise_vrms $&cn" > noise.out',
                "noise v(rn) VRN dec 20 1k 1T", "let rn = onoise_total",
                'echo "rppd_noise_vrms $&rn" >> noise.out', ".endc"]
        facts = facts_of(self.ngspice("noise", ".options sparse\n" + "\n".join(body + ctrl) + "\n"),
                         ("cmp_noise_vrms", "rppd_noise_vrms"))
        expected = heltra.thermal_noise_kt_c(temp_c, 1e-12)
        facts["rppd_noise_ratio"] = facts["rppd_noise_vrms"] / expected
        if not 0.8 < facts["rppd_noise_ratio"] < 1.25:
            raise BenchError(f"the rppd onto 1 pF gives {facts['rppd_noise_vrms'] * 1e6:.1f} uVrms against "
                             f"kT/C {expected * 1e6:.1f} uVrms: .noise does not see the resistor's noise")
        return facts

    def eye(self, codes):
        bits = eye_bits()
        nbits = len(bits)
        tstop = T_DATA + (nbits + 1) * UI
        ctrl = [".control", "set num_threads=1", "save vdd vdda vdrv txp txn vsup#branch vdda#branch",
                "op", "let vhv = v(vdd)", 'set vh = "$&vhv"'] + set_codes(codes["up"], codes["dn"]) + [
                f"tran 1p {tstop:.6e} 0 20p",
                "let ptot = -(v(vdd)*vsup#branch + v(vdda)*vdda#branch)",
                "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                "wrdata eye.dat txp txn ptot vdrv", 'echo "done 1" > eye.out', ".endc"]
        # reltol 1e-3 for this long transient, as the top benches (benches/tx_bench.inc)
        facts_of(self.ngspice("eye", ".option reltol=1e-3\n" + tx_bench(din_pwl(bits, UI, T_DATA))
                              + "\n".join(ctrl) + "\n"), ("done",))
        waves = eye.read_waves(self.folder / "eye.dat")
        if "vdrv" not in waves:
            raise BenchError("eye.dat has no vdrv column")
        info = {"ui": UI, "tdata": T_DATA, "nwarm": prbs.WARMUP, "nprbs": prbs.PERIOD, "ntail": N_TAIL}
        result = eye.measure(waves, info, bits)
        window = (waves["time"] >= T_DATA + prbs.WARMUP * UI) & (waves["time"] <= T_DATA + (prbs.WARMUP + prbs.PERIOD) * UI)
        result["ripple_vpp"] = float(np.ptp(waves["vdrv"][window]))
        return result


# the model at this corner
def params_from(corner, temp_c, vdd, reg, zout, psrr, legs, curves, c_wire, pre, noise):
    k_vdd, k_vdrv = slopes({n: 0.5 * (pre[f"delay_rise_{n}"] + pre[f"delay_fall_{n}"])
                            for n in ("nom", "vdd_lo", "vdd_hi", "vdrv_hi")}, vdd, reg["vdrv_v"])
    return {"corner": corner, "temp_c": temp_c, "vdd_v": vdd, "vdrv_v": reg["vdrv_v"],
            "c_array_f": legs["c_array_f"], "c_array_wire_f": c_wire,
            "edge_s": pre["edge_s"], "skew_rise_s": pre["skew_rise_s"], "skew_fall_s": pre["skew_fall_s"],
            "delay_rise_s": pre["delay_rise_nom"], "delay_fall_s": pre["delay_fall_nom"],
            "k_vdd_s_per_v": k_vdd, "k_vdrv_s_per_v": k_vdrv,
            "cmp_noise_vrms": noise["cmp_noise_vrms"], "out_noise_vrms": reg["out_noise_vrms"],
            "out_noise_band_hz": BAND[1],
            **curves,
            "zout": {"f": zout["frequency"].tolist(), "re": zout["zre"].tolist(), "im": zout["zim"].tolist()},
            "psrr": {"f": psrr["frequency"].tolist(), "re": psrr["hre"].tolist(), "im": psrr["him"].tolist()}}


def model_figures(params, codes_t, z_t, eye_t):
    """The model at the parameters' corner and its comparison with the transistor eye."""
    p = heltra.check_params(params)
    op = heltra.operating_point(p)
    e = heltra.eye(p, UI, bits=eye_bits(), ntail=N_TAIL, op=op)
    steps = [float(heltra.code_step_pct(op["code_up"])), float(heltra.code_step_pct(op["code_dn"]))]
    f1m = 1e6
    noise = heltra.noise_estimates(p, e["eye_v"], op)
    out = {
        "eye_error_pct": 100.0 * abs(e["eye_v"] - eye_t["eye_height_v"]) / eye_t["eye_height_v"],
        "eye_model_v": e["eye_v"], "eye_transistors_v": eye_t["eye_height_v"],
        "eye_ratio_model": e["eye_ratio"], "eye_ratio_transistors": eye_t["eye_ratio"],
        "swing_model_vppd": op["swing_vppd"], "swing_transistors_vppd": eye_t["swing_dc_vppd"],
        "bit_errors_transistors": eye_t["bit_errors"], "bit_errors_model": e["bit_errors"],
        "z_up_model_ohm": op["z_up"], "z_dn_model_ohm": op["z_dn"],
        "z_up_transistors_ohm": z_t["z_up"], "z_dn_transistors_ohm": z_t["z_dn"],
        "code_up_model": op["code_up"], "code_dn_model": op["code_dn"],
        "code_up_transistors": codes_t["up"], "code_dn_transistors": codes_t["dn"],
        "step_max_model_pct": max(steps),
        "ripple_model_mvpp": 1e3 * e["ripple_vpp"], "ripple_transistors_mvpp": 1e3 * eye_t["ripple_vpp"],
        "rj_1mhz_model_ps_per_mv": float(heltra.ripple_jitter_ps_per_mv(p, f1m)),
        "cmp_noise_est_uvrms": 1e6 * noise["cmp_noise_est_vrms"],
        "quarter_leg_model_uv": 1e6 * noise["quarter_leg_v"],
        "cmp_noise_est_per_quarter_leg": noise["cmp_noise_est_per_quarter_leg"],
        "out_noise_est_uvrms": 1e6 * noise["out_noise_est_vrms"],
        "out_noise_est_per_eye": noise["out_noise_est_per_eye"],
        "r_leg_up_ohm": op["r_leg_up"], "r_leg_dn_ohm": op["r_leg_dn"],
        "r_sw_up_ohm": op["r_sw_up"], "r_sw_dn_ohm": op["r_sw_dn"],
        "r_poly_up_ohm": op["r_poly_up"], "r_poly_dn_ohm": op["r_poly_dn"],
        "c_array_ff": 1e15 * p["c_array_f"], "c_array_wire_ff": 1e15 * p["c_array_wire_f"],
        "tau_diff_model_ps": 1e12 * e["tau_d"],
        "edge_ps": 1e12 * p["edge_s"], "skew_rise_ps": 1e12 * p["skew_rise_s"],
        "skew_fall_ps": 1e12 * p["skew_fall_s"],
        "delay_rise_ps": 1e12 * p["delay_rise_s"], "delay_fall_ps": 1e12 * p["delay_fall_s"],
        "k_vdd_ps_per_mv": p["k_vdd_s_per_v"] * 1e9, "k_vdrv_ps_per_mv": p["k_vdrv_s_per_v"] * 1e9,
        "vdrv_v": p["vdrv_v"],
        "zout_1mhz_ohm": float(abs(heltra.zout_at(p, 1e6))), "zout_100mhz_ohm": float(abs(heltra.zout_at(p, 1e8))),
        "zout_1ghz_ohm": float(abs(heltra.zout_at(p, 1e9))),
        "psrr_1mhz_db": float(-20 * math.log10(abs(heltra.psrr_gain_at(p, 1e6)))),
    }
    return out


def run(folder):
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    c_wire = wire_capacitance(netlist)
    r = Run(folder, header, netlist)
    codes, z_t = r.search()
    reg, zout, psrr = r.regulator(codes)
    legs, curves = r.legs(reg["vdrv_v"])
    pre = r.predriver(codes, reg["vdrv_v"])
    noise = r.noise(temp_c)
    params = params_from(corner, temp_c, vdd, reg, zout, psrr, legs, curves, c_wire, pre, noise)
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    eye_t = r.eye(codes)
    figures = model_figures(params, codes, z_t, eye_t)
    figures["rppd_noise_est_ratio"] = noise["rppd_noise_ratio"]
    figures["i_load_transistors_ma"] = 1e3 * reg["i_load_a"]
    return figures


def main(argv):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if len(argv) != 1:
            raise BenchError("usage: model.py (in a sign-off run folder)")
        figures = run(folder)
    except (BenchError, eye.BadInput, heltra.BadParams, OSError, KeyError, ValueError,
            subprocess.TimeoutExpired) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
