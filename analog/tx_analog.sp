* tx_analog: the whole Heltra transmit driver on transistors, both outputs.
* Parent cell: it holds only instances and wire loads; decks .include it, and the
* sign-off netlist supplies the leaf cells (leg_array, extracted from its layout;
* leg_pu, leg_pd, predriver, splitter, comparator, err_amp, bias).
*
* Ports
*  VDD VSS        1.2 V supply (pre-drivers, comparator output, pass-device drain)
*  VDDA           3.3 V auxiliary rail (error amplifier, comparator front end, bias)
*  VREF           0.87 V reference for the regulator (bench feeds it through 1 kohm)
*  IBIAS          10 uA drawn out of the bias diode by the bench
*  VDRV           the regulated 0.87 V driver rail (brought out)
*  RREF           the 150 ohm reference resistor's lower end (bench resistor to VDRV)
*  DIN            serial data, VDD CMOS
*  TXP TXN        line outputs
*  ENP0..5 ENN0..5   main enables from heltra_ctrl (group 0 base, 1..5 code bits)
*  CD0..6 CU0..6  replica codes in quarter legs (pull-down, pull-up)
*  ENA ENB SEL0 SEL1 SWAP CMPEN   replica and comparator control from heltra_cal
*  CMP            comparator decision to heltra_cal
.include replica.sp
.include regulator.sp
.subckt tx_analog VDD VSS VDDA VREF IBIAS VDRV RREF DIN TXP TXN
+ ENP0 ENP1 ENP2 ENP3 ENP4 ENP5 ENN0 ENN1 ENN2 ENN3 ENN4 ENN5
+ CD0 CD1 CD2 CD3 CD4 CD5 CD6 CU0 CU1 CU2 CU3 CU4 CU5 CU6
+ ENA ENB SEL0 SEL1 SWAP CMPEN CMP
XBIAS IBIAS BPA BPC VDDA VSS bias
* the loop-break point of the regulator (EAO, PG) is one net here
XREG  VREF VDRV VDD VDDA VSS BPA GPASS GPASS regulator
XSPL  DIN D DB VDD VSS splitter
XPREP D  ENP0 ENP1 ENP2 ENP3 ENP4 ENP5 ENN0 ENN1 ENN2 ENN3 ENN4 ENN5
+ PGP0 PGP1 PGP2 PGP3 PGP4 PGP5 NGP0 NGP1 NGP2 NGP3 NGP4 NGP5 VDD VSS predriver
XPREN DB ENP0 ENP1 ENP2 ENP3 ENP4 ENP5 ENN0 ENN1 ENN2 ENN3 ENN4 ENN5
+ PGN0 PGN1 PGN2 PGN3 PGN4 PGN5 NGN0 NGN1 NGN2 NGN3 NGN4 NGN5 VDD VSS predriver
XARRP VDRV VSS TXP PGP0 PGP1 PGP2 PGP3 PGP4 PGP5 NGP0 NGP1 NGP2 NGP3 NGP4 NGP5 leg_array
XARRN VDRV VSS TXN PGN0 PGN1 PGN2 PGN3 PGN4 PGN5 NGN0 NGN1 NGN2 NGN3 NGN4 NGN5 leg_array
XREP  VDRV VSS VDD VREF RREF CD0 CD1 CD2 CD3 CD4 CD5 CD6 CU0 CU1 CU2 CU3 CU4 CU5 CU6
+ ENA ENB SEL0 SEL1 SWAP CMPEN INP INN replica
XCMP  INP INN CMPEN CMP VDDA VDD VDRV VSS BPC comparator
* VDRV distribution: a wide strap from the regulator to each array and the replica,
* ~100 um each; its resistance is not modelled (no kit element for a metal strap),
* its capacitance is: ~20 fF per branch.
XCWP VDRV VSS cparasitic c=20f
XCWN VDRV VSS cparasitic c=20f
XCWR VDRV VSS cparasitic c=20f
* pad routing from the array to the pad, ~50 um of Metal5 each
XCPP TXP VSS cparasitic c=10f
XCPN TXN VSS cparasitic c=10f
.ends tx_analog
