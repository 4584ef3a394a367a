CI failed on another host
=========================

The project's CI failed on bc244a5 with the spec group of signoff/lowdex.toml (exit 2 after
3814 s), while a clean-clone ``.ci/run`` of 961fe01, whose code it carries unchanged, passed every
group on this machine. The part of CI's printout that is kept ends with the spec group's notes,
so the failing row itself was not seen. Lock and faults passed there, and the notes that were
kept read the same figures as this machine's run (stage_limit 163.306 mV at fast_hot,
trim_codes_inside 0 in every sample). The same cells and transistor benches had passed the
project's CI at the submission before, and only the model's sum-mirror term and the model bench
changed between the two.

Causes found, each a way in which two hosts can part:

- OpenVAF compiles the Verilog-A model for the host's own CPU unless told otherwise, which is the
  equivalent of ``-march=native``. The model is built in CI, so each host ran its own machine
  code of it.
- Four of the twelve enable runs stalled with "timestep too small" at their corner's setting, at
  the hold's release 3 to 4 us after en, and passed only when run again at the tight setting. A
  run whose tight setting also stalls failed the bench. Small changes to the deck moved the stall
  from one run to another, so a host whose arithmetic differs in the last bit can meet it at the
  tight setting too.
- The held intercept at typical, 1.08 V and -20 C read -1.42 dB against -1.5 dB in the clean-clone
  CI run of 961fe01 (cascade extracted, other blocks schematic). The trim's intercept code at
  typical sat on a rounding edge there (the wanted tap was 0.49 of a step below mid). The
  unfinished clean-clone CI run of 80a3be7, on the same cells and another machine, read -1.09 dB
  at that condition, where the code fell the other way.

Fixes:

- ``models/model.mk`` builds the model with ``--target_cpu generic``.
- A stalled run goes down a ladder of two settings (``RERUN_LADDER`` in ``benches/chip.py``), the
  tight setting and then the trapezoidal method at the tight tolerance with a 5 ns step, in every
  transistor bench and in the enable bench (doc/notes/sim_options.rst).
- The trim aims the two-point zero 0.3 dB above -80 dBFS (``trim/procedure.py``), since the
  fitted line that the intercept rows judge crosses zero 0.35 to 0.6 dB below the two-point line
  at 27 C (drift bench fits at 27 C and the corner's supply in the CI run of 961fe01, cascade
  extracted, other blocks schematic). This centres the held intercepts, and the lowest slow_cold seed of the model's trim
  still sits a code off the bottom of the taps.
