Output after enable
===================

With -30 dBFS applied and en rising, the first cut fell to 0.17 V and came within 1 dB of its
final value only 63 us after en, then crept 0.4 dB more by 200 us (typical, schematic). The input
common mode sat at vdd while en was low and settled through the 50 kOhm input bias into the 1 nF
that the bench placed outside the macro, and the offset integrator started from its rail.

Fix. The input is coupled on chip by 30 pF a side (lowdex_core), so the coupled nodes settle with
a 1.5 us time constant. While en is low, a transmission gate in offset_gm ties vint to vbal, the
balance level of the injection pair. vbal comes from a replica fed by the bench-current diode,
which is biased whether en is high or not, so the loop starts at zero correction.

The first version of that switch was a lone PMOS. In the enable bench at slow_cold (schematic),
the output then read 0.577 V 30 us after en at -60 dBFS, against a final value of 0.166 V. vint
rested at 0.22 V instead of 0.57 V, because vbal sits near mid-supply, where a lone PMOS is below
threshold at 1.08 V and -20 C, and the injection pair then started fully steered. The integrator
slews at about 2.6 mV/us once S6 limits, so it would have needed over 100 us. Both halves of the
gate fix it.

The same bench showed that ngspice finds no operating point of the disabled macro at slow_cold.
Its fallback, a transient operating point, left vbal at 0.27 V, still charging. The enable bench
therefore shunts every node to ground with 10 GOhm, which moves the integrator current by about
0.1 percent, and refuses any run whose log reports a transient operating point.

With both fixes, en to within 1 dB of the final value takes at most 10.5 us at typical, 12.9 us at
slow_cold and 11.2 us at fast_hot (enable bench, -60 and -30 dBFS, schematic). The output filter (200 kOhm with 16 pF)
sets most of it. A part whose offset needs a large correction still slews from balance after en,
since the hold level is the same for every part.
