Heltra design review table
==========================

One row per finding of the design review of the plan ("Design review of the Heltra
plan", DR1-DR9), per case of the second review of the plan (R2-1, R2-2) and per
finding of the review of the comparator change (lv stages on VDRV; R3-1, R3-2), and
per finding of the logic's self-checking bench around the model (R4-1, R4-2), per
finding of the review of the signed-off design (R5-1 to R5-5) and per outside
measurement of the same review (O1-O3, open: findings for the retimed data path): the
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
       model's equations) in the CI run (README, Results): 25 fractional target pairs from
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
     - logic bench with a 150 ns comparator delay, in the CI run (README, Results): all 680
       clear decisions of the 4-cycle logic used their own trial; a 2-cycle copy
       of the logic got 100 of 100 wrong, each the previous trial's
   * - DR4 pass-gate overstress while VDRV is low
     - VDDA first: VGS and VGD of the pass device ~3.4 V
     - high
     - pass device at L = 0.6 um; gate clamp of three diode-connected hv NMOS to
       VDRV (analog/regulator.sp)
     - startup and startup_late benches at every corner print the largest voltage
       across two terminals of every sg13_hv device and the largest VGS and VDS
       (benches/generated/ratings_check.inc, generated from the schematics): pass device
       within rating, with VDDA ending at 3.6 V at every corner (R5-1). The CI
       run (README, Results), four corners: 3.05-3.08 V in startup and 3.01-3.08 V in
       startup_late (limit 3.3 V); the first cut's 3.6 V was
       the comparator's XMND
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
     - the CI run (README, Results), startup and startup_late at every corner:
       largest lv gate voltage in the comparator 0.991-0.999 V (limit 1.32 V), largest
       voltage across two terminals of any sg13_hv device 3.01-3.08 V; calibration
       lands in each; comp bench at the crossings (doc/crossings.md); the cal rows
       at every corner and 8 mismatch seeds in the CI run
   * - DR6 a late auxiliary rail locks calibration at a range end
     - unpowered comparator: CAL_DONE latches count 16 or 47
     - high
     - readiness check first (two decisions, straight and swapped), retried every
       256 CAL_CLK cycles; CAL_ERR after 64 tries or when any search ends at a
       range end
     - logic bench in the CI run (README, Results): comparator stuck low or high (CAL_ERR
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
       RST_N is released in the start-up benches; the start-up decks and the
       calibration transients integrate with the trapezoidal rule damped toward
       backward Euler (xmu 0.4) at the XSPICE truncation tolerance 7
     - README: CI wall and CPU time; the CI run (README, Results), with the
       model bench, the flow and the planted faults: 23.7 min wall and 143.1 CPU
       minutes (budgets 30 min and 150 CPU minutes; 131.9, 180.1 and 170.1 CPU
       minutes in three other runs of nearly the same tree, README: the CPU budget
       open, signoff/pending ci_time), after the start-up decks and
       the calibration transients moved to damped trapezoidal integration
       (doc/failures.md)
   * - R2-1 readiness passes while VDRV is far below 0.87 V
     - slow VDDA ramp, RST_N released at VDDA 1.8 V: VDRV ~0.65 V, the pull-up is
       calibrated with weak gate drive to ~40 ohm
     - high
     - a second readiness decision, VDRV/2 against 0.48 VREF from an rhigh divider
       switched on only while calibrating (analog/replica.sp, SEL 01), required by
       the logic before the search
     - startup_late bench at every corner: VDDA held at 1.8 V at RST_N release,
       then 3.6 V; calibration lands with no CAL_ERR on the second readiness try,
       40.2 us after release. With VDDA at 1.8 V the rail is at 0.70-0.72 V (startup_late, the CI run, four corners) (the
       amplifier's output clamp of R5-1), and readiness fails as it should; the
       ready bench releases on a slow ramp at the window's foot at every corner
       (R5-2). Logic bench: a 1 ms VDRV ramp calibrates after 36 tries
   * - R2-2 the pull-down drifts out of 45-55 ohm after one calibration
     - switch ~25% of the leg: calibrated at 0 C 1.32 V, ~57 ohm at 85 C 1.08 V
     - high
     - switch share cut to ~5% of the pull-down leg (analog/leg_pd.sp); the
       pull-up switch (VSG is VDRV, so only temperature moves it) is ~20% of its
       leg at 10 um (analog/leg_pu.sp): leg bench drift 1.4% at tt
     - drift bench, project rows drift_z_up and drift_z_dn at every corner (codes
       found at 0 C 1.32 V and held at 85 C 1.08 V, and the reverse)
   * - R3-1 readiness passes at VDDA 1.9-2.2 V while the comparator is too slow
       for the search (review of the comparator change: lv stages on VDRV)
     - RST_N released during a slow (1 ms) VDDA ramp, VDDA 1.9-2.2 V: the rail is
       already 0.844-0.869 V, so readiness B passes, and the 17.5 mV readiness
       decisions come out right, but steps of 1-3 mV after a large opposite input
       are decided wrong at the 200 ns sample (ss_cold at 1.9-2.0 V, tt at 2.0 V;
       all right from 2.4 V): the search can land a leg or more off with no
       CAL_ERR. Cause: the unchanged front end (tail and bias cascode gates at VDD,
       so its current collapses at low VDDA), not the change
     - high
     - fixed as R5-2 (below): a readiness decision that tests the comparator's
       speed cannot work (a small input of known sign sits inside one decision's
       uncancelled offset); the comparator's cascode gates were moved to the bias
       line so its speed holds at every VDDA at which the regulator holds its
       rail, and readiness B is decided with the replica loaded
     - as R5-2: the ready bench and its rows ready_wrong_code and ready_on_ramp at
       every corner (the CI run, README, Results)
   * - R3-2 the late-VDDA start-up had not been run on the changed comparator
     - startup_late's last log held the first cut's comparator
     - low
     - run it
     - the CI run (README, Results): startup_late at every corner, calibration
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
     - logic bench, the CI run (README, Results): the quarter-leg results of all 25 target pairs
       lie within (x - 1, x + 0.5] quarter legs of the model's crossing x, and every
       code within one of the best; cal_code at every corner (cal bench)
   * - R4-2 readiness does not see a comparator that is slow only on small inputs
     - a behavioural comparator slow (260 ns) on inputs under 5 mV passes
       readiness, and codes land up to two codes off with no CAL_ERR (33.80/34.02
       legs: code_p 16 against a best of 18); one slow on every input (230 ns)
       fails readiness and ends with CAL_ERR
     - high (the logic's side of R3-1)
     - none in the logic (a speed test of known sign cannot be told from offset);
       the comparator is made fast enough wherever readiness can pass (R5-2)
     - as R5-2; the logic bench's scratch copy was not kept (it models the analog
       fault of R3-1, not a case of the logic)
   * - R5-1 the pass gate breaks the hv rating at VDDA 3.6 V at tt and ss
     - regulator alone, VDDA 3.6 V up first, then VDD over 5 us, tt: the pass gate
       reaches 3.385 V (gate to bulk of the pass device; drain to bulk of the error
       amplifier's output cascode and of the top clamp diode), over the kit's
       3.3 V; higher at ss. The sign-off corners pair VDDA 3.6 V with ff only
     - high
     - the error amplifier's output clamped to VSS at VDDA - ~0.55 V
       (analog/err_amp.sp), so the pass gate stays near 3.0 V at VDDA 3.6 V;
       phase margin, PSRR and the ss_cold headroom of the pass gate kept
     - reg bench's start-up copies (VDDA 3.6 V first, then VDD over 5 us; signoff
       sim, each corner): pass gate 3.02-3.05 V; startup and startup_late at every
       corner with VDDA ending at 3.6 V (rows startup_hv_rating and
       startup_late_hv_rating), the CI run (README, Results): largest voltage
       across two terminals of any sg13_hv device 3.05-3.08 V in startup and
       3.01-3.08 V in startup_late at the four corners; the crossings add tt and ss
       at VDDA 3.6 V and ss at VDD 1.32 V (doc/crossings.md, 0 items not met).
       Within rating for the benches' ramps only, each supply over 3 us, VDDA
       first or VDD first; a VDDA ramped to 3.6 V in 1 us or faster takes an
       sg13_hv device of the error amplifier briefly above 3.3 V
   * - R5-2 readiness can pass while the comparator is too slow (R3-1 confirmed)
     - comp bench at ss_cold with VDDA 2.0 V: a +-3 mV step after 100 mV the other
       way takes 228-260 ns against the 200 ns sample (tail 6.4 uA); readiness B was
       decided with the replica off, while the rail sags under step 1's load
       (0.863 to 0.833 V at VDDA 1.9 V)
     - high
     - the comparator's tail cascode and bias cascode gates moved from VDD to the
       bias line BP, which VDDA carries, and a wider power-down switch
       (analog/comparator.sp): a +-3 mV decision after 100 mV the other way takes
       74 ns at VDDA 1.8 V at ss_cold (comp bench), below the ~2.3-2.4 V at which
       the regulator stops holding its rail (its output clamp of R5-1);
       readiness B decided with the replica's PD_A on RREF at the mid code
       (rtl/heltra_cal.sv). A first cut gave the tail its own diode referred to the
       switched node; its NMOS sink's drain reached 3.30 V at turn-on at VDDA 3.6
       V and it was taken out (doc/failures.md)
     - the ready bench (benches/ready.py): RST_N released on a 1 ms VDDA ramp at
       the window's foot with 11 mV of margin, then VDDA on to the corner's level;
       rows ready_wrong_code (never a code more than one off the best at the final
       VDDA with CAL_DONE high; CAL_ERR allowed) and ready_on_ramp, at every corner
       in the CI run (README, Results): wrong_code 0 and on_ramp 1 at every corner, the window's foot at VDDA 2.21-2.425 V, release at 2.32-2.555 V, codes equal to the best codes. Comp bench at VDDA 1.8 V (ss_cold,
       signoff sim): 74.2 ns after 100 mV the other way. The logic bench's case of
       a rail sagging under readiness B's load
   * - R5-3 TX_EN's rise steps the rail
     - regulator alone, tt, load from the bleed to 4.35 mA in one step (every group
       enabled on one CAL_CLK edge): VDRV falls from 0.871 to 0.751 V 2.3 ns later,
       back within 1 % after ~20 ns (~100 UI); TX_EN's fall overshoots to 0.984 V.
       The top bench's legs come on 0.35 us before its data
     - medium
     - not built yet: the electrical idle mode of the architecture's next section
       (the load held through idle), with a case that runs data across idle exit
       (signoff/pending review_r5_3)
     - not covered yet
   * - R5-4 the pads float whenever TX_EN is low, during reset and calibration
     - TX_EN low, the ~13 us of every calibration and any recalibration: no leg is
       on, so an AC-coupled line's common mode drifts; a far end that drives a pad
       above VDRV + 0.6 V forward-biases the pull-up legs' p+/n-well junctions into
       VDRV
     - medium
     - not built yet: electrical idle with the common mode held (the architecture's
       next section); the datasheet states AC coupling and the back-drive limit
       (signoff/pending review_r5_4)
     - not covered yet
   * - R5-5 CAL_CLK has no range and must keep running
     - CAL_CLK stopped after CAL_DONE: TX_EN's synchroniser and the enable
       registers stop, so TX_EN no longer acts; above ~25 MHz two cycles are
       shorter than the comparator's decision plus the replica's settling (DR3
       again)
     - medium
     - the datasheet gives CAL_CLK's minimum and maximum and says that it must keep
       running while TX_EN is used
     - logic bench in the CI run (README, Results): CAL_CLK at 10 MHz with a 195 ns
       decision calibrates, and at 12.5 MHz the same case must fail, and fails;
       the datasheet's Recommended operating conditions and Calibration timing
   * - O1 eye width at the slow corners (outside measurement)
     - top bench's waveforms against a 5 Gb/s TX class table: eye width 0.749 UI
       at ss_cold and 0.723 UI at ss_hot against >= 0.75, from the 39-41 ps
       TXP/TXN skew
     - medium (no row of the specification; a finding for the retimed data path)
     - open: the retimed half-rate data path of the architecture's next section
       (signoff/pending outside_eye_width)
     - not covered yet
   * - O2 common-mode AC at the slow corners (outside measurement)
     - the same waveforms: 26.6 and 23.7 mV rms at ss_cold and ss_hot against
       <= 20, from the same skew
     - medium (as O1)
     - open: the retimed data path (signoff/pending outside_cm_ac)
     - not covered yet
   * - O3 differential return loss at 2.5 GHz (outside measurement)
     - AC run of the output: 12.0-12.5 dB at 1.25 GHz (>= 10, met) but 7.5-7.9 dB
       at 2.5 GHz (>= 8) at all four corners, from 0.69 pF of driver and 0.5 pF of
       pad per side
     - medium (as O1)
     - open: less driver capacitance or a series coil at the pad, not designed yet
       (signoff/pending outside_return_loss)
     - not covered yet
