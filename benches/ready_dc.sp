* ready_dc: the readiness-window bench's third run, the best codes at the final
* VDDA (control for ready_circuit.sp and the cal bench's benches/cal_outputs.sp,
* which ready.py places after it). The logic's outputs are held at 0 (replica
* and comparator off, as after CAL_DONE); VDDA sits at the corner's level.
* Two DC transfer curves of cal_outputs.sp's index source VIDX, in data 1: the
* pull-up codes up_lo..up_hi (index n = code, the pull-down at code_n), then the
* pull-down codes dn_lo..dn_hi (n = 32 + code, the pull-up at code_p); ready.py
* sets each window to the calibrated code +-4 within 0..31 (.csparam). V/I at
* the driven level into the 100 ohm termination, I = |V(TXP) - V(TXN)| / 100:
* TXP's pull-up (V(VDRV) - V(TXP)) / I, TXN's pull-down V(TXN) / I. (The other
* two arrays are copies at the same codes; the cal bench sweeps them.)
* Writes ready_dc.out: "vdda_v V" (VDDA in the sweep), "sweep up_p CODE OHM" and
* "sweep dn_n CODE OHM".
.control
set num_threads=1
save vdrv txp txn vdda
dc VIDX $&up_lo $&up_hi 1
let n = length(v(vdrv))
let want = up_hi - up_lo + 1
if n <> want
  echo "Error: the pull-up sweep gave $&n points, not $&want"
end
let il = abs(v(txp) - v(txn))/100
let z = (v(vdrv) - v(txp))/il
let vdda_v = v(vdda)[0]
echo "vdda_v $&vdda_v" > ready_dc.out
let k = 0
while k < n
  let cc = up_lo + k
  let zk = z[k]
  echo "sweep up_p $&cc $&zk" >> ready_dc.out
  let k = k + 1
end
let lo = dn_lo + 32
let hi = dn_hi + 32
dc VIDX $&lo $&hi 1
let n = length(v(vdrv))
let want = dn_hi - dn_lo + 1
if n <> want
  echo "Error: the pull-down sweep gave $&n points, not $&want"
end
let il = abs(v(txp) - v(txn))/100
let z = v(txn)/il
let k = 0
while k < n
  let cc = dn_lo + k
  let zk = z[k]
  echo "sweep dn_n $&cc $&zk" >> ready_dc.out
  let k = k + 1
end
.endc
