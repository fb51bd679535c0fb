Unit-device array
=================

The unit-device array is the first primitive of the library and the sensing array of tsense. It places rows by columns of identical MOS units and puts each unit on the drain net of its segment. A ring of dummy units surrounds the active units, tap strips run between the columns, and a p-tap guard ring closes round the whole cell.

Design
------

Each unit comes from Magic's SG13G2 generator (``sg13_lv_nmos`` or ``sg13_lv_pmos``), drawn once for each size and cached in build/devices/. The array places the units on a regular grid and wires them with klayout.db.

- Dummies on every edge have gate, drain and source tied to the array's source net, so they stay off.
- The smallest segments sit nearest the centre of the grid, and larger segments fill rings round them. Each segment's centroid therefore lies near the array's centre.
- Sources run on vertical Metal2 columns to a Metal3 bus above the top row. Each row carries one Metal3 track for the gate and one for each segment present in it. The tracks end on vertical Metal2 collectors at the right edge, one for each net.
- Tap strips between unit columns keep every channel within the kit's latch-up distance (LU.b, 20 µm) of a substrate tie. For a PMOS array they are n-taps inside one NWell, with an n-tap ring round the well and the p-tap ring outside it.

Parameters
----------

=============== ============================================================ =========================================
Parameter       Meaning                                                      Checked
=============== ============================================================ =========================================
``unit``        device kind, finger width W, length L, fingers               kind known, W ≥ 0.15 µm, L ≥ 0.13 µm, 5 nm grid
``rows``        active rows                                                  whole number of 1 or more
``columns``     active columns                                               whole number of 1 or more
``segments``    (name, units) pairs in drain-net order                       names unique and lower-case, units add up to rows × columns
=============== ============================================================ =========================================

A bad parameter raises ``DeviceError`` or ``ArrayError`` with the reason, before any file is written.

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
``sense_array``      nmos 2.4 × 24 µm, 1    16 × 4   base 33, t0 1, t1 2, t2 4, t3 8, t4 16     11,272
``nmos_array_small`` nmos 1 × 5 µm, 2       2 × 2    ref 1, out 3                               715
``pmos_array_small`` pmos 1 × 2 µm, 2       2 × 2    ref 2, out 2                               657
==================== ====================== ======== ========================================== =========

The sense unit has W·L = 57.6 µm² and W/L = 0.1. At 22.5 nA per square the array carries 74 nA at code 0 and 144 nA at code 31. The base of 33 units keeps every trim step at or below 1/33 = 3.0 %. The areas are from ``signoff run signoff/primitives.toml`` at commit e5afe50.

Results
-------

The bias bench (``python3 -m jerlin.bias_bench``) runs as a signoff command bench on the extracted sensing array with wire resistance. It finds the gate voltage at which a mismatch-free unit carries 22.5 nA per square at VDS = 0.25 V, then measures every segment of the extracted array and of its schematic at that gate. All figures below are from ``signoff run signoff/primitives.toml`` at commit e5afe50.

========== ============ ========================= ===========================
Corner     Gate (mV)    Current per square (nA)   Extracted against schematic
========== ============ ========================= ===========================
tt, 27 °C  87.9         22.50                     −0.014 %
ss, 27 °C  115.2        22.50                     −0.014 %
ff, 27 °C  61.0         22.50                     −0.015 %
========== ============ ========================= ===========================

===================================== ========== ============ ==========================
Row                                   Limit      Measured     Status
===================================== ========== ============ ==========================
``array_density``                     ±15 %      −0.015 %     met at tt, ss and ff
``array_unit_mismatch`` (40 seeds)    ≤ 0.02     0.0138       met at tt
``switch_leakage``                    ≤ 10 %     not measured open, switches not drawn
===================================== ========== ============ ==========================

The mismatch row agrees with a hand calculation. The kit gives σVT = 3.9 mV·µm / √57.6 µm² = 0.51 mV. With a weak-inversion slope of about 1.35 × 25.9 mV this is 1.5 % of current, and the width and mobility terms add less than 0.2 %. The 40 samples gave 1.38 %, within the ±11 % that 40 samples allow on a σ. A unit of 2 × 20 µm (40 µm²) gave 2.31 % in a run of the same configuration before commit e5afe50, which is why the unit grew.

The two small arrays have no bench. signoff checks their DRC, LVS and extraction only.

A pytest case simulates the schematic of the whole array at the searched gate and finds 22.5 nA per square and 2.25 nA in the one-unit segment, within 1 %. This is the second simulation that holds the bench's density and unit figures against a factor of 2.

Guard-ring check
----------------

You check the ring of any NMOS array with::

    python3 -m jerlin.guard_ring build/primitives/sense_array.gds

The ring is the AND of Activ, pSD and Metal1. It passes when that ring is one closed loop with every NMOS gate of the cell inside it and a contact on each side. It fails with one line for each fault: ring missing, ring open (with the gap's place and layers), gates outside, a side without contacts, or a file it can't read.

Planted faults
--------------

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project.

====================== ========================================================= ===========================
Fault                  Patch                                                     Must fail
====================== ========================================================= ===========================
``finger_opened``      drops the Via2 strap of one unit's drain                  lvs
``poly_spacing_cut``   pulls two gates of the array to 0.15 µm apart             drc
``guard_ring_missing`` leaves out the p-tap ring                                 the guard-ring check
====================== ========================================================= ===========================

All three were caught in the run at commit e5afe50.
