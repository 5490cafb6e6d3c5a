* replica: Heltra calibration replica (three copies of one array's legs,
* reference taps, input select for the comparator), IHP SG13G2.
* Ports: VDRV  driver rail (0.87 V)      VSS  ground      VDD  1.2 V logic rail
*        VREF  bench reference (0.87 V), for the readiness divider
*        RREF  bench reference resistor node (150 ohm to VDRV outside)
*        CD0..CD6  pull-down code, quarter legs (PD_A and PD_B), VDD level
*        CU0..CU6  pull-up code, quarter legs (PU_B), VDD level
*        ENA   PD_A on (step 1)     ENB  PU_B and PD_B on (step 2)
*        SEL0 SEL1 SWAP  comparator input select (below)
*        EN    readiness divider on (with the comparator)
*        INP INN  to the comparator
* Copies (the main array's own units, leg_pu.sp and leg_pd.sp):
*   PD_A  pull-down legs from RREF to VSS, code CD, enabled by ENA
*   PU_B  pull-up legs from VDRV to Y, code CU, enabled by ENB
*   PD_B  pull-down legs from Z to VSS, code CD, enabled by ENB
*   R_T = 100 ohm rppd from Y to Z (the far-end termination; step 2 does not
*   depend on its value, only the driven levels do)
* Code: a 7-bit count of quarter legs, legs = 16 + CODE/4. Bit 0 is a
* quarter-weight leg (one unit leg and three more unit rppd in series: the
* pull-down switch is ~5% of its leg, so the weight is 0.25 + 0.01; the pull-up
* switch ~20%, 0.29), bit 1 a half-weight
* leg (one more rppd), bits 2..6 groups of 1, 2, 4, 8, 16 unit legs; the 16
* base legs are on whenever the copy is enabled. The extra series rppd have the
* size of the rppd in leg_pd.sp / leg_pu.sp and must follow them.
* Taps: reference divider of 4 equal rppd VDRV-Q1-H2-Q3-VSS (VDRV/4, VDRV/2);
* averager of 2 equal rppd Y-M-Z. Units 6 um x 75 um (3.25 kohm): ratio sigma
* <= 0.07% (DR7). Readiness divider from VREF: 13 + 12 rhigh units (T48 =
* 0.48 VREF), on only while EN is high (1.36 Mohm: 0.64 uA from VREF).
* Comparator inputs (P, N), then SWAP exchanges them:
*   SEL 00 readiness A:  P = H2 (VDRV/2), N = Q1 (VDRV/4)
*   SEL 01 readiness B:  P = H2,          N = T48 (0.48 VREF)
*   SEL 10 step 1:       P = RREF,        N = Q1
*   SEL 11 step 2:       P = H2,          N = M
* Gate drivers: static lv CMOS from the VDD-level bits; PD gates = bit & enable
* (NAND + inverter), PU gates = NAND(bit, ENB) (low = on).
.include leg_pu.sp
.include leg_pd.sp
.subckt replica VDRV VSS VDD VREF RREF CD0 CD1 CD2 CD3 CD4 CD5 CD6 CU0 CU1 CU2 CU3 CU4 CU5 CU6 ENA ENB SEL0 SEL1 SWAP EN INP INN

* ---------------- gate drivers ----------------
* base gates: ENA -> GA_B (buffer), ENB -> GB_B (buffer), ENB -> GP_B (inverted)
XMENAIN ENA_N ENA VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMENAIP ENA_N ENA VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGABN GA_B ENA_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGABP GA_B ENA_N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMENBIN ENB_N ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMENBIP ENB_N ENB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGBBN GB_B ENB_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGBBP GB_B ENB_N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGPBN GP_B ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGPBP GP_B ENB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 0: PD_A gate GA0 = CD0 & ENA, PD_B gate GB0 = CD0 & ENB, PU_B gate GP0 = !(CU0 & ENB)
XMNA0N1 GA0_N CD0 na0_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA0N2 na0_s ENA VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA0P1 GA0_N CD0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA0P2 GA0_N ENA VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGA0N GA0 GA0_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGA0P GA0 GA0_N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB0N1 GB0_N CD0 nb0_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB0N2 nb0_s ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB0P1 GB0_N CD0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB0P2 GB0_N ENB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGB0N GB0 GB0_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGB0P GB0 GB0_N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP0N1 GP0 CU0 np0_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNP0N2 np0_s ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNP0P1 GP0 CU0 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP0P2 GP0 ENB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 1: PD_A gate GA1 = CD1 & ENA, PD_B gate GB1 = CD1 & ENB, PU_B gate GP1 = !(CU1 & ENB)
XMNA1N1 GA1_N CD1 na1_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA1N2 na1_s ENA VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA1P1 GA1_N CD1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA1P2 GA1_N ENA VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGA1N GA1 GA1_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGA1P GA1 GA1_N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB1N1 GB1_N CD1 nb1_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB1N2 nb1_s ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB1P1 GB1_N CD1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB1P2 GB1_N ENB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGB1N GB1 GB1_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGB1P GB1 GB1_N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP1N1 GP1 CU1 np1_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNP1N2 np1_s ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNP1P1 GP1 CU1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP1P2 GP1 ENB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 2: PD_A gate GA2 = CD2 & ENA, PD_B gate GB2 = CD2 & ENB, PU_B gate GP2 = !(CU2 & ENB)
XMNA2N1 GA2_N CD2 na2_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA2N2 na2_s ENA VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA2P1 GA2_N CD2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA2P2 GA2_N ENA VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGA2N GA2 GA2_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGA2P GA2 GA2_N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB2N1 GB2_N CD2 nb2_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB2N2 nb2_s ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB2P1 GB2_N CD2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB2P2 GB2_N ENB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGB2N GB2 GB2_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGB2P GB2 GB2_N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP2N1 GP2 CU2 np2_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNP2N2 np2_s ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNP2P1 GP2 CU2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP2P2 GP2 ENB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 3: PD_A gate GA3 = CD3 & ENA, PD_B gate GB3 = CD3 & ENB, PU_B gate GP3 = !(CU3 & ENB)
XMNA3N1 GA3_N CD3 na3_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA3N2 na3_s ENA VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA3P1 GA3_N CD3 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA3P2 GA3_N ENA VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGA3N GA3 GA3_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGA3P GA3 GA3_N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB3N1 GB3_N CD3 nb3_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB3N2 nb3_s ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB3P1 GB3_N CD3 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB3P2 GB3_N ENB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGB3N GB3 GB3_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGB3P GB3 GB3_N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP3N1 GP3 CU3 np3_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNP3N2 np3_s ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNP3P1 GP3 CU3 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP3P2 GP3 ENB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 4: PD_A gate GA4 = CD4 & ENA, PD_B gate GB4 = CD4 & ENB, PU_B gate GP4 = !(CU4 & ENB)
XMNA4N1 GA4_N CD4 na4_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA4N2 na4_s ENA VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA4P1 GA4_N CD4 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA4P2 GA4_N ENA VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGA4N GA4 GA4_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGA4P GA4 GA4_N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB4N1 GB4_N CD4 nb4_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB4N2 nb4_s ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB4P1 GB4_N CD4 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB4P2 GB4_N ENB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGB4N GB4 GB4_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGB4P GB4 GB4_N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP4N1 GP4 CU4 np4_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNP4N2 np4_s ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNP4P1 GP4 CU4 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP4P2 GP4 ENB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 5: PD_A gate GA5 = CD5 & ENA, PD_B gate GB5 = CD5 & ENB, PU_B gate GP5 = !(CU5 & ENB)
XMNA5N1 GA5_N CD5 na5_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA5N2 na5_s ENA VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA5P1 GA5_N CD5 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA5P2 GA5_N ENA VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGA5N GA5 GA5_N VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGA5P GA5 GA5_N VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB5N1 GB5_N CD5 nb5_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB5N2 nb5_s ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB5P1 GB5_N CD5 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB5P2 GB5_N ENB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGB5N GB5 GB5_N VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGB5P GB5 GB5_N VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNP5N1 GP5 CU5 np5_s VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP5N2 np5_s ENB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP5P1 GP5 CU5 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNP5P2 GP5 ENB VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* bit 6: PD_A gate GA6 = CD6 & ENA, PD_B gate GB6 = CD6 & ENB, PU_B gate GP6 = !(CU6 & ENB)
XMNA6N1 GA6_N CD6 na6_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA6N2 na6_s ENA VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA6P1 GA6_N CD6 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA6P2 GA6_N ENA VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGA6N GA6 GA6_N VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGA6P GA6 GA6_N VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB6N1 GB6_N CD6 nb6_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB6N2 nb6_s ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB6P1 GB6_N CD6 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB6P2 GB6_N ENB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGB6N GB6 GB6_N VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGB6P GB6 GB6_N VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNP6N1 GP6 CU6 np6_s VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP6N2 np6_s ENB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP6P1 GP6 CU6 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNP6P2 GP6 ENB VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ---------------- PDA ----------------
* base: 16 legs
XPDA_B00 VSS GA_B RREF leg_pd
XPDA_B01 VSS GA_B RREF leg_pd
XPDA_B02 VSS GA_B RREF leg_pd
XPDA_B03 VSS GA_B RREF leg_pd
XPDA_B04 VSS GA_B RREF leg_pd
XPDA_B05 VSS GA_B RREF leg_pd
XPDA_B06 VSS GA_B RREF leg_pd
XPDA_B07 VSS GA_B RREF leg_pd
XPDA_B08 VSS GA_B RREF leg_pd
XPDA_B09 VSS GA_B RREF leg_pd
XPDA_B10 VSS GA_B RREF leg_pd
XPDA_B11 VSS GA_B RREF leg_pd
XPDA_B12 VSS GA_B RREF leg_pd
XPDA_B13 VSS GA_B RREF leg_pd
XPDA_B14 VSS GA_B RREF leg_pd
XPDA_B15 VSS GA_B RREF leg_pd
* bit 0: quarter leg, one unit and three more rppd in series
XPDA_Q VSS GA0 pda_q1 leg_pd
XRPDA_Q1 pda_q1 pda_q2 VSS rppd w=2u l=12.2u
XRPDA_Q2 pda_q2 pda_q3 VSS rppd w=2u l=12.2u
XRPDA_Q3 pda_q3 RREF VSS rppd w=2u l=12.2u
* bit 1: half leg, one unit and one more rppd in series
XPDA_H VSS GA1 pda_h1 leg_pd
XRPDA_H1 pda_h1 RREF VSS rppd w=2u l=12.2u
* bit 2: 1 leg
XPDA_2_00 VSS GA2 RREF leg_pd
* bit 3: 2 legs
XPDA_3_00 VSS GA3 RREF leg_pd
XPDA_3_01 VSS GA3 RREF leg_pd
* bit 4: 4 legs
XPDA_4_00 VSS GA4 RREF leg_pd
XPDA_4_01 VSS GA4 RREF leg_pd
XPDA_4_02 VSS GA4 RREF leg_pd
XPDA_4_03 VSS GA4 RREF leg_pd
* bit 5: 8 legs
XPDA_5_00 VSS GA5 RREF leg_pd
XPDA_5_01 VSS GA5 RREF leg_pd
XPDA_5_02 VSS GA5 RREF leg_pd
XPDA_5_03 VSS GA5 RREF leg_pd
XPDA_5_04 VSS GA5 RREF leg_pd
XPDA_5_05 VSS GA5 RREF leg_pd
XPDA_5_06 VSS GA5 RREF leg_pd
XPDA_5_07 VSS GA5 RREF leg_pd
* bit 6: 16 legs
XPDA_6_00 VSS GA6 RREF leg_pd
XPDA_6_01 VSS GA6 RREF leg_pd
XPDA_6_02 VSS GA6 RREF leg_pd
XPDA_6_03 VSS GA6 RREF leg_pd
XPDA_6_04 VSS GA6 RREF leg_pd
XPDA_6_05 VSS GA6 RREF leg_pd
XPDA_6_06 VSS GA6 RREF leg_pd
XPDA_6_07 VSS GA6 RREF leg_pd
XPDA_6_08 VSS GA6 RREF leg_pd
XPDA_6_09 VSS GA6 RREF leg_pd
XPDA_6_10 VSS GA6 RREF leg_pd
XPDA_6_11 VSS GA6 RREF leg_pd
XPDA_6_12 VSS GA6 RREF leg_pd
XPDA_6_13 VSS GA6 RREF leg_pd
XPDA_6_14 VSS GA6 RREF leg_pd
XPDA_6_15 VSS GA6 RREF leg_pd
XCPDA_G GA6 VSS cparasitic c=20f
XCPDA_B GA_B VSS cparasitic c=20f
* ---------------- PUB ----------------
* base: 16 legs
XPUB_B00 VDRV VSS GP_B Y leg_pu
XPUB_B01 VDRV VSS GP_B Y leg_pu
XPUB_B02 VDRV VSS GP_B Y leg_pu
XPUB_B03 VDRV VSS GP_B Y leg_pu
XPUB_B04 VDRV VSS GP_B Y leg_pu
XPUB_B05 VDRV VSS GP_B Y leg_pu
XPUB_B06 VDRV VSS GP_B Y leg_pu
XPUB_B07 VDRV VSS GP_B Y leg_pu
XPUB_B08 VDRV VSS GP_B Y leg_pu
XPUB_B09 VDRV VSS GP_B Y leg_pu
XPUB_B10 VDRV VSS GP_B Y leg_pu
XPUB_B11 VDRV VSS GP_B Y leg_pu
XPUB_B12 VDRV VSS GP_B Y leg_pu
XPUB_B13 VDRV VSS GP_B Y leg_pu
XPUB_B14 VDRV VSS GP_B Y leg_pu
XPUB_B15 VDRV VSS GP_B Y leg_pu
* bit 0: quarter leg, one unit and three more rppd in series
XPUB_Q VDRV VSS GP0 pub_q1 leg_pu
XRPUB_Q1 pub_q1 pub_q2 VSS rppd w=2u l=10.2u
XRPUB_Q2 pub_q2 pub_q3 VSS rppd w=2u l=10.2u
XRPUB_Q3 pub_q3 Y VSS rppd w=2u l=10.2u
* bit 1: half leg, one unit and one more rppd in series
XPUB_H VDRV VSS GP1 pub_h1 leg_pu
XRPUB_H1 pub_h1 Y VSS rppd w=2u l=10.2u
* bit 2: 1 leg
XPUB_2_00 VDRV VSS GP2 Y leg_pu
* bit 3: 2 legs
XPUB_3_00 VDRV VSS GP3 Y leg_pu
XPUB_3_01 VDRV VSS GP3 Y leg_pu
* bit 4: 4 legs
XPUB_4_00 VDRV VSS GP4 Y leg_pu
XPUB_4_01 VDRV VSS GP4 Y leg_pu
XPUB_4_02 VDRV VSS GP4 Y leg_pu
XPUB_4_03 VDRV VSS GP4 Y leg_pu
* bit 5: 8 legs
XPUB_5_00 VDRV VSS GP5 Y leg_pu
XPUB_5_01 VDRV VSS GP5 Y leg_pu
XPUB_5_02 VDRV VSS GP5 Y leg_pu
XPUB_5_03 VDRV VSS GP5 Y leg_pu
XPUB_5_04 VDRV VSS GP5 Y leg_pu
XPUB_5_05 VDRV VSS GP5 Y leg_pu
XPUB_5_06 VDRV VSS GP5 Y leg_pu
XPUB_5_07 VDRV VSS GP5 Y leg_pu
* bit 6: 16 legs
XPUB_6_00 VDRV VSS GP6 Y leg_pu
XPUB_6_01 VDRV VSS GP6 Y leg_pu
XPUB_6_02 VDRV VSS GP6 Y leg_pu
XPUB_6_03 VDRV VSS GP6 Y leg_pu
XPUB_6_04 VDRV VSS GP6 Y leg_pu
XPUB_6_05 VDRV VSS GP6 Y leg_pu
XPUB_6_06 VDRV VSS GP6 Y leg_pu
XPUB_6_07 VDRV VSS GP6 Y leg_pu
XPUB_6_08 VDRV VSS GP6 Y leg_pu
XPUB_6_09 VDRV VSS GP6 Y leg_pu
XPUB_6_10 VDRV VSS GP6 Y leg_pu
XPUB_6_11 VDRV VSS GP6 Y leg_pu
XPUB_6_12 VDRV VSS GP6 Y leg_pu
XPUB_6_13 VDRV VSS GP6 Y leg_pu
XPUB_6_14 VDRV VSS GP6 Y leg_pu
XPUB_6_15 VDRV VSS GP6 Y leg_pu
XCPUB_G GP6 VSS cparasitic c=20f
XCPUB_B GP_B VSS cparasitic c=20f
* ---------------- PDB ----------------
* base: 16 legs
XPDB_B00 VSS GB_B Z leg_pd
XPDB_B01 VSS GB_B Z leg_pd
XPDB_B02 VSS GB_B Z leg_pd
XPDB_B03 VSS GB_B Z leg_pd
XPDB_B04 VSS GB_B Z leg_pd
XPDB_B05 VSS GB_B Z leg_pd
XPDB_B06 VSS GB_B Z leg_pd
XPDB_B07 VSS GB_B Z leg_pd
XPDB_B08 VSS GB_B Z leg_pd
XPDB_B09 VSS GB_B Z leg_pd
XPDB_B10 VSS GB_B Z leg_pd
XPDB_B11 VSS GB_B Z leg_pd
XPDB_B12 VSS GB_B Z leg_pd
XPDB_B13 VSS GB_B Z leg_pd
XPDB_B14 VSS GB_B Z leg_pd
XPDB_B15 VSS GB_B Z leg_pd
* bit 0: quarter leg, one unit and three more rppd in series
XPDB_Q VSS GB0 pdb_q1 leg_pd
XRPDB_Q1 pdb_q1 pdb_q2 VSS rppd w=2u l=12.2u
XRPDB_Q2 pdb_q2 pdb_q3 VSS rppd w=2u l=12.2u
XRPDB_Q3 pdb_q3 Z VSS rppd w=2u l=12.2u
* bit 1: half leg, one unit and one more rppd in series
XPDB_H VSS GB1 pdb_h1 leg_pd
XRPDB_H1 pdb_h1 Z VSS rppd w=2u l=12.2u
* bit 2: 1 leg
XPDB_2_00 VSS GB2 Z leg_pd
* bit 3: 2 legs
XPDB_3_00 VSS GB3 Z leg_pd
XPDB_3_01 VSS GB3 Z leg_pd
* bit 4: 4 legs
XPDB_4_00 VSS GB4 Z leg_pd
XPDB_4_01 VSS GB4 Z leg_pd
XPDB_4_02 VSS GB4 Z leg_pd
XPDB_4_03 VSS GB4 Z leg_pd
* bit 5: 8 legs
XPDB_5_00 VSS GB5 Z leg_pd
XPDB_5_01 VSS GB5 Z leg_pd
XPDB_5_02 VSS GB5 Z leg_pd
XPDB_5_03 VSS GB5 Z leg_pd
XPDB_5_04 VSS GB5 Z leg_pd
XPDB_5_05 VSS GB5 Z leg_pd
XPDB_5_06 VSS GB5 Z leg_pd
XPDB_5_07 VSS GB5 Z leg_pd
* bit 6: 16 legs
XPDB_6_00 VSS GB6 Z leg_pd
XPDB_6_01 VSS GB6 Z leg_pd
XPDB_6_02 VSS GB6 Z leg_pd
XPDB_6_03 VSS GB6 Z leg_pd
XPDB_6_04 VSS GB6 Z leg_pd
XPDB_6_05 VSS GB6 Z leg_pd
XPDB_6_06 VSS GB6 Z leg_pd
XPDB_6_07 VSS GB6 Z leg_pd
XPDB_6_08 VSS GB6 Z leg_pd
XPDB_6_09 VSS GB6 Z leg_pd
XPDB_6_10 VSS GB6 Z leg_pd
XPDB_6_11 VSS GB6 Z leg_pd
XPDB_6_12 VSS GB6 Z leg_pd
XPDB_6_13 VSS GB6 Z leg_pd
XPDB_6_14 VSS GB6 Z leg_pd
XPDB_6_15 VSS GB6 Z leg_pd
XCPDB_G GB6 VSS cparasitic c=20f
XCPDB_B GB_B VSS cparasitic c=20f
* ---------------- termination, averager, taps ----------------
* R_T: 100 ohm, w 10 um (1.2 squares of rppd less the contact heads)
XRT Y Z VSS rppd w=10u l=3.5u
* averager: Y-M-Z, 2 x 3.25 kohm (6.5 kohm across R_T: 1.5% of its current)
XRAV1 Y M VSS rppd w=6u l=75u
XRAV2 M Z VSS rppd w=6u l=75u
* reference divider: VDRV-Q3-H2-Q1-VSS, 4 x 3.25 kohm, 67 uA
XRD1 VDRV Q3 VSS rppd w=6u l=75u
XRD2 Q3 H2 VSS rppd w=6u l=75u
XRD3 H2 Q1 VSS rppd w=6u l=75u
XRD4 Q1 VSS VSS rppd w=6u l=75u
* readiness divider from VREF: 13 + 12 rhigh units (w 0.5 um, l 20 um, ~54 kohm
* each), T48 = 12/25 VREF = 0.48 VREF; Thevenin ~340 kohm: ~35 ns with the
* comparator's input; switched at the bottom by EN (the switch's ~3 kohm is
* 0.2% of the lower leg, 0.1% on the ratio)
XRV00 VREF t1 VSS rhigh w=0.5u l=20u
XRV01 t1 t2 VSS rhigh w=0.5u l=20u
XRV02 t2 t3 VSS rhigh w=0.5u l=20u
XRV03 t3 t4 VSS rhigh w=0.5u l=20u
XRV04 t4 t5 VSS rhigh w=0.5u l=20u
XRV05 t5 t6 VSS rhigh w=0.5u l=20u
XRV06 t6 t7 VSS rhigh w=0.5u l=20u
XRV07 t7 t8 VSS rhigh w=0.5u l=20u
XRV08 t8 t9 VSS rhigh w=0.5u l=20u
XRV09 t9 t10 VSS rhigh w=0.5u l=20u
XRV10 t10 t11 VSS rhigh w=0.5u l=20u
XRV11 t11 t12 VSS rhigh w=0.5u l=20u
XRV12 t12 T48 VSS rhigh w=0.5u l=20u
XRV13 T48 b1 VSS rhigh w=0.5u l=20u
XRV14 b1 b2 VSS rhigh w=0.5u l=20u
XRV15 b2 b3 VSS rhigh w=0.5u l=20u
XRV16 b3 b4 VSS rhigh w=0.5u l=20u
XRV17 b4 b5 VSS rhigh w=0.5u l=20u
XRV18 b5 b6 VSS rhigh w=0.5u l=20u
XRV19 b6 b7 VSS rhigh w=0.5u l=20u
XRV20 b7 b8 VSS rhigh w=0.5u l=20u
XRV21 b8 b9 VSS rhigh w=0.5u l=20u
XRV22 b9 b10 VSS rhigh w=0.5u l=20u
XRV23 b10 b11 VSS rhigh w=0.5u l=20u
XRV24 b11 vb_sw VSS rhigh w=0.5u l=20u
XMVSW vb_sw EN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ---------------- input select ----------------
* decode: S10 = SEL1 & !SEL0 (P = RREF, else H2); N = Q1 if !SEL0, T48 if SEL 01, M if SEL 11
XMS0IN SEL0_N SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS0IP SEL0_N SEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1IN SEL1_N SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS1IP SEL1_N SEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSWIN SWAP_N SWAP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSWIP SWAP_N SWAP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD10N1 S10_N SEL1 d10_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD10N2 d10_s SEL0_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD10P1 S10_N SEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD10P2 S10_N SEL0_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD10IN S10 S10_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD10IP S10 S10_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD01N1 S01_N SEL1_N d01_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD01N2 d01_s SEL0 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD01P1 S01_N SEL1_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD01P2 S01_N SEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD01IN S01 S01_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD01IP S01 S01_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD11N1 S11_N SEL1 d11_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD11N2 d11_s SEL0 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD11P1 S11_N SEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD11P2 S11_N SEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD11IN S11 S11_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD11IP S11 S11_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* P mux
XMTPRN RREF S10 P VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTPRP RREF S10_N P VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTPHN H2 S10_N P VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTPHP H2 S10 P VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* N mux
XMTNQN Q1 SEL0_N N VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTNQP Q1 SEL0 N VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTNTN T48 S01 N VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTNTP T48 S01_N N VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTNMN M S11 N VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTNMP M S11_N N VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* swap
XMTSPPN P SWAP_N INP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTSPPP P SWAP INP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTSNNN N SWAP_N INN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTSNNP N SWAP INN VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTSPNN P SWAP INN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTSPNP P SWAP_N INN VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTSNPN N SWAP INP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTSNPP N SWAP_N INP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* wire loads
XCVD VDRV VSS cparasitic c=50f
XCRR RREF VSS cparasitic c=30f
XCY  Y VSS cparasitic c=30f
XCZ  Z VSS cparasitic c=30f
XCP  P VSS cparasitic c=5f
XCN  N VSS cparasitic c=5f
XCIP INP VSS cparasitic c=10f
XCIN INN VSS cparasitic c=10f
.ends replica
