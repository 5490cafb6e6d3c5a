* leg_pu: one pull-up leg of the Heltra leg array, the unit of the segmented
* series-resistor termination (the replica instantiates the same unit).
* Ports: VDRV  regulated driver rail (0.87 V), source and bulk of the switch
*        VSS   ground, the rppd's bulk
*        G     gate from the predriver's PG net (low = leg on)
*        OUT   pad side of the leg
* One leg is ~1.69 kohm at tt (V/I at the driven high level 0.653 V): 34 legs in
* parallel make 50 ohm. The leg bench (benches/leg.sp, count_up, on the extracted
* array): 34.0 legs at tt, 38.6 at ss_cold, 39.0 at ss_hot, 29.6 at ff_cold, inside
* the 16..47 range with >= 8 legs to spare; held-code drift 1.4% at tt.
.subckt leg_pu VDRV VSS G OUT
* switch, 10 um in 2 fingers of 5 um: ~340 ohm at tt by scaling the 16 um
* switch's 211 ohm (~20% of the leg). Its VSG is VDRV, not VDD, so only
* temperature moves it; the held-code drift of the leg stays 1.4% (leg bench).
* 10 um rather than 16 um cuts the gate charge the predriver moves on every PG edge by ~40%; the rppd is shorter by the switch's
* added ~130 ohm (1 um at 130 ohm/um) so the leg stays at ~1.69 kohm.
* Junctions from the kit's even-finger formula: shared drain at SW.
XMP  SW G VDRV VDRV sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* rppd, w 2 um (kit advice for precision), 10.2 um long: 1.36 kohm at tt
XR   OUT SW VSS rppd w=2u l=10.2u
.ends leg_pu
