* gate_drv: the replica's static gate driver, IHP SG13G2: a two-input NAND and
* an inverter. One cell drives every gate net of the replica: a leg group's
* gates and the input select's transmission gates.
* Ports: A B  VDD-level inputs (a code bit and an enable, or select bits; B at
*             VDD makes a buffer, Y = A, and an inverter, YB = !A)
*        Y    A & B, from the inverter: a pull-down group's gates (high = on),
*             a transmission gate's NMOS gate
*        YB   !(A & B), from the NAND: a pull-up group's gates (low = on), a
*             transmission gate's PMOS gate; it also drives the inverter
*        VDD VSS  1.2 V rail and ground (bulks)
* The gates are static while the replica settles: a code or select changes once
* a comparison, and the replica and comparator then have 200 ns before the
* decision is sampled (two CAL_CLK cycles, rtl/heltra_cal.sv). The largest load
* is a 16-leg group: ~0.3 pF of leg_pd gates on Y, or ~0.35 pF of leg_pu gates
* on YB (estimates from the gate areas), plus 20 fF of wire. The replica bench
* (benches/replica.sp) steps the code 63 -> 64 (all seven bits switch, a 16-leg
* group turns on and 15.75 legs off) and prints when the comparator's input
* difference stays within 50 uV of its end: t_settle1_ns 8.5, 9.4, 10.0, 2.6 and
* t_settle2_ns 12.6, 12.4, 12.2, 11.2 at tt, ss_cold, ss_hot and ff_cold, against
* the 200 ns. So the drivers stay near minimum size, for a small load on the
* logic's output buffers: ENB feeds 16 of these cells, 32 um of gate.
* Junction areas: 0.34 um of diffusion each side (as/ad = w * 0.34u,
* ps/pd = 2 (w + 0.34u)).
.subckt gate_drv A B Y YB VDD VSS
* NAND: 1 um NMOS in series (~0.5 um equivalent) pull a 16-leg pull-up group on
* in the settling time above; 1 um PMOS each, one alone turns it off
XMNA YB A ns VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB ns B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA YB A VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB YB B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* inverter: 1/2 um (PMOS twice for its mobility) drives a 16-leg pull-down group
* in the settling time above
XMIN Y YB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP Y YB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends gate_drv
