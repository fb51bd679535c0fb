Reference loop study
====================

This study picks the reference scheme on which the sensor is built. It simulates the whole reference loop and sense path at transistor level with the library's cells, over the kit's corners, the narrow-width cross corners and mismatch, and holds each scheme against the plan's trim budget. Part one covers the spread of the ratio, the trim codes, the TCC and the mismatch. Part two puts devices in place of the ideal biases and holds the chosen loop against the sensor's headroom at 1.08 V, the supply row, a kick, the supply current and the area.

The loop
--------

The reference branch sets VGS1 on M1 and Iref = VGS1/R through the divider. M2 follows the loop's drain node, drives the divider from its source and takes its current from M3, the diode of the iref output mirror. M4 copies that current into M1's drain through its cascode. The divider's tap drives the gate of the sensing array, whose drain d is held at 0.25 V, and a second output mirror copies the sense current to the isense pin.

============================ ================================================================= ==========================
Part                         Drawn as                                                          Mismatch group
============================ ================================================================= ==========================
M1                           strings of one series stack each, the scheme's unit (below)       ``m1``
M2, the follower             sg13_lv_nmos 60/1 µm, six fingers of 10 µm                        ``loop``
divider                      ``divider_reference``, tap after 12 of 44 bars (k = 0.2727)       ``divider``
M3 and the iref mirror       ``mirror_output``, its input diode is M3                          ``mirrors``
M4 and its cascode           four 4/5 µm sg13_lv_pmos and four more as cascode                 ``loop``
sensing array                ``switched_thermometer``, schematic, its switch gates at 1.2 V    ``array``
NMOS cascode on d            sg13_lv_nmos 10/5 µm                                              ``loop``
isense mirror                ``mirror_output``                                                 ``mirrors``
============================ ================================================================= ==========================

Every device is inside its model's valid range, as the library draws it. Three elements of the decks are ideal, and part two replaces them with devices. Each PMOS cascode gate sits 0.25 V below its mirror's input by a behavioural source, as the mirror bench biases it. An ideal amplifier of gain 1000 drives the NMOS cascode's gate so that d stays at 0.25 V, which stands in for the regulated cascode of the plan. The loop starts from a .nodeset, not from an injector, and a run that settles with Iref below half of VGS1/R stops the study as a failed start. The pins are held at 0.5 V and vdd at 1.2 V.

The ratio is I(isense)/I(iref). Each corner run steps all 32 codes at 27 °C and then holds code 15 at 26 and 28 °C.

Schemes
~~~~~~~

Each scheme changes M1, and two of them move the divider's tap. When the study ran, the library drew no M1 unit narrower than 0.25 µm longer than 0.29 µm (M1.b inside Magic's device), so the least-width scheme stacks short 0.15 µm devices. The library now draws such units from L = 0.40 µm with a short gate contact, as the "Unit-device array" section of the primitive guide describes.

================= ===================================== ============ =========================================
Scheme            M1                                    Tap          Aim
================= ===================================== ============ =========================================
``narrow``        5 strings of 4 × 0.25/9.5 µm          12 of 44     least width at long L, near ZTC
``plan``          4 strings of 4 × 0.3/9.5 µm           12 of 44     the plan's four strings of two 0.3/19 µm
``wide``          1 string of 3 × 1/9.5 µm              12 of 44     a wide M1 near ZTC
``below``         1 string of 2 × 1/9.5 µm              15 of 44     M1 below ZTC, a higher tap
``least``         4 strings of 16 × 0.15/0.29 µm        12 of 44     least width, the narrow-width term largest
``narrow_tap14``  as ``narrow``                         14 of 44     a denser sensing array
================= ===================================== ============ =========================================

Corners and figures
~~~~~~~~~~~~~~~~~~~

The kit's corners are the 15 crossings of tt, ss, ff, sf and fs with rppd typical, bcs and wcs. The cross corners set the narrow-width threshold term of sg13_lv_nmos (``sg13g2_lv_nmos_dphibw``) apart from the other terms at ss and ff, at each rppd corner. At the typical cross corner it keeps its tt value, and at the opposed one it takes the other extreme's value. The study reads the values from the kit's corner library.

================================ =====================================================================================
Figure                           How it is made
================================ =====================================================================================
spread                           greatest over least ratio at code 15 over a set of corners
target ratio                     the middle, on a log scale, of what every kit corner reaches from code 1 to code 30
code for the target              ln-linear between codes, and past the ends along the end steps, so 31.9 means short
TCC, ±1 K                        central difference of ln(ratio) at code 15 over 26 and 28 °C
TCC, equation 11                 the sense devices' TCC at their density by the device study's fit of sg13_lv_nmos at L = 10 µm and VDS = 0.3 V, the nearest the study swept. It leaves out the tap's drift and Iref's coefficient, which the ±1 K figure holds
σ of the ratio                   σ/mean at code 15 at tt over seeds 1 to 40, with every group's mismatch on, then with one group's at a time
range needed                     spread at the typical cross corner × (1 + 3σ)/(1 − 3σ)
range, a code spare              the thermometer's own ratio of code 30 to code 1, the least over the corners
================================ =====================================================================================

The plan budgets the trim on the typical cross corner (finding F19 of "Design review of the sensor plan"). A scheme fits when the range needed is at most the range with a code to spare, while its TCC stays at or above 2.8 %/K at tt and 2.6 %/K at the worst corner.

Running the study
-----------------

You run the schemes, then the chosen point, then the report::

    python3 -m jerlin.study.reference -j 6
    python3 -m jerlin.study.reference --point narrow -j 6
    python3 -m jerlin.study.fit -j 6
    python3 -m jerlin.study.report

The first writes build/reference_study/results.json, the second adds point.json with the chosen point's fresh draw, its output mirror sizing and its ratio from 0 to 85 °C, and the third writes the tables, plots and data file in study/reference/. Each worker runs its decks in a folder of its own under build/reference_study/runs/, each ngspice run has one thread, and progress prints every ten runs. The first deck that fails, prints a value the parser can't read or starts at zero current stops the study with its name. ``--reduced`` runs tt and ss with no mismatch. The pytest case ``test_reduced_run_matches_the_hand_reference_current`` runs the plan's scheme at tt and ss and holds Iref against VGS1/R with R from the divider's bars by hand, within 2 %.

Results
-------

All figures below are from ``make reference-study`` at commit ef255b4: the two study commands on 7 workers, then the report. The tables are generated, and their first line names the run.

.. include:: ../study/reference/tables.rst

.. image:: ../study/reference/spread_tcc.png

The plot shows each scheme's spread against its worst-corner TCC for the kit's corners and for both cross corners, with the spread budget of 2.25 and the TCC target of 2.6 %/K.

.. image:: ../study/reference/ratio_temperature.png

The second plot shows the chosen point's ratio from 0 to 85 °C at the five MOS corners with rppd typical, each at its own trim code. Codes 0 at ff and 31 at ss are the ends of the range, and those two corners would need −1.5 and 31.9.

What the study finds
--------------------

No scheme fits the trim budget. The range needed at the typical cross corner is 3.6 to 4.1, against 2.34 with a code to spare at each end, and even the kit's corners alone need more than the range. The failing cases of the plan's review come out as follows.

============================================ ================================== ===============================================
Case                                         Concept                            This study, run at ef255b4
============================================ ================================== ===============================================
spread at code 15, 15 kit crossings          2.49, ss rppd wcs needs code 31.2  2.90 (``narrow``) to 4.10 (``wide``), 2.24 (``least``) at a worst TCC of 2.57 %/K; ``narrow`` needs −1.8 at ff rppd bcs and 33.1 at ss rppd wcs
a lower or higher tap                        k = 0.222 widened the spread        k = 14/44 cut ``narrow``'s spread to 2.36, and its worst TCC to 2.47 %/K
σ of the ratio at tt                         1.46 % on seeds 41 to 120           1.68 % on seeds 1 to 40 and 1.54 % on 200 fresh seeds for ``narrow``
σ by group                                   mirrors 1.03, M1 0.72, loop 0.70    mirrors 1.06, M1 0.73, loop 0.67, array 0.41, divider 0.21 %
narrow-width cross corners                   2.46 typical, 3.61 opposed          3.73 typical, 4.78 opposed for ``narrow``; 3.29 to 3.78 typical over all schemes
============================================ ================================== ===============================================

The spread comes from how far the tap follows the sense devices' threshold. Between ss and ff the narrow M1 moves VGS1 by 171 mV, so the tap moves by 47 mV, and the ratio at code 15 still falls 2.8 times from ff to ss, so the sense threshold moves by more than the tap. Iref = VGS1/R rises with VGS1 at the slow corner too, which widens the spread further. A narrower M1, a higher tap or M1 below ZTC closes the spread only by giving up TCC, as the plot shows. The study has six recorded attempts, one for each scheme, and none reaches both the spread budget and the TCC targets. The ratio-error rows of the specification therefore stay open with these figures.

The chosen point
~~~~~~~~~~~~~~~~

The study chooses ``narrow``, the scheme with the least spread among those that keep the TCC at or above 2.8 %/K at tt (3.01) and 2.6 %/K at the worst corner (2.77 at ff with rppd bcs). study/reference/point.json holds its sizes, k, R, Iref, sense density and target ratio for part two and the sensor step. The generator ``python3 -m jerlin.study.report`` writes it, and its last field names the run.

=============================== ================================================
Quantity                        ``narrow`` at tt, 27 °C
=============================== ================================================
M1                              5 strings of four 0.25/9.5 µm devices in series
divider                         ``divider_reference``, k = 12/44, 1.09 MΩ
VGS1, Iref                      470.9 mV, 432 nA
Isense at code 15               157 nA at 40.7 nA per square
target ratio                    0.3577
TCC, 3σ over 200 fresh seeds    0.025 %/K about a mean of 3.00 %/K
=============================== ================================================

The output mirrors take most of σ. The present ``mirror_output`` (four 4/5 µm units a side, 80 µm² of gate) gives 1.05 % on its own and misses its row of 0.45 %. Grown by area at the same W/L, 9/11.2 µm units (two 9/5.6 µm devices in series, 403 µm² a side) give 0.41 % and meet it, while 8/10 µm units give 0.46 %. With that mirror the ratio's σ would come to about 1.4 % by root-sum-square of the groups, which is not simulated. Since the spread, not the mismatch, breaks the budget, the sensor needs the 9/11.2 µm mirror for the mirror's own row only.

What was not run
~~~~~~~~~~~~~~~~

The decks use the three ideal elements named above, and part two replaces them. Start-up uses a .nodeset, and no run settled at zero current. The σ of the ratio with the larger mirror is a root-sum-square estimate. The 200 fresh seeds ran for ``narrow`` only. Equation 11 uses the device study's fit at L = 10 µm and VDS = 0.3 V, while the sense devices are two 7.5 µm devices in series at 0.25 V, and it leaves out the tap's drift and Iref's coefficient.

Part two: the loop in its headroom
----------------------------------

Part two takes the chosen point and replaces the three ideal elements of part one with devices. Each attempt keeps M1, the divider, the sensing array and the output mirrors of the chosen point, and adds a 10/10 µm NMOS gate capacitor on the loop's drain node (finding F17 of "Design review of the sensor plan"). M1's strings are drawn at four 0.25/9.2 µm devices, because four 9.5 µm devices don't fit between the tap strips of the library's array (LU.b allows 9.22 µm at four gates).

============================ ===================================================================================
Part                         Drawn as
============================ ===================================================================================
PMOS cascode gates (first)   a PMOS diode of three 1/7.7 µm devices in series, fed by a replica M1 string, for M4's cascode and both mirrors
PMOS cascode gates (second)  for each mirror, an NMOS follower of 1/4 µm from the mirror's input, fed by a replica M1 string, so each cascode gate follows its own mirror
regulated NMOS cascode       a gain stage on d (0.3/20 µm in the first, 0.25/36.8 µm after) loaded by a 0.75/5 µm PMOS copy of M3, driving the 10/5 µm cascode's gate
output mirrors (third)       units of 8/5 µm, twice the W/L, for less VSG, and M2 of 100/1 µm
============================ ===================================================================================

``python3 -m jerlin.study.fit`` runs each attempt at these points, and draws its devices with the library for the area.

========================== ====================================================================================
Figure                     Points
========================== ====================================================================================
headroom                   every device that must saturate, its VDS less PSP's vdss, at 1.08 V at ss 0 °C, ss 85 °C and ff 85 °C, codes 0 and 31, each rppd corner
supply change              ratio at code 15 from 1.08 to 1.32 V at 0, 27 and 85 °C at tt, ss and ff
stability                  20 nA for 200 ns into the loop's drain node at tt, 27 °C, 1.2 V, every one of the 15 crossings; settling to 1 % of the kick's peak on VGS1, and ringing where the last tenth of 40 µs still swings more than that
supply current             ss, sf and ff at 85 °C, 1.32 V, rppd bcs, codes 0, 15 and 31
area                       the 20 PMOS mirror units (M3, M4, iref out, isense in and out) in one array, their 20 cascodes in another, each other device in an array of its own, each with the library's dummies and rings
========================== ====================================================================================

The tables below are from ``python3 -m jerlin.study.fit -j 7`` at commit 6d3fdb3, and the report names its run in their first line.

.. include:: ../study/reference/part_two.rst

What part two finds
~~~~~~~~~~~~~~~~~~~

The loop is stable and holds the supply row, but no attempt keeps every device saturated at 1.08 V, so the three attempts stand as the record with their best figures.

================================== ======================== =============================================================
Case                               Limit or budget          Best of the three attempts, ``first`` unless named
================================== ======================== =============================================================
least headroom margin              ≥ 0 V for every device   −68 mV, the isense mirror at ff, 85 °C, rppd wcs, code 31, where Isense peaks; 25 of 18 × 17 points short
M2 and M4's cascode at ss, 0 °C    ≥ 0 V                    −24 mV (M2) and −9 mV (M4's cascode) at rppd bcs, 1.08 V
iref mirror's input cascode        ≥ 0 V                    −28 mV at ff, 85 °C; the follower bias of the second and third attempts does not cure it
ratio change, 1.08 to 1.32 V       ≤ 0.75 %                 +0.10 % at ff, 85 °C, and at most +0.24 % in the other attempts
stability                          no ringing               settles at all 15 crossings within 4.7 µs, peak 2.4 mV on VGS1
supply current, 85 °C, 1.32 V      ≤ 5 µA (budget 4 µA)     4.12 µA at ff, code 31, and 3.99 µA at sf
area of the loop's devices         3,000 µm² in the plan    13,857 µm², mostly the dummy rings of small arrays
================================== ======================== =============================================================

The shortfalls share a cause. At 1.08 V the loop stacks VGS1 of the narrow M1 (up to 0.58 V at ss, rppd bcs, 0 °C), M2's VGS and M3's VSG under the supply, and the cascoded mirror inputs need their VSG to cover both the mirror device's and the cascode's saturation, which weak inversion doesn't give at ff, 85 °C. A wider M1 would lower VGS1 and widen the spread of part one, as finding F12 expects. What is left to try is a loop in which M4 does not stack under the drain node, an uncascoded long M4, or mirrors whose input cascode takes a bias of its own, and it belongs to the sensor step. The area needs the loop's devices in one or two shared arrays, as the plan lays out, rather than the separately ringed arrays counted here.

The data file study/reference/point.json carries the first attempt's sizes under ``loop``, with its least margin and its short points, for the sensor step.
