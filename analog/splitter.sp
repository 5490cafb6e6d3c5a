* splitter: serial data DIN to the true and complement inputs of the two
* predrivers, with matched delay.
* Ports: DIN  serial NRZ data, VDD CMOS (5 Gb/s, 200 ps bit)
*        D    follows DIN (to the TXP predriver)
*        DB   complement of DIN (to the TXN predriver)
*        VDD VSS
* True path: inverter, an always-on transmission gate, inverter (two inversions).
* Complement path: three inverters. The transmission gate stands in for the
* third inverter's delay; two weak cross-coupled inverter pairs, one across the
* paths' inner nets (B, C2) and one across the outputs, pull the two edges
* together, so the residual mismatch of gate against inverter is shared out
* rather than passed to the outputs.
* Load: each output drives one predriver's input (~50 um of gate, ~75 fF) over
* ~100 um of wire.
.subckt splitter DIN D DB VDD VSS
* true path
* first inverter: FO ~2 into the gate and the output inverter (6/12 um; DIN sees
* 27 um of gate with the complement path)
XNTA A DIN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XPTA A DIN VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
* transmission gate, always on: its delay matches the complement path's middle inverter
XNTG B VDD A VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XPTG B VSS A VDD sg13_lv_pmos w=13.5u l=0.13u ng=7 as=2.854p ad=2.854p ps=18.39u pd=18.39u
* output inverter: FO ~2 into the predriver's input (~50 um of gate) and the wire;
* at 8/16 um (FO ~3) D's edge was 70 ps at ss_hot and the first single bit after
* a long run never crossed the output's mid level in benches/drv.sp
XNTB D B VSS VSS sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
XPTB D B VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
* complement path: the same output size as the true path; its first two
* inverters are about half the true path's first, which drives the gate and a larger load
XNC1 C1 DIN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XPC1 C1 DIN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XNC2 C2 C1 VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
XPC2 C2 C1 VDD VDD sg13_lv_pmos w=6.5u l=0.13u ng=4 as=1.723p ad=1.235p ps=11.87u pd=8.02u
XNC3 DB C2 VSS VSS sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
XPC3 DB C2 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
* balance: weak cross-coupled pairs (inner nets, then outputs)
XNXI1 C2 B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPXI1 C2 B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNXI2 B C2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPXI2 B C2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNXO1 DB D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPXO1 DB D VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNXO2 D DB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPXO2 D DB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* wire loads: inner nets ~10 um; outputs ~100 um to each predriver
XCA A VSS cparasitic c=1f
XCB B VSS cparasitic c=1f
XCC1 C1 VSS cparasitic c=1f
XCC2 C2 VSS cparasitic c=1f
XCD D VSS cparasitic c=15f
XCDB DB VSS cparasitic c=15f
.ends splitter
