* rshunt.inc: the simulator option of every deck that holds the extracted leg array.
* rshunt: 1 Tohm from every node to ground (1 pA/V). The extracted leg array holds
* each rppd body as a floating net (only coupling capacitors, tied to ground by
* the extraction's 1e15 ohm); with those alone a transient took ~4.5x as long a
* timepoint (drv bench at tt: 6.6 min against 1.4 min on the schematic). Only the
* decks that hold the array carry it: the comp bench at ss_cold stopped on
* "timestep too small" at the comparator's turn-on with it.
.option rshunt=1e12
