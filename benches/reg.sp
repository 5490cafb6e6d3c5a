Heltra regulator block bench: DC rail, PSRR at full load, start-up in both rail orders
* Four copies of regulator + bias, each on its own supplies:
*   _nl  no load (the bleed only: legs off)      DC rail
*   _fl  full load, 6 mA (145 ohm rppd + 4 pF)   DC rail, PSRR VDD -> VDRV at 1 MHz
*   _s1  VDDA ramps first (2-12 us), VDD later (30-35 us), no load (legs off at reset)
*   _s2  VDD first (2-7 us), VDDA later (30-40 us), no load
* The start-up copies give the device ratings, which the kit's 3.3 V must meet at
* the top of VDDA's range: their VDDA ramps to 3.6 V (vdda_top) at every corner,
* whatever the corner's own VDDA (the design review's R5-1 case); the DC and PSRR
* copies take the corner's VDDA (ss_cold's 3.0 V is the pass gate's headroom).
* Each copy: VREF from a 0.87 V bench source through 1 kohm; IBIAS pulled by a
* bench NMOS mirror (10 uA reference), which stops sinking when VDDA is absent;
* BPA and BPC each carry a probe unit (hv PMOS w 2 l 2 um into an hv NMOS
* diode), the comparator's load on BPC. Figures: vdrv_nl, vdrv_fl (V),
* psrr_fl_db, ibpa_ua/ibpc_ua (probe currents), and per start-up order the
* largest VGS/VDS of the pass device and of the amplifier's devices, the
* largest voltage across any two terminals of any sg13_hv device of regulator
* and bias (vhv_max; the pairs are those of the schematics' devices, listed as
* tools/ratings.py lists them for the whole circuit), the rail's peak and its
* value at the end.
.include ../analog/bias.sp
.include ../analog/regulator.sp
.param tr=10u tr_vdd=5u vdda_top=3.6
* bench current reference for the IBIAS sinks (outside the IP)
IREF 0 NREF 10u
XMR  NREF NREF 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.include vdrv_nom.inc
VR   VR 0 {vdrv_nom}
* ---- copy _nl
VA_nl  vdda_nl 0 {vdda}
VD_nl  vdd_nl 0 {vdd}
RR_nl  VR vref_nl 1k
XI_nl  ib_nl NREF 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB_nl  ib_nl bpa_nl bpc_nl vdda_nl 0 bias
XR_nl  vref_nl drv_nl vdd_nl vdda_nl 0 bpa_nl pg_nl pg_nl regulator
XPA_nl pa_nl bpa_nl vdda_nl vdda_nl sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VPA_nl pa_nl ka_nl 0
XKA_nl ka_nl ka_nl 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPC_nl pc_nl bpc_nl vdda_nl vdda_nl sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VPC_nl pc_nl kc_nl 0
XKC_nl kc_nl kc_nl 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP_nl  drv_nl 0 cparasitic c=4p
* ---- copy _fl
VA_fl  vdda_fl 0 {vdda}
VD_fl  vdd_fl 0 {vdd} ac 0
RR_fl  VR vref_fl 1k
XI_fl  ib_fl NREF 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB_fl  ib_fl bpa_fl bpc_fl vdda_fl 0 bias
XR_fl  vref_fl drv_fl vdd_fl vdda_fl 0 bpa_fl pg_fl pg_fl regulator
XPA_fl pa_fl bpa_fl vdda_fl vdda_fl sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VPA_fl pa_fl ka_fl 0
XKA_fl ka_fl ka_fl 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPC_fl pc_fl bpc_fl vdda_fl vdda_fl sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VPC_fl pc_fl kc_fl 0
XKC_fl kc_fl kc_fl 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP_fl  drv_fl 0 cparasitic c=4p
* ---- copy _s1
VA_s1  vdda_s1 0 pwl(0 0 2u 0 {2u+tr} {vdda_top})
VD_s1  vdd_s1 0 pwl(0 0 30u 0 {30u+tr_vdd} {vdd})
RR_s1  VR vref_s1 1k
XI_s1  ib_s1 NREF 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB_s1  ib_s1 bpa_s1 bpc_s1 vdda_s1 0 bias
XR_s1  vref_s1 drv_s1 vdd_s1 vdda_s1 0 bpa_s1 pg_s1 pg_s1 regulator
XPA_s1 pa_s1 bpa_s1 vdda_s1 vdda_s1 sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VPA_s1 pa_s1 ka_s1 0
XKA_s1 ka_s1 ka_s1 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPC_s1 pc_s1 bpc_s1 vdda_s1 vdda_s1 sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VPC_s1 pc_s1 kc_s1 0
XKC_s1 kc_s1 kc_s1 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP_s1  drv_s1 0 cparasitic c=4p
* ---- copy _s2
VA_s2  vdda_s2 0 pwl(0 0 30u 0 {30u+tr} {vdda_top})
VD_s2  vdd_s2 0 pwl(0 0 2u 0 {2u+tr_vdd} {vdd})
RR_s2  VR vref_s2 1k
XI_s2  ib_s2 NREF 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB_s2  ib_s2 bpa_s2 bpc_s2 vdda_s2 0 bias
XR_s2  vref_s2 drv_s2 vdd_s2 vdda_s2 0 bpa_s2 pg_s2 pg_s2 regulator
XPA_s2 pa_s2 bpa_s2 vdda_s2 vdda_s2 sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VPA_s2 pa_s2 ka_s2 0
XKA_s2 ka_s2 ka_s2 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPC_s2 pc_s2 bpc_s2 vdda_s2 vdda_s2 sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VPC_s2 pc_s2 kc_s2 0
XKC_s2 kc_s2 kc_s2 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP_s2  drv_s2 0 cparasitic c=4p
XL_fl  drv_fl 0 0 rppd w=40u l=22u
.control
save v(drv_nl) v(drv_fl) v(pg_nl) v(pg_fl) vpa_nl#branch vpc_nl#branch
op
echo "vdrv_nl = $&v(drv_nl)"
echo "vdrv_fl = $&v(drv_fl)"
echo "vpg_nl = $&v(pg_nl)"
echo "vpg_fl = $&v(pg_fl)"
let ia = vpa_nl#branch*1e6
let ic = vpc_nl#branch*1e6
echo "ibpa_ua = $&ia"
echo "ibpc_ua = $&ic"
alter vd_fl acmag=1
ac lin 1 1meg 1meg
let p = -db(v(drv_fl))
echo "psrr_fl_db = $&p"
alter vd_fl acmag=0
save v(bpa_s1) v(drv_s1) v(ib_s1) v(pg_s1) v(vdd_s1) v(vdda_s1) v(vref_s1) v(xr_s1.k1) v(xr_s1.k2)
+ v(xr_s1.xa.c3) v(xr_s1.xa.c4) v(xr_s1.xa.d1) v(xr_s1.xa.d2) v(xr_s1.xa.d3) v(xr_s1.xa.nb)
+ v(xr_s1.xa.tail) v(xr_s1.xa.vc) v(xr_s1.xa.vg) v(xr_s1.xa.xk)
+ v(bpa_s2) v(drv_s2) v(ib_s2) v(pg_s2) v(vdd_s2) v(vdda_s2) v(vref_s2) v(xr_s2.k1) v(xr_s2.k2)
+ v(xr_s2.xa.c3) v(xr_s2.xa.c4) v(xr_s2.xa.d1) v(xr_s2.xa.d2) v(xr_s2.xa.d3) v(xr_s2.xa.nb)
+ v(xr_s2.xa.tail) v(xr_s2.xa.vc) v(xr_s2.xa.vg) v(xr_s2.xa.xk)
tran 20n 70u
* pass device (first s1, then s2)
let g1 = vecmax(v(pg_s1)-v(drv_s1))
let d1 = vecmax(v(vdd_s1)-v(drv_s1))
let g2 = vecmax(v(pg_s2)-v(drv_s2))
let d2 = vecmax(v(vdd_s2)-v(drv_s2))
echo "vgs_pass_max = $&g1"
echo "vgs_pass_max = $&g2"
echo "vds_pass_max = $&d1"
echo "vds_pass_max = $&d2"
let r1 = vecmax(v(drv_s1))
let r2 = vecmax(v(drv_s2))
echo "vdrv_peak = $&r1"
echo "vdrv_peak = $&r2"
meas tran vdrv_end_s1 avg v(drv_s1) from=65u to=70u
meas tran vdrv_end_s2 avg v(drv_s2) from=65u to=70u
* amplifier devices (VGS, VDS) and every terminal pair of every hv device of
* regulator and bias (vhv_max), each start-up order
let m = 0
foreach e v(bpa_s1)-v(vdda_s1) v(vref_s1)-v(xr_s1.xa.tail) v(drv_s1)-v(xr_s1.xa.tail)
+ -v(xr_s1.xa.d1) -v(xr_s1.xa.d2) v(xr_s1.xa.vc)-v(xr_s1.xa.c4) v(xr_s1.xa.vc)-v(xr_s1.xa.c3)
+ v(xr_s1.xa.d3)-v(vdda_s1) v(xr_s1.xa.vg)-v(xr_s1.xa.xk) v(xr_s1.xa.vg)-v(pg_s1) -v(xr_s1.xa.nb)
+ v(xr_s1.xa.vc)-v(xr_s1.xa.nb)
  let t = vecmax(abs($e))
  if t > m
    let m = t
  end
end
echo "vgs_amp_max = $&m"
let m = 0
foreach e v(xr_s1.xa.tail)-v(vdda_s1) v(xr_s1.xa.d1)-v(xr_s1.xa.tail)
+ v(xr_s1.xa.d2)-v(xr_s1.xa.tail) -v(xr_s1.xa.d1) -v(xr_s1.xa.d2) -v(xr_s1.xa.c4) -v(xr_s1.xa.c3)
+ v(pg_s1)-v(xr_s1.xa.c4) v(xr_s1.xa.d3)-v(xr_s1.xa.c3) v(xr_s1.xa.d3)-v(vdda_s1)
+ v(pg_s1)-v(vdda_s1) v(xr_s1.xa.vg)-v(xr_s1.xa.xk) -v(pg_s1) -v(xr_s1.xa.vg)
+ v(xr_s1.xa.vc)-v(vdda_s1) v(xr_s1.xa.vc)-v(xr_s1.xa.nb) -v(xr_s1.xa.nb)
  let t = vecmax(abs($e))
  if t > m
    let m = t
  end
end
echo "vds_amp_max = $&m"
let m = 0
foreach e v(ib_s1)-v(vdda_s1) v(xr_s1.xa.tail)-v(bpa_s1) v(xr_s1.xa.tail)-v(vdda_s1)
+ v(bpa_s1)-v(vdda_s1) v(xr_s1.xa.d1)-v(vref_s1) v(xr_s1.xa.d1)-v(xr_s1.xa.tail)
+ v(vref_s1)-v(xr_s1.xa.tail) v(xr_s1.xa.d2)-v(drv_s1) v(xr_s1.xa.d2)-v(xr_s1.xa.tail)
+ v(drv_s1)-v(xr_s1.xa.tail) -v(xr_s1.xa.d1) -v(xr_s1.xa.d2) v(xr_s1.xa.c4)-v(xr_s1.xa.d1)
+ -v(xr_s1.xa.c4) v(xr_s1.xa.c3)-v(xr_s1.xa.d2) -v(xr_s1.xa.c3) v(pg_s1)-v(xr_s1.xa.vc)
+ v(pg_s1)-v(xr_s1.xa.c4) -v(pg_s1) v(xr_s1.xa.vc)-v(xr_s1.xa.c4) -v(xr_s1.xa.vc)
+ v(xr_s1.xa.d3)-v(xr_s1.xa.vc) v(xr_s1.xa.d3)-v(xr_s1.xa.c3) -v(xr_s1.xa.d3)
+ v(xr_s1.xa.vc)-v(xr_s1.xa.c3) v(xr_s1.xa.d3)-v(vdda_s1) v(pg_s1)-v(xr_s1.xa.d3)
+ v(pg_s1)-v(vdda_s1) v(xr_s1.xa.vg)-v(xr_s1.xa.xk) -v(xr_s1.xa.vg) v(xr_s1.xa.vg)-v(pg_s1)
+ v(xr_s1.xa.vg)-v(xr_s1.xa.nb) -v(xr_s1.xa.nb) v(xr_s1.xa.vc)-v(bpa_s1) v(xr_s1.xa.vc)-v(vdda_s1)
+ v(xr_s1.xa.vc)-v(xr_s1.xa.nb) v(vdd_s1)-v(pg_s1) v(vdd_s1)-v(drv_s1) -v(vdd_s1) v(pg_s1)-v(drv_s1)
+ -v(drv_s1) v(pg_s1)-v(xr_s1.k1) -v(xr_s1.k1) v(xr_s1.k1)-v(xr_s1.k2) -v(xr_s1.k2)
+ v(xr_s1.k2)-v(drv_s1)
  let t = vecmax(abs($e))
  if t > m
    let m = t
  end
end
echo "vhv_max = $&m"
let m = 0
foreach e v(bpa_s2)-v(vdda_s2) v(vref_s2)-v(xr_s2.xa.tail) v(drv_s2)-v(xr_s2.xa.tail)
+ -v(xr_s2.xa.d1) -v(xr_s2.xa.d2) v(xr_s2.xa.vc)-v(xr_s2.xa.c4) v(xr_s2.xa.vc)-v(xr_s2.xa.c3)
+ v(xr_s2.xa.d3)-v(vdda_s2) v(xr_s2.xa.vg)-v(xr_s2.xa.xk) v(xr_s2.xa.vg)-v(pg_s2) -v(xr_s2.xa.nb)
+ v(xr_s2.xa.vc)-v(xr_s2.xa.nb)
  let t = vecmax(abs($e))
  if t > m
    let m = t
  end
end
echo "vgs_amp_max = $&m"
let m = 0
foreach e v(xr_s2.xa.tail)-v(vdda_s2) v(xr_s2.xa.d1)-v(xr_s2.xa.tail)
+ v(xr_s2.xa.d2)-v(xr_s2.xa.tail) -v(xr_s2.xa.d1) -v(xr_s2.xa.d2) -v(xr_s2.xa.c4) -v(xr_s2.xa.c3)
+ v(pg_s2)-v(xr_s2.xa.c4) v(xr_s2.xa.d3)-v(xr_s2.xa.c3) v(xr_s2.xa.d3)-v(vdda_s2)
+ v(pg_s2)-v(vdda_s2) v(xr_s2.xa.vg)-v(xr_s2.xa.xk) -v(pg_s2) -v(xr_s2.xa.vg)
+ v(xr_s2.xa.vc)-v(vdda_s2) v(xr_s2.xa.vc)-v(xr_s2.xa.nb) -v(xr_s2.xa.nb)
  let t = vecmax(abs($e))
  if t > m
    let m = t
  end
end
echo "vds_amp_max = $&m"
let m = 0
foreach e v(ib_s2)-v(vdda_s2) v(xr_s2.xa.tail)-v(bpa_s2) v(xr_s2.xa.tail)-v(vdda_s2)
+ v(bpa_s2)-v(vdda_s2) v(xr_s2.xa.d1)-v(vref_s2) v(xr_s2.xa.d1)-v(xr_s2.xa.tail)
+ v(vref_s2)-v(xr_s2.xa.tail) v(xr_s2.xa.d2)-v(drv_s2) v(xr_s2.xa.d2)-v(xr_s2.xa.tail)
+ v(drv_s2)-v(xr_s2.xa.tail) -v(xr_s2.xa.d1) -v(xr_s2.xa.d2) v(xr_s2.xa.c4)-v(xr_s2.xa.d1)
+ -v(xr_s2.xa.c4) v(xr_s2.xa.c3)-v(xr_s2.xa.d2) -v(xr_s2.xa.c3) v(pg_s2)-v(xr_s2.xa.vc)
+ v(pg_s2)-v(xr_s2.xa.c4) -v(pg_s2) v(xr_s2.xa.vc)-v(xr_s2.xa.c4) -v(xr_s2.xa.vc)
+ v(xr_s2.xa.d3)-v(xr_s2.xa.vc) v(xr_s2.xa.d3)-v(xr_s2.xa.c3) -v(xr_s2.xa.d3)
+ v(xr_s2.xa.vc)-v(xr_s2.xa.c3) v(xr_s2.xa.d3)-v(vdda_s2) v(pg_s2)-v(xr_s2.xa.d3)
+ v(pg_s2)-v(vdda_s2) v(xr_s2.xa.vg)-v(xr_s2.xa.xk) -v(xr_s2.xa.vg) v(xr_s2.xa.vg)-v(pg_s2)
+ v(xr_s2.xa.vg)-v(xr_s2.xa.nb) -v(xr_s2.xa.nb) v(xr_s2.xa.vc)-v(bpa_s2) v(xr_s2.xa.vc)-v(vdda_s2)
+ v(xr_s2.xa.vc)-v(xr_s2.xa.nb) v(vdd_s2)-v(pg_s2) v(vdd_s2)-v(drv_s2) -v(vdd_s2) v(pg_s2)-v(drv_s2)
+ -v(drv_s2) v(pg_s2)-v(xr_s2.k1) -v(xr_s2.k1) v(xr_s2.k1)-v(xr_s2.k2) -v(xr_s2.k2)
+ v(xr_s2.k2)-v(drv_s2)
  let t = vecmax(abs($e))
  if t > m
    let m = t
  end
end
echo "vhv_max = $&m"
.endc
.end
