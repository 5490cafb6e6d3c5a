# Heltra datasheet

Heltra: 5 Gb/s SST voltage-mode transmit driver IP, IHP SG13G2.

Every figure here names the run that made it. "Transistors" means an ngspice run of
the kit's device models, with the leg array extracted from its layout (both outputs)
and every other block from its schematic, unless the row says otherwise; "model"
means model/heltra.py with parameters from block runs at the same corner. The
sign-off corners are tt (tt, 1.2 V, 3.3 V, 27 C), ss_cold (ss, 1.08 V, 3.0 V, 0 C,
wcs passives), ss_hot (ss, 1.08 V, 3.0 V, 85 C, wcs) and ff_cold (ff, 1.32 V, 3.6 V,
0 C, bcs); mismatch rows use 8 fixed seeds at tt.
"The CI run" here is the clean-clone CI run at commit 013b4e5, which ended SIGNOFF
PASS (README, Results); the generated table below is that run's.

## What it is

A differential source-series-terminated (SST) voltage-mode output stage that sends
NRZ data at 5 Gb/s into a 100 ohm differential line, with a 0.5 pF pad on each
output. Each output has a pull-up and a pull-down array of legs; a leg is an lv MOS
switch in series with a kit rppd resistor that takes most of its resistance, so the
MOS's spread matters less. The impedance of each array is trimmed to 50 ohm by the
number of legs enabled (16 + code, code 0..31), not by gate voltage. The swing comes
from a 0.87 V driver rail (VDRV) made on chip by an sg13_hv NMOS source follower
from the 1.2 V supply, driven by an sg13_hv error amplifier on the 3.3 V auxiliary
rail. At start-up a replica leg, a continuous-time comparator and a SystemVerilog
search calibrate the pull-down against an off-chip 150 ohm reference resistor, then
the pull-up against the calibrated pull-down.

## Block diagram

The block diagram is in the README (section Block diagram); the blocks are one
subcircuit or module a file under analog/ and rtl/.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V | pre-drivers, splitter, logic, comparator output stage, drain of the rail's pass device |
| VDDA | supply | 3.0-3.6 V | error amplifier, comparator front end, bias (sg13_hv devices only) |
| VREF | in | 0.870 V through 1 kohm | reference of the driver rail |
| IBIAS | in | 10 uA sunk | bias current, pulled from a diode-connected sg13_hv PMOS on VDDA; mirrored to the amplifier and comparator |
| VDRV | out | 0.87 V | the driver rail, brought out for the reference resistor and for observation; no external load |
| RREF | analog | ~0.22 V | 150 ohm, 0.1 %, between VDRV and RREF (off chip) |
| DIN | in | VDD CMOS | serial NRZ data, 5 Gb/s. The eye, bit-error and power figures here (top and top8g benches, the model bench's eye run) were made with DIN driven by an inverter of kit devices (sg13_lv, NMOS 4 um and PMOS 8 um at L 0.13 um, two fingers each) on a supply that follows VDD, fed by 30 ps source edges, so that DIN's edges are short and each bit keeps its full width (the drv bench's rows drive DIN from a 3/6 um kit-device inverter through 100 ohm, fed by 20 ps edges). A weaker or unbalanced driver is outside what was run: DIN from a kit sg13g2_buf_4 fed by an sg13g2_buf_2, both on VDD, closes the 5 Gb/s eye at ss (bit errors) |
| TXP, TXN | out | 0.22 / 0.65 V levels | line outputs: 50 ohm each, 100 ohm differential load |
| CAL_CLK | in | VDD CMOS | calibration clock, 1-10 MHz; it must keep running while TX_EN is used (TX_EN's synchroniser and the leg-enable registers run on it) |
| RST_N | in | VDD CMOS | reset, active low; calibration starts when it is released; a new pulse recalibrates |
| TX_EN | in | VDD CMOS | output enable, acts once CAL_DONE is high; low: all legs off (outputs at high impedance) |
| CAL_DONE | out | VDD CMOS | calibration finished |
| CAL_ERR | out | VDD CMOS | the comparator never became ready (64 tries), or a search ended at either end of its range: the codes are not to be used |
| CODE_P[4:0], CODE_N[4:0] | out | VDD CMOS | the pull-up and pull-down codes in use |

## Operating conditions and device ratings

| item | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| VDDA | 3.0 | 3.3 | 3.6 | V |
| junction temperature (benches' temperature) | 0 | 27 | 85 | C |
| VREF | | 0.870 | | V |
| IBIAS | | 10 | | uA |
| CAL_CLK (must keep running while TX_EN is used) | 1 | 10 | 10 | MHz |
| load | | 100 ohm differential, 0.5 pF per pad | | |
| DIN driver (eye, bit-error and power figures) | | 4/8 um kit-device inverter on VDD, fed by 30 ps edges; a weaker one is outside what was run (Pins, DIN) | | |

Device ratings, as the kit gives them: sg13_lv devices 1.2 V nominal (no lv gate
above VDD); sg13_hv devices 3.3 V across any two terminals (VGS rated at 3.3 V only
for L >= 0.6 um on the pass device). The start-up benches print the largest voltage
across any two terminals of every sg13_hv device and the largest lv gate voltage in
the comparator, in both rail orders and with a late VDDA, at every corner (project
rows startup_* and startup_late_* in the table below). These rows hold for the
supply ramps that the start-up benches use, each supply from 0 V over 3 us, with
VREF at 0.87 V through its 1 kohm from the start: VDDA first to 3.6 V, then VDD
(startup); or VDD first, with VDDA to 1.8 V alongside it and later on to 3.6 V
over 5 us (startup_late). A VDDA ramped to 3.6 V in 1 us or faster, first or
together with the other supplies, takes an sg13_hv device of the error amplifier
(its output PMOS, from VDDA to the pass gate) briefly above 3.3 V; such ramps are
outside the ratings shown here. signoff does not judge device ratings.

## Electrical characteristics

Least, typical (the mean of the values at tt: a row can hold several there, such as no
load and full load, both outputs, or the mismatch samples), greatest, the
worst figure and where it was met, and its margin to the limit (negative: missed).
Rows from the Heltra specification (locked) and the project's own rows.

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

## Calibration timing

From RST_N's release: a readiness check (the comparator compares VDRV/4 with VDRV/2,
straight and swapped, then VDRV/2 with 0.48 VREF; retried until right, CAL_ERR after
64 tries), then two 7-bit quarter-leg searches (pull-down, then pull-up), each run
straight and with the comparator's inputs swapped, 4 CAL_CLK cycles a comparison
(two cycles for the comparator and replica to settle, then a two-flop synchroniser).

| event | time | run |
|---|---|---|
| RST_N released to CAL_DONE, comparator ready at once | 13.05 us at every corner (CAL_DONE at 14.05 us of the bench, whose RST_N rises at 1 us) | top bench, transistors with the logic in d_cosim, the CI run |
| readiness retry interval | 256 CAL_CLK cycles (25.6 us) | rtl/heltra_cal.sv |
| VDDA late: RST_N released at VDDA 1.8 V, lands on the second readiness try | 40.2 us after release, every corner | startup_late bench, the CI run |
| comparator never ready: CAL_ERR, no CAL_DONE | 1.716 ms | logic bench (Icarus), the CI run |
| a search ends at 16 or 47.75 legs | CAL_DONE with CAL_ERR | logic bench, range-end cases |

TX_EN acts only once CAL_DONE is high; toggling it during calibration enables no leg
(logic bench: 56 toggles during calibration, 12 after it). A new RST_N pulse
recalibrates; the codes are held between resets (drift rows below: the held codes
stay within 45-55 ohm from 0 C, 1.32 V to 85 C, 1.08 V and back).

CAL_CLK's range. Maximum 10 MHz: readiness B compares VDRV/2 with a 0.48 VREF tap of
a ~340 kohm divider that settles from the previous select's level within the two
cycles before the decision is sampled; at 12.5 MHz that decision took 144 ns of the
160 ns at ss_cold and VDDA 3.0 V (16 ns to spare); at the foot of the readiness
window, where the rail is lowest, it took 184-197 ns of the 200 ns at 10 MHz (a
late decision there only delays the calibration by one retry), and at 20 MHz it
came ~105 ns after the select at tt, after the 100 ns sample, so every try failed
and the start ended in CAL_ERR (3 us runs of the ready bench's calibration deck at a
fixed VDDA, transistors with the logic in d_cosim, tt and ss_cold, made while the
window's foot lay at VDDA 1.84-1.905 V, before the error amplifier's output clamp
moved it to 2.3-2.4 V; the ready bench now releases on the first try at every
corner, row ready_on_ramp); the search's
own decisions (<= 74 ns plus ~12 ns of replica settling) would allow ~20 MHz. The
logic bench runs a case at 10 MHz with a 195 ns decision, which must calibrate, and at
12.5 MHz, which must not. Minimum: none in the circuit (static flip-flops,
continuous-time analog blocks, no held node); every time scales as 1/f_CAL_CLK:
calibration ~131 cycles (13.05 us at 10 MHz), TX_EN acts within 3 edges, and CAL_ERR
comes ~17,160 cycles after RST_N's release if the comparator never becomes ready, so
VDDA must reach the readiness window within that time. 1 MHz is the practical minimum
given here (131 us to calibrate). CAL_CLK must keep running while TX_EN is used: TX_EN's
synchroniser and the leg-enable registers are clocked by it, and a stopped CAL_CLK
freezes the outputs' enable state.

## Power by rail and block

At tt, PRBS7 at 5 Gb/s, 100 ohm and 0.5 pF per pad. Rails from the top bench
(the CI run): VDD 15.46 mW, VDDA 0.81 mW, together 16.26 mW (row power, at most 20
mW). Blocks from the drv bench at tt (the CI run; 32 bits of PRBS7 into both
extracted leg arrays): splitter and both predrivers 8.38 mW from VDD; the driver
rail delivers 4.69 mW into the legs, the load and the crowbar current, which the
pass device draws from VDD as 4.69 / 0.87 x 1.2 = 6.47 mW; the rail's bleed (~0.5
mA) adds ~0.6 mW on VDD. On VDDA: the error amplifier and the bias (the comparator
is off after calibration). The architecture's design target was 13.5 mW with
predrivers at 7 mW; three predrivers were tried (doc/failures.md).

| rail or block | mW at tt | source |
|---|---|---|
| VDD, all | 15.46 | top bench |
| splitter and predrivers (VDD) | 8.38 | drv bench |
| driver rail, through the pass device (VDD) | 6.47 | drv bench: 4.69 mW at VDRV, scaled by VDD / VDRV |
| rail bleed (VDD) | ~0.6 | regulator's bleed, 0.5 mA at 1.2 V (design value) |
| VDDA: error amplifier and bias | 0.81 | top bench |

## Why each device and rail

- **The driver rail from an sg13_hv source follower, its amplifier on VDDA.** The
  serializer's logic shares the 1.2 V supply, so the swing needs its own regulated
  rail: 0.87 V gives 0.87 Vppd matched into 100 ohm, 8 % above the 0.8 Vppd row for
  impedance and rail error. A source follower has a low output impedance without a
  fast loop (PSRR at 1 MHz comes from C_C dividing the Cgd coupling and from the
  loop gain). Its gate sits ~1.9 V at tt and ~2.1 V at ss_cold (body effect at
  Vsb 0.87 V; Heltra architecture, section Budgets), above 1.2 V: an lv device could not be driven there, so the pass
  device is an sg13_hv NMOS (L 0.6 um, where the kit rates VGS at 3.3 V), and its
  single-stage error amplifier runs from the 3.3 V rail on sg13_hv devices; a
  gate clamp of three diode-connected sg13_hv NMOS keeps VGS within rating while
  VDRV is low.
- **rppd legs, with the switch a small share.** The rppd (w 2 um, the kit's advice
  for precision) takes ~95 % of a pull-down leg and ~80 % of a pull-up leg at tt
  (leg bench): poly's spread is mostly global and is calibrated out, and its
  temperature coefficient (170 ppm/K) is small, while a MOS switch's resistance
  moves with temperature and supply. A switch share of 25 % would move the held
  impedance out of 45-55 ohm (Heltra architecture, section Budgets) between 0 C, 1.32 V and 85 C, 1.08 V (drift rows).
  Legs are equal units, so every code step is one leg (monotonic by construction);
  at least 30 legs are on at the low-resistance corner, so a step is <= 3.3 %.
- **lv switches.** The legs switch at 5 Gb/s from 1.2 V pre-drivers: lv devices
  (L 0.13 um) give the least gate capacitance for their resistance. The pull-up
  PMOS's VSG is VDRV (0.87 V), not VDD, so it is wider (10 um) than the pull-down's
  NMOS (8 um).
- **cmim capacitors.** The rail's decoupling C_DEC and the compensation C_C are the
  kit's MIM capacitors (1.5 fF/um2, +-10 %): linear, no bias dependence, over the
  devices, and their corner follows the cap corner in every bench.

## Curves

Generated by tools/plots.py (`make plots`) from the run folders of the CI run (the top, cal and loop benches' waves and sweeps, and the parameters
that the model bench wrote at each corner); each picture's title says whether it is
transistors or the model.

![eye](eye_5g.png)

![impedance against code](impedance_code.png)

![loop gain and phase](loop_gain.png)

![PSRR against frequency](psrr.png)

![ripple-to-jitter](ripple_jitter.png)

![leg array](leg_array.png)

The leg array's layout (one output; `make layout-png`): 47 pull-up legs over 47
pull-down legs at a 3 um pitch, 148.2 x 57.4 um.

## Model

model/heltra.py (numpy) computes, from parameters that the model bench
(benches/model.py) measures on transistors at the same corner:

- leg and array: R_leg = R_switch + R_rppd at the driven level (a unit leg's DC
  sweep); Z(code) = R_leg / (16 + code); impedance error against code; best code
  (nearest 50 ohm); code step;
- DC swing: I = VDRV / (Z_up + R_L + Z_dn), swing = 2 I R_L (R_L = 100 ohm);
- eye: each side a source switching between VDRV through Z_up and ground through
  Z_dn, with a ramp of 0-100 % duration edge_20-80 / 0.6 (the predriver run's
  slowest gate edge of the base group), its measured delays and the TXP/TXN skew;
  pad 0.5 pF + 10 fF wire + the extracted array's capacitance per side; the
  differential pole C (Z_s || R_L / 2); PRBS7 by superposition of ramp responses;
  the rail ripple as the pull-up current through the measured Zout(f); the eye
  measured with the transistor bench's own definition (benches/eye.py);
- supply-ripple-to-jitter: 2 |k_vdd + k_vdrv H(f)| ps pp per mV, k the predrivers'
  delay slopes against VDD and VDRV (predriver run at +-2 %), H(f) the measured
  v(VDRV)/v(VDD);
- noise, an estimate from .noise (ngspice has no periodic noise analysis, and its
  devices are silent in transient): the comparator's input noise against one
  quarter leg at its input, the pads' differential noise against the eye.

Its agreement with the transistors (row model_eye: eye_error_pct = 100 |model -
transistors| / transistors, at most 5 % at every corner) and its other figures, from
the model bench in the CI run:

| corner | eye error % | eye model / transistors (V) | ratio model / transistors | ripple model / transistors (mVpp) | gate edge 20-80 (ps) | skew rise / fall (ps) | Zout at 100 MHz (ohm) | PSRR at 1 MHz (dB) | jitter at 1 MHz (ps pp/mV) | comparator noise est / quarter leg | output noise est (uV rms) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.33 | 0.846 / 0.843 | 0.970 / 0.948 | 36.7 / 40.9 | 43.0 | +10.0 / -10.2 | 19.3 | 46.1 | 0.69 | 0.048 (57.2 uV) | 84.5 |
| ss_cold | 1.99 | 0.832 / 0.816 | 0.955 / 0.929 | 41.8 / 25.5 | 61.5 | +22.2 / -28.2 | 18.2 | 43.8 | 1.69 | 0.066 (72.5 uV) | 81.8 |
| ss_hot | 1.11 | 0.826 / 0.817 | 0.949 / 0.931 | 45.0 / 30.2 | 64.1 | +20.4 / -23.8 | 19.5 | 40.4 | 1.45 | 0.091 (98.0 uV) | 92.1 |
| ff_cold | 0.56 | 0.852 / 0.847 | 0.976 / 0.952 | 33.7 / 45.5 | 31.6 | +2.1 / -0.9 | 19.3 | 47.6 | 0.36 | 0.036 (50.0 uV) | 80.4 |

Parameters at tt: unit leg 1701 ohm pull-up (348 ohm switch) and 1691 ohm pull-down
(79 ohm switch) at the driven levels; array capacitance 644 fF per output (639-651
over the corners, 47.7 fF of it extracted wire); codes from the model equal the
transistor search's at every corner (tt 18/18, ss_cold 23/21, ss_hot 23/22, ff_cold
14/14); largest code step 3.33 % (ff_cold). The transistors' eye ratio is the lower
of the two mainly because its DC swing, from a short static tail, reads 1-2 % high
(the rail rises when the data stops).

Known limits, written in the model's comments: the model offsets TXN's source by the
mean of the rising- and falling-data skews (per edge, it drew twice the transistors'
ripple at ss and missed the row); its rail ripple is within about +-50 % of the
transistors'; it takes the base group's slowest gate edge as the whole source's
transition, which makes it pessimistic for a slip that slows one group (the planted
fault pg0_pmos_digit_dropped: model 0.034 V against the transistors' 0.788 V at tt,
caught by the model_eye row at every corner); above 5 Gb/s it leaves out the predrivers' own
inter-symbol interference and is an upper bound (0.862 at 8 Gb/s at tt against the
top8g bench's 0.715).

## Records (make records)

`make records` runs the model bench at the four corners and writes, through the
model, the impedance of every code of each array, the eye from 1 to 10 Gb/s and the
ripple-to-jitter from 10 kHz to 1 GHz (build/records/, not committed).

Run: model/records.py on the model bench's parameters from the same CI run
(build/signoff/heltra/spec/model/CORNER/model_params.json of the clean clone), 2026-12-23. Every figure
is the model's; noise figures are estimates.

| corner | codes up/dn (legs) | Z up/dn ohm | step % | eye ratio 5 Gb/s | eye ratio 8 Gb/s (model) | eye ratio < 0.70 from | jitter at 1 MHz, peak (ps pp/mV) |
|---|---|---|---|---|---|---|---|
| tt | 18/18 (34/34) | 50.04/49.73 | 2.94 | 0.970 | 0.862 | above 10 Gb/s | 0.691, 0.699 at 126 MHz |
| ss_cold | 23/21 (39/37) | 49.49/50.23 | 2.70 | 0.955 | 0.762 | 9 Gb/s | 1.686, 1.697 at 100 MHz |
| ss_hot | 23/22 (39/38) | 50.01/49.92 | 2.63 | 0.949 | 0.739 | 8.5 Gb/s | 1.450, 1.460 at 79 MHz |
| ff_cold | 14/14 (30/30) | 49.28/50.56 | 3.33 | 0.976 | 0.901 | above 10 Gb/s | 0.358, 0.365 at 126 MHz |

Failures recorded: none in the records' own run (every corner read). The model's eye
above 5 Gb/s is an upper bound, not a prediction: at 8 Gb/s the transistors (top8g
bench, same CI run) give 0.715 at tt and 0.865 at ff_cold but bit errors at ss_cold
and ss_hot (the stretch row eye_8g, missed), where the model gives 0.762 and 0.739.
Jitter against frequency is flat to within 2 % from 10 kHz to 1 GHz: the predrivers'
own delay against VDD dominates; the VDRV path, through PSRR(f), adds its peak near
100 MHz.

## Calibration logic and its flow

- **Self-checking bench** (tests/logic/tb_heltra_cal.sv, Icarus; row logic_bench):
  heltra_cal and heltra_ctrl against a behavioural replica and comparator from the
  model's equations (step 1: V(RREF) = VDRV R_A / (R_A + 150); step 2: the averager M
  of PU_B, R_T and PD_B), comparator offset -3 to +3 mV, 150 ns delay and 0.1 mV rms
  noise (an estimate from .noise: the comp bench gives 49-91 uV); 25 target pairs
  from 16.6 to 47.1 legs, each code within one of the model's best code; range ends,
  stuck comparators, late readiness, a reset mid-search, recalibration with new
  targets, TX_EN toggling, the comparison length. In the CI run: 57 cases passed, 0 failed (failures = 0); the planted fault pdb_straight_run gives 11 failures.
- **Reset test** (tests/logic/tb_reset.sv; row logic_reset): every input unknown or
  toggling while RST_N is low, then released; any X or Z on any output counts.
  In the CI run: reset_unknowns = 0 over 775 samples.
- **OpenROAD flow** (flow/run_flow.sh; rows slack_slow, slack_fast, route): the
  kit's stock flow for ihp-sg13g2 on heltra_logic, CORNERS = slow fast, CAL_CLK at
  10 MHz, a 5 % derate, inputs and outputs constrained against the blocks they face
  (flow/constraint.sdc). In the CI run: 0 detailed-route, antenna and KLayout DRC violations; worst slack 0.362 ns at the slow corner (sg13g2 slow Liberty, 1.08 V, 125 C) and 0.109 ns at the fast corner; 549 cells after synthesis (8,823 um2) on a 206.5 x 206.5 um die at 31 % utilisation (the flow bench's log and build/flow of that run).
  The flow's DRC runs without the global density
  rules, which the chip's fill meets (doc/failures.md); the antenna deck runs.

## Not run, and open

What is not met is listed in signoff/pending, which CI prints:
- eye_8g (stretch row, gates nothing): bit errors at 8 Gb/s at ss_cold and ss_hot;
  -1.72 and -1.93 there, 0.715 at tt and 0.865 at ff_cold in the CI run (top8g bench).
- Budgets of the architecture, not rows: rail ripple 25-46 mVpp against 20; the
  predriver's gate edges 61-64 ps at ss against 40 and its TXP/TXN skew 40.2-40.8 ps
  at ss against 5; power 16.26 mW at tt against the 13.5 mW design target (the 20 mW
  row is met); all from the CI run. Each with its attempts in doc/failures.md.
- Design review R5-3 and R5-4 (medium), not built: TX_EN's rise steps the rail, and
  the pads float while TX_EN is low; both are fixed by the electrical idle mode of
  the next data path. Outside measurements O1-O3, open: eye width 0.72-0.75 UI and
  common-mode AC 24-27 mV rms at ss (from the TXP/TXN skew), differential return loss
  7.5-7.9 dB at 2.5 GHz (doc/design_review.rst).

Not run: the crossings were run once outside CI (`make crossings`, doc/crossings.md;
the cal bench's runs there made again after its calibration transient's integration
changed); device ratings are printed by the start-up benches and judged by the
project's rows, not by the sign-off's own checks; the model's noise figures are estimates from .noise; the flow's DRC leaves out the
global density rules.
