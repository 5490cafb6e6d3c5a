* ready_tran: the readiness-window bench's second run, the calibration (control
* for ready_circuit.sp). A transient from RST_N low, with VDDA on its slow ramp
* through vdda_ready and the logic in d_cosim (ready.py links
* build/logic/heltra_logic.vvp into the run folder under this lower-case name;
* delay=200p, a kit flip-flop's clock to output, analog/heltra_io.sp). It stops
* when the logic's base enable lenp0 is up (one CAL_CLK cycle after CAL_DONE,
* TX_EN high) once VDDA has reached its final level (t_end), or at tstop, which
* leaves room for one more readiness try (256 cycles) and a whole search.
* Writes ready_tran.out, "name value" a line:
*   cal_done, cal_err   the status bits at the end (1 above VDD/2)
*   code_p, code_n      the main codes from the CODE_P/CODE_N nets at the end
*   q_up, q_dn          the replica codes CU, CD at the end, quarter legs
*   t_done_us           CAL_DONE's rise after RST_N's release (-1: never)
*   t_step1_us          step 1's start (SEL1's first rise) after RST_N's release (-1: never)
*   vdda_step1_v        VDDA then (-1: never)
*   vdrv_step1_v        the rail 0.3 us later, under PD_A's first trial (-1: never)
*   vdda_end_v          VDDA at the end
.model heltra_logic d_cosim simulation="ivlng" sim_args=["heltra_logic.vvp"] delay=200p
* reltol 1e-3, as the other calibration transients, with trapezoidal integration
* damped toward backward Euler (xmu 0.4) at the XSPICE truncation tolerance 7 and
* the rerun after a too-small time step of benches/cal.py (FAST_TRAN): at reltol
* 2e-4 the run at ff_cold stopped on a too-small step at 13.2 us (node vref) and
* its gear rerun took 514 s; at 1e-3 every corner ran through in 120-135 s with
* the codes of 2e-4. (Gear at reltol 1e-3 had stopped at tt on VREF at a select
* change.)
.option reltol=1e-3 xtrtol=7 method=trap xmu=0.4
BSTOP stp 0 V=(v(lenp0) > 0.6) && (time > {t_end}) ? 1 : 0

.control
set num_threads=1
save vdd vdda vdrv rstn caldone calerr sel1 stp
+ code_p4 code_p3 code_p2 code_p1 code_p0 code_n4 code_n3 code_n2 code_n1 code_n0
+ cd6 cd5 cd4 cd3 cd2 cd1 cd0 cu6 cu5 cu4 cu3 cu2 cu1 cu0
stop when v(stp) > 0.5
tran 1n $&tstop 0 10n
let half = v(vdd)/2
let last = length(v(caldone)) - 1
let bits = (v(caldone) gt half)
let cal_done = bits[last]
let bits = (v(calerr) gt half)
let cal_err = bits[last]
let w = (v(code_p4) gt half)*16+(v(code_p3) gt half)*8+(v(code_p2) gt half)*4+(v(code_p1) gt half)*2+(v(code_p0) gt half)
let code_p = w[last]
let w = (v(code_n4) gt half)*16+(v(code_n3) gt half)*8+(v(code_n2) gt half)*4+(v(code_n1) gt half)*2+(v(code_n0) gt half)
let code_n = w[last]
let w = (v(cu6) gt half)*64+(v(cu5) gt half)*32+(v(cu4) gt half)*16+(v(cu3) gt half)*8+(v(cu2) gt half)*4+(v(cu1) gt half)*2+(v(cu0) gt half)
let q_up = w[last]
let w = (v(cd6) gt half)*64+(v(cd5) gt half)*32+(v(cd4) gt half)*16+(v(cd3) gt half)*8+(v(cd2) gt half)*4+(v(cd1) gt half)*2+(v(cd0) gt half)
let q_dn = w[last]
let vdda_end = v(vdda)[last]
meas tran t_rel when v(rstn)=0.6 rise=1
let t_done_us = -1
if cal_done > 0.5
  meas tran t_done when v(caldone)=0.6 rise=1
  let t_done_us = (t_done - t_rel)*1e6
end
let t_step1_us = -1
let vdda_step1 = -1
let vdrv_step1 = -1
let bits = (v(sel1) gt half)
if vecmax(bits) > 0.5
  meas tran t_s1 when v(sel1)=0.6 rise=1
  meas tran vdda_s1 find v(vdda) at=$&t_s1
  let t_s1l = t_s1 + 0.3u
  meas tran vdrv_s1 find v(vdrv) at=$&t_s1l
  let t_step1_us = (t_s1 - t_rel)*1e6
  let vdda_step1 = vdda_s1
  let vdrv_step1 = vdrv_s1
end
echo "cal_done $&cal_done" > ready_tran.out
echo "cal_err $&cal_err" >> ready_tran.out
echo "code_p $&code_p" >> ready_tran.out
echo "code_n $&code_n" >> ready_tran.out
echo "q_up $&q_up" >> ready_tran.out
echo "q_dn $&q_dn" >> ready_tran.out
echo "t_done_us $&t_done_us" >> ready_tran.out
echo "t_step1_us $&t_step1_us" >> ready_tran.out
echo "vdda_step1_v $&vdda_step1" >> ready_tran.out
echo "vdrv_step1_v $&vdrv_step1" >> ready_tran.out
echo "vdda_end_v $&vdda_end" >> ready_tran.out
.endc
