Enable with the bench current switched
======================================

offset_gm holds its integrator node vint at vbal, the balance level of the injection pair, while
en is low and for a few microseconds after en rises. The hold ends on a timer that charges from
the igm sink, which ref_bias draws from the bench current and only while en is high. The hold
therefore always ends 2.5 to 4.1 us after both en and the bench current are present, whatever the
bench current did before en. While the hold lasts, a copy of the vbal replica at 31 times its
current and the same density drives vbal and vint, so that both reach the balance level within
about 3 us even from 0 V. The copy is joined to vbal when en rises and leaves when the hold ends,
so that vbal keeps its 6 pF noise filter in operation. You can switch the bench current on
together with en, or leave it on, and the enable time stays within the 20 us of the enable_time
row either way.

======  ======================================================================
Signal  Meaning
======  ======================================================================
tm      timer, 3 pF charged at about 0.25 uA from igm, emptied while en is low
hold    tm below about 0.33 V: vint tied to vbal
join    en and hold: the copy drives vbal through a T gate
early   tm below about 0.64 V: with en, the copy's mirror is fed from ibias
======  ======================================================================

When the hold ends, a PMOS latches tm at vdd. The latch is cut while en is low, because a latch that
could hold tm against its reset left the hold open with en low, and in the enable bench the loop
then started from its rail. The copy's feed stops after the join has opened, because a feed that
stops first drags vbal down through the copy's diode. Its mirror gate is then cut from ibias and
drained by a weak device, because cutting the copy's 31 uA at its drain kicked the bench-current
node, which biases every block, by 10 mV at fast_hot. The middle of the T gate rests on the
injection tail while the copy is idle, because a single gate with the idle copy at 0 V leaked 11 nA
out of vbal at fast_hot and moved it by 3.5 mV.

While en is high and the hold has ended, every node of the copy and the timer is held by a
conducting device. In a first form the idle copy's mirror and diode and the timer node were held
only by leakage and the 0.25 uA charge, and 7 of the 50 operating points of the range bench at
slow_cold failed to converge.

Failing case
------------

A receiver that saves the 12 uA that the disabled macro draws switches the bench current on
together with en. With the previous offset_gm, an enable run from the bench's own deck, with the
bench current switched on by the en edge (10 ns) and watched for 40 us, read 0.562 V at -60 dBFS
40 us after en, against a final value of 0.186 V, which is 41 dB high (typical, mid codes, cascade
extracted, other blocks schematic). The -30 dBFS case was not run on the previous offset_gm.

Cause. vbal comes from the bench current alone, so vbal and the held vint sit at 0 V while the
bench current is off, and the hold ended with en. vint was then released at 0 V while vbal rose
to 0.63 V, the injection pair started fully steered, S6 limited on the offset, and the integrator
slewed at about 3 mV/us from its rail.

Fix. The hold lasts until the timer has run, and the copy lifts vbal and vint within that time.
With the first sizing the tie gate was 2 um wide, and at slow_cold vint lagged vbal by 40 mV while
the copy lifted both, so the tie and the join gates are 8 um wide (3 kOhm at slow_cold).

Results
-------

Enable bench (``signoff sim signoff/lowdex.toml enable --corner CORNER``), cascade extracted, other
blocks schematic, mid codes, nominal devices:

=====================================  ==============  ==============  ==============
en to within 1 dB at -60 and -30 dBFS  typical         slow_cold       fast_hot
=====================================  ==============  ==============  ==============
bench current on before en             8.39, 10.45 us  12.40, 8.96 us  2.60, 11.41 us
bench current switched with en         8.64, 10.44 us  13.64, 8.94 us  2.62, 11.21 us
previous offset_gm, CI run             8.9, 10.5 us    12.4, 9.5 us    2.8, 11.2 us
=====================================  ==============  ==============  ==============

The case with the bench current on before en is no slower than before. At fast_hot and -30 dBFS it
read 11.21 us in an earlier run of this design and 11.41 us here, while the output averaged over
each 0.25 us differed by at most 0.04 mV between the two runs, so the difference is the ripple at
twice the IF leaving the band one cycle later. At slow_cold the switched case takes 1.2 us longer
at -60 dBFS, because the hold ends 4.1 us after en, before the copy has quite settled through the
two join gates. In the design runs with the same timer the hold ended 3.3, 4.1 and 2.5 us after en
at typical, slow_cold and fast_hot.

Supply current with en low, from a 100 us transient of the macro with its decoder at typical
(schematic, mid codes, quiet input), read over its last 20 us:

================  ===========================================
Bench current     Drawn
================  ===========================================
10 uA into ibias  2.30 uA from vdd, plus the 10 uA into ibias
ibias open        0.275 uA from vdd
================  ===========================================

The previous offset_gm drew 2.29 and 0.268 uA in the same runs, so the added devices leak about
7 nA. With ibias open, nearly all of the 0.275 uA is leakage of the analog core, which drew
0.271 uA alone with its decoder outputs driven. No standby run was made at fast_hot, where the
leakage is larger.

Loop margin and range
---------------------

Benches offset_loop and range (``signoff sim``, schematic except the cascade, extracted):

===========================================  =====================  =====================  =====================
Row                                          typical                slow_cold              fast_hot
===========================================  =====================  =====================  =====================
offset_loop_phase_margin (high-pass corner)  76.1 deg (77 kHz)      76.4 deg (80 kHz)      75.5 deg (74 kHz)
the same, previous offset_gm, CI run         76.0 deg (77 kHz)      76.2 deg (80 kHz)      75.4 deg (74 kHz)
offset_range_sigma and samples, 50 samples   0.110, -0.34 to +0.21  0.103, -0.31 to +0.20  not run
the same, previous cells, CI run             0.088, -0.23 to +0.20  0.081, -0.21 to +0.18  0.101, -0.27 to +0.24
===========================================  =====================  =====================  =====================

The range rows moved because the stacked DAC devices in ref_bias come before the cascade in the
netlist, so every later device takes a different mismatch draw for the same seed. With only the new
ref_bias and the previous offset_gm, the range bench at typical read 0.110 and -0.34 to +0.22, the
same as with the new offset_gm.

Note that the hold also lasts 2.5 to 4.1 us after en when the bench current was on before en, so
that a part whose offset needs a large correction starts that correction up to 4 us later than
before. The enable bench runs nominal devices and does not show this, and no enable run under
mismatch was made. The copy's level and the replica's also differ by their mismatch, a few
millivolts, which the loop corrects after the hold like any offset.

CPU. The bench makes six runs at each corner instead of four. In the runs above (two ngspice
processes at a time, with other benches sharing the machine) the two added runs took 193, 232 and
170 CPU s at typical, slow_cold and fast_hot. At typical three of the four enable runs stalled with
'timestep too small' in the trapezoidal setting near the end of the hold, and the bench repeated
them at the tight setting (gear, reltol 1e-4, 10 ns), which roughly doubles their cost. The bench
printed 575, 560 and 433 CPU s, against 642 s for all three corners in the last CI run, and the
CPU of each stalled attempt is not in these figures.
