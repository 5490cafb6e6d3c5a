* cal_dc: the cal bench's second run, the code sweeps (control for cal_circuit.sp
* and cal_outputs.sp). The logic's outputs are held at 0 (replica and comparator
* off, as after CAL_DONE). cal.py gives the calibrated codes as code_p and
* code_n (.param and .csparam).
* One DC transfer curve of the index source VIDX from -1 to 127 (cal_outputs.sp):
*   n = -1: every main leg off: id_vdrv, id_h2, id_q1, to compare with the
*   calibration run at 0.45 us (one sample gives the same values);
*   n = 0..31: data 1 (TXP pulled up by its pull-up array, TXN pulled down by
*   its pull-down array), pull-up codes 0..31 with the pull-down at code_n;
*   n = 32..63: data 1, pull-down codes 0..31 with the pull-up at code_p;
*   n = 64..127: the same in data 0 (TXN pulled up, TXP pulled down).
* V/I at the driven level into the 100 ohm termination, I = |V(TXP) - V(TXN)| /
* 100: pull-up (V(VDRV) - V(pad)) / I, pull-down V(pad) / I.
* Writes cal_dc.out: "id_vdrv V", "id_h2 V", "id_q1 V", "sweep ARRAY CODE OHM"
* (ARRAY up_p, up_n, dn_p, dn_n: pull-up or pull-down of TXP or TXN), and
* diff_hi, diff_lo: V(TXP) - V(TXN) at the calibrated codes in data 1 and 0
* (the pull-up sweeps' points at code_p).

.control
set num_threads=1
save vdrv txp txn xa.xrep.h2 xa.xrep.q1
dc VIDX -1 127 1
let n = length(v(vdrv))
if n <> 129
  echo "Error: the sweep gave $&n points, not 129"
end
let id_vdrv = v(vdrv)[0]
let id_h2 = v(xa.xrep.h2)[0]
let id_q1 = v(xa.xrep.q1)[0]
echo "id_vdrv $&id_vdrv" > cal_dc.out
echo "id_h2 $&id_h2" >> cal_dc.out
echo "id_q1 $&id_q1" >> cal_dc.out
let il = abs(v(txp) - v(txn))/100
* the first point (n = -1, every leg off) gives no impedance: its divisor is set
* to 1 so the division holds where both pads sit at exactly one level there
* (crossing x_ss_bcs_cold stopped on a zero divisor)
let il[0] = 1
let z_up_p = (v(vdrv) - v(txp))/il
let z_dn_n = v(txn)/il
let z_up_n = (v(vdrv) - v(txn))/il
let z_dn_p = v(txp)/il
let diff = v(txp) - v(txn)
* point of index n is element n + 1
let cc = 0
while cc < 32
  let z1 = z_up_p[cc + 1]
  let z2 = z_dn_n[cc + 33]
  let z3 = z_up_n[cc + 65]
  let z4 = z_dn_p[cc + 97]
  echo "sweep up_p $&cc $&z1" >> cal_dc.out
  echo "sweep dn_n $&cc $&z2" >> cal_dc.out
  echo "sweep up_n $&cc $&z3" >> cal_dc.out
  echo "sweep dn_p $&cc $&z4" >> cal_dc.out
  let cc = cc + 1
end
let hi = diff[code_p + 1]
let lo = diff[code_p + 65]
echo "diff_hi $&hi" >> cal_dc.out
echo "diff_lo $&lo" >> cal_dc.out
.endc
