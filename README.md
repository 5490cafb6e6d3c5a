# Heltra

Heltra is a 5 Gb/s source-series-terminated (SST) voltage-mode transmit driver IP on
IHP SG13G2: 50 ohm per side from segmented rppd legs, 0.8 V peak-to-peak differential
into 100 ohm from a 0.87 V driver rail made by an sg13_hv source-follower regulator,
calibrated at start-up by a replica leg, a continuous-time comparator and a
SystemVerilog search.

**State: first cut of the whole circuit on transistors (schematic).** It calibrates
itself and sends PRBS7 at 5 Gb/s with no bit error at all four corners, and meets
every binding row that has a bench; device-rating rows of the start-up benches are
missed at ff_cold, and the model and the logic's flow are not built (see the table).
The leg array is drawn (layout/leg_array.py, signed off as a block by
signoff/leg_array.toml) and every bench now simulates its extraction on both
outputs; the table below is still the schematic's run. What is not met or not built is listed in `signoff/pending`, which CI
prints.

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
regulator, tx_analog; heltra_io is the
logic's boundary in d_cosim, heltra_tx the whole IP), `rtl/` (heltra_cal, heltra_ctrl,
heltra_logic), `benches/` (ngspice decks and the measurement scripts eye.py, cal.py),
`layout/` (the leg array's drawing scripts), `tools/` (table, stimulus and
rating-check generators), `signoff/` (sign-off
configuration, locked limits, pending list), `tests/` (pytest, and the logic's Icarus
test), `doc/` (design review table, failure notes).

## Results

Every figure in the table is from the schematic (before the leg array was drawn;
the extracted array's figures so far are under "Leg array layout" below). Run: `.ci/run` on a
clean clone of this tree (its `signoff run signoff/heltra.toml`), on this machine,
2026-12-22, all four corners (tt; ss_cold: ss, 1.08 V, 3.0 V, 0 C; ss_hot: ss,
1.08 V, 3.0 V, 85 C; ff_cold: ff, 1.32 V, 3.6 V, 0 C), mismatch rows at tt with 8
fixed seeds. It ended SIGNOFF OPEN: every failing item is on the pending list.

| row | limit | figure (worst, where) | all corners | status |
|---|---|---|---|---|
| function_tt: calibrates, PRBS7 at 5 Gb/s, bit errors | 0 | 0 (tt) | - | met |
| function: the same at every corner | 0 | 0 | 0 / 0 / 0 / 0 | met |
| eye (5 Gb/s, 0.5 pF per pad) | >= 0.70 | 0.939 (ss_hot) | tt 0.956, ss_cold 0.952, ff_cold 0.969 | met |
| power (PRBS7 at 5 Gb/s, both rails) | <= 20 mW at tt | 16.7 mW (tt) | tt only (printed: ss_cold 13.9, ss_hot 14.2, ff_cold 19.4) | met |
| z_up after calibration | 45-55 ohm | 50.82 (ss_cold) | 49.28-50.82 | met |
| z_dn after calibration | 45-55 ohm | 50.56 (ff_cold) | 49.73-50.56 | met |
| swing | >= 0.8 Vppd | 0.866 (ss_cold) | 0.866-0.872 | met |
| cal_code (calibrated against best of a 32-code sweep) | <= 1 | 1 (ss_cold, one array) | 0 elsewhere | met |
| legs | >= 25 | 30 (ff_cold) | 30-39 | met |
| cal_code, z_up, z_dn, swing, 8 mismatch seeds at tt | as above | 0 codes; 49.88-50.38 ohm; 49.76-49.87 ohm; 0.863 V | - | met |
| psrr at 1 MHz, both static states | >= 30 dB | 40.6 (ss_hot) | tt 46.2, ss_cold 44.0, ff_cold 47.7 | met |
| phase_margin, no load and full load | >= 45 deg | 62.1 (ss_cold) | 62.1-80.6 | met |
| logic_bench (failures), logic_reset (unknown outputs) | 0, 0 | 0, 0 | no corner | met |
| eye_8g (stretch) | >= 0.60 | -1.30 (ss_hot: 45 bit errors) | tt 0.73, ff_cold 0.89, ss_cold -1.25 | missed, gates nothing |
| model_eye, slack_slow, slack_fast, route | | not built | | pending |

Project rows (signoff/heltra.toml), same run:

| row | limit | figure | status |
|---|---|---|---|
| drift_z_up / drift_z_dn: codes found at 0 C 1.32 V, held at 85 C 1.08 V, and the reverse | 45-55 ohm | 49.29-50.49 / 47.79-52.45 ohm | met |
| startup (VDDA first) and startup_late (VDD first, RST_N released at VDDA 1.8 V): calibration lands, no CAL_ERR | 1, 0 | 1, 0 at every corner (startup_late lands on the second readiness try, 40.2 us after release) | met |
| startup, startup_late: VDRV settles | 0.8613-0.8787 V | 0.8702-0.8714 V | met |
| startup, startup_late: largest voltage across two terminals of any sg13_hv device | <= 3.3 V | this run: 3.6 V at ff_cold (the first cut of the comparator's power-down, XMND). Present comparator, single-corner runs after it: startup 3.21 V at ff_cold, 3.25 V at tt (the error amplifier's XMC4), 2.99 V at ss_hot; startup_late 3.00 V at ff_cold (the comparator's P1, off), 2.31 V at ss_cold | met at the corners rerun |
| startup, startup_late: largest lv gate voltage in the comparator | <= 1.32 V | this run: 1.35 V at ff_cold (the first cut's lv stages on VDD). Present comparator (lv stages on VDRV): 0.99-1.01 V in startup at ff_cold, tt and ss_hot and startup_late at ff_cold and ss_cold | met at the corners rerun |

Other figures of the same run (not rows): top calibrates to codes 18/18 at tt (ss
22-23/21-22, ff 14/14), CAL_DONE 13.05 us after RST_N release; the driver rail
ripples 22-44 mVpp while sending (38 at tt; budget 20 mVpp, pending); with VDDA held
at 1.8 V the rail is already at 0.843 V (ss_cold) to 0.863 V (ff_cold).

Block benches while designing (`signoff sim signoff/heltra.toml BENCH --corner C`,
schematic), with the predriver and pull-up switch as now (three stages from D,
10 um pull-up switch): drv at tt: gate edges 40.1/46.0 ps (PG/NG 20-80%), TXP/TXN
skew 2.2 ps, DIN to output 301 ps, predrivers and splitter 9.05 mW; at ss_hot
67.6/74.4 ps and 39.3 ps of skew, at ss_cold 41.3 ps (budgets 40 ps and 5 ps:
missed), at ff_cold 27.7/33.7 ps and 5.3 ps. leg: 33.8 (pull-down) and 34.0
(pull-up) legs for 50 ohm at tt, 37.9/39.0 at ss_hot, 30.3/29.6 at ff_cold; array
output capacitance 560 fF at tt. comp at tt (present comparator, lv stages on
VDRV): decision 52.0 ns, offset -0.025 mV, 29.2 uA from VDDA and 8.8 uA from VDRV;
46 nA off. replica (both steps in DC on the replica alone, comparator as
load): step 1 crosses at 33.80 legs at tt (37.17 ss_cold, 37.94 ss_hot, 30.33
ff_cold), step 2 at 34.02 (38.62, 39.06, 29.50), 4.3-5.4 and 2.7-4.0 mV per leg at
the comparator; quarter and half legs 0.257-0.260 and 0.505-0.509 legs; the
comparator's input settles to 50 uV 2.6-12.6 ns after a code step.

**Run time** (the CI run above, 8 cores, several runs at once, one ngspice thread
each): `.ci/run` 1247 s (20.8 min) wall, of which the `signoff run` 1225 s; per
run: top 3.8-4.0 min (budget 10), cal 4.7-7.2 min (budget 3: missed, pending),
startup 3.2-3.8 min, startup_late 6.8-7.5 min, top8g 1.0-1.4 min, psrr 0.3-0.4 min,
drift 0.7-0.8 min, loop under 2 s, logic 5 s. The per-point cost of top at tt is
~23 ms: 10,108 timepoints, 7,064 of them in the 14 us of calibration (one to a few
per CAL_CLK edge and per replica settling), 2,177 in the 33 ns of data. Redone
budget (DR9): top 4 x 4 + cal 12 x 6 + startup 4 x 3.5 + startup_late 4 x 7 + top8g
4 x 1.2 + psrr, drift, loop 4 x 1.2 = ~140 CPU-min, ~21 min on 8 cores before the
model, the flow and the layout; the cal bench's transient is the line to cut next.

## Leg array layout

![leg array](doc/leg_array.png)

One output's array (doc/leg_array.png; doc/leg_array_centre.png shows columns
21..27): 47 pull-up legs over 47 pull-down legs at a 3 um pitch, a dummy leg at
each row end (all terminals shorted), the OUT bus between the rows, M2 rail straps
over the switches, tap strips, and one M3 gate bus a group fed at the centre; each
code group's legs are mirrored about the centre leg and interleaved with the base.
`make gds` builds it: layout/devices.py makes the four devices from the kit's
PCells (KLayout), layout/leg_array.py places and wires them (gdstk). 148.2 x 57.4 um
(8,507 um2). `signoff run signoff/leg_array.toml`: DRC clean, LVS match, extraction,
the leg counts at tt, ff_cold and ss_hot, and the layout fault (a gate riser slip,
caught by LVS): SIGNOFF PASS in 8 s.

On the extracted array (`signoff sim signoff/heltra.toml BENCH --corner C`, each run
alone): leg: 33.8/34.0 legs (pull-down/pull-up) for 50 ohm at tt, 37.2/38.6 at
ss_cold, 37.9/39.0 at ss_hot, 30.3/29.6 at ff_cold; output capacitance 644 fF at tt
(648, 651, 639; budget 800 fF; the schematic without wire loads 520 fF). drv at tt:
gate edges 33.8/43.2 ps, TXP/TXN skew 6.0 ps (budget 5 ps: missed, pending), 8.39
mW. cal at tt: codes 18/18, z_up 50.04 ohm, z_dn 49.73 ohm, cal_code 0, swing 0.872
V. top at tt: 0 bit errors, eye 0.950 of the DC swing, 16.2 mW, rail ripple 41 mVpp,
5.4 min. The other corners and benches on the extracted array wait for the next
whole run.

## Set-up

Two commands do all the set-up, from the project's root on a machine with the kit
($PDK_ROOT/ihp-sg13g2), ngspice 45 with d_cosim, Icarus Verilog and the `signoff`
command:

    make          # the main job: the whole circuit at typical (top bench), ~6 min
    make test     # what CI runs: tables, generated files, the logic's test, unit
                  # tests, the leg array's GDS, the whole sign-off (the leg array's
                  # block configuration, then all benches at all corners), pending list

`.ci/run` installs what it uses (Debian and PyPI packages) and runs `make test`.

## Sign-off

The project needs the `signoff` command (`signoff help`): it runs the project's
benches at every corner and holds each figure to the locked limits. Its last line is
the verdict, and only **SIGNOFF PASS** is signed off. Today it ends SIGNOFF OPEN:
every failing or missing item is in `signoff/pending`.
