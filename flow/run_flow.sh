#!/usr/bin/env bash
# Heltra calibration logic (rtl/heltra_logic.sv: heltra_cal + heltra_ctrl)
# through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 ($FLOW_HOME, the
# kit at $PDK_ROOT), then the figures of the sign-off's flow bench:
#   1. make finish: synthesis to the routed, filled layout (flow/config.mk,
#      flow/constraint.sdc, slow and fast library corners);
#   2. KLayout DRC of its GDS: the flow's own deck (sg13g2_minimal) and the
#      kit's main deck (run_drc.py), both without the global density rules
#      (a chip's fill meets those, not a block's: see below), and the kit's
#      antenna deck;
#   3. the routed design's timing at each library corner alone, with its
#      extraction and the SDC's 5 % derate (flow/sta_corner.tcl);
#   4. flow/flow_figures.py prints
#        slack_slow_ns = X   worst of setup and hold, slow corner
#        slack_fast_ns = X   the same, fast corner
#        violations = N      detailed-route DRC + the router's antenna check
#                            + the three KLayout decks' markers
# Everything is written under build/flow/ (WORK_HOME); nothing into $FLOW_HOME
# or $PDK_ROOT. NUM_CORES (default 2) caps the tools' threads. Any failed step
# exits non-zero, and so does a missing or unparsed report.
#
# Density: the decks' global density rules (Activ, GatPoly, Metal1-5,
# TopMetal1-2 coverage over the whole layout or 800 um windows) fail on a
# 210 um block of logic (the flow's deck with them: 15 markers, all of them
# density rules) and are met by the chip's fill; the kit's runner skips them
# with --no_density, and the flow's deck with densityRules=false.
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
cd "$ROOT"
: "${FLOW_HOME:?FLOW_HOME (the flow folder of OpenROAD-flow-scripts) is not set}"
: "${PDK_ROOT:?PDK_ROOT (the folder that holds ihp-sg13g2) is not set}"
PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2"
KIT_DRC="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
for f in "$PLATFORM_DIR/config.mk" "$PLATFORM_DIR/drc/sg13g2_minimal.lydrc" "$KIT_DRC"; do
  [ -f "$f" ] || { echo "flow: $f is missing" >&2; exit 1; }
done
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done

WORK="$ROOT/build/flow"
NUM_CORES="${NUM_CORES:-2}"
export NUM_CORES
rm -rf "$WORK"
mkdir -p "$WORK/drc" "$WORK/timing"
start=$(date +%s)
fail() { echo "flow: $1 failed ($2):" >&2; tail -n 30 "$ROOT/$2" >&2; exit 1; }

# 1. the stock flow, to the final database, GDS and extraction
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$ROOT/flow/config.mk" FLOW_DIR="$ROOT/flow" RTL_DIR="$ROOT/rtl" \
  WORK_HOME="$WORK" NUM_CORES="$NUM_CORES" finish \
  > "$WORK/make.log" 2>&1 || fail "the OpenROAD flow" build/flow/make.log
RES="$WORK/results/ihp-sg13g2/heltra_logic/base"
LOGS="$WORK/logs/ihp-sg13g2/heltra_logic/base"
echo "flow: routed in $(( $(date +%s) - start )) s" >&2

# 2. DRC of the final GDS
klayout -b -zz -rd in_gds="$RES/6_final.gds" -rd report_file="$WORK/drc/minimal.lyrdb" \
  -rd densityRules=false -r "$PLATFORM_DIR/drc/sg13g2_minimal.lydrc" \
  > "$WORK/drc/minimal.log" 2>&1 || fail "the flow's DRC deck" build/flow/drc/minimal.log
# the kit's runner (run_drc.py) in one mode: run folder, mode flag, its report, what it
# checks. It exits 1 on violations too: then its report must hold them
kit_drc() {
  local rc=0
  python3 "$KIT_DRC" --path="$RES/6_final.gds" --topcell=heltra_logic --run_dir="$WORK/drc/$1" \
    "$2" --mp="$NUM_CORES" > "$WORK/drc/$1.log" 2>&1 || rc=$?
  if [ "$rc" -ne 0 ] && ! { [ "$rc" -eq 1 ] && grep -q "<item>" "$3" 2>/dev/null; }; then
    fail "$4" "build/flow/drc/$1.log"
  fi
}
KIT_RDB="$WORK/drc/kit/6_final_heltra_logic_full.lyrdb"
kit_drc kit --no_density "$KIT_RDB" "the kit's DRC"
# the kit's antenna rules on the GDS, beside the router's own antenna check
ANT_RDB="$WORK/drc/kit_antenna/6_final_heltra_logic_antenna.lyrdb"
kit_drc kit_antenna --antenna_only "$ANT_RDB" "the kit's antenna check"

# 3. timing, one library corner at a time
for corner in slow fast; do
  case $corner in
    slow) lib="$PLATFORM_DIR/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) lib="$PLATFORM_DIR/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  HELTRA_ODB="$RES/6_final.odb" HELTRA_SPEF="$RES/6_final.spef" HELTRA_LIB="$lib" \
  HELTRA_SDC="$ROOT/flow/constraint.sdc" HELTRA_CORNER="$corner" \
  HELTRA_REPORT="$WORK/timing/$corner.rpt" \
    openroad -no_init -no_splash -threads "$NUM_CORES" -exit flow/sta_corner.tcl \
    > "$WORK/timing/$corner.log" 2>&1 || fail "timing at the $corner corner" "build/flow/timing/$corner.log"
done
echo "flow: wall time $(( $(date +%s) - start )) s" >&2

# 4. the figures
python3 flow/flow_figures.py \
  --slow "$WORK/timing/slow.rpt" --fast "$WORK/timing/fast.rpt" \
  --route-log "$LOGS/5_2_route.log" \
  --klayout-drc "$WORK/drc/minimal.lyrdb" --klayout-drc "$KIT_RDB" --klayout-drc "$ANT_RDB"
