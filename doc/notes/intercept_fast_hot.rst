Intercept drift at fast_hot
===========================

The first-cut sweep at fast_hot trimmed at 27 C and 1.2 V on ff devices, then held the codes at
85 C and 1.32 V. The fitted line then crossed zero 2.17 dB low (sweep record, schematic), against
the specification's 1.5 dB. Iptat was 0.44 uA at 27 C, from the plan's estimate of the law's
temperature shift, 20 log(T/300 K).

Sizing runs. Each process was trimmed at 27 C and 1.2 V with the two-point procedure (-50 and
-10 dBFS, the core with its decoder outputs driven), and the codes were then held at -20 C and
85 C at the corner's supply. The error is the two-point line's zero against -80 dBFS. With the
first-cut Iptat and the reworked cascade and offset loop (schematic):

+------------------------------+----------+---------+
| Process and supply           | -20 C    | 85 C    |
+==============================+==========+=========+
| tt, 1.2 V                    | -2.56 dB | +2.07 dB|
+------------------------------+----------+---------+
| ss, 1.08 V (slow_cold)       | +1.81 dB |         |
+------------------------------+----------+---------+
| ff, 1.32 V (fast_hot)        | -6.02 dB | -1.88 dB|
+------------------------------+----------+---------+

Cause. At a fixed supply the output falls as the temperature rises (tt), so a larger Iptat would
cancel the drift. The corners, though, are ruled by the supply. With the codes held at tt and
27 C, the zero moves -2.73 dB from 1.2 to 1.32 V. Feeding single blocks from a fixed 1.2 V in
otherwise equal runs showed that bias_cgm gives about -1.6 dB of it (its stage tails rise 6 percent),
while the rest spreads over the cascade, the sum mirror and the rectifier drains, partly in
opposite directions. Self-cascoding the PMOS mirrors of bias_cgm, or holding the sum mirror's
copy at the diode level, each moved the shift by less than 0.2 dB, and neither was kept.

Fix for the corners. Iptat is cut to 0.18 uA at 27 C (xp4 of bias_cgm), and Ifix to 1.97 uA
(xfix of ref_bias), so that the tap stays mid-range at 27 C. Every 0.1 uA of Iptat moves the held
zero by about 1 dB at fast_hot and 0.5 dB at slow_cold, in opposite directions from the supply.
The same runs with the final cells (schematic) give:

+------------------------------+-----------+-----------+----------+----------+
| Process and supply           | codes     | at 27 C   | -20 C    | 85 C     |
+==============================+===========+===========+==========+==========+
| tt, 1.2 V                    | 10, 18    | +0.11 dB  | -3.34 dB | +3.05 dB |
+------------------------------+-----------+-----------+----------+----------+
| ss, 1.08 V (slow_cold)       | 9, 19     | -0.11 dB  | +0.84 dB | +6.18 dB |
+------------------------------+-----------+-----------+----------+----------+
| ff, 1.32 V (fast_hot)        | 12, 14    | +0.08 dB  | -6.55 dB | -0.28 dB |
+------------------------------+-----------+-----------+----------+----------+

The corners (ss at -20 C, ff at 85 C) are within 1.5 dB on the two-point line. The sweep bench
with these cells, on the extracted cascade (``signoff sim`` with the cascade's layout listed),
fitted +0.65 dB at slow_cold (codes 9 and 19) and -0.91 dB at fast_hot (codes 12 and 14). CI
judges the same bench on the cascade's schematic at every corner.

What is left. The intercept now drifts more at a fixed supply, -3.3 dB at -20 C and +3.1 dB at
85 C on tt at 1.2 V, which the stretch row intercept_drift will show, and ss at 85 C and 1.08 V
reads +6.2 dB. Meeting both needs the supply sensitivity taken out first, and then Iptat sized from the drift at 1.2 V, which asks for
about 1 uA.

The supply sensitivity was later taken out at its causes and the correction sized again over the
whole range, as described in doc/notes/intercept_supply.rst.
