* regulator: Heltra driver-rail regulator, an sg13_hv NMOS source follower.
* Ports: VREF VDRV VDD VDDA VSS BP EAO PG
*   VREF  reference ~0.87 V (bench, through 1 kohm)   VDRV  regulated driver rail
*   VDD   1.08-1.32 V main supply, the pass device's drain
*   VDDA  3.0-3.6 V auxiliary rail for the amplifier  VSS   ground
*   BP    err_amp bias line from bias (BPA)
*   EAO   the amplifier's output; PG the pass gate with C_C and the clamp. The
*         parent joins EAO and PG with a wire; the loop bench breaks the loop there.
.include err_amp.sp
.subckt regulator VREF VDRV VDD VDDA VSS BP EAO PG
* error amplifier: FB is the rail itself (unity feedback: VDRV = VREF)
XA   VREF VDRV EAO VDDA VSS BP err_amp
* pass device: L 0.6 um (hv VGS rated 3.3 V only from there), W 3 mm in 300
* fingers of 10 um: ~2 uA/um at the 6 mA full load, inversion coefficient ~2-3,
* gm/ID ~10; its bulk is the substrate (VSB = VDRV)
XMP  VDD PG VDRV VSS sg13_hv_nmos w=3000u l=0.6u ng=300 as=573p ad=570p ps=3135u pd=3114u
* gate clamp: three diode-connected hv NMOS from PG down to VDRV. With VDRV low
* (VDDA up before VDD) the amplifier pushes its full B x tail = 160 uA into the
* stack; body effect (bulk at VSS) raises the upper two thresholds, so the
* devices are wide and short, 600 um / 0.45 um each. The reg bench's VDDA-first
* copy reads the stack's voltage there as the pass device's largest VGS
* (vgs_pass_max, VDDA at 3.6 V): 2.46 V at tt, 2.64 V at ss_cold, 2.52 V at
* ss_hot, 2.34 V at ff_cold, under the hv rating of 3.3 V; each diode sees < 0.9 V. The stack rides on VDRV, so
* it cannot bound the gate against VSS (the pass device's bulk) while the rail
* comes up: the amplifier's output clamp to VSS does (err_amp; the gate peaks
* at 3.02-3.05 V with VDDA at 3.6 V, reg bench, vhv_max, four corners). In
* regulation PG - VDRV is 0.78-1.04 V (reg bench, vpg_nl and vpg_fl less
* vdrv, four corners), ~0.3 V a diode, well under threshold: the stack is off.
XD1  PG PG K1 VSS sg13_hv_nmos w=600u l=0.45u ng=20 as=123p ad=114p ps=668.2u pd=607.6u
XD2  K1 K1 K2 VSS sg13_hv_nmos w=600u l=0.45u ng=20 as=123p ad=114p ps=668.2u pd=607.6u
XD3  K2 K2 VDRV VSS sg13_hv_nmos w=600u l=0.45u ng=20 as=123p ad=114p ps=668.2u pd=607.6u
* C_C: gate to VSS, 6.1 pF (64 x 64 um at 1.5 fF/um2), >= 4 x Cgd of the pass
* device: the dominant pole, and the divider that keeps VDD ripple off the gate
XCC  PG VSS cap_cmim w=64u l=64u
* C_DEC: 30 pF at VDRV, four 71 x 71 um cmim: takes the legs' switching charge
XCD1 VDRV VSS cap_cmim w=71u l=71u
XCD2 VDRV VSS cap_cmim w=71u l=71u
XCD3 VDRV VSS cap_cmim w=71u l=71u
XCD4 VDRV VSS cap_cmim w=71u l=71u
* bleed: ~0.5 mA at 0.87 V (1.74 kohm rppd, w 4 um): keeps gm/C_DEC of the
* follower above 3 x the loop's unity gain with the legs off
XRB  VDRV VSS VSS rppd w=4u l=26.5u
* wire loads: the gate net runs along the 3 mm device; the rail runs to the
* arrays, the replica and the feedback input
XWG  PG VSS cparasitic c=50f
XWE  EAO VSS cparasitic c=10f
XWR  VDRV VSS cparasitic c=100f
.ends regulator
