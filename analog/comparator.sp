* comparator: Heltra calibration comparator, continuous-time, IHP SG13G2.
* Ports: INP INN  analog inputs, common mode 0.2-0.45 V (replica taps)
*        EN       VDD-level enable, high = on; low = no current, OUT low
*        OUT      VDD CMOS decision, high when V(INP) > V(INN)
*        VDDA     3.0-3.6 V auxiliary rail (front end, sg13_hv only)
*        VDD      1.08-1.32 V rail (enable, output gate, cascode gates; sg13_hv)
*        VDRV     the regulated 0.87 V driver rail (the lv decision stages)
*        VSS      ground
*        BP       PMOS gate bias from the bias block: an sg13_hv_pmos w=2u l=2u
*                 with source at VDDA and gate at BP carries 10 uA
* Structure: hv PMOS pair (bulk on its own tail) into an hv NMOS mirror; its
* output OUT1 stays below the tail node (Vin + VSG, < 1.8 V), so no hv device
* sees more than its rating (DR5). OUT1 drives an hv NMOS common source stage
* whose load is an lv PMOS current source on VDRV; two lv inverters on VDRV
* square the decision, and an hv NOR with ENB on VDD makes OUT.
* Rails of the lv devices: every lv gate here swings on VDRV (0.87 V), so a
* switching edge's overshoot stays far below the lv rating (VDD's upper end,
* 1.32 V): largest lv gate voltage 0.94-0.96 V in the comp bench (all four
* corners) and 1.00 V in the startup benches at ff_cold, where VDRV peaks at
* 0.98 V during start-up. In the first cut the lv stages ran on VDD: at ff_cold
* VDD is 1.32 V itself, and the startup benches put 1.35 V on lv gates (the
* Miller overshoot of each CMOS edge past its rail; EN from the logic's buffer;
* X2 kicked above VDD when its off clamp let go). EN and every VDD-level node
* meet hv gates only.
* Power-down: a top switch (hv PMOS, XMSW) cuts the VDDA supply of the tail and
* of the bias branch. Its gate CTL is pulled to VDDA by a 2.5 uA hv PMOS source
* when EN is low, and to one PMOS VSG (~1 V) when EN is high, so the switch's
* VSG stays <= VDDA - 0.9 V (2.61 V at VDDA 3.6 V). The pull-down stack has a
* cascode with its gate at VDD, so the EN-gated device sees at most VDD - VT.
* No NMOS touches CTL, which sits at VDDA when off.
* Off state: no node floats. TAIL, D1, OUT1 and NBV are held at VSS, TC and BC
* at VDD (NMOS clamps gated by P1, which sits at VDDA less a PMOS VSG, ~2.3-3.0
* V, when off and near VSS when on), P2 at VDD, X5, X2 and PBV at VDRV. Only
* VA (about BP + VT, held by the tail device) is set by a device at the edge of
* conduction. The one DC path when off is the P1 bleed (tens of nA from VDDA,
* XMBL). Without the clamps, an op with EN low in a deck with the regulator and
* two leg arrays fell back to source stepping (tt, ss_hot, ff_cold); with them
* it does not (tt, ss_cold, ss_hot, ff_cold).
* Wells: the tail and bias-branch devices sit in a well at VA and their cascodes
* in their own wells (TC, BC), so no PMOS drain near VSS faces a well at VDDA:
* 3.6 V at ff_cold when off, and ~3.4 V while VDDA is up and VDD not yet.
* Sizes: from build/tables (gmid_hv_*_tt.csv, ss_hot.csv) at the currents given
* beside each device; junction areas written out (diffusion 0.34 um each side,
* as/ad = w * 0.34u, ps/pd = 2 (w + 0.34u)).
.subckt comparator INP INN EN OUT VDDA VDD VDRV VSS BP

* ---- enable: EN (VDD level) to the VDDA switch gate CTL ----
* ENB for the off-state clamps and the output gate: hv inverter on VDD (EN
* comes from the logic's buffer with that buffer's overshoot; an hv gate takes
* it), small (a static signal)
XMEBN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEBP ENB EN VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* CTL pull-up: 1/4 of the 10 uA reference (w/l 1/4 against 2/2), 2.5 uA while on
XMPU  CTL BP VDDA VDDA sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* diode, an hv PMOS in its own well at CTL: CTL low = P1 + VSG at 2.5 uA, so
* the switch VSG is 1.92-2.61 V (comp bench h1, ss_cold to ff_cold) and stays
* <= VDDA - 0.9 V. No NMOS touches CTL: off, CTL sits at VDDA (3.6 V at
* ff_cold), which an NMOS drain or gate would face from its bulk at the
* substrate (the first cut's NMOS diode did: 3.6 V in the startup benches at
* ff_cold against the 3.3 V rating)
XMPD  P1  P1  CTL CTL sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bleed: off, with nothing but leakage below it, P1 would float up to VDDA less
* the diode's leakage-level VSG, a few tenths of a volt at ff_cold, and put
* over 3.3 V on the NMOS below. This PMOS, in its own well at P1 with its gate
* at BP, sinks a set current instead: the diode and the bleed share VDDA - BP
* (the reference VSG). w 0.5 l 8: off, P1 sits at 2.31-3.00 V (ss_cold to
* ff_cold) and the comparator draws 23-76 nA (ss_cold to ss_hot; comp bench
* p1_off_v, i_off_na). On, P1 is near VSS, below BP, and the bleed is cut.
XMBL  VSS BP  P1  P1  sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* cascode, gate at VDD: keeps the EN device's drain below VDD - VT when off
XMNC  P1 VDD P2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNS  P2 EN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* top switch: VSG 1.9-2.6 V when on (comp bench h1), 30 uA through it drops a
* few mV
XMSW  VA CTL VDDA VDDA sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- first stage: hv PMOS pair into an hv NMOS mirror ----
* tail: 2 x the 10 uA reference (w 4u l 2u) = 20 uA, 10 uA per side
XMT   TC   BP VA VA sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* well at VA: VDDA while on, so the same device as with the well at VDDA; off,
* VA sits ~BP + VT, so the drain TC (VDD, or ~0.2 V with VDD absent) stays < 3 V
* from the well
* tail cascode, gate at VDD: TC sits at VDD + VSG (~2 V), so neither device sees
* more than ~1.7 V even while VA steps to VDDA at turn-on with TAIL still low
* (without it: 3.3 V across the tail at ff_cold); it leaves >= 0.4 V of VSD over
* the tail node (<= 1.45 V at Vin 0.45 V, ss_cold); own well at TC: its drain
* TAIL is clamped to VSS when off, 3.6 V below a well at VDDA
XMTC  TAIL VDD TC TC sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* pair: 10 uA in w 20u l 1u = 0.5 uA/um, VSG ~0.82 V, gm/ID ~9.5 (gmid_hv_pmos_tt,
* l 1): the tail sits at Vin + 0.82 V, which leaves the pair ~0.3 V of VSD over
* the mirror's VGS at Vin 0.2 V. Bulk tied to the tail (own well): no body effect,
* and the gate never sees more than VSG against its bulk.
XM1   D1   INP TAIL TAIL sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u
XM2   OUT1 INN TAIL TAIL sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u
* mirror: 10 uA in w 10u l 1u = 1 uA/um, VGS ~0.74 V (gmid_hv_nmos_tt, l 1),
* gm/gds ~100: first-stage gain ~60-80
XM3   D1   D1   VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XM4   OUT1 D1   VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XCO1  OUT1 VSS cparasitic c=3f

* ---- second stage: hv NMOS common source, lv PMOS load on VDRV ----
* same W/L as the mirror: 10 uA at balance equals the load current, so the
* systematic offset is small (and cancelled by the swap in any case)
XM5   X5   OUT1 VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
* cascode, gate at VDD: shields X2 from OUT1's gate-drain kick (X2 rose 0.15 V
* above its rail at ff_cold when OUT1 jumped at turn-on, with X2 on VDD). With
* X2 on VDRV it leaves saturation near X2's trip point (~0.43 V) where VDD -
* VGS is higher (ff_cold): there the stage gain is XM5's own
XM5C  X2   VDD  X5  VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.7u pd=20.7u
* load bias: 10 uA from VA (w 2u l 2u at BP) into an hv NMOS diode, mirrored 1:1
* into an lv PMOS diode on VDRV
XMBV  BC   BP   VA  VA sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode with its gate at VDD, as for the tail (3.5 V across XMBV at ff_cold
* turn-on without it); wells as for the tail pair XMT/XMTC (NBV is at VSS when off)
XMBC  NBV  VDD  BC  BC sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBV NBV  NBV  VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMNBM PBV  NBV  VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
* w 4u l 1u: wide for a small VSG at 10 uA, since VDRV - VSG is the mirror
* XMNBM's VDS: PBV 0.25-0.34 V while on (comp bench pbv_on_v, ss_cold to
* ff_cold)
XMPBV PBV  PBV  VDRV VDRV sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPL  X2   PBV  VDRV VDRV sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* (no decoupling cmim on PBV: one from PBV to VDRV, a cmim between two circuit
* nodes, stopped the startup bench at ff_cold with "timestep too small" at an X2
* edge; it ran through without it)
XCX2  X2 VSS cparasitic c=2f

* ---- off-state clamps (no DC current when EN is low) ----
* OUT1 to VSS: the common-source device is off
XMOF  OUT1 ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* D1 to VSS: the same device as on OUT1, so the mirror's two nodes stay loaded alike
XMDF  D1   ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* TAIL to VSS: the pair is off (gates at 0.2-0.45 V, source at 0)
XMTF  TAIL ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* NBV to VSS: the load-bias mirror is off
XMBF  NBV  ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* TC and BC to VDD: an NMOS with its gate at P1 (CTL - VT, 2.4-3.0 V when off),
* so off it passes VDD and on (P1 near VSS, source at VDD) it is cut; an EN-gated
* device cannot do it (VDD on its gate, TC ~2 V). Each cascode is then off at VSG 0.
XMTCF TC   P1  VDD VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBCF BC   P1  VDD VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* P1 to VSS, ~50 fF of hv NMOS gate: without it P1, which no device discharges
* when off, followed the clamps' gate charge to 3.87 V as VDD ramped after VDDA
* (ff_cold); with it 2.97 V. A MOS capacitor, not a cmim: the cmim's 55 mohm
* series resistor to its own node made the op fall back to source stepping.
XMCP1 VSS  P1  VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* P2 to VDD (below a cascode with its gate at VDD: at VDD it is off); hv PMOS,
* as its gate is EN
XMP2P P2   EN  VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* X5, PBV and X2 to VDRV: load off, the inverters' input a clean 1, and X5 at
* X2's level, so the cascode XM5C (gate at VDD) has no VDS between two clamps.
* hv PMOS with their well at VDRV: EN (0 or VDD) turns them on at VSG = VDRV
* and holds them off from 0.2-0.45 V above their source
XMX5P X5   EN   VDRV VDRV sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBE PBV  EN   VDRV VDRV sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXP  X2   EN   VDRV VDRV sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- decision: X2 low = INP above INN; X4 = X2 squared on VDRV; OUT = !X4 & EN ----
XMI1N X3 X2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1P X3 X2 VDRV VDRV sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* second inverter: drives the output gate's hv NMOS and PMOS (6 um of hv gate)
XMI3N X4 X3 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3P X4 X3 VDRV VDRV sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* output: NOR(X4, ENB) on VDD, all hv. X4 high (VDRV) leaves the top PMOS
* 0.21-0.45 V of VSG, below its threshold (VDD draws 0.05-44 nA while on, comp
* bench i_vdd_ua); X4 low gives it VSG = VDD. The decision input nearest the
* rail, ENB nearest OUT: off, ENB cuts the stack and the middle node OM sits at
* VDD through the X4 device (no floating node). The NMOS sees VGS = VDRV only:
* w 2u. With it the decision takes 49.1-54.6 ns after a 3 mV step (comp bench
* t_dec_ns, ff_cold to ss_hot; 48.6-51.9 ns with the first cut's lv stages on
* VDD), within the settle cycle (100 ns) of a comparison.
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
