Heltra replica bench: both calibration steps on the replica, in DC and at one code step
* The replica alone, driven as in the product and loaded by its next stage:
*   VDRV    a vdrv_nom (0.87 V) bench source through 0.2 ohm in the regulator's place
*           (its output resistance is not measured here; the figures are
*           ratios of VDRV and move little with it)
*   RREF    the 150 ohm reference resistor to VDRV (off chip)
*   VREF    vdrv_nom (0.87 V) through 1 kohm, as on every bench (readiness divider)
*   pins    CD0..6, CU0..6, ENA, ENB, SEL0, SEL1, SWAP and CMPEN each from a
*           bench level into a copy of the logic's output buffer (two kit
*           inverters, 0.5/1 then 2/4 um, as heltra_io_buf) and 10 fF of wire
*   INP/INN the comparator itself (on, CMPEN high), biased by the bias block
*           from a 10 uA bench sink; its output into an lv inverter (the
*           logic's input receiver)
* The codes are bench levels computed from two index sources, VCDC (CD) and
* VCUC (CU), plus one step source VSTEP (0 -> 1 at 20 ns) weighted by VKCD and
* VKCU: bit(x, w) below picks the bit of weight w.
* Runs, in order:
*   readiness: three operating points, EN on, nothing enabled: SEL 00 (H2
*     against Q1), SEL 01 (H2 against T48), SEL 01 swapped: ready_a_mv,
*     ready_b_mv, ready_b_sw_mv, swap_sum_mv (the two added, ideally 0), i_vref_ua
*     (drawn from VREF), i_div_ua (the reference divider's current from VDRV);
*   step 1: SEL 10, ENA on, one DC transfer curve of VCDC 0..127 (quarter
*     legs, legs = 16 + code/4): INP - INN = V(RREF) - VDRV/4;
*   step 2: SEL 11, ENB on, CD held at the step-1 crossing rounded to a code,
*     one DC transfer curve of VCUC 0..127: INP - INN = VDRV/2 - V(M);
*   settling: a transient in each step from code 63 to 64 at 20 ns (all
*     seven bits switch) to the time the comparator's input difference stays
*     within 50 uV of its end value (0.01 leg in step 1, 0.016 in step 2).
* Figures per step (1, 2):
*   cross_stepN_legs   where INP - INN crosses 0 (interpolated), in legs
*   cmp_stepN_legs     where the comparator's output crosses VDD/2 (its DC
*                      offset moves it; the logic's swap cancels that)
*   mv_per_leg_stepN   the difference's change over the four codes (one leg)
*                      around the crossing, mV
*   stepN_mv_below, stepN_mv_above   INP - INN at the codes either side of the
*                      crossing (the comparator's input near the target)
*   sel_errN_uv        INP - INN less the tap difference itself, at the code
*                      below the crossing: what the select adds (leakage)
*   q_weight, h_weight the quarter and half legs in legs (step 1, codes 60-68)
*   z_pda_16_ohm, z_pda_47_ohm, z_pda_x_ohm   PD_A's V/I at 16, 47.75 legs
*                      and at the crossing (150/3 = 50 by construction)
*   z_pub_16_ohm, z_pub_47_ohm, z_pub_x_ohm, z_pdb_ohm   PU_B's V/I at 16,
*                      47.75 legs and at the crossing, PD_B's at its held code
*                      (at the code below the crossing)
*   zstepN_min_pct, zstepN_max_pct   the smallest and largest change of the
*                      swept copy's V/I from one code to the next, in %
*   t_settleN_ns       settling of the code step above (t_in_bandN_s: when
*                      it enters the band for good, from 0; the step is at 20 ns)
* Lines without " = " list V/I at every whole leg (codes 0, 4, .., 124).
.include ../analog/replica.sp
.include ../analog/comparator.sp
.include ../analog/bias.sp
.include benches/vdrv_nom.inc

.csparam vddc={vdd}
.func bit(x, w) {floor((x + 0.25)/w) - 2*floor((x + 0.25)/(2*w))}

* ---- supplies: the IP's rails, and VDDB for the bench's buffers ----
VDD  vdd  0 {vdd}
VDDA vdda 0 {vdda}
VDDB vddb 0 {vdd}

* ---- driver rail, reference resistor, reference ----
VDRVS vdrvs 0 {vdrv_nom}
RDRV  vdrvs vdrv 0.2
RREF  vdrv rref 150
VREFS vrefs 0 {vdrv_nom}
RVREF vrefs vref 1k

* ---- bias: 10 uA bench sink into the bias block (an hv NMOS mirror) ----
IREF 0 nref 10u
XMR  nref nref 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI  ibias nref 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBIAS ibias bpa bpc vdda 0 bias

* ---- pin drivers: the logic's output buffer (heltra_io_buf) and its wire ----
.subckt pinbuf A Y VDD VSS
XMN1 AB A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 AB A VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 Y AB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 Y AB VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XW   Y VSS cparasitic c=10f
.ends pinbuf

* control levels (0 or VDD), set by the control block
VENA  s_ena  0 0
VENB  s_enb  0 0
VSEL0 s_sel0 0 0
VSEL1 s_sel1 0 0
VSWAP s_swap 0 0
VCEN  s_cen  0 0
XBENA  s_ena  ena  vddb 0 pinbuf
XBENB  s_enb  enb  vddb 0 pinbuf
XBSEL0 s_sel0 sel0 vddb 0 pinbuf
XBSEL1 s_sel1 sel1 vddb 0 pinbuf
XBSWAP s_swap swap vddb 0 pinbuf
XBCEN  s_cen  cmpen vddb 0 pinbuf

* codes: index sources and the step
VCDC  cdc   0 0
VCUC  cuc   0 0
VKCD  kcd   0 0
VKCU  kcu   0 0
VSTEP tstep 0 dc 0 pwl(0 0 20n 0 20.1n 1)
BCD0 s_cd0 0 V={vdd}*bit(v(cdc) + v(kcd)*v(tstep), 1)
BCD1 s_cd1 0 V={vdd}*bit(v(cdc) + v(kcd)*v(tstep), 2)
BCD2 s_cd2 0 V={vdd}*bit(v(cdc) + v(kcd)*v(tstep), 4)
BCD3 s_cd3 0 V={vdd}*bit(v(cdc) + v(kcd)*v(tstep), 8)
BCD4 s_cd4 0 V={vdd}*bit(v(cdc) + v(kcd)*v(tstep), 16)
BCD5 s_cd5 0 V={vdd}*bit(v(cdc) + v(kcd)*v(tstep), 32)
BCD6 s_cd6 0 V={vdd}*bit(v(cdc) + v(kcd)*v(tstep), 64)
BCU0 s_cu0 0 V={vdd}*bit(v(cuc) + v(kcu)*v(tstep), 1)
BCU1 s_cu1 0 V={vdd}*bit(v(cuc) + v(kcu)*v(tstep), 2)
BCU2 s_cu2 0 V={vdd}*bit(v(cuc) + v(kcu)*v(tstep), 4)
BCU3 s_cu3 0 V={vdd}*bit(v(cuc) + v(kcu)*v(tstep), 8)
BCU4 s_cu4 0 V={vdd}*bit(v(cuc) + v(kcu)*v(tstep), 16)
BCU5 s_cu5 0 V={vdd}*bit(v(cuc) + v(kcu)*v(tstep), 32)
BCU6 s_cu6 0 V={vdd}*bit(v(cuc) + v(kcu)*v(tstep), 64)
XBCD0 s_cd0 cd0 vddb 0 pinbuf
XBCD1 s_cd1 cd1 vddb 0 pinbuf
XBCD2 s_cd2 cd2 vddb 0 pinbuf
XBCD3 s_cd3 cd3 vddb 0 pinbuf
XBCD4 s_cd4 cd4 vddb 0 pinbuf
XBCD5 s_cd5 cd5 vddb 0 pinbuf
XBCD6 s_cd6 cd6 vddb 0 pinbuf
XBCU0 s_cu0 cu0 vddb 0 pinbuf
XBCU1 s_cu1 cu1 vddb 0 pinbuf
XBCU2 s_cu2 cu2 vddb 0 pinbuf
XBCU3 s_cu3 cu3 vddb 0 pinbuf
XBCU4 s_cu4 cu4 vddb 0 pinbuf
XBCU5 s_cu5 cu5 vddb 0 pinbuf
XBCU6 s_cu6 cu6 vddb 0 pinbuf

* ---- the replica and its next stage ----
XREP vdrv 0 vdd vref rref cd0 cd1 cd2 cd3 cd4 cd5 cd6 cu0 cu1 cu2 cu3 cu4 cu5 cu6
+ ena enb sel0 sel1 swap cmpen inp inn replica
XCMP inp inn cmpen cmp vdda vdd vdrv 0 bpc comparator
* the logic's input receiver on CMP (first inverter of heltra_io_rcv) and wire
XRN cmpb cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRP cmpb cmp vddb vddb sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWC cmp 0 cparasitic c=10f

.control
set num_threads=1
* every operating point starts with gmin stepping: from 0 V, ngspice's plain
* Newton does not converge through the five static CMOS stages from a bench
* level to a leg or select gate (pin buffer, gate_drv, switch or tgate; a bare
* chain of kit inverters needs gmin stepping from four or five stages on), and
* its failed tries reported singular pivots at nodes that only rppd and rhigh
* touch (failure notes). The sweeps' points start from the point before, with
* up to 200 Newton iterations each (itl2; at the default 50, dozens of points
* at ss_hot fell back to gmin stepping).
option noopiter itl2=200
let h = vddc
alter VCEN dc = h

* ---- readiness: operating points, each figure echoed from its own plot ----
op
let ra = 1000*(v(inp) - v(inn))
let iv = 1e6*(v(vrefs) - v(vref))/1000
let idiv = -1e6*i(vdrvs)
echo "ready_a_mv = $&ra"
echo "i_vref_ua = $&iv"
echo "i_div_ua = $&idiv"
* the divider's resistance, for step 2's current (PU_B = all the rail current
* but the divider's); PD_A is off, so RREF carries no current here
let rdiv = v(vdrv)/(-i(vdrvs))
set rdiv = "$&rdiv"
alter VSEL0 dc = h
op
let rb = 1000*(v(inp) - v(inn))
set rb = "$&rb"
echo "ready_b_mv = $&rb"
alter VSWAP dc = h
op
let rbs = 1000*(v(inp) - v(inn))
let ssum = $rb + rbs
echo "ready_b_sw_mv = $&rbs"
echo "swap_sum_mv = $&ssum"
alter VSWAP dc = 0

* ---- step 1: SEL 10, ENA on, CD 0..127 ----
alter VSEL0 dc = 0
alter VSEL1 dc = h
alter VENA dc = h
dc VCDC 0 127 1
let d = v(inp) - v(inn)
let dt = v(rref) - v(xrep.q1)
let z = v(rref)/((v(vdrv) - v(rref))/150)
let k = 0
while d[k] > 0
  let k = k + 1
  if k > 126
    break
  end
end
if k < 1
  let k = 1
end
let x = k - 1 + d[k-1]/(d[k-1] - d[k])
let xl = 16 + x/4
let zx = z[k-1] + (x - k + 1)*(z[k] - z[k-1])
let ka = k - 3
if ka < 0
  let ka = 0
end
if ka > 123
  let ka = 123
end
let kb = ka + 4
let slope = 1000*(d[ka] - d[kb])
let mb = 1000*d[k-1]
let ma = 1000*d[k]
let se = 1e6*(d[k-1] - dt[k-1])
echo "cross_step1_legs = $&xl"
echo "mv_per_leg_step1 = $&slope"
echo "step1_mv_below = $&mb"
echo "step1_mv_above = $&ma"
echo "sel_err1_uv = $&se"
echo "z_pda_x_ohm = $&zx"
let c = v(cmp) - h/2
let j = 0
while c[j] > 0
  let j = j + 1
  if j > 126
    break
  end
end
if j < 1
  let j = 1
end
let xc = 16 + (j - 1 + c[j-1]/(c[j-1] - c[j]))/4
echo "cmp_step1_legs = $&xc"
let qw = (d[64] - d[65])/((d[60] - d[68])/2)
let hw = (d[64] - d[66])/((d[60] - d[68])/2)
echo "q_weight = $&qw"
echo "h_weight = $&hw"
let z16 = z[0]
let z47 = z[127]
echo "z_pda_16_ohm = $&z16"
echo "z_pda_47_ohm = $&z47"
let zs = 100*(z[0] - z[1])/z[0]
let smin = zs
let smax = zs
let n = 1
while n < 127
  let zs = 100*(z[n] - z[n+1])/z[n]
  if zs < smin
    let smin = zs
  end
  if zs > smax
    let smax = zs
  end
  let n = n + 1
end
echo "zstep1_min_pct = $&smin"
echo "zstep1_max_pct = $&smax"
let n = 0
while n < 128
  let zn = z[n]
  let legs = 16 + n/4
  echo "step 1 legs $&legs PD_A V/I $&zn ohm"
  let n = n + 4
end
* step 2 holds PD_B at the step-1 crossing rounded to a code
let cd = floor(x + 0.5)
echo "step 1 code for PD_B $&cd"
alter VCDC dc = cd

* ---- step 2: SEL 11, ENB on, CU 0..127 ----
alter VENA dc = 0
alter VENB dc = h
alter VSEL0 dc = h
dc VCUC 0 127 1
let d = v(inp) - v(inn)
let dt = v(xrep.h2) - v(xrep.m)
let ipu = -i(vdrvs) - v(vdrv)/$rdiv - (v(vdrv) - v(rref))/150
let z = (v(vdrv) - v(xrep.y))/ipu
let zd = v(xrep.z)/ipu
let k = 0
while d[k] > 0
  let k = k + 1
  if k > 126
    break
  end
end
if k < 1
  let k = 1
end
let x = k - 1 + d[k-1]/(d[k-1] - d[k])
let xl = 16 + x/4
let zx = z[k-1] + (x - k + 1)*(z[k] - z[k-1])
let zdx = zd[k-1]
let ka = k - 3
if ka < 0
  let ka = 0
end
if ka > 123
  let ka = 123
end
let kb = ka + 4
let slope = 1000*(d[ka] - d[kb])
let mb = 1000*d[k-1]
let ma = 1000*d[k]
let se = 1e6*(d[k-1] - dt[k-1])
echo "cross_step2_legs = $&xl"
echo "mv_per_leg_step2 = $&slope"
echo "step2_mv_below = $&mb"
echo "step2_mv_above = $&ma"
echo "sel_err2_uv = $&se"
echo "z_pub_x_ohm = $&zx"
echo "z_pdb_ohm = $&zdx"
let c = v(cmp) - h/2
let j = 0
while c[j] > 0
  let j = j + 1
  if j > 126
    break
  end
end
if j < 1
  let j = 1
end
let xc = 16 + (j - 1 + c[j-1]/(c[j-1] - c[j]))/4
echo "cmp_step2_legs = $&xc"
let z16 = z[0]
let z47 = z[127]
echo "z_pub_16_ohm = $&z16"
echo "z_pub_47_ohm = $&z47"
let zs = 100*(z[0] - z[1])/z[0]
let smin = zs
let smax = zs
let n = 1
while n < 127
  let zs = 100*(z[n] - z[n+1])/z[n]
  if zs < smin
    let smin = zs
  end
  if zs > smax
    let smax = zs
  end
  let n = n + 1
end
echo "zstep2_min_pct = $&smin"
echo "zstep2_max_pct = $&smax"
let n = 0
while n < 128
  let zn = z[n]
  let legs = 16 + n/4
  echo "step 2 legs $&legs PU_B V/I $&zn ohm"
  let n = n + 4
end

* ---- settling: code 63 -> 64 at 20 ns, step 2 then step 1 ----
save inp inn
option noinit
alter VCUC dc = 63
alter VKCU dc = 1
tran 0.1n 120n
let d = v(inp) - v(inn)
let e = abs(d - d[length(d) - 1])
meas tran t_in_band2_s when e=50e-6 fall=last
let t2 = (t_in_band2_s - 20n)*1e9
echo "t_settle2_ns = $&t2"
alter VKCU dc = 0
alter VENB dc = 0
alter VENA dc = h
alter VSEL0 dc = 0
alter VCDC dc = 63
alter VKCD dc = 1
tran 0.1n 120n
let d = v(inp) - v(inn)
let e = abs(d - d[length(d) - 1])
meas tran t_in_band1_s when e=50e-6 fall=last
let t1 = (t_in_band1_s - 20n)*1e9
echo "t_settle1_ns = $&t1"
quit
.endc
.end
