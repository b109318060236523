# kowhai-triad

kowhai-triad is a SKY130 hard macro for a 2.4 GHz radio: a three-way symmetrical Doherty power
amplifier that delivers 17 dBm or more into 50 ohm from a 3.0 to 3.6 V supply over -40 to 85 C.
Its combiner turns the three quarter-wave lines into lumped high-pass pi sections, with series
cap_mim_m3_1 capacitors and shunt coils (Q of 15) that also feed each cell's drain rail. A
bandgap-referenced bias generator sets every gate through diode-connected replicas, and two
4-bit DACs give production trim of the peaking biases.

```
      vdd                                        vdd_m        vdd_p1       vdd_p2
       |                                           | L1          | L2          | L3
rf_in -+- driver - splitter - g_m   0 deg - main cell   - d_m  - C14 ---------------+
           |         |      - g_p1 -90 deg - peak-1 cell - d_p1 - C23 -+            |
           |         |      - g_p2  0 deg - peak-2 cell - d_p2 -------+- C34 ------+- rf_out
bias_gen --+ vcas_d  +- vcas_m, vcas_p                                             | L4
   |                                                                              vss
   +- replica m  -> main gate bias   = vrep_m
   +- replica p1 -> peak-1 gate bias = vrep_p1 - I(trim1) R     trim1[3:0]
   +- replica p2 -> peak-2 gate bias = vrep_p2 - I(trim2) R     trim2[3:0]
```

## Results

The output core (three cells, their replicas and gate feeds, and both trim DACs) is drawn in
Magic and every row below is judged with that core simulated from its extraction. The driver,
splitter, bias generator and combiner are simulated from the leaf netlists that xschem writes,
with the kit's junction areas and the estimated wire loads between blocks. The table was made by
`signoff run signoff/kowhai.toml` in `.ci/run` and written by doc/results.tcl from that run's
values. No figure comes from the cell model yet, because it is not built. The trimmed rows use
the codes that the trim procedure picked in the same run. Rows marked pending are listed, with
their reasons, in signoff/pending. The column From names the netlists of each figure.

<!-- results: written by doc/results.tcl from build/signoff/kowhai/spec/values.csv -->
| Row | Figure | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | From | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| kat_ropt | procedure.ropt_ohm | ≥ 9.3753, ≤ 9.5647 | ohm | 9.464 |  |  |  |  | procedure | met |
| kat_z14 | procedure.z14_ohm | ≥ 45.738, ≤ 46.662 | ohm | 46.19 |  |  |  |  | procedure | met |
| kat_z23 | procedure.z23_ohm | ≥ 28.116, ≤ 28.684 | ohm | 28.38 |  |  |  |  | procedure | met |
| kat_z34 | procedure.z34_ohm | ≥ 22.869, ≤ 23.331 | ohm | 23.06 |  |  |  |  | procedure | met |
| function_typical | tran.pout_dbm | ≥ 17 | dBm | 20.14 |  |  |  |  | extracted core, other blocks schematic | met |
| function | tran.pout_dbm | ≥ 17 | dBm | 20.14 | 19.71 | 18.03 | 21.63 | 19.81 | extracted core, other blocks schematic | met |
| psat | pa.psat_dbm | ≥ 17 | dBm | 19.38 | 18.72 | 17.01 | 21.06 | 19.19 | extracted core, other blocks schematic | met |
| de_peak | pa.de_peak_pct | ≥ 30 | % | 44.64 | 43.85 | 36.56 | 49.54 | 40.31 | extracted core, other blocks schematic | met |
| de_12db | pa.de_12db_pct | ≥ 18 | % | 27.01 | 24.83 | 20.63 | 30.86 | 24.99 | extracted core, other blocks schematic | met |
| onset1 | pa.onset1_db | ≥ 8.5, ≤ 10.5 | dB | 9.53 | 10.07 | 9.736 | 9.49 | 9.467 | extracted core, other blocks schematic | met |
| onset2 | pa.onset2_db | ≥ 2.5, ≤ 4.5 | dB | 8.002 | 7.992 | 8.352 | 7.668 | 8.372 | extracted core, other blocks schematic | missed, pending |
| onset1_untrimmed | pa.onset1_error_untrimmed_db | reported | dB | 2.532 | 2.841 | 2.494 | 2.99 | 2.364 | extracted core, other blocks schematic | reported |
| onset2_untrimmed | pa.onset2_error_untrimmed_db | reported | dB | 5.793 | 6.644 | 5.895 | 5.637 | 5.446 | extracted core, other blocks schematic | reported |
| gain | ac.gain_db | ≥ 12 | dB | 23.18 | 23.11 | 18.96 | 28.28 | 24.66 | extracted core, other blocks schematic | met |
| stability | ac.k_min | ≥ 1 |  | 173.5 | 243.1 | 376 | 68.17 | 104.4 | extracted core, other blocks schematic | met |
| iq | quiescent.iq_ma | ≤ 45 | mA | 17.81 |  |  |  |  | extracted core, other blocks schematic | met |
| startup | startup.bias_ratio | ≥ 0.95, ≤ 1.05 |  | 1 | 1 | 1 | 1 | 1 | extracted core, other blocks schematic | met |
| de_12db_band | model.de_12db_band_pct | ≥ 14 | % |  |  |  |  |  |  | not built, pending |
| model_agreement | model.de_12db_error_pts | ≤ 3 | pts |  |  |  |  |  |  | not built, pending |
| onset1_mismatch | pa.onset1_db | ≥ 8.5, ≤ 10.5 | dB | 9.4 to 9.685 over 8 samples |  |  |  |  | extracted core, other blocks schematic | met |
| onset2_mismatch | pa.onset2_db | ≥ 2.5, ≤ 4.5 | dB | 7.486 to 8.295 over 8 samples |  |  |  |  | extracted core, other blocks schematic | missed, pending |
| de_12db_mismatch | pa.de_12db_pct | ≥ 18 | % | 26.81 to 27.22 over 8 samples |  |  |  |  | extracted core, other blocks schematic | met |
| iq_mismatch | quiescent.iq_ma | ≤ 45 | mA | 14.92 to 19.3 over 8 samples |  |  |  |  | extracted core, other blocks schematic | met |
| de_12db_stretch | pa.de_12db_pct | ≥ 25 | % | 27.01 | 24.83 | 20.63 | 30.86 | 24.99 | extracted core, other blocks schematic | stretch, missed, pending |
| ampm | pa.ampm_deg | ≤ 10 | deg | 7.977 | 7.737 | 12.37 | 17.18 | 14.53 | extracted core, other blocks schematic | stretch, missed, pending |
| main_idle | quiescent.main_idle_ma | ≥ 1.0, ≤ 2.6 | mA | 2.066 | 1.615 | 1.607 | 2.769 | 2.975 | extracted core, other blocks schematic | missed, pending |
| peak1_idle | quiescent.peak1_idle_ma | ≤ 0.1 | mA | 0.001193 | 0.0001497 | 0.003272 | 0.0003199 | 0.006295 | extracted core, other blocks schematic | met |
| peak2_idle | quiescent.peak2_idle_ma | ≤ 0.1 | mA | 0.0001173 | 7.17e-06 | 0.0005814 | 8.614e-06 | 0.001025 | extracted core, other blocks schematic | met |
| nfet_stress | pa.nfet_stress_v | ≤ 1.98 | V | 2.227 | 1.972 | 2.089 | 2.368 | 2.403 | extracted core, other blocks schematic | missed, pending |
| thick_drain | pa.thick_drain_v | ≤ 10.5 | V | 7.139 | 6.622 | 6.274 | 8.057 | 7.706 | extracted core, other blocks schematic | met |
| sink_headroom_code8 | bias.gbias_p2_code8_v | ≥ 0.105 | V | 0.1662 | 0.2651 | 0.1581 | 0.1747 | 0.0939 | extracted core, other blocks schematic | missed, pending |
| sink_headroom_code15 | bias.gbias_p2_code15_v | ≥ 0.105 | V | 0.05646 | 0.09674 | 0.06015 | 0.05181 | 0.04546 | extracted core, other blocks schematic | missed, pending |
| gate_compression | pa.gate_compression_db | ≤ 1.0 | dB | 4.529 | 5.124 | 5.317 | 4.391 | 4.208 | extracted core, other blocks schematic | missed, pending |
| gate_phase | pa.gate_phase_error_deg | ≤ 10 | deg | 19.4 | 25.93 | 25.06 | 11.42 | 10.57 | extracted core, other blocks schematic | missed, pending |
| onset1_centred | pa.onset1_error_untrimmed_db | ≥ -1, ≤ 1 | dB | 2.532 |  |  |  |  | extracted core, other blocks schematic | missed, pending |
| onset2_centred | pa.onset2_error_untrimmed_db | ≥ -1, ≤ 1 | dB | 5.793 |  |  |  |  | extracted core, other blocks schematic | missed, pending |
| code1_range | pa.code1 | ≥ 2, ≤ 13 |  | 15 | 15 | 15 | 15 | 14 | extracted core, other blocks schematic | missed, pending |
| code2_range | pa.code2 | ≥ 2, ≤ 13 |  | 15 | 15 | 15 | 15 | 15 | extracted core, other blocks schematic | missed, pending |
| code1_range_mismatch | pa.code1 | ≥ 2, ≤ 13 |  | 14 to 15 over 8 samples |  |  |  |  | extracted core, other blocks schematic | missed, pending |
| code2_range_mismatch | pa.code2 | ≥ 2, ≤ 13 |  | 15 to 15 over 8 samples |  |  |  |  | extracted core, other blocks schematic | missed, pending |
| ptat_margin | loop.ptat_pm_deg | ≥ 45 | deg | 180 | 180 | 180 | 180 | 180 | extracted core, other blocks schematic | met |
| ctat_margin | loop.ctat_pm_deg | ≥ 45 | deg | 180 | 180 | 180 | 180 | 180 | extracted core, other blocks schematic | met |
| stability_peaks_on | ac_on.k_min_on | ≥ 1 |  | 212 | 302.8 | 383.9 | 143.3 | 174.6 | extracted core, other blocks schematic | met |
| iq_budget | quiescent.iq_ma | ≤ 35 | mA | 17.81 |  |  |  |  | extracted core, other blocks schematic | met |
| spurs | spectrum.spur_dbc | ≤ -50 | dBc | -54.59 | -55.02 | -55.71 | -53.71 | -53.18 | extracted core, other blocks schematic | met |
| bias_settle | settle.bias_settle_ns | ≤ 20 | ns | 80.83 | 79.17 | 62.92 | 75 | 80 | extracted core, other blocks schematic | missed, pending |
| main_drain_cap | drain.cd_main_ff | ≤ 350 | fF | 341.5 | 343.4 | 355.3 | 331.9 | 338.8 | extracted core, other blocks schematic | missed, pending |
<!-- end of results -->

The loop rows print 180 deg when a loop's gain stays below 0 dB at every frequency, so that it
has no crossover, which is the case for both loops of bias_gen at every corner (the PTAT loop
peaks at -4.3 dB and the Vbe-current loop at -19.4 dB at tt).

The rated drive P_rated is 0 dBm of available power from the 50-ohm source. It was chosen so that
ss_hot at code 8 runs about 1 dB into saturation, and it is frozen in benches/rated.inc. On the
extracted core ss_hot at code 8 gives 17.76 dBm at -2 dBm, 18.14 dBm at 0 dBm and 18.34 dBm at
+3 dBm of drive, 1.5 dB below its small-signal line at P_rated.

The peaking biases are still the first cut's. The trim runs both codes to 14 and 15 at every
corner, which costs about 1.1 dB of Psat against code 8 (psat_code8_dbm is printed beside
psat_dbm), and onset2 stays 7.7 to 8.4 dB below P_rated. doc/failures.md records the linear input
path and resized cells that were built to fix this and why they are not in the product yet.

## Ports

| Port | Function |
|---|---|
| rf_in | RF input, 50 ohm, AC-coupled inside |
| rf_out | RF output to the 50-ohm load, at 0 V DC through L4 |
| vdd_m, vdd_p1, vdd_p2 | Drain rails of the main, peak-1 and peak-2 cells (3.0 to 3.6 V). Drain efficiency counts these three. |
| vdd | Driver and bias supply (3.0 to 3.6 V) |
| vss | Ground |
| trim1_3 to trim1_0, trim2_3 to trim2_0 | Binary bias codes of peak-1 and peak-2 (MSB first), logic 0 or vdig (1.62 to 1.98 V). A higher code gives a deeper class C and a later onset. The untrimmed code is 8. |

The macro contains no logic. The codes are static pins and the trim procedure runs on the
tester, so the checks for logic (a reset test in Icarus, the OpenROAD flow and its slack) do not
apply to it.

## Running

You need ngspice 45, xschem, Magic, Tcl 8.6, GNU make, the sky130A PDK under `$PDK_ROOT`, and
`signoff`, the project's tested sign-off tool. Two commands do everything:

| Command | What it does |
|---|---|
| `make signoff` | Netlists every leaf from its schematic, draws the core, extracts it, and runs `signoff run` on every configuration in signoff/. This is the main job. |
| `make test` | Netlists every leaf and runs the own tests (tests/run.tcl), which end with a line `tests: N passed, N failed`. |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, and SIGNOFF FAIL means that
something failed that is not. `.ci/run` installs the packages it needs, runs both commands and
prints signoff/pending.

While you design, run one bench at one corner, for example
`signoff sim signoff/kowhai.toml pa --corner tt`, after `make layout`. Add `--schematic` to
simulate the core from its schematic instead. The design procedure prints the combiner, the cell
sizes and the lossy network with `make procedure`, and the known answer with
`tclsh design/procedure.tcl --lines-only --power-dbm 22 --swing 1 --load 25`.

## Layout

layout/core.tcl draws kowhai_core with the kit's device generators, and `make layout` writes
build/layout/kowhai_core.gds. Every size and count is in the table at the top of the script.
Each cell is a stack of lower rows under its upper row, with met3 stripes that carry the drain
and source currents. The stripes are sized for each cell's peak current at the kit's limits for
85 C, and the rule is written in the script. Each replica sits beside its cell's first lower
row in the same orientation. The DAC unit sources are interleaved in one row with two dummies at
each end, and the level-shift units stand in one array with a dummy at each end. Every port is
labelled on metal in the top cell.

![kowhai_core](doc/core_layout.png)

The picture is written by layout/png.py (`make doc/core_layout.png`), which is Python because
KLayout, which draws it, has no Tcl binding. signoff/core.toml checks the core alone: zero DRC
errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and its area
(90415 um2 against 120000 um2).

signoff's extraction keeps every finger as a device of its own, which makes a pa sweep take
about 30 minutes. `make layout` therefore also runs `signoff extract` and layout/merge.tcl,
which merges parallel fingers into one device of the summed width and finger count, as the
schematic gives a multi-finger transistor, and keeps every wiring capacitor.
signoff/kowhai.toml gives that netlist as the core's extraction, and signoff matches it against
the schematic before every run.

## Benches

| Bench | What it runs | Time at tt |
|---|---|---|
| procedure | Known answer of the design procedure | 1.2 s |
| tran | kowhai_pa at P_rated, code 8, 12.5 ns | 38 s |
| pa | A sweep at code 8, the trim from the three rail currents, a confirming sweep and, when an onset is outside its window, one corrective sweep (25 drive steps each) | 125 s (25 to 33 s a sweep) |
| ac | S-parameters at the quiescent point, K from 0.1 to 10 GHz | 37 s |
| ac_on | The same with both peaking gates held at 0.7 V through 10 uH | 37 s |
| spectrum | 96 cycles at P_rated after 20 ns, largest non-harmonic line up to 12.5 GHz | 62 s |
| quiescent | Idle currents from a 200 ns transient | 40 s |
| startup | Main idle after a 1 us supply ramp from 0 V against a copy with the reference forced on | 45 s |
| bias | Peaking gate biases at codes 0, 8 and 15 | 39 s |
| settle | Peaking gate biases after a step of drive from none to P_rated | 77 s |
| loop | bias_gen's PTAT and Vbe-current loops, each broken at a mirror gate | 39 s |
| drain | Each cell's drain capacitance at rest | 40 s |
| density, mim | Cascode current density and MIM capacitance that the design procedure uses | under 2 s |

The times are wall-clock times of `signoff sim` at tt on one thread. Each run that simulates the
core first spends about 34 s matching its merged extraction against the schematic, so ac, for
example, takes 2.8 s with `--schematic`. The whole of `.ci/run` on a fresh clone took 414 s on 8
cores, of which `make signoff` took 372 s.

## Recorded runs

These runs are too long for CI. Each is a make target that runs the pa bench through
`signoff sim` and writes its table to build/records/. The tables below are from the runs on the
design as it is now, with the core extracted.

### Onset against code

`make code-sweep` holds both DACs at one code, with no trim, at ss_cold and ff_hot. The table
gives each onset back-off at five codes, the span either side of code 8, and the largest step
below and above code 4.

| Corner | Onset | Code 0 | Code 4 | Code 8 | Code 12 | Code 15 | Earlier than code 8 | Later than code 8 | Step, codes 0 to 4 | Step, codes 4 to 15 |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | onset1 (dB) | 17.01 | 13.98 | 12.34 | 10.87 | 10.07 | 4.67 | 2.27 | 0.85 | 0.50 |
| ss_cold | onset2 (dB) | 14.69 | 11.92 | 10.14 | 8.73 | 7.99 | 4.54 | 2.15 | 0.95 | 0.53 |
| ff_hot | onset1 (dB) | 16.53 | 13.78 | 11.86 | 10.18 | 9.28 | 4.67 | 2.59 | 0.90 | 0.55 |
| ff_hot | onset2 (dB) | 13.15 | 10.39 | 8.95 | 8.49 | 8.38 | 4.20 | 0.57 | 0.87 | 0.51 |

Every step meets its budget (1 dB below code 4, 0.6 dB above), and every span meets its own but
the later span of peak-2 at ff_hot, which stops at 0.57 dB because peak-2's gate bias falls into
the DAC sink's headroom.

### Drain efficiency against the main's bias

`make idle-sweep` adds current to the main replica at ss_hot with both codes at 8. Without it
the main idles at 1.61 mA there (quiescent bench). The bench reports the main's rail current at
the lowest drive step, P_rated - 20 dB, which follows its idle.

| Added replica current (uA) | Main current at P_rated - 20 dB (mA) | DE at 12 dB back-off (%) | Psat (dBm) |
|---|---|---|---|
| -20 | 1.78 | 22.2 | 18.05 |
| 0 | 3.18 | 22.0 | 18.14 |
| 20 | 4.28 | 21.5 | 18.19 |
| 40 | 5.21 | 21.0 | 18.22 |
| 60 | 6.01 | 20.5 | 18.24 |
| 80 | 6.75 | 19.9 | 18.26 |
| 100 | 7.42 | 19.3 | 18.28 |

### Psat against onset2

`make onset2-sweep` runs the trim at tt and ss_hot and then holds trim2 two codes either side of
the code it picked. The trim picks code 15 for both peaks at both corners, so only the side below
it can be run.

| Corner | Codes | onset2 (dB) | Psat (dBm) | DE at 12 dB back-off (%) |
|---|---|---|---|---|
| tt | 15, 13 | 8.18 | 19.46 | 27.2 |
| tt | 15, 15 | 8.00 | 19.38 | 27.0 |
| ss_hot | 15, 13 | 8.48 | 17.09 | 20.8 |
| ss_hot | 15, 15 | 8.35 | 17.01 | 20.6 |

### Sweep convergence

`make convergence` runs pa at tt twice, with the CI's steps of 8 cycles and with steps of 32.
Three figures lie outside their bounds, because the peaking gate biases still take 63 to 81 ns
to settle (own row bias_settle), so longer steps let them sag further.

| Figure | CI sweep | Steps of 32 cycles | Difference | Bound |
|---|---|---|---|---|
| Psat (dBm) | 19.38 | 19.68 | +0.30 | 0.1 |
| Peak DE (%) | 44.64 | 45.43 | +0.79 | 0.5 |
| DE at 12 dB back-off (%) | 27.01 | 27.01 | -0.01 | 0.5 |
| onset1 (dB) | 9.53 | 9.56 | +0.03 | 0.2 |
| onset2 (dB) | 8.00 | 8.08 | +0.08 | 0.2 |
| Trimmed codes | 15, 15 | 14, 15 | | |

## Production trim

The trim reads only the three rail currents against input power, as a tester would. Capture one
sweep at code 8 as a CSV file with the header `pin_dbm,main_ma,peak1_ma,peak2_ma`, then run

```
tclsh trim/trim.tcl --capture capture.csv --rated-dbm 0
```

It prints both codes, each onset back-off and whether a code ended at the end of its range. A
peaking cell's onset is the input power at which its rail current first exceeds its idle current
by 5% of its current at P_rated. The DAC sinks 11 + code units, so the code that moves an onset
back-off b to its target t is (11 + 8) 10^((b - t)/20) - 11, rounded and held within 0 to 15.
A missing or garbled capture stops the trim with an error.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols, and netlist.tcl, which writes each leaf's subcircuit |
| spice/ | kowhai_core and kowhai_pa, with the estimated wire loads between blocks |
| layout/ | core.tcl (the core in Magic), merge.tcl (merged extraction) and png.py (layout picture) |
| design/ | The design procedure |
| trim/ | The production trim |
| benches/ | ngspice decks, the Tcl of the pa and loop benches, and records.tcl for the recorded runs |
| signoff/ | kowhai.toml, core.toml, the copy of the locked limits, and pending |
| tests/ | Own tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design_review.rst, failures.md, results.tcl and the layout picture |
