#!/usr/bin/env bash
# Build the Heltra logic for d_cosim and run its self-checking Icarus test.
#   tests/logic/run_logic.sh        from the project's root
# Writes build/logic/heltra_logic.vvp (the d_cosim image) and
# build/logic/tb_heltra_cal.vvp; prints the test's lines, with the figures
# "failures = N" and "reset_unknowns = N". Exits non-zero if a build fails,
# if the test fails a case, or if it ends without its closing line.
set -euo pipefail
cd "$(dirname "$0")/../.."
RTL="rtl/heltra_cal.sv rtl/heltra_ctrl.sv rtl/heltra_logic.sv"
mkdir -p build/logic
iverilog -g2012 -Wall -o build/logic/heltra_logic.vvp -s heltra_logic $RTL
iverilog -g2012 -Wall -o build/logic/tb_heltra_cal.vvp -s tb_heltra_cal $RTL tests/logic/tb_heltra_cal.sv
log=build/logic/tb_heltra_cal.log
status=0
vvp -n build/logic/tb_heltra_cal.vvp | tee "$log" || status=$?
if ! grep -Eq '^[0-9]+ passed, [0-9]+ failed$' "$log"; then
    echo "run_logic.sh: the test ended without its closing line" >&2
    exit 1
fi
exit "$status"
