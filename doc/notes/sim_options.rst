Simulator options of the transistor benches
===========================================

The command benches (sweep, settle, trims, channel, ripple) write their own ``.options`` line into
every deck they run, after the configuration's header, so it replaces ``reltol=1e-4 method=gear`` of
``[spice]`` for those decks only. The setting is chosen per corner by ``bench_options`` in
``benches/chip.py``:

=========  ================================  ================
Corner     Options                           Largest step
=========  ================================  ================
typical    ``reltol=3e-4 method=trap``       20 ns
slow_cold  ``reltol=2e-4 method=gear``       10 ns
fast_hot   ``reltol=3e-4 method=trap``       20 ns
=========  ================================  ================

A looser setting is accepted only where every reading lies within 0.05 dB of the tight setting
(``reltol=1e-4 method=gear``, 10 ns) at that corner. A run that stops with "timestep too small" is
run again down a ladder of two settings, each once (``RERUN_LADDER`` in ``benches/chip.py``): the
tight setting with a 10 ns step, then ``reltol=1e-4 method=trap`` with a 5 ns step, and it fails
only when the last one stalls too. The channel, sweep, settle, trims and ripple benches print
``stalled_reruns``; the enable bench prints each rerun's name (``_tight``, ``_last``).

The second rung was added for the enable runs. At the hold's release, 3 to 4 us after en, four of
the twelve runs of the clean-clone CI run of 961fe01 (cascade extracted, other blocks schematic) stalled at their corner's setting (trap 3e-4 at typical,
gear 2e-4 at slow_cold) and passed at the tight setting. The same four decks, run by hand, passed
at both ``reltol=1e-4 method=trap`` and ``method=gear`` with a 5 ns step. Small changes elsewhere
in the deck (a capacitor on the hold node, a resistor for the copy's gate switch) moved the stall
from one run to another rather than removing it, so a stall of the tight setting on another host's
arithmetic can't be ruled out, and the ladder gives such a run a setting of the other method.

Comparison
----------

Each reading is one level held 25 us from the no-input operating point, averaged over the last
5 us, on the analog core with the decoder's outputs driven at mid codes, schematic. The difference
is the reading at the candidate setting less the reading at the tight setting, and dB are taken at
the tight setting's slope between -50 and -10 dBFS. CPU is ngspice's own, summed over the five
levels.

=========  ==================  ====  ====  ====  ====  ====  ======  =====  =======
Corner     Setting             -60   -50   -30   -10   0     Worst   Worst  CPU
                               (mV)  (mV)  (mV)  (mV)  (mV)  (mV)    (dB)   (s)
=========  ==================  ====  ====  ====  ====  ====  ======  =====  =======
typical    tight                                                            401
typical    trap 3e-4           0.21  0.31  0.28  0.13  0.16  0.31    0.034  232
typical    trap 3e-4, 20 ns    0.16  0.20  -.07  -.04  -.04  0.20    0.021  209
typical    trap 1e-3           0.25  0.39  -.89  -1.4  fail  1.44    0.153  138
slow_cold  tight                                                            334
slow_cold  trap 3e-4           0.30  0.64  0.47  0.40  0.39  0.64    0.066  215
slow_cold  trap 3e-4, 20 ns                fail              0.50    0.052  162
slow_cold  tight (second run)                                               309
slow_cold  gear 3e-4           0.19  -.02  -.48  -.36  -.53  0.53    0.055  250
slow_cold  trap 1e-4           0.28  0.54  0.54  0.52  0.50  0.54    0.056  248
fast_hot   tight                                                            402
fast_hot   trap 3e-4           0.17  0.28  0.31  0.26  0.29  0.31    0.035  254
fast_hot   trap 3e-4, 20 ns                                  0.23    0.025  226
=========  ==================  ====  ====  ====  ====  ====  ======  =====  =======

"fail" marks a run that stopped with "timestep too small", and its worst figure is taken over the
levels that ran. The tight slopes were 9.40, 9.65 and 9.03 mV/dB at typical, slow_cold and
fast_hot, so 0.05 dB is 0.45 to 0.48 mV.

At slow_cold no candidate of this first comparison stays within 0.05 dB. Trap differs from gear by
a near-constant 0.3 to 0.6 mV there at either reltol, so the method and not the tolerance sets the
difference. Gear at reltol 2e-4 was tried on the extraction (below) and is used. A 20 ns largest
step saved about 10% here and stalled at slow_cold, so it is used only at typical and fast_hot,
where the extraction cleared it (below). Trap at reltol 1e-3 both stalled and read 1.4 mV off, so
it is not used. Note that trap saves only 35 to 40% against the tight setting with a 10 ns step,
because the step stays at its limit through most of a run and each step takes two or three Newton
iterations at any reltol.

The comparison was made on the schematic in two runs. The offset loop's cell changed between them,
which moved the tight readings at slow_cold by 0.2 to 0.3 mV, so compare settings only within one
run. Decks that carry the decoder (channel, the tap steps of trims) and the 220 us settle runs were
not compared separately.

On the extracted cascade
------------------------

The comparison was repeated once the benches simulate the extracted cascade (layout/merge.py),
with the same five levels at mid codes, on ``records/lowdex.toml`` with its command set to the
settings named:

=========  ==================  ====  ====  ====  ====  ====  =====  =======
Corner     Setting             -60   -50   -30   -10   0     Worst  CPU
                               (mV)  (mV)  (mV)  (mV)  (mV)  (dB)   (s)
=========  ==================  ====  ====  ====  ====  ====  =====  =======
typical    tight                                                    486
typical    trap 3e-4           0.20  0.31  0.22  0.20  0.26  0.034  280
slow_cold  tight                                                    330
slow_cold  gear 2e-4           0.15  -.16  -.31  -.25  -.28  0.032  261
slow_cold  trap 2e-4           0.28  0.70  0.43  0.42  0.39  0.073  224
fast_hot   tight                                                    495
fast_hot   trap 3e-4           0.12  0.25  0.28  0.25  0.30  0.033  298
typical    tight (second run)                                       432
typical    trap 3e-4, 20 ns    0.12  0.26  -.08  -.09  0.01  0.028  214
fast_hot   tight (second run)                                       447
fast_hot   trap 3e-4, 20 ns    0.00  0.10  0.23  0.13  0.08  0.025  256
=========  ==================  ====  ====  ====  ====  ====  =====  =======

The tight slopes were 9.36, 9.60 and 9.05 mV/dB. Trap stays 0.2 to 0.7 mV off at slow_cold at
reltol 2e-4 as at 1e-4, past 0.05 dB at -50 dBFS, while gear at reltol 2e-4 stays within 0.032 dB
and saves 21% of the tight setting's CPU, so slow_cold now runs gear at 2e-4. At typical and fast_hot
a 20 ns largest step with trap at 3e-4 stays within 0.028 dB and takes half the tight setting's
CPU, against about 60% with a 10 ns step, so those corners run with 20 ns. The second runs were
made with the bench set to ``python3 -m benches.options tight trap_3e4_20n``, at a lighter load
than the first, so compare CPU within one run.

Larger steps and a looser truncation test
-----------------------------------------

With every level on the extraction already at about 200 CPU s for five levels, three more ways to
cut the step count were compared against the tight setting in the same way (``signoff sim`` of
the options bench, five levels each, extracted, mid codes):

=========  ==========================  =====  =======  ====================================
Corner     Setting                     Worst  CPU      Result
                                       (dB)   (s)
=========  ==========================  =====  =======  ====================================
typical    trap 3e-4, 20 ns            0.028  202      the setting in use
typical    trap 3e-4, 30 ns            0.047  206      no saving
typical    trap 3e-4, 40 ns            0.060  204      no saving, past 0.05 dB
fast_hot   trap 3e-4, 20 ns            0.019  236      the setting in use
fast_hot   trap 3e-4, 30 ns            0.015  223      6% saving
fast_hot   trap 3e-4, 40 ns            0.015  235      no saving
typical    trap 3e-4, 20 ns, trtol 14  fail            stalled at -30 and -10 dBFS
typical    trap 5e-4, 20 ns            fail            stalled at -30 and -10 dBFS
slow_cold  gear 2e-4                   0.031  254      the setting in use
slow_cold  gear 2e-4, trtol 14         0.072  203      past 0.05 dB
slow_cold  gear 2e-4, 20 ns                   same     no saving at -60 to -30 dBFS
=========  ==========================  =====  =======  ====================================

The largest step no longer binds past 20 ns, because the truncation test sets the step through
the limiting stages' edges, and loosening that test either stalls trap or moves the readings past
0.05 dB. None of these settings is used.

Repeating the comparison
------------------------

You can repeat it at one corner with::

    signoff sim records/lowdex.toml options --corner slow_cold --out build/options_slow_cold

The bench runs the tight setting and every candidate in ``SETTINGS`` of ``benches/options.py``,
five levels each, four ngspice processes at a time, and prints each reading, each difference and
the CPU of each setting. The table above came from the command bench set to
``python3 -m benches.options tight trap_3e4 trap_3e4_20n trap_1e3`` (trap 1e-3 at typical only) and,
for the second slow_cold run, ``python3 -m benches.options tight gear_3e4 trap_1e4``. Run it again
at every corner after a change to the cascade or the output stage, and after extraction.
