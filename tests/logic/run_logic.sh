#!/usr/bin/env bash
# Build the Heltra logic for d_cosim and run its two Icarus benches:
#   tests/logic/run_logic.sh        from anywhere; works in the project's root
# Writes build/logic/heltra_logic.vvp (the d_cosim image that the cal and top
# benches load), build/logic/tb_heltra_cal.vvp and build/logic/tb_reset.vvp,
# and their logs beside them. Prints both benches' lines, with the figures
# "failures = N" (the self-checking bench, tb_heltra_cal.sv) and
# "reset_unknowns = N" (the reset test, tb_reset.sv).
# Exits 0 when both benches ran to their closing lines, whatever the figures
# (the sign-off rows judge them); non-zero when a build fails, a simulation
# fails or stops ($fatal, watchdog, crash), or a closing line or a figure is
# missing.
set -euo pipefail
cd "$(dirname "$0")/../.."
RTL="rtl/heltra_cal.sv rtl/heltra_ctrl.sv rtl/heltra_logic.sv"
mkdir -p build/logic
iverilog -g2012 -Wall -o build/logic/heltra_logic.vvp -s heltra_logic $RTL
iverilog -g2012 -Wall -o build/logic/tb_heltra_cal.vvp -s tb_heltra_cal $RTL tests/logic/tb_heltra_cal.sv
iverilog -g2012 -Wall -o build/logic/tb_reset.vvp -s tb_reset $RTL tests/logic/tb_reset.sv

# run BENCH CLOSING_REGEX FIGURE: one bench, its log, its closing line and figure
run() {
    local bench=$1 closing=$2 figure=$3 log=build/logic/$1.log status=0
    vvp -n "build/logic/$bench.vvp" | tee "$log" || status=$?
    if [ "$status" -ne 0 ]; then
        echo "run_logic.sh: $bench stopped with status $status" >&2
        return 1
    fi
    if ! grep -Eq "$closing" "$log"; then
        echo "run_logic.sh: $bench ended without its closing line" >&2
        return 1
    fi
    if [ "$(grep -Ec "^$figure = [0-9]+\$" "$log")" -ne 1 ]; then
        echo "run_logic.sh: $bench did not print its figure \"$figure = N\" once" >&2
        return 1
    fi
}

rc=0
run tb_heltra_cal '^[0-9]+ passed, [0-9]+ failed$' failures || rc=1
run tb_reset '^reset test done: [0-9]+ samples$' reset_unknowns || rc=1
exit "$rc"
