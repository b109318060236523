Design review
=============

The plan was reviewed before design work started, from the requirements and the plan alone.
Each finding below gives the failing case that was shown, its severity, the fix that the plan
carries, and the test or run that covers it now.
A finding whose test has not been built or run says so. Figures are from the schematic in the
signoff run of signoff/kowhai.toml unless they say otherwise.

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
     - pa de_12db at every corner (met, 19.2% at ss_hot). Own rows main_idle, peak1_idle and
       peak2_idle from the quiescent bench at every corner: the peaks are met, the main is
       2.06 mA at tt but 2.86 mA at ff_hot and stays open. The recorded sweep of de_12db
       against main idle has not been run.
   * - DR2
     - serious
     - A constant-gm reference makes the class-C depth drift 14 to 48% with temperature, which
       moves onset2 late at ss_hot and fails function there.
     - Op-amp-free bandgap, level shifts that are V_BG times a ratio of res_high_po, PTAT
       driver bias, peaking replicas near their cells' crest density at onset.
     - tran (function) at every corner, met with 18.2 dBm at ss_hot. The untrimmed onset errors
       are printed at every corner by pa. The bias bench prints each gate bias at codes 0, 8
       and 15 at every corner, which covers -40, 27 and 85 C.
   * - DR3
     - serious
     - First-cut sizing gives 16.9 to 17.2 dBm at ss once the lossy network and both capacitor
       corners are solved, and Psat falls when onset2 lands late.
     - The procedure solves the lossy network at both capacitor corners, peak-2 carries 1.3
       times its share, P_rated is frozen at ss_hot with 1 dB of overdrive.
     - The procedure prints Psat and each cell's load at both capacitor corners. pa at ss_cold
       and ss_hot (Psat 18.8 and 17.1 dBm). The recorded run with trim2 forced to 8 plus and
       minus 2 has not been run.
   * - DR4
     - serious
     - At ff_hot peak-2's gate bias would have to go below the DAC sink's headroom, and an off
       peak puts 1.8 to 2.1 V across its nfet_01v8.
     - Peak-2 sized at ff_hot with its bias above the sink's headroom, a low-Vdsat sink,
       separate decoupled vcas_m, vcas_p and vcas_d, the 1.98 V rule up to P_rated + 3 dB.
     - The bias bench at every corner with own rows sink_headroom_code8 and
       sink_headroom_code15, and the pa bench's largest terminal-pair voltage (own row
       nfet_stress). All three are open: 0.086 V at code 8 at ff_hot, top codes unusable, and
       2.33 V of stress at ff_hot.
   * - DR5
     - serious
     - A binary DAC is linear in volts while the onset moves as 20 log of the depth, so the
       bottom steps are too coarse.
     - A pedestal of 11 units under the 4-bit code, a per-corner span and step budget, a trim
       that accepts flat tails and targets beyond either end.
     - tests/test_trim.tcl: a known onset curve, the same curves with the cells exchanged, flat
       and falling tails, a target beyond each end, and a missing and six garbled captures.
       The bench printing the onset against code at ss_cold and ff_hot is not built.
   * - DR6
     - serious
     - A wide main g5v0d10v5 under a shared low vcas puts 0.35 to 0.4 pF on node 1, so DE at
       12 dB back-off at 2.2 GHz falls to 13.5%.
     - vcas_m near 2.5 V, at most 0.35 pF on node 1, the combiner centred near 2.3 GHz.
     - The procedure prints the passive efficiency from 2.2 to 2.6 GHz with ideal currents and
       estimated drain capacitance (58% at 12 dB back-off at 2.2 GHz). The model's band row is
       not built.
   * - DR7
     - serious
     - Thirteen pa runs of five sweeps at 90 s, and more when extracted, overrun the CI budget.
     - One sweep at code 8 plus one confirming sweep, a non-uniform drive grid, gate feeds below
       2 ns, at most 60 s a sweep at tt, faults on short benches.
     - Every bench is timed at tt in README.md (51 s a pa sweep). The whole CI is to be timed
       again once the core is extracted.
   * - DR8
     - minor
     - K is judged at the quiescent point, where the peaks' transconductance is far below its
       value at P_rated, and a shared vcas couples the cells into the driver.
     - Separate, locally decoupled vcas lines, and an own ac run with the peaks biased on.
     - The ac bench gives K above 700 at every corner at the quiescent point. The run with the
       peaks biased on and the FFT at P_rated for non-harmonic lines are not built.
   * - DR9
     - minor
     - A kind-analog configuration cannot include the locked limits, which set kind models.
     - Every locked row stays in signoff/kowhai.toml, and signoff/core.toml keeps its own limits.
     - Not run yet, because the core is not drawn.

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
     - Not built: the rule stands in the pending row of de_12db_band.
   * - R2.2
     - serious
     - The agreement row has only a maximum, so a signed error of -10 points passes.
     - de_12db_error_pts is the absolute difference between model and transistors at the same
       corner and codes, tested with unequal values in both orders.
     - Not built: the rule stands in the pending row of model_agreement.
