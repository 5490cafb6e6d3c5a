Heltra at 8 Gb/s: codes from a DC search, then PRBS7 into 100 ohm and 0.5 pF per pad (stretch row)
* tx_analog on transistors without the calibration logic (architecture, DR9: only
* cal and top run the calibration): the main enables come from bench levels
* through kit-device inverters; the bench finds the codes nearest 50 ohm by the
* benches' DC search (benches/code_search.inc) with DIN held high, then sends 16
* warm-up bits, one PRBS7 period and a static tail at 8 Gb/s
* (benches/generated/din_8g.inc, made by tools/prbs.py). The post script
* benches/eye.py prints eye_ratio (the stretch row), bit_errors and power_mw.
* The replica and the comparator are off (their control inputs low), as after
* calibration.
.include ../analog/tx_analog.sp
* the extracted leg array's simulator option (its reason in the file)
.include rshunt.inc
.include vdrv_nom.inc
* reltol 1e-3 (ngspice's default) in place of the project's 1e-4 for this long
* transient, as in benches/tx_bench.inc
.option reltol=1e-3
.include generated/din_8g.inc
.csparam ui={ui} tdata={tdata} nwarm={nwarm} nprbs={nprbs} ntail={ntail} tstop={tstop}

* supplies and references (bench)
VDD  vdd  0 {vdd}
VDDA vdda 0 {vdda}
VDDB vddb 0 {vdd}
VR   vr 0 {vdrv_nom}
RVR  vr vref 1k
IREF 0 nref 10u
XMR  nref nref 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI  ibias nref 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
RREF vdrv rref 150

* line: 100 ohm differential termination (VIL reads its current), 0.5 pF per pad
VIL  txp tl 0
RT   tl txn 100
CPP  txp 0 0.5p
CPN  txn 0 0.5p

* DIN: the PRBS7 source, plus a bench offset VDSH that the search uses to
* hold DIN high (VDSH = -vdd) or low (0); 0 during the transient
VDSH dinx dinsrc 0
XDN din dinx 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=8.68u pd=4.38u
XDP din dinx vddb vddb sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* main enables: bench levels into kit-device inverters (source high = enable low)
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
op
let vhv = v(vdd)
set vh = "$&vhv"
* DIN high for the search
alter VDSH dc = -$vh
* the enables' bench sources: level low = group enabled
set cs_su = VENP
set cs_sd = VENN
set cs_u1 = 0
set cs_u0 = $vh
set cs_d1 = 0
set cs_d0 = $vh
.endc
.include code_search.inc
.control
echo "code_p = $cs_pu"
echo "code_n = $cs_pd"
* the search leaves the sources at the codes found; then the data
alter VDSH dc = 0
tran 1p $&tstop 0 20p
let ptot = -(v(vdd)*i(VDD) + v(vdda)*i(VDDA))
.endc
* the waves for the eye (eye.py interpolates between the simulator's points)
.include eye_out.inc
