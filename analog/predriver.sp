* predriver: gate drivers of one Heltra leg array (one output).
* Ports: D          data, VDD CMOS (D high drives the output high)
*        ENP0..5   pull-up group enables, static VDD levels (group 0 = the 16-leg base)
*        ENN0..5   pull-down group enables, static
*        PG0..5    pull-up gate nets: PGk = !(D & ENPk), low = legs on
*        NG0..5    pull-down gate nets: NGk = !D & ENNk, high = legs on
*        VDD VSS   1.2 V supply
* Structure: every gate net is three stages from D.
*   PG side: NAND(D, ENPk) -> inverter -> inverter -> PGk
*   NG side: D -> one shared inverter DN -> NAND(DN, ENNk) -> inverter -> NGk
* Every stage works at fan-out ~2-3.5: the splitter and both predrivers draw 8.38 mW
* at tt (drv bench, extracted leg array; five stages at fan-out ~2 drew more, see
* the failure notes). The NG side needs no NOR and no enable inverters.
* The final stages are NMOS-strong: PG and NG fall early and rise late, which
* offsets the pull-up legs' late turn-on (VSG is VDRV, so PG must fall to ~0.4 V)
* and turns the pull-down legs off before the pull-up legs come on.
* The groups drive 16, 1, 2, 4, 8, 16 legs; each group's gates are scaled from
* the 16-leg group's by its gate-net load (PG ~12.3 fF a leg with the 10 um
* switch, NG 13.2 fF a leg, plus leg_array's wire loads); the small groups'
* first two stages are 1.15-1.8x their share (1.05-1.2x for the finals), since
* their junctions and wires do not scale: at 1.0x the 2-leg group's PG lagged
* group 0's by ~50 ps at ss_hot and lost single bits.
* A disabled group's NAND output stays high (PG high; NG low): its legs are off
* and its last stages do not switch.
* D carries the six PG NANDs and DN, ~55 um of gate; the splitter drives it.
.subckt predriver D ENP0 ENP1 ENP2 ENP3 ENP4 ENP5 ENN0 ENN1 ENN2 ENN3 ENN4 ENN5
+ PG0 PG1 PG2 PG3 PG4 PG5 NG0 NG1 NG2 NG3 NG4 NG5 VDD VSS
* wire loads: D and DN each run ~60 um past their gates
XCD D VSS cparasitic c=9f
XCDN DN VSS cparasitic c=9f
* shared inverter for the NG side: FO ~3.5 into the six NANDs (~105 um of gate)
XNDN DN D VSS VSS sg13_lv_nmos w=11u l=0.13u ng=6 as=2.64p ad=2.09p ps=17.55u pd=13.28u
XPDN DN D VDD VDD sg13_lv_pmos w=17u l=0.13u ng=9 as=3.513p ad=3.513p ps=22.61u pd=22.61u
* group 0: 16 leg(s); sizes 1.00 (PG) / 1.00 (NG) of the 16-leg group's
* NAND: PA = !(D & ENP); D nearest the output (it switches, ENP is static);
* stacked NMOS 1x the PMOS; FO ~2.5 into the middle stage
XNA0A PA0 D SA0 VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNA0B SA0 ENP0 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XPA0A PA0 D VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XPA0B PA0 ENP0 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* middle stage, PMOS 2x the NMOS, FO ~3 into the final stage
XNPM0 PB0 PA0 VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=4 as=1.723p ad=1.235p ps=11.87u pd=8.02u
XPPM0 PB0 PA0 VDD VDD sg13_lv_pmos w=13u l=0.13u ng=7 as=2.749p ad=2.749p ps=17.82u pd=17.82u
* final stage on PG (16 legs, ~217 fF with its wire): FO ~2.4; PMOS 1.3x the NMOS
* (NMOS-strong)
XNPF0 PG0 PB0 VSS VSS sg13_lv_nmos w=26u l=0.13u ng=13 as=5.24p ad=5.24p ps=33.24u pd=33.24u
XPPF0 PG0 PB0 VDD VDD sg13_lv_pmos w=34u l=0.13u ng=17 as=6.76p ad=6.76p ps=42.76u pd=42.76u
* NAND: NA = !(DN & ENN); DN nearest the output; PMOS 1.5x the stacked NMOS;
* effort ~3 into the final stage
XNN0A NA0 DN SN0 VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XNN0B SN0 ENN0 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XPN0A NA0 DN VDD VDD sg13_lv_pmos w=18u l=0.13u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XPN0B NA0 ENN0 VDD VDD sg13_lv_pmos w=18u l=0.13u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u
* final stage on NG (16 legs, ~231 fF with its wire): FO ~2; PMOS 1.5x the NMOS
* (NMOS-strong); a smaller stage (FO ~2.7) left single NG pulses at 80%
* of VDD at ss_hot
XNNF0 NG0 NA0 VSS VSS sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u
XPNF0 NG0 NA0 VDD VDD sg13_lv_pmos w=46u l=0.13u ng=23 as=9.04p ad=9.04p ps=57.04u pd=57.04u
* wire loads: middle-stage nets, ~20 um in group 0, shorter in the small groups
XCPB0 PB0 VSS cparasitic c=3f
XCNA0 NA0 VSS cparasitic c=3f
* group 1: 1 leg(s); sizes 0.09 (PG) / 0.09 (NG) of the 16-leg group's
XNA1A PA1 D SA1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNA1B SA1 ENP1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPA1A PA1 D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPA1B PA1 ENP1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNPM1 PB1 PA1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPPM1 PB1 PA1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNPF1 PG1 PB1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XPPF1 PG1 PB1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNN1A NA1 DN SN1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNN1B SN1 ENN1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPN1A NA1 DN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XPN1B NA1 ENN1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XNNF1 NG1 NA1 VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
XPNF1 NG1 NA1 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=3 as=1.2p ad=1.2p ps=8.107u pd=8.107u
XCPB1 PB1 VSS cparasitic c=1f
XCNA1 NA1 VSS cparasitic c=1f
* group 2: 2 leg(s); sizes 0.15 (PG) / 0.15 (NG) of the 16-leg group's
XNA2A PA2 D SA2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNA2B SA2 ENP2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPA2A PA2 D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPA2B PA2 ENP2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNPM2 PB2 PA2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPPM2 PB2 PA2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XNPF2 PG2 PB2 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u
XPPF2 PG2 PB2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XNN2A NA2 DN SN2 VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XNN2B SN2 ENN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XPN2A NA2 DN VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u
XPN2B NA2 ENN2 VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u
XNNF2 NG2 NA2 VSS VSS sg13_lv_nmos w=5.5u l=0.13u ng=3 as=1.32p ad=1.32p ps=8.773u pd=8.773u
XPNF2 NG2 NA2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XCPB2 PB2 VSS cparasitic c=1f
XCNA2 NA2 VSS cparasitic c=1f
* group 3: 4 leg(s); sizes 0.28 (PG) / 0.28 (NG) of the 16-leg group's
XNA3A PA3 D SA3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNA3B SA3 ENP3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPA3A PA3 D VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPA3B PA3 ENP3 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNPM3 PB3 PA3 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XPPM3 PB3 PA3 VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u
XNPF3 PG3 PB3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XPPF3 PG3 PB3 VDD VDD sg13_lv_pmos w=10.5u l=0.13u ng=6 as=2.52p ad=1.995p ps=16.88u pd=12.78u
XNN3A NA3 DN SN3 VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u
XNN3B SN3 ENN3 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u
XPN3A NA3 DN VDD VDD sg13_lv_pmos w=6.5u l=0.13u ng=4 as=1.723p ad=1.235p ps=11.87u pd=8.02u
XPN3B NA3 ENN3 VDD VDD sg13_lv_pmos w=6.5u l=0.13u ng=4 as=1.723p ad=1.235p ps=11.87u pd=8.02u
XNNF3 NG3 NA3 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=5 as=1.98p ad=1.98p ps=13u pd=13u
XPNF3 NG3 NA3 VDD VDD sg13_lv_pmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
XCPB3 PB3 VSS cparasitic c=1f
XCNA3 NA3 VSS cparasitic c=1f
* group 4: 8 leg(s); sizes 0.52 (PG) / 0.52 (NG) of the 16-leg group's
XNA4A PA4 D SA4 VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XNA4B SA4 ENP4 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XPA4A PA4 D VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XPA4B PA4 ENP4 VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XNPM4 PB4 PA4 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XPPM4 PB4 PA4 VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=4 as=1.988p ad=1.425p ps=13.37u pd=9.02u
XNPF4 PG4 PB4 VSS VSS sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
XPPF4 PG4 PB4 VDD VDD sg13_lv_pmos w=18.5u l=0.13u ng=10 as=4.07p ad=3.515p ps=26.6u pd=22.3u
XNN4A NA4 DN SN4 VSS sg13_lv_nmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
XNN4B SN4 ENN4 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
XPN4A NA4 DN VDD VDD sg13_lv_pmos w=10.5u l=0.13u ng=6 as=2.52p ad=1.995p ps=16.88u pd=12.78u
XPN4B NA4 ENN4 VDD VDD sg13_lv_pmos w=10.5u l=0.13u ng=6 as=2.52p ad=1.995p ps=16.88u pd=12.78u
XNNF4 NG4 NA4 VSS VSS sg13_lv_nmos w=16.5u l=0.13u ng=9 as=3.41p ad=3.41p ps=22.05u pd=22.05u
XPNF4 NG4 NA4 VDD VDD sg13_lv_pmos w=25u l=0.13u ng=13 as=5.038p ad=5.038p ps=32.16u pd=32.16u
XCPB4 PB4 VSS cparasitic c=2f
XCNA4 NA4 VSS cparasitic c=2f
* group 5: 16 leg(s); sizes 1.00 (PG) / 1.00 (NG) of the 16-leg group's
XNA5A PA5 D SA5 VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNA5B SA5 ENP5 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XPA5A PA5 D VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XPA5B PA5 ENP5 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNPM5 PB5 PA5 VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=4 as=1.723p ad=1.235p ps=11.87u pd=8.02u
XPPM5 PB5 PA5 VDD VDD sg13_lv_pmos w=13u l=0.13u ng=7 as=2.749p ad=2.749p ps=17.82u pd=17.82u
XNPF5 PG5 PB5 VSS VSS sg13_lv_nmos w=26u l=0.13u ng=13 as=5.24p ad=5.24p ps=33.24u pd=33.24u
XPPF5 PG5 PB5 VDD VDD sg13_lv_pmos w=34u l=0.13u ng=17 as=6.76p ad=6.76p ps=42.76u pd=42.76u
XNN5A NA5 DN SN5 VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XNN5B SN5 ENN5 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XPN5A NA5 DN VDD VDD sg13_lv_pmos w=18u l=0.13u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XPN5B NA5 ENN5 VDD VDD sg13_lv_pmos w=18u l=0.13u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XNNF5 NG5 NA5 VSS VSS sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u
XPNF5 NG5 NA5 VDD VDD sg13_lv_pmos w=46u l=0.13u ng=23 as=9.04p ad=9.04p ps=57.04u pd=57.04u
XCPB5 PB5 VSS cparasitic c=3f
XCNA5 NA5 VSS cparasitic c=3f
.ends predriver
