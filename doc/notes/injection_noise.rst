Noise from the offset injection
===============================

With the input coupled on chip and the wider-range offset_gm in its first form, the noise bench at
typical read 41.9 uVrms (schematic), against 30.4 uVrms with the first-cut offset_gm in the same
deck. Doubling the coupling caps to 60 pF moved it only to 39.8 uVrms, so the 50 kOhm input bias
was not the cause.

Cause. The injection pair had a 3 uA tail a side, and each tail's noise current went almost whole
into its own S1 output, differentially. The replica that sets vbal puts the thermal noise of its
350 kOhm resistor on the reference gate, and the pair turns that into current at about 13 uS.

Fix. The pair has one 6 uA tail, with the degeneration split into two 25 kOhm halves, so the tail
noise reaches S1 in common mode. A 6 pF cap_cmim on vbal filters the resistor noise above about
70 kHz. The noise bench then reads 31.8 uVrms at typical (schematic).
