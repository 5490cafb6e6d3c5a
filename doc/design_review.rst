Heltra design review table
==========================

One row per finding of the design review of the plan ("Design review of the Heltra
plan", DR1-DR9), per case of the second review of the plan (R2-1, R2-2) and per
finding of the review of the comparator change (lv stages on VDRV; R3-1, R3-2), and
per finding of the logic's self-checking bench around the model (R4-1, R4-2): the
failing case, its severity, the fix as built, and the test or run that covers it.
"Not built yet" names the part that will cover it. A row says "covered" only where
the named run was made; the runs are those listed in the README's results table.

Severity: *high* breaks a binding row of the specification or a device rating;
*medium* costs margin on a binding row or a budget; *low* costs time or clarity.

.. list-table::
   :header-rows: 1
   :widths: 8 24 7 30 31

   * - finding
     - failing case
     - severity
     - fix as built
     - covered by
   * - DR1 the search floors; the pull-up inherits the error
     - a SAR that floors lands one code low, and step 2 doubles it (cal_code 2)
     - high
     - 7-bit SAR over quarter legs, straight and swapped runs averaged plus half an
       LSB (rtl/heltra_cal.sv); replica copies with half- and quarter-weight legs
       (analog/replica.sp); PD_B keeps the quarter-leg value
     - logic bench (tests/logic/tb_heltra_cal.sv, replica and comparator from the
       model's equations) in the CI run (README, commit 1f4497d): 25 fractional target pairs from
       16.6 to 47.1 legs, the pull-up above and below the pull-down, comparator
       offsets -3 to +3 mV and 0.1 mV rms noise (an estimate from .noise): every
       code within one of the model's best code, 0 failures; the planted logic
       fault pdb_straight_run (PD_B loaded from the straight run) gives 11
       failures; cal_code at every corner: the cal bench
   * - DR2 the two steps have opposite slopes
     - step 2 decides backwards and runs to a rail (36 or 106 ohm)
     - high
     - step 1 INP = V(RREF), INN = VDRV/4; step 2 INP = VDRV/2, INN = M; OUT high
       adds legs in both (replica input select, logic)
     - logic bench with opposite slopes in its replica model; top bench at tt
       calibrates and sends PRBS7 with no bit error
   * - DR3 two clock cycles per comparison
     - each decision is the previous trial's; code 18 lands on 24 or 15
     - high
     - 4 CAL_CLK cycles per comparison behind a two-flop synchroniser
     - logic bench with a 150 ns comparator delay, in the CI run (README, commit 1f4497d): all 680
       clear decisions of the 4-cycle logic used their own trial; a 2-cycle copy
       of the logic got 100 of 100 wrong, each the previous trial's
   * - DR4 pass-gate overstress while VDRV is low
     - VDDA first: VGS and VGD of the pass device ~3.4 V
     - high
     - pass device at L = 0.6 um; gate clamp of three diode-connected hv NMOS to
       VDRV (analog/regulator.sp)
     - startup and startup_late benches at every corner print the largest voltage
       across two terminals of every sg13_hv device and the largest VGS and VDS
       (benches/ratings_check.inc, generated from the schematics): pass device
       within rating. CI run (README, commit 77cc5d7), every corner: largest
       two-terminal voltage 3.246 V in startup (tt, the error amplifier's XMC4;
       3.21 V at ff_cold), 2.996 V in startup_late (ff_cold); the first cut's
       3.6 V was the comparator's XMND
   * - DR5 comparator hand-off breaks ratings
     - ff_cold: an lv gate sees VDDA; an hv gain device sees VDS 3.6 V
     - high
     - PMOS pair into an NMOS mirror, hv NMOS common-source hand-off with an lv
       PMOS load on VDRV (0.87 V) and two lv inverters on VDRV, then an hv NOR
       with ENB on VDD to OUT; EN and every VDD-level node on hv gates only;
       power-down switch gate CTL made by an hv PMOS diode in its own well with a
       BP-biased bleed (no NMOS on CTL, which sits at VDDA when off); off-state
       clamps; own wells for the tail and bias cascodes (analog/comparator.sp). The
       first cut's lv stages on VDD put 1.35 V on lv gates at ff_cold (VDD itself
       is 1.32 V there), and its NMOS diode on CTL 3.6 V (doc/failures.md)
     - CI run (README, commit 77cc5d7), startup and startup_late at every corner:
       largest lv gate voltage in the comparator 0.993-1.004 V (limit 1.32 V),
       largest voltage across two terminals of any sg13_hv device 3.246 V (tt,
       error amplifier) and 2.996 V (startup_late, ff_cold); calibration lands in
       each; comp bench at all four corners and at the crossings (doc/crossings.md):
       lv gates <= 0.96 V, decision 49.1-54.6 ns; the cal rows at every corner and
       8 mismatch seeds in the CI run
   * - DR6 a late auxiliary rail locks calibration at a range end
     - unpowered comparator: CAL_DONE latches count 16 or 47
     - high
     - readiness check first (two decisions, straight and swapped), retried every
       256 CAL_CLK cycles; CAL_ERR after 64 tries or when any search ends at a
       range end
     - logic bench in the CI run (README, commit 1f4497d): comparator stuck low or high (CAL_ERR
       after 1.716 ms, no CAL_DONE), stuck low or high after readiness (CAL_DONE
       with CAL_ERR), four range ends (CAL_ERR), late comparator (lands within one
       code after 37 failed tries); the reset test (0 unknown outputs after
       reset with every input unknown or toggling); startup_late bench (RST_N
       released with VDDA low)
   * - DR7 reference taps and comparator residual exceed the budget
     - 8 seeds at tt: the pull-up's error reaches ~1 leg
     - medium
     - divider and averager units 6 x 75 um rppd; comparator residual budget 0.3 mV
     - the mismatch rows of the cal bench (8 seeds)
   * - DR8 PSRR: the pass device's Cgd rivals C_C
     - 28.6 dB at 1 MHz
     - high
     - pass device at inversion coefficient ~2-3 (W 3 mm, L 0.6 um); C_C 6.1 pF
     - psrr bench at every corner (row psrr); loop bench (row phase_margin)
   * - DR9 the simulation-time budget does not close
     - 23-29 min of CI before the flow
     - low
     - only cal and top run the logic; top8g and psrr find codes by DC search;
       whole-circuit transients at reltol 1e-3; the bench clock starts just before
       RST_N is released in the start-up benches
     - README: CI wall time and each bench's run time; the CI run (commit
       1f4497d, with the model bench, the flow and four planted faults) took
       43.6 min, over the 30 min budget, with the cal bench at 5.1-9.3 min a run
       and the model fault's four model-bench runs at 12.5 min (open,
       signoff/pending cal_runtime)
   * - R2-1 readiness passes while VDRV is far below 0.87 V
     - slow VDDA ramp, RST_N released at VDDA 1.8 V: VDRV ~0.65 V, the pull-up is
       calibrated with weak gate drive to ~40 ohm
     - high
     - a second readiness decision, VDRV/2 against 0.48 VREF from an rhigh divider
       switched on only while calibrating (analog/replica.sp, SEL 01), required by
       the logic before the search
     - startup_late bench at every corner: VDDA held at 1.8 V at RST_N release,
       then its corner value; calibration lands with no CAL_ERR on the second
       readiness try, 40.2 us after release. With VDDA at 1.8 V this design's rail
       is already at 0.843 V (ss_cold) to 0.863 V (ff_cold), above the 0.835 V the
       second decision asks for, so the case's 0.65 V does not occur at 1.8 V
       here. Logic bench: a 1 ms VDRV ramp calibrates after 36 tries
   * - R2-2 the pull-down drifts out of 45-55 ohm after one calibration
     - switch ~25% of the leg: calibrated at 0 C 1.32 V, ~57 ohm at 85 C 1.08 V
     - high
     - switch share cut to ~5% of the pull-down leg (analog/leg_pd.sp); the
       pull-up switch (VSG is VDRV, so only temperature moves it) is ~20% of its
       leg at 10 um (analog/leg_pu.sp): leg bench drift 1.4% at tt
     - drift bench, project rows drift_z_up and drift_z_dn at every corner (codes
       found at 0 C 1.32 V and held at 85 C 1.08 V, and the reverse)
   * - R3-1 readiness passes at VDDA 1.9-2.1 V while the comparator is too slow
       for the search (review of the comparator change: lv stages on VDRV)
     - RST_N released during a slow (1 ms) VDDA ramp, VDDA 1.9-2.2 V: the rail is
       already 0.844-0.869 V, so readiness B passes, and the 17.5 mV readiness
       decisions come out right, but steps of 1-3 mV after a large opposite input
       are decided wrong at the 200 ns sample (ss_cold at 1.9-2.0 V, tt at 2.0 V;
       all right from 2.4 V): the search can land a leg or more off with no
       CAL_ERR. Cause: the unchanged front end (tail and bias cascode gates at VDD,
       so its current collapses at low VDDA), not the change
     - high
     - none yet (open, signoff/pending): a readiness decision that tests the
       comparator's speed (a small input after a large opposite one) or its tail
       current against the bias reference, gating the decision until it is ready
     - not covered: the review's scratch decks only (comparator alone, the logic's
       400 ns windows); no bench of the project holds VDDA at 1.9-2.2 V. The
       startup_late bench holds 1.8 V, where readiness fails as it should
   * - R3-2 the late-VDDA start-up had not been run on the changed comparator
     - startup_late's last log held the first cut's comparator
     - low
     - run it
     - CI run (README, commit 77cc5d7): startup_late at every corner, calibration
       lands with no CAL_ERR, ratings met
   * - R4-1 the averaged result is a floor, not the nearest quarter leg
     - no offset: the straight and swapped runs agree (a = b), and (a + b + 1) >> 1
       is a; at 28.2475 legs (crossing 48.99 quarter legs) PD_B holds 48. The plan's
       budget ("PD_B set to the nearest quarter: + 0.125 leg") is 0.25 leg, and the
       pull-up's worst-case sum rises from 0.875 to 1.0 leg
     - low
     - none in the logic: with a = b the SAR says only that the crossing lies in
       [a, a + 1) quarter legs, so no quarter-leg PD_B does better than one quarter
       leg; the main codes round the full sum already ((a + b + 1) >> 1, then the
       nearest leg, equals the nearest leg of (a + b + 1) / 8)
     - logic bench, CI run (README, commit 1f4497d): the quarter-leg results of all 25 target pairs
       lie within (x - 1, x + 0.5] quarter legs of the model's crossing x, and every
       code within one of the best; cal_code at every corner (cal bench)
   * - R4-2 readiness does not see a comparator that is slow only on small inputs
     - a behavioural comparator slow (260 ns) on inputs under 5 mV passes
       readiness, and codes land up to two codes off with no CAL_ERR (33.80/34.02
       legs: code_p 16 against a best of 18); one slow on every input (230 ns)
       fails readiness and ends with CAL_ERR
     - high (the logic's side of R3-1)
     - none yet: as R3-1 (open, signoff/pending review_r3_1)
     - a scratch copy of the logic bench only (not kept: it models the analog
       fault of R3-1, not a case of the logic)
