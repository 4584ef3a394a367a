Estimated wire loads and the cascade's LVS
==========================================

signoff's lvs for signoff/cascade.toml stopped with "the schematic holds ideal elements, which can't
be drawn" and listed the cw* capacitors of cells/cascade.spice and of its four children. These are
the estimated wire loads that the schematic carries while the cascade is simulated from its
schematic. No layout can match them.

Fix. ``make layout`` writes build/layout/cascade_lvs.spice, the five cell files with the cw* lines
left out, and signoff/cascade.toml compares the layout with that copy. With it the drawn cascade
matches (119 devices, 11 ports). signoff/lowdex.toml lists the same copy as the drawn cascade's
schematic, and its benches simulate the extraction (layout/merge.py), so the estimates no longer
enter them. The cells in cells/ keep their estimates for the one schematic run that remains, the
stage bench, which includes the stage and rectifier schematics. The crossings in doc/crossings.rst
were run before the switch, on the schematics with their estimates.

Note that the layout puts about 100 fF on each stage output, against the schematic's 5 fF
estimate. About half of it lies inside the rectifier cell, 51 fF on each input, 16 fF of that
between inp and inn. The extracted cascade's bandwidth is 6.1 MHz against 7.2 MHz on the
schematic at typical (gain bench of signoff/cascade.toml).
