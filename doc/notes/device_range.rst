Devices inside the models' fitted range
=======================================

The kit fits its MOS models for a width of 0.15 to 10 um a finger (w/ng) and a length of 0.13 to
10 um. A longer device is drawn as a series stack of devices of at most 10 um, one instance for
each element, with one gate. ``tests/test_device_range.py`` reads every netlist in ``cells/`` and
fails, listing each device, where a MOS call lies outside that range. Copies made with m are
allowed, since each copy is a device of the stated size.

Slope DAC in ref_bias
---------------------

The DAC's base and bit devices were single 20 um devices. As stacks of two 10 um halves with the
same fingers, they carried about 11 percent less current at typical (15 percent at slow_cold, 7 at
fast_hot), so each finger is 0.565 um wide instead of 0.5 um. Operating points of ref_bias alone,
with 10 uA into ibias and every code in turn, then read:

================================  ================  ==============  ==============
                                  typical           slow_cold       fast_hot
================================  ================  ==============  ==============
DAC current, codes 0 and 15       4.59, 6.99 uA     4.28, 6.51 uA   4.86, 7.41 uA
change against the 20 um devices  +0.02 to +0.16 %  -3.8 %          +3.1 %
step, share of code 0             3.46 to 3.51 %    3.44 to 3.50 %  3.47 to 3.52 %
================================  ================  ==============  ==============

The steps stay even, and the span (code 15 over code 0) is 1.52 at every corner as before. The
untrimmed slope moves with the DAC current at slow_cold and fast_hot, which the slope trim takes
up. The trims bench at typical (``signoff sim signoff/lowdex.toml trims --corner typical``, cascade
extracted, other blocks schematic) reads no reversal: vbr rises by 1.99 to 2.58 mV a code through the
decoder, and the slope from its 3 us runs on the core by 0.131 to 0.148 mV/dB a code, from 4.65 to
6.75 mV/dB.

offset_gm
---------

The bottom devices of the divide-by-16 mirrors and of the subtracting mirror were 16 um long, and
each is now a stack of two 8 um halves. The ratios are between equal stacks, so they hold. The
offset_loop bench at typical read 76.0 degrees of phase margin, a 77.0 kHz high-pass corner and
4.3 mV at S6 before, and 76.1 degrees, 76.9 kHz and 4.1 mV after, with the enable hold of
doc/notes/enable_ibias.rst in place.

Not yet inside
--------------

bias_cgm's xn1 and xn2a to xn2d (40 um single fingers), xp3 (16 um fingers) and xs1 (30 um long)
are outside the range, so the test fails on that cell until it is redrawn. The miss is listed in
``signoff/pending``.
