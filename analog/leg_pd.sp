* leg_pd: one pull-down leg of the Heltra leg array, the unit of the segmented
* series-resistor termination (the replica instantiates the same unit).
* Ports: VSS  ground, and the bulk of the switch and of the rppd
*        G    gate from the predriver's NG net (high = leg on)
*        OUT  pad side of the leg
* One leg is ~1.69 kohm at tt (V/I at the driven low level 0.218 V): 34 legs in
* parallel make 50 ohm. The leg bench (benches/leg.sp, count_dn, on the extracted
* array): 33.8 legs at tt, 37.2 at ss_cold, 37.9 at ss_hot, 30.3 at ff_cold.
.subckt leg_pd VSS G OUT
* switch, 8 um in 2 fingers of 4 um: 79 ohm at tt (~5% of the leg). It drifts
* +55% from 0 C/1.32 V to 85 C/1.08 V, which moves the leg by 3.5%; 6 um gave
* 4.4% and left no margin for one code step and half a leg inside 45..55 ohm.
* Junctions from the kit's even-finger formula: shared drain in the middle at SW.
XMN  SW G VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* rppd, w 2 um (kit advice for precision), 12.2 um long: 1.61 kohm at tt, 95% of
* the leg; its TC1 (170 ppm/K) is the other 1.4% of the drift
XR   OUT SW VSS rppd w=2u l=12.2u
.ends leg_pd
