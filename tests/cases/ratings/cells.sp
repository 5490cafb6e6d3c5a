* a two-level test netlist for tools/ratings.py: one hv pass device and one
* hv device in a comparator-like subcircuit, with one lv gate there
.subckt inner A B VSS
XMH1 A B VSS VSS sg13_hv_nmos w=1u l=1u
XML1 A
+ B VSS VSS sg13_lv_pmos w=1u l=0.13u
XR1 A B VSS rppd w=2u l=2u
.ends inner
.subckt top VDD VSS OUT
XMP VDD G OUT VSS sg13_hv_nmos w=10u l=0.6u
XCMP OUT G VSS inner
.ends top
