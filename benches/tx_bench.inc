* The bench around heltra_tx, shared by the whole-circuit decks (top, startup):
* the including deck sets the parameters below and defines the DIN source
* VDINSRC on node dinsrc (inverted: an inverter follows).
*   vdd0, t_vdd, tr_vdd   VDD from vdd0, ramp start and duration (up from the
*                         start: vdd0 = {vdd}, a ramp of 1 ps at 1 ps)
*   vdda0, t_vdda, tr_vdda, vdda1, t_vdda2, tr_vdda2
*                         VDDA from vdda0, a first ramp to vdda1, a hold, then a
*                         second ramp to vdda_end (a slow ramp's level held while
*                         the logic tries to calibrate, then the rest)
*   vdda_end          VDDA's final level: {vdda} as set below, unless the
*                     including deck sets it again after this file (ngspice 45
*                     keeps a parameter's last definition); the start-up decks
*                     take VDDA to 3.6 V, the top of its range, for the ratings
*   tr_clk            CAL_CLK's source edges: 100 ps as set below, unless the
*                     including deck sets it again after this file
*   t_clk             first CAL_CLK edge (the clock may start any time before RST_N
*                     is released; a late start saves simulation time)
*   t_rst             RST_N release
*   t_txen            TX_EN rise (the logic lets the outputs on only once CAL_DONE is high)
*
* Bench elements (outside the IP): the supplies, the 0.87 V reference (vdrv_nom,
* benches/vdrv_nom.inc) through 1 kohm, the 10 uA IBIAS sink (an hv NMOS mirror that
* stops sinking without VDDA), the 150 ohm reference resistor, the 100 ohm
* differential termination and 0.5 pF per pad, and the input drivers: sources with
* real edges into inverters of kit devices on their own bench supply VDDB (which
* follows VDD, as the serializer's logic does), so that the IP's power (VDD and
* VDDA) excludes them.
* The d_cosim model of the calibration logic: built by make logic, linked into
* the run folder before the first analysis by the deck (ngspice lowers the case
* of a sim_args path).
* Simulator tolerances of the whole-circuit transients: reltol 1e-3 (ngspice's
* default) in place of the project's 1e-4, and the XSPICE truncation tolerance
* back at 7 (ngspice lowers it to 1 when 'A' devices are present). On the first
* 2 us of calibration at tt this cut the run time from 150 s to ~100 s each; the
* top bench's figures at both settings are in the README. The truncation
* tolerance and the integration method are set by each including deck (top: gear
* at 7; the start-up decks: damped trapezoidal at 7, benches/startup_late.sp says why)
.option reltol=1e-3
* the extracted leg array's simulator option (why: benches/rshunt.inc)
.include rshunt.inc
.include ../analog/heltra_tx.sp
.model heltra_logic d_cosim simulation="ivlng" sim_args=["heltra_logic.vvp"] delay=200p

* ---- supplies ----
.param vdda_end={vdda}
VDD  vdd  0 pwl(0 {vdd0} {t_vdd} {vdd0} {t_vdd+tr_vdd} {vdd})
VDDA vdda 0 pwl(0 {vdda0} {t_vdda} {vdda0} {t_vdda+tr_vdda} {vdda1} {t_vdda2} {vdda1} {t_vdda2+tr_vdda2} {vdda_end})
VDDB vddb 0 pwl(0 {vdd0} {t_vdd} {vdd0} {t_vdd+tr_vdd} {vdd})

* ---- references ----
.include vdrv_nom.inc
VR   vr 0 {vdrv_nom}
RVR  vr vref 1k
IREF 0 nref 10u
XMR  nref nref 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI  ibias nref 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* reference resistor, 150 ohm 0.1 %, off chip
RREF vdrv rref 150

* ---- line: 100 ohm differential termination, 0.5 pF pad load on each output ----
RT   txp txn 100
CPP  txp 0 0.5p
CPN  txn 0 0.5p

* ---- input drivers: kit-device inverters from the sources ----
* DIN: 4/8 um inverter, ~25 ps edges into the splitter
XDN din dinsrc 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=8.68u pd=4.38u
XDP din dinsrc vddb vddb sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* CAL_CLK 10 MHz, RST_N and TX_EN: inverted sources (high = the pin low)
.param tr_clk=100p
VCKS cks 0 pulse({vdd} 0 {t_clk} {tr_clk} {tr_clk} 50n 100n)
VRSS rss 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+100p} 0)
VTES tes 0 pwl(0 {vdd} {t_txen} {vdd} {t_txen+100p} 0)
XCKN calclk cks 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCKP calclk cks vddb vddb sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRSN rstn rss 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRSP rstn rss vddb vddb sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTEN txen tes 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTEP txen tes vddb vddb sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- the IP ----
XTX vdd 0 vdda vref ibias vdrv rref din txp txn calclk rstn txen caldone calerr heltra_tx
