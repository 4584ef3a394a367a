# Lowdex datasheet

Lowdex is a received-signal-strength indicator hard macro on IHP SG13G2 (sg13_lv devices) for a
2 MHz low-IF receiver. You feed it the differential IF sine, and it gives you one DC voltage that
rises by 10 mV for each dB of input amplitude, from 0.2 V at -60 dBFS to 0.8 V at 0 dBFS. The law
comes from successive detection: six limiting stages, seven full-wave rectifiers on the input and
on each stage output, and a transimpedance op-amp that sums the rectifier currents. A 4-bit slope
trim and a 5-bit intercept trim are set on the production tester by a two-point procedure, so the
line crosses zero at -80 dBFS on every part.

Levels are in dBFS, where 0 dBFS is a differential sine of 200 mVpk at the open terminals of a
2 kΩ source.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| inp, inn | input | differential IF input, coupled on chip, any common mode from 0.2 to 1.0 V |
| ibias | input | bias current, 10 µA into the pin, which you may switch on together with en |
| en | input | high to enable. Low turns both bias generators off, and rssi falls to vss |
| slope[3:0] | input | slope trim code, static, 0.80 to 1.20 of nominal in 16 steps |
| icpt[4:0] | input | intercept trim code, static, 32 taps of the reference over 0.3 to 0.4 V |
| rssi | output | DC output, 10 mV/dB, drives 2 pF and 100 kΩ |

The trim pins are decoded on chip (`trim_decoder`), and en gates every decoder output. Hold the
codes that the tester found (see Trimming) at these pins for as long as the macro is enabled.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -20 to 85 °C |
| Input | 2 MHz differential sine from a 2 kΩ source (1 kΩ a leg), 200 µVpk to 200 mVpk |
| Bias | 10 µA into ibias |
| Load on rssi | 2 pF and 100 kΩ to vss |

## Electrical characteristics

Every figure below names the run that made it in its Source column:

| Source | Run | Netlist |
|---|---|---|
| A | `signoff run signoff/lowdex.toml` in the clean-clone CI run of commit b1aaffc | cascade extracted from its layout (Magic, capacitance only, fingers merged), other blocks schematic with junction areas and estimated wire loads |
| M | the model and trim benches in the same CI run as A | Verilog-A model (`models/lowdex.va`), its parameters taken at the corner or seed from block runs of A's netlists |
| C | `signoff run signoff/cascade.toml` in the same CI run as A | cascade alone, extracted |
| F | a 100 µs transient of the macro with its decoder and en low at typical, on the cells of commit 27632b2 (doc/notes/enable_ibias.rst) | schematic, cascade included |

The corners are typical (tt, 1.2 V, 27 °C), slow_cold (ss with worst-case passives, 1.08 V,
-20 °C) and fast_hot (ff with best-case passives, 1.32 V, 85 °C). Figures after trim use the
codes found at 27 °C and 1.2 V at the corner's process, then held at the corner. The held figures
keep those codes and move the supply and the temperature: at typical to 1.08, 1.2 and 1.32 V, each
at -20, 27 and 85 °C; at slow_cold to -20, 27 and 85 °C at 1.08 V; at fast_hot the same at 1.32 V.
Limits are the specification's, or the project's own where marked.

| Parameter | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Log conformance to the fitted line over 60 dB after trim | at most 1.5 dB | 0.50 dB | 0.72 dB | 1.05 dB | A |
| Slope of the fitted line | 9.5 to 10.5 mV/dB | 9.95 mV/dB | 9.57 mV/dB | 10.10 mV/dB | A |
| Intercept against -80 dBFS, codes held | within ±1.5 dB | -0.18 dB | -1.00 dB | -0.53 dB | A |
| Intercept, codes held at the supply and temperature extremes (project) | within ±1.5 dB | -1.09 to +0.24 dB | -0.80 to +1.05 dB | -1.03 to -0.23 dB | A |
| Shift of the fitted zero from 1.08 to 1.32 V at -20, 27 and 85 °C (project) | within ±0.5 dB | +0.03, -0.12, -0.19 dB | | | A |
| Intercept drift, worse half of -20 to 85 °C against 27 °C (stretch, not met) | at most 0.01 dB/°C | +0.018 dB/°C | +0.019 dB/°C | +0.016 dB/°C | A |
| Intercept after trim, each of 20 mismatch seeds | within ±1 dB | -0.26 to +0.12 dB | -0.27 to +0.18 dB | -0.17 to +0.21 dB | M |
| Untrimmed intercept, the same 20 seeds | | -3.68 to +3.00 dB | -4.90 to +2.17 dB | -4.23 to +2.37 dB | M |
| Smallest output rise over one 3 dB step (monotonic) | at least 1 mV | 26.6 mV | 24.3 mV | 23.9 mV | A |
| Output at -60 dBFS after trim | 0.2 V nominal | 0.206 V | 0.202 V | 0.218 V | A |
| Output rise from -50 to -10 dBFS at mid codes | 300 to 500 mV | 390.8 mV | 381.4 mV | 383.0 mV | A |
| The same at 0.2 and 1.0 V input common mode (project) | 300 to 500 mV | | 381.4, 381.4 mV | 383.0, 383.0 mV | A |
| Settling within 1 dB after a 20 dB step, up and down | at most 20 µs | 10.2, 10.3 µs | 12.4, 12.1 µs | 8.6, 8.3 µs | A |
| Enable time, en to within 1 dB at -60 and -30 dBFS, bias current on before en (project) | at most 20 µs | 7.9, 11.2 µs | 10.4, 12.4 µs | 3.5, 10.5 µs | A |
| The same with the bias current switched on by the en edge (project) | at most 20 µs | 7.9, 11.2 µs | 12.1, 12.4 µs | 3.6, 10.5 µs | A |
| 2 MHz content of rssi at -10 and 0 dBFS, mid codes (project) | at most 2 mV | 0.11, 0.02 mV | 0.05, 0.07 mV | 0.11, 0.09 mV | A |
| Input-referred noise, 0.1 to 20 MHz | at most 50 µVrms | 30.0 µVrms | | | A |
| Supply current, no input and 0 dBFS | at most 500 µA | 295.9, 301.6 µA | | | A |
| Supply current with en low, 10 µA into ibias and ibias open | | 2.30 µA plus the 10 µA into ibias, 0.275 µA | | | F |
| Op-amp phase margin into the pin load | at least 60° | 84.4° | 89.1° | 80.1° | A |
| Offset loop phase margin (high-pass corner) | at least 60° | 75.8° (78 kHz) | 70.1° (110 kHz) | 77.8° (64 kHz) | A |
| Bias 5 µs after the supply ramp and after en, over its settled value | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | A |
| Offset loop correction, one sigma of 50 mismatch samples (project) | at most 0.2 | 0.113 | 0.114 | 0.121 | A |
| Slope code steps and tap steps that fail to raise the output | 0 | 0, 0 | 0, 0 | 0, 0 | A |
| Model against transistors across the 60 dB sweep, mid codes | within 0.5 dB | 0.24 dB | | | M against A |
| Log conformance of the model over 60 dB, mid codes (project) | at most 1.5 dB | 0.61 dB | 0.76 dB | 0.86 dB | M |
| Log conformance over 70 dB (stretch, not met at typical and fast_hot) | at most 1.5 dB | 1.86 dB | 0.83 dB | 2.98 dB | M |
| Cascade gain from the coupled input to S6 | 54 to 66 dB (project) | 62.7 dB | 65.8 dB | 59.2 dB | C |

The held intercept comes closest to its limit at slow_cold, 1.08 V and 85 °C (+1.05 dB), and at
typical, 1.08 V and -20 °C (-1.09 dB). The plot below gives it against temperature at each supply.

![Intercept with the codes held, against temperature](held.png)

![Trimmed law and its error at three corners](law.png)

The output carries ripple at twice the IF, as a full-wave detector does. Over the last 5 µs of
the settling runs of source A, rssi holds 2.4 to 2.5 mV peak at 4 MHz at 0 dBFS (5.5 to 5.8 mV
peak to peak) and about 1.6 to 1.7 mV peak at -20 dBFS at the three corners, against at most 0.07 mV
at 2 MHz (printed by `make plots` from the waveforms). The 2 MHz row above counts only the
component at the IF, and below about 0.3 mV it reads the simulator's resolution rather than the
circuit. Average rssi over whole IF cycles when you sample it.

The 70 dB stretch row is not met. The model's law droops below -60 dBFS, where the last stage no
longer limits on the signal, because six stages of about 10.7 dB cover the 60 dB that the
conformance row asks for and not 70.

![Settling after 20 dB steps](settle.png)

## Input interface

Connect the source directly to inp and inn at any common mode from 0.2 to 1.0 V. Each pin is
coupled on chip by 30 pF (cap_cmim) into the cascade's own 50 kΩ bias, so the source's common
mode and DC offset never reach the first stage. Each pin presents 30 pF in series with about
0.75 pF, plus the 50 kΩ bias, to the source. The high-pass corner is near 110 kHz, and the loss at
2 MHz is about 0.2 dB, which the trim takes out.

An offset-cancellation loop (Gm-C, high-pass corner 64 to 110 kHz over the corners) closes around the cascade. While
en is low, and until a timer run from the bias current ends 2.5 to 4 µs after en, its integrator
is held at its balance level, so every enable starts from zero correction. After en rises, rssi
comes within 1 dB of its final value in at most 12.4 µs (enable time in the table). The output
filter (200 kΩ with 16 pF) sets most of that time.

To save what the disabled macro draws, you can switch the 10 µA bias current on with the same edge
as en. The balance level then starts from 0 V, and a copy of its replica at 31 times the current
lifts it while the hold lasts, so rssi settles about as fast as with the bias current left on
(enable time with the bias current switched, in the table).

## Trimming

The trim runs once per part, on the tester, at 27 °C and 1.2 V with 10 µA into ibias and en high.
Each pass applies a slope code and an intercept code at the pins, then reads rssi at two input
levels:

| Level | Differential amplitude at the open source terminals |
|---|---|
| -50 dBFS | 632 µVpk |
| -10 dBFS | 63.2 mVpk |

Drive the input through 1 kΩ a leg. Take each reading as the mean of rssi over whole IF cycles
after it has settled. The benches hold each level 25 µs and average the last 5 µs.

The first pass is at the mid codes (slope 8, intercept 16). From its two-point slope the
procedure sets the slope code, since the slope DAC is linear in code. It then measures both levels
again and sets the intercept code so that the line through the two points crosses zero at
-79.7 dBFS, so that a slope left up to half a step off does not become intercept error. The aim
lies 0.3 dB above the -80 dBFS target because the law bows between the two levels: the line
fitted over -60 to 0 dBFS crosses zero 0.35 to 0.6 dB below the two-point line at 27 C. Up to three
further passes check the chosen tap and learn the true tap step from what it moved. A trim takes
two to five passes.

### The trim tool

`python3 -m trim` replays the procedure of `trim/procedure.py` on the passes that you give it and
prints the result as JSON on standard output. It needs Python 3 and nothing else, and it runs
from the top of the project or from anywhere with `PYTHONPATH` set to it. It reads a file named on
the command line, or standard input when no file or `-` is given:

```
python3 -m trim passes.txt
python3 -m trim < passes.txt
```

Each line of the input holds one pass, in the order measured:

| Field | Content |
|---|---|
| 1 | slope code, 0 to 15 |
| 2 | intercept code, 0 to 31 |
| 3 | rssi at -50 dBFS, in volts |
| 4 | rssi at -10 dBFS, in volts |

Fields are separated by blanks or by commas. Blank lines are skipped, and `#` starts a comment.

The tool refuses a line, names it on standard error and exits with status 1 when a reading is
missing, is not a number, is not finite or lies outside 0 to 1.2 V, when the -10 dBFS reading is
not above the -50 dBFS one, when a code is not a whole number in its range, when a pass was taken
at other codes than the procedure sets for it, or when a pass follows the end of the trim. It
replays the passes ahead of the first refused line and still prints what they give, and every
line that parsed appears under `given`. Repeat the refused pass and run the tool again.

| Exit status | Meaning |
|---|---|
| 0 | trim finished, codes under `slope_code` and `intercept_code` |
| 1 | a line was refused, listed under `errors` with its text |
| 2 | the command line is wrong or the file can't be read |
| 3 | another pass is needed, at the codes under `next` |

| JSON field | Content |
|---|---|
| status | done, next or refused |
| slope_code, intercept_code | the codes to hold at the pins (slope_code is known after the first pass, intercept_code at the end) |
| untrimmed_slope_mv_db, untrimmed_intercept_dbfs, untrimmed_intercept_error_db | the two-point line at mid codes |
| aim_intercept_dbfs | the zero that the procedure aims the two-point line at, -79.7 dBFS |
| slope_mv_db, intercept_dbfs, residual_db | the two-point line of the last pass, and its zero against the aim |
| at_limit | true when the procedure wanted a code beyond the end of its range |
| passes_used | passes replayed |
| next | codes of the pass to measure next, or null |
| given | every pass that parsed, with its line number |
| errors | every refused line with its number, text and reason |

A part with `at_limit` true lies outside the trim range, and `residual_db` shows how far its
two-point line misses the aim.

### Running the trim pass by pass

With no passes the tool asks for the mid codes, so a tester script can loop until the status is
no longer 3. In the sketch below, `set_codes` and `measure` stand for your tester's own calls.

```bash
: > passes.txt
while python3 -m trim passes.txt > trim.json; [ $? -eq 3 ]; do
  read slope icpt < <(python3 -c 'import json; n = json.load(open("trim.json"))["next"]; print(n["slope_code"], n["intercept_code"])')
  set_codes "$slope" "$icpt"
  echo "$slope $icpt $(measure -50) $(measure -10)" >> passes.txt
done
```

An example session, with the readings of a straight-line part of 9.5 mV/dB whose zero lies at
-77 dBFS (tests/cases/trim_known.txt), follows. After the first pass the tool asks for slope code
10:

```
$ printf '8 16 0.2565 0.6365\n' > passes.txt
$ python3 -m trim passes.txt > trim.json; echo $?
trim: slope code  8, intercept code 16: 9.500 mV/dB, zero at -77.00 dBFS
trim: next pass: slope code 10, intercept code 16
3
```

After the third pass the trim is done, with slope code 10 and intercept code 24:

```
$ printf '10 16 0.270 0.670\n10 24 0.295806 0.695806\n' >> passes.txt
$ python3 -m trim passes.txt; echo $?
{
  "status": "done",
  "slope_code": 10,
  "intercept_code": 24,
  "untrimmed_slope_mv_db": 9.5,
  "untrimmed_intercept_dbfs": -77.0,
  "untrimmed_intercept_error_db": 3.0,
  "slope_mv_db": 10.0,
  "intercept_dbfs": -79.5806,
  "aim_intercept_dbfs": -79.7,
  "residual_db": 0.1194,
  "at_limit": false,
  "passes_used": 3,
  "next": null,
  "given": [ ... ],
  "errors": []
}
0
```

The standard error lines of the second call are left out above.

![Slope and tap against their codes](trims.png)

The plots come from the trims bench of source A. The slopes in the left plot come from 3 µs a level, so they read about half the settled slope
(the sweep's trim reads 9.77 mV/dB at code 8 at typical, where this plot reads 6.06 mV/dB). They
show that every code step raises the slope. The right plot shows the taps
stepped at the pins through the decoder at -30 dBFS, 3.4 to 3.9 mV a step at typical.

![Intercept of 20 seeds before and after trim](trim_spread.png)

## Behavioural model

`models/lowdex.va` models the macro for system simulation. `make model` compiles it with OpenVAF
into build/model/lowdex.osdi, which ngspice loads with `osdi`. Instantiate it as a device of the
module `lowdex_model` with the nodes vdd, vss, inp, inn and rssi, and give the trim codes as the
parameters `slope_code` and `intercept_code`. Its other parameters (each stage's gain, limit level,
offset and pole, the offset loop's range, the rectifier weights and knees, the pedestal, Rf, Cf,
the DAC and the tap string) default to round design values. The model bench prints the set that
it fits at each corner, and you can pass those to the instance. Against the transistors at
typical it lies within 0.24 dB over the 60 dB sweep (source M). It models no noise. In the model
bench its runs took 1/314 of the CPU of the transistors' 21-level sweep, and 1/24 with the core
and block runs that give its parameters.

## Layout

![Drawn cascade](layout.png)

The limiting cascade with its rectifiers, head and input-bias resistors is drawn in Magic from the
kit's device generators and takes 114,436 µm² (source C). It has zero DRC errors and matches its
schematic in LVS. Input pairs are interdigitated with dummies, the two pairs of each rectifier
share one centroid, and the load resistors have dummies at the ends of their arrays. The other
analog blocks are not drawn yet. The decoder is placed and routed by the stock OpenROAD flow
(`make flow`, a 140 µm square die) with no routing or DRC violation and 4.14 ns of worst slack
(source A), but its GDS is not merged into a macro layout.

## Plots

`make plots` writes every PNG in this document from the bench logs of a signoff run
(`PLOT_RUN`, by default build/signoff/lowdex) and the GDS of the same checkout, using
`scripts/plot_datasheet.py`. Each title names the run and the netlist. A missing or garbled log
stops the script. The intercept spread comes from the trim bench's sample folders when the run
has them, and from doc/records/trim.typical.txt otherwise. The PNGs here were made from the CI
run of source A, with the spread from the trim bench of the same run (source M).
