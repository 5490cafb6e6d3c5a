* heltra_tx: the Heltra transmit driver with its calibration logic: tx_analog
* (transistors) and heltra_io (the logic in d_cosim, its bridges and buffers).
* Parent cell: decks .include it, and define the logic's d_cosim model and link
* its image into the run folder (see analog/heltra_io.sp).
*
* Ports
*  VDD VSS VDDA VREF IBIAS VDRV RREF DIN TXP TXN   as tx_analog (analog/tx_analog.sp)
*  CAL_CLK RST_N TX_EN   logic inputs, VDD CMOS (10 MHz calibration clock,
*                        reset: calibration starts at its release, output enable)
*  CAL_DONE CAL_ERR      status outputs, VDD CMOS, buffered
* Internal nets a deck may probe (xNAME.NET): CODE_P0..4, CODE_N0..4 (the main
* codes), ENP0..5 ENN0..5 CD0..6 CU0..6 ENA ENB SEL0 SEL1 SWAP CMPEN CMP.
.include heltra_io.sp
.include tx_analog.sp

.subckt heltra_tx VDD VSS VDDA VREF IBIAS VDRV RREF DIN TXP TXN CAL_CLK RST_N TX_EN CAL_DONE CAL_ERR
XL VDD VSS CAL_CLK RST_N TX_EN CMP
+ CAL_DONE CAL_ERR ENA ENB SEL1 SEL0 SWAP CMPEN CD6 CD5 CD4 CD3 CD2 CD1 CD0 CU6 CU5 CU4 CU3 CU2 CU1 CU0 ENP5 ENP4 ENP3 ENP2 ENP1 ENP0 ENN5 ENN4 ENN3 ENN2 ENN1 ENN0 CODE_P4 CODE_P3 CODE_P2 CODE_P1 CODE_P0 CODE_N4 CODE_N3 CODE_N2 CODE_N1 CODE_N0 heltra_io
XA VDD VSS VDDA VREF IBIAS VDRV RREF DIN TXP TXN
+ ENP0 ENP1 ENP2 ENP3 ENP4 ENP5 ENN0 ENN1 ENN2 ENN3 ENN4 ENN5
+ CD0 CD1 CD2 CD3 CD4 CD5 CD6 CU0 CU1 CU2 CU3 CU4 CU5 CU6
+ ENA ENB SEL0 SEL1 SWAP CMPEN CMP tx_analog
.ends heltra_tx
