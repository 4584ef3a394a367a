Offset loop out of range under mismatch
=======================================

Mismatch seed 1 at typical (trim record, doc/records/trim.typical.txt, schematic) read 0.48 V with
no input and 7.5 mV/dB at mid codes, so its untrimmed intercept lay 18 dB low and both trim codes
ended at their limits. The S6 outputs sat 281 mV apart, fully limited, and the integrator node of
offset_gm rested at 8 mV, against its rail. Three of 20 seeds did so.

Cause. The first-cut loop could inject at most its 1 uA tail a side into the 6.5 kOhm loads of S1,
and less in practice, because vint could rise only about 0.3 V above the PMOS diode level that the
injection pair used as its reference. The large devices of R0 drew their 0.8 uA a side from the
opposite inputs through the 50 kOhm bias resistors, which put their mismatch on the input as offset.

Fix. The large drains of rectifier_in go to vdd. The correction that the cascade then needs at S1's
outputs, found with an ideal nulling loop in a probe deck, is 0.35, 0.31 and 0.42 uA at one sigma
at typical, slow_cold and fast_hot (50 mismatch samples each, schematic). offset_gm was reworked
for about 3 uA of range:

- the injection pair has one 6 uA tail and 50 kOhm of degeneration (about 13 uS), and one common
  tail sends its noise to S1 in common mode only;
- its gates sit at vbal, near 0.65 V at every corner, from a replica of the injection device on
  350 kOhm, fed from the bench-current diode;
- the divide-by-16 mirrors are PMOS and NMOS self-cascodes, so vint can leave the diode level
  without a mirror error;
- the integrating capacitor is 24 pF, which keeps the crossover near 90 kHz.

An ideal current swept between S1's outputs in the offset_loop deck shows that the loop holds S6
within 4 mV of its rest from -3.0 to +2.75 uA at typical and fast_hot, and from -2.5 to +2.5 uA at
slow_cold, where S6 moves 12.6 mV at -2.75 uA. That is 0.85 to 0.92 of the tails. The range bench
reads the loop's correction as a share of the tails, and the rows hold its sigma to 0.2 and every
sample to 0.9, so that 4.5 sigma stays inside 0.9.

Failures met on the way. With the sense current divided by 96 to keep a 9 pF capacitor, the
subtracting mirror ran at 10 nA, and at fast_hot its gate sat at 76 mV. The loop then left 30 mV
at S6 with nominal devices and its crossover fell to 14 kHz (offset_loop bench, schematic). With
vint referred to the PMOS diode level, vint could rise only about 0.15 V at fast_hot before the
injection devices lost their drain headroom under S1's outputs, and the range sweep compressed
above 0.25 of the tails.

The range bench then reads a sigma of 0.106, 0.098 and 0.123 of the tails at typical, slow_cold
and fast_hot, with every one of 50 samples a corner within 0.31 (schematic), and the mean below
0.015. At the crossings (doc/crossings.rst) the sigma stays within 0.094 to 0.124.

What is left. The integrator's own mismatch leaves S6 at rest 8 to 11 mV from zero at one sigma
(range bench, 50 samples a corner), mostly from the sense tails and the divider mirrors, which the
400 kOhm sense degeneration scales to S6. Halving that needs about twice the integrating
capacitor. The trim takes out its effect on the intercept.
