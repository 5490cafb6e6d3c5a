# Design failures

Each failure met while building, its cause and its fix (or "open" with the reason).

- **Delay table: a 512 um inverter stage never reached 80% of VDD at ss_hot.**
  Cause: tools/tables.py drew each wide device as one finger (w up to 1 mm, ng=1);
  the stage was far slower than its size predicts and the edge measure failed.
  Fix: the generator draws fingers of at most 5 um (ng), as a layout would.
- **Eye measurement: the DC swing came out from the wrong tail.** Cause: the
  sampling phase found by the scan includes the circuit's latency (up to 1 ns), and
  the tail window was shifted by it past the end of the static high tail. Fix: the
  window is bits ntail/2 .. ntail-1 of each tail, shifted by the phase (tests in
  tests/test_eye.py).
- **Leg array output capacitance 682 fF against a 0.15 pF budget.** Seen in
  benches/leg.sp at tt. Cause: the budget was wrong; 94 legs' rppd bodies and switch
  junctions are ~0.68 pF on the schematic. Fix: the architecture's output-pole budget
  now reads 25 ohm x (0.5 pF pad + <= 0.8 pF array) <= 33 ps; the eye at tt is 0.93
  of the DC swing (top bench). Closed on the drawn array: the extracted array's
  output capacitance is 644 fF at tt (648 ss_cold, 651 ss_hot, 639 ff_cold; leg
  bench, cout_ff, code 18 driven low), against 520 fF for the schematic without
  wire loads (leg bench --schematic, tt). The eye at tt with the extracted array
  on both outputs is 0.950 of the DC swing (top bench; 0 bit errors).
- **Logic: a 44-bit d_cosim output vector stayed at 0 (a 33-bit one hung ngspice).**
  Cause: ivlng carries one 32-bit word per port. Fix: rtl/heltra_logic.sv has two
  output ports, o_hi[43:32] and o_lo[31:0], listed in one bracket in the same order.
- **Logic: CAL_CLK counted at twice its rate in the d_cosim bench.** Cause:
  adc_bridge with a band between in_low and in_high passes a slow edge as 0 -> X -> 1,
  and Icarus counts 0 -> X and X -> 1 as two rising edges. Fix: one threshold,
  in_low = in_high = VDD/2 (analog/heltra_io.sp).
- **Logic: a missing or lower-cased vvp image gives a silent all-zero run.** Cause:
  ngspice lowers the case of a d_cosim sim_args path and only warns when the image
  can't be opened. Fix: each deck links the image into its run folder before the
  first analysis and turns a missing image into an Error line; the benches fail when
  CAL_DONE never rises.
- **Logic: a comparator stuck high after readiness passed silently.** Cause: the
  straight and swapped searches then end at opposite range ends and average to mid
  range. Fix: CAL_ERR when any of the four searches ends at 0 or 127.
- **d_cosim runs once per ngspice run.** An op after the tran held every logic
  output at 0 ("This VVP simulation has already run"). Fix: the cal bench runs its
  DC sweeps in a second ngspice run of the same netlist.
- **Comparator off: every DC operating point of a larger deck fell back to source
  stepping (2.6 s a point).** Cause: with EN low the tail, mirror and bias nodes
  floated. Fix: off-state clamps on every internal node, no static current
  (analog/comparator.sp); five operating points of the psrr-sized deck went from
  8-12 s to 3-4 s.
- **Comparator off: a clamp of X5 to VSS drew 41-80 uA from VDD.** Cause: it fought
  the X2 pull-up through the cascode. Fix: X5 clamps to VDD through an lv PMOS.
- **Comparator: a cmim on the floating node P1 made every operating point fail.**
  Cause: the cmim model's series resistor to a node with no DC path. Fix: an hv NMOS
  gate capacitor.
- **Comparator off: XMND saw 3.6 V from gate and drain to bulk at ff_cold.** Seen
  in the startup and startup_late benches (vhv_max_v 3.6 V, limit 3.3 V; 3.3 V at
  tt). Cause: CTL, the top switch's gate, is pulled to VDDA while off, and the NMOS
  diode XMND had its gate and drain on CTL and its bulk at the substrate; no NMOS
  may touch a node that reaches VDDA. Fix (first attempt): an hv PMOS diode in its
  own well at CTL (XMPD), so only PMOS devices touch CTL. Alone it would leave P1,
  the node below it, at VDDA less a leakage-level VSG (a few tenths of a volt at
  ff_cold), over 3.3 V on the NMOS there; a PMOS bleed with its gate at BP and its
  own well at P1 (XMBL) sinks a set current, so the diode and the bleed share
  VDDA - BP. Comp bench: P1 off 2.31-3.00 V, off current 23-76 nA (was 0.02-1.1
  nA), switch VSG on 1.92-2.61 V (all four corners). Startup at ff_cold: vhv_max_v
  3.6 -> 3.21 V (now set by the error amplifier's XMC4; 3.25 V at tt, 2.99 V at
  ss_hot); startup_late at ff_cold: 3.6 -> 3.00 V (2.31 V at ss_cold).
- **Splitter: the transmission-gate path was 13-26 ps late.** Cause: minimum sizes.
  Fix: a wider first inverter and gate; the splitter alone is within 2.8 ps.
- **Predriver: single bits lost at ss_hot.** Cause: fan-out ~4 stages shrank 200 ps
  pulses until PG0 never switched. Fix: lower fan-outs everywhere.
- **Predriver: TXP rising 26 ps late at tt.** Cause: the pull-up PMOS sees only VDRV
  between source and gate, so PG must fall to ~0.4 V before it turns on. Fix: skewed
  middle stages make PG fall early; it over-corrected at ss_hot (31 ps skew). The
  three-stage predriver skews its final stages instead (NMOS-strong): TXP/TXN skew
  2.2 ps at tt, 5.3 ps at ff_cold, but 39 ps at ss_hot and 41 ps at ss_cold
  (benches/drv.sp; open, budget 5 ps).
- **Predriver power 14 mW; the whole circuit 22.0 mW against the 20 mW limit at
  tt.** Cause: five stages at fan-out ~2 from D to each gate net, and 16 um pull-up
  switches (19.6 fF of gate a leg). Fix: a 10 um pull-up switch with a shorter rppd
  (the leg stays ~1.69 kohm: 34.0 legs at tt) and three stages from D at fan-out
  ~2-3.5: p_drv_mw 9.05 at tt in benches/drv.sp (VDRV 4.61 mW against 5.06).
- **Predriver, three stages at fan-out ~3 throughout (first try): the first single
  bits after a run were lost at ss_hot.** Seen in benches/drv.sp: TXP never crossed
  its mid level for a warm-up bit, so the bench's edge counts failed. Causes: D
  carried ~80 fF of NAND and NOR inputs from the splitter's 8/16 um output stage
  (70-78 ps edges at ss_hot); the NG final (N 20, P 34 um) fell 88 ps after its input
  but rose in 50 ps, so a 175 ps D pulse left a 114 ps NG pulse. Fix: NG side as a
  shared inverter and a NAND (no NOR), D load ~50 um, splitter output 14/24 um, NG
  final N 30, P 46 um; every PG and NG net now swings fully and the bench's figures
  all resolve at ss_hot and ss_cold.
- **Predriver: the 2-leg group's PG lagged group 0's by ~50 ps at ss_hot and lost
  single bits.** Cause: its stages were scaled by the gate-net load alone, down to
  0.5 um devices whose junction perimeters and wires do not scale. Fix: the small
  groups' first two stages at 1.15-1.8x their share (finals 1.05-1.2x); the 2-leg
  group's PG crossings now follow group 0's within ~15 ps.
- **PSRR bench took 4.5 min at tt.** Cause: the powered-down comparator's floating
  nodes (above) and a 100-point code sweep. Fix: the comparator's clamps, and a
  sweep of 32 points plus +-1 retries.
- **Driver rail ripple 56 mVpp while sending PRBS7 at tt, against a 20 mVpp budget
  (open).** Seen in the top bench. Cause not yet separated: the pads' charging
  current from VDRV (~0.5 pC an edge into 30 pF) and the pull-up gates' coupling into
  VDRV are the candidates. The eye at tt is 0.93 of the DC swing with it.
  With the present predriver it is 22-44 mVpp (38 at tt). Attempt: C_DEC doubled to
  60 pF (eight 71 x 71 um cmim): 30 mVpp and eye 0.960 at tt (top bench), but the
  no-load phase margin fell from 62 to 51 deg at ss_cold (loop bench; budget 60), since
  the follower's output pole gm/C_DEC moved down to the loop's unity gain. Not kept;
  the pads' charge is about half of the ripple, the rest not yet separated (open).
- **Power 16.7 mW at tt against the 13.5 mW design target (open; limit 20 mW met).**
  Seen in the top bench at tt; the predrivers and splitter take 9.05 mW of it (drv
  bench) against 7. Cause: ~34 enabled legs a side at ~25 fF of gate each toggle at
  2.5 GHz (~3 mW), and the taper that keeps single bits alive at ss_hot adds the
  rest. The three predrivers above (fan-out ~2, five stages; fan-out ~3-4, three
  stages; fan-out ~2-3.5, three stages) are the three attempts: the one that would
  meet 7 mW loses single bits at ss_hot.
- **Whole-circuit transient: ~50 s of CPU per simulated microsecond of calibration.**
  Cause: every timepoint evaluates ~1,500 PSP transistors and ~700 rppd, and each
  CAL_CLK edge costs several timepoints; reltol 1e-4 and the XSPICE truncation
  tolerance of 1 doubled the count. Fix: reltol 1e-3 and xtrtol 7 in the
  whole-circuit decks (2 us of calibration: 150 s -> ~100 s), and the start-up
  benches start the bench clock just before RST_N is released.
- **Control scripts: vectors made by let vanished after each op.** Cause: each
  analysis opens a new plot. Fix: the search state lives in variables (set).
- **Comparator: an lv gate at 1.35 V at ff_cold during start-up.** Seen in the
  startup and startup_late benches (limit 1.32 V, VDD's upper end; 1.12-1.23 V at
  the other corners): the first output inverter xmi1n; the comp bench at ff_cold
  gave 1.332 V. Cause: at ff_cold VDD is 1.32 V, the limit itself, and the lv
  output stages (PMOS load, inverters, NAND with EN) swung rail to rail on VDD, so
  any overshoot past a rail failed. The startup deck at ff_cold with the
  comparator's nodes saved showed where: X2, the first inverter's input, floated at
  turn-on (load still off, its EN-gated clamp let go) and kept the clamp's gate
  charge, 1.353 V; the enable inverter's output and the NAND's output overshot to
  1.339 V on EN's edge (the Miller charge of each CMOS edge, which no sizing makes
  zero), EN itself reached 1.348 V from the logic's buffer, and X2 and EN dipped
  below VSS by 1-6 mV against PMOS bulks at VDD. Fix (first attempt): the lv stages
  run on VDRV (0.87 V): the second stage's PMOS load and two inverters; every
  VDD-level node (EN, ENB, OUT) meets hv gates only (ENB from an hv inverter, OUT
  from an hv NOR of the decision and ENB on VDD, hv off clamps). Startup at ff_cold:
  vlv_gate_cmp_v 1.35 -> 1.00 V (X2 following VDRV's start-up peak of 0.98 V);
  startup_late at ff_cold: 1.35 -> 1.00 V (0.99-1.01 V in startup at tt and ss_hot
  and startup_late at ss_cold). Comp bench: largest lv gate 0.94-0.96 V;
  decision 49.1-54.6 ns after a 3 mV step (48.6-51.9 ns before), recovery
  67.5-75.0 ns (67.2-72.2), offset <= 0.025 mV, noise 49-91 uV (73-100), all
  four corners; VDRV carries 8-9 uA while on. Cal at tt: cal_code 0 (and in the 8
  mismatch seeds), the same codes and impedances as before; top at tt unchanged.
- **Startup bench at ff_cold stopped with "timestep too small" at 25.68 us (lv
  stages on VDRV, first try).** Seen in benches/startup.sp at ff_cold, at an edge
  of X2 (a copy of the deck with 1-2 fF more on X3 and X4 stopped at 18.09 us, at
  another X2 edge: not a missing load). Cause: the PBV decoupling cmim, moved from
  VDD (an ideal source in every deck) to VDRV, now sat between two circuit nodes
  with its internal series resistor; the copy without it ran through. Fix: no cmim
  on PBV; its purpose, holding PBV under VDD for the lv rating, went with the move
  to VDRV. The bench then ran through at ff_cold (cal_done 1, 13.0 us).
- **Parallel `signoff sim` of one bench at two corners refused the second.** Cause:
  both use build/signoff/heltra.sim.BENCH. Fix: one corner per bench at a time, or
  `--out` (a working rule, not a design fault).
- **Replica bench: singular matrices, and no run ever finished.** Seen in
  benches/replica.sp in its first form (one `op` per code, 259 in all, pins on ideal
  sources) at tt and ss_cold: nearly every operating point failed ngspice's plain
  Newton and fell back to gmin stepping, and the failed tries reported singular
  pivots at nodes that only rppd and rhigh touch (the quarter- and half-leg series
  nodes, the divider taps, the readiness divider's taps, the resistors' internal
  nodes) with thousands of the resistor model's vmax warnings. Cause: each `op`
  starts Newton from 0 V, and from there plain Newton does not converge through the
  static CMOS stages between a pin and a leg or select gate (a bare chain of kit
  inverters needs gmin stepping from four or five stages on, at tt and ff_cold); the
  readiness divider was not the cause (the same points without it went singular as
  often). What voided the run was the control script: each figure was written as
  `let const.NAME` after an `op` whose plot was then destroyed, ngspice refused it
  ("no such variable"), and an ngspice error voids a run. Fix: each step is one DC
  transfer curve of a code index whose points start from the point before (itl2
  200: at 50, 61 of them fell back to gmin stepping at ss_hot), every figure is
  echoed from the plot that made it, and the seven fresh operating points
  (readiness, each sweep's and transient's first point) start with gmin stepping
  (noopiter). The bench drives the pins through copies of the logic's output buffer
  and loads INP/INN with the comparator; ~40 s a corner at tt, ss_cold, ss_hot,
  ff_cold, no singular pivot at tt and ss_hot, two or three at the first point of a
  sweep at ss_cold and ff_cold (inside gmin stepping, which then converges).
- **Replica bench at ff_cold: one readiness point moved 0.25 mV with the solver's
  path (open, no design consequence).** With plain Newton tried first, the straight
  readiness-B point (H2 against T48, 340 kohm Thevenin) came out 17.85 mV against
  17.60 mV swapped; starting with gmin stepping, or with a 0 V source in series with
  INN (it read 0 A), both read 17.60 mV. Cause not found; 0.25 mV is 1.4% of the
  17.6 mV readiness margin. The bench starts every operating point with gmin
  stepping (above).
- **Leg array layout, first DRC: 8 errors M2.c1 (Via1 endcap in Metal2) on the
  pull-down dummies.** Cause: the M2 strap that shorts a dummy rppd's two heads was
  drawn from the first head to the second, which lies below it in the pull-down
  row, so the strap missed both vias. Fix: the strap spans the lower to the upper
  head in either row (layout/leg_array.py); DRC clean.
- **Leg array layout: gate buses the full row long put 28 fF of wire on the 1-leg
  group's PG1 (estimate 8 fF), and 12 fF between neighbouring buses 0.5 um apart.**
  Seen in `signoff extract`. Fix: each bus only spans its group's legs and is fed
  and labelled at the centre column (the 1-leg group's is a stub), the 16-leg
  groups' buses lie nearest the rows so fewest risers cross other buses, and buses
  are 1 um apart: extracted wire on PG0..PG5 28.8, 2.1, 9.2, 15.8, 22.6, 31.8 fF
  (NG0..NG5 26.7, 1.9, 9.0, 15.2, 21.4, 29.5 fF).
- **Extracted array: transients 4.5x as slow a timepoint.** The drv bench at tt
  took 6.6 min against 1.4 min on the schematic, the top bench 13.3 min at tt.
  Cause: the extraction keeps each rppd body as a floating net (98 of them, only
  coupling capacitors, tied to ground by 1e15 ohm); with the body-to-body couplings
  ngspice's solve slowed per point (the timepoints were the same; in hand-run
  copies of the drv deck, dropping those couplings, or tying the floating nets by
  1 Gohm, brought the speed back). Fix: `rshunt=1e12` in the configurations'
  ngspice options (1 pA/V from every node): drv 1.4 min at tt with its figures
  unchanged; top 5.4 min at tt, eye and power within 0.01% of the run without it.
- **TXP/TXN skew 6.0 ps at tt on the extracted array, against the 5 ps budget
  (open).** Seen in the drv bench at tt: 2.2 ps on the schematic. The extracted
  array's gate nets switch faster (PG/NG edges 33.8/43.2 ps at tt against
  40.1/46.0 ps on the schematic), which moves the pull-up/pull-down balance the
  predriver's final stages were skewed for on the schematic. Not yet fixed: the
  predriver is to be rebalanced on the extracted array (signoff/pending,
  drv_budgets). The eye at tt is 0.950 with it (top bench).
- **Comp bench at ss_cold: "timestep too small" at node bp at the comparator's
  turn-on (1.02 us).** Seen after the project-wide ngspice option rshunt=1e12 (for
  the extracted array's floating rppd bodies, above) met the present comparator;
  the same deck without the option ran through. Cause not separated (the option
  adds 1 pS from every node; the bench's bias node is an ideal 10 uA into one
  diode). Fix: the option moved from signoff/heltra.toml into the decks that hold
  the leg array (benches/leg, drv, psrr, drift and tx_bench.inc; cal.py had it
  already); comp at ss_cold runs again (decision 51.5 ns).
- **Predriver skew at ss: where the 39-41 ps came from.** Seen in the drv deck at
  ss_hot and ss_cold, edge by edge on the nets the bench saves (PG0, NG0, TXP, TXN):
  on every data edge the rising output is the early one (TXP on DIN rises, TXN on
  DIN falls), by 4-19 ps after runs and by up to 41 ps after a single bit; at tt
  the two agree within 2 ps, at ff_cold the rising output is 5 ps late. So it is
  the predriver's own delay, not the legs' turn-on: the gate nets that must fall
  (PG for a rising output) did so 23 ps before those that must rise at tt, ~35 ps
  at ss and ~14 ps at ff_cold, while the rising output's lag behind its gate nets
  (the pull-up legs' VSG is VDRV) stays ~20-25 ps at every corner. Cause: (1) the
  offset is made by P/N ratios and scales with transistor speed; (2) at ss the
  late-rising nets, and the splitter's transmission-gate net B, have not settled
  after a single bit, so the next edge on the P side comes early.
- **Predriver skew at ss, attempt 1: balanced stages with the falling-output delay
  from rppd (not kept).** Idea: an RC delay of kit resistor into gate capacitance
  varies less with the corner than a ratio. Change: every stage balanced (PG final
  N 20 / P 40 um, NG final N 24 / P 52 um), an rppd in series with each PG NAND's
  pull-up (0.72 kohm in the 16-leg groups, up to 3.6 kohm in the 1-leg group) and
  with DN's pull-up (280 ohm), so that the nets behind them rise late. Drv bench: tt
  32.1 ps of skew (2.2 before), edges 35.3/45.4 ps, 9.04 mW; at ss_hot single NG
  pulses never switched and the bench's figures do not resolve. Cause: the rppd
  slows the net it feeds and, through it, the next stage, so the delay came out
  about twice the RC estimate at tt, and at ss it shrank the pull-down legs'
  single-bit pulses (NG high) until they vanished.
- **Predriver skew at ss, attempt 2: split PG final with a delayed PMOS gate (not
  kept).** Change: the PG middle stage split into two inverters, one to the final
  NMOS, one to the final PMOS through 500 ohm of rppd on its pull-down side, so the
  final's PMOS turns on late (PG rises late by an RC delay) and never overlaps the
  NMOS. Drv bench: tt 2.8 ps of skew, but PG edge 55.7 ps (40.1) and 9.10 mW (9.05);
  at ss_hot single PG pulses were lost (figures do not resolve). Cause: the pull-up
  legs turn off when PG passes ~0.4 V, early in its rise, so delaying PG's rise
  hardly delays the falling output, while the slow PMOS gate slows all of PG's rise.
- **Predriver skew at ss, attempt 3: splitter's true path widened, PG path
  rebalanced (best of the three; not yet taken into the design, since it has not
  been through the whole sign-off; open, 34/31 ps at ss_hot/ss_cold against 5 ps).** Change:
  splitter first inverter 6/12 -> 9/18 um, gate 4/13.5 -> 8/26 um, output
  inverters 14/24 -> 11/19 um, complement path 3/6, 3.5/6.5 -> 4/8, 4.5/8.5 um, the
  outputs' cross-coupled pair removed (its fight cost ~0.06 mW at tt); predriver
  PG middle stage 6.5/13 -> 7/12.5 um, PG final 26/34 -> 30.5/29.5 um (groups
  scaled). Drv bench, before -> after: skew tt 2.2 -> 2.1 ps, ff_cold 5.3 -> 4.7,
  ss_hot 39.3 -> 33.8, ss_cold 41.3 -> 30.9; PG/NG edges tt 40.1/46.0 ->
  44.9/46.0 ps, ss_hot 67.6/74.4 -> 72.3/69.3, ff_cold 27.7/33.7 -> 30.6/33.8;
  p_drv_mw 9.049 -> 8.993, p_vdrv_mw 4.614 -> 4.639 at tt. The splitter alone with
  the old predriver gave 28.3 ps at ss_hot but 7.5 ps at ff_cold and 4.7 ps at tt,
  hence the predriver change. Top bench: eye 0.9561 -> 0.9564 at tt and 0.939 ->
  0.950 at ss_hot, no bit error, power 16.746 -> 16.744 mW at tt; VDRV ripple 38.0
  -> 39.0 mVpp at tt, 27.0 -> 29.4 at ss_hot. Costs: DIN carries 39 um of gate
  (27 before; din_edge_ps 36 -> 53 ps at tt with the drv bench's 3/6 um source);
  the PG rising edge is 3-5 ps slower. All three on the schematic leg array. What is still missing: ratio variants of all
  six stages (run on the drv deck at the four corners, not bench rows) lay on one
  line, ss skew down ~2 ps for each ps the tt skew rises, with ff_cold following
  tt, so no ratio gives 5 ps at ss with tt and ff_cold within 5 ps. It needs an
  offset that keeps its size across corners and does not slow the net it sits on;
  rppd delays did slow it (attempts 1 and 2). Three attempts recorded; stopped here.
- **Logic flow: 18 clock-tree drivers partly unannotated in the timing.** Seen when
  flow/sta_corner.tcl read the routed logic's 6_final.spef (131 warnings). Cause:
  OpenROAD escapes the brackets in the clock-tree cells' names, which it derives
  from the clock port i[3] (clkbuf_*_i\[3\]), and its own SPEF reader then does not
  find those instances. Fix: the timing script removes the two escapes in a copy of
  the SPEF and stops unless every driver with loads is annotated.
- **Logic flow: the global density rules.** With them on, the flow's DRC deck gives
  15 markers on the 211 x 211 um logic block, all global density rules (Activ,
  GatPoly, metal coverage), which the chip's fill meets, not a block this small. The
  flow's DRC runs without density rules (the flow's deck with densityRules=false,
  the kit's main deck with --no_density) plus the kit's antenna deck; this is a
  choice, written here, and the chip's fill must meet density at integration.
- **Model: TXN's source offset by each edge's own skew missed the model_eye row.**
  Seen in the model bench at ss_cold and ss_hot while the model was built: the
  model drew 57-59 mVpp of rail ripple against the transistors' 26-30 and its eye
  fell 6.5 % under theirs. Cause: the rising and falling skews (+21/-28 ps at
  ss_hot) differ in sign because the pads' rise and fall differ in shape, not
  because the sources switch at different times. Fix: the sources are offset by
  the mean of the two (model/heltra.py, common_skew); 0.3-2.0 % at the four
  corners in the CI run at 1f4497d.
- **Model bench: a slow gate edge was lost as a failed measure.** Seen with the
  planted fault (the base group's final PMOS 3.4 um in place of 34 um) at ss_hot,
  and with a slower DN inverter at tt: the predriver run's 1-bit pulses ended
  before PG0 reached 80 %, so the measures failed and the bench exited 1, which no
  fault run counts as a catch. Cause: the stimulus gave each edge only one or two
  bits. Fix: runs of five bits (benches/model.py, predriver); the healthy design's
  figures moved by at most 1.1 points of eye error (ss_cold 0.88 -> 1.99 %), and
  the fault is caught at every corner.
- **top8g took 7.4-9.3 min a run once the leg array was extracted.** Cause: its
  deck lacked the extracted array's rshunt option (benches/rshunt.inc), which every
  other deck holding the array carries. Fix: included; 1.5-1.9 min in the CI run
  at 1f4497d, the same figures (0.7146 at tt).
- **Comparator: lv gates at 1.35 V in the start-up benches at ff_cold.** Cause: the
  first cut ran the lv inverters and the second stage's load on VDD (1.32 V at
  ff_cold): each CMOS edge's Miller overshoot, EN's buffer overshoot and X2's kick
  when its off clamp let go passed VDD. Fix: every lv device runs on VDRV (0.87
  V) and VDD-level nodes meet hv gates only; largest lv gate voltage 0.94-0.96 V
  (comp bench) and 1.00 V (start-up benches, ff_cold).
- **Comparator: 3.6 V on an NMOS at CTL in the start-up benches at ff_cold.**
  Cause: the first cut's CTL diode was an hv NMOS, whose drain faced its bulk at
  the substrate with CTL at VDDA when off. Fix: an hv PMOS diode in its own well
  (XMPD); no NMOS touches CTL.
- **Comparator: P1 floated above the NMOS rating when off.** Cause: with only
  leakage below it, P1 rose to VDDA less a leakage-level VSG, and followed the
  clamps' gate charge to 3.87 V as VDD ramped after VDDA (ff_cold). Fix: a bleed
  PMOS at BP (XMBL) and ~50 fF of hv NMOS gate on P1 (XMCP1); a cmim there made
  the op fall back to source stepping through its series resistor.
- **Comparator: the op with EN low fell back to source stepping.** Seen in a deck
  with the regulator and two leg arrays at tt, ss_hot and ff_cold. Cause: TAIL,
  D1, OUT1, NBV, TC and BC had no device holding them when off. Fix: the off-state
  clamps (ENB- and P1-gated NMOS). Without the tail and bias cascodes (XMTC,
  XMBC) the tail saw 3.3 V (3.5 V the bias branch) as VA stepped to VDDA at
  turn-on at ff_cold; with them <= 2.9 V.
- **Comparator: X2 rose 0.15 V above its rail at ff_cold when OUT1 jumped at
  turn-on.** Cause: OUT1's gate-drain kick through the common-source device. Fix:
  an hv cascode with its gate at VDD (XM5C). A cmim from PBV to VDRV stopped the
  start-up bench at ff_cold with "timestep too small" at an X2 edge; not used.
- **Comparator: slow at low VDDA, so readiness could pass while it still decided
  3 mV wrong at the 200 ns sample (the design review, R5-2).** Seen in the comp
  bench (--at vdda): a +-3 mV decision after 100 mV the other way took 540, 260
  and 71 ns at VDDA 1.9, 2.0 and 3.0 V at ss_cold (tt: 483, 256, 72 ns), the
  tail starved to 4-6 uA. Cause: the tail and bias-branch cascodes had their
  gates at VDD, so TC and BC sat at VDD + VSG and squeezed the tail (gate at BP,
  VSD(sat) ~0.65 V) as VDDA fell; the switch's gate CTL stopped at P1 + 1.13 V.
  Fix: cascode gates at BP (referred to VDDA); the tail biased from its own
  diode at 1 uA/um (XMPT, 5 uA from the NBV mirror; VSD(sat) ~0.2 V); a wider CTL
  diode and switch (w 4 and 16 um). Now 64-74 ns at 1.9 V and 1.8 V, 62-69 ns at
  the corners' own VDDA (comp bench, schematic, four corners); VDDA current
  39-42 uA (was 28-30), off current 46-125 nA (was 23-76). A switch of w 16 um
  with a CTL diode of w 10 um stopped the comp bench at ff_cold with "timestep
  too small" at turn-on (w 12 or a w 4 diode ran through); w 4 and 16 kept.
- **Logic: readiness B decided with the replica off (the design review, R5-2).**
  Cause: at VDDA 1.8-1.9 V the rail passed 0.96 VREF unloaded and then sagged
  under step 1's replica load (0.863 to 0.833 V at 1.9 V). Fix: PD_A on RREF at
  the mid code (cd 64) from the first cycle after RST_N's release and through
  the retries (rtl/heltra_cal.sv); the logic bench's sagging-rail case starts
  step 1 only with the loaded rail at 0.96 VREF (VDDA 1.909 V in its model).
- **CAL_CLK at 20 MHz: readiness never passes.** Seen in 3 us runs of the ready
  bench's calibration deck at fixed VDDA 3.3 V, tt: readiness B's straight
  decision reached the comparator's output ~105 ns after the select, after the
  sample at 100 ns, so every try fails (CAL_ERR after 64). Cause: the estimate of
  the maximum (the comparator's 49-55 ns and the replica's ~12 ns code-step
  settling in two cycles) left out the readiness divider's 0.48 VREF tap, which
  settles through ~340 kohm from the previous select's level: 102 ns at tt 3.3 V
  and 144 ns at ss_cold 3.0 V (12.5 MHz runs). Fix: CAL_CLK's maximum is 10 MHz;
  the logic bench runs 10 MHz with a 195 ns decision and sees 12.5 MHz fail.
- **Readiness-window bench: released at the window's DC foot, it never searched
  there.** Seen in the ready bench at tt: released where readiness B's DC input
  was 0 mV (VDDA 1.84 V) and then 3.7 mV (1.86 V), the first try failed and the
  search ran 27 us later at 3.3 V; the runs took 7.3 and 3.2 CPU-min. Cause: the
  same tap: at the 200 ns sample the comparator's input is ~3/4 of its DC value,
  and the first try passes only from ~6 mV (tt, 1.88 V) and ~10 mV (ss_cold, 1.98
  V). Fix: the release at 11 mV of DC input (1.925 V at tt, 1.99 V at ss_cold),
  and the row ready_on_ramp holds the search on the slow ramp.
- **Readiness-window bench: "timestep too small" on VREF at tt.** Seen with the
  whole-circuit transients' reltol 1e-3 at a select change 1.7 us after the
  release. Fix: reltol 2e-4 (xtrtol 7), which ran through; 2.2 CPU-min at tt.
- **Readiness-window bench: 3.5 CPU-min at ss_cold, over the 3-minute budget.**
  Cause: the cal bench's whole code sweep (129 points with both extracted leg
  arrays) took 140 s of it. Fix: the data-1 half (TXP's pull-up and TXN's
  pull-down arrays; the other two are copies at the same codes): 2.9 CPU-min.
- **Replica bench: stopped on "too few parameters" for the comparator.** Cause:
  the deck's comparator instance still had eight nodes after the comparator
  gained its VDRV port (the lv stages' rail). Fix: VDRV wired to the bench's
  rail; the bench runs at tt again (ready_b_mv 17.56, 0.5 CPU-min).
- **drv bench: gate nets told apart by their waveforms, not their names.** In
  ngspice's control language `if $nn = pgp0` compares the vectors v(pgp0) and
  v(pgp0 or another net), not two names; the edge figures came out right only
  because no two gate nets start at exactly the same operating-point voltage
  (an equal start would have put an NG net's edges into edge_pg_ps). Fix: one loop
  per kind of net; edge_pg_ps and edge_ng_ps unchanged (33.783 and 43.164 ps at tt,
  extracted leg array).
- **drv bench: the planted predriver slip gave failed measures, not a failed row.**
  With the base group's final PMOS at 3.4 um (tests/faults), PG0 no longer finishes
  its rise within a one-bit pulse, so the measures that count PG0's crossings
  (rise=k) found nothing and the new group-lag rows were "not measured", which no
  fault run counts as a catch. Fix: each edge is marked by group 5's own k-th
  crossing and every other net's crossings are searched from 100 ps before the
  mark, so a slow gate gives a long lag (its next crossing) instead of no value;
  the healthy figures are the same to the last digit printed (tt).
- **Top bench over its share of the CI budget.** 5.7-6.4 min a run in the CI run
  (2.99 CPU minutes at tt alone): the data waited 1.95 us after the legs came on
  (14.15 us), CAL_CLK ran 0.95 us before RST_N was released, and the 10 ns largest
  step put about ten steps into every quiet CAL_CLK period. Fix: data at 14.5 us,
  CAL_CLK from 0.75 us (same phase, RST_N still at 1 us), largest step 50 ns;
  2.41 CPU minutes at tt, 2.60 at ss_hot (3.05 before), the same figures.
- **Planted predriver slip caught only by the longest command bench.** The PG0 slip
  was aimed at model_eye, so the fault run was the model bench at every corner
  (most of 750 s of fault runs). Fix: aimed at drv_group_lag_pg on the drv bench
  (lag 1570 ps at tt against 25 ps), 0.44 CPU minutes a corner; the model bench's
  predriver and the drv bench take a 2 ps largest step (1 ps before), which moved
  their times by 0.12 ps at most (model_eye 0.3308 to 0.3285 % at tt).
- **Regulator: the pass gate passed the hv rating at VDDA 3.6 V (design review,
  R5-1).** Seen in the reg bench's VDDA-first copy with VDDA at 3.6 V and VDD
  ramped over 5 us: vhv_max 3.385 V at tt, 3.550 at ss_cold, 3.454 at ss_hot,
  3.211 at ff_cold (the gate against VSS: the pass device's gate to bulk, the
  output cascode's and the top clamp diode's drain to bulk). Cause: the gate clamp
  rides on VDRV, so while the rail came up under a gate held at VDRV + ~2.6 V the
  gate rose with it, pushed by the amplifier's full 160 uA and by the rail's and
  VDD's rise through the pass device's capacitance, up to VDDA - 0.05 V; nothing
  tied it to VSS, and the sign-off corners paired VDDA 3.6 V with ff only. Three
  attempts: (1) a PMOS clamp from the amplifier's output to VSS, gate at VDDA less
  a 55 kohm rppd drop and a PMOS diode's VSG (16:1 to the clamp), held the gate at
  2.86-2.89 V but leaked ~1.4 uA into it at ss_hot, VDDA 3.0 V, full load (rail
  -3 mV with a dense diode, -1.1 mV with w 10 um); (2) in its place a PMOS cascode
  in the mirror's output, gate at the same level, limited nothing (3.54 V at
  ss_cold): the clamp stack took the current and the cascode's source rose to VDDA
  with its drain; (3) the clamp of (1) with 40 kohm: the gate peaks at 3.02-3.05 V
  at the four corners with VDDA at 3.6 V, the rail and the phase margin are as
  before, and the full-load DC loop gain at ss_hot is 1.2 dB lower (51.4 dB).
  Kept (3). The reg bench's start-up copies and the start-up decks now take VDDA
  to 3.6 V at every corner, and the crossings add tt and ss at VDDA 3.6 V.
- **Comparator: the tail diode's NMOS sink at 3.30 V at VDDA 3.6 V.** Seen once the
  start-up decks took VDDA to 3.6 V at every corner (signoff sim, startup, schematic
  array): vhv_max 3.288 V at tt, 3.280 at ss_cold, 3.265 at ss_hot and 3.299 at
  ff_cold, set by XMNT, the 5 uA NMOS sink of the tail's own diode PT (a scratch
  deck of the comparator alone gave 3.301 V at ff, 85 C). Cause: when off, the
  tail's source node VA sits ~1.5 V below VDDA; at turn-on the top switch lifts it
  to VDDA in ~4 ns and carries PT with it through the tail's and the diode's gate
  capacitance, ~10 ns before the bias branch turns the sink on. Three attempts:
  (1) PT clamped to VDD when off: VA then sat lower and the step was larger, 3.35 V
  at tt and 3.40 at ff_cold; (2) clamped to VSS: the tail cascode's off clamp
  (XMTCF) saw 3.37 V and a start-up run at ff_cold stopped on a too-small step;
  (3) a 0.14 pF MOS capacitor on PT with the clamp of (1): PT lagged, the tail
  pulled TC to 3.38 V. Kept: no diode of its own; the tail's gate on the bias line
  BP (w 4 l 2, 2 x the w 2 l 2 unit, 20 uA), as before the diode was added, with
  the cascode gates still at BP. The comp bench gives the same speed (ss_cold:
  decision after 100 mV the other way 67.1 ns, 74.2 ns at VDDA 1.8 V, against 64.4
  and 73.8 ns with the diode) on 8.6 uA less from VDDA, and the comparator alone
  peaks at 3.12 V (TC) at ff_cold, 0 C; the startup deck's vhv_max is then 3.054 V
  at tt, 3.033 at ss_cold and 3.083 at ff_cold (signoff sim, schematic array).
- **Cal bench stopped on a zero divisor at crossing x_ss_bcs_cold.** The sweep run's
  first point (every leg off) carries no current; there both pads sat at exactly
  one level, and the vector division of the impedances stopped ngspice. Cause: the
  decks divided every point, the first one too, by the load current. Fix: the
  first point's divisor set to 1 (it gives no impedance) in benches/cal_dc.sp and
  benches/ready_dc.sp; the crossing run again (make crossings, then a cal run at
  x_ss_bcs_cold): calibrated 17/15, within one code of the best.
- **startup_late stopped at ss_cold on a too-small time step (40.74 us, node
  vref).** Seen in a clean-clone CI run after the comparator and regulator changes
  (the extracted leg array); the same deck run alone stopped at the same time.
  Cause, as far as was found: numerical, the whole-circuit decks run at reltol 1e-3
  with the XSPICE truncation tolerance at 7 (benches/tx_bench.inc), where ngspice
  sets 1 for 'A' devices; the stop names VREF, the reference through 1 kohm into the
  amplifier's gate and the rhigh readiness divider. Tried on that deck: XSPICE truncation tolerance 1 or reltol 2e-4 both
  ran through but took 899 and 915 CPU s against ~500; 0.5 pF at the pin stopped at
  the same time; 2 pF and 10 pF ran through (477 and 493 s) with the same figures.
  Kept at first: a 10 pF bypass at the pin in every whole-circuit bench; in the
  next clean-clone CI run the startup deck then stopped at ss_cold (11.5 us, node
  vref) and the top deck at ff_cold (4.46 us), both of which had run through
  without it: the step failures move with any change of the circuit, so the pin
  capacitance was taken out again. Kept: startup_late alone at XSPICE truncation
  tolerance 1 (ngspice's own value with 'A' devices), which ran through at
  ss_cold with the same figures in 1.8 x the time.
- **CI over its CPU budget: 229 CPU minutes (startup_late at gear and XSPICE
  truncation tolerance 1).** Seen in the clean-clone CI run at 29d0081 (SIGNOFF
  PASS, 2625 s wall): startup_late took 1200-1441 s a corner, the cal bench 2800 s
  in its twelve runs (the calibration transient at tolerance 1, ~150 s each).
  Cause: ngspice's `rusage` on startup_late at tt, 0-16 us: 88 % of the time in
  device evaluation (~1,500 PSP transistors, 7.7 ms an iteration), ~17 timepoints
  at each CAL_CLK edge (the step grows back by 2 x a point from the edge's
  breakpoints), and tolerance 1 gave 2.9 x the iterations of 7 (406 against 140 CPU
  s). Tried, on copies of the CI run's decks run 4-8 at a time on this machine
  (CPU s):
  gear at 7 with 40 Newton iterations a point: stopped at the same 40.74 us;
  gear at 7 with gmin 1e-10: stopped at the same time; gear at 5 and gear at 7 with
  reltol 5e-4: ended by hand before they finished, once the next result was in;
  gear at 3: ran through at ss_cold in 884 s, no
  faster than 1. Pure trapezoidal at 7: ran through at every corner in 375-436 s
  (startup 170-179 s, against 269-332 s with gear) with the same codes, CAL_DONE
  times and rail, but rang on OM, the comparator's NOR stack node, which floats
  while both its PMOS are off: vhv_max 8.56 V in startup_late and 3.42 V in
  startup at ff_cold, and lv gates at 1.047 V at ss_hot (gear: 3.08 V, 1.003 V).
  Trapezoidal damped toward backward Euler (xmu 0.4) at 7: startup 153-163 s and
  startup_late 321-388 s at the four corners, every run through, rating figures
  within 2 mV of gear's except startup at ss_cold (3.055 against 3.033 V), codes
  and CAL_DONE times the same; xmu 0.3 stopped at 9.9 us in startup at ff_cold.
  The cal bench's calibration transient with it: 66-77 s against ~150, the same
  codes, taps and CAL_DONE times in eleven of the twelve runs; the twelfth (mismatch
  sample 3) stopped on a too-small step at 1.64 us. The top bench with it: 253-271
  s against 293-339 s, not taken (a small gain against a new setting in the bench
  of the eye rows). Kept: damped trapezoidal at 7 in startup, startup_late and the
  cal and readiness benches' calibration transients; those two benches make a run
  that stops on a too-small step once more at gear and tolerance 1 and print
  tran_reruns (benches/cal.py, FAST_TRAN), as the step stops have come and gone
  with every setting tried. The clean-clone CI run at 185c6b9: SIGNOFF PASS in
  1344 s wall and 131.9 CPU minutes (budgets 30 min and 150); two of its sixteen
  calibration transients were made again with gear (cal mismatch sample 3, the
  readiness bench at ff_cold, both as in the copies above: the stops repeat
  exactly from run to run).
- **Readiness bench at ff_cold: its calibration transient stopped on a too-small
  step (13.18 us, node vref) at reltol 2e-4 with damped trapezoidal integration.**
  Seen in both clean-clone CI runs of 185c6b9 and 68cf83b; the gear rerun ran
  through but took 514 s and ended the spec check last. Tried at ff_cold: xmu 0.45
  stopped too; xmu 0.35 ran through in 189 s; reltol 5e-4 in 134 s; reltol 1e-3 in
  122 s. Kept: reltol 1e-3 (the other calibration transients' value), which ran
  through at all four corners in 120-135 s with the same codes and CAL_DONE times.
  The clean-clone CI run at 013b4e5 then: SIGNOFF PASS, 1423 s wall and 143.1 CPU
  minutes, the readiness bench 123-136 s a corner with no rerun.
- **CI CPU budget met in two of five runs of nearly the same tree (open).** Seen:
  131.9, 180.1, 143.1, 170.1 and 182.7 CPU minutes at 185c6b9, 68cf83b, 013b4e5,
  90b15f4 and 7eacb21 (the last two changed documents and comments only), against
  150. Cause, as far as was
  read: the same benches' run times move by 15-25 % between runs on this machine
  (top and flow, unchanged, too), more than the margin; not mended here. The next
  cut would be in the calibration transients and the start-up decks, the largest
  users (ci_time in signoff/pending).
- **Two datasheet statements claimed more than the runs behind them (documents
  only; no row missed).** DIN's pin entry named no drive, while every eye figure was
  made with DIN from a 4/8 um kit-device inverter on a supply that follows VDD, fed
  by 30 ps source edges. Driven instead from the kit's sg13g2_buf_4 fed by
  sg13g2_buf_2, DIN's edges are slower and its high bits shorter; at ss the
  splitter narrows such a bit further and the predriver drops it, so the eye closes
  with bit errors. The ratings paragraph, the start-up bench's opening comment and
  R5-1 said that the hv ratings hold at VDDA 3.6 V in any rail order, while the
  start-up benches ramp each supply over 3 us; with VDDA ramped to 3.6 V in 1 us or
  less, first or together with the other supplies, the error amplifier's output
  PMOS (and, with every supply ramped together at ff_cold, a comparator device) goes
  briefly above 3.3 V. These cases come from runs outside the project's benches;
  no project bench holds them, and none was rerun for this change. Fix: the
  datasheet's pin and operating-conditions tables name the DIN drive of the runs
  and the standard-cell drive that fails; the ratings paragraph, the start-up
  benches' comments, the README and R5-1 name the 3 us ramps and the fast-VDDA
  case. The circuit is unchanged: no row of the specification sets a DIN drive or
  a supply ramp.
