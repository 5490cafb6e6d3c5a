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
* Gate drivers: one leaf cell, gate_drv.sp (a NAND and an inverter), for every
* gate net: PD gates = bit & enable (its inverter output), PU gates =
* NAND(bit, ENB) (its NAND output, low = on), and the select decode. The input
* select is nine transmission gates, tgate.sp.
.include leg_pu.sp
.include leg_pd.sp
.include gate_drv.sp
.include tgate.sp
.subckt replica VDRV VSS VDD VREF RREF CD0 CD1 CD2 CD3 CD4 CD5 CD6 CU0 CU1 CU2 CU3 CU4 CU5 CU6 ENA ENB SEL0 SEL1 SWAP EN INP INN

* ---------------- gate drivers ----------------
* one gate_drv each (Y = A & B, YB = !(A & B)); unused outputs stay open
* base gates: GA_B = ENA, GB_B = ENB (Y), GP_B = !ENB (YB); B at VDD
XGA_B ENA VDD GA_B ga_b_n VDD VSS gate_drv
XGB_B ENB VDD GB_B gb_b_n VDD VSS gate_drv
XGP_B ENB VDD gp_b_p GP_B VDD VSS gate_drv
* bit 0: PD_A gate GA0 = CD0 & ENA, PD_B gate GB0 = CD0 & ENB, PU_B gate GP0 = !(CU0 & ENB)
XGA0 CD0 ENA GA0 ga0_n VDD VSS gate_drv
XGB0 CD0 ENB GB0 gb0_n VDD VSS gate_drv
XGP0 CU0 ENB gp0_p GP0 VDD VSS gate_drv
* bit 1: PD_A gate GA1 = CD1 & ENA, PD_B gate GB1 = CD1 & ENB, PU_B gate GP1 = !(CU1 & ENB)
XGA1 CD1 ENA GA1 ga1_n VDD VSS gate_drv
XGB1 CD1 ENB GB1 gb1_n VDD VSS gate_drv
XGP1 CU1 ENB gp1_p GP1 VDD VSS gate_drv
* bit 2: PD_A gate GA2 = CD2 & ENA, PD_B gate GB2 = CD2 & ENB, PU_B gate GP2 = !(CU2 & ENB)
XGA2 CD2 ENA GA2 ga2_n VDD VSS gate_drv
XGB2 CD2 ENB GB2 gb2_n VDD VSS gate_drv
XGP2 CU2 ENB gp2_p GP2 VDD VSS gate_drv
* bit 3: PD_A gate GA3 = CD3 & ENA, PD_B gate GB3 = CD3 & ENB, PU_B gate GP3 = !(CU3 & ENB)
XGA3 CD3 ENA GA3 ga3_n VDD VSS gate_drv
XGB3 CD3 ENB GB3 gb3_n VDD VSS gate_drv
XGP3 CU3 ENB gp3_p GP3 VDD VSS gate_drv
* bit 4: PD_A gate GA4 = CD4 & ENA, PD_B gate GB4 = CD4 & ENB, PU_B gate GP4 = !(CU4 & ENB)
XGA4 CD4 ENA GA4 ga4_n VDD VSS gate_drv
XGB4 CD4 ENB GB4 gb4_n VDD VSS gate_drv
XGP4 CU4 ENB gp4_p GP4 VDD VSS gate_drv
* bit 5: PD_A gate GA5 = CD5 & ENA, PD_B gate GB5 = CD5 & ENB, PU_B gate GP5 = !(CU5 & ENB)
XGA5 CD5 ENA GA5 ga5_n VDD VSS gate_drv
XGB5 CD5 ENB GB5 gb5_n VDD VSS gate_drv
XGP5 CU5 ENB gp5_p GP5 VDD VSS gate_drv
* bit 6: PD_A gate GA6 = CD6 & ENA, PD_B gate GB6 = CD6 & ENB, PU_B gate GP6 = !(CU6 & ENB)
XGA6 CD6 ENA GA6 ga6_n VDD VSS gate_drv
XGB6 CD6 ENB GB6 gb6_n VDD VSS gate_drv
XGP6 CU6 ENB gp6_p GP6 VDD VSS gate_drv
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
* decode (gate_drv): S10 = SEL1 & !SEL0 (P = RREF, else H2); N = Q1 if !SEL0,
* T48 if SEL 01, M if SEL 11; each select with its complement; SEL0 and SWAP
* buffered with theirs
XGS0  SEL0 VDD SEL0_B SEL0_N VDD VSS gate_drv
XGS1  SEL1 VDD sel1_b SEL1_N VDD VSS gate_drv
XGSW  SWAP VDD SWAP_B SWAP_N VDD VSS gate_drv
XGS10 SEL1 SEL0_N S10 S10_N VDD VSS gate_drv
XGS01 SEL1_N SEL0 S01 S01_N VDD VSS gate_drv
XGS11 SEL1 SEL0 S11 S11_N VDD VSS gate_drv
* P mux (tgate A B C CB)
XTPR RREF P S10 S10_N VDD VSS tgate
XTPH H2 P S10_N S10 VDD VSS tgate
* N mux
XTNQ Q1 N SEL0_N SEL0_B VDD VSS tgate
XTNT T48 N S01 S01_N VDD VSS tgate
XTNM M N S11 S11_N VDD VSS tgate
* swap: straight P to INP and N to INN, swapped P to INN and N to INP
XTSPP P INP SWAP_N SWAP_B VDD VSS tgate
XTSNN N INN SWAP_N SWAP_B VDD VSS tgate
XTSPN P INN SWAP_B SWAP_N VDD VSS tgate
XTSNP N INP SWAP_B SWAP_N VDD VSS tgate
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
