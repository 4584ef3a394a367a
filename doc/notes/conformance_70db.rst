Conformance over 70 dB
======================

The stretch row conformance_70db_model asks the model's law to stay within 1.5 dB of its fitted
line from -70 to 0 dBFS. In the clean-clone CI run of commit 48fea04 the model reads 2.02, 1.82 and
2.29 dB at typical, slow_cold and fast_hot, worst at -70 dBFS at typical and fast_hot. There the
output flattens towards its no-input floor, because six stages of about 10.7 dB bring a -70 dBFS
input only to the edge of S6's limit, so the bottom of the law is the last rectifier's square-law
region. The top, where R0 alone still rises, reads about 1 dB high at 0 dBFS and pulls the line too.

Attempts
--------

Each attempt changed the cascade in its schematic and in layout/cascade.tcl alike, was rebuilt
with ``make all`` (cascade DRC and LVS passed, ``signoff run signoff/cascade.toml --only drc,lvs``),
and ran the model bench with ``signoff sim`` at the three corners, cascade extracted. The figures
are at mid codes, and the transistor figures come from the bench's own 21-level sweep at
typical. None of the attempts was kept, and the committed design is the first row.

Each model column gives typical, slow_cold and fast_hot, and the slope column gives typical and
fast_hot. The transistor column and the model's error against the transistors are at typical.

=========  ==============================  ==========  ================  ================  ==================  ===========  ==================
Attempt    Change                          Stage gain  Model, 70 dB      Model, 60 dB      Transistors, 60 dB  Model error  Slope at mid codes
                                           (dB)        (dB)              (dB)              (dB)                (dB)         (mV/dB)
=========  ==============================  ==========  ================  ================  ==================  ===========  ==================
design     none                            10.7        2.02, 1.82, 2.29  0.69, 0.65, 0.65  0.55                0.23         9.28, 8.24
1          every stage load and the        11.7        1.10, 0.94, 1.31  0.89, 0.76, 0.75  0.63                0.95         8.52, 7.64
           common-mode replica 15% longer
2          stage 1 load 60% longer         13.2 (S1)   1.10, 1.26, 3.90  1.23, 1.39, 2.30  1.26                1.80         8.71, 8.15
3          stage 2 to 6 loads and the      12.3        1.70, 1.64, 1.58  1.46, 1.43, 1.29  1.20                0.70         8.33, 7.48
           replica 25% longer
=========  ==============================  ==========  ================  ================  ==================  ===========  ==================

Attempt 1 meets the stretch row in the model at every corner, but it can't be taken as it stands:

- The model no longer agrees with the transistors. It reads up to 8.2 mV low near the top at
  typical (0.95 dB, past model_agreement's 0.5 dB), so its 70 dB figure is not a measurement of
  that cascade. The transistors were not swept over 70 dB.
- Each stage now spans about 11.7 dB of input for the same current step, so the slope at mid codes
  falls by the same ratio. At fast_hot the model reads 7.64 mV/dB, and the slope DAC can raise it
  by at most 1.18 times (code 15 against code 8), to about 9.0 mV/dB, below the slope row's 9.5.
  Rf would have to grow about 9%, and Ifix fall with it to hold the pivot at -80 dBFS.
- The limit level rises with the load, to 408 mV differential at fast_hot against 369, which takes
  the stretch row stage_limit further out and eats the rectifiers' gate margin at slow_cold
  (0.13 V there now, against the specification's 0.1 V).

Attempt 2 runs S1 out of headroom at fast_hot, where its gain falls to 6.4 dB. Attempt 3 nearly
breaks the 60 dB row itself (1.46 dB in the model at typical, 1.20 dB on transistors) and still
misses over 70 dB.

The row therefore stays open with the design's figures. A later revision that wants 70 dB would
start from attempt 1 with Rf and Ifix rescaled and the rectifier drains referred to vtop, and
would need the transistors swept over 70 dB to judge it.
