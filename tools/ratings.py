#!/usr/bin/env python3
"""Device-rating checks of the whole-circuit decks, generated from the schematics.

`python3 tools/ratings.py` flattens heltra_tx as the deck benches/tx_bench.inc
instantiates it (XTX) and writes two ngspice includes, committed with this script:
  benches/generated/ratings_save.inc  a .control block that saves the terminal nodes needed
  benches/generated/ratings_check.inc a .control block, run after the transient, that prints
    vhv_max_v        the largest voltage across any two terminals of any sg13_hv device
    vgs_hv_max_v     the largest |VGS| of any sg13_hv device
    vds_hv_max_v     the largest |VDS| of any sg13_hv device
    vlv_gate_cmp_v   the largest |VGS|, |VGD| or |VGB| of any lv device in the comparator
  and echoes the device that sets each (lines without " = ", so no figure).
The hv ratings hold for the kit's 3.3 V devices; the lv figure is held to VDD's
upper end by the startup rows. `make ratings` rewrites the includes and fails if
the committed ones differ (the schematics changed and the checks did not follow).
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
ANALOG = ROOT / "analog"
DECK = ROOT / "benches" / "tx_bench.inc"
HV = ("sg13_hv_nmos", "sg13_hv_pmos")
LV = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = {"0", "gnd"}


def logical_lines(text):
    """Lines with '+' continuations joined, comments and blanks dropped, lower case."""
    out = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ValueError(f"a continuation with nothing before it: {raw!r}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return [line.lower() for line in out]


def read_subckts(folder):
    """{name: (ports, [instance token lists])} from every .sp file in folder."""
    subckts = {}
    for path in sorted(folder.glob("*.sp")):
        current = None
        for line in logical_lines(path.read_text()):
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                if current in subckts:
                    raise ValueError(f"subcircuit {current} is defined twice ({path.name})")
                subckts[current] = (words[2:], [])
            elif words[0] == ".ends":
                current = None
            elif current and words[0].startswith("x"):
                subckts[current][1].append(words)
    return subckts


def instance_parts(words):
    """(name, nodes, cell) of an X line: the cell is the last word without '='."""
    plain = [w for w in words if "=" not in w]
    return plain[0], plain[1:-1], plain[-1]


def flatten(subckts, cell, prefix, mapping, found):
    """Append (path, cell, nodes) of every kit MOS under cell, nodes as ngspice names them."""
    ports, body = subckts[cell]

    def net(name):
        if name in mapping:
            return mapping[name]
        return f"{prefix}.{name}"

    for words in body:
        name, nodes, inner = instance_parts(words)
        if inner in HV or inner in LV:
            if len(nodes) != 4:
                raise ValueError(f"{prefix}.{name}: a MOS needs four nodes, not {nodes}")
            found.append((f"{prefix}.{name}", inner, [net(n) for n in nodes]))
        elif inner in subckts:
            inner_ports = subckts[inner][0]
            if len(inner_ports) != len(nodes):
                raise ValueError(f"{prefix}.{name}: {len(nodes)} nodes for {inner}'s {len(inner_ports)} ports")
            flatten(subckts, inner, f"{prefix}.{name}", dict(zip(inner_ports, [net(n) for n in nodes])), found)


def top_instance(deck):
    for line in logical_lines(deck.read_text()):
        words = line.split()
        if words[0] == "xtx":
            return instance_parts(words)
    raise ValueError(f"{deck} has no XTX instance")


def volts(node):
    return "0" if node in GROUND else f"v({node})"


def pair(a, b):
    if a == b or (a in GROUND and b in GROUND):
        return None
    if a in GROUND:
        return f"abs({volts(b)})"
    if b in GROUND:
        return f"abs({volts(a)})"
    return f"abs({volts(a)}-{volts(b)})"


def checks(analog=ANALOG, deck=DECK):
    subckts = read_subckts(analog)
    name, nodes, cell = top_instance(deck)
    if cell not in subckts:
        raise ValueError(f"{cell} is not defined under analog/")
    devices = []
    flatten(subckts, cell, name, dict(zip(subckts[cell][0], nodes)), devices)
    hv = [d for d in devices if d[1] in HV]
    lv_cmp = [d for d in devices if d[1] in LV and ".xcmp." in d[0]]
    if not hv or not lv_cmp:
        raise ValueError("no sg13_hv device, or no lv device in the comparator, was found")
    # figure: [(device, expression)]
    groups = {"vhv_max_v": [], "vgs_hv_max_v": [], "vds_hv_max_v": [], "vlv_gate_cmp_v": []}
    for path, _, (d, g, s, b) in hv:
        for x, y in ((d, g), (d, s), (d, b), (g, s), (g, b), (s, b)):
            e = pair(x, y)
            if e:
                groups["vhv_max_v"].append((path, e))
        for fig, (x, y) in (("vgs_hv_max_v", (g, s)), ("vds_hv_max_v", (d, s))):
            e = pair(x, y)
            if e:
                groups[fig].append((path, e))
    for path, _, (d, g, s, b) in lv_cmp:
        for x, y in ((g, s), (g, d), (g, b)):
            e = pair(x, y)
            if e:
                groups["vlv_gate_cmp_v"].append((path, e))
    nodes_used = sorted({n for _, _, ns in hv + lv_cmp for n in ns if n not in GROUND})
    return groups, nodes_used


def write(out_save, out_check, analog=ANALOG, deck=DECK):
    groups, nodes = checks(analog, deck)
    head = "* generated by tools/ratings.py from analog/*.sp and benches/tx_bench.inc: do not edit\n"
    save = [head.rstrip(), ".control"]
    for k in range(0, len(nodes), 8):
        save.append("save " + " ".join(nodes[k:k + 8]))
    save.append(".endc")
    out_save.write_text("\n".join(save) + "\n")
    check = [head.rstrip(), ".control"]
    for fig, items in groups.items():
        check.append(f"let {fig} = 0")
        check.append(f"set {fig}_at = none")
        seen = set()
        for path, expr in items:
            if (path, expr) in seen:
                continue
            seen.add((path, expr))
            check += [f"let t = vecmax({expr})", f"if t > {fig}", f"  let {fig} = t", f"  set {fig}_at = {path}", "end"]
        check.append(f'echo "{fig} = $&{fig}"')
        check.append(f'echo "{fig} set by ${fig}_at"')
    check.append(".endc")
    out_check.write_text("\n".join(check) + "\n")


def main(argv):
    folder = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "benches" / "generated"
    try:
        write(folder / "ratings_save.inc", folder / "ratings_check.inc")
    except (ValueError, OSError, KeyError) as error:
        print(f"ratings.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
