# Design review table

One row per finding of the design review of the plan ("Design review of the Heltra
plan", DR1-DR9) and per case of the second review of the plan (R2-1, R2-2): the
failing case, the fix as built, and the test or run that covers it. "Not built yet"
names the part that will cover it. Nothing here has been covered by a run unless the
row says which.

| finding | failing case | fix as built | covered by |
|---|---|---|---|
| DR1 search floors, pull-up inherits the error | a SAR that floors lands one code low, and step 2 doubles it | quarter-leg SAR with straight and swapped runs averaged plus half an LSB; replica copies with half- and quarter-weight legs (analog/replica.sp, first cut) | not built yet: the logic bench with fractional targets; cal_code at every corner (cal bench) |
| DR2 opposite slopes in the two steps | step 2 decides backwards and runs to a rail | step 1 INP = V(RREF), INN = VDRV/4; step 2 INP = VDRV/2, INN = M; OUT high adds legs (replica input select) | not built yet: the logic bench's replica model; cal bench codes |
| DR3 two cycles per comparison | each decision is the previous trial's | 4 CAL_CLK cycles per comparison | not built yet: the logic bench with an analog comparator delay |
| DR4 pass-gate overstress with VDRV low | VGS/VGD ~3.4 V when VDDA comes first | pass device L >= 0.6 um, three-diode gate clamp to VDRV (analog/regulator.sp) | benches/reg.sp prints the largest hv voltage in both rail orders: 3.245 V at tt (signoff sim, schematic); the startup bench at every corner is not built yet |
| DR5 comparator hand-off breaks ratings | lv gate sees VDDA | PMOS pair into NMOS mirror, hv NMOS common-source hand-off with an lv PMOS load on VDD (analog/comparator.sp) | benches/comp.sp at tt; the startup and cal benches at ff_cold: not built yet |
| DR6 late VDDA locks calibration at a range end | unpowered comparator, codes 16 or 47 | readiness check, retries, CAL_ERR after 64 tries or at a range end | not built yet: startup bench late-VDDA case; logic bench stuck comparator |
| DR7 taps and comparator residual | pull-up error ~1 leg at 8 seeds | divider and averager units 6 x 75 um; comparator residual budget 0.3 mV | not built yet: the mismatch rows of the cal bench |
| DR8 PSRR, Cgd against C_C | 28.6 dB at 1 MHz | inversion coefficient ~2-3 pass device, C_C >= 4 Cgd | benches/reg.sp: 45.7 dB regulator alone at tt; the psrr row's bench is not built yet; loop.pm_deg met at all four corners (62.1 deg worst, ss_cold) |
| DR9 simulation time does not close | 23-29 min of CI before the flow | only cal and top run the logic; faults on short benches | not redone yet: top has not run |
| R2-1 readiness passes with VDRV far low (slow VDDA ramp) | RST_N released at VDDA ~1.8 V, VDRV ~0.65 V: pull-up calibrated with weak gate drive to ~40 ohm | planned: a second readiness decision, VDRV/2 against 0.48 VREF from an rhigh divider switched on only while calibrating, so the search starts once VDRV > 0.96 VREF; a slow 1 ms VDDA ramp in the startup bench | not built yet (pending: readiness_vref, startup) |
| R2-2 pull-down drifts out of 45-55 ohm after one calibration | switch ~25% of the leg: calibrated at 0 C 1.32 V, ~57 ohm at 85 C 1.08 V | switch share cut to ~6% (pull-down) and ~12% (pull-up) of the leg (analog/leg_pd.sp, leg_pu.sp); benches/leg.sp measures the held-code drift: 3.5% pull-down, 1.4% pull-up at tt (signoff sim, schematic) | the project row drift_z (codes found at 0 C 1.32 V, measured at 85 C 1.08 V, and the reverse): not built yet (pending: drift) |
