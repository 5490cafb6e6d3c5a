# Design failures

Each failure met while building, its cause and its fix.

- **Delay table: a 512 um inverter stage never reached 80% of VDD at ss_hot.**
  Cause: tools/tables.py drew each wide device as one finger (w up to 1 mm, ng=1);
  the stage was far slower than its size predicts and the edge measure failed.
  Fix: the generator draws fingers of at most 5 um (ng), as a layout would.
- **Eye measurement: the DC swing came out from the wrong tail.** Cause: the
  sampling phase found by the scan includes the circuit's latency (up to 1 ns), and
  the tail window was shifted by it past the end of the static high tail. Fix: the
  window is bits ntail/2 .. ntail-1 of each tail, shifted by the phase (tests in
  tests/test_eye.py).
- **Leg array output capacitance 682 fF against a 0.15 pF budget (open).** Seen in
  benches/leg.sp at tt. Cause not yet analysed (the rppd bodies' capacitance to
  substrate and the switches' junctions behind them are the first suspects). Not yet
  fixed; the eye row will show its effect once the top bench runs.
