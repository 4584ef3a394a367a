Intercept over supply and temperature
=====================================

The codes are found at 27 C and 1.2 V and then held over 1.08 to 1.32 V and -20 to 85 C. The
first bias design held the intercept only at the three sign-off corners. At tt with mid codes the
zero of the line through -50 and -10 dBFS moved +2.98 dB at 1.08 V and -2.78 dB at 1.32 V
against 1.2 V (27 C), about 24 dB/V, and Iptat had been sized so that this supply shift and the
temperature drift of about 0.06 dB/C cancelled at slow_cold and fast_hot only.

All figures in this note come from design runs of the analog core with the decoder's outputs
driven at mid codes, the cascade from its schematic with its wire-load estimates, a 2 MHz source
through 1 kOhm a leg at 0.6 V, each level its own 25 us run from the operating point, averaged
over its last 5 us. They come from a one-off script that is not kept. The figures that CI judges
come from the drift and sweep benches, which trim first and simulate the extracted cascade.

Cause
-----

Each block was fed in turn from a fixed 1.2 V while the rest saw 1.32 V (tt, 27 C). bias_cgm
gave -1.52 dB of the -2.78 dB and the cascade with the sum mirror -1.31 dB, while ref_bias, the
op-amp and the offset loop together gave +0.06 dB. The cascade and the sum mirror share isum, a
node one VSG under vdd, so they were only fed together.

Operating points then showed where the current followed the supply (tt, 27 C, change over 1.08 to
1.32 V per volt of supply):

+---------------------------------------------+---------+----------------------------------------+
| Current                                     | Change  | Cause                                  |
+=============================================+=========+========================================+
| Constant-gm core                            | 31 %/V  | xn2a to xn2d drain at vp, one VSG      |
|                                             |         | under vdd, xn1 at its own VGS          |
+---------------------------------------------+---------+----------------------------------------+
| Stage tails                                 | 52 %/V  | the core, and the tails' drains follow |
|                                             |         | vdd with vtop while xn3 sits at its VGS|
+---------------------------------------------+---------+----------------------------------------+
| Rectifier tails                             | 30 %/V  | the dac's drains follow vdd, and the   |
|                                             |         | tails' drains follow the stage outputs |
+---------------------------------------------+---------+----------------------------------------+
| String and pedestal currents (Istr, Ifix)   | 20 %/V  | xnp drains at gp, one VSG under vdd    |
+---------------------------------------------+---------+----------------------------------------+

The string and pedestal currents move together, so Vref and Rf Ifix cancel. With ideal tails and
bias_cgm on a fixed supply the zero moved 0.02 dB from 1.08 to 1.32 V, so the tails and the core
were the whole intercept shift, while the slope then moved 8% because of the rectifier tails.

Fix
---

- The core's ratio devices are self-cascodes with equal bottoms on both sides, the K = 4 side under
  a cascode xc2 whose gate is vbn, and every PMOS copy of the core is a self-cascode with wide
  bottoms for headroom at slow_cold. The core current then moves 0.4 to 0.9 %/V.
- xn3, the stage unit, drains at a replica of the stage tail level. A copy of the core current
  through rppd from vdd gives vstage, the stage output level, and xq, a pair side at the pair's
  density, puts xn3's drain one pair VGS below it. A two-stage loop trims vbn until xn3 sinks what
  xp3 sources, and holds xp3's drain one VSG of xs under vdd, so xq sees a pair's drain voltage at
  every supply. The stage tails then move 0.5 to 1.2 %/V.
- In ref_bias, xr drains at the rectifier tail level through a replica pair xqr on vstage, vbr is
  driven by a follower loop, and xdc holds the dac's drains one VGS under er. The dac moves 0.1 to
  0.3 %/V. A start-up device opens xdc's path until vbr rises after en.
- The temperature correction is sunk and sourced at vg. A PTAT copy of the core (0.18 uA at 27 C)
  is sunk, and a larger VGS/R current (0.7 uA) is sourced, whose size holds over process. The
  0.44 uA that they leave at 27 C comes back from a sink on the bench current in ref_bias, so that
  Ifix keeps its full size and Rf Ifix still cancels Vref with supply.

After the fix the held zero on a line fitted over -60 to 0 dBFS in 15 dB steps moved, from 1.08 to
1.32 V: +0.04 and -0.23 dB at tt, +0.12 and -0.17 dB at ss, -0.04 and -0.47 dB at ff, at -20 and
85 C. Against 27 C and 1.2 V at the same process (mid codes, fitted line):

+---------+----------------+----------------+----------------+----------------+
| Process | 1.08 V, -20 C  | 1.08 V, 85 C   | 1.32 V, -20 C  | 1.32 V, 85 C   |
+=========+================+================+================+================+
| tt      | -0.90 dB       | +0.46 dB       | -0.86 dB       | +0.23 dB       |
+---------+----------------+----------------+----------------+----------------+
| ss, wcs | -1.07 dB       | +1.17 dB       | -0.95 dB       | +1.00 dB       |
+---------+----------------+----------------+----------------+----------------+
| ff, bcs | -0.71 dB       | -0.54 dB       | -0.75 dB       | -1.01 dB       |
+---------+----------------+----------------+----------------+----------------+

The trim sets the two-point line's zero at -80 dBFS at 27 C, where the fitted line lies 0.12 to
0.30 dB lower. The remaining spread is temperature at a fixed supply, and it differs by process:
from 27 to 85 C ss needs about 60% more correction than ff. Both the PTAT copy of the core, whose
current at ff is 14% above tt and grows 24% from 27 to 85 C against 21% at tt, and the law itself
carry that difference. Ideal PTAT tails, equal at every process, left the same ordering (ss +2.06,
tt +1.17, ff +0.26 dB from 27 to 85 C at 1.2 V), so the tails' own temperature coefficient is not
its cause.

Attempts not kept
-----------------

- Self-cascoded NMOS ratio devices with 0.5 um tops and no cascode: the core still moved 7 %/V,
  because the tops' drain-induced shift moved the bottoms' few Ut of drain voltage. Longer tops and
  xc2 took it out.
- A follower from the loop node to vbn: the loop node sat at a fixed level, so xq lost its drain
  voltage at ff, -20 C and 1.32 V, or xp3 its own at ss, 85 C and 1.08 V, at every follower size
  tried (2u/2u, 8u/1u, 4u/1u). The two-stage loop puts that node one VSG under vdd.
- xq at 2 um length: d3 sat above the tails and tracked them worse.
- A 16x self-cascode ratio in the core to take out the core's super-PTAT current at ff: the
  temperature coefficient did not change (+24.0% at ff from 27 to 85 C).
- Iptat as a PTAT copy alone, 0.66 and 1.0 uA: 1 uA cancels the tt drift, but Rf Iptat does not
  scale with rppd while the bench-current Ifix that offsets it does, which moves the untrimmed
  intercept by about 2 dB at an rppd corner.
- Equal PTAT and VGS/R shares (zero net current at 27 C, so no rppd dependence): ff at 85 C read
  -1.6 dB, because the PTAT share carries the core's process dependence.
- The VGS/R share offset by a smaller Ifix: Rf Ifix no longer cancelled Vref, whose string current
  moves 20 %/V with supply, and the supply shift grew to 0.5 to 0.9 dB.
- The first start of the vbr loop: xdc's gate is er, which is fed through xdc, and when en rose
  vstage fell by 0.5 to 0.7 V and pulled er to -0.3 V through xqr's gate charge. A 0.14 uA leak into
  er restarted it only after 15 us. A smaller xqr and a start-up device that opens xdc's path until
  vbr is up restart it within the startup bench's 5 us at every corner.
