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
0 dBFS the step falls to a few nanoseconds.

Fix. Every level is its own ngspice run from the no-input operating point, so the levels of the
sweep, the slope codes and the two settling steps run side by side on up to four workers, one
thread each. The long benches (sweep, settle, the slope levels of trims, ripple) drive the
decoder's outputs from the bench and simulate the analog core without the decoder, which is static
there. The channel, enable and the code-direction runs at the pins keep the decoder. Each bench's
simulator options come from a comparison against the tight setting (doc/notes/sim_options.rst).
With this, sweep, settle and trims run in CI at every corner. The per-seed trim and the drift
remain records (``make records``).

The extracted cascade costs more again. Its netlist keeps every finger and dummy as a device of
its own (432 MOS fingers, against about 80 devices in the schematic), and the sweep took 3119 CPU
seconds at fast_hot and 4370 at slow_cold on it, against 1415 and 1441 on the schematic. The
benches of signoff/lowdex.toml therefore still simulate the cascade's schematic (signoff/pending).
