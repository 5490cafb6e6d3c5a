* ready_dc: the readiness-window bench's third run, the best codes at the final
* VDDA (control for ready_circuit.sp and the cal bench's benches/cal_outputs.sp,
* which ready.py places after it). The logic's outputs are held at 0 (replica
* and comparator off, as after CAL_DONE); VDDA sits at the corner's level.
* One DC transfer curve of cal_outputs.sp's index source VIDX from -1 to 63, the
* data-1 half of the cal bench's sweep: n = -1 every main leg off; n = 0..31 the
* pull-up codes 0..31 with the pull-down at code_n; n = 32..63 the pull-down
* codes with the pull-up at code_p. V/I at the driven level into the 100 ohm
* termination, I = |V(TXP) - V(TXN)| / 100: TXP's pull-up (V(VDRV) - V(TXP)) / I,
* TXN's pull-down V(TXN) / I. (The other two arrays are copies at the same codes;
* the cal bench sweeps them.)
* Writes ready_dc.out: "vdda_v V" (VDDA in the sweep), "sweep up_p CODE OHM" and
* "sweep dn_n CODE OHM".
.control
set num_threads=1
save vdrv txp txn vdda
dc VIDX -1 63 1
let n = length(v(vdrv))
if n <> 65
  echo "Error: the sweep gave $&n points, not 65"
end
let il = abs(v(txp) - v(txn))/100
* the first point (n = -1, every leg off) gives no impedance: its divisor is set
* to 1 so the division holds where both pads sit at exactly one level there
* (crossing x_ss_bcs_cold stopped on a zero divisor)
let il[0] = 1
let z_up_p = (v(vdrv) - v(txp))/il
let z_dn_n = v(txn)/il
let vdda_v = v(vdda)[0]
echo "vdda_v $&vdda_v" > ready_dc.out
* point of index n is element n + 1
let cc = 0
while cc < 32
  let z1 = z_up_p[cc + 1]
  let z2 = z_dn_n[cc + 33]
  echo "sweep up_p $&cc $&z1" >> ready_dc.out
  echo "sweep dn_n $&cc $&z2" >> ready_dc.out
  let cc = cc + 1
end
.endc
