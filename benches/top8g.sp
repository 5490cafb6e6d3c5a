Heltra at 8 Gb/s: codes from a DC search, then PRBS7 into 100 ohm and 0.5 pF per pad (stretch row)
* tx_analog on transistors without the calibration logic (architecture, DR9: only
* cal and top run the calibration): the main enables come from bench levels
* through kit-device inverters; the bench finds the codes by DC operating points
* (a search over each array's code for V/I nearest 50 ohm at the driven level,
* below), then sends 16 warm-up bits, one PRBS7 period and a static tail at
* 8 Gb/s (benches/din_8g.inc, made by tools/prbs.py). The post script
* benches/eye.py prints eye_ratio (the stretch row), bit_errors and power_mw.
* The replica and the comparator are off (their control inputs low), as after
* calibration.
*
* Search: with DIN high, TXP's pull-up and TXN's pull-down drive the load; each
* operating point gives both arrays' V/I (pull-up (VDRV - V(TXP))/I, pull-down
* V(TXN)/I, I the load current). V/I falls as the code rises, so a 5-step
* successive approximation finds, for each, the largest code with V/I >= 50 ohm;
* one more point at code + 1 picks the nearer of the two. Pull-up and pull-down
* are searched at once (their driven levels move by well under a code step
* when the other array's code moves by one).
.include ../analog/tx_analog.sp
* the extracted leg array's simulator option (its reason in the file)
.include rshunt.inc
* reltol 1e-3 (ngspice's default) in place of the project's 1e-4 for this long
* transient, as in benches/tx_bench.inc
.option reltol=1e-3
.include din_8g.inc
.csparam ui={ui} tdata={tdata} nwarm={nwarm} nprbs={nprbs} ntail={ntail} tstop={tstop}

* ---- supplies and references (bench) ----
VDD  vdd  0 {vdd}
VDDA vdda 0 {vdda}
VDDB vddb 0 {vdd}
VR   vr 0 0.87
RVR  vr vref 1k
IREF 0 nref 10u
XMR  nref nref 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI  ibias nref 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
RREF vdrv rref 150

* ---- line: 100 ohm differential termination (VIL reads its current), 0.5 pF per pad ----
VIL  txp tl 0
RT   tl txn 100
CPP  txp 0 0.5p
CPN  txn 0 0.5p

* ---- DIN: the PRBS7 source, plus a bench offset VDSH that the search uses to
* hold DIN high (VDSH = -vdd) or low (0); 0 during the transient
VDSH dinx dinsrc 0
XDN din dinx 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=8.68u pd=4.38u
XDP din dinx vddb vddb sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* ---- main enables: bench levels into kit-device inverters (source high = enable low)
.subckt benchinv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends benchinv
VENP0 senp0 0 0
VENP1 senp1 0 {vdd}
VENP2 senp2 0 {vdd}
VENP3 senp3 0 {vdd}
VENP4 senp4 0 {vdd}
VENP5 senp5 0 {vdd}
VENN0 senn0 0 0
VENN1 senn1 0 {vdd}
VENN2 senn2 0 {vdd}
VENN3 senn3 0 {vdd}
VENN4 senn4 0 {vdd}
VENN5 senn5 0 {vdd}
XEP0 senp0 enp0 vddb 0 benchinv
XEP1 senp1 enp1 vddb 0 benchinv
XEP2 senp2 enp2 vddb 0 benchinv
XEP3 senp3 enp3 vddb 0 benchinv
XEP4 senp4 enp4 vddb 0 benchinv
XEP5 senp5 enp5 vddb 0 benchinv
XEN0 senn0 enn0 vddb 0 benchinv
XEN1 senn1 enn1 vddb 0 benchinv
XEN2 senn2 enn2 vddb 0 benchinv
XEN3 senn3 enn3 vddb 0 benchinv
XEN4 senn4 enn4 vddb 0 benchinv
XEN5 senn5 enn5 vddb 0 benchinv
* replica codes, selects and the comparator enable: all low, from one inverter
XOFF vddb off vddb 0 benchinv

XA vdd 0 vdda vref ibias vdrv rref din txp txn
+ enp0 enp1 enp2 enp3 enp4 enp5 enn0 enn1 enn2 enn3 enn4 enn5
+ off off off off off off off off off off off off off off
+ off off off off off off cmp tx_analog

.control
set num_threads=1
save vdrv txp txn vil#branch vdd vdda i(VDD) i(VDDA)
* state lives in variables (set): each op opens a new plot, and vectors made by
* let stay behind in the old one
op
let vhv = v(vdd)
set vh = "$&vhv"
* DIN high for the search
alter VDSH dc = -$vh
* SAR: bit 4 down to 0; cu/cd are the codes so far
set cu = 0
set cd = 0
foreach bit 16 8 4 2 1
  let t = $cu + $bit
  set tu = "$&t"
  let t = $cd + $bit
  set td = "$&t"
  * set the trial codes on the bench sources (source low = enable high)
  foreach k 1 2 3 4 5
    let sp = $vh*(1 - (floor($tu/2^($k - 1)) - 2*floor($tu/2^$k)))
    let sn = $vh*(1 - (floor($td/2^($k - 1)) - 2*floor($td/2^$k)))
    alter VENP$k dc = $&sp
    alter VENN$k dc = $&sn
  end
  op
  let il = vil#branch
  let zu = (v(vdrv) - v(txp))/il
  let zd = v(txn)/il
  if zu >= 50
    set cu = $tu
  end
  if zd >= 50
    set cd = $td
  end
end
* the nearer of code and code + 1 (code 31 has no neighbour above)
foreach step 0 1
  let t = $cu + $step
  if t > 31
    let t = 31
  end
  set tu = "$&t"
  let t = $cd + $step
  if t > 31
    let t = 31
  end
  set td = "$&t"
  foreach k 1 2 3 4 5
    let sp = $vh*(1 - (floor($tu/2^($k - 1)) - 2*floor($tu/2^$k)))
    let sn = $vh*(1 - (floor($td/2^($k - 1)) - 2*floor($td/2^$k)))
    alter VENP$k dc = $&sp
    alter VENN$k dc = $&sn
  end
  op
  let il = vil#branch
  let e = abs((v(vdrv) - v(txp))/il - 50)
  set eu$step = "$&e"
  let e = abs(v(txn)/il - 50)
  set ed$step = "$&e"
end
if $cu < 31
  if $eu1 < $eu0
    let t = $cu + 1
    set cu = "$&t"
  end
end
if $cd < 31
  if $ed1 < $ed0
    let t = $cd + 1
    set cd = "$&t"
  end
end
echo "code_p = $cu"
echo "code_n = $cd"
* the codes found, then the data
foreach k 1 2 3 4 5
  let sp = $vh*(1 - (floor($cu/2^($k - 1)) - 2*floor($cu/2^$k)))
  let sn = $vh*(1 - (floor($cd/2^($k - 1)) - 2*floor($cd/2^$k)))
  alter VENP$k dc = $&sp
  alter VENN$k dc = $&sn
end
alter VDSH dc = 0
tran 1p $&tstop 0 20p
let ptot = -(v(vdd)*i(VDD) + v(vdda)*i(VDDA))
.endc
* the waves for the eye (eye.py interpolates between the simulator's points)
.include eye_out.inc
