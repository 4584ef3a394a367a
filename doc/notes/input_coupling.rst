Input coupling on chip
======================

The first cut needed 1 nF a side outside the macro, which a receiver on the same die can't have.
Connected directly, the pins follow the source's common mode, which starves S1's tail at
slow_cold from a 0.6 V source and eats R0's gate margin above about 0.79 V.

Fix. lowdex_core couples each pin into the cascade through a 30 pF cap_cmim (141.4 um square), with
the bottom plate on the pin side, so that its parasitic loads the source and not S1. The coupled
nodes (cinp, cinn) take their bias from the cascade's own 50 kOhm resistors, so the high-pass
corner is near 110 kHz and the nodes settle with a 1.5 us time constant after en. The bias
replica resistor xrcm is now a stage load (12.8 kOhm at 10 uA), because R0's large devices no
longer draw current through the bias resistors, so S1's inputs sit at the common mode of a stage
output (0.745 V at typical).

Loss at 2 MHz. The cascade's input capacitance is 0.75 pF a side (mostly R0's gates, by AC
analysis of the cascade at typical, schematic), so the 30 pF caps divide the signal by about
0.2 dB, and the high-pass adds about 0.01 dB. The trim takes out the gain, and the input noise
rises by the same 0.2 dB.
