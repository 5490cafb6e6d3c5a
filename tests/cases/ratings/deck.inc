* the deck's instance of the test netlist
XTX vdd 0 txp top
