# Heltra

Heltra is a 5 Gb/s source-series-terminated (SST) voltage-mode transmit driver IP on
IHP SG13G2: 50 ohm per side from segmented rppd legs, 0.8 V peak-to-peak differential
into 100 ohm from a 0.87 V driver rail made by an sg13_hv source-follower regulator,
calibrated at start-up by a replica leg, a continuous-time comparator and a
SystemVerilog search.

**State: the whole specification built; SIGNOFF PASS.** The whole circuit on
transistors calibrates itself and sends PRBS7 at 5 Gb/s with no bit error at all four
corners, with the leg array extracted from its layout (layout/leg_array.py, signed off
as a block by signoff/leg_array.toml) on both outputs and every other block from its
schematic. The Python model (model/heltra.py) agrees with the transistors' eye within
2 % at every corner; the calibration logic passes its self-checking bench around the
model and its reset test, and goes through the kit's stock OpenROAD flow with no
violation and positive slack at both corners; four planted faults are caught. The
datasheet is [doc/datasheet.md](doc/datasheet.md). Still open, in `signoff/pending`
(which CI prints): the 8 Gb/s stretch row, four of the architecture's budgets (rail
ripple, CI time, predriver edges and skew at ss, the power target) and one design
review finding (R3-1, high: readiness at a low VDDA).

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

Run: `.ci/run` on a clean clone of this tree at commit 1f4497d (`make test`: its
`signoff run signoff/leg_array.toml` and `signoff run signoff/heltra.toml`), on this
machine, 2026-12-23, all four corners (tt; ss_cold: ss, 1.08 V, 3.0 V, 0 C, wcs
passives; ss_hot: ss, 1.08 V, 3.0 V, 85 C, wcs; ff_cold: ff, 1.32 V, 3.6 V, 0 C,
bcs), mismatch rows at tt with 8 fixed seeds. Exit 0; heltra SIGNOFF PASS (33 of 33
spec items, 3 of 3 faults), leg_array SIGNOFF PASS. Netlist: every block from its
schematic except the leg array, which is the extraction of its layout on both
outputs (signoff reports such a row as "met on the schematic", since the other
blocks are not drawn). Margin: distance of the worst figure from the limit. The
datasheet's table (generated from the same run) adds least, typical and greatest. A
second `.ci/run` on a clean clone at a464043 (three refactors of the plots, the flow
script and the model bench, meant to keep behaviour) ended the same way: exit 0 in
2598 s, both configurations SIGNOFF PASS, the same figures (model_eye, eye and
function compared row by row).

| row | limit | worst (corner) | margin | other corners | netlist | status |
|---|---|---|---|---|---|---|
| function_tt: calibrates, PRBS7 at 5 Gb/s, bit errors | 0 at tt | 0 (tt) | 0 | - | extracted array | met |
| function: the same at every corner | 0 | 0 | 0 | 0 / 0 / 0 / 0 | extracted array | met |
| eye (5 Gb/s, 0.5 pF per pad, ratio of the DC swing) | >= 0.70 | 0.925 (ss_hot) | 0.225 | tt 0.950, ss_cold 0.937, ff_cold 0.962 | extracted array | met |
| power (PRBS7 at 5 Gb/s, both rails) | <= 20 mW at tt | 16.22 mW (tt: VDD 15.46, VDDA 0.77) | 3.78 mW | tt only (printed: ss_cold 13.5, ss_hot 13.7, ff_cold 18.8) | extracted array | met |
| z_up after calibration | 45-55 ohm | 50.82 (ss_cold) | 4.18 | tt 50.04, ss_hot 50.01, ff_cold 49.28 | extracted array | met |
| z_dn after calibration | 45-55 ohm | 50.56 (ff_cold) | 4.44 | tt 49.73, ss_cold 50.23, ss_hot 49.92 | extracted array | met |
| swing | >= 0.8 Vppd | 0.866 (ss_cold) | 0.066 | 0.871-0.872 | extracted array | met |
| cal_code (calibrated against the best of a 32-code sweep) | <= 1 | 1 (ss_cold, one array) | 0 | 0 elsewhere | extracted array | met |
| legs | >= 25 | 30 (ff_cold) | 5 | tt 34, ss_cold 37-38, ss_hot 38-39 | extracted array | met |
| cal_code, z_up, z_dn, swing: 8 mismatch seeds at tt | as above | 0 codes; 50.33; 49.80 ohm; 0.863 V | 1; 4.67; 4.80 ohm; 0.063 V | z_up 49.95-50.33, z_dn 49.80-49.91 | extracted array | met |
| psrr at 1 MHz, both static states | >= 30 dB | 40.6 (ss_hot) | 10.6 dB | tt 46.2, ss_cold 44.0, ff_cold 47.7 | extracted array | met |
| phase_margin, no load and full load | >= 45 deg | 62.1 (ss_cold) | 17.1 deg | 62.1-80.6 | schematic (regulator alone) | met |
| model_eye: 100 \|model - transistors\| / transistors, eye at 5 Gb/s | <= 5 % | 1.99 (ss_cold) | 3.01 % | tt 0.33, ss_hot 1.10, ff_cold 0.56 | model; its own transistor eye on the extracted array | met |
| logic_bench (failures), logic_reset (unknown outputs) | 0, 0 | 0, 0 (49 cases; 775 samples) | 0 | no corner | Icarus | met |
| slack_slow, slack_fast (routed logic, 5 % derate, worst of setup and hold) | >= 0 ns | 0.354 (slow), 0.111 (fast) ns, both hold | 0.354, 0.111 ns | flow's own corners | OpenROAD flow, routed | met |
| route (routing, antenna and DRC violations of the logic) | 0 | 0 | 0 | - | OpenROAD flow, routed | met |
| eye_8g (stretch) | >= 0.60 | -1.93 (ss_hot, bit errors) | -2.53 | tt 0.715, ff_cold 0.865, ss_cold -1.72 | extracted array | missed, gates nothing |

Project rows (signoff/heltra.toml), same run:

| row | limit | worst (corner) | margin | netlist | status |
|---|---|---|---|---|---|
| drift_z_up: codes found at 0 C 1.32 V, held at 85 C 1.08 V, and the reverse | 45-55 ohm | 49.29 (ff_cold); range 49.29-50.49 | 4.29 | extracted array | met |
| drift_z_dn: the same | 45-55 ohm | 52.45 (tt); range 47.79-52.45 | 2.55 | extracted array | met |
| startup (VDDA first), startup_late (VDD first, RST_N released at VDDA 1.8 V): CAL_DONE, no CAL_ERR | 1, 0 | 1, 0 at every corner (startup_late lands on the second readiness try, 40.2 us after release) | - | extracted array | met |
| startup, startup_late: VDRV settles | 0.8613-0.8787 V | 0.8702 (ss_cold) to 0.8714 (ff_cold) | 7.3 mV | extracted array | met |
| startup: largest voltage across two terminals of any sg13_hv device | <= 3.3 V | 3.246 V (tt, the error amplifier's XMC4) | 54 mV | extracted array | met |
| startup_late: the same | <= 3.3 V | 2.996 V (ff_cold) | 0.30 V | extracted array | met |
| startup, startup_late: largest lv gate voltage in the comparator | <= 1.32 V | 1.004 V (ss_hot) | 0.32 V | extracted array | met |

Other figures of the same run (not rows): top calibrates to codes 18/18 at tt
(ss_cold 22/21, ss_hot 23/22, ff_cold 14/14), CAL_DONE 13.05 us after RST_N's
release at every corner; the driver rail ripples 25-46 mVpp while sending (41 at tt;
budget 20 mVpp, pending). The model bench (same run): its own DC search gives the
same codes as the model's equations at every corner; the model's rail ripple 34-45
mVpp against its transistor eye's 26-46; comparator noise (an estimate from .noise)
49-91 uV rms, 0.04-0.08 of a quarter leg; ripple-to-jitter 0.36-1.69 ps pp per mV
of VDD ripple at 1 MHz. The logic's flow: 585 cells, a 210.9 x 210.9 um block,
routed in 139 s. `make records` (the model over every code, 1-10 Gb/s and 10 kHz-1
GHz) is in the datasheet.

**Crossings** (`make crossings`, once, outside CI; doc/crossings.md, generated from
its run folders): leg, reg, comp, replica, loop and cal at ss_cold, fast and hot at
low supply, and slow MOS with bcs passives and fast MOS with wcs passives at 0 C and
85 C: every item held (132 of 132; z 49.3-50.8 ohm, cal_code <= 1, phase margin
>= 61.3 deg, legs 30-38). The comp bench at ss_cold failed once to converge with a
project-wide simulator option and was run again after the fix (doc/failures.md).

**Planted faults** (each a patch under tests/faults/ that the sign-off applies to a
copy; all four caught in the CI run above): cc_digit_dropped, the regulator's C_C
drawn 64 x 6.4 um, caught by the phase_margin row (31.0 deg at ss_cold);
pg0_pmos_digit_dropped, the predriver's final PMOS on the base group's PG0 drawn
3.4 um wide in place of 34 um, caught by the model_eye row at every corner (the
model, which takes the base group's slowest gate edge as the sources' transition,
leaves the transistors' eye by 44-149 %; the transistors' eye itself falls from
0.817 to 0.659 V at ss_hot); pdb_straight_run, the logic loading the replica's PD_B
from the straight run in place of the average, caught by logic_bench (11 failures);
these three in signoff/heltra.toml. gate_bus_slot, the leg array's gate risers on
the wrong bus slots, caught by LVS in signoff/leg_array.toml, where the layout is
judged.

**Design review**: doc/design_review.rst, with DR1-DR9, R2-1, R2-2, the review of
the comparator change (R3-1 open, high: readiness can pass at VDDA 1.9-2.2 V while
the comparator is still too slow for the search; signoff/pending) and the logic
bench's finds (R4-1, the averaged result floors: within budget; R4-2, the logic's
side of R3-1). DR1, DR3 and DR6 are covered by the logic bench in the CI run above.

Block benches while designing (`signoff sim signoff/heltra.toml BENCH --corner C`,
each run alone, not part of the CI run): drv at tt on the extracted array: gate
edges 33.8/43.2 ps (PG/NG 20-80%), TXP/TXN skew 6.0 ps, predrivers and splitter
8.39 mW; on the schematic array at ss_hot 67.6/74.4 ps and 39.3 ps of skew, at
ss_cold 41.3 ps (budgets 40 ps and 5 ps: missed, pending). leg (extracted): 33.8
(pull-down) and 34.0 (pull-up) legs for 50 ohm at tt, 37.2/38.6 at ss_cold,
37.9/39.0 at ss_hot, 30.3/29.6 at ff_cold; array output capacitance 644 fF at tt
(648, 651, 639; budget 800 fF). comp at tt (lv stages on VDRV): decision 52.0 ns,
offset -0.025 mV, 29.2 uA from VDDA and 8.8 uA from VDRV; 46 nA off. replica
(both steps in DC on the replica alone, comparator as load): step 1 crosses at
33.80 legs at tt (37.17 ss_cold, 37.94 ss_hot, 30.33 ff_cold), step 2 at 34.02
(38.62, 39.06, 29.50), 4.3-5.4 and 2.7-4.0 mV per leg at the comparator; quarter
and half legs 0.257-0.260 and 0.505-0.509 legs.

**Run time** (the CI run above, 8 cores, one ngspice thread a run, nothing else
running): `.ci/run` 2615 s (43.6 min) wall, over the 30 min budget (pending); the leg
array's block sign-off 11 s; heltra's spec check 1798 s and its planted faults 750 s
(the model fault's four model-bench runs). Per run (the run folder's first to last
file): top 5.7-6.4 min (budget 10), cal 5.1-9.3 min (budget 3: missed, pending),
startup 4.6-5.0 min, startup_late 9.5-10.6 min, model 4.9-5.2 min, flow 5.0 min,
top8g 1.5-1.9 min (7.4-9.3 min before its deck carried the extracted array's rshunt
option), drift 1.5-1.7 min, psrr 0.6-0.8 min, loop under 2 s, logic 0.4 min.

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

    make          # the main job: the whole circuit at typical (top bench), ~5 min
    make test     # what CI runs: tables, generated files, the logic's bench, unit
                  # tests, the leg array's GDS, the whole sign-off (the leg array's
                  # block configuration, then all benches at all corners, the model,
                  # the logic's flow, the planted faults), pending list

`.ci/run` installs what it uses (Debian and PyPI packages) and runs `make test`.
Outside CI: `make records` (the model's long sweeps, ~14 min), `make crossings`,
`make flow` (the logic's flow alone, ~4 min), and after a whole sign-off run
`make plots` and `make datasheet RUN="..."` (doc/*.png and the datasheet's table,
generated from build/signoff/heltra/spec).

## Sign-off

The project needs the `signoff` command (`signoff help`): it runs the project's
benches at every corner and holds each figure to the locked limits. Its last line is
the verdict, and only **SIGNOFF PASS** is signed off. In the CI run above both
configurations end SIGNOFF PASS. What the sign-off does not gate is still listed in
`signoff/pending`: the stretch row eye_8g (missed, gates nothing), the architecture's
budgets and the open design-review finding R3-1. `signoff run --release` on a clean
clone at c0bd72e (the code of 1f4497d, docs after it), run once outside CI on
2026-12-23: heltra SIGNOFF PASS (33 of 33 spec items, 3 of 3 faults, exit 0) and
leg_array SIGNOFF PASS; the release bars gate none of the open items, which are not
rows of the specification (the stretch row gates nothing).
