# Lowdex

Lowdex is a received-signal-strength indicator hard macro on IHP SG13G2 (sg13_lv devices) for the
2 MHz low-IF receiver of a wearable health patch. It turns the amplitude of a differential IF sine
into one DC voltage of 10 mV/dB by successive detection: six limiting stages, seven full-wave
rectifiers and a transimpedance output amplifier. A 4-bit slope trim and a 5-bit intercept trim are
set on the tester by the two-point procedure in `trim/`. The limiting cascade with its rectifiers is
drawn in Magic (`layout/`), passes DRC and LVS, and is simulated in every bench as extracted. The
other analog blocks are hand-written transistor schematics, simulated with junction areas and
estimated wire loads.

## Block diagram

```
                 vtop (head rppd from vdd)
 inp/inn ─┤├─┬── S1 ──┬── S2 ──┬── S3 ──┬── S4 ──┬── S5 ──┬── S6 ──┐
  30 pF     R0       R1       R2       R3       R4       R5       R6      replica (inputs tied)
 (50 kΩ     └────────┴────────┴────────┴────────┴────────┴────────┴─ isum ◄── Irep (PMOS mirror)
  bias)                                                               │
   offset_gm: senses S6, injects at S1 (Gm-C, high-pass near 80 kHz)  │
                                                                      ▼
   ref_bias (10 µA in, slope DAC) ──► vbr, Ifix, istr, iamp, igm    sum_mirror
   bias_cgm (constant gm)         ──► vbn, Iptat                      │ sinks Isum − Irep
   trim_decoder ──► tap[31:0] ──► icpt_string ──► vref                ▼
                                          vref ──► (+) opamp (−) ◄── vg ◄── Rf ∥ Cf ── rssi
   └────────────── cascade (drawn) ──────────────┘
```

The output is rssi = Vref + Rf (Isum − Irep − Ifix + Iptat). The replica rectifier's current Irep
and the fixed current Ifix pivot the law about -80 dBFS, so the slope code moves the slope and the
tap moves the intercept. Levels are in dBFS, where 0 dBFS is 200 mVpk differential at the open
terminals of the 2 kΩ source.

## Results

Every figure below comes from `signoff run signoff/lowdex.toml` in the clean-clone CI run of commit
b1aaffc, which gave SIGNOFF PASS on both configurations. The cascade is simulated as extracted from
its layout (Magic, capacitance only, parallel fingers merged by `layout/merge.py`), and the other
blocks from their schematics with junction areas and estimated wire loads. Rows marked model come
from the Verilog-A model (`models/lowdex.va`), whose parameters are taken from block runs of the
same netlists at the corner or seed. Limits are the specification's, or the project's where
marked. Rows after trim use codes found at 27 °C and 1.2 V at the corner's process and held at the
corner.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| channel_typical, channel_corners: rise from -50 to -10 dBFS | 300 to 500 mV | 390.8 mV | 381.4 mV | 383.0 mV |
| channel_common_mode (project): the same at 0.2 and 1.0 V common mode | 300 to 500 mV | | 381.4, 381.4 mV | 383.0, 383.0 mV |
| conformance over 60 dB after trim | at most 1.5 dB | 0.50 dB | 0.72 dB | 1.05 dB |
| slope | 9.5 to 10.5 mV/dB | 9.95 mV/dB | 9.57 mV/dB | 10.10 mV/dB |
| intercept against -80 dBFS, codes held | within 1.5 dB | -0.18 dB | -1.00 dB | -0.53 dB |
| intercept_held (project): fitted intercept with the codes held at the range's extremes | within 1.5 dB | -1.09 to +0.24 dB (nine conditions) | -0.80, +0.08, +1.05 dB | -0.98, -0.23, -1.03 dB |
| intercept_supply_shift (project): fitted zero at 1.32 V less 1.08 V, at -20, 27 and 85 °C | within 0.5 dB | +0.03, -0.12, -0.19 dB | | |
| intercept_drift (stretch): worse half of -20 to 85 °C against 27 °C at the corner's supply | at most 0.01 dB/°C | +0.018 dB/°C (missed) | +0.019 dB/°C (missed) | +0.016 dB/°C (missed) |
| monotonic: smallest 3 dB step | at least 1 mV | 26.6 mV | 24.3 mV | 23.9 mV |
| Codes found by the trim (slope, tap) | | 9, 15 | 8, 11 | 11, 14 |
| Untrimmed slope and intercept | | 9.77 mV/dB, -0.10 dB | 10.04 mV/dB, -1.33 dB | 9.33 mV/dB, -0.27 dB |
| settling: 20 dB up and down | at most 20 µs | 10.2, 10.3 µs | 12.4, 12.1 µs | 8.6, 8.3 µs |
| slope_code_direction: decoder pins, core levels | 0 reversals | 0, 0 | 0, 0 | 0, 0 |
| intercept_code_direction: taps stepped at the pins at -30 dBFS | 0 reversals | 0 | 0 | 0 |
| enable_time (project): en to within 1 dB, -60 and -30 dBFS, bias current on before en | at most 20 µs | 7.9, 11.2 µs | 10.4, 12.4 µs | 3.5, 10.5 µs |
| enable_time (project): the same with the bias current switched on by the en edge | at most 20 µs | 7.9, 11.2 µs | 12.1, 12.4 µs | 3.6, 10.5 µs |
| offset_range_sigma (project): one sigma of the loop's share, 50 samples | at most 0.2 | 0.113 | 0.114 | 0.121 |
| offset_range_samples (project): every sample | within ±0.9 | -0.28 to +0.27 | -0.29 to +0.27 | -0.30 to +0.28 |
| channel_ripple (project): 2 MHz content of rssi, -10 and 0 dBFS | at most 2 mV | 0.11, 0.02 mV | 0.05, 0.07 mV | 0.11, 0.09 mV |
| intercept_trim: 20 mismatch seeds, trimmed, then swept (model) | within ±1 dB | -0.26 to +0.12 dB | | |
| intercept_trim_corners (project): the same at the corner's process and passives (model) | within ±1 dB | | -0.27 to +0.18 dB | -0.17 to +0.21 dB |
| trim_codes_inside (project): seeds with a code at an end of its range (model) | 0 | 0 | 0 | 0 |
| The same seeds untrimmed (model) | | -3.68 to +3.00 dB | -4.90 to +2.17 dB | -4.23 to +2.37 dB |
| model_agreement: model against transistors, 21 levels at mid codes | at most 0.5 dB | 0.24 dB | | |
| model_conformance (project): the model's own law over 60 dB | at most 1.5 dB | 0.61 dB | 0.76 dB | 0.86 dB |
| conformance_70db_model (stretch): the model over 70 dB | at most 1.5 dB | 1.86 dB (missed) | 0.83 dB | 2.98 dB (missed) |
| logic_bench, logic_vectors: decoder testbench, RTL and netlist | 0 failures, at least 1024 vectors | 0, 1024 | | |
| logic_slack, logic_route: routed decoder, slow and fast Liberty | at least 0 ns, 0 violations | 4.14 ns, 0 | | |
| Reading at -60 dBFS after trim | 0.2 V planned | 0.21 V | 0.20 V | 0.22 V |
| Rectifier gate margin below threshold, R0 and R6 | at least 0.1 V | 0.27, 0.21 V | 0.17, 0.15 V | 0.40, 0.31 V |
| Sum mirror at 0 dBFS: xp1 and xp2 source-drain voltage, lowest isum | | 0.36, 0.42, 0.84 V | 0.43, 0.19, 0.65 V | 0.27, 0.66, 1.05 V |
| noise: input-referred, 0.1 to 20 MHz | at most 50 µVrms | 30.0 µVrms | | |
| supply_current, no input and 0 dBFS | at most 500 µA | 295.9, 301.6 µA | | |
| opamp_phase_margin | at least 60° | 84.4° | 89.1° | 80.1° |
| offset_loop_phase_margin (high-pass corner) | at least 60° | 75.8° (78 kHz) | 70.1° (110 kHz) | 77.8° (64 kHz) |
| bias_startup, after the ramp and after en | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 |

The bias holds the supply at its causes: the constant-gm core is self-cascoded, and loops hold the
stage unit and the rectifier unit at replicas of their tails' drain voltages, so the held zero
moves by at most 0.2 dB from 1.08 to 1.32 V at typical. The temperature correction at vg is mostly
a VGS/R current, whose size holds over process, with a small PTAT share. What is left of the held
intercept is the drift's curvature and its process spread (doc/notes/intercept_supply.rst). The
trim aims the two-point zero 0.3 dB above -80 dBFS, where the fitted line then crosses, which
centres the held figures: they lie within -1.09 to +1.05 dB, closest to the limit at slow_cold,
1.08 V and 85 °C, and at typical, 1.08 V and -20 °C. The stretch row intercept_drift is judged on transistors and is
not met (signoff/pending).

![Held intercept against temperature at each supply](doc/held.png)

model_agreement reads 0.24 dB. In the clean-clone CI run of 80a3be7, on the same bias, it had read
0.5003 dB, because the sum mirror's gain falls from 1.010 near rest to 1.004 near full scale
(transistor runs of the core at typical, cascade extracted, other blocks schematic), which the
model now carries as a term of its own (doc/notes/model.rst).

![Trimmed law at the three corners](doc/law.png)

Both plots are written by `scripts/plot_datasheet.py` (`make plots`, which needs matplotlib) from the
sweep and drift benches' logs of the CI run of b1aaffc (cascade extracted, other blocks schematic).

The datasheet, [doc/datasheet.md](doc/datasheet.md), holds the full tables: pins, operating
conditions, every electrical figure with the run and netlist it comes from, the input interface
and enable time, the trim procedure as the tester runs it with its tool, and the plots of the law,
the held intercept, the trim codes, the seed spread, settling and the layout.

## Set-up and commands

The machine needs the tools of the `chip` image: ngspice 45, Yosys with read_slang, Icarus Verilog,
Magic, KLayout with its Python module ($PYTHON_EXE), OpenROAD with the stock flow under
`$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with its venv module, and
`signoff`, the project's sign-off command. `signoff` is a tool that this project
needs and does not contain. Its verdict is its last line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Run the main job, the whole channel with its decoder at the typical corner:

```
make channel
```

It builds the decoder, draws and extracts the cascade, then runs its levels side by side and prints
each run as it ends. On commit cdb31d2 (the cells of 961fe01), with the build already made, it took
2 minutes 54 seconds and 5.0 CPU minutes on 8 cores (cascade extracted, other blocks schematic) and
read a span of 390.8 mV.

Run the tests as CI does. `.ci/run` installs the Debian packages that are missing (python3-venv
among them), empties `build/`, creates a virtual environment in `build/venv` with pytest and
matplotlib, and then calls this:

```
make test PYTHON=$PWD/build/venv/bin/python
```

The unit tests and the plots run on that Python. The benches that `signoff` starts run on the
first python3 of PATH and need only its standard library.

`make test` builds the trim decoder from its SystemVerilog with Yosys, draws and extracts the
cascade in Magic, runs the unit tests of the measurement, trim and plot code, then `signoff run` on each
configuration in `signoff/`, and prints the open items. `make records` runs the long transistor
records of `records/lowdex.toml` (options comparison, per-seed trim, drift) and writes them to
`doc/records`. `make crossings` runs each block's shortest bench once at the crossings of the
specification's ranges (doc/crossings.rst).

## Input interface

The pins inp and inn are coupled on chip, so a source is connected directly at any common mode
from 0.2 to 1.0 V. The datasheet gives the input load, the high-pass corner and the enable time.

## Blocks

Each leaf is one SPICE subcircuit in `cells/`. `cells/lowdex.spice` holds the top (`lowdex`, with
the decoder) and the analog core (`lowdex_core`, with the coupling capacitors), and
`cells/cascade.spice` holds the stages, the rectifiers, the head and the input bias, which
`layout/cascade.tcl` draws.

| Cell | Function |
|---|---|
| `cascade` | drawn: six stages, seven rectifiers, the replica rectifier group, head and input-bias resistors |
| `lim_stage_in`, `lim_stage` | NMOS pairs with rppd loads to vtop and a cap_cmim for 20 MHz; stage 1 at 40 µA, stages 2 to 6 at 20 µA |
| `rectifier_in`, `rectifier` | full-wave rectifier of two unbalanced pairs; R0 sized for full scale with its large drains on vdd |
| `bias_cgm` | self-cascoded constant-gm bias with start-up; vbn from a loop that holds a stage unit at the tails' own drain voltage, the stage output level (vstage), and the temperature correction at vg (a PTAT sink and a VGS/R source) |
| `ref_bias` | mirror of the 10 µA bench current and the 4-bit binary slope DAC (0.80 to 1.20 of nominal); vbr from a loop that holds the rectifier unit at the rectifier tails' drain voltage, Ifix and the pedestal share of the correction |
| `sum_mirror` | PMOS diode on isum, mirrors that sink the rectifier current from vg |
| `opamp` | two-stage Miller op-amp with a PMOS input pair and a nulling resistor |
| `icpt_string` | rppd string with 32 taps from 0.3 to 0.4 V and NMOS tap switches |
| `offset_gm` | Gm-C offset integrator from S6 into S1, held at balance while en is low and until a timer run from the bench current has ended |
| `trim_decoder` | `rtl/trim_decoder.sv`, synthesised to sg13g2 cells; en gates every output |

The top's ports are vdd, vss, inp, inn, ibias (10 µA in), en, slope[3:0], icpt[4:0] and rssi.

## Layout

![Drawn cascade](doc/layout.png)

`make layout` draws the cascade from the kit's device generators in a few seconds and adds the
EXTBlock layer over the rppd resistors (`layout/extblock.py`). Input pairs are interdigitated with
dummies, the two pairs of each rectifier share one centroid, and the load resistors have dummies
at the ends of their arrays. `signoff/cascade.toml` holds the drawn cascade to zero DRC errors, an
LVS match and its own gain row at the three corners. In the last CI run the cascade took
114,440 µm², and its extracted gain from the coupled input to S6 read 62.8, 65.8 and 59.2 dB at
typical, slow_cold and fast_hot (row cascade_gain, 54 to 66 dB), against 62.9, 65.9 and 59.3 dB
from the same deck on its schematic without wire-load estimates (signoff sim). Magic's C-only
extraction gives about 3 pF of wiring in all. The plot is rendered by `layout/plot.py` and titled
by `scripts/plot_datasheet.py` (`make layout-plot`, or `make plots` for the GDS of a run's checkout).

For the benches, `make layout` also extracts the cascade in Magic (`layout/extract.tcl`) and
writes it with its parallel fingers merged and its shorted dummies left out (`layout/merge.py`,
469 extracted devices to 119, every extracted capacitor kept). signoff matches that netlist
against the schematic before any bench of `signoff/lowdex.toml` uses it. Magic draws every finger
as a device of its own, and ngspice pays for each, so the unmerged extraction cost 2.2 to 3 times
the CPU of the schematic, against about 1.1 times merged (doc/notes/cpu_budget.rst).

## Benches

| Bench | What it does |
|---|---|
| channel | whole macro with its decoder at mid codes: -50 and -10 dBFS and a full-swing run, each from the operating point; at the ends of the common-mode range the span alone, on the core |
| ripple | 2 MHz content of rssi at -10 and 0 dBFS; the planted rectifier fault is aimed at it |
| sweep | trim at 27 °C and 1.2 V, then 21 levels at the corner with the codes held, each level its own 25 µs run |
| drift | its own trim at 27 °C and 1.2 V, then the codes held at the supply and temperature extremes of the corner, a line fitted over five levels at each; the held intercept, the drift of each half against 27 °C and the supply shift |
| settle | 20 dB steps up and down as two runs, the new level held 30 µs |
| trims | intercept codes stepped at the pins at -30 dBFS, slope DAC through the decoder, and slope at every code on the core |
| enable | en rising at -60 and -30 dBFS, with the bench current on before en and switched on by the same edge, against 25 µs runs of the same levels from the operating point |
| range | operating points under 50 mismatch samples at every corner, the offset loop's correction against its range |
| noise | .noise at the S6 outputs over the midband gain |
| supply | supply current at the operating point with no input, and from a 25 µs transient at 0 dBFS |
| opamp_loop, offset_loop | loop gain by voltage and current injection |
| startup | supply ramp and en toggle, against the live operating point |
| stage | one stage's gain and limit level from the leaf schematics with their wire-load estimates (stretch rows) |

Every bench but stage simulates the drawn cascade as extracted by Magic, its parallel fingers merged
(`layout/merge.py`), and the other blocks as schematics. The long benches simulate `lowdex_core`
with the decoder's outputs driven, since the decoder is static there. Their simulator options were
chosen against the tight setting on the extraction (doc/notes/sim_options.rst), and their run
lengths are argued in doc/notes/cpu_budget.rst.

## Trim procedure

`trim.trim(measure)` takes a function that returns the output at -50 and -10 dBFS for a slope code
and an intercept code. It sets the slope code from the slope at mid codes, since the DAC is linear in
code, then measures both levels again and picks the tap that puts the two-point line's zero at
-79.7 dBFS. The aim lies 0.3 dB above the -80 dBFS target because the law bows between the two
levels, so the line fitted over -60 to 0 dBFS, which the intercept rows judge, crosses zero 0.35 to
0.6 dB below the two-point line. A missing, non-finite or falling reading raises `TrimError`.

On the tester, `python3 -m trim` replays the same procedure on the passes read from a file or
standard input, prints the codes and the untrimmed and trimmed figures as JSON, and names the
codes of the next pass while the trim is unfinished. The datasheet gives its input format, exit
codes and an example session.

## Trim decoder

The decoder (`rtl/trim_decoder.sv`) is static logic. `make rtl` synthesises it with Yosys to sg13g2
cells, and the one run writes both the SPICE netlist that the transistor benches simulate
(`build/rtl/trim_decoder.spice`) and the gate-level Verilog of the same netlist
(`build/rtl/trim_decoder_syn.v`).

| Port | Direction | While en is high | While en is low |
|---|---|---|---|
| en | in | | |
| icpt[4:0] | in | intercept code | ignored, may be unknown |
| slope[3:0] | in | slope code | ignored, may be unknown |
| tap[31:0] | out | tap[icpt] high, every other tap low | all low |
| sl[3:0] | out | equal to slope | all low |
| pd | out | low | high, which clamps rssi to vss |

### Testbench

Run `make logic`. It compiles `benches/trim_decoder_tb.sv` with Icarus (`iverilog -g2012`) twice,
once with the RTL and once with the synthesised netlist and the kit's cell models, and runs each.
Every combination of en and both codes (1024 vectors) is checked against the testbench's own
reference. The reset test then holds en low while the codes are x, z, one bit x over every value
of the other bits, and x just after an enabled state (4611 checks). Any output that is unknown,
floating or not at its disabled value counts as a failure. The bench prints `failures`, summed
over both runs, and `vectors`, the smaller of the two counts. A compile error, a missing file or a
run without its summary line stops the bench with an error.

Note that Icarus ignores a write at an unknown index, so in the RTL run an ungated `tap[icpt]`
still reads 0 with unknown codes. The netlist run finds that slip, because the cell models carry
the x through.

### Flow

Run `make flow`. `benches/flow.py` runs the stock OpenROAD flow (`$FLOW_HOME`, platform
ihp-sg13g2, `flow/config.mk`) on the synthesised netlist in `build/flow` with two threads, then
`flow/report.tcl` reads the routed result. The flow's GDS, databases and logs stay there and are
never committed.

The decoder has no clock, so `flow/trim_decoder.sdc` gives it a virtual clock (vclk, 10 ns) with
2 ns input and output budgets, which times every path from the code pins to the tap switches and
the slope DAC. Inputs are driven by sg13g2_buf_1 and outputs carry 10 fF. Timing is derated by
0.95 early and 1.05 late. The flow repairs at the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C)
Liberty corners with a 0.1 ns hold margin. The die is 140 µm square around a 100 µm core, because
the power ring needs that much. Routing tracks follow the cells' pitches (0.48 and 0.42 µm), fill
cells are placed without decaps, and OR_SEED is 1.

The report times the final database with its OpenRCX parasitics at both corners and prints the
worst setup and hold slack of each. It also counts ports on no timed path, which must be none or
the bench fails, design rule markers from the detailed router's checker on the final layout,
antenna violations and signal nets without wire. The flow buffers every port, so the routed
netlist (`6_final.v`, 100 cells against 50 from synthesis) then runs the same testbench, and any
failure there stops the bench with an error. The bench prints `worst_slack_ns` and `violations`,
the sum of the three counts. The kit's KLayout DRC deck (`run_drc.py --no_density
--disable_extra_rules --mp=2`) was run once outside CI on the GDS of `make flow` and found no
violation. It is not in CI, since it took 3 CPU minutes. LVS was not run on the decoder.

### Results

These figures come from the benches `logic` and `flow` in the last CI run (`signoff run
signoff/lowdex.toml`), which runs them once, at the typical corner that the four rows name.

| Row or figure | Limit | Value |
|---|---|---|
| logic_bench: failures, RTL and netlist | at most 0 | 0 |
| logic_vectors | at least 1024 | 1024 in each run |
| Reset checks | | 4611 in each run, none failed |
| Slack at the slow corner, setup and hold | | 4.54, 4.35 ns |
| Slack at the fast corner, setup and hold | | 5.42, 4.14 ns |
| logic_slack: worst of the four | at least 0 ns | 4.14 ns (hold, fast) |
| logic_route: DRC markers, antenna violations, unrouted nets | at most 0 | 0 (0, 0, 0) |
| Routed netlist in the testbench | no failure | 1024 vectors and 4611 reset checks, none failed |
| Planted fault decoder_wrong_tap (codes 17 and 18 swapped) | logic_bench fails | 64 failures, 32 in each run |

The logic bench takes about 2 s. The last flow run took 104 s of wall time and 1.9 CPU minutes
(user 94 s, system 20 s), with the testbench on the routed netlist.

## CI

`.ci/run` creates a virtual environment under build/ for pytest and matplotlib, so it runs with
an empty HOME and only the system directories on PATH, where python3 is the distribution's own.
A clean-clone run of commit b1aaffc that way (empty HOME, system PATH, 8 cores, `signoff run -j 4`
with two ngspice runs a command bench) gave SIGNOFF PASS on both configurations in 4021 s and 400.7
CPU minutes. The commits after b1aaffc change only documentation, plots and signoff/pending.

The project's CI had failed on an earlier commit on another host, in a row that its kept output
does not show. doc/notes/ci_host.rst gives the ways two hosts were found to part and their fixes:
the model built as generic code, a second rerun setting for stalled runs, and the trim's aim.

That run is over the project's budget of 240 CPU minutes and 30 minutes of wall time: the held
extremes, the trim at two more corners and the enable case with the bench current switched added
about 130 CPU minutes, and the larger bias makes every transistor run about 40% dearer. The miss
stands in signoff/pending (ci_cpu_budget), and doc/notes/cpu_budget.rst gives CPU by bench and the
cuts that were measured.
