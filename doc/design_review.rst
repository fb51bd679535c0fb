Design review table
===================

This table keeps every finding on the sensor plan with its failing case, its severity, the fix or the reason for none, and the row, fault or run that covers it. Findings on parts not built yet point to their row on signoff/pending. The plan's review is "Design review of the sensor plan"; the second review is the list of cases from a second reading of the plan and the specification.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H1 trim range
     - With M1 at ZTC the untrimmed ratio spreads 3.7 to 5.3 to 1 over corners, against a trim range near 2 to 1.
     - high
     - The reference study maps spread against TCC for several schemes and keeps three recorded attempts.
     - ratio_error and ratio_error_mismatch, open on signoff/pending
   * - H2 trim quantisation
     - A base of 25 units gives a 4 % step at code 0 and no margin on ±2 %.
     - high
     - The sensing array has a base of 33 units, so no step exceeds 3.0 %. The unit is 2.4 × 24 µm, sized for σ(I)/I ≤ 2 %.
     - array_unit_mismatch (1.38 % over 40 seeds) in signoff/primitives.toml, ratio_error_mismatch open
   * - H3 minimum M1
     - A minimum M1 moves the TCC by 0.32 to 0.43 %/K at 3σ through the tap.
     - high
     - M1 gets W·L ≥ 0.5 µm². The reference loop is not drawn yet.
     - tcc_spread, open
   * - H4 TCC margin below ZTC
     - VGS1 falling 0.6 mV/K costs 0.4 to 0.56 %/K of TCC.
     - high
     - Targets of 2.8 %/K at tt and 2.6 %/K at every corner, density 20 to 25 nA per square. The array is biased at 22.5 nA per square.
     - tcc and tcc_mismatch, open
   * - M1 short sense devices
     - L = 1 µm changes the ratio by 0.87 to 0.95 % over supply.
     - medium
     - Sense units are 24 µm long. The cascode is not drawn yet.
     - supply_change, open
   * - M2 missing faults
     - The doubled LSB and the shorted cascode had no planted fault.
     - medium
     - Both are [[fault]] entries in signoff/tsense.toml, aimed at ratio_error_mismatch and supply_change. Their patches come with the sensor netlist.
     - tsense:faults rows, open
   * - M3 supply current corner
     - The worst supply current is at ss or sf, 85 °C, 1.32 V with rppd bcs.
     - medium
     - Budget held there. The rppd corners are now in signoff/tsense.toml.
     - supply_current, open
   * - M4 model fitted on devices
     - A device-fitted equation 11 misses the sensor TCC by 0.38 %/K, about 8 K at 85 °C.
     - medium
     - The hand-over model is fitted on I(isense)/I(iref) of the whole sensor.
     - temperature_error, open, and handover:*
   * - L1 switch leakage
     - A switch as wide as its segment leaks 5.1 % of a square's current at ff, 85 °C.
     - low
     - Switches at most a fifth of their segment's W/L. Not drawn yet.
     - switch_leakage in signoff/primitives.toml, open
   * - Rejected, R in the ratio
     - A reviewer held that the ratio scales with rppd sheet resistance.
     - none
     - The plan's review reports a loop simulation in which ±10 % of R moved the ratio by 1.6 %. The second review's case 3 disputes it, and this project has not simulated it yet, so the rppd corners run every row.
     - the rppd corners of signoff/tsense.toml

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1 binary trim
     - Equal binary steps give 4 % at code 0 and 1.8 % at code 31, wasting range. Corner spread with a few mV of M1 offset runs past code 0 or 31.
     - high
     - Not built yet. The rule for the sensor is that the trim range covers the untrimmed spread over corners, rppd and mismatch with every chosen step at or below 3.3 %. Cumulative segments of equal ratio are the first candidate. The array generator already draws any segment list.
     - ratio_error and ratio_error_mismatch_corners, open
   * - 2 temperature conversion
     - Converting a 58 K rise with the fixed-gate TCC of equation 11 reads 77 °C at 85 °C, and no row sees it.
     - high
     - Not built yet. The conversion is fitted on Isense/Iref of the whole sensor, and a new row holds the converted temperature to ±2 K from 0 to 85 °C at every corner.
     - temperature_error, open
   * - 3 rppd spread
     - Iref = VGS1/R does not cancel R, so R at +10 % may push the spread past the trim range.
     - high
     - Not built yet. signoff/tsense.toml adds rppd bcs and wcs crossed with every MOS corner, so trim, temp and supply rows run there too.
     - the ten rppd corners of signoff/tsense.toml, open rows
   * - 4 mismatch at tt only
     - A corner part that needs code 30 without mismatch runs out of codes with 2 mV of offset, and no row sees it.
     - high
     - Not built yet. New rows run 40 samples at ss, ff, sf and fs, each with its own trim search.
     - ratio_error_mismatch_corners and tcc_mismatch_corners, open
   * - 5 output compliance
     - Benches hold both pins at 0.5 V, though the customer may hold them at vdd − 0.45 V, where the isense mirror leaves saturation first.
     - medium
     - Not built yet. A new row runs the supply sweep with each pin at 0.4 V or vdd − 0.45 V, all four pairs, at 0, 27 and 85 °C.
     - supply_change_compliance, open

Findings while building
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1 unit mismatch
     - A 2 × 20 µm unit (40 µm², the review's sizing) gave σ/mean of 2.31 % over 40 seeds, against 2 %.
     - high
     - Unit grown to 2.4 × 24 µm (57.6 µm²), which gives 1.38 % and keeps W/L = 0.1.
     - array_unit_mismatch
   * - B2 latch-up distance
     - Units in the middle of the sensing array lay over 20 µm from the guard ring (LU.b).
     - medium
     - Tap strips between unit columns, joined to the ring in Metal1 only, so the ring stays one loop.
     - drc of sense_array
   * - B3 array area
     - The sensing array with its dummy ring and taps is 11,272 µm², nearly the plan's 12,000 µm² sensor budget on its own.
     - medium
     - None yet. The unit size follows the mismatch row and the dummies follow the plan. The sensor layout must fit the divider and loop in the 20,000 µm² limit.
     - area, open
