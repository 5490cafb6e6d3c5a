* err_amp: Heltra regulator error amplifier, one gain stage on sg13_hv devices.
* Ports: VREF FB OUT VDDA VSS BP
*   VREF  reference, ~0.87 V (+ input)     FB   feedback, the driver rail (- input)
*   OUT   output, drives the pass device's gate (rises when FB < VREF)
*   VDDA  3.0-3.6 V auxiliary rail, VSS ground
*   BP    PMOS gate bias from bias (an hv PMOS w 2 l 2 um at BP carries 10 uA)
* Topology: current-mirror (symmetrical) OTA with a PMOS input pair (VREF is
* low, so the pair hangs from VDDA), NMOS mirrors of ratio B = 4 to the output,
* NMOS cascodes on both output mirrors (the hv NMOS alone has VA ~10-20 V), and a
* PMOS 1:1 mirror that sources into OUT. OUT swings from ~1.0 V (cascode) to
* VDDA - ~0.55 V, where a clamp to VSS holds it (the kit's 3.3 V at VDDA 3.6 V),
* so it reaches 2.4 V at VDDA 3.0 V. Currents: tail 40 uA, each output branch
* 80 uA, cascode bias 10 uA, the clamp's bias ~12 uA: ~220 uA, ~0.73 mW at 3.3 V.
* Effective transconductance B * gm1 ~1.4 mS sets the loop's unity gain with
* the gate capacitance (C_C + pass device): >= 13 MHz at ss_hot.
* Sizes from build/tables (gm/ID, gm/gds at L 0.4-1 um, tt and ss_hot) and the
* loop bench. Junction areas: the kit's finger formula (z1 0.34, z2 0.38 um).
.subckt err_amp VREF FB OUT VDDA VSS BP
* tail: 4 x the bias unit (w 2 l 2 um) as one device with 4 fingers: 40 uA;
* strong inversion, VSD(sat) ~0.55-0.6 V, VSD >= 1.2 V at VDDA 3.0 V
XMT  TAIL BP VDDA VDDA sg13_hv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* input pair, bulk at the common source (its own n-well: no gate-bulk stress when
* FB is at 0 V and VDDA at 3.6 V). 20 uA each, w 200 l 0.5 um: gm/ID ~17 at
* ss_hot (tables: ~0.1 uA/um at L 0.4-0.6 um), gm1 ~0.34 mS
XM1  D1 VREF TAIL TAIL sg13_hv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XM2  D2 FB   TAIL TAIL sg13_hv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
* NMOS diodes, 20 uA, w 5 l 0.6 um (4 uA/um): VGS ~0.85 V, gm/ID ~8, so their
* mismatch refers to the input at gm_n/gm1 ~1/2; L 0.6 um keeps the mirror pole
* (gm ~0.17 mS over ~0.15 pF, mostly the input pair's drain) near 180 MHz
XMN1 D1 D1 VSS VSS sg13_hv_nmos w=5u l=0.6u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMN2 D2 D2 VSS VSS sg13_hv_nmos w=5u l=0.6u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
* output mirrors, B = 4 (8 fingers of the diodes' 2.5 um), 80 uA each
XMN4 C4 D1 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
XMN3 C3 D2 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
* cascodes, 80 uA, w 32 l 0.5 um (2.5 uA/um): a pole at C3/C4 near 1 GHz; both
* mirrors alike so their VDS match and the systematic offset stays small
XMC4 OUT VC C4 VSS sg13_hv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMC3 D3  VC C3 VSS sg13_hv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
* PMOS mirror 1:1, 80 uA, w 48 l 0.6 um: VA ~30 V (tables) sets the output's
* resistance (~0.4 Mohm, amplifier gain ~55 dB); L 0.6 rather than 1 um halves
* the D3 node's capacitance (+2 deg of loop phase margin)
XMP3 D3  D3 VDDA VDDA sg13_hv_pmos w=48u l=0.6u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
XMP4 OUT D3 VDDA VDDA sg13_hv_pmos w=48u l=0.6u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
* output limit (design review R5-1): a clamp from OUT, the pass gate, to VSS
* that conducts only within ~VDDA - 0.55 V, so that at VDDA 3.6 V the gate (to
* the pass device's bulk), the output cascode's drain and the gate clamp stay
* near 3.05 V against the kit's 3.3 V at every process. Before it, OUT rose to
* VDDA - 0.05 V (3.55 V at ss_cold) when the rail came up under a gate held
* high: the gate clamp rides on VDRV, the gate's capacitance couples the rail's
* and VDD's rise into it, and the amplifier pushes its full 160 uA until VDRV
* reaches VREF, so only a path to VSS can hold the gate. (A PMOS cascode in the
* mirror's output, tried first, limits nothing: the gate clamp takes the current
* and the cascode's source rises to VDDA with its drain.) The sink XMKS, a copy
* of the cascode-bias unit XMB1 (~12 uA at its higher VDS), pulls VG down through
* RK and the PMOS diode XMKD; the clamp XMKC, 16 x XMKD, each with its well at
* its source (no body effect in either), sinks OUT once OUT - VG exceeds XMKD's
* VSG. The limit is thus VDDA less RK's drop (~0.5 V) and the difference of two
* matched VSGs, not a threshold: it moves with rppd (+-10 %) and IB only.
* RK is the trade between rating and leakage: 55 kohm held the gate at 2.80-2.87 V
* but leaked ~1.4 uA into it at ss_hot, VDDA 3.0 V, full load (rail -1.1 mV);
* 30 kohm let it reach 3.15 V. At 40 kohm the gate peaks at 3.02-3.05 V at VDDA
* 3.6 V (reg bench, four corners) and the leak at ss_hot, VDDA 3.0 V, costs
* 1.2 dB of the full-load loop's DC gain (51.4 dB, loop bench); phase margin and
* the rail are unchanged. XMKD at 1.2 uA/um (w 10 l 1 um) sits near threshold,
* so XMKC is well into subthreshold at the ~1.9 V the gate needs at VDDA 3.0 V.
* RK: 40 kohm rppd, w 2 um (kit advice), 307 um long (a meander)
XRK  XK VDDA VSS rppd w=2u l=307u
XMKD VG VG XK XK sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMKC VSS VG OUT OUT sg13_hv_pmos w=160u l=1u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u
XMKS VG NB VSS VSS sg13_hv_nmos w=2.5u l=0.6u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* cascode gate: 10 uA through a stack that copies the mirror (w 2.5 l 0.6, the
* diodes' density) under the cascode (w 4 l 0.5, the cascodes' density), so the
* mirror outputs sit at the diodes' VGS
XMPB VC BP VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2 VC VC NB VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB1 NB NB VSS VSS sg13_hv_nmos w=2.5u l=0.6u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends err_amp
