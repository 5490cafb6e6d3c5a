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
* Load: each output drives one predriver's input (24 um of gate, ~30 fF) over
* ~100 um of wire.
.subckt splitter DIN D DB VDD VSS
* ---- true path ----
* first inverter: FO ~2 into the gate and the output inverter
XNTA A DIN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XPTA A DIN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* transmission gate, always on: its delay matches the complement path's middle inverter
XNTG B VDD A VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XPTG B VSS A VDD sg13_lv_pmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
* output inverter: FO ~1.5 into the predriver's input (24 um of gate) and the wire,
* so that a single bit keeps its full swing at ss_hot
XNTB D B VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XPTB D B VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* ---- complement path: the same output size as the true path; its first two
* inverters are half the true path's first, which drives the gate and a larger load ----
XNC1 C1 DIN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPC1 C1 DIN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNC2 C2 C1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPC2 C2 C1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNC3 DB C2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XPC3 DB C2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* ---- balance: weak cross-coupled pairs (inner nets, then outputs) ----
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
