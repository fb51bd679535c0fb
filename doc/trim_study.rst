Trim study
==========

The 5-bit trim switches segments of the sensing array on and off. A switch whose gate sits at vdd and which saturates works as a source follower, so its segment's drain follows the supply and the ratio moves with it (finding F3 of "Design review of the sensor plan"). This study tries three ways to switch the segments on the reference loop, holds each against the supply row with the pins at both ends of the readout's range, and draws the chosen one as the library's ``sensing_cell``.

The sensing cell
----------------

All three ways share the sense devices. The present thermometer runs near 68 nA per square at the loop's tap and carries too much current, so the cell is scaled to W × 0.8 and L / 0.75, with each segment's W·L about kept. Every sense device is three 6.7 µm devices in series, inside the model's range. At the loop's density of 40.7 nA per square (reference loop study, chosen point at tt) it carries about 0.1 µA at code 15.

================ ==================================================================================================
Part             Size
================ ==================================================================================================
base             13 devices of 2.19 µm, always on behind its switch on ``en``
trim segments    t1 to t31, 1.00 to 2.20 µm, each adding 3.1 % to the current before it at tt
widths           from the current per square against width at the loop's density, made at tt by ``python3 -m jerlin.benches.width_density`` (the table and its command are in ``jerlin.cells``)
================ ==================================================================================================

A step of 3.1 % keeps the ff corner, where a narrow device carries more per square against a wide one than at tt, under the 3.9 % worst step of finding F10. The current-per-square tables at ss and ff differ from tt's in opposite senses, so a table averaged over the corners gave the same widths, and segments of identical devices would need about 225 devices for 3 % steps, several times the area.

The three ways
--------------

================ ================================================================================================
Way              Switches
================ ================================================================================================
``wide``         thick-oxide series switches of twice their segment's W/L, L = 3.1 µm, gates at vdd
``steering``     pairs of the least thin-oxide switches (0.15/0.13 µm) that steer each segment to d or to a dump node, gates at vdd and their complements; a copy of the NMOS cascode holds the dump node with d
``level``        thick-oxide series switches at their segment's W/L, L = 6.1 µm, gates at a fixed 1.0 V, an ideal source here
================ ================================================================================================

Each way runs on the loop of part two's first attempt of the reference loop study, with its device biases and its regulated NMOS cascode on d. ``python3 -m jerlin.study.trim`` records for each way the ratio change at code 15 from 1.08 to 1.32 V at 0, 27 and 85 °C at tt, ss, ff, sf and fs with each pin at 0.4 V or vdd − 0.45 V, the share of the first segment's current that flows into d with every switch to d off at ff, 85 °C, the supply current at ss and sf, 85 °C, 1.32 V, rppd bcs at codes 0, 15 and 31, and the cell's area drawn with the library. Each worker runs in a folder of its own, and the first failing deck stops the study with its name. ``python3 -m jerlin.study.trim --report`` writes the tables below from the last run.

Results
-------

The tables are from ``python3 -m jerlin.study.trim -j 7`` at commit 72f0aee.

.. include:: ../study/trim/tables.rst

All three ways hold the ratio within 0.75 % over the supply, with the pins at either end. The concept of the plan moved +1.58 to +3.45 % with thick-oxide switches at a fifth of their W/L and a plain cascode. Here the regulated cascode holds d, and each series switch has twice or once its segment's W/L, so it stays deep in triode. The worst point of every way is ss, 85 °C, with isense low and iref high.

The study chooses ``wide``. It moves the ratio by +0.17 % at worst, leaks 1.2 % of the first segment at ff, 85 °C, against 10 %, and takes the least area. Its gates are plain vdd-level logic, so the trim decoder drives them directly. ``level`` moves less, +0.10 %, but needs a level generator that the sensor does not have, and ``steering`` moves most, +0.41 %, needs both senses of each gate and a second cascode, and takes 29 % more area.

What the decoder drives
-----------------------

====================== ==============================================================================
Switch gates           Level and sense
====================== ==============================================================================
``t1`` to ``t31``      vdd-level logic, true: t_i high turns segment i on, at code c segments 1 to c
``en``                 the base's switch, not the decoder's
load                   each output drives one thick-oxide switch of the cell, 0.30 to 0.67 µm by 3.1 µm
====================== ==============================================================================

What was not run
----------------

The study ran on the loop of part two's first attempt, whose devices fall short of saturation at some 1.08 V corners (reference loop study, part two), so the ratio change there rests on that loop. The fixed gate level of ``level`` is an ideal source. The sensing cell's range, 2.51 at ss, is below the 4.12 that the chosen loop needs, and no 5-bit thermometer with steps of 3.9 % or less reaches it. signoff/pending names the row with its figure.
