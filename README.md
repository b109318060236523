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
Magic and every transistor row below is judged with that core simulated from its extraction.
The driver, splitter, bias generator and combiner are simulated from the leaf netlists that
xschem writes, with the kit's junction areas and the estimated wire loads between blocks. The
model and fit rows come from the Verilog-A cell model kowhai_cell in place of the three cells,
fitted at each corner to the extracted core. The table was made by
`signoff run signoff/kowhai.toml` in `.ci/run` and written by doc/results.tcl from that run's
values. The trimmed rows use the codes that the trim procedure picked in the same run. Rows
marked pending are listed, with their reasons, in signoff/pending. The column From names the
netlists of each figure.

<!-- results: written by doc/results.tcl from build/signoff/kowhai/spec/values.csv -->
| Row | Figure | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | From | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| kat_ropt | procedure.ropt_ohm | ≥ 9.3753, ≤ 9.5647 | ohm | 9.464 |  |  |  |  | procedure | met |
| kat_z14 | procedure.z14_ohm | ≥ 45.738, ≤ 46.662 | ohm | 46.19 |  |  |  |  | procedure | met |
| kat_z23 | procedure.z23_ohm | ≥ 28.116, ≤ 28.684 | ohm | 28.38 |  |  |  |  | procedure | met |
| kat_z34 | procedure.z34_ohm | ≥ 22.869, ≤ 23.331 | ohm | 23.06 |  |  |  |  | procedure | met |
| function_typical | tran.pout_dbm | ≥ 17 | dBm | 20.61 |  |  |  |  | extracted core, other blocks schematic | met |
| function | tran.pout_dbm | ≥ 17 | dBm | 20.61 | 20.37 | 18.48 | 21.81 | 19.8 | extracted core, other blocks schematic | met |
| psat | pa.psat_dbm | ≥ 17 | dBm | 20.26 | 19.76 | 18.02 | 21.56 | 19.61 | extracted core, other blocks schematic | met |
| de_peak | pa.de_peak_pct | ≥ 30 | % | 45.8 | 47.4 | 39.76 | 48.19 | 37.32 | extracted core, other blocks schematic | met |
| de_12db | pa.de_12db_pct | ≥ 18 | % | 29.34 | 27.28 | 22.33 | 34.17 | 27.87 | extracted core, other blocks schematic | met |
| onset1 | pa.onset1_db | ≥ 8.5, ≤ 10.5 | dB | 9.565 | 9.478 | 9.594 | 9.676 | 9.531 | extracted core, other blocks schematic | met |
| onset2 | pa.onset2_db | ≥ 2.5, ≤ 4.5 | dB | 6.606 | 5.999 | 6.543 | 6.872 | 7.363 | extracted core, other blocks schematic | missed, pending |
| onset1_untrimmed | pa.onset1_error_untrimmed_db | reported | dB | -0.02919 | 0.341 | 0.4022 | -0.4478 | -0.08085 | extracted core, other blocks schematic | reported |
| onset2_untrimmed | pa.onset2_error_untrimmed_db | reported | dB | 4.461 | 4.745 | 4.11 | 4.944 | 4.512 | extracted core, other blocks schematic | reported |
| gain | ac.gain_db | ≥ 12 | dB | 21.12 | 21.63 | 18.14 | 24.49 | 21.13 | extracted core, other blocks schematic | met |
| stability | ac.k_min | ≥ 1 |  | 135.6 | 186.1 | 287.9 | 59.59 | 94.09 | extracted core, other blocks schematic | met |
| iq | quiescent.iq_ma | ≤ 45 | mA | 21.37 |  |  |  |  | extracted core, other blocks schematic | met |
| startup | startup.bias_ratio | ≥ 0.95, ≤ 1.05 |  | 0.999 | 0.9983 | 0.9978 | 0.9997 | 0.9996 | extracted core, other blocks schematic | met |
| de_12db_band | model.de_12db_band_pct | ≥ 14 | % | 17.55 | 11.34 | 8.022 | 23.25 | 18.5 | model, other blocks schematic | missed, pending |
| model_agreement | model.de_12db_error_pts | ≤ 3 | pts | 0.5199 | 1.39 | 1.241 | 0.178 | 0.9071 | model, other blocks schematic | met |
| onset1_mismatch | pa.onset1_db | ≥ 8.5, ≤ 10.5 | dB | 9.394 to 9.638 over 8 samples |  |  |  |  | extracted core, other blocks schematic | met |
| onset2_mismatch | pa.onset2_db | ≥ 2.5, ≤ 4.5 | dB | 6.018 to 6.851 over 8 samples |  |  |  |  | extracted core, other blocks schematic | missed, pending |
| de_12db_mismatch | pa.de_12db_pct | ≥ 18 | % | 28.86 to 29.44 over 8 samples |  |  |  |  | extracted core, other blocks schematic | met |
| iq_mismatch | quiescent.iq_ma | ≤ 45 | mA | 18.9 to 23.17 over 8 samples |  |  |  |  | extracted core, other blocks schematic | met |
| de_12db_stretch | pa.de_12db_pct | ≥ 25 | % | 29.34 | 27.28 | 22.33 | 34.17 | 27.87 | extracted core, other blocks schematic | stretch, missed, pending |
| ampm | pa.ampm_deg | ≤ 10 | deg | 11.32 | 14.81 | 19.14 | 15.39 | 11.53 | extracted core, other blocks schematic | stretch, missed, pending |
| main_idle | quiescent.main_idle_ma | ≥ 1.0, ≤ 2.6 | mA | 2.033 | 1.836 | 1.832 | 2.264 | 2.315 | extracted core, other blocks schematic | met |
| peak1_idle | quiescent.peak1_idle_ma | ≤ 0.1 | mA | 0.006521 | 0.001051 | 0.01344 | 0.001393 | 0.02184 | extracted core, other blocks schematic | met |
| peak2_idle | quiescent.peak2_idle_ma | ≤ 0.1 | mA | 0.0001039 | 3.358e-06 | 0.00043 | 8.49e-06 | 0.001218 | extracted core, other blocks schematic | met |
| nfet_stress | pa.nfet_stress_v | ≤ 1.98 | V | 2.19 | 1.954 | 2.002 | 2.442 | 2.501 | extracted core, other blocks schematic | missed, pending |
| thick_drain | pa.thick_drain_v | ≤ 10.5 | V | 6.82 | 6.525 | 6.118 | 7.7 | 7.385 | extracted core, other blocks schematic | met |
| sink_headroom_code8 | bias.gbias_p2_code8_v | ≥ 0.105 | V | 0.1608 | 0.2399 | 0.1423 | 0.1742 | 0.1027 | extracted core, other blocks schematic | missed, pending |
| sink_headroom_code15 | bias.gbias_p2_code15_v | ≥ 0.105 | V | 0.06645 | 0.1014 | 0.0642 | 0.06914 | 0.05497 | extracted core, other blocks schematic | missed, pending |
| gbias_p2_floor | pa.gbias_p2_min_v | ≥ 0.105 | V | 0.03228 | 0.0657 | 0.03773 | 0.02461 | 0.01636 | extracted core, other blocks schematic | missed, pending |
| gate_compression | pa.gate_compression_db | ≤ 1.0 | dB | 2.361 | 3.087 | 2.914 | 2.392 | 2.231 | extracted core, other blocks schematic | missed, pending |
| gate_phase | pa.gate_phase_error_deg | ≤ 10 | deg | 6.661 | 8.444 | 8.035 | 8.238 | 8.361 | extracted core, other blocks schematic | met |
| onset1_centred | pa.onset1_error_untrimmed_db | ≥ -1, ≤ 1 | dB | -0.02919 |  |  |  |  | extracted core, other blocks schematic | met |
| onset2_centred | pa.onset2_error_untrimmed_db | ≥ -1, ≤ 1 | dB | 4.461 |  |  |  |  | extracted core, other blocks schematic | missed, pending |
| code1_range | pa.code1 | ≥ 2, ≤ 13 |  | 8 | 9 | 9 | 7 | 8 | extracted core, other blocks schematic | met |
| code2_range | pa.code2 | ≥ 2, ≤ 13 |  | 15 | 15 | 15 | 15 | 15 | extracted core, other blocks schematic | missed, pending |
| code1_range_mismatch | pa.code1 | ≥ 2, ≤ 13 |  | 7 to 9 over 8 samples |  |  |  |  | extracted core, other blocks schematic | met |
| code2_range_mismatch | pa.code2 | ≥ 2, ≤ 13 |  | 15 to 15 over 8 samples |  |  |  |  | extracted core, other blocks schematic | missed, pending |
| ptat_margin | loop.ptat_pm_deg | ≥ 45 | deg | 180 | 180 | 180 | 180 | 180 | extracted core, other blocks schematic | met |
| ctat_margin | loop.ctat_pm_deg | ≥ 45 | deg | 180 | 180 | 180 | 180 | 180 | extracted core, other blocks schematic | met |
| stability_peaks_on | ac_on.k_min_on | ≥ 1 |  | 143.4 | 185.1 | 288.5 | 68.02 | 102.8 | extracted core, other blocks schematic | met |
| iq_budget | quiescent.iq_ma | ≤ 35 | mA | 21.37 |  |  |  |  | extracted core, other blocks schematic | met |
| spurs | spectrum.spur_dbc | ≤ -50 | dBc | -80.61 | -80.04 | -71.84 | -96.63 | -77.87 | extracted core, other blocks schematic | met |
| bias_settle | settle.bias_settle_ns | ≤ 20 | ns | 12.92 | 17.08 | 15.42 | 10 | 9.167 | extracted core, other blocks schematic | met |
| cascode_settle | settle.cascode_settle_ns | ≤ 20 | ns | 12.5 | 12.92 | 15.83 | 9.583 | 11.67 | extracted core, other blocks schematic | met |
| cascode_ripple | ripple.cascode_ripple_v | ≤ 0.1 | V | 0.5082 | 0.419 | 0.3876 | 0.6468 | 0.5245 | extracted core, other blocks schematic | missed, pending |
| main_drain_cap | drain.cd_main_ff | ≤ 350 | fF | 321.5 | 322.6 | 332.6 | 311.4 | 319.1 | extracted core, other blocks schematic | met |
| fit_error | fit.fit_error_pct | ≤ 3 | % | 3.388 | 3.367 | 3.709 | 3.26 | 2.933 | model against extracted core | missed, pending |
| cap_error | fit.cap_error_pct | ≤ 2 | % | 3.222 | 3.034 | 2.424 | 4.186 | 3.092 | model against extracted core | missed, pending |
| idle_error | fit.idle_error_pct | ≤ 10 | % | 2.759 | 2.232 | 3.236 | 1.617 | 2.656 | model against extracted core | met |
| beta_spread | fit.beta_spread_pct | ≤ 20 | % | 17.76 | 35.27 | 107.1 | 8.489 | 31.7 | model against extracted core | missed, pending |
| psat_error | model.psat_error_db | ≤ 0.3 | dB | 0.9847 | 1.097 | 1.174 | 0.8502 | 0.9651 | model, other blocks schematic | missed, pending |
<!-- end of results -->

The loop rows print 180 deg when a loop's gain stays below 0 dB at every frequency, so that it
has no crossover, which is the case for both loops of bias_gen at every corner (the PTAT loop
peaks at -4.3 dB and the Vbe-current loop at -19.4 dB at tt).

The rated drive P_rated is 0 dBm of available power from the 50-ohm source. It was chosen so that
ss_hot at code 8 runs about 1 dB into saturation, and it is frozen in benches/rated.inc. With the
stiff cascode voltages and the damped peak-1 arm, ss_hot at code 8 gives 17.62 dBm at -2 dBm,
18.48 dBm at 0 dBm and 18.86 dBm at +3 dBm of drive (tran bench, extracted core), so 3 dB more
drive adds only 0.38 dB at P_rated, and the rule still gives 0 dBm.

Every bias that the cells see is stiff at envelope rates. A cascode replica copies each cell's
drain voltage, a follower from vdd carries the DAC's current, and each DAC sinks 11 + code units
through a level shift of 560 ohm, so the gate biases settle within 20 ns of a drive step. The
cascode voltages come from a 1.44 mA string, with vcas_p held by a native source follower, and
settle as fast, so a sweep with four times longer steps gives the same figures (Sweep
convergence below). Peak-1's lag node is damped so that its gate stays within 10 deg of its
phase target, and the trim picks codes near 8 for peak-1 at every corner.

Peak-2 still runs to code 15 at every corner, and onset2 stays 6 to 7.5 dB below P_rated. The
onset study below drives the cells' gates from ideal sources and shows that at ff_hot onset2
stays outside its window for every peak-2 from 3.25 to 13 mm with its gate at the DAC sink's
floor, and that the sizes that land the other corners leave ss_hot at 17.2 dBm or less.
doc/failures.md records that study and the four input paths and cell sizes tried before it.
onset2 and onset2_mismatch are marked out of reach in the locked limits on those records, and
they stay printed as missed with their best figures.

The cascode gates are not RF grounds. At P_rated + 3 dB vcas_m and vcas_p ripple by 0.39 to
0.65 V peak to peak (ripple bench), against the own row's 0.1 V. Decoupling of 62 and 21 pF in
the core and 47 and 9 pF in bias_gen, behind stiffer followers, met that row, but it made the
output stage unstable between 8.4 and 10 GHz (K of -381 at ff_cold), because the extraction
couples each cascode's drain to its middle node while the gate is held at a near-ideal ground.
The core and bias_gen are therefore kept as they were, and doc/failures.md records the five
attempts. Peak-2's gate bias also carries RF: over the cycles at P_rated at the trimmed code 15
it falls to 0.016 to 0.066 V (own row gbias_p2_floor, pa bench), below the DAC sink's 0.105 V.

## Cell model

model/kowhai_cell.va holds kowhai_cell, a Verilog-A model of one whole cell (cascode of
nfet_01v8 under g5v0d10v5) with the terminals d, g and s, compiled by OpenVAF with `make model`
into build/model/kowhai_cell.osdi. It gives the drain current in V_gs and V_ds with the lower
device's drain held near a fitted voltage by the cascode, a soft limit from the cascode, output
conductance and impact ionisation, and the charges of the gate and drain. Three terms come
from the Y parameters of the extracted cells at 2.4 GHz: a channel delay that falls with
current (the transconductance lags by 32 deg at the main's idle), a Miller charge and a lossy
share of the gate capacitance through the middle node, and a gate-drain capacitance that rises
below the knee. Everything is continuous in time.

model/fit.tcl fits each cell at the bench's own corner, on the extracted core with bias_gen
setting the cascode voltages, from a DC sweep of 405 points a cell (gate -1.4 to 1.8 V, drain 0
to 7.5 V, dense between threshold and 1.2 V and below the knee) and from Y parameters at a few
bias points. Each point's current error is divided by the larger of its current and 0.5 mA.
tcllib's Nelder-Mead runs from fixed starting values for a fixed count of iterations. The cards
and a model netlist are written into the run folder. That netlist takes kowhai_core and
kowhai_pa from spice/ at run time and puts kowhai_cell in place of the three pa_cell instances,
so the replicas, DACs and gate feeds stay schematic netlists and no extracted wiring is counted
twice.

The model bench runs the fit, the pa bench's sweep at code 8, its trim and its trimmed sweep on
the transistors (benches/sweep.tcl holds the procedures that both benches share), and then the
same trimmed sweep with kowhai_cell through the real driver, splitter and combiner at 2.2 to
2.6 GHz. At 2.4 GHz the model's drain efficiency at 12 dB back-off lies within 0.18 to 1.39
points of the transistors' (model_agreement, met), but its Psat lies 0.85 to 1.17 dB high (own
row psat_error at 0.3 dB, missed). Over the band the model gives 17.6 to 23.3% at the typical
and fast corners and 11.3% at ss_cold and 8.0% at ss_hot, both at 2.6 GHz (de_12db_band,
missed), where the driver and splitter lose 1 to 5 dB of gate swing. A probe of the transistors
at the same codes gave 9.6 and 7.0% there. The fit rows are in the table: idle_error is met,
and fit_error, cap_error and beta_spread are missed, with their attempts in doc/failures.md.

The planted fault tests/faults/combiner_c14_c23_exchanged.patch exchanges the sizes of C14
and C23, a slip in a circuit that the model runs as built, and aims at de_12db_band. signoff
reports that it can catch nothing while that row is missed without it, so it is listed in
signoff/pending until the band row is met. Run by hand with the patch applied, the model bench
gives 10.9% at ff_hot and 12.1% at ff_cold at 2.2 GHz, against 18.5 and 23.3% without it, so
the fault takes the row below 14% at the corners where it is met.

The datasheet is doc/datasheet.md. doc/datasheet.tcl draws its curves with gnuplot from the
sweep tables that the pa and model benches leave in their run folders, and writes its
characteristics table, with `make datasheet` (into build/datasheet, as in CI).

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

You need ngspice 45, xschem, Magic, OpenVAF, Tcl 8.6 with tcllib, gnuplot, GNU make, the sky130A
PDK under `$PDK_ROOT`, and `signoff`, the project's tested sign-off tool. Two commands do everything:

| Command | What it does |
|---|---|
| `make signoff` | Netlists every leaf from its schematic, draws the core, extracts it, compiles the cell model, and runs `signoff run` on every configuration in signoff/. This is the main job. |
| `make test` | Netlists every leaf and runs the own tests (tests/run.tcl), which end with a line `tests: N passed, N failed`. |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, and SIGNOFF FAIL means that
something failed that is not. `.ci/run` installs the packages it needs, runs both commands,
prints signoff/pending and then draws the datasheet's curves with `make datasheet`.

While you design, run one bench at one corner, for example
`signoff sim signoff/kowhai.toml pa --corner tt --samples 0`, after `make layout model`. Add `--schematic` to
simulate the core from its schematic instead. The schematic gives each cell's devices with nf
fingers, whose junctions then sit behind one finger's body resistors, so its cells show
several times the drain loss of the drawn core at 2.4 GHz, and it does not stand in for the
core on stability. The design procedure prints the combiner, the cell
sizes and the lossy network with `make procedure`, and the known answer with
`tclsh design/procedure.tcl --lines-only --power-dbm 22 --swing 1 --load 25`.

## Layout

layout/core.tcl draws kowhai_core with the kit's device generators, and `make layout` writes
build/layout/kowhai_core.gds. Every size and count is in the table at the top of the script.
Each cell is a stack of lower rows under its upper row, with met3 stripes that carry the drain
and source currents. The stripes are sized for each cell's peak current at the kit's average
limits for 85 C, the gate straps and spines for the gate's charging current at the kit's RMS
limits, and the rules are written in the script. Each replica's lower device and cascode sit
beside its cell's first lower and upper rows in the same orientation and finger width, with the
follower and pull-down in a column beside them. Each DAC's unit sources and its reference are
interleaved in rows with a dummy at each end, and the level-shift units stand in one array with a
dummy at each end. Every port is labelled on metal in the top cell.

![kowhai_core](doc/core_layout.png)

The picture is written by layout/png.py (`make doc/core_layout.png`), which is Python because
KLayout, which draws it, has no Tcl binding. signoff/core.toml checks the core alone: zero DRC
errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and its area
(81776 um2 against 120000 um2).

signoff's extraction keeps every finger as a device of its own, which makes a pa sweep take
about 30 minutes. `make layout` therefore also runs `signoff extract` and layout/merge.tcl,
which writes each set of parallel fingers as one finger of their mean junction areas copied
with m = N, and with mult = N so that the kit's mismatch scales as N fingers. That is exactly
the fingers in parallel, and every wiring capacitor is kept. One device with nf = N would not
be, because the kit's body resistors are fixed per instance and would carry the junctions of
all N fingers. signoff/kowhai.toml gives the merged netlist as the core's extraction, and
signoff matches it against the schematic before every run.

## Benches

| Bench | What it runs | Time at tt |
|---|---|---|
| procedure | Known answer of the design procedure | 1.2 s |
| tran | kowhai_pa at P_rated, code 8, 12.5 ns | 38 s |
| pa | A sweep at code 8, the trim from the three rail currents, a confirming sweep and, when an onset is outside its window, one corrective sweep (25 drive steps each, 84 time steps a cycle) | 84 s (about 30 s a sweep) |
| ac | S-parameters at the quiescent point, K from 0.1 to 10 GHz | 29 s |
| ac_on | The same with both peaking gates held at 0.7 V through 10 uH | 30 s |
| spectrum | 96 cycles at P_rated after 20 ns, largest non-harmonic line up to 12.5 GHz | 47 s |
| quiescent | Idle currents from a 200 ns transient | 32 s |
| startup | Main idle after a 1 us supply ramp from 0 V against a copy with the reference forced on | 32 s |
| bias | Peaking gate biases at codes 0, 8 and 15 | 27 s |
| settle | Peaking gate biases and cascode voltages over 280 ns after a step of drive from none to P_rated | 122 s |
| loop | bias_gen's PTAT and Vbe-current loops, each broken at a mirror gate | 27 s |
| drain | Each cell's drain capacitance at rest | 24 s |
| ripple | Peak-to-peak ripple of vcas_m and vcas_p over the last ten of 60 cycles at P_rated + 3 dB, code 8 | 40 s |
| fit | The cell model's fit, then the drain bench and its gate twin and the main idle with kowhai_cell in place, against the extracted core | 120 s |
| model | The fit, the pa bench's sweep at code 8, trim and trimmed sweep on the transistors, then the trimmed sweep with kowhai_cell at 2.2, 2.3, 2.4, 2.5 and 2.6 GHz | 366 s (217 s at ss_hot in the CI run) |
| density, mim | Cascode current density and MIM capacitance that the design procedure uses | under 2 s |

The times are wall-clock times of `signoff sim` at tt on one thread, taken while other runs
shared the machine. The model bench's time at ss_hot is the sum of its fit and sweeps in the
sign-off run, one ngspice process at a time. Each run that simulates the core first spends 20
to 30 s matching its merged extraction against the schematic, so ac, for example, takes under
3 s with `--schematic`. The whole of `.ci/run` on a fresh clone with an empty HOME took
1138 s on 8 cores, of which `make signoff` took 1087 s, with 425 s for the rows of
signoff/kowhai.toml and 574 s for the reruns of its planted faults, which run the model bench
at every corner. That is within the 30 minutes allowed.

## Recorded runs

These runs are too long for CI. Each is a make target that writes its table to build/records/.
All but the onset study run the pa bench through `signoff sim`, and the crossed corners run the
short benches. The tables below are from the runs on the design as it is now, with the core
extracted.

### Onset against code

`make code-sweep` holds both DACs at one code, with no trim, at ss_cold and ff_hot, and writes
the onsets at every code. The table gives each onset back-off at five codes, the span either side
of code 8, and the largest step below and above code 4.

| Corner | Onset | Code 0 | Code 4 | Code 8 | Code 12 | Code 15 | Earlier than code 8 | Later than code 8 | Step, codes 0 to 4 | Step, codes 4 to 15 |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | onset1 (dB) | 13.70 | 11.60 | 9.84 | 8.45 | 7.62 | 3.86 | 2.22 | 0.69 | 0.52 |
| ss_cold | onset2 (dB) | 11.93 | 9.90 | 8.24 | 6.89 | 6.15 | 3.68 | 2.10 | 0.57 | 0.45 |
| ff_hot | onset1 (dB) | 12.80 | 10.99 | 9.42 | 8.05 | 7.21 | 3.38 | 2.21 | 0.50 | 0.40 |
| ff_hot | onset2 (dB) | 11.48 | 9.35 | 8.01 | 7.54 | 7.33 | 3.47 | 0.68 | 0.64 | 0.42 |

Every step meets its budget (1 dB below code 4, 0.6 dB above) and every earlier span meets its
2.5 dB. Every later span meets its 2 dB except peak-2's at ff_hot, 0.68 dB, because its gate bias
falls into the DAC sink's headroom at the top codes there. Peak-1's smaller DAC units now leave
it 2.21 dB of later span at ff_hot, against 1.90 dB before.

### Drain efficiency against the main's bias

`make idle-sweep` adds current to the main replica at ss_hot with both codes at 8. Without it
the main idles at 1.83 mA there (quiescent bench), and each 20 uA adds about 1 mA. The bench
reports the main's rail current at the lowest drive step, P_rated - 20 dB, which follows its
idle.

| Added replica current (uA) | Main current at P_rated - 20 dB (mA) | DE at 12 dB back-off (%) | Psat (dBm) |
|---|---|---|---|
| -20 | 1.46 | 23.5 | 18.42 |
| 0 | 2.88 | 23.3 | 18.55 |
| 20 | 4.10 | 22.8 | 18.62 |
| 40 | 5.21 | 22.0 | 18.67 |
| 60 | 6.24 | 21.0 | 18.70 |
| 80 | 7.22 | 19.9 | 18.73 |
| 100 | 8.15 | 18.7 | 18.76 |

DE at 12 dB back-off falls by about 1 point for each mA of main current above 3 mA, and the
specification's 18% would be lost near 8.7 mA at the weakest corner.

### Psat against onset2

`make onset2-sweep` runs the trim at tt and ss_hot and then holds trim2 two codes either side of
the code it picked. The trim picks code 15 for peak-2 at both corners, so only the side below it
can be run.

| Corner | Codes | onset2 (dB) | Psat (dBm) | DE at 12 dB back-off (%) |
|---|---|---|---|---|
| tt | 8, 13 | 6.79 | 20.33 | 29.5 |
| tt | 8, 15 | 6.61 | 20.26 | 29.3 |
| ss_hot | 9, 13 | 6.68 | 18.11 | 22.5 |
| ss_hot | 9, 15 | 6.54 | 18.02 | 22.3 |

### Sweep convergence

`make convergence` runs pa at tt twice, with the CI's steps of 8 cycles and with steps of 32.
Every figure lies within its bound. Before the cascode voltages were made stiff, Psat moved by
0.11 dB and the trim picked another code for peak-1 with the longer steps (doc/failures.md).

| Figure | CI sweep | Steps of 32 cycles | Difference | Bound |
|---|---|---|---|---|
| Psat (dBm) | 20.26 | 20.28 | +0.01 | 0.1 |
| Peak DE (%) | 45.80 | 45.84 | +0.04 | 0.5 |
| DE at 12 dB back-off (%) | 29.34 | 28.95 | -0.40 | 0.5 |
| onset1 (dB) | 9.57 | 9.41 | -0.16 | 0.2 |
| onset2 (dB) | 6.61 | 6.68 | +0.07 | 0.2 |
| Trimmed codes | 8, 15 | 8, 15 | | |

### Onset study

`make onset-study` drives the gates of the drawn cells from ideal sine sources in fixed ratios
and phases, into the real combiner, and moves each peak's gate bias until its onset lands on its
target, but not below the DAC sink's 0.105 V. It shows what the cells could do behind a
perfectly linear input path. The main swings 0.95 V at P_rated, and wider peak-2 devices are
given smaller swings. The table gives onset2 at the bias that the trim could set, and the
output at ss_hot.

| Peak-2 | Peak-2 swing | tt | ss_hot | ff_hot | ss_cold | ff_cold | Output at ss_hot |
|---|---|---|---|---|---|---|---|
| 3250 um (present) | 1.02 V | 5.15 dB | 5.06 dB | 6.68 dB | 3.98 dB | 5.55 dB | 19.3 dBm |
| 6500 um | 0.66 V | 3.50 dB | 3.50 dB | 4.99 dB | 3.50 dB | 3.50 dB | 17.2 dBm |
| 6500 um | 0.60 V | 3.50 dB | 3.50 dB | 4.94 dB | 3.50 dB | 3.34 dB | 16.4 dBm |
| 9750 um | 0.57 V | 3.50 dB | 3.50 dB | 4.89 dB | 3.50 dB | 3.14 dB | 16.3 dBm |
| 13000 um | 0.52 V | 3.50 dB | 3.50 dB | 4.86 dB | 3.50 dB | 3.06 dB | 15.9 dBm |

At ff_hot onset2 stays outside its 2.5 to 4.5 dB window for every size, because peak-2 reaches
its drain knee before P_rated there, and the sizes that land the other corners give at most
17.2 dBm at ss_hot. doc/failures.md gives the reasoning, and signoff/pending holds onset2 with it.

### Crossed corners

`make crossed` runs the short benches once at twelve corners that cross the locked ones: slow
devices at 3.6 V and fast devices at 3.0 V, each passive corner against the other transistor
corner, and the skewed sf and fs corners, each with nominal passives (benches/crossed.tcl writes
the configuration into build/crossed/). In the table, high and low name the resistor and
capacitor corner. The table gives the figures that have rows.

| Corner | bias_ratio | Iq (mA) | Main idle (mA) | Peak-2 bias, code 8 (V) | Peak-2 bias, code 15 (V) | PTAT loop peak (dB) | Gain (dB) | K | Bias settling (ns) | Cascode settling (ns) | Function (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 3.6 V, -40 C, high | 1.00 | 16.9 | 1.86 | 0.237 | 0.099 | -4.5 | 22.0 | 169 | 17.5 | 13.3 | 21.87 |
| ss, 3.6 V, -40 C, low | 1.00 | 22.0 | 2.47 | 0.248 | 0.107 | -4.2 | 23.6 | 89 | 11.2 | 9.2 | 21.14 |
| ff, 3.0 V, 85 C, low | 1.00 | 26.5 | 2.28 | 0.104 | 0.056 | -4.1 | 20.7 | 107 | 9.2 | 11.2 | 17.58 |
| ff, 3.0 V, 85 C, high | 1.00 | 20.4 | 1.71 | 0.093 | 0.050 | -4.3 | 18.9 | 199 | 12.5 | 16.2 | 18.95 |
| ss, 3.0 V, -40 C, low | 1.00 | 21.6 | 2.44 | 0.251 | 0.110 | -4.2 | 23.2 | 100 | 11.2 | 9.2 | 19.57 |
| ss, 3.0 V, 85 C, low | 1.00 | 27.4 | 2.44 | 0.157 | 0.071 | -4.0 | 19.8 | 154 | 10.4 | 10.8 | 16.97 |
| ff, 3.6 V, -40 C, high | 1.00 | 16.2 | 1.70 | 0.165 | 0.064 | -4.5 | 23.0 | 111 | 15.8 | 13.8 | 22.48 |
| ff, 3.6 V, 85 C, high | 1.00 | 20.8 | 1.74 | 0.091 | 0.049 | -4.3 | 19.4 | 180 | 13.3 | 17.1 | 20.78 |
| sf, 3.0 V, 85 C | 1.00 | 22.8 | 1.92 | 0.102 | 0.054 | -4.2 | 19.3 | 153 | 11.2 | 14.2 | 19.23 |
| sf, 3.6 V, -40 C | 1.00 | 18.0 | 1.89 | 0.182 | 0.071 | -4.4 | 22.8 | 90 | 13.8 | 11.7 | 22.56 |
| fs, 3.0 V, 85 C | 1.00 | 23.8 | 2.11 | 0.153 | 0.068 | -4.2 | 19.1 | 198 | 12.9 | 12.9 | 18.06 |
| fs, 3.6 V, -40 C | 1.00 | 19.2 | 2.15 | 0.244 | 0.106 | -4.4 | 23.1 | 117 | 13.8 | 10.8 | 21.70 |

Neither bias_gen loop reaches 0 dB at any crossing, and the peaking cells idle below 23 uA. Two
rows miss at some crossings. Peak-2's gate bias at code 8 falls below 0.105 V at the four fast or
skewed hot corners, and at code 15 at nine of the twelve, as the own rows show at ff_hot. The
function bench gives 16.97 dBm at ss, 3.0 V, 85 C with low passives, 0.03 dB short of 17 dBm.
It gave 17.92 dBm there before peak-1's lag node was damped with 80 ohm, which lowers peak-1's
drive most where the cells are weak and the MIM capacitors low. Both stand in signoff/pending
under crossed_corners.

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
| model/ | kowhai_cell.va (the cell model) and fit.tcl (its fitter and the model netlist) |
| benches/ | ngspice decks, the Tcl of the pa, model, fit and loop benches (pa and model share sweep.tcl), records.tcl for the recorded runs, onset_study.tcl for the onset study and crossed.tcl for the crossed corners, which share the parallel runner in runs.tcl |
| signoff/ | kowhai.toml, core.toml, the copy of the locked limits, and pending |
| tests/ | Own tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet.md with its curves and their generator datasheet.tcl, design_review.rst, failures.md, results.tcl and the layout picture |
