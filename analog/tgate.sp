* tgate: transmission gate of the replica's comparator input select, IHP SG13G2.
* Ports: A B  the two sides (a replica tap and the select's P or N node, or P/N
*             and the comparator input INP/INN)
*        C    NMOS gate, high = on (from gate_drv Y)
*        CB   PMOS gate, C's complement (from gate_drv YB)
*        VDD VSS  bulks
* The path carries no DC current (it ends on the comparator's gates), so the
* gate's on-resistance only sets how fast the comparator's input follows the
* tap, and its off leakage from the unselected taps is the only DC error.
* The signals are 0.2-0.45 V (up to ~0.8 V on RREF at the lowest codes): the
* NMOS carries them; the PMOS (gate at 0 V) conducts only above ~0.5 V.
* Sizes: 2 um each. On, two in series (select, then swap) lie between a tap
* (37 ohm at RREF to 3.25 kohm at H2; T48 340 kohm) and the comparator's
* gates; the comparator's input follows a code step 63 -> 64 to 50 uV in
* 2.6-12.6 ns (replica bench, t_settle1_ns and t_settle2_ns at tt, ss_cold,
* ss_hot and ff_cold), against the 200 ns a comparison leaves. Off, the
* unselected gates' leakage moves the comparator's input difference by at most
* 0.02 uV at the crossing (sel_err1_uv, sel_err2_uv, the same four corners),
* nothing against the 0.3 mV the calibration budget gives comparator noise and
* swap residual (Heltra architecture, Budgets: calibration error).
* Junction areas: 0.34 um of diffusion each side (as/ad = w * 0.34u).
.subckt tgate A B C CB VDD VSS
XMN A C  B VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP A CB B VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends tgate
