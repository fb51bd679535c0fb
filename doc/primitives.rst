Unit-device array
=================

The unit-device array is the first primitive of the library and the sensing array of tsense. It places rows by columns of identical MOS units and puts each unit on the drain net of its segment. A ring of dummy units surrounds the active units, tap strips run between the columns, and a p-tap guard ring closes round the whole cell.

Design
------

Each unit comes from Magic's SG13G2 generator (``sg13_lv_nmos`` or ``sg13_lv_pmos``), drawn once for each size and cached in build/devices/. The array places the units on a regular grid and wires them with klayout.db. All coordinates are whole database units of 1 nm, and every box lies on the kit's 5 nm grid. Every rule value comes from the rule table of the kit's KLayout PCell library by its name, such as ``M1_b`` or ``V1_c1``.

- Dummies on every edge have gate, drain and source tied to the array's source net, so they stay off.
- The smallest segments sit nearest the centre of the grid, and larger segments fill rings round them. Each segment's centroid therefore lies near the array's centre.
- Every source and drain strip drops on a Metal2 stub to a Metal3 track of its row. A row has one source track and one track for each segment present in it. The gate rises on a Metal1 riser and a Metal2 pad to a gate track above the unit.
- The tracks end on vertical Metal2 collectors at the right edge, one for each net, each labelled at its foot.
- Tap strips between unit columns tie the substrate (NMOS) or the well (PMOS) beside every unit. For a PMOS array they are n-taps inside one NWell, with an n-tap ring round the well and the p-tap ring outside it.

Parameters
----------

=============== ============================================================ ==========================================
Parameter       Meaning                                                      Checked
=============== ============================================================ ==========================================
``unit``        device kind, finger width W, length L, fingers               see the size range below
``rows``        active rows                                                  whole number of 1 or more
``columns``     active columns                                               whole number of 1 or more
``segments``    (name, units) pairs in drain-net order                       names unique and lower-case, units add up to rows × columns
=============== ============================================================ ==========================================

Size range
----------

The array draws every unit size it accepts clean in DRC and LVS. It refuses any other size before any file is written, with a ``DeviceError`` or ``LayoutError`` that names the reason or the rule.

=================================== ========================================== ==================================================
Limit                               Value                                      Reason
=================================== ========================================== ==================================================
least finger width W                0.15 µm                                    Act.a
least length L                      0.13 µm                                    Gat.a
grid of W and L                     0.01 µm                                    Magic rounds W and L to 10 nm, and LVS would find the rounded size
W below 0.25 µm                     L at most 0.29 µm                          M1.b inside Magic's own device
PMOS unit Activ                     nf·L + 0.74 + (nf − 1)·0.44 ≤ 38.34 µm     LU.a, 20 µm to the n-taps on each side
NMOS unit Activ                     nf·L + 0.74 + (nf − 1)·0.44 ≤ 38.96 µm     LU.b, 20 µm to the p-taps on each side
W and L                             finite numbers                             a NaN or infinite value is refused
=================================== ========================================== ==================================================

The longest unit is 37.6 µm for PMOS and 38.22 µm for NMOS at one finger, and 9.07 µm and 9.22 µm at four fingers. The kit's deck flags LU.b only for a device with no p-tap within 20 µm at all. The array holds every part of the Activ within 20 µm of a tap, as the rule's text asks.

Ports
-----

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
---------------

``make primitives`` writes each reference cell's GDS and schematic netlist into build/primitives/. The schematic comes from ``jerlin.schematic``, which reads the same parameters and none of the layout.

==================== ====================== ======== ========================================== =========
Cell                 Unit (W × L, fingers)  Grid     Segments (units)                           Area µm²
==================== ====================== ======== ========================================== =========
``sense_array``      nmos 2.4 × 24 µm, 1    16 × 4   base 33, t0 1, t1 2, t2 4, t3 8, t4 16     11,057
``nmos_array_small`` nmos 1 × 5 µm, 2       2 × 2    ref 1, out 3                               661
``pmos_array_small`` pmos 1 × 2 µm, 2       2 × 2    ref 2, out 2                               604
==================== ====================== ======== ========================================== =========

The sense unit has W·L = 57.6 µm² and W/L = 0.1. At 22.5 nA per square the array carries 74 nA at code 0 and 144 nA at code 31. The base of 33 units keeps every trim step at or below 1/33 = 3.0 %.

Size sweep
----------

The sweep cells put the generator at the edges of its range, one cell for each edge and kind. signoff checks DRC, LVS and extraction of each, like the reference cells. Each size in the table exists for both ``nmos`` and ``pmos``.

================================ ===================== ======== ============= =============
Cell (``nmos_`` or ``pmos_``)    Unit (W × L µm, nf)   Grid     NMOS µm²      PMOS µm²
================================ ===================== ======== ============= =============
``sweep_least``                  0.15 × 0.13, 1        2 × 2    167           323
``sweep_fingers``                0.15 × 0.13, 4        2 × 3    290           498
``sweep_single``                 0.24 × 0.29, 1        1 × 1    101           220
``sweep_row``                    0.25 × 0.30, 1        1 × 4    184           363
``sweep_column``                 1 × 1, 2              4 × 1    315           525
``sweep_wide``                   5 × 0.5, 3            2 × 2    612           914
``sweep_tall``                   20 × 0.5, 1           1 × 2    1,058         1,582
``sweep_longest``                0.25 × longest, 1     1 × 1    1,047         1,586
``sweep_longest_fingers``        0.25 × longest, 4     1 × 1    1,046         1,586
================================ ===================== ======== ============= =============

The longest L is 38.22 µm (NMOS) and 37.6 µm (PMOS) at one finger, and 9.22 µm and 9.07 µm at four. The tests build sizes just inside and just past each limit of the size range and check that the refusal names its rule.

Results
-------

All figures in this section are from ``signoff run signoff/primitives.toml`` at commit 7848a83 (``make signoff``). Every built cell, the 3 reference cells and the 18 sweep cells, passed DRC, LVS and extraction in that run. The 8 cells of the plan that are not drawn yet are on the pending list.

The bias bench (``python3 -m jerlin.benches.bias``) runs as a signoff command bench on the extracted sensing array with wire resistance. It finds the gate voltage at which a mismatch-free unit carries 22.5 nA per square at VDS = 0.25 V, then measures every segment of the extracted array and of its schematic at that gate.

========== ============ ========================= ===========================
Corner     Gate (mV)    Current per square (nA)   Extracted against schematic
========== ============ ========================= ===========================
tt, 27 °C  87.9         22.50                     −0.004 %
ss, 27 °C  115.2        22.50                     −0.004 %
ff, 27 °C  61.0         22.50                     −0.004 %
========== ============ ========================= ===========================

===================================== ========== ============ ==========================
Row                                   Limit      Measured     Status
===================================== ========== ============ ==========================
``array_density``                     ±15 %      −0.004 %     met at tt, ss and ff
``array_unit_mismatch`` (40 seeds)    ≤ 0.02     0.0138       met at tt
``switch_leakage``                    ≤ 10 %     not measured open, switches not drawn
===================================== ========== ============ ==========================

The mismatch row agrees with a hand calculation. The kit gives σVT = 3.9 mV·µm / √57.6 µm² = 0.51 mV. With a weak-inversion slope of about 1.35 × 25.9 mV this is 1.5 % of current, and the width and mobility terms add less than 0.2 %. The 40 samples gave 1.38 %, within the ±11 % that 40 samples allow on a σ. A unit of 2 × 20 µm (40 µm²) gave 2.31 % in a run of the same configuration before commit e5afe50, which is why the unit grew.

The small arrays and the sweep cells have no bench. signoff checks their DRC, LVS and extraction only.

A pytest case simulates the schematic of the whole array at the searched gate and finds 22.5 nA per square and 2.25 nA in the one-unit segment, within 1 %. This is the second simulation that holds the bench's density and unit figures against a factor of 2.

Guard-ring check
----------------

You check the ring of any NMOS array with::

    python3 -m jerlin.checks.guard_ring build/primitives/sense_array.gds

The ring is the AND of Activ, pSD and Metal1. It passes when that ring is one closed loop with every NMOS gate of the cell inside it and a contact on each side. It fails with one line for each fault: ring missing, ring open (with the gap's place and layers), gates outside, a side without contacts, or a file it can't read.

Planted faults
--------------

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. Its first line says that it is a deliberate test bug.

====================== ========================================================= =========================== ==========================
Fault                  Patch                                                     Must fail                   Run at commit 7848a83
====================== ========================================================= =========================== ==========================
``finger_opened``      drops the Via2 of one unit's drain strip                  lvs of ``sense_array``      caught
``poly_spacing_cut``   draws two gate poly pieces 0.15 µm apart in each array    drc                         see below
``guard_ring_missing`` leaves out the p-tap ring                                 the guard-ring check        caught
====================== ========================================================= =========================== ==========================

The poly spacing fault makes Gat.b fail in every cell of the fault run, but signoff does not count it as caught. While the drc check holds the open rows of the unbuilt cells, signoff names a failing item CELL/RULE and a passing one CELL, so no item can go from pass to fail. The row stays on the pending list with a reason that starts with 'tool:'. ``tests/test_faults.py`` stands in. It applies the same patch to a copy of the package, builds ``nmos_array_small`` clean and planted, and finds no Gat.b space below 0.18 µm in the clean cell and one in the planted cell.
