Behavioural model
=================

``models/lowdex.va`` is a Verilog-A model of the macro with the ports of the top cell that carry
signal (vdd, vss, inp, inn, rssi) and the trim codes as the parameters ``slope_code`` and
``intercept_code``. ``make model`` (part of ``make all``) compiles it with OpenVAF into
``build/model/lowdex.osdi``, which ``[spice] osdi`` in signoff/lowdex.toml loads into every run.
It reads like the circuit:

- the input network scales the pin voltage by ``input_gain``;
- each of the six stages filters its drive with one pole, adds its input offset and limits it as
  ``limit * tanh(gain * v / limit)``;
- the offset loop is a lossy integrator on the S6 output whose correction is added at S1's output
  and limited softly to ``loop_range``, so a seed whose offset exceeds the range leaves S6 limited
  on its offset and reads low;
- each rectifier gives its tail current times ``1/(1 + K exp(v/knee)) + 1/(1 + K exp(-v/knee))``,
  which is 2/(K+1) at rest and 1 at full swing, with one K and knee for each kind (R0, and R1 to R6);
- the replica current is subtracted, and the rest flows into the weak-inversion sum diode, whose
  rise lowers the rectifiers' drains and so takes a little current from every pair that still splits
  its tail;
- the mirror copies the diode current to the virtual ground, where the fixed current (Ifix net of
  Iptat) is subtracted, and Rf with Cf turns the sum into the output above the selected tap.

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
weight0 to 6, ratio, knee   block: fit to the mean rectifier current at each amplitude
sum_rest, sum_knee,         core: sum diode current, and its change and the isum drop for
sum_early                   0.5 uA sunk at isum
mirror                      core: output change for that test current, over Rf and the diode's
                            change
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

The figure of model_agreement is the largest difference between the model's sweep and the
transistors' over the 21 levels from -60 to 0 dBFS, mid codes, in dB at the transistors' fitted
slope. Both sweeps hold each level 25 us from the no-input operating point and average the last
5 us. The transistor sweep runs only at typical, through ``Channel(core=True)`` with the cascade
extracted.

=========  ==========  ===========  ============  ==============  ========  ===========
Corner     error_db    Model        Model         Transistor      Model     Transistor
           (limit 0.5) conformance  conform. 70   conformance     slope     slope
=========  ==========  ===========  ============  ==============  ========  ===========
typical    0.31        0.73 dB      1.93 dB       0.55 dB         9.24      9.31 mV/dB
slow_cold              0.70 dB      1.84 dB                       9.20
fast_hot               0.67 dB      2.31 dB                       9.18
=========  ==========  ===========  ============  ==============  ========  ===========

The model meets model_agreement at typical and model_conformance at slow_cold and fast_hot. Over
70 dB its own conformance misses the stretch row at every corner, at -70 dBFS, where S6 no longer
limits and the law droops. The transistors were not swept over 70 dB.

CPU
---

=========================================  ==============
Part (signoff sim, one corner)             CPU seconds
=========================================  ==============
core run                                   15 to 23
block run                                  4 to 7
model runs (21 and 21 levels)              1.5 to 2.3
fits (Python)                              about 1
transistor sweep, typical only             842
=========================================  ==============

The transistor sweep took 370 times the CPU of the model's own runs, and 27 times that of the
model's runs with the core and block runs. The model bench takes about 22 CPU seconds at slow_cold
and fast_hot. The trim bench takes 22 to 38 CPU seconds a seed on the model (the spread is the load
of the machine), and seeds 10 and 11 add 182 and 199 seconds for their transistor trims.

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
10     10, 22         10, 23              +1.90 dB          +2.34 dB           0.28 dB
11     11, 21         11, 19              +1.45 dB          +1.09 dB           0.42 dB
=====  =============  ==================  ================  =================  =================

SPREAD_TABLE

Note that the transistor record simulated the cascade's schematic, whose devices draw their
mismatch one by one, while the benches now simulate the extraction with its fingers merged (a
merged device takes one draw). Seed N of the record is therefore not the same die as seed N here,
and only the spreads compare. The same-draw comparison is the two transistor seeds above.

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
larger and nearly all of it does. The device currents of the cascade, read in a transient at -60,
-30 and 0 dBFS, showed that the loss sits in the rectifiers' tail split, which a drain voltage moves
only while the pair shares its tail. The model now has the diode law on its own node, and a loss
that scales with s(1-s) of each pair over an early voltage taken from the test current.

Top of the law 1 dB low. With each stage's pole on its output, the model rounded every limited
stage output and the rectifiers on them averaged 1 to 2% less than on transistors. The pole now
filters the stage's drive ahead of its limit, which keeps the stage's small-signal gain and phase.
The stage gain is the small-signal gain in place. The block's tanh fit gave 0.06 to 0.16 dB more a
stage, which put -60 dBFS 0.5 dB high, so the block's gain is only printed.

Readings lost between lines. Two of 20 seeds stopped with a measure missing, because ngspice's
notes on stderr split a line of its stdout. The benches' ngspice sessions now write their values
to a file of their own.
