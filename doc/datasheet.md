# Heltra datasheet

Heltra: 5 Gb/s SST voltage-mode transmit driver IP, IHP SG13G2.

Every figure here names the run that made it. "Transistors" means an ngspice run of
the kit's device models, with the leg array extracted from its layout (both outputs)
and every other block from its schematic, unless the row says otherwise; "model"
means model/heltra.py with parameters from block runs at the same corner. The
sign-off corners are tt (tt, 1.2 V, 3.3 V, 27 C), ss_cold (ss, 1.08 V, 3.0 V, 0 C,
wcs passives), ss_hot (ss, 1.08 V, 3.0 V, 85 C, wcs) and ff_cold (ff, 1.32 V, 3.6 V,
0 C, bcs); mismatch rows use 8 fixed seeds at tt.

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

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V | pre-drivers, splitter, logic, comparator output stage, drain of the rail's pass device |
| VDDA | supply | 3.0-3.6 V | error amplifier, comparator front end, bias (sg13_hv devices only) |
| VREF | in | 0.870 V through 1 kohm | reference of the driver rail |
| IBIAS | in | 10 uA sunk | bias current, pulled from a diode-connected sg13_hv PMOS on VDDA; mirrored to the amplifier and comparator |
| VDRV | out | 0.87 V | the driver rail, brought out for the reference resistor and for observation; no external load |
| RREF | analog | ~0.22 V | 150 ohm, 0.1 %, between VDRV and RREF (off chip) |
| DIN | in | VDD CMOS | serial NRZ data, 5 Gb/s |
| TXP, TXN | out | 0.22 / 0.65 V levels | line outputs: 50 ohm each, 100 ohm differential load |
| CAL_CLK | in | VDD CMOS | 10 MHz calibration clock |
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
| CAL_CLK | | 10 | | MHz |
| load | | 100 ohm differential, 0.5 pF per pad | | |

Device ratings, as the kit gives them: sg13_lv devices 1.2 V nominal (no lv gate
above VDD); sg13_hv devices 3.3 V across any two terminals (VGS rated at 3.3 V only
for L >= 0.6 um on the pass device). The start-up benches print the largest voltage
across any two terminals of every sg13_hv device and the largest lv gate voltage in
the comparator, in both rail orders and with a late VDDA, at every corner (project
rows startup_* and startup_late_* in the table below). signoff does not judge device
ratings.

## Electrical characteristics

Least, typical (tt; for mismatch rows the mean of the tt samples), greatest, the
worst figure and where it was met, and its margin to the limit (negative: missed).
Rows from the Heltra specification (locked) and the project's own rows.

<!-- begin table: tools/datasheet.py -->
<!-- end table -->

## Calibration timing

From RST_N's release: a readiness check (the comparator compares VDRV/4 with VDRV/2,
straight and swapped, then VDRV/2 with 0.48 VREF; retried until right, CAL_ERR after
64 tries), then two 7-bit quarter-leg searches (pull-down, then pull-up), each run
straight and with the comparator's inputs swapped, 4 CAL_CLK cycles a comparison.

## Power by rail and block

## Why each device and rail

- **The driver rail from an sg13_hv source follower, its amplifier on VDDA.** The
  serializer's logic shares the 1.2 V supply, so the swing needs its own regulated
  rail: 0.87 V gives 0.87 Vppd matched into 100 ohm, 8 % above the 0.8 Vppd row for
  impedance and rail error. A source follower has a low output impedance without a
  fast loop (PSRR at 1 MHz comes from C_C dividing the Cgd coupling and from the
  loop gain). Its gate sits ~1.9 V at tt and ~2.1 V at ss_cold (body effect at
  Vsb 0.87 V), above 1.2 V: an lv device could not be driven there, so the pass
  device is an sg13_hv NMOS (L 0.6 um, where the kit rates VGS at 3.3 V), and its
  single-stage error amplifier runs from the 3.3 V rail on sg13_hv devices; a
  gate clamp of three diode-connected sg13_hv NMOS keeps VGS within rating while
  VDRV is low.
- **rppd legs, with the switch a small share.** The rppd (w 2 um, the kit's advice
  for precision) takes ~95 % of a pull-down leg and ~80 % of a pull-up leg at tt
  (leg bench): poly's spread is mostly global and is calibrated out, and its
  temperature coefficient (170 ppm/K) is small, while a MOS switch's resistance
  moves with temperature and supply. A switch share of 25 % would move the held
  impedance out of 45-55 ohm between 0 C, 1.32 V and 85 C, 1.08 V (drift rows).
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

Generated by tools/plots.py (`make plots`) from the run named in each caption.

## Model

## Records (make records)

## Calibration logic and its flow

## Not run, and open
