* leg_array: one output of the Heltra driver: 47 pull-up legs (leg_pu) and 47
* pull-down legs (leg_pd), each written out. Groups share a gate net:
*   group 0 (PG0/NG0): 16 legs, the base, on whenever the output is on
*   group k = 1..5 (PGk/NGk): 2^(k-1) = 1, 2, 4, 8, 16 legs, code bit k-1
* Enabled legs = 16 + code, code 0..31; every code step is one identical leg.
* Ports: VDRV  regulated driver rail (0.87 V)
*        VSS   ground
*        OUT   the pad
*        PG0..PG5  pull-up gate nets (low = on), from the predriver
*        NG0..NG5  pull-down gate nets (high = on), from the predriver
* This is the schematic that the drawn array (layout/leg_array.py, `make gds`) is
* matched against; it holds no wire loads. Every bench simulates the extracted
* array (signoff/leg_array.toml: DRC, LVS, capacitance extraction), which carries
* the wires. The layout's two dummy legs (one at each row end, every terminal
* shorted to VDRV or VSS) are not written here: LVS drops shorted devices.
.include leg_pu.sp
.include leg_pd.sp
.subckt leg_array VDRV VSS OUT PG0 PG1 PG2 PG3 PG4 PG5 NG0 NG1 NG2 NG3 NG4 NG5
* pull-up legs
* group 0: 16 leg(s)
XU0_00 VDRV VSS PG0 OUT leg_pu
XU0_01 VDRV VSS PG0 OUT leg_pu
XU0_02 VDRV VSS PG0 OUT leg_pu
XU0_03 VDRV VSS PG0 OUT leg_pu
XU0_04 VDRV VSS PG0 OUT leg_pu
XU0_05 VDRV VSS PG0 OUT leg_pu
XU0_06 VDRV VSS PG0 OUT leg_pu
XU0_07 VDRV VSS PG0 OUT leg_pu
XU0_08 VDRV VSS PG0 OUT leg_pu
XU0_09 VDRV VSS PG0 OUT leg_pu
XU0_10 VDRV VSS PG0 OUT leg_pu
XU0_11 VDRV VSS PG0 OUT leg_pu
XU0_12 VDRV VSS PG0 OUT leg_pu
XU0_13 VDRV VSS PG0 OUT leg_pu
XU0_14 VDRV VSS PG0 OUT leg_pu
XU0_15 VDRV VSS PG0 OUT leg_pu
* group 1: 1 leg(s)
XU1_00 VDRV VSS PG1 OUT leg_pu
* group 2: 2 leg(s)
XU2_00 VDRV VSS PG2 OUT leg_pu
XU2_01 VDRV VSS PG2 OUT leg_pu
* group 3: 4 leg(s)
XU3_00 VDRV VSS PG3 OUT leg_pu
XU3_01 VDRV VSS PG3 OUT leg_pu
XU3_02 VDRV VSS PG3 OUT leg_pu
XU3_03 VDRV VSS PG3 OUT leg_pu
* group 4: 8 leg(s)
XU4_00 VDRV VSS PG4 OUT leg_pu
XU4_01 VDRV VSS PG4 OUT leg_pu
XU4_02 VDRV VSS PG4 OUT leg_pu
XU4_03 VDRV VSS PG4 OUT leg_pu
XU4_04 VDRV VSS PG4 OUT leg_pu
XU4_05 VDRV VSS PG4 OUT leg_pu
XU4_06 VDRV VSS PG4 OUT leg_pu
XU4_07 VDRV VSS PG4 OUT leg_pu
* group 5: 16 leg(s)
XU5_00 VDRV VSS PG5 OUT leg_pu
XU5_01 VDRV VSS PG5 OUT leg_pu
XU5_02 VDRV VSS PG5 OUT leg_pu
XU5_03 VDRV VSS PG5 OUT leg_pu
XU5_04 VDRV VSS PG5 OUT leg_pu
XU5_05 VDRV VSS PG5 OUT leg_pu
XU5_06 VDRV VSS PG5 OUT leg_pu
XU5_07 VDRV VSS PG5 OUT leg_pu
XU5_08 VDRV VSS PG5 OUT leg_pu
XU5_09 VDRV VSS PG5 OUT leg_pu
XU5_10 VDRV VSS PG5 OUT leg_pu
XU5_11 VDRV VSS PG5 OUT leg_pu
XU5_12 VDRV VSS PG5 OUT leg_pu
XU5_13 VDRV VSS PG5 OUT leg_pu
XU5_14 VDRV VSS PG5 OUT leg_pu
XU5_15 VDRV VSS PG5 OUT leg_pu
* pull-down legs
* group 0: 16 leg(s)
XD0_00 VSS NG0 OUT leg_pd
XD0_01 VSS NG0 OUT leg_pd
XD0_02 VSS NG0 OUT leg_pd
XD0_03 VSS NG0 OUT leg_pd
XD0_04 VSS NG0 OUT leg_pd
XD0_05 VSS NG0 OUT leg_pd
XD0_06 VSS NG0 OUT leg_pd
XD0_07 VSS NG0 OUT leg_pd
XD0_08 VSS NG0 OUT leg_pd
XD0_09 VSS NG0 OUT leg_pd
XD0_10 VSS NG0 OUT leg_pd
XD0_11 VSS NG0 OUT leg_pd
XD0_12 VSS NG0 OUT leg_pd
XD0_13 VSS NG0 OUT leg_pd
XD0_14 VSS NG0 OUT leg_pd
XD0_15 VSS NG0 OUT leg_pd
* group 1: 1 leg(s)
XD1_00 VSS NG1 OUT leg_pd
* group 2: 2 leg(s)
XD2_00 VSS NG2 OUT leg_pd
XD2_01 VSS NG2 OUT leg_pd
* group 3: 4 leg(s)
XD3_00 VSS NG3 OUT leg_pd
XD3_01 VSS NG3 OUT leg_pd
XD3_02 VSS NG3 OUT leg_pd
XD3_03 VSS NG3 OUT leg_pd
* group 4: 8 leg(s)
XD4_00 VSS NG4 OUT leg_pd
XD4_01 VSS NG4 OUT leg_pd
XD4_02 VSS NG4 OUT leg_pd
XD4_03 VSS NG4 OUT leg_pd
XD4_04 VSS NG4 OUT leg_pd
XD4_05 VSS NG4 OUT leg_pd
XD4_06 VSS NG4 OUT leg_pd
XD4_07 VSS NG4 OUT leg_pd
* group 5: 16 leg(s)
XD5_00 VSS NG5 OUT leg_pd
XD5_01 VSS NG5 OUT leg_pd
XD5_02 VSS NG5 OUT leg_pd
XD5_03 VSS NG5 OUT leg_pd
XD5_04 VSS NG5 OUT leg_pd
XD5_05 VSS NG5 OUT leg_pd
XD5_06 VSS NG5 OUT leg_pd
XD5_07 VSS NG5 OUT leg_pd
XD5_08 VSS NG5 OUT leg_pd
XD5_09 VSS NG5 OUT leg_pd
XD5_10 VSS NG5 OUT leg_pd
XD5_11 VSS NG5 OUT leg_pd
XD5_12 VSS NG5 OUT leg_pd
XD5_13 VSS NG5 OUT leg_pd
XD5_14 VSS NG5 OUT leg_pd
XD5_15 VSS NG5 OUT leg_pd
.ends leg_array
