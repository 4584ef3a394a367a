Behavioural model
=================

``models/lowdex.va`` is a Verilog-A model of the macro with the ports of the top cell that carry
signal (vdd, vss, inp, inn, rssi) and the trim codes as the parameters ``slope_code`` and
``intercept_code``. ``make model`` (part of ``make all``) compiles it with OpenVAF into
``build/model/lowdex.osdi``, which ``[spice] osdi`` in signoff/lowdex.toml loads into every run.
It reads like the circuit:

- The input network scales the pin voltage by ``input_gain``.
- Each of the six stages filters its drive with one pole, adds its input offset and limits it as
  ``limit * tanh(gain * v / limit)``.
- The offset loop is a lossy integrator on the S6 output. Its correction is added at S1's output
  and limited softly to ``loop_range``, so a seed whose offset exceeds the range leaves S6 limited
  on its offset and reads low.
- Each rectifier gives its tail current times ``1/(1 + K exp(v/knee)) + 1/(1 + K exp(-v/knee))``,
  which is 2/(K+1) at rest and 1 at full swing, with one K and knee for each kind (R0, and R1 to R6).
- The replica current is subtracted, and the rest flows into the weak-inversion sum diode. The
  diode's rise lowers the rectifiers' drains and so takes a little current from every pair that
  still splits its tail.
- The mirror copies the diode current to the virtual ground, where the fixed current (Ifix net of
  Iptat) is subtracted, and Rf with Cf turns the sum into the output above the selected tap. The
  mirror's gain falls as its current rises (``mirror_curve``, a term in the square of the diode's
  rise over rest), since xp2's drain is held one VSG over node a and not under vdd.

All currents of the rectifiers, the replica and the diode scale with the slope DAC's unit current,
which is the DAC's base plus its four bits. The model uses only continuous-time constructs.

How each parameter is taken
---------------------------

The ``model`` and ``trim`` benches (benches/model.py) take every parameter at the corner, and for
``trim`` at the seed, from two ngspice runs through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``,
about 20 CPU seconds in all. Neither run reads the transistor sweep that the model is compared with.

The core run is the analog core (``lowdex_core``, cascade extracted, the decoder's outputs driven at
mid codes) with a quiet source. It holds exactly the netlist of the transistor benches, so it keeps a
seed's draws. It takes operating points and one small-signal run at 2 MHz. The block run holds one
stage of each kind driven at 13 amplitudes (loaded by a rectifier and a stage, as in the cascade),
one rectifier of each kind at 13 amplitudes, and offset_gm with its sense driven past both rails.
Its devices are nominal, and it is biased at the core's own vtop, vbn, vbr, isum and input levels.

==========================  ================================================================
Parameter                   Taken from
==========================  ================================================================
input_gain                  core, 2 MHz: coupled input over the open source voltage
gain1 to gain6, pole1 to 6  core, 2 MHz: ratio of successive stage outputs, its phase read as
                            one pole; a stage that rests off centre is referred back to zero
                            input through the slope of its tanh
limit1 to limit6            block: tanh fit to the 2 MHz output peak against the input peak
offset1 to offset6          core, operating point: DC across each stage output, inverted
                            through the stages and the loop's correction at S1
loop_range                  block: rail share of the injection pair; core: its tail currents
                            and S1's load (the limit level over eight stage-unit currents)
loop_sense_offset           core, operating point: the S6 level that the loop holds
loop_crossover              80 kHz, near the high-pass corner of the offset_loop bench
ratio, knee, ratio_in,      block: fit to the mean rectifier current at each amplitude
knee_in
weight0 to weight6          block: the same fit's tail current for each kind, scaled by the
                            rectifier's own two tail currents in place over the block's
sum_rest, sum_knee,         core: sum diode current, and its change and the isum drop for
sum_early                   0.5 uA sunk at isum
mirror, mirror_curve        core: output change for that test current and for 2.5 uA sunk at
                            isum, over Rf, against the diode's change at each
rf                          core: output change for 0.5 uA sunk at vg
replica, fixed              core: the model's standing current less the diode's rest current,
                            and the rest output less the tap
vref_bottom, vref_step      core: string nodes at tap 0 and tap 31
dac_base, dac_bit0 to 3     core: DAC output current at codes 0, 1, 2, 4 and 8
==========================  ================================================================

The output with no input lies below the op-amp's range (about 85 mV at typical), so every operating
point is taken with 1 uA sunk at vg, which lifts the output by Rf times 1 uA, and the lift is taken
off in the fit. The test currents at vg and isum are bench sources in these characterisation runs
only. The rest output at codes 0, 1, 2 and 4 is printed against the model's prediction as a check
(``rest_code_error_mv``, 1.6 to 2.3 mV).

Agreement
---------

With the bias that holds the supply, model_agreement read 0.5003 dB at typical in the clean-clone
CI run of 80a3be7, against 0.23 dB before. Probes of the transistor runs at -60, -30 and -10 dBFS
(typical, extracted, mid codes, a one-off deck from that run's model folder) found the cause in
the sum mirror: its incremental gain is 1.0103 near rest and 1.0037 at -10 dBFS, where the diode
carries about 3.4 uA, while the model's mirror was a constant taken from a 0.5 uA test. The model
read 4 mV high at -10 dBFS from that alone. The op-amp's finite gain (about 400) moves vg by
-2.5 to -2.9 mV a volt of output, which the fitted Rf takes up to within 0.1 mV. The mirror's fall
is now a parameter of its own, from a second test current of 2.5 uA. On the same transistor sweep,
the refitted model differs by +2.1 mV at -60 dBFS to -2.1 mV at -9 dBFS, 0.24 dB at most (a one-off
script that ran the fit and the model sweep against that run's transistor readings), and the model
bench read 0.223 dB at -9 dBFS (signoff sim at typical, cascade extracted). The part that
remains is in the rectifier sum: at -60 dBFS the model's diode rises 10.6 nA (1.9%) more than the
transistors', and the same part was there on the first bias (1.9 mV at -60 dBFS).

The figure of model_agreement is the largest difference between the model's sweep and the
transistors' over the 21 levels from -60 to 0 dBFS, mid codes, in dB at the transistors' fitted
slope. Both sweeps hold each level 25 us from the no-input operating point and average the last
5 us. The transistor sweep runs only at typical, through ``Channel(core=True)`` with the cascade
extracted.

=========  ===========  ===========  ============  ===========  ===========  ===========
Corner     error_db     Model        Model over    Transistor   Model        Transistor
           (max 0.5)    conformance  70 dB         conformance  slope        slope
=========  ===========  ===========  ============  ===========  ===========  ===========
typical    0.22 dB      0.61 dB      1.86 dB       0.51 dB      9.64 mV/dB   9.71 mV/dB
slow_cold               0.76 dB      0.83 dB                    9.69 mV/dB
fast_hot                0.86 dB      2.98 dB                    8.91 mV/dB
=========  ===========  ===========  ============  ===========  ===========  ===========

The figures come from the model bench in the clean-clone CI run of commit 961fe01, on the bias
that holds the supply. All are at mid codes (slope 8, tap 16), so the slopes are untrimmed. At
typical the largest difference lies at -9 dBFS. The model meets model_agreement at typical and
model_conformance at every corner. Over 70 dB its own conformance misses the stretch row at
typical and fast_hot, at -70 dBFS, where S6 no longer limits on the signal and the law droops. The
transistors were not swept over 70 dB.

The model bench also shifts the S2 offset by half and by one and a half times the loop's range and
sweeps the model again. Within the range the slope stays within 2% (9.51 against 9.69 mV/dB at
slow_cold in the run of 961fe01). Beyond it S6 limits on its offset, the slope falls to 2.6 to
2.9 mV/dB and the law is no longer monotonic, as the first cut's railed seeds did on transistors.

CPU
---

=========================================  =======================
Part (signoff sim, one corner)             CPU seconds
=========================================  =======================
core run                                   8 to 22
block run                                  4 to 7
model runs (the two sweeps, range check)   3.6 to 5
fits (Python)                              under 1
transistor sweep, typical only             771 to 1001
=========================================  =======================

In the last run at typical (839 CPU seconds in all) the transistor sweep took 820 CPU seconds, 230
times the model's own runs (its two sweeps and the range check, about 400 times its 60 dB sweep
alone) and 47 times the model with its core and block runs. The model bench takes 24 to 27 CPU
seconds at slow_cold and fast_hot. The trim bench takes 14 to 29 CPU seconds a seed on the model
(23 on average), and seeds 10 and 11 add 182 and 179 seconds for their transistor trims, so the 20
seeds cost about 830 CPU seconds. The spread of each figure is the load of the machine.

Per-seed trim
-------------

The trim bench runs trim/procedure.py on the model of each seed, then the 21-level sweep with the
codes held, and prints the fitted line's intercept error as measure/law.py computes it. Seeds 10 and
11 are also trimmed on transistors at 27 C and 1.2 V (``benches.law.Tester``), on the same draws,
and their codes and readings at the trim levels are printed beside the model's.

=====  =============  ==================  ================  =================  =================
Seed   Codes, model   Codes, transistors  Untrimmed icpt,   Untrimmed icpt,    Largest reading
                                          model             transistors        difference, trim
=====  =============  ==================  ================  =================  =================
10     10, 22         10, 23              +1.96 dB          +2.34 dB           0.39 dB
11     11, 19         11, 19              +0.90 dB          +1.09 dB           0.68 dB
=====  =============  ==================  ================  =================  =================

The last column is the largest difference of the two readings at the trim levels (-50 and
-10 dBFS) with the transistors' codes, in dB at the transistors' two-point slope. The model reads
2.7 to 6.8 mV high there, more at -10 than at -50 dBFS, so the trim takes it up in the intercept
code and the slope code matches.

The 20 seeds of intercept_trim through the model (``signoff sim signoff/lowdex.toml trim --corner
typical --samples 20``, cascade extracted) all met the row. The transistor record
(doc/records/trim.typical.txt) simulated the cascade's schematic.

=================================  ===========================  ===========================
Figure, 20 seeds at typical        Model (range, sigma)         Transistor record
=================================  ===========================  ===========================
intercept error after trim         -0.47 to -0.15 dB, 0.097     -0.62 to -0.16 dB, 0.139
untrimmed intercept error          -1.93 to +2.31 dB, 1.29      -1.59 to +3.19 dB, 1.26
untrimmed slope                    9.11 to 9.69 mV/dB, 0.20     9.20 to 9.78 mV/dB, 0.18
slope code                         9 to 12, 1.02                9 to 11, 0.79
intercept code                     11 to 23, 3.78               11 to 25, 3.76
conformance after trim             0.56 to 0.84 dB, 0.073       0.49 to 0.92 dB, 0.102
=================================  ===========================  ===========================

The untrimmed spread and the codes agree with the record. After trim the model's intercept errors
average -0.32 dB against -0.39 dB, with about 70% of the record's spread, and its conformance
varies about 70% as much from seed to seed. The model takes each rectifier's tail current from the
seed but every kind's K and knee from nominal blocks, so the mismatch within a pair reaches it only
through the standing current at rest. Its loop correction over the 20 seeds has a sigma of 0.087
of the tails, as the range bench finds (0.088).

Note that the transistor record simulated the cascade's schematic, whose devices draw their
mismatch one by one, while the benches now simulate the extraction with its fingers merged (a
merged device takes one draw). Seed N of the record is therefore not the same die as seed N here,
and only the spreads compare. The same-draw comparison is the two transistor seeds above.

Drift
-----

The drift bench (``python3 -m benches.model drift``, row intercept_drift) fits the model at 27 C
and 1.2 V at the corner's process, trims it there, then fits it again from core and block runs at
-20 and 85 C at the corner's supply and sweeps it over the 21 levels with the codes held. Each fit
has its own folder in the bench's run folder. In the clean-clone CI run of commit da7c035:

=========  ======  ===========================  ============
Corner     Codes   Intercept at -20, 27, 85 C   Drift
                   (dB)                         (dB/C)
=========  ======  ===========================  ============
typical    11, 18  -2.85, -0.29, +1.60          0.055
slow_cold  9, 19   +1.53, +3.52, +5.41          0.042
fast_hot   14, 12  -5.75, -2.80, -1.77          0.063
=========  ======  ===========================  ============

At slow_cold and fast_hot the 27 C column is at the corner's supply, so it also holds the supply
sensitivity. The transistor drift record at typical (doc/records/drift.typical.txt, extracted,
``make record BENCH=drift``) reads -3.65, -0.55 and +2.19 dB and 0.066 dB/C with codes 11 and 19,
so the model shows about 20% less drift than the transistors, and at the corners' own temperatures
it lies 0.9 dB from the sweep bench (+1.53 against +0.64 dB at slow_cold, -1.77 against -0.87 dB at
fast_hot). Both miss the stretch row by far, so the row's verdict does not hang on that difference.
The bench takes 75 to 100 CPU seconds a corner.

Planted fault
-------------

tests/faults/stage_load_half.patch draws both loads of stage 1 (lim_stage_in) at half their
length, in the schematic and in layout/cascade.tcl, so DRC and LVS of the patched cascade still
pass (``signoff run signoff/cascade.toml --only drc,lvs`` on a patched copy). Its [[fault]] entry
aims it at model_conformance, which runs only the model bench at slow_cold and fast_hot. On a
patched copy (``signoff sim``, model bench):

=========  ===================  ===================  =========================
Corner     gain1, clean/fault   limit1, clean/fault  model_conformance (1.5)
=========  ===================  ===================  =========================
slow_cold  10.45 / 5.13 dB      223 / 111 mV         0.65 / 1.87 dB
fast_hot   10.60 / 6.26 dB      373 / 202 mV         0.65 / 2.36 dB
=========  ===================  ===================  =========================

In the clean-clone CI run of commit 48fea04, signoff's own faults check planted it and caught it on
model_conformance at 1.87 and 2.36 dB, with gain1 at 5.13 and 6.26 dB.

Failures met
------------

Stages not found in the extraction. The tracing of the stage outputs through the extracted cascade
found two stages after S1, because Magic writes a device's drain and source either way round and
the rectifier's devices then looked like a pair. The tracing now tries both orientations and takes
a pair only where both outputs are new nets.

Slope 10% low. The first model read 8.4 mV/dB against 9.3 on transistors. The sum node is not a
virtual ground. The weak-inversion sum diode shows about 80 kOhm at its rest current of 0.41 uA,
against about 0.7 MOhm of the rectifiers' small drains and the replica source, so 7.6% of a test
current sunk at isum never reached the diode, while at full signal the diode current is nine times
larger and nearly all of it does. The device currents of the cascade, read in one-off transients at
-60, -30 and 0 dBFS (probe decks, not kept), showed that the loss sits in the rectifiers' tail split, which a drain voltage moves
only while the pair shares its tail. The model now has the diode law on its own node, and a loss
that scales with s(1-s) of each pair over an early voltage taken from the test current.

Top of the law 1 dB low. With each stage's pole on its output, the model rounded every limited
stage output and the rectifiers on them averaged 1 to 2% less than on transistors. The pole now
filters the stage's drive ahead of its limit, which keeps the stage's small-signal gain and phase.
The stage gain is the small-signal gain in place. The block's tanh fit gave 0.06 to 0.16 dB more a
stage, which put -60 dBFS 0.5 dB high, so the block's gain is only printed.

Seeds too alike. With one weight for all six stage rectifiers, the model's conformance after trim
varied 0.66 to 0.78 dB over the 20 seeds against 0.49 to 0.92 dB in the record, and seed 11 trimmed
two taps from the transistors. A rectifier's tail devices (1 by 4 um) carry a few percent of
current mismatch, which moves its step of the law. Each rectifier's weight is now its kind's,
scaled by its own two tail currents at the seed's operating point, found in the extraction as the
vbr devices under the small devices on isum. The spread grew to 0.56 to 0.84 dB, seed 11 took the
transistors' codes, and model_agreement went from 0.31 to 0.21 dB.

Readings lost between lines. Two of 20 seeds stopped with a measure missing, because ngspice's
notes on stderr split a line of its stdout. The model's ngspice sessions now write their values
to a file of their own, and every run of benches/chip.py keeps ngspice's stderr in a file of its
own (NAME.err), which is still searched for errors.

Slow operating points. Each operating point of the core started from scratch with gmin stepping,
about 2.5 CPU seconds each, and the core run took 19 to 24 s. The rest point, the two test
currents and the four DAC codes are now the steps of one DC sweep of a control level, which sets
the test currents and the slope bits through behavioural sources, and the core run takes 9 to 15 s
with the same parameters. Behavioural sources take no mismatch draw, so the seed's draws stay those
of the transistor benches.
