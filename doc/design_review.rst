Design review table
===================

This table keeps every finding on the sensor plan with its failing case, its severity, the fix or the reason for none, and the row, fault or run that covers it. Findings on parts not built yet point to their row on signoff/pending. The plan's review is "Design review of the sensor plan", with its second, third and fourth rounds. The second review is the list of cases from a second reading of the plan and the specification. No loop or sensor simulation has been run for the second review's cases yet, since the reference loop and the sensor are not built.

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
     - The reference loop study mapped spread against TCC for six schemes (L1). None brings the spread inside the trim range at the TCC targets, so the six schemes are the recorded attempts.
     - the reference loop study, part one, at commit ef255b4; ratio_error and ratio_error_mismatch, open on signoff/pending
   * - H2 trim quantisation
     - A base of 25 units gives a 4 % step at code 0 and no margin on ±2 %.
     - high
     - The sensing array has a base of 33 units, so no step exceeds 3.0 %. The unit is 2.4 × 24 µm, drawn as three 2.4/8 µm devices in series, sized for σ(I)/I ≤ 2 %.
     - array_unit_mismatch (1.48 % over 40 seeds at commit 5610f1f) in signoff/primitives.toml, ratio_error_mismatch open
   * - H3 minimum M1
     - A minimum M1 moves the TCC by 0.32 to 0.43 %/K at 3σ through the tap.
     - high
     - M1 gets W·L ≥ 0.5 µm². The chosen M1 of the loop study, five strings of four 0.25/9.5 µm devices, gives a TCC 3σ of 0.025 %/K over 200 fresh seeds, with M1's share of σ of the ratio at 0.73 %.
     - tcc_spread, open; the reference loop study, part one
   * - H4 TCC margin below ZTC
     - VGS1 falling 0.6 mV/K costs 0.4 to 0.56 %/K of TCC.
     - high
     - Targets of 2.8 %/K at tt and 2.6 %/K at every corner, density 20 to 25 nA per square. The array is biased at 22.5 nA per square. In the loop study M1 below ZTC (scheme ``below``) gave 2.74 %/K at tt and 2.44 %/K at its worst corner, so the study keeps M1 at ZTC.
     - tcc and tcc_mismatch, open; the reference loop study, part one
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
     - The sensor uses the thermometer array of 3.0 % steps. The loop study finds its range of 2.34 with a code to spare too small for the spread, which needs codes from −1.8 to 33.1 at the kit's corners for the chosen point.
     - ratio_error and ratio_error_mismatch_corners, open; the reference loop study, part one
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
     - From L = 0.30 µm below W = 0.25 µm the generator draws the gate contact over 60 % of the gate, which clears the strips from L = 0.40 µm. L of 0.30 to 0.39 µm is refused there with DeviceError naming M1.b. The edges are in the sweep as 0.24 × 0.29 µm, 0.25 × 0.30 µm and 0.15 × 0.40 µm.
     - drc and lvs of the sweep_single, sweep_row and sweep_narrow cells, a scratch sweep of 2,160 narrow arrays at commit 6580f1a, pytest limit cases
   * - B12 latch-up length
     - A long unit puts the middle of its Activ over 20 µm from the tap strips beside it (LU.a for PMOS, LU.b for NMOS). The kit's deck flags LU.b only when a device has no tie within 20 µm at all.
     - medium
     - Units longer than the rule allows are refused, naming the rule and the longest L (37.6 µm PMOS, 38.22 µm NMOS at one finger).
     - drc and lvs of the sweep_longest cells, pytest hand calculation and limit cases
   * - B13 poly spacing fault
     - While the drc check holds the open rows of the unbuilt cells, signoff names a failing item CELL/RULE and a passing one CELL, so the planted Gat.b fault is never counted as caught.
     - low
     - The cause lay in the project, not in signoff. The unbuilt cells were kept in the configuration so that they would fail on purpose. They now stand on signoff/pending under ``library:`` keys, and the configuration lists only built cells (R1).
     - the poly_spacing_cut fault, caught in the run at commit 7d3209e
   * - B14 reference pair margin
     - pair_reference, the plan's M1 of four 0.3/19 µm units a side, gives an offset σ of 1.10 mV on the 40 fixed seeds against 1.28 mV. The hand value is 1.53 mV, and a scratch run of 240 seeds on the schematic gave 1.40 mV. The row passes on its seeds only. The 4 nm width term of the narrow units is as large as the VT term.
     - medium
     - pair_reference now has six units a side, the least count that meets the row on 200 fresh seeds (R2). pair_large, eight units a side, gives 0.94 mV. The reference study sizes M1 and records the size it takes.
     - pair_offset and pair_large_offset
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
   * - B23 divider width
     - The plan's divider of 0.5 µm rppd bars, about 1,070 µm² of bar for 1.1 MΩ, gives σ of the tap ratio of 0.10 % of k by the kit's matching figures, against the divider's share of 0.08 %. At 0.7 µm the hand value is 0.068 %, and one 40-sample run read 0.080 %, since the draw changes with the order of the extracted devices.
     - medium
     - Bars of 0.8 µm by 77.1 µm, 44 of them with the tap after 12, give 0.058 % by hand and 0.056 % over 40 samples. The cell is 4,004 µm² against the plan's 2,500 µm². The reference study may split the budget again and let the divider shrink.
     - divider_tap_mismatch, and two 200-seed draws at commit 6c4d9f9 (0.059 % and 0.056 %)
   * - B24 rppd without EXTBlock
     - Magic's rppd generator writes no EXTBlock (111/0), while the kit's KLayout decks find an rppd body only where PolyRes and EXTBlock overlap, and Rppd.d wants EXTBlock 0.18 µm round the poly.
     - medium
     - The divider draws one EXTBlock box over the row of bars with klayout.db, on the pSD box that Magic draws round each bar, which keeps that margin.
     - drc and lvs of the five divider cells
   * - B25 stacks match worse
     - Redrawn in range as stacks, the NMOS 1:4 mirror's σ rose from 1.18 to 1.62 %, the sensing unit's from 1.38 to 1.48 % and the reference pair's offset from 1.08 to 1.21 mV, each over 40 samples (runs at commits 7d3209e and 5610f1f). The likely cause, not simulated apart, is that the device at the source sets most of a stack's current, so a stack matches more like its bottom device than like one long device of the same area.
     - medium
     - None in the library, since a device outside the range can't be trusted either. The pair still meets its row on 200 fresh seeds (0.99 and 1.15 mV). The reference study sizes M1 and the mirrors on stacked units.
     - pair_offset, array_unit_mismatch, mirror_nmos_mismatch (open)
   * - B26 switches at the model's least width
     - The thick-oxide model's range starts at W = 0.3 µm, where the library drew thermometer switches of 0.25 µm. A fifth of the first segment's W/L at 0.3 µm needs L of 17.7 µm, two 8.9 µm devices, against 14.8 µm before. The thermometer grew from 7,836 to 8,564 µm² and the binary array from 8,272 to 8,558 µm², against 8,500 µm².
     - low
     - None in these cells, which keep their purpose. The trim study's sensing cell may size thick-oxide switches past a fifth of their segment's W/L (F9), which shortens them.
     - switched_thermometer_area and switched_binary_area, open on signoff/pending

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
     - The plan's divider falls to about 1.1 MΩ, drawn as divider_reference at 4,004 µm² (B23). The switched binary array is 8,272 µm² and the thermometer array 7,836 µm², both within the 8,500 µm² budget.
     - area, open, and the divider cells
   * - T4 tap settling
     - About 0.46 MΩ of tap into about 14 pF of array gate settles to 1 % in about 36 µs, against the 10 µs stretch row.
     - low
     - Not built yet. The start-up design counts the gate capacitance and may precharge the tap, but puts no buffer in the tap path.
     - the settle stretch row of the startup bench, not measured

Review at commit 5e4a4dc
------------------------

A review of the library at main 5e4a4dc drew 200 fresh seeds (5201 to 5400) with the project's own bench commands on the extracted netlists, which reproduced the project's figures at seeds 1 to 40 exactly, and ran the thermometer at two crossings. It also probed the generators. Misses that the project cannot mend here stand on signoff/pending under ``review:`` keys with their figures, and stay there until a fresh draw or the crossing meets them.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1 a fault hidden by failing items
     - The poly_spacing_cut fault was never counted as caught. A failing DRC item is named CELL/RULE, so while any drc item fails on purpose, as the unbuilt divider cells did, no item can go from pass to fail. With the divider cells and their rows taken out, signoff caught all 7 faults.
     - medium
     - The project keeps this rule: no item that fails on purpose is kept in a check that a fault is aimed at. Primitive cells, rows and faults of the plan not built yet stand on signoff/pending under ``library:`` keys, and each configuration lists only what is built. doc/primitives.rst names every unbuilt cell, and a test finds its pending row.
     - poly_spacing_cut caught, 7 of 7 faults in the run at commit 7d3209e; tests/test_pending.py
   * - R2 pair offset on fresh seeds
     - pair_reference at four units a side gave 1.53 mV over 200 fresh seeds against 1.28 mV, and each of the five disjoint 40-seed sets failed, though the row passed on seeds 1 to 40 at 1.10 mV. ``signoff sim signoff/primitives.toml pair_offset --samples 200 --seed 5201`` gave 1.37 mV on another draw.
     - medium
     - pair_reference grown to six units a side of 0.3/19 µm. ``signoff sim ... pair_offset --samples 200`` gave 1.05 mV with ``--seed 7`` and 1.14 mV with ``--seed 11``, and the 40 fixed seeds give 1.08 mV. The reference study re-sizes M1 and records the size it takes.
     - pair_offset
   * - R3 output mirror on fresh seeds
     - mirror_output gave 0.97 % over the 200 fresh seeds against 0.45 %.
     - high
     - None here. It is B15, already open. The reference study sizes the output mirrors for the range budget and for this row.
     - primitives:spec:mirror_output_mismatch and review:mirror_output_mismatch, open
   * - R4 thermometer step at a crossing
     - switched_thermometer at ff, 85 °C, 1.08 V makes a 3.382 % step from code 0 to 1, against 3.3 %. The step rows run at 27 °C and 1.2 V only.
     - medium
     - None in this cell, which stays as it is. The sensing cell of the trim study sizes its widths so that the steps hold at every corner. ``signoff sim signoff/primitives.toml thermometer_codes --corner ff --at temp=85 --at vdd=1.08`` at commit 7d3209e gives 3.3824 %.
     - review:switched_thermometer_step_crossing, open; sensing_cell_step_corners (W2)
   * - R5 thermometer current at a crossing
     - switched_thermometer at ss, 0 °C, 1.08 V carries 115.8 nA at code 15, against 85 to 115 nA. The current row runs at 27 °C only.
     - low
     - None in this cell. The same run with ``--corner ss --at temp=0`` gives 115.83 nA.
     - review:switched_thermometer_current_crossing, open; sensing_cell_current (W4)
   * - R6 gate search floor
     - At ff, 85 °C, 1.08 V the gate search of the thermometer bench ended at 2.65 mV, just above its floor of 0 V. A slightly faster or hotter point would have stopped the bench with no crossing.
     - medium
     - The sweep now starts at −0.3 V. At ff and 85 °C it finds −55 mV for 5 nA per square, and a second run at that gate gives 5 nA per square back.
     - test_search_reaches_below_zero_volts and test_gate_below_zero_is_found
   * - R7 thick-oxide units undocumented
     - The library accepted sg13_hv_nmos as the unit of the array, the pair, the mirror and the switched array's sense devices, and drew them clean, while the guide named only thin-oxide units there.
     - low
     - The array, the pair and the mirror take thick-oxide units, for switches and start-up devices, and the guide says so. Sweep cells of each are signed off. The switched array refuses thick-oxide sense devices, since the sensor senses in thin oxide.
     - drc and lvs of hvnmos_sweep_least, hvnmos_sweep_fingers, hvnmos_sweep_wide, pair_sweep_hvnmos_least and mirror_sweep_hvnmos; the pytest refusal case
   * - R8 refusal names the switch
     - A switched array given a sense width of 0 or −1 µm was refused with a message about its switch ("switch of segment t1 ... would be −1.000 um wide").
     - low
     - Each sense width is checked as a device before any switch is sized, and the refusal names the segment and its sense width.
     - pytest refusal cases at 0, −1 and 0.14 µm

Fourth review round
-------------------

The plan's review "Design review of the sensor plan", section "Fourth round: a concept with the library's cells", simulated the whole sensor with the library's cells and then reviewed the changed and the joined plan. None of its cases has been simulated in this project yet. Each row names the study, row or pending item that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1 spread beyond the range
     - The spread at code 15 over 5 MOS × 3 rppd corners was 2.49 against 2.25, and ss with rppd wcs needed code 31.2. A lower tap (k = 0.222) widened it to 3.08.
     - high
     - The tap stays near 0.27. The reference loop study sweeps M1's geometry. A new sensing cell may take steps up to 3.3 % if its worst step stays at or below 3.9 %.
     - the reference loop study, part one (L1): spread 2.24 to 4.10 over six schemes, not mended; ratio_error and ratio_error_mismatch_corners, open
   * - F2 mismatch beyond its share
     - σ of the ratio at tt was 0.98 % on seeds 1 to 40 and 1.46 % on seeds 41 to 120. A fresh draw of the reference pair gave 1.53 mV against 1.28 mV.
     - high
     - The loop study splits σ by group and measures the chosen point over 200 fresh seeds. The pair is mended (R2). Misses that fresh draws find stand on the pending list.
     - pair_offset, review:mirror_output_mismatch, and the loop study (part one)
   * - F3 switches carry the supply
     - With the thick-oxide switch gates at vdd the ratio moved +1.58 % at tt and +2.48 % at ss, 85 °C, over 1.08 to 1.32 V, against 0.75 %.
     - high
     - The trim study tries a gate level that does not follow vdd, thin-oxide steering pairs and wide switches, and chooses on the supply bench with both pin voltages.
     - supply_change and supply_change_compliance, open; the trim study (W1)
   * - F4 supply current at the hot corners
     - At ss and sf, 85 °C, 1.32 V, rppd bcs the supply drew 4.84 to 4.95 µA at code 31, against the 4 µA budget.
     - medium
     - A narrower array, so that Isense is near 0.1 µA at code 15.
     - supply_current, open; the loop study, part two, draws 4.12 µA at ff, code 31 (P5), and the trim study with sensing_cell 2.99 µA (W4)
   * - F5 cascodes short of headroom
     - The M4 cascode at ss, 0 °C had 0.236 V above the loop's drain node. At ff, 85 °C the iref mirror's input cascode and the sense mirror fell out of saturation at codes 15 and 31.
     - medium
     - The loop study's headroom table at ss 0 °C, ss 85 °C and ff 85 °C, 1.08 V. Three attempts left devices short, at best the isense mirror by 68 mV at ff, 85 °C, code 31 (P1).
     - the reference loop study, part two, at commit 6d3fdb3; supply_change, open
   * - F6 no start-up
     - One run of 873 settled at zero current with only a .nodeset.
     - medium
     - A start-up injector released by en, tested from a cold start at every corner.
     - tsense:spec:start, open
   * - F7 budget held on the sign-off seeds only
     - The groups' σ add to 1.55 %, and seeds 41 to 120 gave 1.46 %. At 1.5 % the range needed is 2.47, above the 3.0 % cell's 2.42 at its weakest corner.
     - high
     - The budget is measured over 200 fresh seeds for the chosen point, with the output mirrors and M1 cut until it holds.
     - the loop study's 200-seed run (L2): 1.54 % for the chosen point, not mended
   * - F8 uncascoded M4
     - Without a cascode on M4 the ratio moved +1.56 % over 1.08 to 1.32 V at ss, 0 °C.
     - high
     - M4 gets a wide-swing cascode. With the cascode biased from a diode the ratio moves at most +0.10 % over 1.08 to 1.32 V (P2).
     - supply_change, open, and the loop study, part two
   * - F9 switch-size cap
     - A thick-oxide switch at a fifth of its segment's W/L moved the segment +1.59 % at tt, 85 °C; at twice the W/L 0.17 to 0.20 %. The generator refuses ratios above 0.2.
     - medium
     - The cap is to bind thin-oxide switches only, with thick-oxide ratios up to about 2 and the all-off leakage row kept. The generator still caps every switch.
     - the generator's ratio refusals, and sensing_cell_leakage at twice the W/L (W3)
   * - F10 a 3.3 % step at ff
     - The present cell's ff steps run 10 % over nominal, and mismatch adds 0.28 %. At 3.3 % nominal that is 3.93 % against 3.9 %.
     - medium
     - A new cell without the tt-table excess, made narrower by a longer L with each segment's W·L kept, or a nominal step near 3.1 %.
     - sensing_cell_step and sensing_cell_step_corners (W2), and review:switched_thermometer_step_crossing for the present cell
   * - F11 wrong resistor extreme
     - The concept found ss with rppd wcs needing code 31.2, while the project's rows ran the low end at ss with rppd bcs.
     - medium
     - ratio_error_mismatch_corners and tcc_mismatch_corners now run at all four resistor extremes of ss and ff.
     - ratio_error_mismatch_corners and tcc_mismatch_corners in signoff/tsense.toml, open
   * - F12 narrow M1 takes the headroom
     - Narrow M1 units cut the spread to 1.64 to 1.72, but left only 0.154 to 0.199 V above the loop's drain node at ss, 0 °C, 1.08 V, against about 0.26 V that M4's cascode needs.
     - high
     - The loop study resolves spread and headroom together and shows both the spread and the supply change at ss, 0 °C. The narrow M1 of part one's point leaves M2 24 mV and M4's cascode 9 mV short at ss, 0 °C, 1.08 V (P1).
     - the loop study, part two, supply_change, open
   * - F13 switches fail the supply row
     - Every switch way but the smallest steering pair moved the ratio more than 0.75 %, and that pair passed by 0.01 points, since d itself rises 6.2 mV at ss, 85 °C.
     - high
     - Steering pairs of the least thin-oxide size with a dump node held by a copy of the cascode, and a regulated cascode on d.
     - the trim study, supply_change and supply_change_compliance, open
   * - F14 supply current at code 31
     - Every switch way drew 5.4 to 5.6 µA at ss, 85 °C, 1.32 V, code 31, above the 5 µA limit.
     - high
     - The narrower array of F4, with the supply row at codes 0 and 31 at every corner.
     - supply_current, open, and the trim study; the loop study, part two (P5)
   * - F15 loop area
     - Nine PMOS mirror devices of four 16/5 µm units take 11,037 µm² in one array, against 3,000 µm² for the loop, mirrors, cascode and start-up.
     - high
     - The σ budget follows from the range, so the output mirrors may trade matching for area. The loop study reports the area of its devices drawn with the library.
     - area, open, and the loop study, part two: 13,857 µm² in separately ringed arrays (P4)
   * - F16 two thin places
     - The joined concept reached a ratio error of 1.97 % at ff from a 3.93 % step at code 0, and left the isense mirror 9 mV short of saturation at ff, 85 °C, 1.08 V, code 31.
     - medium
     - The trim study sizes the segments so that their steps hold at every corner. The loop study gives the isense mirror its headroom.
     - ratio_error, open, sensing_cell_step_corners (W2), and the loop study, part two: the isense mirror is still 68 mV short at ff, 85 °C, code 31 (P1)
   * - F17 loop oscillates
     - Kicked with 20 nA for 200 ns at tt, the loop swung VGS1 between 0.13 and 0.75 V without end. A 10/10 µm gate capacitor on its drain node settled it.
     - high
     - A compensation capacitor, and a transient kick or the loop gain's phase margin at every corner.
     - the loop study, part two: with the 10/10 µm capacitor the loop settles at all 15 crossings within 4.7 µs, and without it rings (P3); tsense:spec:start, open
   * - F18 start-up, settling and en low
     - 88 of 90 points started. The ratio settled in up to 23.8 µs from en, and with en low the block drew 829 nA at ff, 85 °C, 1.32 V, 801 nA of it through M2.
     - medium
     - A switch that cuts M2 with en, a release that waits for vdd, and a startup bench of the en step and the supply ramp in which a simulator abort counts as a failure.
     - tsense:spec:start, open
   * - F19 the kit's corners make the narrow M1's gain
     - The kit scales the narrow-width threshold term with its corners but draws it independently in its statistics. With the term typical at ss and ff the spread is 2.46, and opposed 3.61.
     - high
     - The loop study adds cross corners with the term typical and opposed. The trim range is budgeted on the typical one, and the opposed one is reported.
     - the loop study's cross-corner table (L3): 3.73 typical and 4.78 opposed for the chosen point
   * - F20 smaller PMOS units cost headroom
     - The plan's figures come to 25,047 µm² with 16/5 µm PMOS units. Shrinking them by width raised VSG from 0.241 to 0.312 V at 0.9 µA, ff, 85 °C.
     - medium
     - Shrink by length at the same W/L, keep the cascodes small and outside the matched array.
     - area, open, and the loop study, part two: 8/5 µm mirror units raised the area to 17,518 µm² and did not close the headroom (P1, P4)
   * - F21 devices outside the models' range
     - The kit's MOS models are valid for L up to 10 µm and W up to 10 µm a finger. The library's reference cells use L of 15 to 24 µm, and M1 redrawn as six 0.15/9.5 µm units in series moved VGS1 by +14 to +22 mV.
     - medium
     - Every generator refuses a finger outside the range that the kit's model headers state, naming it, and takes series stacks. The reference cells are redrawn in range as stacks of the same W/L and gate area. On the sensing array's unit the gate for 22.5 nA per square moved from 87.9 to 108.0 mV at tt.
     - the refusal tests in tests/test_array.py, the stack sweep cells, and every row in the run at commit 5610f1f
   * - F22 settling lever
     - The tap's τ of about 0.55 µs settles in about 2.5 µs, while the isense mirror alone took 5.0 µs to settle within 1 %, and the whole block 23.8 µs.
     - low
     - Hold the output mirrors' gates at a replica bias while en is low, or precharge them, after breaking the settling down node by node.
     - the settle stretch row of the startup bench, not measured

Device characterisation
-----------------------

The device study (doc/characterisation.rst) ran once in full with ``python3 -m jerlin.characterise --out build/characterise --publish characterisation --workers 4`` at commit c8dcc41. Its table of TCC against density at tt, ss and ff below is the basis of the TCC findings, H4, M4 and the second review's case 2 among them. The figures are the TCC of one device at a fixed gate, sg13_lv_nmos at W = 10 µm and L = 10 µm, VDS = 0.3 V, 27 °C, simulated by the central difference over ±1 K and by the fitted equation 11. A sensor below ZTC loses the tap's drift on top of them. characterisation/tcc.csv holds every length, drain and corner at 0, 27 and 85 °C.

.. list-table:: Device TCC in %/K of sg13_lv_nmos, L = 10 µm, VDS = 0.3 V, 27 °C, simulated / equation 11
   :header-rows: 1

   * - Corner
     - 1 nA/sq
     - 3 nA/sq
     - 10 nA/sq
     - 22.5 nA/sq
     - 30 nA/sq
     - 65 nA/sq
     - 100 nA/sq
   * - tt
     - 4.41 / 4.55
     - 4.04 / 4.12
     - 3.62 / 3.64
     - 3.30 / 3.32
     - 3.18 / 3.21
     - 2.81 / 2.90
     - 2.57 / 2.73
   * - ss
     - 4.42 / 4.55
     - 4.05 / 4.12
     - 3.62 / 3.64
     - 3.30 / 3.32
     - 3.17 / 3.21
     - 2.80 / 2.90
     - 2.56 / 2.73
   * - ff
     - 4.41 / 4.55
     - 4.04 / 4.12
     - 3.62 / 3.64
     - 3.30 / 3.32
     - 3.18 / 3.21
     - 2.82 / 2.91
     - 2.58 / 2.74

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1 device TCC below ZTC
     - At 22.5 nA per square the device gives 3.30 %/K at tt, ss and ff. Less the 0.4 to 0.56 %/K that H4 puts on the tap's drift below ZTC, the sensor lands at 2.74 to 2.90 %/K, against the target of 2.8 %/K at tt.
     - high
     - None in the device. The loop study chooses the scheme and density on this table. With M1 at ZTC the tap does not drift, and 65 nA per square gives 2.80 to 2.82 %/K. At a fixed density the corners move the device TCC by at most 0.02 %/K, so the sensor's corner spread of TCC comes from the density and the tap at each corner.
     - tcc and tcc_mismatch, open
   * - C2 equation 11 over temperature
     - Equation 11 with constant coefficients fitted on the device misses its simulated TCC by 0.12 to 0.14 %/K RMS for NMOS and 0.18 to 0.22 %/K for PMOS over 0 to 85 °C. At 85 °C and 22.5 nA per square it gives 2.78 %/K against 3.01 %/K simulated, because its 1/T falls faster than the device's TCC.
     - medium
     - None in the device fit, which serves density planning at one temperature. The hand-over model and the temperature conversion are fitted on the sensor's ratio, as M4 and the second review's case 2 ask.
     - temperature_error, open, and handover:*
   * - C3 collapse across L
     - TCC against I·L/W of NMOS spreads up to 0.21 %/K across L of 0.5 to 10 µm, against the 0.1 %/K of the plan's concept, in 29 of 60 rows of a corner, drain and decade, with L = 0.5 µm lowest. At 1.2 V and 1 nA per square the spread across corners is 0.21 %/K, and an operating point apart from the study found a 10 µm long device at ff sending 50 pA of its 1.0 nA to the gate there. PMOS holds 0.1 %/K in every row.
     - low
     - None needed. The sense and reference units are 5 µm or longer, and from L = 1 µm the spread across all corners is at most 0.099 %/K at \|VDS\| up to 0.6 V.
     - characterisation/collapse.csv
   * - C4 ZTC of narrow units
     - The study sweeps W = 10 µm, whose ZTC at 0.6 V runs from 0.364 V (ff) to 0.424 V (ss) at L = 10 µm. The plan's M1 units are 0.15 to 0.3 µm wide, where the threshold depends on width (F19), so their ZTC is not known from it.
     - medium
     - Not done yet. A sweep of the narrow units is the next step of the study.
     - characterisation:* on signoff/pending
   * - C5 VT mismatch of narrow units
     - Over 500 samples σ VT of 0.15/9.5 µm units is 3.57 mV against the kit's 3.27 mV (+9 %, near three standard errors), and of 0.15/5 µm units +6 %. M1 sized on 3.9 mV·µm alone, as in H3, gets more VT spread than planned.
     - low
     - M1 is sized on the Monte Carlo figure, which draws W and L as well, and not on the kit's VT figure alone.
     - tcc_spread, open, and characterisation/mismatch.csv
   * - C6 sense unit in range
     - A 2.4/10 µm sense unit, the sense width at the longest valid L, gives σ I/I of 2.55 % at 22.5 nA per square, against the 2 % of H2.
     - medium
     - The redrawn sense unit keeps W·L near 39 µm² or more, for example as a series stack of in-range units.
     - library:stacks and ratio_error_mismatch, open

Reference loop study
--------------------

The reference loop study, part one ("Reference loop study" guide), simulated the whole loop with the library's cells at the kit's 15 crossings, the narrow-width cross corners and 40 seeds for six schemes, with ``make reference-study`` at commit ef255b4. Its rows answer H1, H3, H4, the second review's case 1, F1, F7 and F19.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1 spread beyond the range
     - At code 15 the ratio spreads 2.90 (``narrow``), 3.10 (``plan``), 4.10 (``wide``), 3.51 (``below``), 2.24 (``least``) and 2.36 (``narrow_tap14``) over the kit's crossings. With mismatch at the typical cross corner the range needed is 3.6 to 4.1, against 2.34. The two schemes nearest the budget lose TCC, 2.57 and 2.47 %/K at their worst corners.
     - high
     - None found. Six schemes are the recorded attempts. The chosen point is ``narrow``, the least spread that keeps the TCC targets. A trim with more range, or a loop in which the tap follows the sense threshold more closely, is what is left.
     - ratio_error, ratio_error_mismatch and ratio_error_mismatch_corners, open with these figures
   * - L2 σ over fresh seeds
     - σ of the ratio at tt is 1.68 % on seeds 1 to 40 and 1.54 % on 200 fresh seeds for ``narrow``, over the plan's 1 %. The output mirrors give 1.06 %.
     - high
     - The output mirror of 9/11.2 µm units (two 9/5.6 µm devices in series) meets its own row at 0.41 % over 40 seeds, where the present cell gives 1.05 %. It is not yet the library's ``mirror_output``, whose row stays open.
     - mirror_output_mismatch, open; the study's mirror sizing table
   * - L3 cross corners
     - With the narrow-width term typical at ss and ff the chosen point's spread is 3.73, and opposed 4.78. Over all schemes the typical cross corner gives 3.29 to 3.78, so M1's width buys little once the term is typical, as F19 found.
     - high
     - None. The budget is held on the typical cross corner and is missed (L1).
     - the study's scheme table

Reference loop study, part two
------------------------------

Part two of the reference loop study ("Reference loop study" guide, section "Part two: the loop in its headroom") ran three attempts on the chosen point with ``python3 -m jerlin.study.fit -j 7`` at commit 6d3fdb3. Its rows answer F4, F5, F8, F12, F14, F15, F16, F17 and F20.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1 headroom at 1.08 V
     - In every attempt some devices fall out of saturation at 1.08 V. At best the isense mirror is 68 mV short at ff, 85 °C, rppd wcs, code 31, the iref mirror's input cascode 28 mV at ff, 85 °C, and M2 24 mV and M4's cascode 9 mV at ss, rppd bcs, 0 °C. 25 of 306 device points are short.
     - high
     - None found in three attempts: a diode bias, a follower bias from each mirror's input with a longer gain stage, and twice the mirror W/L with a wider M2. The narrow M1's VGS1 of up to 0.58 V leaves too little above the drain node, as F12 expected. The sensor step carries the case.
     - supply_change and supply_change_compliance, open; the three attempts
   * - P2 supply change
     - The ratio must move at most 0.75 % from 1.08 to 1.32 V.
     - none
     - Met in every attempt, at most +0.10 % in the first, with the switch gates held at 1.2 V and the regulated cascode on d.
     - supply_change, open until the sensor is built
   * - P3 stability
     - Without its compensation capacitor the loop rings after the kick at tt, as F17 found.
     - high
     - The 10/10 µm gate capacitor on the drain node settles every crossing within 4.7 µs.
     - the study's kick at 15 crossings
   * - P4 area of the loop
     - The loop's devices, drawn with the library as separately ringed arrays, take 13,857 µm² in the first attempt, against 3,000 µm² that the plan gives the loop, mirrors, cascode and start-up. The output mirror that meets its own row (L2) would add more.
     - high
     - None yet. The plan's layout puts the PMOS devices in one array and the NMOS loop devices in another, which drops most of the rings. The sensor layout is not drawn yet.
     - tsense:spec:area, open
   * - P5 supply current
     - At 85 °C, 1.32 V, rppd bcs the loop draws 4.12 µA at ff, code 31, and 3.99 µA at sf, against the plan's 4 µA budget and the specification's 5 µA.
     - medium
     - None in the loop. The trim study's narrower sensing cell lowers Isense (F4, F14).
     - supply_current, open; sensing_cell_current and the trim study (W4)

Trim study
----------

The trim study ("Trim study" guide) ran three ways to switch the sensing cell's segments on the loop of the reference study's part two, with ``python3 -m jerlin.study.trim -j 7`` at commit 72f0aee, and ``sensing_cell`` went through signoff in the run at the same commit. Its rows answer F3, F4, F9, F10, F13, F14 and F16.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1 switches carry the supply
     - The concept moved the ratio +1.58 % at tt and +2.48 % at ss, 85 °C, over 1.08 to 1.32 V, with thick-oxide switches at a fifth of their W/L and gates at vdd.
     - high
     - With the regulated cascode on d, thick-oxide series switches of twice their segment's W/L move the ratio +0.17 % at worst over five corners, three temperatures and both pin ends. Steering pairs give +0.41 % and a fixed 1.0 V gate level +0.10 %. The study chooses the wide switches.
     - the trim study's tables; supply_change and supply_change_compliance, open until the sensor is built
   * - W2 steps at corners
     - The present cell's widths follow a table made at tt, and its first step reached 3.31 % at ff and 3.38 % at ff, 85 °C, 1.08 V.
     - medium
     - sensing_cell takes steps of 3.1 %, so the same table error leaves its worst step at 3.53 % at ff, 85 °C, 1.08 V, and 3.32 % over 40 samples, inside 3.9 %.
     - sensing_cell_step, sensing_cell_step_corners and sensing_cell_step_least
   * - W3 switch-size cap
     - The generator capped every switch at a fifth of its segment's W/L, which a thick-oxide switch does not need.
     - medium
     - The cap binds thin oxide only. Thick-oxide switches take up to twice the W/L. sensing_cell's switches at twice leak 1.23 % of the first segment at ff, 85 °C.
     - the generator's refusal tests, sensing_cell_leakage
   * - W4 sense current
     - At the loop's density the present array carries about 0.16 µA at code 15 at tt, and the loop draws up to 4.12 µA at ff, 85 °C, 1.32 V, code 31.
     - high
     - sensing_cell is scaled to W × 0.8 and L / 0.75 and carries 94 to 113 nA at code 15 over the corners at the loop's density. With it the loop draws at most 2.99 µA at ss and sf, 85 °C, 1.32 V, rppd bcs, code 31.
     - sensing_cell_current, the trim study's currents; supply_current, open
   * - W5 range short of the spread
     - The chosen loop needs a range of 4.12 at the typical cross corner with mismatch (L1), and sensing_cell reaches 2.51 at ss.
     - high
     - None. A 5-bit thermometer whose steps stay at or below 3.9 % reaches about 3.2 at most.
     - sensing_cell_range, open on signoff/pending

Review at commit 884a270
------------------------

A review of main at 884a270 probed the generators with 135 bad inputs, tried Magic's device at narrow width and long L, and drew 200 fresh seeds (5401 to 5600) of the extracted primitives. The repair that followed mended the library and listed the misses.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1 bad inputs accepted
     - Eight of 135 bad inputs were not refused with a message naming the cause: a kind or switch kind given as a list, a divider tap or switched segment named like a net the generator makes, ``thermometer="no"``, segments given as a dict, a tap count of 2.0, a decoder on the kit nokit or named as its own device cell, and a segment named ``m_base``.
     - medium
     - Each is refused before any file is written. Every generator shares one rule for names, so a port or segment may not take a net or cell name that the generator makes itself. Flags must be bools and counts whole numbers, and every check asks the kit first.
     - the ten cases of the review in tests/test_inputs.py
   * - V2 narrow units at long L
     - The library refused W below 0.25 µm above L = 0.29 µm, while the reference loop study's scheme ``least`` needs M1 units of 0.15 µm at long L.
     - high
     - Magic's gate contact covers 60 % of the gate below W = 0.25 µm, and L of 0.30 to 0.39 µm is refused there naming M1.b (B11). The sensor's M1 of 0.15/9.2 µm units is drawn in ``group_loop_nmos``.
     - drc and lvs of the narrow sweep cells and of group_loop_nmos in signoff/primitives.toml at commit 2f0d36a, pytest limit cases
   * - V3 misses on fresh seeds and crossings
     - switched_thermometer's largest step reached 3.362 % on seed 5486 and 3.381 % at ff, 85 °C, 1.32 V, against 3.3 %. sensing_cell carried 115.45 nA at code 15 at ss, 0 °C, 1.08 V, against 85 to 115 nA.
     - low
     - None in those cells. The sensor uses sensing_cell_2x10, whose worst step is 3.53 % against 3.9 % at every corner, temperature and supply. The misses stay listed.
     - review:switched_thermometer_step_fresh, review:switched_thermometer_step_crossing_high and review:sensing_cell_current_crossing on signoff/pending
   * - V4 divider TC against its row
     - The divider bench divided by R at its own temperature, while the row reads R(27 °C).
     - low
     - The bench divides by R at 27 °C at any bench temperature. The TC agrees with a hand figure from the kit's rppd model at 0 and 85 °C.
     - tests/test_divider.py, the TC and hand cases
   * - V5 the sensing cell's range row
     - The row's limit of 4.12 did not say where it came from, and the trim budget had moved.
     - low
     - The pending row gives 4.12 = 3.73 × (1 + 3 × 0.0168)/(1 − 3 × 0.0168) from the loop study and says that the trim budget moved to the kit's crossings with 3σ of local mismatch (G3).
     - primitives:spec:sensing_cell_range on signoff/pending

Sensor schematic
----------------

The sensor's first schematic follows the plan's amplifier loop (G11). Its figures come from ``signoff run signoff/tsense.toml --only spec`` at commit 3c53465, the point bench at commit 3c21c83 and the kick bench at commit e192e59, all on the schematic netlist, as the guide "tsense, the temperature sensor" gives them.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1 in-range sense stacks widen the spread
     - The loop study's chosen point spread 2.90 over the 15 kit crossings, mostly from sense devices of 7.5 µm.
     - high
     - Sense devices of two 10 µm in series and M1 of ten strings of four 0.15/9.2 µm units. The spread at code 15 is 1.87 and the TCC 2.73 to 2.99 %/K over the 15 crossings, against the plan's 1.76 and 2.71 to 2.94 %/K.
     - the point bench at all 15 crossings
   * - G5 follower loses M1's drain
     - A PMOS follower left M1's drain 45 mV above ground at fs, rppd wcs, 0 °C.
     - high
     - No follower. The amplifier loop keeps every one of 23 watched devices saturated at all 15 crossings, 0 and 85 °C, 1.08 V, codes 0 and 31, by 9.2 mV at least.
     - headroom, met on the schematic, open until the layout
   * - G6 area does not close
     - The drawn cells left 8,857 µm² for the loop, mirrors, start-up and routing, and the loop's devices took 13,857 µm² in separate arrays.
     - high
     - The loop's NMOS in one group, the PMOS sources, the isense mirror with the amplifier's load, and the cascodes each in one group, 8,044 µm² in all. With the sensing array, divider and decoder the cells take 19,072 µm², which leaves 928 µm² for loose devices, rings and routing. It does not close yet.
     - tsense:spec:area on signoff/pending with the estimate
   * - G8 M1 stack cannot be drawn
     - Four 9.5 µm devices in series do not fit between the array's tap strips.
     - medium
     - Four 0.15/9.2 µm devices in series, drawn clean in group_loop_nmos. VGS1 at 27 °C, code 15 runs from 288 mV (ff, rppd wcs) to 539 mV (ss, rppd bcs).
     - drc and lvs of group_loop_nmos, the point bench
   * - G9 supply current at code 15 hides the worst case
     - The supply current at code 31 was 1.6 times that at code 15.
     - medium
     - The supply bench runs codes 0, 15 and 31 at every corner and 0, 27 and 85 °C. The worst is 3.46 µA at ss, rppd bcs, 85 °C, 1.32 V, code 31. The calibrated code joins with the trim search.
     - supply_current, met on the schematic
   * - G10 follower leaves M1 too little drain voltage
     - The follower loop's drain-side device ran 88 mV short and had a second DC state near 11 µA.
     - high
     - The follower loop is dropped for the amplifier loop.
     - headroom
   * - G11 amplifier loop, its offset and the isense mirror
     - The plan's amplifier loop had its isense mirror 56 mV short at ff, 85 °C, code 31, and its mirror's cascode bias 78 mV short at ss, 85 °C.
     - high
     - The isense mirror is eight 0.5/10 µm units a side with 10/1 µm cascodes biased from a copy of an eighth of Isense through an NMOS mirror into a PMOS diode. The mirror's input keeps 24 mV at least and its input cascode 14.2 mV (ff, 85 °C, code 0). Injectors pull both the PMOS gates and their cascode gates low at start-up.
     - headroom; start, open until the startup bench
   * - G12 supply current against its budget
     - A full copy of Isense for the cascode bias took the supply to 5.61 µA.
     - high
     - A copy of an eighth of Isense. The worst supply current is 3.46 µA, inside the plan's 4 µA budget at every corner and code.
     - supply_current
   * - G13 a diode stack read as a saturating device
     - M1's drain-end device read −12.2 mV at ff, rppd wcs, 85 °C.
     - medium
     - The op bench judges M1 as one string, its whole VDS against the ``vdss`` of its device at the source. The guide says so.
     - headroom's device list in the op bench
   * - G14 amplifier offset takes the σ budget
     - The 40/2 µm pair with a 2/5 µm load gave σ of the ratio of 1.00 % over 40 seeds.
     - medium
     - The pair is 40/2 µm a side and the load four 0.5/10 µm units a side, 20 µm² a side against the 2/5 µm load's 10 µm². No Monte Carlo of the sensor has been run yet, so the offset's share is not measured.
     - ratio_error_mismatch and tcc_spread, open until the trim and temperature benches
   * - G16 the loop takes 1.7 times its area
     - The loop's devices drawn with the library took 15,401 µm² against 8,857 µm².
     - high
     - Device groups that share one ring a group with short end dummies bring the loop's cells to 8,044 µm². The loose devices, rings and routing are not drawn, and the divider's bars are not narrowed yet.
     - tsense:spec:area on signoff/pending
   * - G18 regulated cascode lightly damped when cold
     - A kick into the cascode's gate swung the ratio five times before settling in 11.7 µs at ff, 0 °C, 1.32 V.
     - low
     - A 10/10 µm gate capacitor on the cascode's gate. The kick now leaves the 1 % band once, by at most 2.68 %, and settles within 1 µs at all 60 points.
     - the kick bench at 15 crossings, 0 and 85 °C, 1.08 and 1.32 V
   * - S1 operating point from a short transient
     - ngspice fell back on its transient operating point at 4 of 1,410 points of the supply bench. With the kit's default of 10 µs it stopped before the tap and the cascode settled, 14 mV off the closed loop with Isense 13 % low, and another such point was refused as open.
     - medium
     - The benches run the transient for 200 µs, and every point is refused when the loop is open or a current is not positive. The four points then agreed with the loop.
     - the op and supply benches, tests of the loop check just inside and past 10 mV
   * - S2 dummies on the amplifier's tail
     - The pair primitive ties its dummies to the common source, and fourteen dummies on the amplifier's tail stopped ngspice's operating point from converging.
     - low
     - The amplifier's pair is a device group with its dummies on vss.
     - group_amplifier's drc and lvs
   * - S3 the amplifier's kick overshoots
     - A kick into the amplifier's output goes +5.3 %, −6.7 %, +1.07 % at ff, 0 °C, 1.32 V, a damping ratio near 0.5, and the third excursion leaves the 1 % band by at most 0.1 % at 0 °C.
     - low
     - None yet. It settles within 7.7 µs at every point. A larger capacitor on pg is the lever, at the cost of the start-up time.
     - the kick bench; settle and start, open until the startup bench
   * - S4 the detector's pull-up
     - The detector's pull-up, four 0.15/10 µm PMOS in series gated by en, draws about 0.14 µA with en high at tt.
     - low
     - None. It is inside the supply budget, and en low switches it off.
     - supply_current

Start-up bench
--------------

The start-up bench ran at all 15 crossings, 0 and 85 °C, 1.08 and 1.32 V with ``signoff sim signoff/tsense.toml startup --schematic`` at commit 1ab7502, as the guide "tsense, the temperature sensor", section "Start-up and enable", gives it. The plan's section "The whole sensor on paper" records three cases of a held-out concept, and each is held against the project's circuit here.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G15 transient against operating point
     - A held-out transient settled at Isense 171.67 nA where the operating point gave 169.75 nA at tt, 27 °C, code 15.
     - low
     - The cause is the trapezoidal rule. It left the settled sensor flipping between two states on alternate time steps, 25 % apart in Isense at tt, 0 °C, 1.08 V. By Gear's method the transient's final ratio lies within 0.0004 % of the operating point at all 60 points.
     - the startup bench's final_vs_op_pct, and its test at tt against the operating point
   * - Concept case, oscillation without a capacitor
     - The concept's loop oscillated after a kick without its compensation capacitor.
     - medium
     - The loop has 10/10 µm gate capacitors on pg and on VGS1, and one on the regulated cascode's gate (G18). Kicks into pg settle within 7.7 µs at all 60 points, with the overshoot of S3.
     - the kick bench
   * - Concept case, injectors released by a detector
     - The concept needed injectors on the PMOS gates, released by a detector on VGS1, to leave its zero-current state.
     - high
     - The enable block has them on pg and on the PMOS cascodes' gate, with the detector's pull-up gated by en. The sensor starts from en rising and from a 10 µs supply ramp at all 60 points, and settles in 9.6 to 34.3 µs.
     - start, met on the schematic; settle, stretch, missed
   * - Concept case, leakage with en low
     - The concept's M2 leakage set the current with en low.
     - low
     - En low pulls the loop's gates to their off rails and turns off the sensing array's base switch and the detector's pull-up. The supply current with en low is 60.9 nA at ff, 85 °C, 1.32 V, against the own row's 100 nA.
     - off_current, met on the schematic
   * - S5 starts that aborted
     - With ngspice's default tolerances en rising aborted with a time step too small at VGS1 at three points, which the bench counts as no start.
     - low
     - The transients run at a current tolerance of 10 fA and a relative tolerance of 1e-4, and all 60 points start. A run that aborts still counts as no start.
     - the startup bench
   * - S6 slow settling
     - Settling from en rising takes up to 34.3 µs against the stretch row's 10 µs.
     - low
     - None yet. The loop's gate capacitors and the divider's RC into the sensing array's gates set it. The plan keeps the tap free of a buffer.
     - settle, stretch
   * - S10 en level
     - A fixed en below vdd turns on the pull-ups of pg and the cascodes' gate at ff, 85 °C, so supply_change fails.
     - medium
     - No circuit change. The pins table asks for en from vdd.
     - the pins table

Trim bench
----------

The trim bench ran at all 15 crossings with 40 samples at each with ``signoff sim signoff/tsense.toml trim --schematic`` at commit 8e5224a, on 200 fresh seeds at tt with ``--samples 200 --seed 7`` at commit 8b797a6, and with the narrow-width term at 3σ either side at each crossing at commit cc3efa6, as the guide "tsense, the temperature sensor", section "Trim search", gives it.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G3 no in-range M1 meets the cross-corner budget
     - With the narrow-width term typical at ss and ff every scheme spread 3.0 to 3.8, beyond the range.
     - high
     - The trim is budgeted on the 15 kit crossings with 3σ of local mismatch. The sensor spreads 1.87 there, and with σ of 1.93 % needs a range of 2.10 against the sensing array's 2.51 to 2.64. Every crossing and sample trims inside ±2 %. With the narrow-width term at 3σ the root-sum-square need is 2.27, also covered, but the term stacked against the corner's direction at ss and ff runs out of codes (G17).
     - ratio_error, ratio_error_mismatch, ratio_error_mismatch_corners; sensing_cell_2x10_range; calibration:* on signoff/pending for the margin run
   * - G4 the kit's global statistics against its corners
     - mos_tt_stat draws dphibo and dphibl apart, which spreads a long NMOS three times wider than the kit's corners.
     - medium
     - None in the design. The project uses the kit's corners with local mismatch and does not run mos_tt_stat.
     - no row, as the plan's review says
   * - G7 the trim budget written two ways
     - The plan kept two budgets for the trim.
     - medium
     - The project's rows and the range row of the sensing array follow the one budget of G3.
     - sensing_cell_2x10_range and its comment
   * - G14 the amplifier's offset in the σ budget
     - The amplifier's offset gave σ of the ratio of 1.00 % in the plan's concept.
     - medium
     - Every mismatch sample of the trim bench draws the amplifier's mismatch with every other device's. σ of the untrimmed ratio is 1.93 % over 200 fresh seeds, inside what the range covers. Its split by group is not run.
     - ratio_error_mismatch, met on the schematic
   * - G17 no margin for the narrow-width term
     - The concept's σ of 1.74 % left a range need of 2.55 with the narrow-width term, beyond a cell of 3.1 % steps.
     - medium
     - Not settled. Moving sg13g2_lv_nmos_dphibw by 3σ about each crossing, the need by root-sum-square with the spread and mismatch is 2.27 against the cell's 2.51. Six of 30 cases, the term 3σ low at ss or 3σ high at ff, fall beyond code 31 or code 0 with ratio errors up to 9.9 %. A cell of 3.3 % steps (1.033\ :sup:`31` = 2.74) would not reach the stacked spread of 3.12 either, so the steps stay at 3.1 % and the case stays open.
     - the margin run at commit cc3efa6; calibration:* on signoff/pending
   * - S7 32 operating points per run
     - The trim rows take 375 runs. At 32 operating points each, about 40 s a run, they did not fit the CI's hour.
     - medium
     - Two operating points and the current of every sense device give the ratio at every code within 1e-4 of an operating point of its own. A separate bench of 32 points agreed within 1e-6 at tt, ss and ff.
     - the trim bench's test against operating points at five codes
   * - S8 ngspice's transient operating point
     - Where gmin and source stepping fail, ngspice settles the circuit by a transient. By the trapezoidal rule it left Iref 19 % low with the loop closed at tt, 27 °C, 1.08 V, code 0.
     - high
     - Every bench's fallback transient runs 200 µs by Gear's method, which lands within 2e-6 of gmin stepping there. One fresh seed whose operating point failed outright then passed.
     - the benches' OP_METHOD; the fresh draw of 200 seeds
   * - S9 doubled-LSB fault
     - The fault of a doubled first segment (T2) had no patch until the trim bench existed.
     - medium
     - The fault doubles W of t1's devices in the sensor's netlist. At tt its ratio error is 3.42 %.
     - the fault trim_lsb_doubled, aimed at ratio_error_mismatch
