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
ripple bench (signoff sim) then took 111.8 to 120.5 CPU seconds at typical against 104.6 on the schematic, and
148.1 at slow_cold against 136.0, and read the same output within 0.03 mV as on signoff's own
extraction (0.64502 against 0.64499 V at -10 dBFS).

Shorter runs
------------

Settling. The two 20 dB steps ran 20 us before and 200 us after the step. In the 220 us runs of
an earlier CI (schematic), the mean over 45 to 50 us already lay within 0.19 mV of the mean over
215 to 220 us at every corner and in both directions, where 1 dB is about 10 mV. The steps now end
30 us after the step. At typical on the extraction (signoff sim) they settled in 10.16 and 10.31 us with either
end, 30 or 40 us after the step.

Sweep. The specification holds each level 25 us, so every level stays its own 25 us run from the
operating point. Runs of seven rising levels in one process were tried as a cheaper route and
dropped: with 18 us steps they cost 760 CPU s against 1100 at typical (a one-off script, not kept,
that ran both kinds at mid codes on the header and netlist of a ripple bench run of signoff sim,
extracted), but 18 us is short of the
specification's 25 us, and with 25 us steps they save only the operating points. They showed a
limit of the single runs that is worth knowing. At slow_cold a level held 25 us from the operating
point reads 0.8, 1.2, 1.6 and 2.0 mV lower at -45, -30, -15 and 0 dBFS than the same level held
60 us (extracted, mid codes, the same one-off script), because the output still creeps after the fast settling. That is up
to 0.2 dB, it grows smoothly with level, so it moves the fitted slope by about 0.3% and leaves the
conformance nearly untouched, and typical shows no such creep (within 0.4 mV).

Code directions. The taps settle 15 us at -30 dBFS and then hold each of the 32 codes 1 us, read
over the last IF cycle. Each slope code is one run that holds -50 and then -10 dBFS for 3 us each,
read over the last four IF cycles of each, which halves the operating points. Both serve the
direction only, and every code sees the same dynamics. With 6 us holds the slopes read about 79%
of the settled slope; with 3 us they read about half (4.42 to 6.42 mV/dB over the 16 codes at
slow_cold, extracted, signoff sim), still in 16 even steps of 0.12 to 0.14 mV/dB, and the bench
took 582 CPU s at slow_cold against 918 in the last CI run.

Other benches. The channel bench at the two ends of the source common mode reads the span on the
analog core with the decoder's outputs driven at mid codes, since the decoder never sees the
source, and its run at -60 dBFS, which no row reads, is gone. Its 12 us run at 0 dBFS for the
rectifier gate margin also runs on the core, and at slow_cold it read the same margins to 0.1 mV
in 38 CPU s against 94 with the decoder. The slope DAC's direction at the pins is one transient
with no input that holds each code 0.5 us (34 CPU s at slow_cold against 89 for an operating
point per code). The enable bench takes its final
value from a 25 us run on the core, which is a level exactly as the sweep holds it, and watches the
output for 25 us after en. The supply bench takes the idle current from the operating point and
runs 15 us at 0 dBFS, read over its last 5 us, at the typical setting of the transistor benches (trap at reltol 3e-4, 20 ns).

Operating points. Each transient starts from an operating point that ngspice finds by gmin
stepping, about 2 of the 2.6 CPU s of a core operating point at typical. Starting it from the node
voltages of one earlier operating point (.nodeset, from wrnodev) cut that to about 0.4 s, but in
the ripple bench at typical (signoff sim) the two runs then took 92 CPU s against 82, the
readings moved by up to 24 uV and the ripple by 0.09 mV, so it was not kept.

Load. signoff runs benches and corners side by side, and with four ngspice runs a command bench
the load reached 15 to 20 on 8 cores. The same runs then took 6 to 24% more CPU than on a quieter
machine (at typical, extracted, in the clean-clone CI run against signoff sim of the same bench:
trims 924 against 788 CPU s, enable 327 against 264, channel 409 against 337).
In CI each command bench keeps two runs going (``LOWDEX_WORKERS``, set by ``make signoff``), and
the main job and ``signoff sim`` keep four.

Step size. At typical and fast_hot the transistor benches run with a 20 ns largest step, which the
comparison on the extraction cleared within 0.028 dB (doc/notes/sim_options.rst). At typical
(signoff sim, extracted) the enable bench then took 190 CPU s against 266 with 10 ns, and read the
same times within 0.01 us.

Clean-clone CI runs on the extraction (``.ci/run``, figures as it printed them):

============================================================  ========  ==========
Bench set                                                     Wall (s)  CPU (min)
============================================================  ========  ==========
Grouped sweep with 18 us steps, four runs a bench             1711      207.8
One 25 us run a level, two runs a bench                       1672      205.5
The same with a 20 ns largest step at typical and fast_hot    1549      189.1
The same, with notes added only                               1520      186.3
Model, trim bench and flow added, shorter direction runs      1600      189.6
Drift bench through the model added (the last run)            1689      199.3
============================================================  ========  ==========

In the last run the command benches took these CPU seconds, summed over their corners and samples
as each printed them: sweep 3952, trims 1450 (2479 before the shorter direction runs), channel
1240 (1408), model 1013, most of it the transistor sweep at typical, trim 863 over 20 seeds, of
which seeds 10 and 11 on transistors took about 180 each, settle 788, enable 642, ripple 368 and
drift 258. The load average reached about 15 on 8 cores during the run, and the total came within
0.7 CPU minutes of the 200-minute budget, so the next bench that CI gains must pay for itself.
The decoder's flow took 1.9 CPU minutes in a signoff sim run of its own.

Held intercept and the trim at the corners
------------------------------------------

The drift bench is now the transistor bench of the held intercept. It trims at 27 C and 1.2 V as
the sweep does, then runs five levels at each condition of its corner, every level its own 25 us
run: nine conditions at typical and three at slow_cold and fast_hot. The model's drift moved to
the bench model_drift unchanged, and the model's 20-seed trim also runs at slow_cold and
fast_hot, where it skips the transistor trims of seeds 10 and 11.

Each figure below is the CPU that a bench printed, summed over its runs. The new runs are from
``signoff sim`` with ``LOWDEX_WORKERS=2``, one bench at one corner at a time (cascade extracted,
other blocks schematic). The rest is from the last clean-clone CI run.

=========================  =========  ==========  =========  ==============================
Bench                      typical    slow_cold   fast_hot   Runs and wall time
=========================  =========  ==========  =========  ==============================
drift (transistors)        1907       1057        711        53, 21 and 21 runs; 18, 11 and
                                                             9 minutes
trim (model, 20 seeds)     863        450         449        10 minutes at each new corner
model_drift (model)                                          258 in all, not rerun
=========================  =========  ==========  =========  ==============================

At typical the trim part of the drift bench took 164 CPU s and each condition 151 to 221 s. One
run (1.08 V, -20 C, 0 dBFS) stalled with 'timestep too small' at the typical setting and was run
again at the tight setting. At slow_cold, whose setting is gear at reltol 2e-4 with a 10 ns step,
a condition took 280 to 314 s.

CPU by bench, in CPU seconds summed over corners and samples:

=========================  ==========  ==========
Bench                      Before      After
=========================  ==========  ==========
sweep                      3952        3952
drift (transistors)                    3675
trims                      1450        1450
trim                       863         1762
channel                    1240        1240
model                      1013        1013
settle                     788         788
enable                     642         642
ripple                     368         368
model_drift (was drift)    258         258
Command benches            10574       15148
Whole CI run, minutes      199.3       about 276
=========================  ==========  ==========

The whole run would grow by 76 CPU minutes, and by 6 to 24% more under CI's load, to about 276 to
294 minutes. That is past the 240-minute budget, and no row was cut. These cuts are open, each
with what it would save at the figures above:

- The typical drift's runs at 1.08 and 1.32 V at 27 C (363 s, 6.1 minutes), which would leave the
  supply shift at -20 and 85 C only.
- The transistor trims of seeds 10 and 11 at typical, moved to ``make records`` (about 360 s,
  6 minutes). The model's per-seed trim would then have no same-draw transistor check in CI.
- The typical setting (trap at reltol 3e-4, 20 ns) for the drift bench at slow_cold, if the
  comparison of doc/notes/sim_options.rst clears it at 1.08 V from -20 to 85 C. A level took
  60 CPU s on average at slow_cold against 38 s at typical, so this would save about 350 s
  (5.8 minutes, estimated, not run).
- model_drift moved to the records (258 s, 4.3 minutes). It reads the drift through the model, and
  intercept_drift now reads it on transistors, but its project stretch row would leave CI.

Together these save about 22 minutes and still leave the run near 254 minutes. The larger saving
is the trim and the corner's own condition, which the drift bench repeats after the sweep at every
corner: 496 s of trim and 682 s at the corner's own supply and temperature, 19.6 minutes in all.
Benches share no results, and the locked rows read the sweep's figures and drift's figures from
two benches, so that saving needs one bench to print both sets of figures under names the lock
does not have today.

Why every transistor run got slower with the new bias
-----------------------------------------------------

In the CI run of 80a3be7 every transistor bench took 30 to 57% more CPU than in the last run on the
first bias (sweep 5605 s against 3952, channel 1627 against 1240, settle 1111 against 788). One
level held 25 us at -30 dBFS (typical, extracted cascade, mid codes, ``acct``, a one-off deck from
that run's model folder, the first bias's cells from cd58bcc beside the current ones) shows why:

=======================  ==========  ==========  ===========  ===========  ==============
Cells                    Accepted    Rejected    Transient    Load time    MOS devices
                         steps       steps       iterations   (s)          in the core
=======================  ==========  ==========  ===========  ===========  ==============
first bias (cd58bcc)     2505        763         12790        31.0         227
bias that holds supply   2500        730         12718        46.4         314
=======================  ==========  ==========  ===========  ===========  ==============

The steps and the Newton iterations are the same, and each iteration loads 50% longer, because the
core holds 87 more MOS devices: bias_cgm 56 against 22 (the self-cascoded core, its cascodes, the
two holding loops and the temperature correction), ref_bias 43 against 31 (the DAC cascode, the
vbr loop and the DAC stacks) and offset_gm 72 against 31 (the stacks that keep every device inside
the models' range, and the hold timer with its boost copy). No parallel devices with the same
nets and size are left to merge in these schematics. Five levels from -60 to 0 dBFS took 28 to
94 CPU s against 17 to 66 on the first bias.

Cuts tried on one level (-30 dBFS, typical, the same deck), none of them kept:

==============================================  ==========  =============  ========================
Setting                                         CPU (s)     Reading (mV)   Outcome
                                                            against trap
==============================================  ==========  =============  ========================
trap, reltol 3e-4 (the typical setting)         61.8        0              in use
the same with abstol=1e-10 and vntol=1e-5       54.5        -0.04          not compared at the
                                                                           other corners
the same with abstol=1e-10 only                 56.2        -0.15          as above
the same with trtol=10                          53.7        -0.38          too far off
the same with trtol=20                                                     timestep too small
gear at the same tolerances                     85.7        -0.93          slower
==============================================  ==========  =============  ========================

The model's core run (operating points and the 2 MHz small-signal run) took 39 CPU s against 17
on the first bias. It ran an operating point before the small-signal run, which finds its own, so
that one is gone (5.8 of 39 s at typical, the values identical to the last digit). Its DC sweep of
eight operating points then takes 27 s, since each step gives up the direct Newton attempt only
after ngspice's 50 iterations and goes on by gmin stepping. With ``itl2=20`` the core run took 13
to 24 s against 24 to 30 at typical, slow_cold, fast_hot and two mismatch seeds, with every value
within 1.3e-5 of its own (one-off core decks of the current cells, cascade extracted, other blocks
schematic), which would save about 10 CPU minutes over the trim and
model benches; it is not in the CI run below and stays an open cut.

The clean-clone CI runs of 961fe01 and b1aaffc
----------------------------------------------

``.ci/run`` on a clean clone of 961fe01, with an empty HOME, only the system directories on PATH,
``signoff run -j 4`` and two ngspice runs a command bench, gave SIGNOFF PASS on both configurations
in 3892 s of wall time and 387.4 CPU minutes, against the budget of 240. CPU by command bench, as
each printed it, summed over its corners and samples (CPU seconds):

=========================  ==============  ===============  ===============
Bench                      da7c035         961fe01          b1aaffc
                           (first bias)
=========================  ==============  ===============  ===============
sweep                      3952            5225             5201
drift (transistors)                        5273             5712
trims                      1450            2123             2288
trim (model, 20 seeds)     863             2739             2701
channel                    1240            1618             1550
model                      1013            1323             1476
settle                     788             933              1249
enable                     642             1674             1563
ripple                     368             385              461
model_drift (was drift)    258             records only     records only
Command benches            10574           21293            22201
Whole CI run, minutes      199.3           387.4            400.7
=========================  ==============  ===============  ===============

The rest of the run (build, layout and extraction, the cascade configuration, the deck benches
with the 150 mismatch samples of range, logic, flow and the planted faults) took about 32.5
minutes. Of the growth of 188 CPU minutes, the new runs (the held extremes, the trim at two more
corners, the enable case with the bench current switched, with four of its runs repeated at the
tight setting after 'timestep too small') account for about 130, and the larger bias's cost on
every transistor run for the rest. Cutting 148 CPU minutes would need either fewer runs than the
rows ask for or cheaper devices, and neither is done: ci_cpu_budget stays in signoff/pending with
the measured figure. The open cuts measured above (the core run's ``itl2``, looser abstol and
vntol after a comparison at every corner) would save about 10 and 40 minutes.

The run of b1aaffc (the same way, 4021 s of wall time) carries the rerun ladder, the model built as
generic code and the trim's new aim (doc/notes/ci_host.rst). Its runs are those of 961fe01, except
that one drift level at fast_hot stalled and ran again at the tight setting, and two enable runs
at typical did so against four before. Magic and KLayout runs of other layout work shared the
machine during its first half hour, which is the likeliest cause of the settle and model benches'
growth, since their runs did not change.

The sparse solver
-----------------

ngspice's KLU solver (``.options klu``) was tried on single runs of the CI run of 961fe01, its
own decks (cascade extracted, other blocks schematic) with that one option added: a sweep level at -30 dBFS took 37.2 s of analysis against
46.2 at typical (trap, reltol 3e-4, 20 ns) and read 0.011 mV higher, and 58.2 s against 63.5 at
slow_cold (gear, reltol 2e-4) with the same reading to the last digit. Most of a run's time is
the loading of the PSP devices, which KLU does not change, so it would save 8 to 19% of the
transistor runs, about 40 of the 148 CPU minutes over the budget. The kit's own ngspice set-up
warns that KLU does not yet work for every simulation, and it was not compared at every bench and
corner, so it is not used.
