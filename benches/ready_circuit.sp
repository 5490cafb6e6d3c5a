* ready_circuit: the readiness-window bench's circuit for its three runs (benches/ready.py).
* ready.py writes three decks, each from the sign-off header, the leaf cells (the
* leg array extracted from its layout), the parent cells (heltra_io, replica,
* regulator, tx_analog; their .include lines dropped), this file, a parameter
* line and a control file:
*   ready_find.sp  DC: VDDA swept with the logic held in readiness B (comparator
*                  on, PD_A on RREF at the mid code, sel 01), straight and
*                  swapped: the lowest VDDA from which both decisions are
*                  right, vdda_ready (the foot of the readiness window);
*   ready_tran.sp  a transient: VDDA ramps slowly through vdda_ready, RST_N is
*                  released as it passes it, the logic (Icarus in d_cosim)
*                  calibrates there, then VDDA goes on to its final level;
*   ready_dc.sp    DC, half of the cal bench's code sweeps at the final VDDA
*                  (tx_analog whole, benches/cal_outputs.sp after this file,
*                  the logic held at 0): the best pull-up and pull-down codes.
* As in the cal bench, the find and calibration runs leave out tx_analog's output
* path (its legs are off until CAL_DONE), and the sweep run holds every device of
* the other two in the same order before its own.
*
* Parameters (ready.py): vdda_dc, VDDA in the DC runs (swept in ready_find);
* vdda_rel, VDDA when RST_N is released at t_rst; slope, the slow ramp
* (V/s) until t_slow; then on to {vdda} in tr_on.
*
* Bench elements (outside the IP): supplies (VDDB feeds the bench's input
* inverters, so the IP's rails carry the IP alone), the 0.87 V reference
* through 1 kohm, the 10 uA IBIAS sink (an hv NMOS mirror), the 150 ohm
* reference resistor between VDRV and RREF, and the logic's input drivers:
* sources with 100 ps edges into inverters of kit devices. TX_EN is high from
* the start (the logic lets the main legs on only after CAL_DONE).

* ---- supplies: VDDA's slow ramp through the window's foot, then on ----
VDD  vdd  0 {vdd}
VDDA vdda 0 dc {vdda_dc} pwl(0 {vdda_rel - slope*t_rst} {t_slow} {vdda_rel + slope*(t_slow - t_rst)}
+ {t_slow + tr_on} {vdda})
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
* CAL_CLK 10 MHz; RST_N released at t_rst; TX_EN high
VCKS cks 0 pulse({vdd} 0 50n 100p 100p 49.9n 100n)
VRSS rss 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst + 100p} 0)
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
