# Heltra

Heltra is a 5 Gb/s source-series-terminated (SST) voltage-mode transmit driver IP on
IHP SG13G2: 50 ohm per side from segmented rppd legs, 0.8 V peak-to-peak differential
into 100 ohm from a 0.87 V driver rail made by an sg13_hv source-follower regulator,
calibrated at start-up by a replica leg, a continuous-time comparator and a
SystemVerilog search.

**State: first cuts of the blocks; the whole circuit has not yet run end to end.**
What is not met or not built is listed in `signoff/pending`, which CI prints.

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
code 0..31). Files: `analog/` (one subcircuit a file: leg_pu, leg_pd, leg_array,
replica, comparator, err_amp, bias, regulator, tx_analog), `benches/` (ngspice decks
and the measurement scripts eye.py and cal.py), `tools/` (table and stimulus
generators), `signoff/` (sign-off configuration, locked limits, pending list),
`tests/` (pytest).

## Results

Every figure is from the schematic (no layout is drawn yet) and names its run.

| row | limit | figure | run |
|---|---|---|---|
| phase_margin (loop.pm_deg) | >= 45 deg | 62.1 deg worst (ss_cold), 80.6 best | `signoff run signoff/heltra.toml`, all four corners, schematic |
| function_tt, function, eye, power | see specification | not measured: top bench not built | - |
| z_up, z_dn, swing, cal_code, legs and their mismatch rows | see specification | not measured: cal bench not built | - |
| psrr | >= 30 dB | not measured: psrr bench not built | - |
| model_eye, logic_bench, logic_reset, slack_slow, slack_fast, route | see specification | not built | - |
| eye_8g (stretch) | >= 0.60 | not built | - |

Block benches (not rows of the specification), `signoff sim signoff/heltra.toml BENCH --corner tt`, schematic, tt only:

| bench | figure | value at tt |
|---|---|---|
| leg | count of legs for 50 ohm, pull-down / pull-up | 33.8 / 34.0 |
| leg | V/I at code 16 and 31, pull-down | 52.8 / 36.0 ohm |
| leg | drift, codes held from 0 C 1.32 V to 85 C 1.08 V, pull-down / pull-up | 3.5 % / 1.4 % |
| leg | output capacitance of one array at the pad (budget 0.15 pF: **missed**) | 560 fF |
| reg | VDRV at no load / full load (VREF 0.87 V) | 0.8711 / 0.8709 V |
| reg | PSRR of the regulator alone at full load, 1 MHz | 45.7 dB |
| reg | largest voltage across two terminals of any sg13_hv device, start-up both rail orders | 3.245 V |
| comp | decision time, +-3 mV / offset (no mismatch) / VDDA current | 51.5 ns / 0.022 mV / 28.2 uA |

CI wall time: 21 s for `.ci/run` on a clean clone (8 cores), of which the sign-off run
took about 1 s. Run times (this machine, one ngspice thread a run): `signoff run` whole, with only the
loop bench built: about 1 s of simulation per corner; the simulation-time budget of
the design review (DR9) is not yet redone, since top has not run.

## Set-up

Two commands do all the set-up, from the project's root on a machine with the kit
($PDK_ROOT/ihp-sg13g2), ngspice 45 and the `signoff` command:

    make          # the main job at typical (today: the block benches that exist, at tt)
    make test     # the tests CI runs: tables, unit tests, the whole sign-off, the pending list

`.ci/run` installs what it uses (Debian and PyPI packages) and runs `make test`.

## Sign-off

The project needs the `signoff` command (`signoff help`): it runs the project's
benches at every corner and holds each figure to the locked limits. Its last line is
the verdict, and only **SIGNOFF PASS** is signed off. Today it ends SIGNOFF OPEN:
every failing item is in `signoff/pending`.
