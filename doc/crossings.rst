Crossings of the specification's ranges
=======================================

The three corners pair slow devices with cold and low supply, and fast devices with hot and high
supply. The crossings below pair them the other way, and the passives against the transistors.
Each block's shortest bench was run once at each crossing, from the schematic, with
``make crossings`` (corners in ``records/crossings.toml``, logs in ``build/crossings``). CI does not
run them.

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

The intercept is not one of these benches. The held-code runs of the Iptat sizing show that ss at
85 C and 1.08 V reads +6.2 dB, so a drift record at the crossings will miss the intercept row
until the supply sensitivity described in doc/notes/intercept_fast_hot.rst is taken out.
