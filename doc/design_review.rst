Design review
=============

The plan was reviewed before design work started, from the requirements and the plan alone,
and the first cut was reviewed again from its measured figures. Each finding below gives the
failing case that was shown, its severity, the fix that the plan carries, and the test or run
that covers it now. A finding whose test has not been built or run says so. Figures are from
the run of signoff/kowhai.toml in CI, in which the drawn core is simulated from its extraction
and the other blocks from their schematics, unless they say otherwise. Recorded runs are make
targets, and their results are in README.md.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - serious
     - A 6 mA main idle keeps the main in class A at 12 dB back-off, so DE there is 12 to 18%
       at ss_hot.
     - Main idle 2 mA at tt and at most 2.6 mA at any corner, peaks below 0.1 mA.
     - pa de_12db at every corner (met, 23.8% at ss_hot). Own rows main_idle, peak1_idle and
       peak2_idle from the quiescent bench at every corner, all met (the main idles at 1.77 to
       2.38 mA). The sweep of de_12db against main idle is the recorded run `make idle-sweep`.
   * - DR2
     - serious
     - A constant-gm reference makes the class-C depth drift 14 to 48% with temperature, which
       moves onset2 late at ss_hot and fails function there.
     - Op-amp-free bandgap, level shifts that are V_BG times a ratio of res_high_po, PTAT
       driver bias, peaking replicas near their cells' crest density at onset.
     - tran (function) at every corner, met with 18.9 dBm at ss_hot. The untrimmed onset errors
       are printed at every corner by pa. The bias bench prints each gate bias at codes 0, 8
       and 15 at every corner, which covers -40, 27 and 85 C.
   * - DR3
     - serious
     - First-cut sizing gives 16.9 to 17.2 dBm at ss once the lossy network and both capacitor
       corners are solved, and Psat falls when onset2 lands late.
     - The procedure solves the lossy network at both capacitor corners, peak-2 carries 1.3
       times its share, P_rated is frozen at ss_hot with 1 dB of overdrive.
     - The procedure prints Psat and each cell's load at both capacitor corners, with each
       current raised until its drain reaches the swing (17.8 dBm at the slow swing, 17.76 dBm
       with the slow corners' high capacitors). pa at ss_cold and ss_hot (Psat 20.3 and
       18.5 dBm). Psat against onset2 with trim2 moved two codes
       either side is the recorded run `make onset2-sweep`.
   * - DR4
     - serious
     - At ff_hot peak-2's gate bias would have to go below the DAC sink's headroom, and an off
       peak puts 1.8 to 2.1 V across its nfet_01v8.
     - Peak-2 sized at ff_hot with its bias above the sink's headroom, a low-Vdsat sink,
       separate decoupled vcas_m, vcas_p and vcas_d, the 1.98 V rule up to P_rated + 3 dB.
     - The bias bench at every corner with own rows sink_headroom_code8 and
       sink_headroom_code15, and the pa bench's largest terminal-pair voltage (own row
       nfet_stress). All three are open: 0.101 V at code 8 at ff_hot, the top codes unusable,
       and 2.66 V of stress at ff_hot, of which 2.52 V is reached by P_rated itself.
   * - DR5
     - serious
     - A binary DAC is linear in volts while the onset moves as 20 log of the depth, so the
       bottom steps are too coarse.
     - A pedestal of 11 units under the 4-bit code, a per-corner span and step budget, a trim
       that accepts flat tails and targets beyond either end.
     - tests/test_trim.tcl: a known onset curve, the same curves with the cells exchanged, flat
       and falling tails, a target beyond each end, and a missing and six garbled captures.
       The onset against every code at ss_cold and ff_hot is the recorded run
       `make code-sweep`.
   * - DR6
     - serious
     - A wide main g5v0d10v5 under a shared low vcas puts 0.35 to 0.4 pF on node 1, so DE at
       12 dB back-off at 2.2 GHz falls to 13.5%.
     - vcas_m near 2.5 V, at most 0.35 pF on node 1, the combiner centred near 2.3 GHz.
     - The drain bench prints each cell's drain capacitance on the extracted core (own row
       main_drain_cap, met with 320 fF at tt and 331 fF at ss_hot, since the main's cascode
       device was narrowed to 600 um). The procedure absorbs
       the extracted drain capacitance into L1 to L3 and prints the passive efficiency from 2.2
       to 2.6 GHz with ideal currents (53% at 12 dB back-off at 2.2 GHz). The model's band row
       de_12db_band runs at every corner and is missed at the slow corners at 2.6 GHz, where
       the input path, not the main's drain capacitance, sets the limit (doc/failures.md).
   * - DR7
     - serious
     - Thirteen pa runs of five sweeps at 90 s, and more when extracted, overrun the CI budget.
     - One sweep at code 8 plus one confirming sweep, a non-uniform drive grid, gate feeds below
       2 ns, at most 60 s a sweep at tt, faults on short benches.
     - Every bench is timed at tt in README.md (about 30 s a pa sweep on the extracted core,
       whose parallel fingers are merged exactly for simulation). The whole CI is timed in README.md.
   * - DR8
     - minor
     - K is judged at the quiescent point, where the peaks' transconductance is far below its
       value at P_rated, and a shared vcas couples the cells into the driver.
     - Separate, locally decoupled vcas lines, and an own ac run with the peaks biased on.
     - The ac_on bench holds both peaking gates at 0.7 V and gives K above 1 at every corner
       (own row stability_peaks_on). The spectrum bench takes the largest non-harmonic line up
       to 12.5 GHz at P_rated (own row spurs, at most -50 dBc).
   * - DR9
     - minor
     - A kind-analog configuration cannot include the locked limits, which set kind models.
     - Every locked row stays in signoff/kowhai.toml, and signoff/core.toml keeps its own limits.
     - `signoff run signoff/core.toml` passes its lock check in CI, with a note that its limits
       are its own.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R2.1
     - serious
     - The band row runs the cell model with the real combiner only. If the splitter gives
       peak-2 2 dB less swing at 2.2 GHz, Psat drops by about 3 dB and DE at 12 dB back-off
       falls from 18% to about 13%, while a model whose gates keep their 2.4 GHz drive passes.
     - At each frequency the model's cells are driven through the real driver and splitter,
       and Psat is taken at P_rated at that frequency with the trimmed codes.
     - The model bench drives kowhai_cell through the real driver and splitter at 2.2 to
       2.6 GHz with the codes of the 2.4 GHz trim, and takes Psat and the 12 dB point at each
       carrier (row de_12db_band). The case of this finding is what the bench shows: at the slow
       corners the input path loses swing at 2.6 GHz, and the row is missed there (pending).
   * - R2.2
     - serious
     - The agreement row has only a maximum, so a signed error of -10 points passes.
     - de_12db_error_pts is the absolute difference between model and transistors at the same
       corner and codes, tested with unequal values in both orders.
     - The model bench prints de_12db_error_pts through measure::disagreement, whose tests in
       tests/test_measure.tcl give 10 points for the model 10 points low and 10 points high.

Review of the first cut, and of the plan's revision
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - FC1
     - serious
     - At P_rated the gates are 3.4 to 3.7 dB (peak-1 4.6 to 5.0 dB) below their small-signal
       lines, the trim runs code2 to 15, and the trim costs 0.9 to 1.2 dB of Psat.
     - Driver and splitter keep each gate within 1 dB of its line at P_rated at every corner.
     - Own row gate_compression from pa at every corner (2.1 to 4.5 dB, open), with
       psat_code8_dbm printed beside psat_dbm. Two linear input paths were built and neither
       is landed (doc/failures.md): one with resized cells lowered Psat to 14.9 dBm, and one
       for the present cells held the gates within 1.7 dB only 4 dB below the rated drive,
       where ss_hot is not saturated.
   * - FC2
     - serious
     - Each gbias node is fed through 150 to 180 kohm into about 8 pF, so the peaks' bias sags
       during a sweep and four times longer steps move Psat by 0.28 dB.
     - Gate-bias nodes settle within 5 mV in 20 ns after a drive step.
     - Own row bias_settle from the settle bench at every corner, met with 10 to 17 ns by cascode
       replicas with followers and DACs of 35 and 54 uA units into 560 ohm. The same bench
       showed the cascode voltages sagging by 0.1 V for 220 ns after a step, which a follower on
       vcas_p and a stiffer string fixed (own row cascode_settle, met with 10 to 16 ns). The run
       with four times longer steps, `make convergence`, now keeps every figure within its
       bound (README.md).
   * - FC3
     - serious
     - Code 8 puts onset1 1.7 to 2.5 dB and onset2 4.7 to 5.2 dB early, and the trim picks codes
       12 to 15 everywhere.
     - Code 8 lands each onset within 1 dB at tt.
     - Own rows onset1_centred and onset2_centred at tt (0.00 dB, met, and 5.4 dB, open),
       code1_range and code2_range at every corner and under mismatch. Peak-1's codes are 6 to 11 over the corners and 7 to 9 under
       mismatch (met), and peak-2 stays at code 15 (open).
   * - FC4
     - serious
     - nfet_01v8 stress up to 2.33 V, main idle 2.86 mA at ff_hot, peak-2 bias below the sink's
       headroom at code 15.
     - Swing ceilings (RV2), replica matched to the cell's drain, peak-2 sized for the floor
       (RV1).
     - Own rows nfet_stress, main_idle and sink_headroom at every corner. main_idle is met,
       nfet_stress and sink_headroom are open.
   * - FC5
     - minor
     - All eight schematics are grids of net labels with no wire.
     - Schematics drawn as circuits, wires on the signal path, labels for rails, bias and ports.
     - Every schematic is drawn as a circuit. bias_gen, coil, pa_cell and splitter were redrawn
       with their netlists unchanged, which Netgen showed by matching each against the label
       grid's netlist.
   * - FC6
     - minor
     - bias_gen has feedback loops and only its start-up is shown.
     - Loop stability of bias_gen shown at every corner.
     - The loop bench breaks the PTAT and the Vbe-current loop at a mirror gate and prints the
       loop gain and phase margin at every corner (own rows ptat_margin and ctat_margin). Both
       loops stay below 0 dB at every frequency, so neither has a crossover.
   * - RV1
     - serious
     - With linear gates the DAC floor caps peak-2's swing near 0.5 V, and a 3250 um peak-2
       runs short at ss_hot.
     - Peak-2 sized for 0.15 to 0.2 V of crest overdrive at ss_hot at a swing near 0.6 V.
     - psat at ss_hot after trim (18.5 dBm), the sink_headroom rows and the code rows. A 13 mm
       peak-2 was built with the linear input path and is not landed. `make onset-study` drives
       the cells' gates from ideal sources: with the gate at the sink's floor, onset2 at ff_hot
       stays at 4.9 to 5.0 dB for every peak-2 from 6.5 to 13 mm, and those sizes give 15.9 to
       17.2 dBm at ss_hot (README.md, doc/failures.md).
   * - RV2
     - serious
     - Linear gates pass 3 dB of overdrive on to the gates, which puts 2.4 to 2.5 V across the
       main's and peak-1's nfet_01v8 at ff_hot.
     - Swing ceilings from the stress rule at ff_hot and P_rated + 3 dB.
     - nfet_stress at every corner up to P_rated + 3 dB (2.66 V at ff_hot, open).
   * - RV3
     - serious
     - Holding each gate's phase by damping alone needs more power than the driver has.
     - Shrink the gates' change of capacitance first, then damp, with the driver sized at
       ss_cold.
     - Own row gate_phase from pa at every corner, met with 5.4 to 9.1 deg after peak-1's lag
       node was retuned and damped with 80 ohm, and ampm (stretch, 11 to 18 deg, which the
       damping made worse at tt). A compensating pfet capacitor on g_p2 was tried and fell by
       at most 10% of its own capacitance over the swing, so it was left out
       (doc/failures.md).
   * - RV4
     - minor
     - The block currents already sum to 30.2 mA, and stiff bias nodes add more.
     - Iq budget 35 mA at tt with each share named.
     - iq, iq_mismatch and the own row iq_budget (35 mA at tt), all met with 21.4 mA at tt, of
       which bias_gen now takes 2.4 mA against its 3 mA for the stiffer cascode string.
   * - RV5
     - minor
     - The plan allowed 40 minutes of CI against the specification's 30.
     - CI at most 30 minutes, the convergence run a recorded make target.
     - The CI time recorded in README.md, and `make convergence`.
   * - RV6
     - minor
     - The revision left the main idle at ff (2.65 to 2.86 mA) unaddressed.
     - Bring the main replica's drain to the voltage that the cell's lower device sees.
     - main_idle at every corner, met with 2.38 mA at ff_hot. Each replica is now a cascode copy
       of its cell in the cell's finger width.

Review of the drawn core, and of the plan for the model
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DC1
     - serious
     - vcas_p swings 1.67 to 2.10 V and vcas_m 2.34 to 2.62 V at tt at P_rated + 3 dB, which
       lifts the mid nodes, couples the peaks through vcas_p and leaves the cell a
       four-terminal device.
     - Decoupling inside the core with lower source impedances in bias_gen. Built and not
       kept: the decoupling that met the ripple made K fall below 1 at 8.4 to 10 GHz
       (doc/failures.md, Cascode decoupling that made the output stage unstable).
     - The ripple bench prints the peak-to-peak ripple of vcas_m and vcas_p at every corner
       and of peak-2's own cascode gate (own row cascode_ripple, 0.26 to 0.67 V, pending).
       cascode_settle stays met. With the decoupling, on the first merge of the extracted
       fingers, nfet_stress fell from 2.19 to 2.16 V at tt and from 2.50 to 2.44 V at ff_hot,
       and K fell below 1.
   * - DC2
     - serious
     - gbias_p2 swings 0.036 to 0.194 V at ff_hot, so the DAC sink leaves saturation every
       cycle.
     - More RF isolation in peak-2's gate feed, judged at the trimmed code. A feed of 400 to
       480 ohm took bias_settle past 20 ns at ss_cold (20.4 to 21.3 ns). A second MIM unit on
       gbias_p2 raised the least value from 0.033 to 0.040 V at tt and from 0.017 to 0.024 V
       at ff_hot, and was built with the decoupling of DC1 and left out with it.
     - The pa bench prints gbias_p2_min_v, the least value over the cycles at P_rated at the
       trimmed code, at every corner (own row gbias_p2_floor, 0.105 V, pending).
   * - DC3
     - serious
     - With fingers merged exactly, K falls to -2471 to -6252 from 6.2 to 10 GHz at every
       corner.
     - A 6 ohm met1 stopper on peak-2's cascode gate.
     - ac and ac_on at every corner (K 34 and 66.9 or more).
   * - MR1
     - serious
     - The fitter reads the capacitances at the core's ports, which carry the extraction's
       wiring, and a model deck that kept that wiring would count it twice.
     - The model netlist is derived from spice/kowhai_core.spice at run time, with the three
       cells replaced by kowhai_cell and every other device as the schematic has it.
     - The fit bench's cap_error at every corner (own row, 2%), from the drain bench and its
       gate twin with kowhai_cell in place: every gate and the peaks' drains agree within
       0.2%, and the main's drain reads 2.1 to 3.8% low (pending, doc/failures.md).
       tests/test_fit.tcl checks that the model netlist holds no pa_cell and every replica of
       the core.
   * - MR2
     - serious
     - A 3% RMS error over the whole grid lets a main idle wrong by a factor of two pass.
     - Each point's error over the larger of its current and 0.5 mA, with points dense between
       threshold and 1.2 V.
     - Own rows fit_error (3%), idle_error (10%) and psat_error (0.3 dB) at every corner.
       idle_error is met. fit_error is missed by peak-2 at tt and ss_hot and psat_error at
       every corner, each with its attempts in doc/failures.md (pending).
   * - MR3
     - serious
     - A slip in a cell is fitted into the model, and a fitter that reads one cell's table for
       another's fits cleanly.
     - The planted circuit fault goes into the combiner, and the fit bench prints
       beta_spread_pct.
     - [[fault]] tests/faults/combiner_c14_c23_exchanged.patch with fails = "spec:de_12db_band",
       rerun at every corner. signoff cannot judge it while the row is missed without it at
       the slow corners (pending), and the fault's own model runs in the sign-off give 9.8%
       at ff_hot and 12.3% at ff_cold against 20.5 and 24.1% without it. Own row beta_spread
       (20%, missed at three corners, pending).
       tests/test_fit.tcl fits a table made from known parameters back within 1%.
   * - MR4
     - serious
     - 47 pF on vcas_p behind about 170 ohm gives an 8 ns time constant and slow settling.
     - About 40 ohm on vcas_p and a follower on vcas_m, bias_gen up to 5 mA.
     - Built with the decoupling of DC1 (cascode_settle 5 to 6.7 ns, bias_gen 3.5 to 4.7 mA,
       Iq 23.0 mA at tt) and left out with it. cascode_settle and iq_budget are met by the
       design as kept.
   * - MR5
     - moderate
     - The trim picks code 15 for peak-2, where gbias_p2 already rests at 0.055 to 0.101 V.
     - Judge the ripple at the trimmed code, and list the miss with its figure.
     - As DC2.

