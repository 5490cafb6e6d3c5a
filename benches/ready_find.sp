* ready_find: the readiness-window bench's first run, the window's foot (control
* for ready_circuit.sp). ready.py holds the logic's outputs in readiness B:
* CMPEN, ENA and SEL0 high, CD at the mid code 64 (CD6 high), the rest low, and
* SWAP from the source VSWP (v.xl.vswp, inside heltra_io) through a bridge.
* Two DC curves: VDDA from 3.0 V (the bottom of its range) down to 1.5 V in 5 mV
* steps (down, so the first point starts from a working
* regulator), straight (VSWP 0), then again swapped (VSWP altered to VDD).
* Writes ready_find.out, "find SWAP VDDA CMP VDRV VIN" a point, VIN the
* comparator's input difference V(INP) - V(INN) (negative when swapped, once
* the rail is up).
.control
set num_threads=1
save cmp vdrv vdda xa.inp xa.inn
dc VDDA 3.0 1.5 -0.005
alter v.xl.vswp dc=$&vdd_sw
dc VDDA 3.0 1.5 -0.005
echo "vdd $&vdd_sw" > ready_find.out
setplot dc1
  let n = length(v(vdrv))
  if n <> 301
    echo "Error: the sweep gave $&n points, not 301"
  end
  let k = 0
  while k < n
    let va = v(vdda)[k]
    let vc = v(cmp)[k]
    let vr = v(vdrv)[k]
    let vi = v(xa.inp)[k] - v(xa.inn)[k]
    echo "find 0 $&va $&vc $&vr $&vi" >> ready_find.out
    let k = k + 1
  end
setplot dc2
  let n = length(v(vdrv))
  if n <> 301
    echo "Error: the sweep gave $&n points, not 301"
  end
  let k = 0
  while k < n
    let va = v(vdda)[k]
    let vc = v(cmp)[k]
    let vr = v(vdrv)[k]
    let vi = v(xa.inp)[k] - v(xa.inn)[k]
    echo "find 1 $&va $&vc $&vr $&vi" >> ready_find.out
    let k = k + 1
  end
.endc
