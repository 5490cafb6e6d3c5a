* cal_tran: the cal bench's first run, the calibration (control for cal_circuit.sp).
* A transient from RST_N low (released at 0.5 us) with the logic in d_cosim and
* tx_analog without its output path (cal_circuit.sp). It stops when the logic
* raises its base enable lenp0, one CAL_CLK cycle after CAL_DONE with TX_EN
* high (the codes have settled by then), or else at tstop (cal.py: 30 us).
* cal.py links build/logic/heltra_logic.vvp into the run folder under this
* lower-case name before ngspice starts (ngspice lowers the case of a sim_args
* path; d_cosim loads the image when the analysis starts). delay=200p: a kit
* flip-flop's clock to output (analog/heltra_io.sp).
* Writes cal_tran.out, "name value" a line:
*   cal_done, cal_err   the status bits at the end (1 above VDD/2)
*   code_p, code_n      the main codes from the CODE_P/CODE_N nets at the end
*   q_up, q_dn          the replica codes CU, CD at the end, quarter legs
*   t_done_us           CAL_DONE's rise after RST_N's release (-1: never)
*   id_vdrv, id_h2, id_q1   the rail and the divider taps VDRV/2, VDRV/4 at
*                       0.45 us, the logic in reset (compared with the DC
*                       run's first operating point: the same sample)
* reltol 1e-3 in place of the project's 1e-4 (the same codes at tt and ff_cold in
* 40 % less time); trapezoidal integration damped toward backward Euler (xmu 0.4)
* at the XSPICE truncation tolerance 7 (cal.py, FAST_TRAN: why, and the rerun with
* gear at 1 after a too-small time step). The sweep run, which gives the
* impedances, keeps 1e-4 and gear.
.option reltol=1e-3 xtrtol=7 method=trap xmu=0.4
.model heltra_logic d_cosim simulation="ivlng" sim_args=["heltra_logic.vvp"] delay=200p

.control
set num_threads=1
save vdd vdrv rstn caldone calerr cmp lenp0
+ code_p4 code_p3 code_p2 code_p1 code_p0 code_n4 code_n3 code_n2 code_n1 code_n0
+ cd6 cd5 cd4 cd3 cd2 cd1 cd0 cu6 cu5 cu4 cu3 cu2 cu1 cu0 xa.xrep.h2 xa.xrep.q1
stop when v(lenp0) > 0.6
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
let t_done_us = -1
if cal_done > 0.5
  meas tran t_rel when v(rstn)=0.6 rise=1
  meas tran t_done when v(caldone)=0.6 rise=1
  let t_done_us = (t_done - t_rel)*1e6
end
meas tran id_vdrv find v(vdrv) at=0.45u
meas tran id_h2 find v(xa.xrep.h2) at=0.45u
meas tran id_q1 find v(xa.xrep.q1) at=0.45u
echo "cal_done $&cal_done" > cal_tran.out
echo "cal_err $&cal_err" >> cal_tran.out
echo "code_p $&code_p" >> cal_tran.out
echo "code_n $&code_n" >> cal_tran.out
echo "q_up $&q_up" >> cal_tran.out
echo "q_dn $&q_dn" >> cal_tran.out
echo "t_done_us $&t_done_us" >> cal_tran.out
echo "id_vdrv $&id_vdrv" >> cal_tran.out
echo "id_h2 $&id_h2" >> cal_tran.out
echo "id_q1 $&id_q1" >> cal_tran.out
.endc
