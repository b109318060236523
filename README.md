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
| function_typical | tran.pout_dbm | ≥ 17 | dBm | 20.9 |  |  |  |  | extracted core, other blocks schematic | met |
| function | tran.pout_dbm | ≥ 17 | dBm | 20.9 | 20.67 | 18.87 | 22.03 | 20.1 | extracted core, other blocks schematic | met |
| psat | pa.psat_dbm | ≥ 17 | dBm | 20.77 | 20.33 | 18.54 | 21.98 | 20.16 | extracted core, other blocks schematic | met |
| de_peak | pa.de_peak_pct | ≥ 30 | % | 46.2 | 47.97 | 38.73 | 49.42 | 38.3 | extracted core, other blocks schematic | met |
| de_12db | pa.de_12db_pct | ≥ 18 | % | 30.99 | 28.66 | 23.8 | 35.26 | 29.7 | extracted core, other blocks schematic | met |
| onset1 | pa.onset1_db | ≥ 8.5, ≤ 10.5 | dB | 9.679 | 9.79 | 9.592 | 9.637 | 9.353 | extracted core, other blocks schematic | met |
| onset2 | pa.onset2_db | ≥ 2.5, ≤ 4.5 | dB | 7.662 | 8.054 | 7.969 | 7.532 | 7.804 | extracted core, other blocks schematic | missed, pending |
| onset1_untrimmed | pa.onset1_error_untrimmed_db | reported | dB | 0.002033 | 1.072 | 1.055 | -0.8898 | -0.6822 | extracted core, other blocks schematic | reported |
| onset2_untrimmed | pa.onset2_error_untrimmed_db | reported | dB | 5.391 | 6.305 | 5.473 | 5.45 | 4.958 | extracted core, other blocks schematic | reported |
| gain | ac.gain_db | ≥ 12 | dB | 22.16 | 23.03 | 19.53 | 25.35 | 21.94 | extracted core, other blocks schematic | met |
| stability | ac.k_min | ≥ 1 |  | 90.82 | 112.4 | 185.8 | 34.04 | 58.65 | extracted core, other blocks schematic | met |
| iq | quiescent.iq_ma | ≤ 45 | mA | 21.42 |  |  |  |  | extracted core, other blocks schematic | met |
| startup | startup.bias_ratio | ≥ 0.95, ≤ 1.05 |  | 0.999 | 0.9983 | 0.9978 | 0.9997 | 0.9996 | extracted core, other blocks schematic | met |
| de_12db_band | model.de_12db_band_pct | ≥ 14 | % | 15.9 | 9.734 | 7.364 | 24.14 | 20.51 | model, other blocks schematic | missed, pending |
| model_agreement | model.de_12db_error_pts | ≤ 3 | pts | 0.398 | 0.01702 | 0.7167 | 0.8579 | 0.09611 | model, other blocks schematic | met |
| onset1_mismatch | pa.onset1_db | ≥ 8.5, ≤ 10.5 | dB | 9.355 to 9.691 over 8 samples |  |  |  |  | extracted core, other blocks schematic | met |
| onset2_mismatch | pa.onset2_db | ≥ 2.5, ≤ 4.5 | dB | 6.956 to 7.906 over 8 samples |  |  |  |  | extracted core, other blocks schematic | missed, pending |
| de_12db_mismatch | pa.de_12db_pct | ≥ 18 | % | 30.81 to 31.16 over 8 samples |  |  |  |  | extracted core, other blocks schematic | met |
| iq_mismatch | quiescent.iq_ma | ≤ 45 | mA | 18.65 to 23.18 over 8 samples |  |  |  |  | extracted core, other blocks schematic | met |
| de_12db_stretch | pa.de_12db_pct | ≥ 25 | % | 30.99 | 28.66 | 23.8 | 35.26 | 29.7 | extracted core, other blocks schematic | stretch, missed, pending |
| ampm | pa.ampm_deg | ≤ 10 | deg | 12.85 | 16.17 | 18.02 | 13.69 | 11.14 | extracted core, other blocks schematic | stretch, missed, pending |
| main_idle | quiescent.main_idle_ma | ≥ 1.0, ≤ 2.6 | mA | 2.033 | 1.771 | 1.781 | 2.35 | 2.378 | extracted core, other blocks schematic | met |
| peak1_idle | quiescent.peak1_idle_ma | ≤ 0.1 | mA | 0.003191 | 0.0003834 | 0.007195 | 0.0005742 | 0.01287 | extracted core, other blocks schematic | met |
| peak2_idle | quiescent.peak2_idle_ma | ≤ 0.1 | mA | 0.0001055 | 4.917e-06 | 0.0004337 | 9.865e-06 | 0.001236 | extracted core, other blocks schematic | met |
| nfet_stress | pa.nfet_stress_v | ≤ 1.98 | V | 2.344 | 2.057 | 2.116 | 2.621 | 2.655 | extracted core, other blocks schematic | missed, pending |
| thick_drain | pa.thick_drain_v | ≤ 10.5 | V | 6.855 | 6.531 | 6.143 | 7.73 | 7.402 | extracted core, other blocks schematic | met |
| sink_headroom_code8 | bias.gbias_p2_code8_v | ≥ 0.105 | V | 0.1609 | 0.2439 | 0.1453 | 0.1707 | 0.1007 | extracted core, other blocks schematic | missed, pending |
| sink_headroom_code15 | bias.gbias_p2_code15_v | ≥ 0.105 | V | 0.06646 | 0.1045 | 0.06503 | 0.06755 | 0.05439 | extracted core, other blocks schematic | missed, pending |
| gbias_p2_floor | pa.gbias_p2_min_v | ≥ 0.105 | V | 0.02919 | 0.06496 | 0.03614 | 0.01962 | 0.01253 | extracted core, other blocks schematic | missed, pending |
| gate_compression | pa.gate_compression_db | ≤ 1.0 | dB | 2.899 | 4.502 | 4.102 | 2.155 | 2.078 | extracted core, other blocks schematic | missed, pending |
| gate_phase | pa.gate_phase_error_deg | ≤ 10 | deg | 5.363 | 9.098 | 8.66 | 6.46 | 6.506 | extracted core, other blocks schematic | met |
| onset1_centred | pa.onset1_error_untrimmed_db | ≥ -1, ≤ 1 | dB | 0.002033 |  |  |  |  | extracted core, other blocks schematic | met |
| onset2_centred | pa.onset2_error_untrimmed_db | ≥ -1, ≤ 1 | dB | 5.391 |  |  |  |  | extracted core, other blocks schematic | missed, pending |
| code1_range | pa.code1 | ≥ 2, ≤ 13 |  | 8 | 11 | 11 | 6 | 7 | extracted core, other blocks schematic | met |
| code2_range | pa.code2 | ≥ 2, ≤ 13 |  | 15 | 15 | 15 | 15 | 15 | extracted core, other blocks schematic | missed, pending |
| code1_range_mismatch | pa.code1 | ≥ 2, ≤ 13 |  | 7 to 9 over 8 samples |  |  |  |  | extracted core, other blocks schematic | met |
| code2_range_mismatch | pa.code2 | ≥ 2, ≤ 13 |  | 15 to 15 over 8 samples |  |  |  |  | extracted core, other blocks schematic | missed, pending |
| ptat_margin | loop.ptat_pm_deg | ≥ 45 | deg | 180 | 180 | 180 | 180 | 180 | extracted core, other blocks schematic | met |
| ctat_margin | loop.ctat_pm_deg | ≥ 45 | deg | 180 | 180 | 180 | 180 | 180 | extracted core, other blocks schematic | met |
| stability_peaks_on | ac_on.k_min_on | ≥ 1 |  | 136.7 | 163 | 260.7 | 66.89 | 99.5 | extracted core, other blocks schematic | met |
| iq_budget | quiescent.iq_ma | ≤ 35 | mA | 21.42 |  |  |  |  | extracted core, other blocks schematic | met |
| spurs | spectrum.spur_dbc | ≤ -50 | dBc | -80.26 | -79.17 | -73.02 | -93.16 | -77.71 | extracted core, other blocks schematic | met |
| bias_settle | settle.bias_settle_ns | ≤ 20 | ns | 12.92 | 16.67 | 15.42 | 9.583 | 10 | extracted core, other blocks schematic | met |
| cascode_settle | settle.cascode_settle_ns | ≤ 20 | ns | 12.92 | 12.92 | 15.83 | 9.583 | 11.67 | extracted core, other blocks schematic | met |
| cascode_ripple | ripple.cascode_ripple_v | ≤ 0.1 | V | 0.5801 | 0.4499 | 0.536 | 0.6683 | 0.6745 | extracted core, other blocks schematic | missed, pending |
| main_drain_cap | drain.cd_main_ff | ≤ 350 | fF | 320 | 321.1 | 331.5 | 309.9 | 317.7 | extracted core, other blocks schematic | met |
| fit_error | fit.fit_error_pct | ≤ 3 | % | 3.093 | 2.923 | 3.434 | 2.934 | 2.728 | model against extracted core | missed, pending |
| cap_error | fit.cap_error_pct | ≤ 2 | % | 2.976 | 2.735 | 2.052 | 3.8 | 2.943 | model against extracted core | missed, pending |
| idle_error | fit.idle_error_pct | ≤ 10 | % | 2.533 | 1.825 | 0.1095 | 5.393 | 5.235 | model against extracted core | met |
| beta_spread | fit.beta_spread_pct | ≤ 20 | % | 18.11 | 35.91 | 125.9 | 8.493 | 38.59 | model against extracted core | missed, pending |
| psat_error | model.psat_error_db | ≤ 0.3 | dB | 0.8492 | 0.652 | 0.9102 | 0.7201 | 0.8463 | model, other blocks schematic | missed, pending |
<!-- end of results -->

The loop rows print 180 deg when a loop's gain stays below 0 dB at every frequency, so that it
has no crossover, which is the case for both loops of bias_gen at every corner (the PTAT loop
peaks at -4.3 dB and the Vbe-current loop at -19.4 dB at tt).

The rated drive P_rated is 0 dBm of available power from the 50-ohm source. It was chosen so that
ss_hot at code 8 runs about 1 dB into saturation, and it is frozen in benches/rated.inc. With the
stiff cascode voltages and the damped peak-1 arm, ss_hot at code 8 gives 18.49 dBm at -2 dBm,
18.87 dBm at 0 dBm and 19.09 dBm at +3 dBm of drive (tran bench, extracted core), so 3 dB more
drive adds only 0.22 dB at P_rated, and the rule still gives 0 dBm. Every bench holds vdd,
vdd_m, vdd_p1 and vdd_p2 at RF ground right at the pins, and every figure assumes it. Series
inductance at a supply pin without decoupling there fails the output and efficiency rows.

Every bias that the cells see is stiff at envelope rates. A cascode replica copies each cell's
drain voltage, a follower from vdd carries the DAC's current, and each DAC sinks 11 + code units
through a level shift of 560 ohm, so the gate biases settle within 20 ns of a drive step. The
cascode voltages come from a 1.44 mA string, with vcas_p held by a native source follower, and
settle as fast, so a sweep with four times longer steps gives the same figures (Sweep
convergence below). Peak-1's lag node is damped so that its gate stays within 10 deg of its
phase target, and the trim picks code 8 for peak-1 at tt and codes 6 to 11 over the corners.

Peak-2 still runs to code 15 at every corner, and onset2 stays 7.5 to 8.1 dB below P_rated. The
onset study below drives the gates of the schematic's cells from ideal sources and shows that at
ff_hot onset2 stays outside its window for every peak-2 from 3.25 to 13 mm with its gate at the
DAC sink's floor, and that the sizes that land the other corners leave ss_hot at 17.2 dBm or
less. doc/failures.md records that study and the four input paths and cell sizes tried before
it. onset2 and onset2_mismatch are marked out of reach in the locked limits on those records,
and they stay printed as missed with their best figures.

Each cascode's drain couples to its middle node through 99 to 262 fF of wiring between its
fingers, and with the cascode gate at a low impedance that gives the drain a negative
conductance from 6 to 10 GHz. Peak-2's cascode gate therefore reaches vcas_p through a stopper
of 6 ohm (4.0 ohm at ff_cold and 8.2 ohm at ss_hot), drawn as two met1 segments of the kit's
metal resistor. It holds the least K at 34 or more over the corners with the peaks at rest and
66.9 or more with them on (ac and ac_on benches), and at 32 and 66 or more with either DAC at
code 0 or 15 (the same decks with the code pins moved). The main's and peak-1's cascode gates
need none, because peak-2's stopper damps the shared output, and a stopper on the main costs
drain efficiency at back-off (doc/failures.md, Output stage unstable on the exact extraction).

The cascode gates are not RF grounds. At P_rated + 3 dB vcas_m ripples by 0.26 to 0.40 V peak
to peak, vcas_p by 0.38 to 0.65 V and peak-2's own cascode gate, behind its stopper, by 0.45 to
0.67 V (ripple bench), against the own row's 0.1 V. Decoupling of 62 and 21 pF in the core and
47 and 9 pF in bias_gen, behind stiffer followers, met that row, but it made the output stage
unstable, and doc/failures.md records the five attempts. The core and bias_gen are therefore
kept without it. Peak-2's gate bias also carries RF: over the cycles at P_rated at the trimmed
code 15 it falls to 0.013 to 0.065 V (own row gbias_p2_floor, pa bench), below the DAC sink's
0.105 V.

## Cell model

model/kowhai_cell.va holds kowhai_cell, a Verilog-A model of one whole cell (cascode of
nfet_01v8 under g5v0d10v5) with the terminals d, g and s, compiled by OpenVAF with `make model`
into build/model/kowhai_cell.osdi. It gives the drain current in V_gs and V_ds with the lower
device's drain held near a fitted voltage by the cascode, a soft limit from the cascode, output
conductance and impact ionisation, and the charges of the gate and drain. Three terms come from
the Y parameters of the extracted cells at 2.4 GHz: a channel delay that falls with current (the
transconductance lags by 38 deg at the main's idle at tt), a Miller charge and a lossy share of
the gate capacitance through the middle node, and a gate-drain capacitance that rises below the
knee. Everything is continuous in time.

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
2.6 GHz. At 2.4 GHz the model's drain efficiency at 12 dB back-off lies within 0.02 to 0.86
points of the transistors' (model_agreement, met), but its Psat lies 0.65 to 0.91 dB high (own
row psat_error at 0.3 dB, missed). Over the band the least that the model gives is 15.9 to
24.1% at the typical and fast corners, and 9.7% at ss_cold and 7.4% at ss_hot, both at 2.6 GHz
(de_12db_band, missed), where the driver and splitter lose gate swing. The fit rows are in the
table: idle_error is met at every corner, fit_error and beta_spread at some, and cap_error at
none, with their attempts in doc/failures.md.

The planted fault tests/faults/combiner_c14_c23_exchanged.patch exchanges the sizes of C14
and C23, a slip in a circuit that the model runs as built, and aims at de_12db_band. signoff
reports that it can catch nothing while that row is missed without it, so it is listed in
signoff/pending until the band row is met. The fault's own runs in the sign-off give 9.8% at
ff_hot and 12.3% at ff_cold at 2.2 GHz, against 20.5 and 24.1% without it, so the fault takes
the row below 14% at the fast corners, where it is met. At tt it lowers 2.2 GHz from 28.2 to
17.3% while the least over the band stays at 15.7% (15.9% without it), at 2.6 GHz.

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
PDK under `$PDK_ROOT`, and `signoff`, the project's tested sign-off tool. Two commands do
everything:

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
dummy at each end. Peak-2's cascode gate stopper runs over its drain bus as two met1 resistor
segments, out from the cascode spine and back. Magic extracts the body of each segment as a
node of its own, so the extraction leaves each body's 22 fF to ground on a floating node
rather than on the stopper, which is negligible beside its 6 ohm at 10 GHz. Every port is
labelled on metal in the top cell.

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
| procedure | Known answer of the design procedure | 2 s |
| tran | kowhai_pa at P_rated, code 8, 12.5 ns | 47 s |
| pa | A sweep at code 8, the trim from the three rail currents, a confirming sweep and, when an onset is outside its window, one corrective sweep (25 drive steps each, 84 time steps a cycle) | about 30 s a sweep |
| ac | S-parameters at the quiescent point, K from 0.1 to 10 GHz | 39 s |
| ac_on | The same with both peaking gates held at 0.7 V through 10 uH | 42 s |
| spectrum | 96 cycles at P_rated after 20 ns, largest non-harmonic line up to 12.5 GHz | 85 s |
| quiescent | Idle currents from a 200 ns transient | 47 s, with its eight mismatch samples |
| startup | Main idle after a 1 us supply ramp from 0 V against a copy with the reference forced on | 67 s |
| bias | Peaking gate biases at codes 0, 8 and 15 | 56 s |
| settle | Peaking gate biases and cascode voltages over 280 ns after a step of drive from none to P_rated | 200 s |
| loop | bias_gen's PTAT and Vbe-current loops, each broken at a mirror gate | 51 s |
| drain | Each cell's drain capacitance at rest | 54 s |
| ripple | Peak-to-peak ripple of vcas_m, vcas_p and peak-2's own cascode gate over the last ten of 60 cycles at P_rated + 3 dB, code 8 | 67 s |
| fit | The cell model's fit, then the drain bench and its gate twin and the main idle with kowhai_cell in place, against the extracted core | 122 s |
| model | The fit, the pa bench's sweep at code 8, trim and trimmed sweep on the transistors, then the trimmed sweep with kowhai_cell at 2.2, 2.3, 2.4, 2.5 and 2.6 GHz | 337 s (360 s at ss_hot) |
| density, mim | Cascode current density and MIM capacitance that the design procedure uses | 3 s |

The times are wall-clock times of `signoff sim` at tt on one thread, taken while seven runs
shared the eight cores. The times of pa, fit and model are the sums of their sweeps and fits in
the sign-off run, one ngspice process at a time. Each run that simulates the core first spends
20 to 30 s matching its merged extraction against the schematic, so ac, for example, took 7 s
with `--schematic` on the shared machine. The whole of `.ci/run` on a fresh clone with an empty
HOME took 1444 s on 8 cores, of which `make signoff` took 1375 s, with 565 s for the rows of
signoff/kowhai.toml and 699 s for the reruns of its planted faults, which run the model bench at
every corner. That is within the 30 minutes allowed.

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
| ss_cold | onset1 (dB) | 13.92 | 12.02 | 10.57 | 9.37 | 8.60 | 3.35 | 1.97 | 0.67 | 0.41 |
| ss_cold | onset2 (dB) | 13.51 | 11.22 | 9.80 | 8.69 | 8.10 | 3.71 | 1.71 | 0.77 | 0.40 |
| ff_hot | onset1 (dB) | 12.41 | 10.49 | 8.82 | 7.54 | 6.79 | 3.59 | 2.02 | 0.54 | 0.45 |
| ff_hot | onset2 (dB) | 11.86 | 9.78 | 8.46 | 7.93 | 7.77 | 3.41 | 0.69 | 0.59 | 0.41 |

Every step meets its budget (1 dB below code 4, 0.6 dB above) and every earlier span meets its
2.5 dB. Three later spans miss their 2 dB: peak-2's at ff_hot (0.69 dB) and at ss_cold
(1.71 dB), because its gate bias reaches the DAC sink's headroom at the top codes (0.104 V at
code 15 at rest at ss_cold, bias bench), and peak-1's at ss_cold, 0.03 dB short (1.97 dB)
(doc/failures.md, Output stage unstable on the exact extraction).

### Drain efficiency against the main's bias

`make idle-sweep` adds current to the main replica at ss_hot with both codes at 8. Without it
the main idles at 1.78 mA there (quiescent bench), and each 20 uA adds about 1 to 1.5 mA. The
bench reports the main's rail current at the lowest drive step, P_rated - 20 dB, which follows
its idle.

| Added replica current (uA) | Main current at P_rated - 20 dB (mA) | DE at 12 dB back-off (%) | Psat (dBm) |
|---|---|---|---|
| -20 | 1.72 | 24.7 | 18.81 |
| 0 | 3.27 | 24.4 | 18.92 |
| 20 | 4.55 | 23.7 | 18.98 |
| 40 | 5.66 | 23.0 | 19.02 |
| 60 | 6.66 | 22.1 | 19.05 |
| 80 | 7.59 | 21.1 | 19.08 |
| 100 | 8.47 | 20.0 | 19.10 |

DE at 12 dB back-off falls by about 1 point for each mA of main current above 3.3 mA, and the
specification's 18% would be lost near 10 mA at the weakest corner.

### Psat against onset2

`make onset2-sweep` runs the trim at tt and ss_hot and then holds trim2 two codes either side of
the code it picked. The trim picks code 15 for peak-2 at both corners, so only the side below it
can be run.

| Corner | Codes | onset2 (dB) | Psat (dBm) | DE at 12 dB back-off (%) |
|---|---|---|---|---|
| tt | 8, 13 | 7.83 | 20.79 | 31.0 |
| tt | 8, 15 | 7.66 | 20.77 | 31.0 |
| ss_hot | 11, 13 | 8.12 | 18.55 | 23.8 |
| ss_hot | 11, 15 | 7.97 | 18.54 | 23.8 |

### Sweep convergence

`make convergence` runs pa at tt twice, with the CI's steps of 8 cycles and with steps of 32.
Every figure lies within its bound except onset1. With the longer steps peak-1 turns on
0.24 dB later at code 8, the trim first picks code 7 and then corrects back to 8, and the
trimmed onset1 lies 0.27 dB later than in the CI sweep, against a bound of 0.2 dB. Both lie
inside the 8.5 to 10.5 dB window (doc/failures.md, Peak-1's onset against the sweep's step).

| Figure | CI sweep | Steps of 32 cycles | Difference | Bound |
|---|---|---|---|---|
| Psat (dBm) | 20.77 | 20.77 | +0.01 | 0.1 |
| Peak DE (%) | 46.20 | 46.23 | +0.03 | 0.5 |
| DE at 12 dB back-off (%) | 30.99 | 30.74 | -0.26 | 0.5 |
| onset1 (dB) | 9.68 | 9.41 | -0.27 | 0.2 |
| onset2 (dB) | 7.66 | 7.66 | -0.00 | 0.2 |
| Trimmed codes | 8, 15 | 8, 15 | | |

### Onset study

`make onset-study` drives the gates of the cells, taken from their schematic with the sizes of
spice/kowhai_core.spice and without peak-2's stopper, from ideal sine sources in fixed ratios
and phases, into the real combiner, and moves each peak's gate bias until its onset lands on
its target, but not below the DAC sink's 0.105 V. It shows what the cells could do behind a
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
its drain knee before P_rated there, and the sizes that land the other corners give at most 17.2
dBm at ss_hot. doc/failures.md gives the reasoning, and signoff/pending holds onset2 with it.

### Crossed corners

`make crossed` runs the short benches once at twelve corners that cross the locked ones: slow
devices at 3.6 V and fast devices at 3.0 V, each passive corner against the other transistor
corner, and the skewed sf and fs corners, each with nominal passives (benches/crossed.tcl writes
the configuration into build/crossed/). In the table, high and low name the resistor and
capacitor corner. The table gives the figures that have rows.

| Corner | bias_ratio | Iq (mA) | Main idle (mA) | Peak-2 bias, code 8 (V) | Peak-2 bias, code 15 (V) | PTAT loop peak (dB) | Gain (dB) | K | Bias settling (ns) | Cascode settling (ns) | Function (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 3.6 V, -40 C, high | 1.00 | 16.9 | 1.79 | 0.241 | 0.102 | -4.5 | 23.4 | 102 | 17.1 | 13.3 | 22.09 |
| ss, 3.6 V, -40 C, low | 1.00 | 22.0 | 2.38 | 0.252 | 0.110 | -4.2 | 24.0 | 54 | 11.7 | 9.2 | 21.30 |
| ff, 3.0 V, 85 C, low | 1.00 | 26.6 | 2.35 | 0.102 | 0.055 | -4.1 | 21.5 | 66 | 9.6 | 11.7 | 18.11 |
| ff, 3.0 V, 85 C, high | 1.00 | 20.5 | 1.76 | 0.091 | 0.050 | -4.3 | 20.7 | 121 | 12.9 | 16.2 | 19.19 |
| ss, 3.0 V, -40 C, low | 1.00 | 21.6 | 2.36 | 0.255 | 0.113 | -4.2 | 23.7 | 61 | 11.2 | 9.2 | 19.85 |
| ss, 3.0 V, 85 C, low | 1.00 | 27.4 | 2.37 | 0.160 | 0.072 | -4.0 | 20.3 | 99 | 10.8 | 11.2 | 17.42 |
| ff, 3.6 V, -40 C, high | 1.00 | 16.3 | 1.76 | 0.161 | 0.062 | -4.5 | 24.9 | 61 | 15.0 | 13.8 | 22.68 |
| ff, 3.6 V, 85 C, high | 1.00 | 20.9 | 1.79 | 0.090 | 0.049 | -4.3 | 21.2 | 110 | 13.3 | 17.1 | 20.93 |
| sf, 3.0 V, 85 C | 1.00 | 22.9 | 2.02 | 0.098 | 0.053 | -4.2 | 20.6 | 96 | 11.7 | 14.2 | 19.61 |
| sf, 3.6 V, -40 C | 1.00 | 18.2 | 2.02 | 0.176 | 0.068 | -4.4 | 24.2 | 42 | 12.9 | 11.7 | 22.83 |
| fs, 3.0 V, 85 C | 1.00 | 23.7 | 2.01 | 0.159 | 0.070 | -4.2 | 19.9 | 142 | 13.3 | 13.3 | 18.51 |
| fs, 3.6 V, -40 C | 1.00 | 19.1 | 2.02 | 0.251 | 0.112 | -4.4 | 23.9 | 80 | 13.8 | 10.8 | 21.92 |

Neither bias_gen loop reaches 0 dB at any crossing, and the peaking cells idle below 14 uA. One
row misses at some crossings. Peak-2's gate bias at code 8 falls below 0.105 V at the four fast
or skewed hot corners, and at code 15 at nine of the twelve, as the own rows show at ff_hot. It
stands in signoff/pending under crossed_corners. The function bench gives 17.42 dBm or more at
every crossing, the least at ss, 3.0 V, 85 C with low passives.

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
