Reference switch without gate drive at the slow corner
======================================================

The first power-down switch of the reference leg sat between IREF and the
drain of the input diode. At the slow corner its source rose with the diode
voltage, and with the body effect the switch had too little gate drive to
pass 50 uA. The whole bias bank was starved. In a slow-corner
``signoff sim`` run of that netlist version the PGA tail current read
0.9 mA in place of 4.4 mA.

The switch was moved to the source of the input diode, where its gate sees
the full supply, and the output branch of the mirror got an identical
switch so that the ratio stays 1:1. The bench reference pfet was widened to
W = 20 um at L = 0.5 um so that it stays in saturation at 1.62 V.
