Primitive library
=================

The library has seven primitives so far. The unit-device array, the common-centroid pair, the ratioed mirror, the switched-width array and the device group all place MOS units on one grid with the same dummies, tap strips, wiring and guard rings, so a size that one of them draws clean the others draw clean too. The rppd divider draws a string of resistor bars with taps, and the trim decoder a thermometer decoder from the project's own gates. The drawing helpers are in ``jerlin.layout.draw``, the shared grid in ``jerlin.layout.grid``, and each primitive has its own module in ``jerlin/layout/``.

Unit-device array
-----------------

The unit-device array is the first primitive of the library and the sensing array of tsense. It places rows by columns of identical MOS units and puts each unit on the drain net of its segment. A ring of dummy units surrounds the active units, tap strips run between the columns, and a p-tap guard ring closes round the whole cell.

Design
~~~~~~

Each unit comes from Magic's SG13G2 generator (``sg13_lv_nmos``, ``sg13_lv_pmos`` or the thick-oxide ``sg13_hv_nmos``), drawn once for each size and cached in build/devices/. The array places the units on a regular grid and wires them with klayout.db. All coordinates are whole database units of 1 nm, and every box lies on the kit's 5 nm grid. Every rule value comes from the rule table of the kit's KLayout PCell library by its name, such as ``M1_b`` or ``V1_c1``.

- Dummies on every edge have gate, drain and source tied to the array's source net, so they stay off.
- The smallest segments sit nearest the centre of the grid, and larger segments fill rings round them. Each segment's centroid therefore lies near the array's centre.
- Every source and drain strip drops on a Metal2 stub to a Metal3 track of its row. A row has one source track and one track for each segment present in it. The gate rises on a Metal1 riser and a Metal2 pad to a gate track above the unit.
- The tracks end on vertical Metal2 collectors at the right edge, one for each net, each labelled at its foot.
- Tap strips between unit columns tie the substrate (NMOS) or the well (PMOS) beside every unit. For a PMOS array they are n-taps inside one NWell, with an n-tap ring round the well and the p-tap ring outside it.

Parameters
~~~~~~~~~~

=============== ============================================================ ==========================================
Parameter       Meaning                                                      Checked
=============== ============================================================ ==========================================
``unit``        device kind, finger width W, length L, fingers, stack        kind named sg13_lv_nmos, sg13_lv_pmos or sg13_hv_nmos; see the size range below
``rows``        active rows                                                  whole number of 1 or more
``columns``     active columns                                               whole number of 1 or more
``segments``    (name, units) pairs in drain-net order                       a tuple or list; names unique and lower-case, whole units that add up to rows × columns
=============== ============================================================ ==========================================

Size range
~~~~~~~~~~

The array draws every unit size it accepts clean in DRC and LVS. It refuses any other size before any file is written, with a ``DeviceError`` or ``LayoutError`` that names the reason or the rule.

Every finger stays inside the valid range that the kit's model headers state, which the library reads from cornerMOSlv.lib and cornerMOShv.lib. You draw a longer device as a series stack: a unit of ``stack`` N is N devices of one finger and length L in series on one gate, its drain at the first. Magic draws it as one device of N fingers whose inner strips join nothing else, and the schematic writes one instance a device, joined through inner nets. The gate count below is the fingers, or the stack.

=================================== ========================================== ==================================================
Limit                               Value                                      Reason
=================================== ========================================== ==================================================
W and L of thin oxide               0.15 to 10 µm and 0.13 to 10 µm a finger   the kit's sg13_lv model range
W and L of thick oxide              0.30 to 10 µm and 0.45 to 10 µm a finger   the kit's sg13_hv model range
least finger width W                0.15 µm                                    Act.a
least length L                      0.13 µm                                    Gat.a
least length L of thick oxide       0.45 µm                                    Gat.a3
grid of W and L                     0.01 µm                                    Magic rounds W and L to 10 nm, and LVS would find the rounded size
W below 0.25 µm                     L at most 0.29 µm, or 0.40 µm and longer   M1.b inside Magic's device at 0.30 to 0.39 µm
stack                               whole number of 1 or more, one finger      a stack of one is the plain unit
PMOS unit Activ                     n·L + 0.74 + (n − 1)·0.44 ≤ 38.34 µm       LU.a, 20 µm to the n-taps on each side, n gates
NMOS unit Activ                     n·L + 0.74 + (n − 1)·0.44 ≤ 38.96 µm       LU.b, 20 µm to the p-taps on each side, n gates
W and L                             finite numbers                             a NaN or infinite value is refused
=================================== ========================================== ==================================================

Below W = 0.25 µm Magic's full gate contact comes within M1.b of the source and drain strips once L passes 0.29 µm. From L = 0.30 µm at those widths the library asks the generator for a contact over 60 % of the gate (``polycov 60``), which stays at its least size up to L = 0.40 µm and clears the strips from there on. Every other size keeps Magic's full contact. ``python3 -m jerlin.build`` at commit 884a270 and at commit 6580f1a, which brought the short contact in, wrote the same GDS and netlist, byte for byte, for each of the 61 cells of the earlier commit. Between L = 0.30 and 0.39 µm even the least contact is too near the strips at W = 0.15 and 0.16 µm, so the library refuses that window at every W below 0.25 µm.

The model's range caps one finger at 10 µm, below the latch-up reach of 37.6 µm (PMOS) and 38.22 µm (NMOS). The latch-up rule still binds four gates, fingers or a stack, at 9.07 µm and 9.22 µm. The kit's deck flags LU.b only for a device with no p-tap within 20 µm at all. The array holds every part of the Activ within 20 µm of a tap, as the rule's text asks.

Ports
~~~~~

========== ========= ======================================================
Port       Layer     Description
========== ========= ======================================================
``d_NAME`` Metal2    drain of segment NAME, one port for each segment
``g``      Metal2    common gate of the active units
``s``      Metal2    common source, also dummy gates, drains and sources
``b``      Metal1    body: the p-tap ring (NMOS) or the n-tap ring (PMOS)
``sub``    Metal1    substrate p-tap ring of a PMOS array only
========== ========= ======================================================

Reference cells
~~~~~~~~~~~~~~~

``make primitives`` writes each reference cell's GDS and schematic netlist into build/primitives/. The schematic comes from ``jerlin.schematic``, which reads the same parameters and none of the layout. In the unit column, "3 s" is a stack of three in series and a bare number the fingers.

==================== ====================== ======== ========================================== =========
Cell                 Unit (W × L, fingers)  Grid     Segments (units)                           Area µm²
==================== ====================== ======== ========================================== =========
``sense_array``      nmos 2.4 × 8 µm, 3 s   16 × 4   base 33, t0 1, t1 2, t2 4, t3 8, t4 16     11,362
``nmos_array_small`` nmos 1 × 5 µm, 2       2 × 2    ref 1, out 3                               651
``pmos_array_small`` pmos 1 × 2 µm, 2       2 × 2    ref 2, out 2                               591
==================== ====================== ======== ========================================== =========

The sense unit is the plan's 2.4/24 µm drawn in range as three 2.4/8 µm devices in series, with W·L = 57.6 µm² and W/L = 0.1. At 22.5 nA per square the array carries 74 nA at code 0 and 144 nA at code 31. The base of 33 units keeps every trim step at or below 1/33 = 3.0 %.

Size sweep
~~~~~~~~~~

The sweep cells put the generator at the edges of its range, one cell for each edge and kind. signoff checks DRC, LVS and extraction of each, like the reference cells. Each size in the table exists for both ``nmos`` and ``pmos``.

================================ ===================== ======== ============= =============
Cell (``nmos_`` or ``pmos_``)    Unit (W × L µm, nf)   Grid     NMOS µm²      PMOS µm²
================================ ===================== ======== ============= =============
``sweep_least``                  0.15 × 0.13, 1        2 × 2    158           311
``sweep_fingers``                0.15 × 0.13, 4        2 × 3    290           498
``sweep_single``                 0.24 × 0.29, 1        1 × 1    94            210
``sweep_row``                    0.25 × 0.30, 1        1 × 4    177           353
``sweep_column``                 1 × 1, 2              4 × 1    302           509
``sweep_wide``                   5 × 0.5, 3            2 × 2    612           914
``sweep_tall``                   10 × 0.5, 1           1 × 2    551           878
``sweep_longest``                0.25 × 10, 1          1 × 1    336           565
``sweep_longest_fingers``        0.25 × longest, 4     1 × 1    1,040         1,577
``sweep_stack2``                 0.15 × 0.13, 2 s      2 × 2    184           346
``sweep_stack3``                 1 × 10, 3 s           1 × 2    1,315         1,946
``sweep_stack4``                 0.25 × longest, 4 s   1 × 1    1,040         1,577
``sweep_narrow_shortest``        0.15 × 0.40, 1        2 × 2    169           326
``sweep_narrow``                 0.15 × 1, 1           1 × 2    157           309
``sweep_narrow_longest``         0.15 × 10, 1          1 × 1    334           564
``sweep_narrow_stack4``          0.15 × longest, 4 s   1 × 1    1,035         1,572
================================ ===================== ======== ============= =============

Three cells put thick-oxide NMOS units at the edges of their range. The array, the pair and the mirror take them, for switches and start-up devices. The thick-oxide units are 0.3 µm wide, the least W of the kit's thick-oxide model.

================================ ===================== ======== =============
Cell                             Unit (W × L µm, nf)   Grid     Area µm²
================================ ===================== ======== =============
``hvnmos_sweep_least``           0.3 × 0.45, 1         2 × 2    194
``hvnmos_sweep_fingers``         0.3 × 0.45, 4         2 × 3    380
``hvnmos_sweep_wide``            5 × 1, 2              1 × 2    539
================================ ===================== ======== =============

"longest" is 9.22 µm (NMOS) and 9.07 µm (PMOS), where the latch-up rule binds four gates. The tests build sizes just inside and just past each limit of the size range, L of 10.01 µm, W of 10.01 µm, thick oxide at L = 0.44 µm and W = 0.15 µm at L = 0.29, 0.30, 0.39 and 0.40 µm among them, and check that the refusal names its rule or the model's range. A test draws a stack of three and finds three gates across Activ for each of its places, as many as its schematic has devices in series. The areas are from the run at commit 5610f1f, and those of the four ``sweep_narrow`` cells from ``signoff run signoff/primitives.toml`` at commit 6580f1a. In that run all 69 cells of the library passed DRC, LVS and extraction, and every other sweep cell had the area in the table.

Narrow units at long L
~~~~~~~~~~~~~~~~~~~~~~

A scratch sweep found the range of the short gate contact. It drew 2,160 arrays at commit 6580f1a, with the library's refusal of the window set aside, and judged them with ``signoff run build/narrow_sweep.toml --only drc,lvs``, a configuration of kind analog at the tt, ss and ff corners with no spec rows. Each size was drawn four ways for both ``nmos`` and ``pmos``.

=================== =========================== ========
Form                Unit                        Grid
=================== =========================== ========
single              W × L, 1                    1 × 2
four fingers        W × L, 4                    1 × 1
stack of two        W × L, 2 s                  1 × 2
stack of four       W × L, 4 s                  1 × 1
=================== =========================== ========

W ran from 0.15 to 0.24 µm in steps of 0.01 µm. L ran from 0.30 to 0.45 µm in steps of 0.01 µm, then 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1, 2, 5, 9 and 10 µm. Units of four gates at L = 10 µm were drawn at the longest L that latch-up allows, 9.22 µm (NMOS) and 9.07 µm (PMOS). LVS matched all 2,160 cells. DRC found M1.b and no other rule in 488 cells, all at L of 0.39 µm or less. The edge is the same for both kinds and all four forms.

=========== ============================== =======================
W (µm)      M1.b from L = 0.30 µm up to    first clean L (µm)
=========== ============================== =======================
0.15        0.38                           0.39
0.16        0.39                           0.40
0.17        0.38                           0.39
0.18        0.37                           0.38
0.19        0.36                           0.37
0.20        0.35                           0.36
0.21        0.34                           0.35
0.22        0.33                           0.34
0.23        0.31                           0.32
0.24        0.30                           0.31
=========== ============================== =======================

W = 0.15 µm breaks less than 0.16 µm because Magic moves the gate contact further out below W = 0.16 µm. The library refuses the whole window from 0.30 to 0.39 µm at every W below 0.25 µm, the widest edge, and so also a few sizes that came out clean.

A contact over 80 % of the gate, run the same way on 96 arrays of single units at W of 0.15, 0.16, 0.20 and 0.24 µm (``signoff run build/narrow_cover80.toml --only drc,lvs``, commit 6580f1a), broke M1.b up to L = 0.56 µm at W = 0.15 µm and up to 0.61 µm at W = 0.16 µm. That is why the library takes 60 %.

Results
~~~~~~~

All figures in this section are from ``signoff run signoff/primitives.toml`` at commit 5610f1f (``make signoff``), with every device inside its model's range. Every built cell, 51 in all, passed DRC, LVS and extraction in that run.

The bias bench (``python3 -m jerlin.benches.bias``) runs as a signoff command bench on the extracted sensing array with wire resistance. It finds the gate voltage at which a mismatch-free unit carries 22.5 nA per square at VDS = 0.25 V, then measures every segment of the extracted array and of its schematic at that gate.

========== ============ ========================= ===========================
Corner     Gate (mV)    Current per square (nA)   Extracted against schematic
========== ============ ========================= ===========================
tt, 27 °C  108.0        22.50                     −0.004 %
ss, 27 °C  141.9        22.50                     −0.004 %
ff, 27 °C  75.5         22.50                     −0.004 %
========== ============ ========================= ===========================

===================================== ========== ============ ==========================
Row                                   Limit      Measured     Status
===================================== ========== ============ ==========================
``array_density``                     ±15 %      −0.004 %     met at tt, ss and ff
``array_unit_mismatch`` (40 seeds)    ≤ 0.02     0.0148       met at tt
``switch_leakage``                    ≤ 10 %     0.27 %       met, see the switched arrays
===================================== ========== ============ ==========================

The mismatch row agrees with a hand calculation. The kit gives σVT = 3.9 mV·µm / √57.6 µm² = 0.51 mV. With a weak-inversion slope of about 1.35 × 25.9 mV this is 1.5 % of current, and the width and mobility terms add less than 0.2 %. The 40 samples gave 1.48 %, against 1.38 % for the single 2.4/24 µm device before the redraw (run at commit 2a7c349). A stack of three 8 µm devices matches a little worse than one 24 µm device of the same area (review finding B25). A unit of 2 × 20 µm (40 µm²) gave 2.31 % in a run of the same configuration before commit e5afe50, which is why the unit grew.

Before the redraw the unit was one 2.4/24 µm device, outside the model's range, and the gate for 22.5 nA per square was 87.9 mV at tt, 115.2 mV at ss and 61.0 mV at ff (run at commit 2a7c349). The stack of three needs 20.1 mV more at tt. Figures taken on devices outside the range can't be trusted, which is why the library refuses them (review finding F21).

The small arrays and the sweep cells have no bench. signoff checks their DRC, LVS and extraction only.

A pytest case simulates the schematic of the whole array at the searched gate and finds 22.5 nA per square and 2.25 nA in the one-unit segment, within 1 %. This is the second simulation that holds the bench's density and unit figures against a factor of 2.

Common-centroid pair
--------------------

The pair draws two devices a and b of the same kind and size, each split into an even number of units, on the unit grid of the array. Along each row the units run ABBA, and every other row is mirrored to BAAB, so the centroids of a and b coincide. The dummy ring, tap strips and guard rings are the array's: a p-tap ring for NMOS, and for PMOS an n-tap ring inside the NWell with the p-tap ring outside it. a and b have their own drains and gates and share the source, so the cell serves as a differential pair, or, with the gates joined outside, as the matched half of a mirror.

=========== ============================================================ ==========================================
Parameter   Meaning                                                      Checked
=========== ============================================================ ==========================================
``unit``    device kind, finger width W, length L, fingers               the array's size range
``units``   units of each device                                         even, 2 or more
``rows``    rows of the grid                                             divides 2 × units, and the centroids of a and b coincide
=========== ============================================================ ==========================================

A row count that leaves one unit a row, such as 2 units a device on 4 rows, puts all of a on even rows, so the generator refuses it and says so. A test checks every accepted pattern up to 32 units a device and finds the centroids of a and b equal, and it reads the drawn unit positions of two cells and finds them within one 5 nm grid step.

======= ========= ==============================================
Port    Layer     Description
======= ========= ==============================================
``da``  Metal2    drain of a
``db``  Metal2    drain of b
``ga``  Metal2    gate of a
``gb``  Metal2    gate of b
``s``   Metal2    common source, also the dummies' terminals
``b``   Metal1    body ring
``sub`` Metal1    substrate p-tap ring of a PMOS pair only
======= ========= ==============================================

Ratioed mirror
--------------

The mirror draws an input of m units and an output of n units of the same size. Input units take the places nearest the centre in pairs that are point-symmetric about it, so their centroid coincides with the output's whenever m is even or the grid has a centre place for an odd m. The diode connection is drawn: the gate tracks and the input's drain tracks end on one collector, ``in``. With ``cascode`` set, a cascode unit sits in the same column above each mirror unit, its gate on the port ``cas`` and its source on the internal net ``mid_in`` or ``mid_out``. The mirror units' gates then connect to ``in`` at the top of the input cascode, so the cascode gate must sit below ``in`` for PMOS, or above it for NMOS, by at least one saturation voltage.

================ ============================================================ ==========================================
Parameter        Meaning                                                      Checked
================ ============================================================ ==========================================
``unit``         device kind, finger width W, length L, fingers               the array's size range
``input_units``  m, units of the input                                        1 or more
``output_units`` n, units of the output                                       1 or more
``rows``         rows of the mirror units, doubled with a cascode             divides m + n
``cascode``      a cascode unit above each mirror unit                        True or False
================ ============================================================ ==========================================

========= ========= ========================================================
Port      Layer     Description
========= ========= ========================================================
``in``    Metal2    input, joined to every mirror gate
``out``   Metal2    output
``cas``   Metal2    cascode gates, with ``cascode`` only
``s``     Metal2    source of the mirror units, also the dummies' terminals
``b``     Metal1    body ring
``sub``   Metal1    substrate p-tap ring of a PMOS mirror only
========= ========= ========================================================

Reference cells and sweep
-------------------------

``make primitives`` builds these with the array's cells. The pattern sweep puts both generators at the edges of their patterns and of the unit's size range. "2 s" is a stack of two in series.

============================ ======================== ==================== ================== =========
Cell                         Unit (W × L µm, nf)      Pattern              Grid               Area µm²
============================ ======================== ==================== ================== =========
``pair_reference``           nmos 0.3 × 9.5, 2 s      6 + 6 units          2 × 6              2,243
``pair_large``               nmos 0.3 × 9.5, 2 s      8 + 8 units          4 × 4              2,423
``mirror_output``            pmos 4 × 5, 1            4 : 4, cascoded      4 × 4              2,209
``mirror_nmos``              nmos 1 × 10, 2 s         2 : 8, cascoded      4 × 5              3,375
``pair_sweep_nmos_least``    nmos 0.15 × 0.13, 1      2 + 2 units          2 × 2              195
``pair_sweep_hvnmos_least``  hvnmos 0.3 × 0.45, 1     2 + 2 units          2 × 2              235
``pair_sweep_pmos_row``      pmos 1 × 1, 2            4 + 4 units          1 × 8              859
``mirror_sweep_pmos_least``  pmos 0.15 × 0.13, 1      1 : 1, cascoded      2 × 2              375
``mirror_sweep_hvnmos``      hvnmos 1 × 1, 1          1 : 2, cascoded      2 × 3              343
``mirror_sweep_nmos_odd``    nmos 0.5 × 1, 2          3 : 6, cascoded      6 × 3              772
``mirror_sweep_pmos_wide``   pmos 5 × 0.5, 3          1 : 2                1 × 3              862
============================ ======================== ==================== ================== =========

``pair_reference`` is the plan's M1 in narrow 0.3/19 µm units, each two 0.3/9.5 µm devices in series, six a side. Four a side met its offset row on seeds 1 to 40 only (review finding R2), and six is the least count that met it on 200 fresh seeds. The reference loop study sizes M1 again. ``mirror_nmos`` keeps its 1/20 µm units as two 1/10 µm devices in series. ``mirror_output`` is the sensor's 1:1 output mirror, sized to stay in saturation with 0.45 V across it at 1 µA, 85 °C and vdd = 1.08 V. Every one of these cells passed DRC, LVS and extraction in the run at commit 5610f1f. The dummy ring costs much of each area: ``mirror_output`` has 16 active units among 40.

Benches and results
-------------------

Two command benches measure the extracted cells for signoff.

- ``python3 -m jerlin.benches.pair CELL`` diode-connects a and b, feeds each 0.4 µA (Iref of the plan), and prints the offset ``offset_mv``, VGS of a less VGS of b, and their mean ``vgs_mv``.
- ``python3 -m jerlin.benches.mirror CELL --currents I1 I2`` feeds the input, holds the output at 0.5 V, and prints the error of I(out)/I(in) against n/m at the first and last current (``error_low_pct``, ``error_high_pct``) and the larger of the two (``ratio_error_pct``). It biases ``cas`` at 0.25 V below ``in`` (PMOS) or, with ``--cascode-offset``, that far above it (NMOS). With ``--compliance`` it prints ``compliance_change_pct``, the change of the ratio at the last current as the output goes from 0.4 V to vdd − 0.45 V.

The limits are rows of signoff/primitives.limits.toml. The plan allows σ of Isense/Iref from mismatch of 1 % in all, and the file shares it as M1 0.7 %, divider 0.3 % and each output mirror 0.45 %. Through the tap the ratio moves by k/(n·UT) = 0.27/(1.35 × 25.85 mV) = 7.74 per volt of M1's gate voltage, so M1's share allows 0.90 mV, and the offset of two such devices √2 × 0.90 = 1.28 mV. A mirror error of 1 % is a third of a trim step. Each output mirror takes 0.25 % of the 0.75 % supply-change limit at the pins' extremes.

All figures below are from ``signoff run signoff/primitives.toml`` at commit 5610f1f, on the extracted cells, with every device inside its model's range. The figures before the redraw, with single devices of 19 and 20 µm, are in brackets, from the run at commit 7d3209e.

============================== ================================ ============== ============ =============================
Row                            Condition                        Limit          Worst        Status
============================== ================================ ============== ============ =============================
``pair_offset``                tt, σ of 40 samples              ≤ 1.28 mV      1.21 (1.08)  met, see below
``pair_large_offset``          tt, σ of 40 samples              ≤ 1.28 mV      0.82 (0.94)  met
``mirror_output_ratio``        tt, ss, ff at 0, 27 and 85 °C    ±1 %           0.20 %       met, worst at ff and 85 °C
``mirror_output_compliance``   tt, ss, ff at 85 °C, 1.08 V      ±0.25 %        −0.008 %     met
``mirror_output_mismatch``     tt, σ of 40 samples              ≤ 0.45 %       0.99 %       missed, open
``mirror_nmos_ratio``          tt, ss, ff at 0, 27 and 85 °C    ±1 %           2.54 (2.86)  missed at 85 °C, open
``mirror_nmos_mismatch``       tt, σ of 40 samples              ≤ 0.45 %       1.62 (1.18)  missed, open
============================== ================================ ============== ============ =============================

The output mirror holds its ratio within 0.01 % from 0.4 V to vdd − 0.45 V. In the pytest compliance case on its schematic at tt, 85 °C, 1.08 V and 1 µA, the cascode's source sits at 0.87 V and the ratio falls by 1 % only with the output at 0.88 V, well above vdd − 0.45 V = 0.63 V. Its mismatch is another matter. A unit of 4 × 5 µm works in weak inversion at 0.1 µA, and 80 µm² a side gives 0.99 %, over twice its share. The NMOS 1:4 mirror misses at 85 °C because its input VGS, 0.18 V at ff, can't hold both the mirror device and its cascode in saturation. Its input cascode runs at 43 mV, and the mirror devices see 0.13 V and 0.18 V. signoff/pending names both with their figures.

With four units a side the pair row passed on its 40 fixed seeds only. The hand value was 1.53 mV, √2 times the kit's 3.9 mV·µm over √(W·L) for VT together with the current-factor and 4 nm width terms at the simulated gm/Id of 9.5 per volt. The width term of the 0.3 µm units is as large as the VT term. A review drew 200 fresh seeds and found 1.53 mV. With six units a side the hand value is 1.25 mV, and two fresh draws of 200 seeds, ``signoff sim signoff/primitives.toml pair_offset --samples 200`` with ``--seed 7`` and ``--seed 11``, gave 1.05 mV and 1.14 mV at commit 7d3209e and 0.99 mV and 1.15 mV with the stacked units at commit 5610f1f. pair_large, eight units a side, gives 0.82 mV, and 1.08 mV by hand. The stacked NMOS mirror matches worse than the single long device, 1.62 % against 1.18 % (review finding B25).

Each kind of figure is held against a hand calculation or a second simulation by a pytest case on the schematic netlists.

================================ ======================================================================== ===================================
Figure                           Hand calculation or second simulation                                    Agreement
================================ ======================================================================== ===================================
pair offset σ                    √2 × the kit's VT, current-factor and width terms at the simulated gm/Id  within 35 % (1.06 mV against 1.17 mV over 40 seeds)
mirror ratio                     n/m                                                                      mirror_nmos within 2 % of 4, mirror_output within 1 % of 1
output compliance                knee from single-device sweeps of the mirror and cascode devices         within 60 mV (0.882 V against 0.883 V)
================================ ======================================================================== ===================================

Switched-width array
--------------------

The switched-width array is the sensing array with its 5-bit trim. Every segment of thin-oxide NMOS sense devices, the base included, drives the common drain ``d`` through its own series switch, and each switch has W/L at the ratio ``switch_ratio`` of its segment's, at most a fifth for thin oxide and at most twice for thick oxide, or a fixed width. Every segment then sees the same drop across its switch. With ``steering`` each trim segment has a second switch to the port ``dump``, so that its current goes to d or to dump. The base's switch sits on ``en``, which you tie high or to the enable. The generator takes the segments either as whole units, as the binary array does, or as explicit widths on Magic's 10 nm grid, one sense device of the unit's L for each width, as the thermometer does.

Design
~~~~~~

The cell is one grid of the library. ``pattern`` names its columns from left to right, ``a`` for sense devices and ``s`` for switches. Sense devices fill the ``a`` places from the centre out, the smallest segments first, as in the unit-device array. Each switch place then takes a part of the nearest segment in its row, so a thermometer segment and its switch share a row and the net between them is a short track of that row, with no collector. A switch wider than the widest sense device is split into equal parts in parallel.

- The switches are thick-oxide ``sg13_hv_nmos``. A thin-oxide switch of a fifth of its segment's W/L leaks, with its gate at 0 V at ff and 85 °C, 13 to 19 % of a sense square's current per square, because the sense gate sits only 60 to 100 mV above it. The thick-oxide switch leaks about 5 pA per square there. The grid joins the thick oxide of each column of switches into one shape.
- Sense devices need the same surroundings and switches do not. The rows end in short dummies of L = 0.5 µm with the width of the device beside them, in place of dummies as long as the sense device, and an end column beside a switch column is left out. The nearest diffusion edge, contact strip and gate edge then sit at the same distances from every sense device.
- In weak inversion a wide sense device carries more current per square than a narrow one, 28.8 nA at 3 µm against 22.5 nA at 1 µm (two 7.5 µm devices in series, tt, 27 °C). The thermometer's widths therefore follow the 3.0 % series in width times current per square, from a table that ``python3 -m jerlin.benches.width_density`` makes at tt. The table is in ``jerlin.cells`` with the command that made it.

Parameters
~~~~~~~~~~

================= ============================================================ ==========================================
Parameter         Meaning                                                      Checked
================= ============================================================ ==========================================
``unit``          sense kind, finger width W of whole units, L, fingers, stack  ``sg13_lv_nmos`` only, the array's size range
``segments``      (name, units) or (name, widths) pairs, one named ``base``    a tuple or list, all of one kind, names unique and none that the array gives a net of its own, such as ``m_base`` or a stack's ``x_m1_1``, widths on the 5 nm and 10 nm grids, devices fill rows × sense columns
``rows``          rows of the grid                                             whole number of 1 or more
``pattern``       columns, ``a`` sense and ``s`` switch                        only ``a`` and ``s``, at least one of each
``switch_kind``   ``sg13_hv_nmos`` or ``sg13_lv_nmos``                         the name of an NMOS kind
``switch_length`` L of each device of a switch part in µm                      the kind's model range
``switch_stack``  devices in series in each switch part                        whole number of 1 or more
``switch_ratio``  switch W/L over segment W/L                                  above 0, at most 0.2 for thin oxide and 2 for thick oxide
``switch_width``  a fixed W of every switch part in µm, in place of the ratio   the kind's model range; thick oxide or steering only
``steering``      a second switch of each trim segment to ``dump``              True or False; needs ``switch_width``; no segment named as another's complement
``base_switch``   the base's own switch device                                 an NMOS DeviceSpec
``thermometer``   segments after the base must grow in width                   True or False; each wider than the one before
================= ============================================================ ==========================================

A sense width that the kit can't draw is refused with its segment and width named, before any switch is sized from it. A switch part narrower than the kind's model range allows is refused with the range named, as are switch parts that outnumber the switch places. Thick-oxide sense devices are refused, since the sensor senses in thin oxide. You get a ``LayoutError`` or ``DeviceError`` before any file is written.

Ports
~~~~~

================ ====== ==================================================================
Port             Layer  Description
================ ====== ==================================================================
``d``            Metal2 common drain, behind every switch
``g``            Metal2 common gate of the sense devices
``s``            Metal2 common source, also the dummies' terminals
``en``           Metal2 gate of the base's switch
``t0`` … ``t4``  Metal2 switch gates of the binary segments, ``t0`` the least
``t1`` … ``t31`` Metal2 switch gates of the thermometer segments, code c turns on t1 to tc
``t1b`` …        Metal2 with ``steering``, gates of the switches to dump, the complements of t1 …
``dump``         Metal2 with ``steering``, the drain that the steered segments share
``b``            Metal1 p-tap guard ring
================ ====== ==================================================================

Reference cells
~~~~~~~~~~~~~~~

============================ =============================================== ====================== ======== =========
Cell                         Sense devices                                   Switches               Pattern  Area µm²
============================ =============================================== ====================== ======== =========
``switched_thermometer``     base 13 × 2.70 µm, t1 to t31 1.27 to 2.60 µm,   hv, 2 × 8.9 µm in      saas,    8,564
                             each 2 × 7.5 µm in series                       series                 22 rows
``switched_binary``          base 33, t0 to t4 1 to 16 units of 1.9 µm,      hv, 2 × 7.5 µm in      aaaas,   8,558
                             each 2 × 9.5 µm in series                       series                 16 rows
``switched_sweep_least``     base 2, t0 1, t1 1 unit of 0.5 × 1 µm           hv, L = 3 µm           saas     344
``switched_sweep_thin``      base 2.0, t1 0.5, t2 0.6 µm at L = 2 µm          lv, L = 5 µm           sa       348
``switched_sweep_fingers``   base 2 × 1.5, t1 1.0, t2 1.2 µm at L = 5 µm, 2   hv, L = 3.8 µm         saas     689
``switched_sweep_steering``  base 2.0, t1 0.5, t2 0.6 µm at L = 2 µm          lv 0.15/0.13 pairs,    sas      344
                                                                              base hv 0.3/0.45
``sensing_cell``             base 13 × 2.19 µm, t1 to t31 1.00 to 2.20 µm,   hv, twice the W/L,     saas,    6,123
                             each 3 × 6.7 µm in series                       L = 3.1 µm             22 rows
============================ =============================================== ====================== ======== =========

The thermometer carries about 0.1 µA at code 15 at 22.5 nA per square of a 1 µm device. Its first segment, 1.27 × 15 µm, has σ(I)/I of about 2.5 % by the kit's matching figure, which keeps a 3σ step near 0.23 % on the 3.0 % step. Every sense device and switch is drawn inside its model's range as two devices in series. The switch length follows from the first segment: a fifth of its W/L at the thick-oxide model's least width of 0.3 µm needs 17.7 µm, drawn as two 8.9 µm devices. Before the redraw the switches were single 14.8 µm devices at 0.25 µm, outside the range, and the cell was 7,836 µm². The binary unit keeps W/L = 0.1 of the sensing array's unit with W·L = 36 µm², for σ(I)/I below 2 %. Both reference cells now miss the plan's 8,500 µm² by under 70 µm², which signoff/pending names (review finding B26). The five cells of that time passed DRC, LVS and extraction in the run at commit 5610f1f, and all seven in the run at commit 72f0aee.

Bench and results
~~~~~~~~~~~~~~~~~

``python3 -m jerlin.benches.switched CELL`` finds the gate at which a mismatch-free device of the unit's size carries 22.5 nA per square at VDS = 0.25 V, holds ``d`` at 0.25 V and drives the switch gates at vdd. It prints the current at all 32 codes (``current_00_na`` to ``current_31_na``), ``code15_na``, ``range_ratio`` (code 31 over code 0) and the largest and smallest step between adjacent codes. With ``--leakage`` it prints only the all-off figures: every switch off, the base's included, as a share of the first segment's on current, code 1 less code 0. The bench searches the gate at the run's own temperature, so at 85 °C the sense devices run at 22.5 nA per square and the share errs high.

All figures are from ``signoff run signoff/primitives.toml`` at commit 5610f1f, on the extracted cells with every device inside its model's range.

========================================= ================================ ============ ============ =========================
Row                                       Condition                        Limit        Worst        Status
========================================= ================================ ============ ============ =========================
``switched_thermometer_step``             tt, each of 40 samples           ≤ 3.3 %      3.22 %       met, see below
``switched_thermometer_step_least``       tt, each of 40 samples           ≥ 0.01 %     2.75 %       met
``switched_thermometer_step_corners``     five corners, no mismatch        ≤ 3.3 %      3.31 % (ff)  missed, open
``switched_thermometer_range``            five corners                     ≥ 2.4        2.45 (ss)    met
``switched_thermometer_current``          five corners                     85 to 115 nA 112.8 (ss)   met
``switched_binary_step``                  tt, each of 40 samples           ≤ 3.3 %      3.18 %       met
``switched_binary_step_least``            tt, each of 40 samples           ≥ 0.01 %     1.46 %       met
``switch_leakage``                        five corners at 85 °C            ≤ 10 %       0.28 % (ff)  met
``switched_thermometer_area``             layout                           ≤ 8,500 µm²  8,564 µm²    missed, open
``switched_binary_area``                  layout                           ≤ 8,500 µm²  8,558 µm²    missed, open
========================================= ================================ ============ ============ =========================

============ ========== ============ ============ ============ ============ ============
Thermometer  Gate (mV)  Code 0 (nA)  Code 15 (nA) Code 31 (nA) Least step   Largest step
============ ========== ============ ============ ============ ============ ============
tt, 27 °C    113.7      64.4         100.4        161.2        2.99 %       3.01 %
ss, 27 °C    152.2      74.1         112.8        181.4        2.73 %       3.06 %
ff, 27 °C    76.6       55.8         89.1         142.8        2.95 %       3.31 %
============ ========== ============ ============ ============ ============ ============

The thermometer meets its step row on its 40 samples, 3.22 % against 3.3 % (3.29 % before the redraw), and misses it without mismatch at ff. The widths are sized on the tt table, and at ff a narrow device carries more per square against a wide one than at tt, so the first step comes to 3.31 %. signoff/pending names the row with its figure. The binary array's largest step is the first, 1/33 = 3.03 %, and its smallest the last, 1/64 = 1.56 %. Its carry from code 15 to 16 stays below both. Its range is 1.94, short of the 2.4 that the plan's corner spread needs, which is why the sensor uses the thermometer.

Each kind of figure is held against a hand calculation by a pytest case on the schematic netlists, ``tests/test_switched_bench.py``.

========================= ============================================================================ ====================================
Figure                    Hand calculation                                                             Agreement
========================= ============================================================================ ====================================
binary steps and range    unit counts: 1/33 = 3.030 % at code 0, 64/33 = 1.939                          3.030 % and 1.939 at tt
thermometer steps         width times current per square from the table, t1 over the base's 13 devices within 0.15 % of a step at tt
all-off current           switch squares times the off current per square of one switch stack          within a factor of 1.5 at ff and 85 °C
========================= ============================================================================ ====================================

rppd divider
------------

The divider sets the loop's reference current, Iref = VGS1/R, and the sense gate at the tap, k·VGS1. It is a string of identical straight rppd bars in series from ``bottom`` to ``top``, with a tap after any count of bars. A dummy bar stands at each end of the row, and a p-tap ring closes round the whole cell.

Design
~~~~~~

Each bar comes from Magic's SG13G2 generator ``rppd``, with no guard ring, single contacts at the heads (``bar 0``, for CntB.h1) and Metal1 only, cached in build/devices/. The bars stand side by side at the least poly space Gat.b unless you give another. Bar j joins bar j + 1 at the top for odd j and at the bottom for even j, so the string folds back and forth and every joint is a short Metal1 strap between two heads.

- Magic writes no EXTBlock (111/0). The kit's KLayout decks find an rppd body only where PolyRes and EXTBlock overlap, and Rppd.d wants EXTBlock 0.18 µm round the poly. The generator draws it with klayout.db as one box over the row, on the same box as the pSD that Magic draws round each bar, which already keeps Rppd.d and EXTB.a. One pSD and one SalBlock box also cover the spaces between bars, so that every bar sits in the same implant and block. Magic's extraction finds each bar as an ``rppd`` device, and LVS compares the merged series lengths between the ports.
- Every head reaches 0.5 µm beyond its contacts in Metal1, whether it carries a port or not, so that every bar sees the same metal. The dummies' heads tie to the ring, and LVS drops them as shorted devices on both sides.
- The ring keeps 1 µm from the EXTBlock, more than the 0.31 µm of EXTB.c to the ring's pSD.

=========== ============================================================ ==========================================
Parameter   Meaning                                                      Checked
=========== ============================================================ ==========================================
``unit``    bar width W and body length L in µm                          W at least 0.5 µm (Rppd.a), L at least 0.5 µm (Rppd.e), both on the 5 nm and 10 nm grids
``units``   bars in series                                               whole number of 2 or more
``taps``    (name, count) pairs, count bars from the bottom              a tuple or list; names lower-case, unique and not ``n``\ *k* of a node that no tap names; whole counts, 0 < count < units, rising
``space``   poly space between bars in µm, by default Gat.b              at least Gat.b (0.18 µm)
=========== ============================================================ ==========================================

A tap outside the string, taps out of order, a bar below the rppd minimum and a size off the grid are refused before any file is written, with a ``LayoutError`` or ``DeviceError`` that names the rule.

============= ========= =======================================================
Port          Layer     Description
============= ========= =======================================================
``top``       Metal2    the string's top end
tap names     Metal2    one port for each tap, such as ``tap``
``bottom``    Metal2    the string's bottom end
``b``         Metal1    the p-tap ring and the bars' substrate terminal
============= ========= =======================================================

Reference cells and sweep
~~~~~~~~~~~~~~~~~~~~~~~~~

======================== ================== ======= ======================== ========= ==============
Cell                     Bar (W × L µm)     Bars    Taps (bars from bottom)  Space µm  Area µm²
======================== ================== ======= ======================== ========= ==============
``divider_reference``    0.8 × 77.1         44      tap 12                   0.18      4,004
``divider_small``        0.5 × 2            6       low 2, high 4            0.18      65
``divider_sweep_least``  0.5 × 0.5          2       tap 1                    0.18      36
``divider_sweep_wide``   5 × 2              3       low 1, high 2            1.0       234
``divider_sweep_long``   0.5 × 100          2       none                     0.18      666
======================== ================== ======= ======================== ========= ==============

``divider_reference`` is the plan's divider, about 1.1 MΩ with its tap at k = 12/44 = 0.2727. Its width is set by the tap's mismatch, which falls with the bars' total area and width. The plan's 0.5 µm bars would take about 1,860 µm² but give σ of 0.10 % of k by hand, against the divider's share of 0.08 %. The 0.8 µm bars give 0.058 % and take 4,004 µm², against the plan's 2,500 µm² (review finding B23). All five cells passed DRC, LVS and extraction in the run at commit 6c4d9f9.

Bench and results
~~~~~~~~~~~~~~~~~

``python3 -m jerlin.benches.divider CELL`` holds ``top`` at 0.45 V, the loop's VGS1, and ``bottom`` and ``b`` at 0 V. It prints the resistance ``resistance_kohm``, each tap's ratio and its error against its count in per cent, the worst of those errors ``tap_error_pct``, and ``tc_ppm_per_k``, (R(85 °C) − R(0 °C)) / (R(27 °C) × 85 K), from operating points at 0, 85 and 27 °C in the same run. The resistance is taken at the bench's own temperature, and the TC always divides by R at 27 °C, as the row says.

The rows are in signoff/primitives.limits.toml and run at tt, ss and ff and at rppd bcs and wcs with typical MOS. The divider's share of the 1 % budget for σ of the ratio is 0.3 %. The tap reaches the sense gate, so the ratio moves by VGS1·k/(n·UT) = 3.5 times the relative error of k, and the total R moves Iref one for one. Giving R 0.1 % leaves the tap √(0.3² − 0.1²)/3.5 = 0.08 % of k. All figures below are from ``signoff run signoff/primitives.toml`` at commit 6c4d9f9, on the extracted cells.

================================== ==================================== ==================== ============== ======
Row                                Condition                            Limit                Worst          Status
================================== ==================================== ==================== ============== ======
``divider_resistance``             five corners                         950 to 1,250 kΩ      981.5 (bcs)    met
``divider_tap_ratio``              five corners, no mismatch            ±0.1 %               −0.0001 %      met
``divider_small_tap_ratio``        five corners, no mismatch            ±0.1 %               0 %            met
``divider_tap_mismatch``           tt, σ of 40 samples                  ≤ 0.08 %             0.056 %        met
``divider_resistance_mismatch``    tt, σ/mean of 40 samples             ≤ 0.001              0.00040        met
``divider_tc``                     five corners, 0 to 85 °C             ±500 ppm/K           178.8 (wcs)    met
================================== ==================================== ==================== ============== ======

======================= ============ ============ ============
Corner                  R (kΩ)       k            TC (ppm/K)
======================= ============ ============ ============
rppd typical            1,090.1      0.2727       178.4
rppd bcs                981.5        0.2727       178.0
rppd wcs                1,198.7      0.2727       178.8
======================= ============ ============ ============

Two fresh draws of 200 seeds, ``signoff sim signoff/primitives.toml divider_reference --samples 200`` with ``--seed 3`` and ``--seed 5`` at commit 6c4d9f9, gave σ of the tap ratio of 0.059 % and 0.056 %, and σ/mean of R of 0.00036 and 0.00040.

Each kind of figure is held against a hand calculation from the kit's rppd model by a pytest case on the schematic netlist, ``tests/test_divider.py``. The hand figures are in ``jerlin.benches.resistor``, which reads the model's parameters from the kit.

====================== ================================================================================ ==============================
Figure                 Hand calculation                                                                 Agreement
====================== ================================================================================ ==============================
R                      sheet resistance × L / (W + 0.012 µm), the model's two width offsets, plus two   within 0.1 % at typical and wcs
                       contacts of 35 Ω·µm / W, for each bar
tap ratio              bar counts, 12/44                                                                within 10 ppm
TC of R                tc1 and tc2 on the body and tc1rc on the contacts, about 27 °C, 178.4 ppm/K at   within 1 ppm/K at 27 °C, and
                       typical rppd; with the bench at 0 and at 85 °C too                               within 0.3 ppm/K at 0 and 85 °C
σ of the tap ratio     the kit's local σ of rsh (1.5 % µm) and of W and L (0.01 µm^1.5) for a bar,      0.063 % against 0.058 %
                       times √((N − n)/(n N))                                                           over 40 samples, within 30 %
====================== ================================================================================ ==============================

Planted fault ``divider_tap_moved`` labels every tap one bar higher in the layout than in the schematic. It must fail ``divider_tap_ratio``, which it did in the run at commit 6c4d9f9 with an error of 8.33 % (13/12). LVS finds it too, since it compares the merged lengths of the series bars between ports.

Sensing cell
~~~~~~~~~~~~

``sensing_cell`` is the sensing array of the trim study ("Trim study" guide), the switched array that the sensor uses. It carries about 0.1 µA at code 15 at the loop's density of 40.7 nA per square, in steps of 3.1 %, and each segment sits behind a thick-oxide switch of twice its W/L with its gate at vdd. Its widths follow a current-per-square table made at the loop's density at tt. ``python3 -m jerlin.benches.switched sensing_cell --density 40.7`` measures it, biasing the unit at that density. All figures are from ``signoff run signoff/primitives.toml`` at commits 72f0aee and 0d4e0c0, on the extracted cell. The second run added the sf and fs corners and gave the same worst figures. "Seven corners" are tt, ss, ff, sf and fs, and tt with rppd bcs and wcs.

=============================== ============================================ ============ ============ ==================
Row                             Condition                                    Limit        Worst        Status
=============================== ============================================ ============ ============ ==================
``sensing_cell_step``           tt, each of 40 samples                       ≤ 3.9 %      3.32 %       met
``sensing_cell_step_corners``   seven corners, 0 to 85 °C, 1.08, 1.32 V      ≤ 3.9 %      3.53 % (ff,  met
                                                                                          85 °C, 1.08)
``sensing_cell_step_least``     tt, each of 40 samples                       ≥ 0.01 %     2.87 %       met
``sensing_cell_range``          seven corners                                ≥ 4.12       2.51 (ss)    missed, open
``sensing_cell_current``        seven corners                                85 to 115 nA 113.0 (ss)   met
``sensing_cell_leakage``        seven corners at 85 °C                        ≤ 10 %       1.23 % (ff)  met
``sensing_cell_area``           layout                                       ≤ 8,500 µm²  6,123 µm²    met
=============================== ============================================ ============ ============ ==================

The range row takes the 4.12 that the reference loop study's chosen point needs. Thirty-one steps of 3.1 % give about 2.57, and no 5-bit thermometer with steps of 3.9 % or less reaches 4.12, so the row stays open on signoff/pending. A test holds the first step against the width series by hand, 3.10 % from the table against the cell's 3.1 %.

Trim decoder
------------

The trim decoder turns the sensor's 5-bit trim code ``trim4`` … ``trim0`` into the 31 gates of the thermometer's segment switches. Output ``t``\ *i* is high exactly when the code is at least *i*, so code *c* turns on the first *c* segments. The base segment's switch stays on ``en`` and is not the decoder's. The decoder is built of the project's own static CMOS gates, each drawn from single devices of Magic's generators and wired with klayout.db. No cell of the kit's standard-cell library is used.

Design
~~~~~~

The code splits into a low part of *l* bits and a high part of *h* bits, with *l* = 3 and *h* = 2 for 5 bits. With *i* = *q*·2\ :sup:`l` + *r*, and H and L the thermometers of the high and the low bits,

    t\ :sub:`i` = H(*q* + 1) OR (H(*q*) AND L(*r*))

Two small decoders give the complements of H and L, ``hb1`` to ``hb3`` and ``lb1`` to ``lb7``, so that each output is a single gate. An output at a whole step (*r* = 0) is an inverter of ``hb``\ *q*. Otherwise the first block (*q* = 0) takes a NAND2 of ``hb1`` and ``lb``\ *r*, the last block a NOR2 of ``hb``\ *q* and ``lb``\ *r*, and the blocks between an OAI21 of the three. No gate has more than three inputs.

========================== ============================================================== =========== ===========
Gates of the 5-bit decoder Function                                                       Gates       Transistors
========================== ============================================================== =========== ===========
low part, from trim2..0    ``lb1`` NOR3, ``lb2`` NOR2, ``lb3`` AOI21, ``lb4`` INV,        7           34
                           ``lb5`` OAI21, ``lb6`` NAND2, ``lb7`` NAND3
high part, from trim4..3   ``hb1`` NOR2, ``hb2`` INV, ``hb3`` NAND2                       3           10
outputs at whole steps     ``t8``, ``t16``, ``t24``: INV of ``hb1`` to ``hb3``            3           6
outputs t1 to t7           NAND2 of ``hb1`` and ``lb``\ *r*                               7           28
outputs t9 to t23          OAI21: (``hb``\ *q* OR ``lb``\ *r*) AND ``hb``\ *q*\+1,        14          84
                           inverted
outputs t25 to t31         NOR2 of ``hb3`` and ``lb``\ *r*                                7           28
all                                                                                       41          190
========================== ============================================================== =========== ===========

With complements, an inverter after each output gives ``tb``\ *i*, for steering pairs whose second switch is on when the first is off. That adds 31 inverters and 62 transistors.

Every gate uses one NMOS of 0.15/0.13 µm and one PMOS of 0.15/0.29 µm. The lengths are set by leakage, which counts against the sensor's 5 µA. You would expect a longer device to leak less. The kit's NMOS does the opposite, since its model gives the short device the higher threshold. ``python3 -m jerlin.benches.gate_leakage --width 0.15 --lengths 0.13 0.18 0.24 0.29`` at commit 7f63893 gave these off currents with 1.32 V across each device at ff and 85 °C.

=========== =============== ===============
L (µm)      NMOS off (nA)   PMOS off (nA)
=========== =============== ===============
0.13        0.53            0.71
0.18        1.19            0.50
0.24        2.37            0.33
0.29        3.30            0.25
=========== =============== ===============

The NMOS therefore takes the least L and the PMOS 0.29 µm, the longest below the window of 0.30 to 0.39 µm that the library refuses at W = 0.15 µm (M1.b inside Magic's device). The decoder has not been tried with a PMOS of 0.40 µm or longer, which the library now draws with a short gate contact.

Layout
~~~~~~

Each gate is an NMOS chain and a PMOS chain of Magic devices placed so that neighbours share a diffusion strip, as in a standard cell. The layout takes the order of devices in each chain from a table of its own in ``jerlin.layout.decoder``. The schematic is written apart from it, from each gate's series and parallel networks in ``jerlin.schematic``, so LVS checks every chain against its gate.

- Gate pads face up. Each pad rises on a Metal1 riser to the bus above the devices, one Metal2 level for each signal, packed so that signals that don't overlap share a level.
- Strips face down. Each strip drops on Metal2 to the channel below the devices, one Metal3 level for each output and each inner net that joins two strips. vdd strips reach the Metal1 vdd rail, which lies over an n-tap in each well, and vss strips reach the Metal1 vss rail over a p-tap along the whole row.
- Every other gate is mirrored, so the PMOS chains of two gates share one NWell and one n-tap. One pSD box covers each well's chains.
- Where a gate's output feeds another gate, a Metal3 column in the gap after the gate takes it from the channel up to its bus level.
- A decoder of 2 or 3 bits is one row. A decoder of 4 or 5 bits is two rows, split where they hold about as many transistors. Metal3 columns at the left end join the two rows' rails and carry ``trim0`` to ``trim2`` and ``hb1`` to ``hb3`` up to the second row.

The 5-bit decoder is 98.1 × 10.4 µm.

Parameters
~~~~~~~~~~

============== ======================================================== =================================================
Parameter      Meaning                                                  Checked
============== ======================================================== =================================================
``bits``       code width *n*, 2\ :sup:`n` − 1 outputs                  whole number from 2 to 5
``complement`` an inverted copy ``tb``\ *i* of each output              True or False
============== ======================================================== =================================================

0 or 1 bits, 6 bits or more, a non-integer such as 2.5 or 5.0, text or True are refused with a ``LayoutError`` before any file is written. The generator draws every input it accepts, the eight pairs of bits and complement, and all eight are signed off below.

Ports
~~~~~

=================== ====== ===================================================================
Port                Layer  Description
=================== ====== ===================================================================
``trim0`` …         Metal2 code inputs at vdd level, ``trim0`` the least bit, at the left end
``t1`` … ``t31``    Metal2 true outputs, ``t``\ *i* high when the code is at least *i*
``tb1`` … ``tb31``  Metal2 complements, with ``complement`` only
``vdd``             Metal1 supply rail, also the n-taps
``vss``             Metal1 ground rail, also the p-tap
=================== ====== ===================================================================

The inputs and rails are labelled at the left end of the first row. Each output is labelled in the channel under its gate, on the Metal2 of the gate's first strip, and you reach it from above through its Metal3 level there.

Reference cell and sweep
~~~~~~~~~~~~~~~~~~~~~~~~

============================== ====== ============ ======= ====== =========== =========
Cell                           Bits   Outputs      Gates   Rows   Transistors Area µm²
============================== ====== ============ ======= ====== =========== =========
``decoder``                    5      31           41      2      190         1,016
``decoder_complement``         5      31 + 31      72      2      252         1,596
``decoder_sweep_2``            2      3            5       1      14          52
``decoder_sweep_3``            3      7            11      1      38          159
``decoder_sweep_4``            4      15           21      2      86          465
``decoder_sweep_2_complement`` 2      3 + 3        8       1      20          91
``decoder_sweep_3_complement`` 3      7 + 7        18      1      52          267
``decoder_sweep_4_complement`` 4      15 + 15      36      2      116         734
============================== ====== ============ ======= ====== =========== =========

``decoder`` drives the sensing cell's thick-oxide series switches, whose gates are high when on, as the trim study chose ("Trim study" guide, "What the decoder drives"). ``decoder_complement`` serves steering pairs, the study's rival way. All eight cells passed DRC, LVS and extraction in ``signoff run signoff/primitives.toml`` at commit aa8a969, again at commit 7f63893, and at commit 0d4e0c0 with the sensing cell's switches as loads, which gave the same figures.

Bench and results
~~~~~~~~~~~~~~~~~

``python3 -m jerlin.benches.decoder CELL`` drives the inputs from ideal sources at 0 V and vdd and runs an operating point at each of the 32 codes on the extracted netlist. Each output is loaded by its own segment's switch parts from ``cells.SENSING_CELL``, the kit's thick-oxide devices themselves, with their drain and source at 0.25 V. A complement gets the same load as its true output. At DC the loads count by their gate leakage only. The bench compares every output with a Python model of the thermometer code, t\ *i* high when the code is at least *i*, written apart from the gates. It prints

- ``wrong_outputs``, the outputs on the wrong side of half the swing over all codes,
- ``margin_pct``, the largest distance of an output from the rail it must sit on, in per cent of vdd, and ``margin_code``,
- ``supply_na``, the largest supply current over the codes, and ``supply_code``.

The rows are in signoff/primitives.limits.toml. The function rows run at tt, ss, ff, sf and fs, each at 0 and 85 °C and 1.08 and 1.32 V, 20 points. The sf and fs corners were added to the file for them, so every row of the file without corners of its own now runs there too. The leakage row runs where the devices leak most, ff, 85 °C and 1.32 V, and holds the decoder to 2 % of the sensor's 5 µA. The area row is the plan's budget for the decoder. The complement cell has the same rows. All figures below are from ``signoff run signoff/primitives.toml -j 3`` at commit 7f63893, on the extracted cells. The run at commit aa8a969 gave the same figures.

====================================== ======================= ============= ============ ======
Row                                    Condition               Limit         Worst        Status
====================================== ======================= ============= ============ ======
``decoder_wrong_outputs``              20 points               0             0            met
``decoder_margin``                     20 points               ≤ 10 %        0.0042 %     met
``decoder_leakage``                    ff, 85 °C, 1.32 V       ≤ 100 nA      20.4 nA      met
``decoder_area``                       layout                  ≤ 2,000 µm²   1,016 µm²    met
``decoder_complement_wrong_outputs``   20 points               0             0            met
``decoder_complement_margin``          20 points               ≤ 10 %        0.0042 %     met
``decoder_complement_leakage``         ff, 85 °C, 1.32 V       ≤ 100 nA      33.9 nA      met
====================================== ======================= ============= ============ ======

The worst margin is at ff, 85 °C and 1.08 V. A static output sits at its rail but for the leakage into its node, so the margin is a few tens of µV there. The largest supply current of the decoder at 85 °C, at its worst code, at each corner:

=========== ============== ============== ================== ==================
Corner      1.08 V (nA)    1.32 V (nA)    complement 1.08 V  complement 1.32 V
=========== ============== ============== ================== ==================
tt          2.2            2.6            3.7                4.2
ss          0.25           0.33           0.37               0.48
ff          18.3           20.4           30.9               33.9
sf          4.1            4.4            5.1                5.5
fs          5.6            6.3            7.6                8.7
=========== ============== ============== ================== ==================

At 0 °C the decoder draws at most 0.9 nA and the complement decoder at most 1.4 nA, both at ff and 1.32 V.

Each kind of figure is held against a hand calculation or a second simulation by a pytest case on the schematic, ``tests/test_decoder_bench.py`` at commit 7f63893.

====================== ================================================================================ ==================================
Figure                 Hand calculation or second simulation                                            Agreement
====================== ================================================================================ ==================================
wrong outputs          the model against a truth table of the 3-bit decoder written out by hand, and    exact, every code of 2 to 5 bits
                       the gate list evaluated as logic against the model
supply current         the off branches of each gate's off network, a series stack as one, times one     20.57 nA against 21.18 nA at code
                       device's off current from a single-device run (0.53 nA NMOS, 0.25 nA PMOS)         24, ff, 85 °C, 1.32 V
margin                 the worst output's gate simulated alone, its inputs ideal, with the same loads   0.00311 % against 0.00305 %
====================== ================================================================================ ==================================

A pytest case also swaps ``t1`` and ``t2`` in a 2-bit schematic and finds the two wrong outputs at code 1.

Device group
------------

The device group draws several devices of one unit size in one matched array, with one dummy ring and one guard ring round them all. Each device, a member, has its own drain, gate and source nets and a whole number of units. Members share a net when you give them the same name, so three current sources on one gate and one supply are three members with the gate ``pg`` and the source ``vdd``. A member whose drain net is its gate net is diode-connected. The sensor's layout is to draw its loop's NMOS devices as one group and its PMOS mirror devices as another, in place of one separately ringed cell for each mirror, which is what its area needs ("Reference loop study" guide, "What part two finds").

Design
~~~~~~

The group is one grid of the library, with the array's dummies, tap strips, tracks, collectors and guard rings.

- Places go by their distance from the centre of the grid, in pairs that are point-symmetric about it, as in the ratioed mirror. Members take them with the fewest units first, so the smallest members sit nearest the centre.
- A member of an even count takes whole pairs, and its centroid lies on the centre. A member of an odd count takes the centre place where the grid has one (rows and columns both odd) and no smaller odd member took it. Otherwise its odd unit takes half of the nearest free pair and the next odd member the other half, so their centroids sit off the centre in opposite directions, by the unit's distance from the centre over each member's count.
- Every terminal of the ring's dummies sits on the net ``dummy``. That is a member's net, such as a common source, or a port of its own. Places that no member needs are dummies on the same net.
- With ``short_ends`` the two end columns hold short dummies of one finger and the unit's W, as in the switched-width array. Their L is 0.5 µm, 0.29 µm below W = 0.25 µm (M1.b inside Magic's device), or the unit's own L where that is shorter. A unit of four 0.25/9.2 µm devices in series has 38.86 µm of Activ against 1.24 µm for the short dummy, so short ends take 37.6 µm off each end of a row.

Parameters
~~~~~~~~~~

=============== ============================================================ ==============================================
Parameter       Meaning                                                      Checked
=============== ============================================================ ==============================================
``unit``        device kind, finger width W, length L, fingers, stack        the array's size range
``members``     ``Member(name, units, drain, gate, source)`` for each device  one or more, names lower-case and unique, units 1 or more
``rows``        active rows                                                  whole number of 1 or more
``columns``     active columns                                               whole number of 1 or more, units add up to at most rows × columns
``dummy``       the net of every dummy terminal                              a net name as below
``short_ends``  short dummies in the end columns                             True or False
=============== ============================================================ ==============================================

Every drain, gate, source and dummy net must be a lower-case net name. ``b`` and ``sub`` are the cell's own ports. A net that the schematic names itself, ``x_``\ *instance*\ ``_``\ *n* inside a stack of the unit or of a dummy, is refused by the library's shared rule for names, which also refuses a cell named after a kit device. A member with all three terminals on the dummy net would be one more dummy and is refused. You get a ``LayoutError`` or ``DeviceError`` that names the cause before any file is written, and a ``KitError`` for a kit other than ihp-sg13g2.

Ports
~~~~~

============== ========= ==============================================================
Port           Layer     Description
============== ========= ==============================================================
member nets    Metal2    every drain, gate and source net, one port each, drains first
``dummy``      Metal2    the dummy net, where it is no member's net
``b``          Metal1    body: the p-tap ring (NMOS) or the n-tap ring (PMOS)
``sub``        Metal1    substrate p-tap ring of a PMOS group only
============== ========= ==============================================================

The schematic from ``jerlin.schematic`` has one kit instance a unit, named after its member (``XSRC1_2`` is the second unit of ``src1``), and the dummies after them.

Reference cells and sweep
~~~~~~~~~~~~~~~~~~~~~~~~~

``group_pmos`` is three PMOS current sources of three units and an output copy of one, all on the gate ``pg`` and the source ``vdd``. ``group_nmos`` is an NMOS diode ``ref`` of ten units on ``vg`` and two single units ``copy_a`` and ``copy_b`` on its gate, each unit four 0.25/9.2 µm devices in series, as the reference loop study draws M1. The sweep puts the generator at the edges of its range. In the unit column "4 s" is a stack of four in series and a bare number the fingers.

=========================== ======================== ======== ===================================================== ======= =========
Cell                        Unit (W × L µm)          Grid     Members (units)                                       Ends    Area µm²
=========================== ======================== ======== ===================================================== ======= =========
``group_pmos``              pmos 4 × 5, 1            5 × 2    src1 3, src2 3, src3 3, copy 1, dummies on vdd        short   1,444
``group_nmos``              nmos 0.25 × 9.2, 4 s     12 × 1   ref 10 (diode), copy_a 1, copy_b 1, dummies on vss    short   1,454
``group_sweep_nmos_least``  nmos 0.15 × 0.13, 1      2 × 2    a 1, e 2, one spare place                             full    158
``group_sweep_pmos_least``  pmos 0.15 × 0.13, 1      1 × 3    a 1 (diode), e 2 on its gate                          short   302
``group_sweep_single``      pmos 1 × 1, 2            2 × 2    a 4, the only member, dummies on a port of their own  full    476
``group_sweep_many``        nmos 0.5 × 1, 1          3 × 5    eight members of 1 to 4 units, two diodes, a gate     full    598
                                                              capacitor (drain on the source), two sources
``group_sweep_hvnmos``      hvnmos 0.3 × 1, 2 s      2 × 2    a 2 (diode), e 2 on its gate                          short   239
``group_sweep_fingers``     pmos 0.5 × 0.5, 4        2 × 2    a 3, e 1                                              short   412
``group_sweep_pmos_stack``  pmos 0.25 × 9.07, 4 s    2 × 1    a 1 (diode), e 1 on its gate                          short   784
``group_sweep_narrow``      nmos 0.24 × 0.29, 3 s    1 × 3    a 1, e 2                                              short   194
``group_sweep_short_stack`` nmos 1 × 0.13, 2 s       1 × 2    a 1, e 1                                              full    151
=========================== ======================== ======== ===================================================== ======= =========

In ``group_pmos`` the columns are 7.70 µm apart and the rows 5.28 µm. No member has an even count and the grid has no centre place, so every centroid sits off the centre. ``src1`` sits 1.28 µm off it, ``src2`` and ``src3`` 2.18 µm, and ``copy`` 3.85 µm. A grid with a centre place would put ``copy`` on it, but 1 × 11 is a long row and 3 × 5 holds five spare places. In ``group_nmos`` the rows are 1.87 µm apart, ``ref`` sits on the centre, and ``copy_a`` and ``copy_b`` sit 0.935 µm either side of it.

All eleven cells passed DRC, LVS and extraction in ``signoff run signoff/primitives.toml --only drc,lvs,pex`` at commit 6ba7256, after ``python3 -m jerlin.build``, with the 61 cells of the other primitives. The areas are from that run. No bench measures the groups yet, so the groups have no rows in signoff/primitives.limits.toml and no planted fault.

``group_sweep_short_stack`` holds the grid to a stack at the least L. Before commit bd169b0 the grid's dummy tie reached over such a stack's inner strip, at W of 1 µm or more, and joined it to the dummy net. LVS then dropped those dummies from the layout as shorted devices, so this cell and an array of such stacks failed. Every other reference cell builds to the same bytes with the mended tie.

The tests in ``tests/test_group.py`` refuse a case just past each limit above and accept one just inside it, such as one unit more than rows × columns holds and a stack just past the latch-up length. They check the pattern of a 2 × 3 group by hand, every set of three members of 1 to 4 units on grids up to 4 × 5, where each member of even count lies on the centre, and the drawn places of three cells for point symmetry. They count the schematic's instances and gates against the drawn units and gates of four cells, and build one cell twice from empty caches to the same bytes.

Sensor cells
------------

The sensor's schematic places eight cells of the library, each through its own symbol from ``python3 -m jerlin.symbols``. One is the trim decoder above. The other seven are below. Their sizes are the sensor's design and stand in ``jerlin.cells`` (``TSENSE_CELLS``), so you change a size there and not in the schematic. ``make primitives`` builds them with the reference cells, and ``signoff run signoff/primitives.toml`` checks their DRC, LVS and extraction with the others. In the size column "4 s" is a stack of four in series and a bare number the fingers. Every group has short ends.

===================== ============================================ ================================================ ============ =========
Cell                  In the sensor                                Size and units                                   Grid         Area µm²
===================== ============================================ ================================================ ============ =========
``sensing_cell_2x10`` sensing array, Isense through the 31 trim    base 13 × 2.19 µm, t1 to t31 1.00 to 2.20 µm,    saas,         6,008
                      switches and the base's switch on ``en``     each 2 × 10 µm in series, hv switches of twice   22 rows
                                                                   the W/L at L = 3 µm, base switch 4 × 2/0.45 µm
``divider_tsense``    the loop's divider, Iref = VGS1/R and the    44 bars of 0.8 × 77.1 µm, tap after 13,          one row      4,004
                      sense gate at the tap                        k = 13/44 = 0.2955
``group_loop_nmos``   M1, the amplifier's tail, the replicas that  nmos 0.15 × 9.2, 4 s. m1 10 (diode), tail 1,      19 × 1       2,197
                      feed the cascodes' bias, the isense          replica 2, bias_in 3 (diode), bias_out 3,
                      cascodes' bias mirror                        dummies on vss
``group_loop_pmos``   M3 into the divider's top, M4 into M1, M5    pmos 4 × 5, 1. m3 3, m4 3, m5 3 on ``pg``,       3 × 3        1,325
                      for the ``iref`` pin                         dummies on vdd
``group_isense``      the isense mirror, its copy for the          pmos 0.5 × 10, 1. input 8, output 8, copy 1,     9 × 3        1,991
                      cascodes' bias, the amplifier's load         load_in 4 (diode), load_out 4, dummies on vdd
``group_cascodes``    every PMOS cascode outside the matched       pmos 2 × 1, 1. m3c, m4c and m5c 2 each, inputc   4 × 4        1,201
                      arrays                                       and outputc 5 each, dummies on vdd
``group_amplifier``   the loop amplifier's input pair              nmos 10 × 2, 2. input_vgs1 2, input_top 2 on     1 × 4        1,330
                                                                   ``tail``, dummies on vss
===================== ============================================ ================================================ ============ =========

All seven cells passed DRC, LVS and extraction in ``signoff run signoff/primitives.toml`` at commit 2f0d36a, after ``python3 -m jerlin.build``, with the 80 other cells of the library. The areas are from that run. The run ended SIGNOFF OPEN. Every row that failed was already on signoff/pending, and all ten planted faults were caught.

Only the sensing array has a bench. No bench measures the divider or the groups, so they have no rows in signoff/primitives.limits.toml and no planted fault aims at them. The divider's tap ratio of 13/44 and its resistance were not run.

Sensing array
~~~~~~~~~~~~~

``sensing_cell_2x10`` is the sensing cell's series of 3.1 % steps with longer sense devices, two 10 µm in series, and a wide base switch. Its widths follow a current-per-square table made at the sensor's density of 37 nA per square at tt, which is in ``jerlin.cells`` with the command that made it. ``python3 -m jerlin.benches.switched sensing_cell_2x10 --density 37`` measures it as the sensing cell is measured, and ``--leakage`` gives the all-off share. All figures are from ``signoff run signoff/primitives.toml`` at commit 2f0d36a, on the extracted cell. "Seven corners" are tt, ss, ff, sf and fs, and tt with rppd bcs and wcs.

===================================== ============================================ ============ ============ =========
Row                                   Condition                                    Limit        Worst        Status
===================================== ============================================ ============ ============ =========
``sensing_cell_2x10_step``            tt, each of 40 samples                       ≤ 3.9 %      3.30 %       met
``sensing_cell_2x10_step_corners``    seven corners, 0 to 85 °C, 1.08, 1.32 V      ≤ 3.9 %      3.53 % (ff,  met
                                                                                                85 °C, 1.32)
``sensing_cell_2x10_step_least``      tt, each of 40 samples                       ≥ 0.01 %     2.83 %       met
``sensing_cell_2x10_current``         seven corners                                80 to 109 nA 103.3 (ss)   met
``sensing_cell_2x10_range``           seven corners                                ≥ 2.12       2.511 (ss)   met
``sensing_cell_2x10_leakage``         seven corners at 85 °C                       ≤ 10 %       3.75 % (ff)  met
``sensing_cell_2x10_area``            layout                                       ≤ 8,500 µm²  6,008 µm²    met
===================================== ============================================ ============ ============ =========

=========== ========== ============= ======== ============ ============ =====================
Corner      Gate (mV)  Code 15 (nA)  Range    Least step   Largest step All off at 85 °C
=========== ========== ============= ======== ============ ============ =====================
tt, 27 °C   124.8      94.47         2.572    3.08 %       3.11 %       0.90 %
ss, 27 °C   161.5      103.33        2.511    2.75 %       3.18 %       0.25 %
ff, 27 °C   89.1       86.28         2.640    3.02 %       3.49 %       3.75 %
sf, 27 °C   143.1      98.79         2.541    2.92 %       3.14 %       0.47 %
fs, 27 °C   106.9      90.27         2.606    3.06 %       3.28 %       1.82 %
=========== ========== ============= ======== ============ ============ =====================

The rppd corners give the tt figures, since the cell holds no resistor. Over 0 to 85 °C at 1.08 and 1.32 V the range runs from 2.493 (ss, 0 °C) to 2.652 (ff, 85 °C) and the current at code 15 from 85.8 nA (ff, 85 °C) to 105.6 nA (ss, 0 °C). The supply moves no figure by more than 0.03 % of its value.

The current row checks the cell at the sensor's density, not at the sensor's own bias, on which its design puts code 15 near 88 nA. Its band is about 15 % either side of the 94.47 nA at tt. The range row asks for what the sensor needs, its untrimmed spread of 1.87 over the 15 crossings times (1 + 3σ)/(1 − 3σ) with σ of the ratio 1.93 % over 200 fresh seeds, 2.12. Both figures are in the guide "tsense, the temperature sensor". The narrow-width term's own margin is not in it yet. Its figure above comes from the same run at commit 2f0d36a, whose bench the row reads unchanged. Thirty-one steps of 3.1 % give 1.031\ :sup:`31` = 2.58.

The figures at tt agree with a hand calculation from the width table. Each device's width over its 20 µm length, times the table's current per square at that width, summed over the segments that are on, gives 59.84 nA at code 0, 94.50 nA at code 15 and a range of 2.573, against 59.83 nA, 94.47 nA and 2.572 from the bench.

Guard-ring check
----------------

You check the ring of any NMOS cell with::

    python3 -m jerlin.checks.guard_ring build/primitives/sense_array.gds

``make check`` runs it on the sensing array, on both NMOS pairs, since the plan rings the reference device too, on both switched arrays, on the sensing cell and on the NMOS device group ``group_nmos``.

The ring is the AND of Activ, pSD and Metal1. It passes when that ring is one closed loop with every NMOS gate of the cell inside it and a contact on each side. It fails with one line for each fault: ring missing, ring open (with the gap's place and layers), gates outside, a side without contacts, or a file it can't read.

Planted faults
--------------

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. Its first line says that it is a deliberate test bug.

============================ ========================================================= ================================= ==========================
Fault                        Patch                                                     Must fail                         Run at commit 2a7c349
============================ ========================================================= ================================= ==========================
``finger_opened``            drops the Via2 of one unit's drain strip                  lvs of ``sense_array``            caught
``poly_spacing_cut``         draws two gate poly pieces 0.15 µm apart in each grid     drc                               caught at 7d3209e
``guard_ring_missing``       leaves out the p-tap ring                                 the guard-ring check              caught
``pair_gate_swapped``        wires one unit of a to the gate of b                      lvs of ``pair_reference``         caught
``mirror_diode_swapped``     puts a cascoded mirror's gates on the output              lvs of ``mirror_nmos``            caught
``trim_switch_swapped``      gives the switches of t1 and t31 each other's gate port   lvs of ``switched_thermometer``   caught
``divider_tap_moved``        labels every divider tap one bar higher in the layout     ``divider_tap_ratio``             caught at 6c4d9f9
``switch_thin_oxide``        draws the thermometer's switches in thin oxide            ``switch_leakage``                caught
``decoder_input_swapped``    gives the gate of ``lb5`` trim1 for trim0 on one input,   ``decoder_wrong_outputs``         caught at aa8a969, 7f63893
                             in layout and schematic
``decoder_layout_swapped``   the same, in the layout only                              lvs of ``decoder``                caught at aa8a969, 7f63893
============================ ========================================================= ================================= ==========================

The poly spacing fault was not counted as caught while the configuration held the unbuilt divider cells, which failed drc on purpose. A failing DRC item is named CELL/RULE, so no item could go from pass to fail. The configuration now lists only built cells, and the run at commit 7d3209e caught all 7 faults.

Cells not drawn yet
-------------------

Every primitive cell of the plan is drawn. A cell of the plan not drawn yet would stand in a table here, with its own row on signoff/pending under a ``library:`` key, and stay out of signoff/primitives.toml until it is built, because a cell that fails on purpose would hide a planted fault in its check.
