* comparator: Heltra calibration comparator, continuous-time, IHP SG13G2.
* Ports: INP INN (0.2-0.45 V), EN (VDD level, high = on), OUT (VDD CMOS, high
* when INP > INN), VDDA (1.8-3.6 V front end, sg13_hv), VDD (output gate), VDRV
* (0.87 V, lv decision stages), VSS, BP (bias line: w2/l2 hv PMOS at BP = 10 uA).
* Sizes from build/tables (gmid_hv_*); junctions as/ad = w x 0.34 um.
.subckt comparator INP INN EN OUT VDDA VDD VDRV VSS BP

* ---- enable: EN (VDD level) to the VDDA switch gate CTL ----
* ENB: hv inverter on VDD (EN may overshoot; an hv gate takes it); static, small
XMEBN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEBP ENB EN VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* CTL pull-up: 2.5 uA (w/l 1/4 of the 2/2 unit) holds the switch off when EN is low
XMPU  CTL BP VDDA VDDA sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* CTL diode, own well: the switch's VSG stays 1.0-2.9 V over VDDA 1.8-3.6 V
XMPD  P1  P1  CTL CTL sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* P1 bleed, own well: holds P1 at 2.4-3.1 V when off (the NMOS below is rated 3.3 V)
XMBL  VSS BP  P1  P1  sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* cascode, gate at VDD: the EN device sees at most VDD - VT when off
XMNC  P1 VDD P2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNS  P2 EN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* top switch of the tail and bias branches: w 16 drops < 0.1 V at VDDA 1.8 V, ss_cold
XMSW  VA CTL VDDA VDDA sg13_hv_pmos w=16u l=0.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* ---- first stage: hv PMOS pair into an hv NMOS mirror ----
* tail 20 uA, 2 x the BP unit (w2 l2 at 10 uA), gate on the bias line (referred to
* VDDA); a diode of its own at VA put its gate node's NMOS sink at 3.30 V at turn-on
XMT   TC   BP VA VA sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* tail cascode, gate at BP: TC follows VDDA, so the tail keeps its VSD at every VDDA
XMTC  TAIL BP TC TC sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* pair: 0.5 uA/um, VSG ~0.82 V, gm/ID ~9.5; bulk on the tail (own well, no body effect)
XM1   D1   INP TAIL TAIL sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u
XM2   OUT1 INN TAIL TAIL sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u
* mirror: 1 uA/um, VGS ~0.74 V, gm/gds ~100; OUT1 stays below the tail (DR5)
XM3   D1   D1   VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XM4   OUT1 D1   VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XCO1  OUT1 VSS cparasitic c=3f

* ---- second stage: hv NMOS common source, lv PMOS load on VDRV ----
* same W/L as the mirror: 10 uA at balance, equal to the load
XM5   X5   OUT1 VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
* cascode, gate at VDD: shields X2 from OUT1's kick at turn-on
XM5C  X2   VDD  X5  VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.7u pd=20.7u
* bias branch: 10 uA (the 2/2 unit at BP) into the NMOS diode NBV
XMBV  BC   BP   VA  VA sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* its cascode, gate at BP, w 8 in weak inversion: XMBV keeps ~0.65 V of VSD
XMBC  NBV  BP   BC  BC sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNBV NBV  NBV  VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
* 10 uA to the lv load's diode PBV
XMNBM PBV  NBV  VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
* lv load and its diode, w 4 l 1: small VSG, so PBV leaves XMNBM 0.24-0.34 V of VDS
XMPBV PBV  PBV  VDRV VDRV sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPL  X2   PBV  VDRV VDRV sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCX2  X2 VSS cparasitic c=2f

* ---- off-state clamps (no DC current when EN is low) ----
* OUT1, D1 (alike, so the mirror stays balanced), TAIL and NBV to VSS
XMOF  OUT1 ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDF  D1   ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTF  TAIL ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBF  NBV  ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* TC and BC to VDD, gate P1 (high only when off): the cascodes then have VSG < 0
XMTCF TC   P1  VDD VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBCF BC   P1  VDD VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ~50 fF of MOS gate on P1: holds it against the clamps' gate charge as VDD ramps
XMCP1 VSS  P1  VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* P2 to VDD when off (hv: its gate is EN)
XMP2P P2   EN  VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* X5, PBV and X2 to VDRV when off: load off, inverters' input a clean 1
XMX5P X5   EN   VDRV VDRV sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBE PBV  EN   VDRV VDRV sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXP  X2   EN   VDRV VDRV sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- decision: X2 low = INP above INN; X4 = X2 squared on VDRV; OUT = !X4 & EN ----
* lv inverters on VDRV: no lv gate sees more than ~0.95 V
XMI1N X3 X2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1P X3 X2 VDRV VDRV sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* second inverter drives 6 um of hv gate (the output NOR)
XMI3N X4 X3 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3P X4 X3 VDRV VDRV sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* output NOR(X4, ENB) on VDD, all hv (VDD-level gate): X4 at VDRV leaves the top
* PMOS below threshold; ENB next to OUT, so OM sits at VDD when off
XMO1P OM   X4  VDD VDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMO2P OUT  ENB OM  VDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMO1N OUT  X4  VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO2N OUT  ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCOUT OUT VSS cparasitic c=5f

* wire loads on the long nets (inputs from the replica's select, bias line)
XCINP INP VSS cparasitic c=5f
XCINN INN VSS cparasitic c=5f
XCBP  BP  VDDA cparasitic c=5f
.ends comparator
