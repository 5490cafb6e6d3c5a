* cal_circuit: the cal bench's circuit for both of its runs (benches/cal.py).
* cal.py writes two decks, each from the sign-off header, the leaf cells (the
* leg array extracted from its layout), the parent cells (heltra_io, replica,
* regulator, tx_analog; their .include lines dropped), this file and a control file:
*   cal_tran.sp  the calibration: a transient from RST_N low to CAL_DONE with
*                the logic in d_cosim. In tx_analog cal.py leaves out the
*                output path (splitter, both predrivers, both leg arrays and
*                their wire loads): its legs are off while the logic
*                calibrates, and it would double the transient's cost;
*   cal_dc.sp    the sweeps: DC operating points. tx_analog whole, with the
*                output path moved to the end of its subcircuit, and
*                benches/cal_outputs.sp (termination, data and enable drivers)
*                after this file; the logic's 44 outputs held at 0 by one
*                d_pulldown each in place of the d_cosim instance (d_cosim runs
*                only once a ngspice run).
* So the sweep deck holds every device of the calibration deck, in the same
* order, before any device of its own: the kit draws each device's mismatch
* as its instance is expanded, so one seed gives both runs the same sample of
* every device they share (cal.py compares the rail and two divider taps).
*
* The IP: heltra_io (the logic, its receivers, bridges and buffers) drives
* tx_analog's replica and comparator controls, and reads CMP. The main enables
* ENP0..5 / ENN0..5 come from bench drivers (cal_outputs.sp), not from the
* logic, so that the sweeps can set every code; the logic's own enable outputs
* end on the nets lenp*/lenn* (10 fF wire load each, in heltra_io). TX_EN is
* high from the start: it gates only those outputs, which the logic raises
* one CAL_CLK cycle after CAL_DONE; the calibration run stops there.
*
* Bench elements (outside the IP): supplies (VDDB feeds the bench's input
* inverters, so the IP's rails carry the IP alone), the 0.87 V reference
* (vdrv_nom from benches/vdrv_nom.inc, which cal.py includes) through 1 kohm,
* the 10 uA IBIAS sink (bench current into an hv NMOS mirror, as in
* benches/psrr.sp), the 150 ohm reference resistor between VDRV and RREF, and
* the logic's input drivers: sources into inverters of kit devices.

* ---- supplies ----
VDD  vdd  0 {vdd}
VDDA vdda 0 {vdda}
VDDB vddb 0 {vdd}

* ---- reference and bias current ----
VR   vr 0 {vdrv_nom}
RVR  vr vref 1k
IREF 0 nref 10u
XMR  nref nref 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI  ibias nref 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* reference resistor, 150 ohm 0.1 %, off chip
RREF vdrv rref 150

* ---- logic inputs: inverted sources into kit inverters (1/2 um, a pin driver) ----
* CAL_CLK 10 MHz, 100 ps edges; RST_N released at 0.5 us (the rail is settled
* from the operating point; the logic's readiness step checks it anyway);
* TX_EN high. In the DC run each source sits at its initial value (RST_N low;
* the held logic reads none of them).
VCKS cks 0 pulse({vdd} 0 50n 100p 100p 49.9n 100n)
VRSS rss 0 pwl(0 {vdd} 500n {vdd} 500.1n 0)
VTES tes 0 0
XCKN calclk cks 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCKP calclk cks vddb vddb sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRSN rstn rss 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRSP rstn rss vddb vddb sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTEN txen tes 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTEP txen tes vddb vddb sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- the IP: the logic's boundary and the transistors ----
XL vdd 0 calclk rstn txen cmp
+ caldone calerr ena enb sel1 sel0 swap cmpen cd6 cd5 cd4 cd3 cd2 cd1 cd0 cu6 cu5 cu4 cu3 cu2 cu1 cu0
+ lenp5 lenp4 lenp3 lenp2 lenp1 lenp0 lenn5 lenn4 lenn3 lenn2 lenn1 lenn0
+ code_p4 code_p3 code_p2 code_p1 code_p0 code_n4 code_n3 code_n2 code_n1 code_n0 heltra_io
XA vdd 0 vdda vref ibias vdrv rref din txp txn
+ enp0 enp1 enp2 enp3 enp4 enp5 enn0 enn1 enn2 enn3 enn4 enn5
+ cd0 cd1 cd2 cd3 cd4 cd5 cd6 cu0 cu1 cu2 cu3 cu4 cu5 cu6
+ ena enb sel0 sel1 swap cmpen cmp tx_analog
