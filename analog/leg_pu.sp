* leg_pu: one pull-up leg of the Heltra leg array, the unit of the segmented
* series-resistor termination (the replica instantiates the same unit).
* Ports: VDRV  regulated driver rail (0.87 V), source and bulk of the switch
*        VSS   ground, the rppd's bulk
*        G     gate from the predriver's PG net (low = leg on)
*        OUT   pad side of the leg
* One leg is ~1.69 kohm at tt (V/I at the driven high level 0.653 V): 34 legs in
* parallel make 50 ohm; 29.9 at ff_cold, 38.3 at ss_hot (a scratch DC sweep of one leg; the leg bench, benches/leg.sp, gives 33.9 legs at tt).
.subckt leg_pu VDRV VSS G OUT
* switch, 16 um in 4 fingers of 4 um: 211 ohm at tt (~12.5% of the leg). Its VSG
* is VDRV, not VDD, so only temperature moves it: +2% from 0 to 85 C, the leg
* +1.4% with the rppd. Wider would cost gate charge in the predriver for nothing.
* Junctions from the kit's even-finger formula: shared drains at SW.
XMP  SW G VDRV VDRV sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* rppd, w 2 um (kit advice for precision), 11.2 um long: 1.48 kohm at tt
XR   OUT SW VSS rppd w=2u l=11.2u
.ends leg_pu
