# Heltra

Heltra is a 5 Gb/s source-series-terminated (SST) voltage-mode transmit driver IP on
IHP SG13G2: 50 ohm per side from segmented rppd legs, 0.8 V peak-to-peak differential
into 100 ohm from a 0.87 V driver rail made by an sg13_hv source-follower regulator,
calibrated at start-up by a replica leg, a continuous-time comparator and a
SystemVerilog search.

**State: the whole specification built; SIGNOFF PASS in the CI run at 013b4e5 (Results); the CI CPU budget met in two of five runs.** The whole circuit on transistors
calibrates itself and sends PRBS7 at 5 Gb/s with no bit error at all four corners,
with the leg array extracted from its layout (layout/leg_array.py, signed off as a
block by signoff/leg_array.toml) on both outputs and every other block from its
schematic. The Python model (model/heltra.py) agrees with the transistors' eye within
2 % at every corner; the calibration logic passes its self-checking bench around the
model and its reset test, and goes through the kit's stock OpenROAD flow with no
violation and positive slack at both corners; four planted faults are caught. Since
the last release: the regulator's pass gate stays within the hv rating at VDDA 3.6 V
(its amplifier's output clamp; for supplies ramped over 3 us, as the datasheet's
Operating conditions and device ratings say), the start-up benches take VDDA to 3.6 V at every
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

Run: `.ci/run` on a clean clone of this tree at commit 013b4e5 (`make test`: its
`signoff run signoff/leg_array.toml` and `signoff run signoff/heltra.toml`), on this
machine (8 cores), 2026-12-23, with an empty HOME and a fresh Python virtual
environment first on PATH; all four corners (tt; ss_cold: ss, 1.08 V, 3.0 V, 0 C,
wcs passives; ss_hot: ss, 1.08 V, 3.0 V, 85 C, wcs; ff_cold: ff, 1.32 V, 3.6 V, 0 C,
bcs), mismatch rows at tt with 8 fixed seeds. Outcome: exit 0; heltra SIGNOFF PASS (37 of 37 spec items, 3 of 3 faults), leg_array SIGNOFF PASS. One of its sixteen calibration transients (the cal bench's mismatch sample 3) stopped on a too-small time step at the damped trapezoidal setting and was made once more with gear, as the cal and readiness benches do (tran_reruns = 1; doc/failures.md). Netlist: every block from its
schematic except the leg array, which is the extraction of its layout on both
outputs (signoff reports such a row as "met on the schematic", since the other
blocks are not drawn). The table (generated from the run's values.csv by
tools/datasheet.py, as the datasheet's is) gives least, typical and greatest, the
worst figure and where, and its margin to the limit (negative: missed); the
specification's rows first, then the project's own (signoff/heltra.toml).

<!-- begin table: tools/datasheet.py -->
Generated by tools/datasheet.py from the CI run at commit 013b4e5 (.ci/run on a clean clone, 2026-12-23, SIGNOFF PASS); do not edit by hand.

| row | limit | unit | least | typical | greatest | worst (where) | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|
| z_up: Pull-up output impedance after calibration, V/I at the driven level into 100 ohm, each output, extracted leg array | >= 45, <= 55 | ohm | 49.28 | 50.04 | 50.82 | 50.82 (ss_cold) | 4.176 | transistors, extracted leg array (other blocks schematic) | met |
| z_dn: Pull-down output impedance after calibration, V/I at the driven level into 100 ohm, each output, extracted leg array | >= 45, <= 55 | ohm | 49.73 | 49.73 | 50.56 | 50.56 (ff_cold) | 4.44 | transistors, extracted leg array (other blocks schematic) | met |
| swing: DC differential swing into 100 ohm after calibration | >= 0.8 | V | 0.8657 | 0.8719 | 0.8721 | 0.8657 (ss_cold) | 0.06566 | transistors, extracted leg array (other blocks schematic) | met |
| eye: PRBS7 eye height at 5 Gb/s over the DC swing, 0.5 pF on each pad, extracted leg array | >= 0.7 | ratio | 0.925 | 0.9498 | 0.9625 | 0.925 (ss_hot) | 0.225 | transistors, extracted leg array (other blocks schematic) | met |
| psrr: Rejection from the 1.2 V supply to the driver rail at 1 MHz, output held in each static state at full termination current | >= 30 | dB | 40.46 | 46.15 | 47.62 | 40.46 (ss_hot) | 10.46 | transistors, extracted leg array (other blocks schematic) | met |
| phase_margin: Regulator loop phase margin, no load to full load | >= 45 | deg | 62.95 | 71.89 | 81.36 | 62.95 (ss_cold) | 17.95 | transistors, schematic regulator and bias | met |
| cal_code: Calibrated code against the best code from sweeping every code on transistors, pull-down and pull-up | <= 1 | codes | 0 | 0 | 1 | 1 (ss_cold) | 0 | transistors, extracted leg array (other blocks schematic) | met |
| legs: Legs enabled after calibration, in each array | >= 25 | legs | 30 | 34 | 39 | 30 (ff_cold) | 5 | transistors, extracted leg array (other blocks schematic) | met |
| power: Power summed over the 1.2 V and 3.3 V rails while sending PRBS7 at 5 Gb/s | <= 20 | mW | 16.26 | 16.26 | 16.26 | 16.26 (tt) | 3.739 | transistors, extracted leg array (other blocks schematic) | met |
| model_eye: Model eye height against the transistor eye height | <= 5 | % | 0.3305 | 0.3305 | 1.991 | 1.991 (ss_cold) | 3.009 | model against transistors (extracted leg array) | met |
| eye_8g: PRBS7 eye height at 8 Gb/s over the DC swing (stretch) | >= 0.6 | ratio | -1.931 | 0.7148 | 0.8649 | -1.931 (ss_hot) | -2.531 | transistors, extracted leg array (other blocks schematic) | missed, gates nothing |
| function_tt: Whole circuit calibrates, then sends PRBS7 at 5 Gb/s with no bit error, typical corner | <= 0 | bits | 0 | 0 | 0 | 0 (tt) | 0 | transistors, extracted leg array (other blocks schematic) | met |
| function: Whole circuit calibrates, then sends PRBS7 at 5 Gb/s with no bit error | <= 0 | bits | 0 | 0 | 0 | 0 (tt) | 0 | transistors, extracted leg array (other blocks schematic) | met |
| cal_code_mismatch: Calibrated code against the best code, mismatch samples | <= 1 | codes | 0 | 0 | 0 | 0 (tt sample 1) | 1 | transistors, extracted leg array (other blocks schematic) | met |
| z_up_mismatch: Pull-up output impedance after calibration, mismatch samples | >= 45, <= 55 | ohm | 49.91 | 50.11 | 50.33 | 50.33 (tt sample 5) | 4.674 | transistors, extracted leg array (other blocks schematic) | met |
| z_dn_mismatch: Pull-down output impedance after calibration, mismatch samples | >= 45, <= 55 | ohm | 49.79 | 49.83 | 49.85 | 49.79 (tt sample 5) | 4.791 | transistors, extracted leg array (other blocks schematic) | met |
| swing_mismatch: DC differential swing after calibration, mismatch samples | >= 0.8 | V | 0.8628 | 0.8718 | 0.8779 | 0.8628 (tt sample 5) | 0.06285 | transistors, extracted leg array (other blocks schematic) | met |
| logic_bench: Failures in the calibration logic's self-checking bench around the model | <= 0 | failures | 0 | 0 | 0 | 0 (tt) | 0 | Icarus, the logic against a behavioural model | met |
| logic_reset: Unknown outputs after reset in Icarus | <= 0 | outputs | 0 | 0 | 0 | 0 (tt) | 0 | Icarus | met |
| slack_slow: Worst setup or hold slack of the routed logic at the slow corner, 5% derate | >= 0 | ns | 0.3616 | 0.3616 | 0.3616 | 0.3616 (tt) | 0.3616 | OpenROAD flow, routed logic | met |
| slack_fast: Worst setup or hold slack of the routed logic at the fast corner, 5% derate | >= 0 | ns | 0.1085 | 0.1085 | 0.1085 | 0.1085 (tt) | 0.1085 | OpenROAD flow, routed logic | met |
| route: Routing and DRC violations of the logic from the stock flow | <= 0 | violations | 0 | 0 | 0 | 0 (tt) | 0 | OpenROAD flow, routed logic | met |
| drv_group_lag_pg: Predriver into the leg arrays, code 18: largest lag of an enabled code group's pull-up gate net (PG2, PG5) against the base group's (PG0) at VDD/2 on the same data edge, both outputs, three rising and three falling data edges | <= 25 | ps | 2.922 | 5.86 | 14.51 | 14.51 (ss_cold) | 10.49 | transistors, extracted leg array (other blocks schematic) | met |
| drv_group_lag_ng: Predriver into the leg arrays, code 18: largest lag of an enabled code group's pull-down gate net (NG2, NG5) against the base group's (NG0) at VDD/2 on the same data edge, both outputs, three rising and three falling data edges | <= 25 | ps | 6.063 | 8.298 | 12.23 | 12.23 (ss_hot) | 12.77 | transistors, extracted leg array (other blocks schematic) | met |
| drift_z_up: Pull-up impedance with the codes held after a change from 0 C, 1.32 V to 85 C, 1.08 V, and the reverse (codes are renewed only by a reset) | >= 45, <= 55 | ohm | 49.29 | 50.15 | 50.49 | 49.29 (ff_cold) | 4.288 | transistors, extracted leg array (other blocks schematic) | met |
| drift_z_dn: Pull-down impedance with the codes held after a change from 0 C, 1.32 V to 85 C, 1.08 V, and the reverse (codes are renewed only by a reset) | >= 45, <= 55 | ohm | 47.79 | 50.12 | 52.45 | 52.45 (tt) | 2.555 | transistors, extracted leg array (other blocks schematic) | met |
| startup_cal_done: Start-up, VDDA first up to 3.6 V (the top of its range, at every corner), then VDD, RST_N released after both, so the calibration runs at VDDA 3.6 V: calibration lands (CAL_DONE high at the end) | >= 1 | flag | 1 | 1 | 1 | 1 (tt) | 0 | transistors, extracted leg array (other blocks schematic) | met |
| startup_cal_err: Start-up, VDDA first up to 3.6 V (the top of its range, at every corner), then VDD, RST_N released after both, so the calibration runs at VDDA 3.6 V: no CAL_ERR | <= 0 | flag | 0 | 0 | 0 | 0 (tt) | 0 | transistors, extracted leg array (other blocks schematic) | met |
| startup_vdrv: Start-up, VDDA first up to 3.6 V (the top of its range, at every corner), then VDD, RST_N released after both, so the calibration runs at VDDA 3.6 V: the driver rail settles within VREF +-1 % (0.87 V) | >= 0.8613, <= 0.8787 | V | 0.871 | 0.8713 | 0.8714 | 0.8714 (ff_cold) | 0.00729 | transistors, extracted leg array (other blocks schematic) | met |
| startup_hv_rating: Start-up, VDDA first up to 3.6 V (the top of its range, at every corner), then VDD, RST_N released after both, so the calibration runs at VDDA 3.6 V: largest voltage across any two terminals of any sg13_hv device (the kit rates them at 3.3 V) | <= 3.3 | V | 3.054 | 3.054 | 3.083 | 3.083 (ff_cold) | 0.2172 | transistors, extracted leg array (other blocks schematic) | met |
| startup_lv_gate: Start-up, VDDA first up to 3.6 V (the top of its range, at every corner), then VDD, RST_N released after both, so the calibration runs at VDDA 3.6 V: largest gate voltage against any terminal of an lv device in the comparator (no lv gate above VDD's upper end) | <= 1.32 | V | 0.9907 | 0.9987 | 0.9987 | 0.9987 (tt) | 0.3213 | transistors, extracted leg array (other blocks schematic) | met |
| startup_late_cal_done: Start-up, VDD first, RST_N released with VDDA held at 1.8 V (the first readiness try fails), then VDDA up to 3.6 V (the top of its range, at every corner) before the next try, so the calibration runs at VDDA 3.6 V: calibration lands (CAL_DONE high at the end) | >= 1 | flag | 1 | 1 | 1 | 1 (tt) | 0 | transistors, extracted leg array (other blocks schematic) | met |
| startup_late_cal_err: Start-up, VDD first, RST_N released with VDDA held at 1.8 V (the first readiness try fails), then VDDA up to 3.6 V (the top of its range, at every corner) before the next try, so the calibration runs at VDDA 3.6 V: no CAL_ERR | <= 0 | flag | 0 | 0 | 0 | 0 (tt) | 0 | transistors, extracted leg array (other blocks schematic) | met |
| startup_late_vdrv: Start-up, VDD first, RST_N released with VDDA held at 1.8 V (the first readiness try fails), then VDDA up to 3.6 V (the top of its range, at every corner) before the next try, so the calibration runs at VDDA 3.6 V: the driver rail settles within VREF +-1 % (0.87 V) | >= 0.8613, <= 0.8787 | V | 0.871 | 0.8713 | 0.8714 | 0.8714 (ff_cold) | 0.00729 | transistors, extracted leg array (other blocks schematic) | met |
| startup_late_hv_rating: Start-up, VDD first, RST_N released with VDDA held at 1.8 V (the first readiness try fails), then VDDA up to 3.6 V (the top of its range, at every corner) before the next try, so the calibration runs at VDDA 3.6 V: largest voltage across any two terminals of any sg13_hv device (the kit rates them at 3.3 V) | <= 3.3 | V | 3.013 | 3.053 | 3.081 | 3.081 (ff_cold) | 0.2188 | transistors, extracted leg array (other blocks schematic) | met |
| startup_late_lv_gate: Start-up, VDD first, RST_N released with VDDA held at 1.8 V (the first readiness try fails), then VDDA up to 3.6 V (the top of its range, at every corner) before the next try, so the calibration runs at VDDA 3.6 V: largest gate voltage against any terminal of an lv device in the comparator (no lv gate above VDD's upper end) | <= 1.32 | V | 0.9907 | 0.9986 | 0.9986 | 0.9986 (tt) | 0.3214 | transistors, extracted leg array (other blocks schematic) | met |
| ready_wrong_code: RST_N released during a 1 ms VDDA ramp at the lowest VDDA at which readiness passes, then VDDA on to its level: CAL_DONE never comes with a code more than one from the best code at the final VDDA (CAL_ERR is allowed) | <= 0 | flag | 0 | 0 | 0 | 0 (tt) | 0 | transistors, extracted leg array (other blocks schematic) | met |
| ready_on_ramp: The readiness-window bench searched where it means to: its first readiness try passed and CAL_DONE rose while VDDA was still on the slow ramp | >= 1 | flag | 1 | 1 | 1 | 1 (tt) | 0 | transistors, extracted leg array (other blocks schematic) | met |
<!-- end table -->

**Run time** (the CI run above, measured once around `.ci/run` with
`/usr/bin/time`): 1423 s (23.7 min) wall, 8522 s user and 63 s sys (143.1 CPU
minutes), against the budget of 30 min of wall time on 8 cores and 150 CPU minutes
(so that a 2-core machine finishes inside CI's 120 minutes): both met in this run, the
CPU with 7 minutes to spare. The spec check took 1163 s of it and the planted faults 117 s.
The same measurement varied between runs of nearly the same tree: 1344 s and 131.9
CPU minutes at 185c6b9, 1806 s and 180.1 CPU minutes at 68cf83b (a refactor of the
bench code only; there the readiness bench's run at ff_cold also stopped on a
too-small step and its gear rerun took 514 s, and the benches that neither commit
changed, top and flow, took 15-25 % longer a run than in the run at 013b4e5). A fourth run, at
90b15f4 (documents only changed since 013b4e5), took 1649 s and 170.1 CPU minutes:
SIGNOFF PASS, the CPU budget missed. A fifth, at 7eacb21 (documents and bench
comments only changed since 013b4e5; a clean clone with no locked-limit folder beside
it, so signoff's lock comparison printed N/A), took 1764 s wall, 10883 s user and 79 s
sys (182.7 CPU minutes): SIGNOFF PASS, the CPU budget missed. The CPU budget is
therefore met in two of five runs and stays open (signoff/pending ci_time). The run at
29d0081 took 2625 s and 229 CPU minutes with gear integration in the start-up decks
and the calibration transients (doc/failures.md, the attempts).

**Crossings** (`make crossings`, once, outside CI; doc/crossings.md, generated from
its run folders): leg, reg, comp, replica, loop and cal at ss_cold, fast and hot at
low supply, slow MOS with bcs passives and fast MOS with wcs passives at 0 C and
85 C, and tt and ss at the top of VDDA (3.6 V), with ss also at VDD 1.32 V: 0 items
not met. The cal run at x_ss_bcs_cold stopped once on a zero divisor in its sweep
and was made again after the fix (doc/failures.md); the cal runs at every crossing
were made again on the cal bench of 185c6b9 (the same as the CI run's), after the calibration transient's
integration changed (damped trapezoidal; no run needed a rerun with gear).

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
from VDDA. The start-up and readiness figures are the CI run's (table above).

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
the verdict, and only **SIGNOFF PASS** is signed off. In the CI run above both configurations end SIGNOFF PASS. What the sign-off
does not gate is listed in `signoff/pending`: the stretch row eye_8g (missed, gates
nothing), the architecture's budgets, two design-review findings for the next data
path and three outside measurements.
