Design review
=============

Before any circuit was drawn, the plan was read against the specification and the locked limits,
and its budgets were worked by hand. Each finding below has a failing case, and each has the test or
run that now covers it. Findings R10 to R13 came from a second reading of the plan and were
checked here by the shortest simulation that shows them, where a part existed to simulate.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A fixed pedestal from the bench current does not follow the slope DAC, while the rectifiers'
       standing current does. At slow_cold the trim moves the slope code about three steps, and each
       step moves the output by 2 to 10 dB, beyond the intercept range.
     - Breaks intercept rows and monotonic
     - Irep comes from a replica rectifier with tied inputs on the same DAC, subtracted at isum.
     - trims prints the -50 dBFS reading at each slope code; sweep at every corner (both in CI)
   * - R2
     - A pedestal that only cancels the zero-signal current leaves -60 dBFS at about 0.53 V, and
       0 dBFS would need about 1.1 V.
     - Breaks intercept and channel rows
     - The law pivots about -80 dBFS: Irep equals the rectifier sum extrapolated there, and Rf Ifix
       equals Vref at the mid tap plus Rf Iptat at 27 C.
     - channel prints the -60 dBFS reading; sweep prints the intercept at every corner
   * - R3
     - No rectifier lies above R0, so the top of the law reads 1 to 3 dB low at -20 C.
     - Breaks conformance at slow_cold
     - R0 is sized to saturate above +3 dBFS at -20 C. The fallback is a top section on a 10 dB
       capacitive divider.
     - sweep prints every reading, its top and bottom three among them (CI, every corner)
   * - R4
     - 10 dB a stage at 100 mVpk a side needs gm/Id of 31.6, which weak inversion can't give, so the
       bottom of the law droops about 1.9 dB.
     - Degrades margin
     - Limited swing of 125 mVpk a side at gm/Id about 26, 12.5 kOhm loads at 20 uA.
     - stage prints gain and limit level at every corner (stretch rows stage_gain, stage_limit)
   * - R5
     - Setting -50 dBFS to 0.3 V after the slope trim turns half a slope step into 0.55 to 0.73 dB of
       intercept error.
     - Breaks intercept_trim on some seeds
     - After the slope code, both levels are measured again and the tap puts the two-point line's
       zero at -80 dBFS. The slope DAC spans 0.80 to 1.20.
     - tests/test_trim.py and tests/test_trim_tool.py (device half a step off); trim bench over 20
       seeds in CI
   * - R6
     - Vref from the bench current times the rppd string moves 3.5 dB with the rppd corner, and the
       standing current's mismatch gives about 6 dB sigma, beyond the tap range.
     - Breaks intercept and intercept_trim
     - Vref and Rf Ifix both follow the rppd sheet; pedestal subtracted ahead of the mirrors; K about
       4, small rectifier devices of 25 um2 or more, mirror output drain matched to its diode.
     - sweep prints both codes and the untrimmed slope and intercept at every corner in CI; the
       trim record prints them for each seed
   * - R7
     - PTAT tails shrink the head drop at -20 C, so the rectifier gates reach about 0.89 V against
       drains near 0.55 V at slow_cold.
     - Breaks a stated requirement at slow_cold
     - PMOS sum diode in weak inversion; a flat share of head current or a drain level referred to
       vtop if the margin falls under 0.1 V.
     - channel prints the rectifier gate-to-drain margin against threshold at every corner
   * - R8
     - With en low the decoder kept its tap, so unknown codes give unknown outputs and the reset test
       can't pass. With no clock the flow has no timed path.
     - Breaks the logic rows
     - en gates every decoder output; the flow gets a virtual clock with input and output delays.
     - logic bench: reset test with en low and the codes x or z, on the RTL and the synthesised
       netlist; flow bench: worst slack against the virtual clock vclk at the slow and fast corners
   * - R9
     - Measuring the tap direction by transient at 32 codes makes trims the longest run.
     - Degrades CI time
     - Tap direction from operating points; slope direction from short two-level runs.
     - trims in CI, taps stepped at the pins in one transient; CI wall time in the README
   * - R10
     - The start-up row divides the bias current 5 us after the ramp by its settled value from the
       same run. A bias that never starts reads leakage twice, a ratio near 1.0, and passes.
     - Hides a dead chip
     - The reference is the live operating point, taken in a separate analysis, and the ratio is
       printed as 0 when that reference lies below half the designed current.
     - startup (row bias_startup)
   * - R11
     - Settling read against the mean of the last 5 us of a 25 us level can't fail for a single
       time constant, so a slow tail from the offset loop or the input coupling goes unseen.
     - Hides slow settling
     - The settle bench steps 20 dB up and back down, holds each level 200 us and reads the final
       value from the last 5 us.
     - settle in CI at every corner (row settling); tests/test_settle.py
   * - R12
     - The trim bench printed the two-point residual, which stays near half a tap whatever the shape
       of the law, so a seed whose fitted line misses -80 dBFS by 1.3 dB looks trimmed.
     - Hides intercept_trim misses
     - Each seed is trimmed, then swept over 21 levels with its codes held, and the fitted line's
       intercept error is printed as the row's figure.
     - trim bench in CI (row intercept_trim, 20 seeds through the model); the transistor record
       doc/records/trim.typical.txt
   * - R13
     - A rectifier with one pair's gates swapped gives the same mean current over a symmetric sine, so
       span and the DC rows stay met and the planted fault goes unseen, while the pin carries about
       5 mV of 2 MHz ripple.
     - Hides a design slip
     - The channel bench prints the 2 MHz content of rssi, held by the project row channel_ripple,
       which the planted fault is aimed at.
     - ripple bench (row channel_ripple); planted fault tests/faults/rectifier_gates_swapped.patch,
       drawn and in the schematic (see R19)

Review of the first cut
-----------------------

The first transistor cut was read as netlists, records and waveforms, and CI was run on a clean
clone. Findings R14 to R20 came from that reading, and R21 to R25 from a second reading of the
changed plan. Each was taken into the plan and the design.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R14
     - The law, settling and slope-direction rows were measured only by records that CI never
       runs, so a change that breaks the law landed green. A 100 us whole-macro transient took
       26 CPU minutes.
     - Blocks every release
     - Levels run as separate ngspice processes from the no-input operating point on a worker
       pool, each level held 25 us, long runs simulate the core with the decoder's outputs driven,
       and each bench's simulator options come from a comparison against the tight setting,
       repeated on the extracted cascade.
     - sweep, settle and trims in signoff/lowdex.toml at every corner; doc/notes/sim_options.rst,
       doc/notes/cpu_budget.rst
   * - R15
     - ``make channel`` ran 10.7 minutes at one corner and printed nothing meanwhile.
     - A new user gives up
     - The channel bench runs only the levels its rows need, in parallel, and reports progress.
     - README records the wall time of ``make channel``
   * - R16
     - Seeds 1, 8 and 10 of 20 read 16 to 19 dB low. R0's large devices drew their current through
       the 50 kOhm input bias, and the offset loop could inject only about 6 mV at S1, so it railed.
     - Breaks intercept_trim
     - R0's large-device drains go to vdd, and the offset loop's range covers the cascade's own
       offset at 4.5 sigma.
     - range bench (project rows); per-seed trim record; offset_loop margin at every corner
   * - R17
     - At fast_hot the fitted intercept lay 2.17 dB low after a trim at 27 C, because Iptat was
       sized from an estimate.
     - Breaks intercept
     - Iptat sized from runs with the codes held at -20 and 85 C.
     - sweep at every corner; drift bench in CI at every corner through the model fitted at each
       temperature (stretch row intercept_drift), with the transistor drift record as its
       cross-check
   * - R18
     - With -30 dBFS applied and en rising, the output came within 1 dB of final only 63 us after
       en. The input common mode started at vdd behind 1 nF, and the offset integrator started
       from its rail.
     - Breaks per-packet use
     - The input is coupled on chip, and the integrator is held near its operating level while en
       is low.
     - enable bench (project row)
   * - R19
     - The planted rectifier fault reran the 100 us channel bench at every corner, 9.4 of CI's
       19.7 minutes.
     - Degrades CI time
     - channel_ripple has a short bench of its own, and the fault is aimed at it. With the cascade
       drawn, the fault swaps the gates of pair a of every rectifier in the layout script and in
       the schematic alike, so lvs still matches and only the ripple row can catch it.
     - ripple bench; planted fault rectifier_gates_swapped, caught in CI (26.0 to 45.0 mV at the
       three corners, 33.5 and 41.3 mV at typical, extracted); CI wall time in the README
   * - R20
     - The trim record printed no intercept_error_db, so every sample of intercept_trim was void.
     - Hides intercept_trim misses
     - Each seed is trimmed, then swept over 21 levels with its codes held, and the fitted line's
       intercept error is printed.
     - trim record in records/lowdex.toml, doc/records/trim.typical.txt: seeds 1 to 20 at typical,
       -0.62 to -0.16 dB after trim (schematic); trim bench in CI prints the same figure for each
       of 20 seeds through the model
   * - R21
     - An enable bench at one level with nominal devices, taking its final value from the tail of
       the same run, hides a railed integrator's slow correction.
     - Hides a slow enable
     - Enable at -60 and -30 dBFS, with the final value from a run of the same level started from
       the operating point.
     - enable bench
   * - R22
     - Nominal devices give the offset loop nothing to correct, so no CI bench sees its range.
     - intercept_trim can pass while parts fail
     - A range bench takes operating points of the whole core under 50 mismatch samples at every
       corner and holds the loop's correction inside its range. The model takes the loop's range
       from a block run of offset_gm pushed to both rails and each seed's offsets from that seed's
       operating points, so a railed loop reads low in the model too.
     - range bench (project rows); model bench (a stage offset at 1.5 times the range drops the
       slope to 2.7 mV/dB); trim bench with seeds 10 and 11 also trimmed on transistors
   * - R23
     - The taps were scanned with no input, where the output lies below the op-amp's range, and
       long runs that drive the decoder's outputs can't see a reversed bus in its netlist.
     - False fail, or an unseen trim reversal
     - Both code directions are taken from the pins through the decoder's netlist, the taps at an
       input level that keeps the output in range.
     - trims
   * - R24
     - The planned benches added up to about 270 CPU minutes, past CI's limit on a 2-core machine.
     - CI does not land on a small machine
     - Drift and the per-seed trim as records, short pre-step holds, parallel runs, faults on short
       benches, the extracted cascade with its fingers merged, shorter runs where no row fixes the
       length, options and step size per corner, and two runs a bench under signoff run. With the
       model, the per-seed trim through it and the decoder's flow added, the last clean-clone CI
       took 199.3 CPU minutes and 28 minutes on 8 cores (doc/notes/cpu_budget.rst).
     - CI's CPU total, printed by .ci/run and recorded in the README
   * - R25
     - A directly connected source sets S1's input common mode, which starves S1's tail at
       slow_cold or eats R0's gate margin, and the 1 nF coupling of the first benches can't sit
       on the same die.
     - Breaks the receiver's use at slow_cold
     - cap_cmim coupling on chip into the macro's own input bias. Every bench drives the pins
       directly at 0.6 V common mode through 1 kOhm a leg.
     - every bench; channel at both ends of the common-mode range at slow_cold and fast_hot
       (row channel_common_mode)
   * - R26
     - With the codes from 27 C and 1.2 V held, the intercept moved -6.8 to +6.3 dB over the
       supply and temperature range, because the bias currents followed the supply (about
       24 dB/V) and Iptat had been sized to cancel that against the drift at the two sign-off
       corners only.
     - Breaks intercept inside the specified range
     - The supply sensitivity is taken out at its causes: self-cascoded constant-gm core with a
       cascode on its K side, the stage unit and the rectifier unit held at replicas of their tail
       voltages by two loops, the dac's drains held by a cascode (doc/notes/intercept_supply.rst).
       The temperature correction is then sized against the drift by minimax over the twelve
       extremes.
     - drift bench (rows intercept_held, intercept_supply_shift and intercept_drift) at every
       corner in CI; the held crossings record (doc/crossings.rst)
   * - R27
     - The sweep ran at the three corners only, and the crossings ran neither the law nor the
       intercept, so no bench saw R26.
     - A specification row misses silently
     - The drift bench holds the codes at the range's extremes, and the crossings record holds
       them at the four supply and temperature extremes of each process.
     - drift bench in CI; make crossings-held
   * - R28
     - A receiver that switches the bench current on with en read +37 dB at -60 dBFS for more than
       80 us, because vbal came from ibias alone and vint started at 0 V.
     - Breaks per-packet use
     - offset_gm holds vint at balance until a timer charged from the bench current has run
       (doc/notes/enable_ibias.rst).
     - enable bench, with ibias rising together with en, at every corner (row enable_time)
   * - R29
     - Rectifier gate margin at fs and sf at 1.08 V and -20 C was estimated at 0.05 to 0.08 V.
     - None found. Run on the final cells (channel bench, cascade extracted), R0 and R6 read 0.152
       and 0.122 V at fs and 0.229 and 0.201 V at sf.
     - None
     - make crossings-margin (doc/crossings.rst)
   * - R30
     - In sum_mirror xp3 refers xp2's drain to node a, so xp2's source-drain voltage follows the
       supply, and the device comment said the opposite.
     - Supply-dependent mirror ratio
     - Comment corrected. The replica current is taken out ahead of the mirror, so its ratio
       scales the signal current alone, a slope term that the trim absorbs; the held rows show the
       intercept. The channel bench prints xp1's and xp2's source-drain voltages and isum's lowest
       level at 0 dBFS.
     - channel bench at every corner (sum_diode_vsd_v, sum_copy_vsd_v, isum_low_v); drift bench
   * - R31
     - 18 MOS devices lay outside the W and L range over which the kit's models were fitted.
     - Silicon may not match simulation
     - Fingers of at most 10 um, longer devices as series stacks of at most 10 um.
     - tests/test_device_range.py in CI
   * - R32
     - A held-intercept bench with its own trim adds about 37 CPU minutes to a CI run near its
       budget.
     - CI over its budget
     - The budget is 240 CPU minutes. Benches share no results in signoff, so the drift bench
       trims on its own; model_drift moved to the records to pay for part of it. Not met: the
       clean-clone CI run of b1aaffc took 400.7 CPU minutes, listed in signoff/pending
       (ci_cpu_budget).
     - CI's CPU total, printed by .ci/run; the table in doc/notes/cpu_budget.rst
   * - R33
     - One Iptat sized at tt leaves about 1.8 dB at ff and 85 C, because the drift is curved and
       differs by process.
     - Breaks intercept at ff if sized at tt
     - Sized by minimax over the twelve extremes on the fitted line. Most of the correction is a
       VGS/R current, whose size holds over process, since the core's PTAT current carries the
       process dependence. The residual is stated in doc/notes/intercept_supply.rst.
     - drift bench at every corner; make crossings-held
   * - R34
     - A two-point line and the fitted line differ by up to 0.6 dB at 85 C, so a row on the
       two-point line can pass while the fitted intercept fails.
     - The row passes while the specification's intercept fails
     - The held rows and the sizing use a line fitted over five levels, and the drift takes each
       half of the range against 27 C at the corner's supply. The trim aims the two-point zero
       0.3 dB above -80 dBFS, toward where the fitted line then crosses.
     - drift bench (intercept_held, intercept_drift)
   * - R35
     - A second PMOS diode in series with xp1 would put isum under the rectifier sources at
       slow_cold.
     - Breaks the channel at slow_cold if followed
     - Not followed; see R30.
     - channel bench prints isum's lowest level at 0 dBFS at every corner
   * - R36
     - Vref and Rf Ifix scale with the rppd corner while a cgm-derived Iptat does not, so a 1 uA
       Iptat moves the untrimmed intercept about 2 dB at an rppd corner.
     - Edge parts can't be trimmed
     - The correction is a 0.18 uA PTAT sink and a 0.7 uA VGS/R source, both scaling as 1/R. The
       0.44 uA they leave at 27 C comes from a bench-current sink, so about 1 dB of untrimmed
       intercept still moves with the rppd corner.
     - trim bench at slow_cold and fast_hot (rows intercept_trim_corners and trim_codes_inside),
       with the untrimmed spread printed
