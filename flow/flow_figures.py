#!/usr/bin/env python3
"""The figures of the logic's OpenROAD flow, read from its reports.

Prints, for the sign-off's flow bench:
    slack_slow_ns = X   worst of setup and hold at the slow library corner
    slack_fast_ns = X   the same at the fast library corner
    violations = N      detailed-route DRC + antenna + KLayout DRC

Inputs (written by flow/run_flow.sh):
  --slow, --fast   the routed design's timing at one corner each
                   (flow/sta_corner.tcl): heltra_* lines at the end
  --route-log      the detailed-route step's log (5_2_route.log): the last
                   "Number of violations = N" (DRT-0199) and the last
                   "Found N net violations" (ANT-0002, antenna)
  --klayout-drc    a KLayout DRC report database (.lyrdb): its items; given
                   once for each deck that was run

A report that is missing, a line that does not parse, a value that is not a
finite number, or a timing run that left endpoints unconstrained or nets
unannotated raises FlowReportError; the command then exits 1 and prints no
figure.
"""
import argparse
import math
import re
import sys
import xml.etree.ElementTree as ET


class FlowReportError(Exception):
    """A report is missing, incomplete or does not parse."""


def _read(path, what):
    try:
        with open(path, encoding="utf-8") as f:
            return f.read()
    except OSError as e:
        raise FlowReportError(f"{what}: cannot read {path}: {e}") from e


# the lines that flow/sta_corner.tcl writes at the end of a corner's report
_TIMING_KEYS = {
    "heltra_corner": str,
    "heltra_setup_slack_ns": float,
    "heltra_hold_slack_ns": float,
    "heltra_check_setup_lines": int,
    "heltra_partially_unannotated_drivers": int,
    "heltra_unannotated_loaded_drivers": int,
}


def parse_timing(text, corner):
    """Worst slack (ns) at one corner: the lesser of setup and hold.

    text is a report of flow/sta_corner.tcl; corner the name it must carry.
    """
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in _TIMING_KEYS:
            continue
        key = words[0]
        if len(words) != 2:
            raise FlowReportError(f"{corner}: unparsed line: {line!r}")
        if key in found:
            raise FlowReportError(f"{corner}: {key} appears twice")
        try:
            found[key] = _TIMING_KEYS[key](words[1])
        except ValueError as e:
            raise FlowReportError(f"{corner}: unparsed line: {line!r}") from e
    missing = [k for k in _TIMING_KEYS if k not in found]
    if missing:
        raise FlowReportError(f"{corner}: report lacks {', '.join(missing)}")
    if found["heltra_corner"] != corner:
        raise FlowReportError(
            f"{corner}: report is of corner {found['heltra_corner']!r}")
    for key in ("heltra_setup_slack_ns", "heltra_hold_slack_ns"):
        # with no path checked OpenSTA's worst slack is INF (1e30 s, printed
        # as INF or as a huge number): not a figure
        if not math.isfinite(found[key]) or abs(found[key]) > 1e6:
            raise FlowReportError(f"{corner}: {key} is {found[key]}, no path timed")
    for key in ("heltra_check_setup_lines", "heltra_partially_unannotated_drivers",
                "heltra_unannotated_loaded_drivers"):
        if found[key] != 0:
            raise FlowReportError(f"{corner}: {key} = {found[key]}, timing not whole")
    return min(found["heltra_setup_slack_ns"], found["heltra_hold_slack_ns"])


_DRT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
_ANT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")


def parse_route_log(text):
    """(detailed-route violations, antenna net violations), the last of each."""
    drt = [int(m.group(1)) for m in map(_DRT.search, text.splitlines()) if m]
    ant = [int(m.group(1)) for m in map(_ANT.search, text.splitlines()) if m]
    if not drt:
        raise FlowReportError("route log: no 'Number of violations' (DRT-0199) line")
    if not ant:
        raise FlowReportError("route log: no antenna count (ANT-0002) line")
    # a line that names the message but does not match is garbled
    for line in text.splitlines():
        if ("DRT-0199" in line and not _DRT.search(line)) or \
           ("ANT-0002" in line and not _ANT.search(line)):
            raise FlowReportError(f"route log: unparsed line: {line!r}")
    return drt[-1], ant[-1]


def parse_klayout_drc(text):
    """Number of items (DRC markers) in a KLayout report database."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise FlowReportError(f"KLayout DRC report does not parse: {e}") from e
    if root.tag != "report-database":
        raise FlowReportError(f"KLayout DRC report: root is {root.tag!r}")
    items = root.find("items")
    if items is None:
        raise FlowReportError("KLayout DRC report has no <items> section")
    return len(items.findall("item"))


def figures(slow_text, fast_text, route_log_text, drc_texts):
    slow = parse_timing(slow_text, "slow")
    fast = parse_timing(fast_text, "fast")
    drt, ant = parse_route_log(route_log_text)
    if not drc_texts:
        raise FlowReportError("no KLayout DRC report")
    drc = sum(parse_klayout_drc(t) for t in drc_texts)
    return {
        "slack_slow_ns": slow,
        "slack_fast_ns": fast,
        "violations": drt + ant + drc,
        "route_violations": drt,
        "antenna_violations": ant,
        "klayout_drc_violations": drc,
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--slow", required=True)
    ap.add_argument("--fast", required=True)
    ap.add_argument("--route-log", required=True)
    ap.add_argument("--klayout-drc", required=True, action="append")
    a = ap.parse_args(argv)
    try:
        f = figures(_read(a.slow, "slow timing"), _read(a.fast, "fast timing"),
                    _read(a.route_log, "route log"),
                    [_read(p, "KLayout DRC report") for p in a.klayout_drc])
    except FlowReportError as e:
        print(f"flow_figures: {e}", file=sys.stderr)
        return 1
    # the parts of the count, for a reader (not judged)
    print(f"flow: detailed route {f['route_violations']}, antenna {f['antenna_violations']}, "
          f"KLayout DRC {f['klayout_drc_violations']}", file=sys.stderr)
    print(f"slack_slow_ns = {f['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {f['slack_fast_ns']:.4f}")
    print(f"violations = {f['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
