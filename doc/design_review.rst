Design review table
===================

This table keeps every finding on the sensor plan with its failing case, its severity, the fix or the reason for none, and the row, fault or run that covers it. Findings on parts not built yet point to their row on signoff/pending. The plan's review is "Design review of the sensor plan", with its second and third rounds. The second review is the list of cases from a second reading of the plan and the specification. No loop or sensor simulation has been run for the second review's cases yet, since the reference loop and the sensor are not built.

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
     - Not built yet. New rows run 40 samples at ss, ff, sf and fs, and at ff with rppd wcs and ss with rppd bcs, each with its own trim search.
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
     - The sensing array with its dummy ring and taps was 11,272 µm², over the plan's budget of 8,500 µm² for it, and leaves too little of the 20,000 µm² limit for the divider, loop, mirrors and decoder.
     - medium
     - The new wiring brings it to 11,057 µm² (run at commit 7848a83). The switched arrays end their rows in short dummies of L = 0.5 µm and leave out end columns beside switches, so the thermometer array that the sensor uses is 7,836 µm² and the binary one 8,272 µm².
     - switched_thermometer_area and switched_binary_area in signoff/primitives.toml
   * - B4 shorts at short L
     - At L = 0.13 µm the Metal2 gate pad overlapped the Metal2 source and drain columns, shorting g, s and the drains. At somewhat longer L, M2.b failed.
     - high
     - The gate rises on a Metal1 riser to a Via1 placed M2.b clear of the strips' Metal2, and its pad reaches a Metal3 track of its own. Every piece is placed from the kit's rules and the unit's terminals.
     - drc and lvs of nmos_sweep_least, pmos_sweep_least and the four-finger sweep cells
   * - B5 minimum area
     - At small W and in short rows, Metal1 and Metal2 pieces fell below M1.d and M2.d.
     - medium
     - Source and drain strips grow down to the Metal1 area, and every Metal2 stub and collector is sized from the area rule with one grid step spare.
     - drc of the sweep_least, sweep_single and sweep_row cells
   * - B6 contacts off the grid
     - Contacts centred by arithmetic fell off the 5 nm grid, and some came out 0.160 × 0.161 µm, which the deck reads as contact bars (CntB.a1).
     - medium
     - The array works in whole nanometres. Every contact is exactly Cnt.a square on the grid, and a box off the grid raises LayoutError.
     - drc of every cell, pytest contact and off-grid cases
   * - B7 W or L not a number
     - nan or inf raised a bare ValueError or OverflowError.
     - low
     - Refused with DeviceError, "not a finite number".
     - pytest refusal cases
   * - B8 empty folder
     - A refused array left an empty netlist folder behind.
     - low
     - The netlist is built and checked before its folder is made.
     - pytest refused-netlist case
   * - B9 name clash
     - An array named after its own unit cell came out with its top cell renamed NAME$1.
     - low
     - The unit's cell inside the array carries the array's name as a prefix.
     - pytest name-clash case
   * - B10 Magic's 10 nm grid
     - Magic rounds W and L to 10 nm. A unit of W = 0.155 µm is drawn 0.16 µm wide, and LVS finds the difference.
     - medium
     - Sizes off the 0.01 µm grid are refused, naming Magic's grid.
     - pytest cases either side of the grid
   * - B11 narrow long units
     - Below W = 0.25 µm and above L = 0.29 µm, Magic's own device puts its gate contact 0.146 to 0.179 µm from the strip Metal1, against M1.b.
     - medium
     - Refused with DeviceError naming M1.b. The edges are in the sweep as 0.24 × 0.29 µm and 0.25 × 0.30 µm.
     - drc and lvs of the sweep_single and sweep_row cells, pytest limit cases
   * - B12 latch-up length
     - A long unit puts the middle of its Activ over 20 µm from the tap strips beside it (LU.a for PMOS, LU.b for NMOS). The kit's deck flags LU.b only when a device has no tie within 20 µm at all.
     - medium
     - Units longer than the rule allows are refused, naming the rule and the longest L (37.6 µm PMOS, 38.22 µm NMOS at one finger).
     - drc and lvs of the sweep_longest cells, pytest hand calculation and limit cases
   * - B13 poly spacing fault
     - While the drc check holds the open rows of the unbuilt cells, signoff names a failing item CELL/RULE and a passing one CELL, so the planted Gat.b fault is never counted as caught.
     - low
     - None in the project. The unbuilt cells stay in the configuration, because signoff accepts a pending row only over an item that fails. The fault's row stays on the pending list as a tool item, and an own test stands in.
     - tests/test_faults.py, primitives:faults:poly_spacing_cut open
   * - B14 reference pair margin
     - pair_reference, the plan's M1 of four 0.3/19 µm units a side, gives an offset σ of 1.10 mV on the 40 fixed seeds against 1.28 mV. The hand value is 1.53 mV, and a scratch run of 240 seeds on the schematic gave 1.40 mV. The row passes on its seeds only. The 4 nm width term of the narrow units is as large as the VT term.
     - medium
     - None yet. pair_large, eight units a side, gives 0.94 mV (0.98 mV by hand). The reference study sizes M1 and should take it at least that large.
     - pair_offset and pair_large_offset at commit 89fb9ae
   * - B15 mirrors outside the mismatch budget
     - The plan's 1 % budget for σ of the ratio comes from a concept with ideal mirrors. The cascoded output mirror at 4 × 5 µm units, 80 µm² a side, adds 0.99 % at 0.1 µA, where its units work in weak inversion. Each sensor has two such mirrors.
     - high
     - The limits file shares the budget as M1 0.7 %, divider 0.3 % and each output mirror 0.45 %. The mirror row stays open. Scratch runs gave 0.63 % at 160 µm² a side, and a stronger-inverted 1 × 20 µm unit broke the compliance row. The reference study splits the budget again with the mirrors in it.
     - mirror_output_mismatch, open
   * - B16 NMOS cascode in weak inversion
     - The cascoded NMOS 1:4 mirror at 0.1 µA in gives 2.86 % at ff and 85 °C. Its input VGS is 0.18 V, which can't hold the mirror device and the input cascode both in saturation, since the mirror's gates join the input at the top of the cascode. The input cascode runs at 43 mV.
     - medium
     - None yet. A cascode biased apart from the input, or units in moderate inversion, are the candidates. The sensor does not use this mirror yet.
     - mirror_nmos_ratio, open
   * - B17 plain NMOS mirror
     - The first NMOS 1:4 mirror had no cascode and 2 × 5 µm units. With its output at 0.5 V and its input near 0.17 V, the ratio was 27 to 74 % high at 25 nA in, from the drain-voltage sensitivity of sg13_lv_nmos.
     - medium
     - mirror_nmos is cascoded, with 1 × 20 µm units, at 0.1 and 0.25 µA in.
     - mirror_nmos_ratio
   * - B18 area of small grids
     - The dummy ring makes the small grids large. mirror_output is 2,209 µm² with 16 active units among 40, and pair_reference 1,674 µm². The plan gives 3,000 µm² to the loop, the mirrors, the cascode, the switches and the start-up together.
     - medium
     - The grid now draws short end dummies where a primitive asks for them. The switched arrays use them. The pair and the mirror keep full end dummies until the sensor's floor plan sets their share of the area.
     - tsense:spec:area, open
   * - B19 one-column pairs
     - A pair with one unit a row, such as 2 units a device on 4 rows, puts all of a on even rows, and the centroids of a and b part by one row pitch.
     - low
     - Refused before any file is written, naming the common centroid.
     - pytest pattern and refusal cases
   * - B20 leaky trim switches
     - A thin-oxide series switch at a fifth of its segment's W/L leaks, with its gate at 0 V at ff and 85 °C, 13 to 19 % of a sense square's current per square (L of 5 to 16 µm), because the sense gate sits only 60 to 100 mV above it. The 31 off switches of the thermometer then carry about 1.8 times the smallest segment's current, against the 10 % of switch_leakage. Thin oxide at vdd also leaks gate current into d: in the switch_thin_oxide fault run each switch turned on took current from d at ff and 85 °C, and code 5 drew −1.3 nA.
     - high
     - The switches are thick-oxide sg13_hv_nmos, which leak about 5 pA per square at ff and 85 °C. The gate at vdd still turns them on with a drop of a few mV.
     - switch_leakage and the switch_thin_oxide fault in signoff/primitives.toml
   * - B21 current per square grows with width
     - In weak inversion sg13_lv_nmos at L = 15 µm carries 22.5 nA per square at 1 µm wide and 28.8 nA at 3 µm (tt, 27 °C). Thermometer widths on a plain 3.0 % series gave steps from 2.30 to 3.20 %, a range of 2.30 and 122.5 nA at code 15 on the schematic at tt.
     - high
     - The widths follow the series in width times current per square, from a table that ``python3 -m jerlin.benches.width_density`` makes at tt and 27 °C. The table holds at tt only. In the run at commit 2a7c349 the steps without mismatch were 2.99 to 3.01 % at tt, 2.73 to 3.06 % at ss and 2.95 to 3.31 % at ff, and the largest step over the 40 samples at tt was 3.29 %, so the 3.3 % bar holds on these seeds with little to spare.
     - switched_thermometer_step and _step_corners (3.31 % at ff, open on signoff/pending), and a pytest case that re-runs three points of the table
   * - B22 long switches
     - A switch of a fifth of the smallest segment's W/L, at the least width Magic draws clean at long L (0.25 µm), is 14.8 µm long. The two switch columns take about 40 % of the thermometer array.
     - low
     - None beyond the area work of B3. A larger first segment would shorten the switches but raise the sensing current.
     - switched_thermometer_area

Third review round
------------------

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1 thermometer range
     - MOS corners, rppd and 3σ of M1 mismatch together need a trim range of 2.9 to 3.7, against 2.5 for thermometer steps of 3.0 %.
     - high
     - The project's mismatch rows now also run at ff with rppd wcs and ss with rppd bcs, the two extremes of the range. The thermometer array of 3.0 % steps is drawn with a range of 2.5 at tt (switched_thermometer_range). The reference study is not built yet.
     - ratio_error_mismatch_corners and tcc_mismatch_corners, open, and the switched_thermometer cells
   * - T2 doubled-LSB fault
     - Doubling the smallest segment only changes the step from code 0 to 1, which the tt samples near code 15 never reach.
     - medium
     - Not built yet. The trim bench is to measure all 32 codes and report the larger of the residual at the chosen code and half the largest step between adjacent codes. The patch doubles the smallest segment of the decoding in use.
     - trim_lsb_doubled fault against ratio_error_mismatch, open
   * - T3 binary build area
     - The drawn binary array, a 2.2 MΩ divider and the rest come to over 20,000 µm² before top-level wiring.
     - low
     - The plan's divider falls to about 1.1 MΩ. The switched binary array is 8,272 µm² and the thermometer array 7,836 µm², both within the 8,500 µm² budget.
     - area, open, and the divider cells
   * - T4 tap settling
     - About 0.46 MΩ of tap into about 14 pF of array gate settles to 1 % in about 36 µs, against the 10 µs stretch row.
     - low
     - Not built yet. The start-up design counts the gate capacitance and may precharge the tap, but puts no buffer in the tap path.
     - the settle stretch row of the startup bench, not measured
