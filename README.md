# Heltra

Heltra is a 5 Gb/s source-series-terminated (SST) voltage-mode transmit driver IP on
IHP SG13G2: 50 ohm per side from segmented rppd legs, 0.8 V peak-to-peak differential
into 100 ohm from a 0.87 V driver rail made by an sg13_hv source-follower regulator,
calibrated at start-up by a replica leg, a continuous-time comparator and a
SystemVerilog search.

**State: the whole specification built; not yet signed off on this tree (Results: the last finished CI run stopped on one start-up run; the run with its fix was still going when this was written).** The whole circuit on transistors
calibrates itself and sends PRBS7 at 5 Gb/s with no bit error at all four corners,
with the leg array extracted from its layout (layout/leg_array.py, signed off as a
block by signoff/leg_array.toml) on both outputs and every other block from its
schematic. The Python model (model/heltra.py) agrees with the transistors' eye within
2 % at every corner; the calibration logic passes its self-checking bench around the
model and its reset test, and goes through the kit's stock OpenROAD flow with no
violation and positive slack at both corners; four planted faults are caught. Since
the last release: the regulator's pass gate stays within the hv rating at VDDA 3.6 V
(its amplifier's output clamp), the start-up benches take VDDA to 3.6 V at every
corner, the comparator keeps its speed at low VDDA and readiness is decided with the
replica loaded, and a readiness-window bench releases RST_N on a slow VDDA ramp at
every corner (design review R5-1, R5-2). The datasheet is
[doc/datasheet.md](doc/datasheet.md). Still open, in `signoff/pending` (which CI
prints): the 8 Gb/s stretch row, four of the architecture's budgets (rail ripple, CI
CPU time, predriver edges and skew at ss, the power target), two design-review
findings for the next data path (R5-3, R5-4) and three outside measurements (eye
width and common-mode AC at ss, return loss at 2.5 GHz).

## Block diagram

```
          VDDA 3.3 V            VDD 1.2 V
             |                     |
  VREF --> [err_amp]--gate-->[pass sg13_hv NMOS]--+-- VDRV 0.87 V --+--> leg_array P --> TXP
  IBIAS -> [bias]                  |  C_DEC cmim  |  bleed          +--> leg_array N --> TXN
                                   |              |                 +--> replica --RREF (150 ohm to VDRV, bench)
  DIN --> [splitter] --D--> [predriver P] --PG/NG[5:0]--> leg_array P      |
                     --DB-> [predriver N] --PG/NG[5:0]--> leg_array N   [comparator] (VDDA)
                                   ^ EN_P/EN_N[5:0]                        | cmp
  CAL_CLK, RST_N, TX_EN --> [heltra_cal + heltra_ctrl, SystemVerilog] <----+
                            --> replica codes, comparator select/swap, CAL_DONE, CODE_P/N
```

Each leg is an lv MOS switch in series with a kit rppd resistor that takes most of
the leg's resistance; impedance is trimmed by the number of enabled legs (16 + code,
code 0..31). Calibration: a readiness check (VDRV/2 against VDRV/4, and VDRV/2 against
0.48 VREF), then a 7-bit quarter-leg SAR for the pull-down against the 150 ohm
reference and one for the pull-up against the calibrated pull-down, each run straight
and with the comparator's inputs swapped, averaged, plus half an LSB.

Files: `analog/` (one subcircuit a file: leg_pu, leg_pd, leg_array, predriver,
splitter, replica with its leaf cells gate_drv and tgate, comparator, err_amp, bias,
regulator, tx_analog; heltra_io is the logic's boundary in d_cosim, heltra_tx the
whole IP), `rtl/` (heltra_cal, heltra_ctrl, heltra_logic), `benches/` (ngspice decks
and the measurement scripts eye.py, cal.py, model.py), `model/` (the Python model,
heltra.py, and records.py for `make records`), `flow/` (the logic's OpenROAD flow
script, its configuration, SDC and figures), `layout/` (the leg array's drawing
scripts), `tools/` (table, stimulus, rating-check, crossings-table, datasheet-table
and plot generators), `signoff/` (sign-off configurations, locked limits, pending
list), `crossings/` (the crossings' configuration, outside CI), `tests/` (pytest, the
logic's self-checking bench and reset test, planted faults in tests/faults/), `doc/`
(datasheet and its curves, design review table, failure notes, crossings, layout
pictures).

## Results

Run: `.ci/run` on a clean clone of this tree at commit 29d0081 (`make test`: its
`signoff run signoff/leg_array.toml` and `signoff run signoff/heltra.toml`), on this
machine (8 cores), 2026-12-23, with an empty HOME and a fresh Python virtual
environment first on PATH; all four corners (tt; ss_cold: ss, 1.08 V, 3.0 V, 0 C,
wcs passives; ss_hot: ss, 1.08 V, 3.0 V, 85 C, wcs; ff_cold: ff, 1.32 V, 3.6 V, 0 C,
bcs), mismatch rows at tt with 8 fixed seeds. Outcome: the run at 29d0081 had not ended when this README was written; its verdict is in the closing note of this work, not here. The two finished clean-clone runs of this work, at eda569f (25.1 min wall, 146.5 CPU minutes) and ee0d971 (27.7 min wall, 159.9 CPU minutes), ended SIGNOFF FAIL on the spec check alone: startup_late at ss_cold stopped on a too-small time step at 40.7 us (every other row met, the faults caught, leg_array SIGNOFF PASS); 29d0081 runs that deck at ngspice's own XSPICE truncation tolerance (doc/failures.md). Until a run ends SIGNOFF PASS, this tree is not signed off; the table below is left empty rather than filled from a failed run. Netlist: every block from its
schematic except the leg array, which is the extraction of its layout on both
outputs (signoff reports such a row as "met on the schematic", since the other
blocks are not drawn). The table (generated from the run's values.csv by
tools/datasheet.py, as the datasheet's is) gives least, typical and greatest, the
worst figure and where, and its margin to the limit (negative: missed); the
specification's rows first, then the project's own (signoff/heltra.toml).

<!-- begin table: tools/datasheet.py -->
<!-- end table -->

**Run time** (the CI run above, measured once around `.ci/run` with
`/usr/bin/time`): the runs at eda569f and ee0d971 took 1508 and 1665 s of wall time and 8793 and 9594 CPU seconds (user + sys); the second is over the 150 CPU-minute budget (signoff/pending cal_runtime). The budget is 30 min of wall time on 8 cores and 150 CPU
minutes (user + sys), so that a 2-core machine finishes inside CI's 120 minutes.

**Crossings** (`make crossings`, once, outside CI; doc/crossings.md, generated from
its run folders): leg, reg, comp, replica, loop and cal at ss_cold, fast and hot at
low supply, slow MOS with bcs passives and fast MOS with wcs passives at 0 C and
85 C, and tt and ss at the top of VDDA (3.6 V), with ss also at VDD 1.32 V: 0 items
not met. The cal run at x_ss_bcs_cold stopped once on a zero divisor in its sweep
and was made again after the fix (doc/failures.md).

**Planted faults** (each a patch under tests/faults/ that the sign-off applies to a
copy; all caught in the CI run above): cc_digit_dropped, the regulator's C_C drawn
64 x 6.4 um, caught by the phase_margin row; pg0_pmos_digit_dropped, the predriver's
final PMOS on the base group's PG0 drawn 3.4 um wide in place of 34 um, caught by the
drv bench's row drv_group_lag_pg; pdb_straight_run, the logic loading the replica's
PD_B from the straight run in place of the average, caught by logic_bench; these
three in signoff/heltra.toml. gate_bus_slot, the leg array's gate risers on the
wrong bus slots, caught by LVS in signoff/leg_array.toml, where the layout is judged.

**Design review**: doc/design_review.rst, with DR1-DR9, R2-1, R2-2, R3-1, R3-2,
R4-1, R4-2, R5-1 to R5-5 and the outside measurements O1-O3: the failing case, the
severity, the fix and the run that covers each. R3-1 and R4-2 (readiness at a low
VDDA) are closed by R5-2's fix and the ready bench's rows; R5-3 and R5-4 wait for
the electrical idle mode of the next data path, and O1-O3 are open (signoff/pending).

**Block benches while designing** (`signoff sim signoff/heltra.toml BENCH --corner
C`, each run alone, schematic leg array, not part of the CI run): comp at ss_cold:
decision 48.3 ns, 67.1 ns after 100 mV the other way, 74.2 ns at VDDA 1.8 V, 30.6 uA
from VDDA; startup (VDDA first to 3.6 V) at tt, ss_cold and ff_cold: largest
two-terminal voltage of any sg13_hv device 3.054, 3.033 and 3.083 V; ready at tt and
ss_cold: readiness window's foot at VDDA 2.315 and 2.405 V, release at 2.43 and
2.525 V, codes equal to the best codes.

## Leg array layout

![leg array](doc/leg_array.png)

One output's array (doc/leg_array.png; doc/leg_array_centre.png shows columns
21..27): 47 pull-up legs over 47 pull-down legs at a 3 um pitch, a dummy leg at
each row end (all terminals shorted), the OUT bus between the rows, M2 rail straps
over the switches, tap strips, and one M3 gate bus a group fed at the centre; each
code group's legs are mirrored about the centre leg and interleaved with the base.
`make gds` builds it: layout/devices.py makes the four devices from the kit's
PCells (KLayout), layout/leg_array.py places and wires them (gdstk). 148.2 x 57.4 um
(8,507 um2). `signoff run signoff/leg_array.toml` in the CI run: DRC clean, LVS
match, extraction, the leg counts at tt, ff_cold and ss_hot (rows legs_dn and
legs_up, 25..47), and the layout fault (a gate riser slip, caught by LVS): SIGNOFF
PASS.

## Set-up

Two commands do all the set-up, from the project's root on a machine with the kit
($PDK_ROOT/ihp-sg13g2), ngspice 45 with d_cosim, Icarus Verilog, OpenROAD-flow-scripts
($FLOW_HOME, with yosys, openroad and klayout) and the `signoff` command:

    make          # installs the Python packages the project imports (requirements.txt)
                  # into python3, then the main job: the whole circuit at typical
                  # (top bench), ~3 min
    make test     # what CI runs: the same packages, tables, generated files, the
                  # logic's bench, unit tests, the leg array's GDS, the whole
                  # sign-off (the leg array's block configuration, then all benches
                  # at all corners, the model, the logic's flow, the planted
                  # faults), pending list

`.ci/run` installs what it uses (Debian and PyPI packages) and runs `make test`. The
CI run in Results was made in a clean clone with an empty HOME and, first on PATH, a
fresh Python virtual environment holding none of the packages: `make test`'s first
step (the `setup` target, the same that `make` runs) installed them. `make` alone was
not run again on this tree.
Outside CI: `make records` (the model's long sweeps, ~14 min), `make crossings`,
`make flow` (the logic's flow alone, ~4 min), and after a whole sign-off run
`make plots` and `make datasheet RUN="..."` (doc/*.png and the datasheet's table,
generated from build/signoff/heltra/spec).

## Sign-off

The project needs the `signoff` command (`signoff help`): it runs the project's
benches at every corner and holds each figure to the locked limits. Its last line is
the verdict, and only **SIGNOFF PASS** is signed off. No finished CI run of this tree has ended SIGNOFF PASS yet (Results). What the sign-off
does not gate is listed in `signoff/pending`: the stretch row eye_8g (missed, gates
nothing), the architecture's budgets, two design-review findings for the next data
path and three outside measurements.
