Transistor runs far slower than planned
=======================================

The plan budgeted 35 to 115 CPU minutes for every bench at every corner. The first whole-macro
transient (the channel deck at typical, schematic, timed with ngspice's acct option on 4 to 6 us
runs) ran at about 5.7 CPU seconds per microsecond of simulated time at -60 dBFS and about 11 s/us
at 0 dBFS, so one 100 us channel run takes 26 CPU minutes. The plan's benches add up to
about 20 ms of simulated time, which is days of CPU.

Cause. Each PSP transistor costs about 12 us of CPU per Newton iteration in ngspice, whether it
switches or not, and the macro has 630 of them. The decoder alone holds 280, and the same deck
without it ran its transient in 15.3 s instead of 34.5 s, although the decoder's outputs never
move in a run with fixed codes. The limiting stages
switch hard at every level above -60 dBFS, so each 10 ns step takes about six iterations, and at
0 dBFS the step falls to a few nanoseconds. A 5 us run of the core at -10 dBFS with the extracted
cascade (acct, typical) spent 10.4 of its 12.3 s of transient in loading the devices, 1.2 s in
factoring and 0.2 s in solving, over 808 accepted and 207 rejected steps, so only fewer devices,
fewer steps or less simulated time make a run cheaper.

Fix. Every level is its own ngspice run from the no-input operating point, so the levels of the
sweep, the slope codes and the two settling steps run side by side on up to four workers, one
thread each. The long benches (sweep, settle, the slope levels of trims, ripple) drive the
decoder's outputs from the bench and simulate the analog core without the decoder, which is static
there. The channel, enable and the code-direction runs at the pins keep the decoder. Each bench's
simulator options come from a comparison against the tight setting (doc/notes/sim_options.rst).
With this, sweep, settle and trims run in CI at every corner. The per-seed trim and the drift
remain records (``make records``).

The extracted cascade
---------------------

Magic's extraction keeps every finger and dummy as a device of its own (432 MOS fingers, against
about 80 devices in the schematic), and the sweep took 3119 CPU seconds at fast_hot and 4370 at
slow_cold on it, against 1415 and 1441 on the schematic, which would have put CI near 500 CPU
minutes.

Fix. ``make layout`` extracts the cascade in Magic itself (layout/extract.tcl, flat, every
coupling capacitor, no wire resistance) and layout/merge.py leaves out the 122 dummies that lie
wholly on one net and merges the parallel fingers into 119 devices with m, keeping every extracted
capacitor (3.01 pF in all, the same as Magic's). signoff/lowdex.toml names that netlist as the
cascade's ``extracted``; signoff matches it against the schematic before any bench uses it. The
ripple bench then took 111.8 to 120.5 CPU seconds at typical against 104.6 on the schematic, and
148.1 at slow_cold against 136.0, and read the same output within 0.03 mV as on signoff's own
extraction (0.64502 against 0.64499 V at -10 dBFS).

Shorter runs
------------

Settling. The two 20 dB steps ran 20 us before and 200 us after the step. In the 220 us runs of
the previous CI (schematic), the mean over 55 to 60 us already lay within 0.22 mV of the mean over
215 to 220 us at every corner and in both directions (largest: +0.22 mV, typical, step up), where
1 dB is about 10 mV. The steps now end 40 us after the step, a quarter of the simulated time.

Sweep. Each of the 21 levels was held 25 us from the operating point. The levels now run as three
runs of seven rising levels: the first held 40 us from the operating point, each later one 18 us
after its 3 dB step, read over the last 5 us as before. Compared on the extracted cascade at mid
codes, with the first level held 25 us:

=========  ======================  ======================  ==========================  ======
Corner     Each level, 25 us       Grouped, 18 us steps     Level held 60 us from the   CPU
           (reading)               (less each level)        operating point             (s)
=========  ======================  ======================  ==========================  ======
typical    reference               -0.10 to +0.38 mV       not run                     1100 / 760
slow_cold  reference               -0.09 to +1.36 mV       -45, -30, -15, 0 dBFS:      1452 / 1024
                                                           +0.76, +1.16, +1.57, +1.99
                                                           mV against each level
=========  ======================  ======================  ==========================  ======

With 15 us steps the grouped readings at typical lay up to 0.50 mV below the single ones (0.054 dB),
so 18 us is used. At slow_cold a level held 25 us from the operating point still reads 0.8 to
2.0 mV (up to 0.2 dB) low, and the difference grows with level; the grouped readings at the same
levels lie within 0.53 to 0.63 mV of the 60 us runs, an offset common to the levels. So the
first level of each group is now held 40 us, which is why the grouped sweep is both shorter and
closer to the settled output than the single levels.

Code directions. The taps settle 15 us at -30 dBFS and then hold each of the 32 codes 1 us, read
over the last IF cycle; the slope codes are held 6 us at each of the two levels. Both serve the
direction only, and every code sees the same dynamics.

Common mode. The channel bench at the two ends of the source common mode reads the span on the
analog core with the decoder's outputs driven at mid codes; the decoder never sees the source.
