* predriver: gate drivers of one Heltra leg array (one output).
* Ports: D          data, VDD CMOS (D high drives the output high)
*        ENP0..5   pull-up group enables, static VDD levels (group 0 = the 16-leg base)
*        ENN0..5   pull-down group enables, static
*        PG0..5    pull-up gate nets: PGk = !(D & ENPk), low = legs on
*        NG0..5    pull-down gate nets: NGk = !D & ENNk, high = legs on
*        VDD VSS   1.2 V supply
* Structure: D -> two tapered inverters -> DT; per group a NAND (PG side) and a
* NOR with the inverted enable (NG side), each followed by two inverters, so every
* gate net is five stages from D and the PG and NG edges of one output are
* aligned. The groups drive 16, 1, 2, 4, 8, 16 legs; each group's gates are scaled
* from the 16-leg group's by its gate-net load (PG 19.6 fF a leg, NG 13.2 fF a
* leg, from a charge integral on leg_array at tt, plus leg_array's wire loads).
* A disabled group's NAND output stays high (PG high) and its NOR output low (NG
* low): its legs are off and its last two stages do not switch.
* Crowbar: no break-before-make. The PG and NG edges of one output run together,
* so during an edge the pull-up and pull-down halves of one output conduct
* together; the current is limited by both halves' rppd (~50 ohm in series at
* code 18) and its charge comes from the VDRV decoupling. In benches/drv.sp at
* tt the VDRV source gives 5.06 mW against 3.78 mW static (4.35 mA); charging
* the pads and arrays (~1.2 pF a side) is ~1.1 mW of the difference by estimate,
* so the crowbar is a small part of it.
.subckt predriver D ENP0 ENP1 ENP2 ENP3 ENP4 ENP5 ENN0 ENN1 ENN2 ENN3 ENN4 ENN5
+ PG0 PG1 PG2 PG3 PG4 PG5 NG0 NG1 NG2 NG3 NG4 NG5 VDD VSS
* input chain: D (24 um of gate) to DT, which carries the twelve NAND and NOR
* inputs (~160 um of gate with the disabled groups', ~200 fF with its wire):
* fan-out ~3.5 then ~2. build/tables/delay_ss_hot.csv gives an FO4 edge of 70-86 ps
* at ss_hot; an FO4 chain here lost single 200 ps bits at ss_hot, hence the low
* fan-outs on every stage of the path
XNI1 DI D VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XPI1 DI D VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XNI2 DT DI VSS VSS sg13_lv_nmos w=28u l=0.13u ng=14 as=5.92p ad=5.32p ps=37.92u pd=33.32u
XPI2 DT DI VDD VDD sg13_lv_pmos w=56u l=0.13u ng=28 as=11.24p ad=10.64p ps=71.24u pd=66.64u
* wire loads: DT runs ~60 um past the twelve gates; the stage nets are short
XCDT DT VSS cparasitic c=9f
XCDI DI VSS cparasitic c=2f
* ---- group 0: 16 leg(s); sizes 1.00 (PG) / 1.00 (NG) of the 16-leg group's ----
* NAND: PA = !(DT & ENP); DT nearest the output (it switches, ENP is static);
* stacked NMOS twice the drive-equivalent width; FO ~2.6 into the middle stage
XNA0A PA0 DT SA0 VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XNA0B SA0 ENP0 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XPA0A PA0 DT VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XPA0B PA0 ENP0 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
* middle stage, FO ~2.7 into the final stage. Skewed (PMOS 2.3x the NMOS): PB rises
* early and falls late, so the legs' PMOS turns on earlier and off later; this
* offsets its late turn-on (VSG is VDRV, so PG must fall to ~0.4 V).
* The skew is near balance at tt (TXP/TXN skew 6.2 ps) and ff_cold (4.4 ps) and over-corrects
* at ss_hot (31 ps); the 5 ps budget is not met yet
XNPM0 PB0 PA0 VSS VSS sg13_lv_nmos w=14u l=0.13u ng=8 as=3.185p ad=2.66p ps=21.14u pd=17.04u
XPPM0 PB0 PA0 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
* final stage on PG (16 legs, ~334 fF with its wire): FO ~2.2; 20-80% edge 28 ps at
* tt, 43 ps at ss_hot (budget 40 ps: not met), 20 ps at ff_cold (benches/drv.sp)
XNPF0 PG0 PB0 VSS VSS sg13_lv_nmos w=44u l=0.13u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u
XPPF0 PG0 PB0 VDD VDD sg13_lv_pmos w=80u l=0.13u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u
* enable inverter for the NOR (static, minimum size)
XNE0 ENB0 ENN0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPE0 ENB0 ENN0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* NOR: NA = !(DT | ENB) = !DT & ENN; DT nearest the output in the PMOS stack,
* stacked PMOS 4x the NMOS for a balanced edge; FO ~2.3 into the middle stage
XNO0A NA0 DT VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XNO0B NA0 ENB0 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XPO0A SO0 ENB0 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XPO0B NA0 DT SO0 VDD sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
* middle stage, FO ~2.5, skewed as on the PG side: NG falls early, rises late
XNNM0 NB0 NA0 VSS VSS sg13_lv_nmos w=11u l=0.13u ng=6 as=2.64p ad=2.09p ps=17.547u pd=13.28u
XPNM0 NB0 NA0 VDD VDD sg13_lv_pmos w=30u l=0.13u ng=16 as=6.263p ad=5.7p ps=40.43u pd=36.08u
* final stage on NG (16 legs, ~231 fF with its wire): FO ~2.2; 20-80% edge 33 ps at
* tt, 48 ps at ss_hot (budget 40 ps: not met), 24 ps at ff_cold (benches/drv.sp)
XNNF0 NG0 NB0 VSS VSS sg13_lv_nmos w=30u l=0.13u ng=16 as=6.263p ad=5.7p ps=40.43u pd=36.08u
XPNF0 NG0 NB0 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=36 as=14.28p ad=13.68p ps=90.28u pd=85.68u
* wire loads: middle-to-final stage nets, ~25 um in group 0, shorter in the small groups
XCPB0 PB0 VSS cparasitic c=4f
XCNB0 NB0 VSS cparasitic c=4f
* ---- group 1: 1 leg(s); sizes 0.08 (PG) / 0.09 (NG) of the 16-leg group's ----
XNA1A PA1 DT SA1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNA1B SA1 ENP1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPA1A PA1 DT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPA1B PA1 ENP1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNPM1 PB1 PA1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPPM1 PB1 PA1 VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XNPF1 PG1 PB1 VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
XPPF1 PG1 PB1 VDD VDD sg13_lv_pmos w=6.5u l=0.13u ng=4 as=1.723p ad=1.235p ps=11.87u pd=8.02u
XNE1 ENB1 ENN1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPE1 ENB1 ENN1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNO1A NA1 DT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNO1B NA1 ENB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPO1A SO1 ENB1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPO1B NA1 DT SO1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNNM1 NB1 NA1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPNM1 NB1 NA1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XNNF1 NG1 NB1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XPNF1 NG1 NB1 VDD VDD sg13_lv_pmos w=6.5u l=0.13u ng=4 as=1.723p ad=1.235p ps=11.87u pd=8.02u
XCPB1 PB1 VSS cparasitic c=1f
XCNB1 NB1 VSS cparasitic c=1f
* ---- group 2: 2 leg(s); sizes 0.14 (PG) / 0.15 (NG) of the 16-leg group's ----
XNA2A PA2 DT SA2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNA2B SA2 ENP2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPA2A PA2 DT VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPA2B PA2 ENP2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNPM2 PB2 PA2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPPM2 PB2 PA2 VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
XNPF2 PG2 PB2 VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=4 as=1.723p ad=1.235p ps=11.87u pd=8.02u
XPPF2 PG2 PB2 VDD VDD sg13_lv_pmos w=11.5u l=0.13u ng=6 as=2.76p ad=2.185p ps=18.213u pd=13.78u
XNE2 ENB2 ENN2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPE2 ENB2 ENN2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNO2A NA2 DT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNO2B NA2 ENB2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPO2A SO2 ENB2 VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
XPO2B NA2 DT SO2 VDD sg13_lv_pmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
XNNM2 NB2 NA2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPNM2 NB2 NA2 VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
XNNF2 NG2 NB2 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
XPNF2 NG2 NB2 VDD VDD sg13_lv_pmos w=11u l=0.13u ng=6 as=2.64p ad=2.09p ps=17.547u pd=13.28u
XCPB2 PB2 VSS cparasitic c=1f
XCNB2 NB2 VSS cparasitic c=1f
* ---- group 3: 4 leg(s); sizes 0.27 (PG) / 0.28 (NG) of the 16-leg group's ----
XNA3A PA3 DT SA3 VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XNA3B SA3 ENP3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XPA3A PA3 DT VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XPA3B PA3 ENP3 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XNPM3 PB3 PA3 VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
XPPM3 PB3 PA3 VDD VDD sg13_lv_pmos w=8.5u l=0.13u ng=4 as=2.252p ad=1.615p ps=14.87u pd=10.02u
XNPF3 PG3 PB3 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XPPF3 PG3 PB3 VDD VDD sg13_lv_pmos w=21.5u l=0.13u ng=12 as=4.623p ad=4.085p ps=30.243u pd=26.06u
XNE3 ENB3 ENN3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPE3 ENB3 ENN3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNO3A NA3 DT VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNO3B NA3 ENB3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPO3A SO3 ENB3 VDD VDD sg13_lv_pmos w=6.5u l=0.13u ng=4 as=1.723p ad=1.235p ps=11.87u pd=8.02u
XPO3B NA3 DT SO3 VDD sg13_lv_pmos w=6.5u l=0.13u ng=4 as=1.723p ad=1.235p ps=11.87u pd=8.02u
XNNM3 NB3 NA3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XPNM3 NB3 NA3 VDD VDD sg13_lv_pmos w=8.5u l=0.13u ng=4 as=2.252p ad=1.615p ps=14.87u pd=10.02u
XNNF3 NG3 NB3 VSS VSS sg13_lv_nmos w=8.5u l=0.13u ng=4 as=2.252p ad=1.615p ps=14.87u pd=10.02u
XPNF3 NG3 NB3 VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XCPB3 PB3 VSS cparasitic c=1f
XCNB3 NB3 VSS cparasitic c=1f
* ---- group 4: 8 leg(s); sizes 0.51 (PG) / 0.52 (NG) of the 16-leg group's ----
XNA4A PA4 DT SA4 VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XNA4B SA4 ENP4 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XPA4A PA4 DT VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XPA4B PA4 ENP4 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XNPM4 PB4 PA4 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
XPPM4 PB4 PA4 VDD VDD sg13_lv_pmos w=16.5u l=0.13u ng=8 as=3.754p ad=3.135p ps=24.265u pd=19.54u
XNPF4 PG4 PB4 VSS VSS sg13_lv_nmos w=22.5u l=0.13u ng=12 as=4.838p ad=4.275p ps=31.41u pd=27.06u
XPPF4 PG4 PB4 VDD VDD sg13_lv_pmos w=41u l=0.13u ng=20 as=8.405p ad=7.79p ps=53.3u pd=48.6u
XNE4 ENB4 ENN4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPE4 ENB4 ENN4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNO4A NA4 DT VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XNO4B NA4 ENB4 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XPO4A SO4 ENB4 VDD VDD sg13_lv_pmos w=12.5u l=0.13u ng=6 as=3p ad=2.375p ps=19.547u pd=14.78u
XPO4B NA4 DT SO4 VDD sg13_lv_pmos w=12.5u l=0.13u ng=6 as=3p ad=2.375p ps=19.547u pd=14.78u
XNNM4 NB4 NA4 VSS VSS sg13_lv_nmos w=5.5u l=0.13u ng=4 as=1.458p ad=1.045p ps=10.37u pd=7.02u
XPNM4 NB4 NA4 VDD VDD sg13_lv_pmos w=15.5u l=0.13u ng=8 as=3.526p ad=2.945p ps=23.015u pd=18.54u
XNNF4 NG4 NB4 VSS VSS sg13_lv_nmos w=15.5u l=0.13u ng=8 as=3.526p ad=2.945p ps=23.015u pd=18.54u
XPNF4 NG4 NB4 VDD VDD sg13_lv_pmos w=37.5u l=0.13u ng=20 as=7.687p ad=7.125p ps=49.45u pd=45.1u
XCPB4 PB4 VSS cparasitic c=2f
XCNB4 NB4 VSS cparasitic c=2f
* ---- group 5: 16 leg(s); sizes 1.00 (PG) / 1.00 (NG) of the 16-leg group's ----
XNA5A PA5 DT SA5 VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XNA5B SA5 ENP5 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XPA5A PA5 DT VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XPA5B PA5 ENP5 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XNPM5 PB5 PA5 VSS VSS sg13_lv_nmos w=14u l=0.13u ng=8 as=3.185p ad=2.66p ps=21.14u pd=17.04u
XPPM5 PB5 PA5 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XNPF5 PG5 PB5 VSS VSS sg13_lv_nmos w=44u l=0.13u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u
XPPF5 PG5 PB5 VDD VDD sg13_lv_pmos w=80u l=0.13u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u
XNE5 ENB5 ENN5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPE5 ENB5 ENN5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNO5A NA5 DT VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XNO5B NA5 ENB5 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XPO5A SO5 ENB5 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XPO5B NA5 DT SO5 VDD sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XNNM5 NB5 NA5 VSS VSS sg13_lv_nmos w=11u l=0.13u ng=6 as=2.64p ad=2.09p ps=17.547u pd=13.28u
XPNM5 NB5 NA5 VDD VDD sg13_lv_pmos w=30u l=0.13u ng=16 as=6.263p ad=5.7p ps=40.43u pd=36.08u
XNNF5 NG5 NB5 VSS VSS sg13_lv_nmos w=30u l=0.13u ng=16 as=6.263p ad=5.7p ps=40.43u pd=36.08u
XPNF5 NG5 NB5 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=36 as=14.28p ad=13.68p ps=90.28u pd=85.68u
XCPB5 PB5 VSS cparasitic c=4f
XCNB5 NB5 VSS cparasitic c=4f
.ends predriver
