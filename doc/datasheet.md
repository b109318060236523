# kowhai_pa datasheet

kowhai_pa is a three-way symmetrical Doherty power amplifier for a 2.4 GHz radio, built as a
SKY130 hard macro. It delivers at least 17 dBm of saturated output at 2.4 GHz into 50 ohm from
a 3.0 to 3.6 V supply over -40 to 85 C, and holds its drain efficiency 12 dB below its peak. A main cell
biased in class AB runs alone at low drive, and two peaking cells biased in class C turn on in
turn as the drive rises. Their outputs meet in a lumped combiner, in which each quarter-wave
line of "Compact N-Way Doherty Power Combiners for mm-wave 5G Transmitters" (Kumaran et al.,
ISCAS 2022, section II.A) becomes a high-pass pi section with a series MIM capacitor and shunt
coils. The shunt coils also feed each cell's own drain rail. The bias of each peaking cell is
trimmed in production through a 4-bit code.

The macro contains no logic. The trim codes are static pins, and the trim procedure runs on
the tester.

## Block diagram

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

The driver is a cascode class-A stage behind a 50-ohm input match. The splitter feeds the
three gates, with peak-1 lagging the main by 90 deg and peak-2 in phase with it. Each cell is a
cascode of nfet_01v8 under nfet_g5v0d10v5. A bandgap-referenced bias generator sets every
gate through a diode-connected replica beside its cell, and the two DACs lower the peaking
gate biases below their replicas through a res_high_po level shift. The coils L1 to L4 have a
Q of 15 at 2.4 GHz.

The output core (the three cells, their replicas and gate feeds, and both DACs) is drawn and
simulated from its extraction. The driver, splitter, bias generator and combiner are
simulated from their schematics with estimated wire loads, and the coils are lumped models.

## Pins

| Pin | Type | Function |
|---|---|---|
| rf_in | RF input | 50 ohm, AC-coupled inside |
| rf_out | RF output | To the 50-ohm load, at 0 V DC through L4 |
| vdd_m | Supply | Drain rail of the main cell |
| vdd_p1 | Supply | Drain rail of peak-1 |
| vdd_p2 | Supply | Drain rail of peak-2 |
| vdd | Supply | Driver and bias generator |
| vss | Ground | |
| trim1_3 to trim1_0 | Logic input | Peak-1 bias code, MSB first |
| trim2_3 to trim2_0 | Logic input | Peak-2 bias code, MSB first |

A higher code gives a deeper class C and a later onset. The untrimmed code is 8 (only the
MSB high).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Drain rails vdd_m, vdd_p1, vdd_p2 | 3.0 | 3.3 | 3.6 | V |
| Bias supply vdd | 3.0 | 3.3 | 3.6 | V |
| Trim pin high level (vdig) | 1.62 | 1.8 | 1.98 | V |
| Trim pin low level | | 0 | | V |
| Ambient temperature | -40 | 27 | 85 | C |
| Carrier frequency | 2.2 | 2.4 | 2.6 | GHz |
| Source and load impedance | | 50 | | ohm |
| Rated drive P_rated, available power | | 0 | | dBm |

The 17 dBm of output and the characteristics below hold at 2.4 GHz. Toward 2.6 GHz at the slow
corners the output at P_rated falls far below 17 dBm, because the driver and splitter lose gate
swing there.

Every figure assumes that each supply pin (vdd, vdd_m, vdd_p1 and vdd_p2) is held at RF ground
right at the pin, as the testbenches hold it. Series inductance at a supply pin without
decoupling right at that pin fails the output and efficiency rows, at vdd as well as at the
drain rails.

The rated drive P_rated is 0 dBm of available power from the 50-ohm source. It was chosen so
that the weakest corner (ss_hot at code 8) runs about 1 dB into saturation. Every figure is
taken at 2.4 GHz into 50 ohm unless it names another frequency, and figures across the band
come from the cell model.

The characteristics are given at five corners, each with all rails at one voltage:

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 3.3 V | 27 C | typical |
| ss_cold | slow | 3.0 V | -40 C | high |
| ss_hot | slow | 3.0 V | 85 C | high |
| ff_cold | fast | 3.6 V | -40 C | low |
| ff_hot | fast | 3.6 V | 85 C | low |

## Absolute ratings

No absolute maximum ratings of the macro have been characterised, so you must keep it within
the operating conditions. The design is checked against two device limits of the PDK, with
the drive swept up to P_rated + 3 dB:

| Limit | Rating | Reached (least to greatest over the corners) |
|---|---|---|
| Voltage across any terminal pair of an nfet_01v8 | 1.98 V | 2.06 to 2.66 V |
| Drain voltage of an nfet_g5v0d10v5 | 10.5 V | 6.1 to 7.7 V |

Both figures come from the pa bench on the extracted core, in the sign-off run that
README.md reports. The nfet_01v8 limit is exceeded at every corner (2.34 V at tt), and at
ff_hot it is still exceeded (2.52 V) with the trimmed sweep stopped at P_rated, so the lifetime
of the cells is not established while the row nfet_stress is open. No run drives the
macro beyond P_rated + 3 dB.

## Characteristics

The table gives each figure's least, typical and greatest value over the five corners, with
the trimmed codes where the figure depends on them. Its first line names the run whose values
it holds, and the column Source says whether a figure comes from the extracted core (with the
other blocks from their schematics), from the schematics alone or from the cell model. A figure
that the run did not produce is written as "not run", and "tt only" marks a figure that the
run judged at tt alone.

<!-- characteristics: written by doc/datasheet.tcl -->
Written by doc/datasheet.tcl from the sign-off run in build/signoff/kowhai, benches ac, ac_on, bias, drain, fit, loop, model, pa, procedure, quiescent, ripple, settle, spectrum, startup, tran.

| Characteristic | Row | Least | Typical (tt) | Greatest | Unit | Bench | Source |
|---|---|---|---|---|---|---|---|
| Saturated output power | psat | 18.54 | 20.77 | 21.98 | dBm | pa | extracted core |
| Peak drain efficiency | de_peak | 38.3 | 46.2 | 49.4 | % | pa | extracted core |
| Drain efficiency at 12 dB back-off | de_12db | 23.8 | 31.0 | 35.3 | % | pa | extracted core |
| Peak-1 onset back-off, trimmed | onset1 | 9.35 | 9.68 | 9.79 | dB | pa | extracted core |
| Peak-2 onset back-off, trimmed | onset2 | 7.53 | 7.66 | 8.05 | dB | pa | extracted core |
| Small-signal gain | gain | 19.5 | 22.2 | 25.3 | dB | ac | extracted core |
| Least Rollett K, 0.1 to 10 GHz | stability | 34.0 | 90.8 | 185.8 |  | ac | extracted core |
| Quiescent current, every rail | iq | tt only | 21.4 | tt only | mA | quiescent | extracted core |
| Main cell idle current | main_idle | 1.77 | 2.03 | 2.38 | mA | quiescent | extracted core |
| Least drain efficiency at 12 dB back-off, 2.2 to 2.6 GHz | de_12db_band | 7.4 | 15.9 | 24.1 | % | model | model |
| Model against transistors, drain efficiency at 12 dB back-off | model_agreement | 0.02 | 0.4 | 0.86 | pts | model | model |
<!-- end of characteristics -->

The figures are defined as follows:

| Figure | Definition |
|---|---|
| Saturated output power (Psat) | Fundamental output power at P_rated |
| Drain efficiency | Fundamental output power over the DC power of vdd_m, vdd_p1 and vdd_p2 |
| Peak drain efficiency | Largest drain efficiency over the drive sweep |
| Drain efficiency at 12 dB back-off | At the drive where the output is Psat - 12 dB, interpolated |
| Onset | Input power at which a peaking cell's rail current first exceeds its idle current by 5% of its rail current at P_rated |
| Onset back-off | P_rated minus the onset, on the input axis as a tester sees it (targets 9.5 dB for peak-1 and 3.5 dB for peak-2) |
| Small-signal gain and K | S-parameters at the quiescent point with 50-ohm ports, K being the least Rollett K over 0.1 to 10 GHz |
| Quiescent current | Total current of every rail with no RF, driver included, from a transient |
| Main cell idle current | Current of vdd_m with no RF |
| Band figures | The trimmed sweep with the cell model in place of the three cells, driven through the real driver and splitter, with Psat and the 12 dB point taken at each frequency |
| Model agreement | Absolute difference of the drain efficiency at 12 dB back-off between the model and the transistors at 2.4 GHz, at the same corner and codes |

The drive sweep steps the input from P_rated - 20 dB to P_rated + 3 dB in 25 steps of eight
carrier cycles each, 0.5 dB apart near the onsets and near P_rated, and each figure is taken
from the last four cycles of a step.

## Typical curves

Each curve is drawn by doc/datasheet.tcl from the sweep tables that the pa and model benches
leave in a run folder. The title of each curve says whether it comes from the extracted core
or from the model, and its top left corner names the run folder. You can draw them again from
the last `make signoff` with `make datasheet`, which writes them to build/datasheet/.

![Output power and drain efficiency against input power](output_power.png)

The output rises with a gain near 23 dB at tt until the main cell nears saturation. With
peak-2 off, the output voltage is set by the main current alone, so the gain compresses as the
output nears 6 dB below Psat and recovers only when peak-2 turns on.

![Drain efficiency against output back-off](efficiency_backoff.png)

The back-off is counted from each corner's own Psat. The dashed line marks 12 dB, where the
drain efficiency is specified.

![Rail currents against input power at tt](rail_currents.png)

The dashed lines mark both onsets at the trimmed codes. Peak-2 turns on last and carries the
largest current at P_rated.

![Gain and AM-PM against input power](gain_ampm.png)

The gain dips where the output nears 6 dB below Psat and recovers as peak-2 turns on. The
phase is counted from its value at the lowest drive step, and it leads as the peaking cells turn
on, most at ss_hot.

![Drain efficiency at 12 dB back-off and Psat against frequency](band.png)

The band curve comes from the cell model, with the real driver, splitter and combiner. The
dotted line marks 14%, the least drain efficiency at 12 dB back-off that the specification
allows from 2.2 to 2.6 GHz. The model is kowhai_cell, fitted at each corner to the extracted
cells, and at 2.4 GHz its drain efficiency at 12 dB back-off lies within 0.9 points of the
transistors' while its Psat lies 0.65 to 0.91 dB high. Above 2.5 GHz at the slow corners the gates
lose swing in the driver and splitter, and the efficiency falls below 14%.

## Production trim

The trim reads only the three drain rail currents against input power, so it needs no probe
inside the macro. You run it once for each part:

1. Power the part at its operating point and set both codes to 8.
2. Drive rf_in at 2.4 GHz from a 50-ohm source into a 50-ohm load, in rising steps from
   P_rated - 20 dB to at least P_rated. Use steps of 0.5 dB from P_rated - 11 dB to
   P_rated - 8 dB and from P_rated - 5 dB to P_rated, because the onsets are interpolated
   between steps. Record the average current of vdd_m, vdd_p1 and vdd_p2 at each step.
3. Write the steps to a CSV file with the header `pin_dbm,main_ma,peak1_ma,peak2_ma`, one row a
   step, in mA.
4. Run the trim:

   ```
   tclsh trim/trim.tcl --capture capture.csv --rated-dbm 0
   ```

5. Set the codes that it prints on trim1_3 to trim1_0 and trim2_3 to trim2_0.
6. Capture a second sweep at those codes and run the trim on it again, with `--code1` and
   `--code2` set to them. If either onset back-off lies more than 1 dB from its target, set the
   new codes once more.

The trim takes the first row as each peaking cell's idle current, so the capture must start
below both onsets, and it must reach P_rated. It prints for each peaking cell its code, the
onset back-off that it found at the capture's codes, and whether the code ended at the end of
its range. The capture that the pa bench wrote at tt at code 8 (untrimmed.csv in its run
folder, extracted core) gives:

```
code1 = 8
onset1_backoff_db = 9.502
code1_at_limit = 0
code2 = 15
onset2_backoff_db = 8.891
code2_at_limit = 1
```

Each DAC sinks 11 + code units, so the code that moves an onset back-off b to its target t is
(11 + c) 10^((b - t)/20) - 11 for the capture's code c, rounded and held within 0 to 15. A
missing capture, a wrong header, a value that is not a number, an input power that does not
rise, or fewer than four rows stops the trim with a message on stderr and exit status 1, and
no code is printed. The pa bench runs this procedure on every corner, with a capture at
code 8, a confirming sweep and at most one correction.

## Layout

![kowhai_core layout](core_layout.png)

The output core is drawn in Magic by layout/core.tcl with the PDK's device generators, and
`make layout` writes build/layout/kowhai_core.gds. Each cell is a stack of rows with met3
stripes for its drain and source currents, each replica sits beside its cell in the same
orientation and finger width, and the DAC units are interleaved with dummies at each end.
Every port is labelled on metal in the top cell. signoff/core.toml checks the core alone for
zero DRC errors in the PDK's KLayout deck and in Magic's full rules, for an LVS match, and for
its area, which is 81776 um2 against the 120000 um2 allowed in the sign-off run that README.md
reports. Peak-2's cascode gate reaches vcas_p through a 6 ohm stopper of two met1 resistor
segments, which keeps the amplifier unconditionally stable from 0.1 to 10 GHz. The picture is drawn
by layout/png.py with KLayout (`make doc/core_layout.png`).

## Open rows

These rows of the sign-off are still open. Their figures are from the sign-off run that
README.md reports, on the extracted core, unless the row says otherwise.

| Row | Reason |
|---|---|
| onset2 | Out of reach within this architecture, and marked so in the locked limits. Peak-2 can only be placed on the input axis, and the class-C depth that places it at 3.5 dB would put its gate bias below the DAC sink's floor near 0.105 V at ff_hot, so the trimmed onset stays at 7.5 to 8.1 dB. |
| onset2_mismatch | Out of reach for the same reason, at 6.96 to 7.91 dB over the eight mismatch samples at tt. |
| gbias_p2_floor | Peak-2's gate bias falls to 0.013 to 0.065 V over a cycle at P_rated at the trimmed code, below the DAC sink's 0.105 V. |
| nfet_stress | The main's gate swings below 0 V at P_rated + 3 dB while its middle node rises toward vcas_m minus a threshold, which gives 2.06 V at ss_cold, 2.34 V at tt and 2.66 V at ff_hot against 1.98 V. Peak-2's lower device reaches 2.00 to 2.46 V. |
| sink_headroom_code8 | Peak-2's gate bias at code 8 is 0.101 V at ff_hot, below the DAC sink's 0.105 V. |
| sink_headroom_code15 | Peak-2's gate bias at code 15 is 0.054 to 0.104 V, below the DAC sink's 0.105 V at every corner. |
| gate_compression | The gates are 2.1 to 4.5 dB below their small-signal lines at P_rated against 1 dB, because the splitter's common node and arms detune as the gate capacitance grows. |
| onset2_centred | Code 8 puts onset2 5.4 dB early at tt, because the compressed gates reach the onset swing early and peak-2's gate cannot go deeper than the sink's headroom. |
| code2_range, code2_range_mismatch | The trim picks code 15 for peak-2 at every corner and in every mismatch sample, which leaves no range for spread. |
| de_12db_band | The model gives 9.7% at ss_cold and 7.4% at ss_hot at 2.6 GHz against 14%, because the driver and splitter lose gate swing above 2.4 GHz at the slow corners. |
| psat_error | The model's Psat at 2.4 GHz lies 0.65 to 0.91 dB above the transistors' against 0.3 dB, so the band figures are optimistic by about that much in output power. |
| fit_error, cap_error, beta_spread | Peak-2's current fit is 3.09% RMS at tt and 3.43% at ss_hot against 3%, the main's drain capacitance with the model reads 2.1 to 3.8% low against 2%, and the fitted beta per um spreads by up to 126% against 20%. |
| cascode_ripple | vcas_m, vcas_p and peak-2's own cascode gate ripple by 0.26 to 0.67 V peak to peak at P_rated + 3 dB against 0.1 V, because decoupling that held them made the output stage unstable. |
| combiner_c14_c23_exchanged | The planted combiner fault cannot be judged while de_12db_band is missed without it. |
| de_12db_stretch | Stretch row, 23.8% at ss_hot and 31.0% at tt against 25%. |
| ampm | Stretch row, 12.9 deg at tt and 18.0 deg at ss_hot against 10 deg, because the output phase leads as the peaking cells turn on. |
| linear_input_path | Neither of the two linear input paths that were built is in the design, because the cells, combiner and splitter must be sized together so that the output saturates within the linear swing. |
| splitter_loss | The splitter lost 3.8 dB beyond the ideal split at tt at P_rated against 2 dB, measured with probes inside the splitter before the lag coil was lengthened and not measured again, since no bench prints it. |
| crossed_corners | At the crossed corners of `make crossed`, peak-2's gate bias at code 8 is 0.090 to 0.102 V at four fast or skewed hot corners, below the DAC sink's 0.105 V. |
