* The eye post script's inputs (benches/eye.py), written after a top deck's
* transient: eye.dat (time, txp, txn and the IP's power ptot, which the deck has
* made with let) and eye.info (the bit timing from the DIN include's .csparam).
* A deck includes this file after its own .control block; ngspice runs the
* blocks in order, in the transient's plot.
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata eye.dat txp txn ptot
echo "ui=$&ui" > eye.info
echo "tdata=$&tdata" >> eye.info
echo "nwarm=$&nwarm" >> eye.info
echo "nprbs=$&nprbs" >> eye.info
echo "ntail=$&ntail" >> eye.info
.endc
