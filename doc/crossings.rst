Crossings of the specification's ranges
=======================================

The three corners pair slow devices with cold and low supply, and fast devices with hot and high
supply. The crossings below pair them the other way, and the passives against the transistors.
Each block's shortest bench was run once at each crossing, from the schematic, with
``make crossings`` (corners in ``records/crossings.toml``, logs in ``build/crossings``). The held
intercept and the gate margin have targets of their own, ``make crossings-held`` and
``make crossings-margin``. CI does not run them.

+-----------------------+---------+-------+------+---------------+
| Crossing              | Process | Vdd   | Temp | Res and cap   |
+=======================+=========+=======+======+===============+
| fast_hot_low_vdd      | ff      | 1.08 V| 85 C | bcs           |
+-----------------------+---------+-------+------+---------------+
| slow_cold_high_vdd    | ss      | 1.32 V| -20 C| wcs           |
+-----------------------+---------+-------+------+---------------+
| slow_fast_passives    | ss      | 1.2 V | 27 C | bcs           |
+-----------------------+---------+-------+------+---------------+
| fast_slow_passives    | ff      | 1.2 V | 27 C | wcs           |
+-----------------------+---------+-------+------+---------------+
| held_tt               | tt      | 1.2 V | 27 C | typical       |
+-----------------------+---------+-------+------+---------------+
| held_ss               | ss      | 1.2 V | 27 C | wcs           |
+-----------------------+---------+-------+------+---------------+
| held_ff               | ff      | 1.2 V | 27 C | bcs           |
+-----------------------+---------+-------+------+---------------+
| margin_fs             | fs      | 1.08 V| -20 C| typical       |
+-----------------------+---------+-------+------+---------------+
| margin_sf             | sf      | 1.08 V| -20 C| typical       |
+-----------------------+---------+-------+------+---------------+

The held corners give the process and passives at the trim conditions. On each, the drift bench
trims at 27 C and 1.2 V and then holds the codes at 1.08 and 1.32 V, each at -20 and 85 C, and at
1.2 V at -20, 27 and 85 C. The margin corners run the channel bench at the skew processes where the
rectifier gates come closest to threshold.

Results
-------

A row marked "missed" fails its limit at that crossing. noise and supply_current are specified at
typical only, so their figures here are for information.

+-----------------------------------+------------+------------------+--------------------+--------------------+--------------------+
| Row (bench)                       | Limit      | fast_hot_low_vdd | slow_cold_high_vdd | slow_fast_passives | fast_slow_passives |
+===================================+============+==================+====================+====================+====================+
| stage_gain (stage), stretch       | 9 to 11 dB | 9.52             | 11.52 missed       | 10.53              | 10.57              |
+-----------------------------------+------------+------------------+--------------------+--------------------+--------------------+
| stage_limit (stage), stretch      | 110 to 140 | 153.8 missed     | 122.3              | 135.2              | 142.5 missed       |
|                                   | mV         |                  |                    |                    |                    |
+-----------------------------------+------------+------------------+--------------------+--------------------+--------------------+
| opamp_phase_margin (opamp_loop)   | >= 60 deg  | 80.0             | 89.2               | 81.6               | 87.0               |
+-----------------------------------+------------+------------------+--------------------+--------------------+--------------------+
| offset_loop_phase_margin          | >= 60 deg  | 79.4             | 66.9               | 75.1               | 75.7               |
| (offset_loop)                     |            |                  |                    |                    |                    |
+-----------------------------------+------------+------------------+--------------------+--------------------+--------------------+
| offset loop high-pass corner      | < 200 kHz  | 55.3             | 131.8              | 84.3               | 79.1               |
| (offset_loop), kHz                |            |                  |                    |                    |                    |
+-----------------------------------+------------+------------------+--------------------+--------------------+--------------------+
| bias_startup (startup)            | 0.95 to    | 1.00             | 1.00               | 1.00               | 1.00               |
|                                   | 1.05       |                  |                    |                    |                    |
+-----------------------------------+------------+------------------+--------------------+--------------------+--------------------+
| offset_range_sigma (range, 50     | <= 0.2     | 0.118            | 0.103              | 0.124              | 0.094              |
| samples)                          |            |                  |                    |                    |                    |
+-----------------------------------+------------+------------------+--------------------+--------------------+--------------------+
| offset_range_samples, largest     | within     | 0.294            | 0.271              | 0.326              | 0.237              |
| share                             | +-0.9      |                  |                    |                    |                    |
+-----------------------------------+------------+------------------+--------------------+--------------------+--------------------+
| noise (noise), uVrms              | typical    | 36.5             | 27.0               | 33.4               | 30.1               |
+-----------------------------------+------------+------------------+--------------------+--------------------+--------------------+
| supply_current (supply), uA       | typical    | 342.4            | 247.4              | 289.5              | 277.6              |
+-----------------------------------+------------+------------------+--------------------+--------------------+--------------------+

Rectifier gate margin at the skew processes
-------------------------------------------

Run ``make crossings-margin``. The channel bench runs at margin_fs and margin_sf, with the source
at 0.6 V common mode, and prints the rectifier gate margin at 0 dBFS (R0 on the coupled input,
R6 on the last stage) against the threshold of the small devices at the operating point. The
figures below are from one run of each (signoff sim, cascade extracted, other blocks schematic).
These corners have no simulator setting of their own, so the bench ran at the tight setting.

+---------------------------------------+----------------+-------------+-------------+-----------+-----------+
| Figure (channel)                      | Limit          | margin_fs   | margin_sf   | fs, first | sf, first |
|                                       |                |             |             | bias      | bias      |
+=======================================+================+=============+=============+===========+===========+
| R0 gate over drain, V                 |                | 0.102       | 0.055       | 0.120     | 0.079     |
+---------------------------------------+----------------+-------------+-------------+-----------+-----------+
| R0 threshold, V                       |                | 0.254       | 0.284       | 0.256     | 0.287     |
+---------------------------------------+----------------+-------------+-------------+-----------+-----------+
| R0 gate margin, V                     | at least 0.1   | 0.152       | 0.229       | 0.136     | 0.208     |
+---------------------------------------+----------------+-------------+-------------+-----------+-----------+
| R6 gate over drain, V                 |                | 0.130       | 0.084       | 0.142     | 0.099     |
+---------------------------------------+----------------+-------------+-------------+-----------+-----------+
| R6 threshold, V                       |                | 0.253       | 0.284       | 0.254     | 0.287     |
+---------------------------------------+----------------+-------------+-------------+-----------+-----------+
| R6 gate margin, V                     | at least 0.1   | 0.122       | 0.201       | 0.113     | 0.187     |
+---------------------------------------+----------------+-------------+-------------+-----------+-----------+
| channel_corners: span_mv              | 300 to 500 mV  | 389.3       | 360.4       | 380.2     | 358.1     |
+---------------------------------------+----------------+-------------+-------------+-----------+-----------+
| CPU, s                                |                | 509         | 498         | 390       | 397       |
+---------------------------------------+----------------+-------------+-------------+-----------+-----------+

The first two columns are from the final cells, the last two from the cells of the first bias
design. Both margins hold, and R6 at fs is the closest, 22 mV above the specification's 0.1 V
(13 mV with the first bias). Note that ``signoff sim`` runs every row of a bench at the corner it
is given, so a run without ``--at vcm=0.6`` also runs the two span runs of channel_common_mode
(about 310 CPU s a corner). The first-bias run was made that way, and its span runs at 0.2 and
1.0 V read the same 380.2 and 358.1 mV.

Held intercept at the supply and temperature extremes
-----------------------------------------------------

Run ``make crossings-held``. On each held corner the drift bench trims at 27 C and 1.2 V, holds the
codes at each condition, and fits a line over -60, -45, -30, -15 and 0 dBFS, every level its own
25 us run. It prints the fitted intercept against -80 dBFS (row intercept_held, within 1.5 dB) and
the slope at every condition, the drift of each half of the range against 27 C at 1.2 V, and the
shift of the fitted zero from 1.08 to 1.32 V at -20 and 85 C. The held corners run at the tight
setting, about 40 runs a corner.

The record below is ``make crossings-held CROSSING_HELD="held_ss held_ff held_tt"
CROSSING_WORKERS=8`` on the cells and benches of commit a8f159c, with the trim aimed at -79.7 dBFS
(cascade extracted, other blocks schematic, the tight setting at every held corner). The cells and
benches are those of the CI run of b1aaffc in the README. The trim at 27 C and 1.2 V found codes 9
and 15 at tt, 8 and 11 at ss and 11 and 14 at ff, the same as CI's sweep bench at typical,
slow_cold and fast_hot. Each corner took 39 to 41 ngspice runs and 2907 to 3722 CPU s.

Fitted intercept against -80 dBFS with the codes held, dB (row intercept_held, within 1.5 dB):

+------------------+-----------+-----------+-----------+
| Condition        | tt        | ss, wcs   | ff, bcs   |
+==================+===========+===========+===========+
| 1.08 V, -20 C    | -1.04     | -0.79     | -0.99     |
+------------------+-----------+-----------+-----------+
| 1.08 V, 85 C     | +0.24     | +1.05     | -0.64     |
+------------------+-----------+-----------+-----------+
| 1.32 V, -20 C    | -0.99     | -0.66     | -0.94     |
+------------------+-----------+-----------+-----------+
| 1.32 V, 85 C     | +0.05     | +0.93     | -1.02     |
+------------------+-----------+-----------+-----------+
| 1.2 V, -20 C     | -0.99     | -0.69     | -0.95     |
+------------------+-----------+-----------+-----------+
| 1.2 V, 27 C      | -0.21     | +0.10     | -0.19     |
+------------------+-----------+-----------+-----------+
| 1.2 V, 85 C      | +0.15     | +1.03     | -0.87     |
+------------------+-----------+-----------+-----------+

Fitted slope with the codes held, mV/dB:

+------------------+-----------+-----------+-----------+
| Condition        | tt        | ss, wcs   | ff, bcs   |
+==================+===========+===========+===========+
| 1.08 V, -20 C    | 9.70      | 9.64      | 9.75      |
+------------------+-----------+-----------+-----------+
| 1.08 V, 85 C     | 10.24     | 10.34     | 10.08     |
+------------------+-----------+-----------+-----------+
| 1.32 V, -20 C    | 9.94      | 9.99      | 9.95      |
+------------------+-----------+-----------+-----------+
| 1.32 V, 85 C     | 10.25     | 10.41     | 10.04     |
+------------------+-----------+-----------+-----------+
| 1.2 V, -20 C     | 9.84      | 9.86      | 9.85      |
+------------------+-----------+-----------+-----------+
| 1.2 V, 27 C      | 9.98      | 10.02     | 9.96      |
+------------------+-----------+-----------+-----------+
| 1.2 V, 85 C      | 10.26     | 10.40     | 10.06     |
+------------------+-----------+-----------+-----------+

All twelve extremes lie within -1.04 to +1.05 dB, closest to the limit at ss, 1.08 V and 85 C,
and at tt, 1.08 V and -20 C. The drift of the worse half against 27 C reads 0.0166, 0.0168 and
0.0162 dB/C at tt, ss and ff (stretch row intercept_drift, 0.01 dB/C, not met). The shift of the
fitted zero from 1.08 to 1.32 V reads +0.04 and -0.19 dB at tt, +0.14 and -0.12 dB at ss and
+0.05 and -0.38 dB at ff, at -20 and 85 C.

The same record on the cells of 961fe01, with the trim aimed at -80 dBFS, had found codes 16, 12
and 15 for the intercept and put the twelve extremes within -1.37 to +0.72 dB, closest at tt,
1.08 V and -20 C. Design runs on the schematic at mid codes, which stood here before either
record, had put them within -1.31 to +1.05 dB with the fitted line's offset at 27 C added
(doc/notes/intercept_supply.rst).

Findings
--------

The offset loop had 59.97 deg of phase margin at slow_cold_high_vdd on the first pass, where the
stage gain is highest (11.5 dB) and the crossover rose to 164 kHz. The second pole came from the
gate area of the subtracting mirror in offset_gm. That mirror now has half the gate area, which
gives 66.9 deg there and 75 to 79 deg elsewhere. The offset_loop and range rows above are from the
final cells; the other benches ran before that change, which touches offset_gm only.

The stage rows are stretch rows. The limit level is PTAT by design, so it reads high where the
devices are fast and hot, and the stage gain reads high at slow_cold_high_vdd. The offset loop's
high-pass corner stays below the specification's 200 kHz at every crossing, but lies above the
plan's 100 kHz at slow_cold_high_vdd.

The held intercept of the first bias design missed its row wherever the supply or the temperature
left 1.2 V and 27 C (-6.8 to +6.3 dB), because Iptat balanced the supply sensitivity against the
drift only at the two sign-off extremes. The bias was redesigned (doc/notes/intercept_supply.rst),
and the held tables above are on the redesigned cells.
