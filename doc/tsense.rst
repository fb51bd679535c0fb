tsense, the temperature sensor
==============================

tsense turns temperature into a current ratio. A reference loop holds VGS1 of a diode-connected NMOS string near its zero-temperature-coefficient point and sets Iref = VGS1/R through an rppd divider. The divider's tap puts k·VGS1 on the gate of an NMOS sensing array in weak inversion, whose current rises about 3 %/K. PMOS mirrors copy both currents to the pins isense and iref, and the readout measures Isense/Iref. A 5-bit thermometer trim on the sensing array's width sets the ratio once at 27 °C.

This guide covers the sensor's schematic in xschem, its netlist and the benches that run on it. The layout is not drawn yet, so every row of the specification runs on the schematic netlist. The temperature bench comes next, and its rows are open on signoff/pending.

The design
----------

The top schematic ``xschem/tsense.sch`` places four blocks, each a schematic with its symbol. The library's cells enter as symbols whose subcircuits the library's schematic writer makes, so that LVS of the layout will compare like with like.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Block
     - Devices
     - Purpose
   * - ``tsense_reference``
     - M1 of ten strings of four 0.15/9.2 µm units, the amplifier's tail and the cascode replicas in ``group_loop_nmos``. The amplifier's pair of 40/2 µm a side in ``group_amplifier``. ``divider_tsense`` of 44 bars, tap after 13 (k = 0.2955). The PMOS cascodes' bias diode, two 0.5/10 µm in series. Gate capacitors of 10/10 µm on the PMOS gates (pg) and on VGS1
     - Holds the divider's top at VGS1, so Iref = VGS1/R, and puts k·VGS1 on the tap
   * - ``tsense_mirrors``
     - M3, M4 and M5 of three 4/5 µm units each in ``group_loop_pmos``. The isense mirror of eight 0.5/10 µm units a side, its copy of an eighth of Isense and the amplifier's load in ``group_isense``. Every PMOS cascode in ``group_cascodes``. The isense cascodes' bias diode, three 0.7/10 µm in series, and its floor current, two 0.5/10 µm in series
     - Sources Iref into the divider's top, M1 and the iref pin, and Isense into the isense pin
   * - ``tsense_sensing``
     - ``sensing_cell_2x10`` with the trim ``decoder``. The regulated cascode MN of 10/5 µm on the array's drain d, its gain stage of four 0.3/9.2 µm in series with a 1.2/10 µm PMOS load, and a 10/10 µm gate capacitor on the cascode's gate
     - Sense current with a TCC near 2.9 %/K, its drain held by the cascode
   * - ``tsense_enable``
     - An inverter of en. On en low, pull-ups of pg and of the PMOS cascodes' gate, and pull-downs of VGS1, of the regulated cascode's gate and of the detector. A detector on VGS1 whose pull-up is gated by en, and thick-oxide injectors that pull pg and the PMOS cascodes' gate low while the loop is off
     - Starts the loop and powers it down

The amplifier compares VGS1 with the divider's top and drives the gates of M3, M4 and M5, so the top follows VGS1. M1 is diode-connected and fed by the cascoded M4. The sensing array's base switch takes en on its gate, so the base's leakage is cut when en is low.

Pins
----

=========== =========== ==================================================================
Pin         Direction   Description
=========== =========== ==================================================================
vdd         supply      1.08 to 1.32 V
vss         supply      ground and substrate
en          input       high enables the sensor, low leaves leakage only. Drive en from logic on the sensor's own
                        vdd. A high level below vdd turns on the pull-ups of pg and of the cascodes' gate at the
                        fast corners when hot, so the ratio falls. With en held at a fixed level while vdd moves,
                        the ratio change over supply fails its limit at ff, 85 °C.
trim0 to 4  input       static trim code, trim0 the least bit, vdd-level logic
isense      output      sense current, sourced into a readout held from 0.4 V to vdd − 0.45 V
iref        output      reference current, same compliance as isense
=========== =========== ==================================================================

The plan writes the trim pins as trim[4:0]. The schematic names them trim0 to trim4, so that xschem's netlist and the benches use plain names.

Building the netlist
--------------------

``make netlist`` runs ``python3 -m jerlin.netlist``. It calls xschem in batch with ``xschem/xschemrc``, which loads the kit's symbols from ``$PDK_ROOT`` and the project's own, and writes ``build/xschem/tsense.spice`` with the library cells' subcircuits in front of xschem's netlist. It refuses a netlist that holds any element but a subcircuit instance, an instance of a model that neither the netlist nor the kit defines, ``m=`` on one of the project's own subcircuits, or a symbol that xschem marks as missing.

The library cells' symbols in ``xschem/cells/`` are written by ``python3 -m jerlin.symbols``. A test holds them equal to what the generator writes, so you run the command after you change a cell's ports.

Testbenches in xschem
---------------------

Two testbenches in xschem/tb/ run the sensor from xschem. They are named by analysis, as the kit's own xschem tests are, and each holds its sources, the kit's models and its ngspice control block. You open one and run it as it stands.

======================== =================================================================================================
Testbench                What it runs and prints
======================== =================================================================================================
``dc_tsense_op``         One operating point. It prints Isense, Iref, their ratio, VGS1, the supply current and the loop error, the divider's top less VGS1.
``dc_tsense_supply``     An operating point at 1.08 V and another at 1.32 V. It prints the ratio, the supply current and the loop error at each, and the ratio's change in %.
======================== =================================================================================================

Both feed the sensor as its op and supply benches do.

================= ======================== ===================================================================
Pin               Source                   Value
================= ======================== ===================================================================
vdd               ``Vvdd``                 parameter ``vdd``, 1.08 V
vss               ``Vvss``                 0 V
en                ``Een``                  vdd
trim0 to trim4    ``Etrim0`` to ``Etrim4`` vdd for each bit that is set in parameter ``code``, else 0 V. The code is 15.
isense            ``Visense``              0.5 V
iref              ``Viref``                0.5 V
================= ======================== ===================================================================

``Een`` and the trim sources are voltage-controlled sources driven from vdd, so en and the trim pins follow the supply when it moves. The supply current is the current of ``Vvdd`` alone.

Running a testbench
~~~~~~~~~~~~~~~~~~~

Write the sensor's netlist, then open the testbench with the project's xschemrc::

    make netlist
    xschem --rcfile xschem/xschemrc xschem/tb/dc_tsense_op.sch

Press Netlist and then Simulate. xschem writes the netlist in build/xschem/ and runs ngspice there. In batch, from the project's root::

    make netlist
    xschem -n -s -q -x --rcfile xschem/xschemrc xschem/tb/dc_tsense_op.sch
    cd build/xschem && ngspice -b dc_tsense_op.spice

You set the supply, the code and the temperature in block NGSPICE (``.param vdd=1.08 code=15`` and ``.temp 27``), and the process corner in block MODELS (``mos_tt`` of both MOS libraries and ``res_typ`` of the resistor library). ``dc_tsense_supply`` takes its low end from ``vdd`` and its high end from the line ``alter Vvdd dc = 1.32``.

How the sensor enters
~~~~~~~~~~~~~~~~~~~~~

A testbench doesn't place the sensor's symbol. Block SENSOR includes tsense.spice from xschem's netlist folder, the file that make netlist writes, and places the sensor as instance ``xdut`` with a plain x line. You reach its nets with the same paths as in the sensor's benches, such as ``v(xdut.vgs1)``.

xschem writes a subcircuit for every symbol that a schematic loads, even when the instance has ``spice_ignore`` or ``spice_sym_def``. A placed tsense symbol would therefore define tsense a second time beside the included netlist, and ngspice keeps the first of two definitions with no more than a warning. The library cells' subcircuits are only in tsense.spice, so xschem's own expansion of the sensor can't run alone either. The testbench simulates the netlist and not the schematic you have open, so run make netlist again after you change the sensor's schematic or a library cell.

Block MODELS loads the kit's compiled models with ``pre_osdi``, and block NGSPICE sets one thread, so a testbench needs no .spiceinit. A .spiceinit of your own that loads the same models does no harm. The control block sets the nodeset and the transient operating point (``optran``, 200 µs) of the sensor's benches.

Results
~~~~~~~

Figures at code 15, tt, 27 °C, from the batch commands above for both testbenches at commit c06e5ac.

======================= ============ ============
Figure                  1.08 V       1.32 V
======================= ============ ============
Isense                  87.600 nA    not printed
Iref                    377.97 nA    not printed
Isense / Iref           0.231761     0.232395
VGS1                    413.16 mV    not printed
supply current          1.5859 µA    1.6647 µA
loop error              −1.13 mV     −0.87 mV
ratio change                         +0.2736 %
======================= ============ ============

The sensor's bench circuit from ``jerlin.benches.tsense``, run with the same points, gives 0.231761 and 0.232395 and a change of +0.2737 %. ``python3 -m pytest -q tests/test_testbenches.py`` netlists and runs both testbenches in a folder of its own and holds them to that circuit, within 1e-4 of the ratio and 0.005 points of the change. It passed at the same commit.

The Simulate button was not run, because the machine that made these figures has no display. No other corner, temperature or code was run in the testbenches.

Benches
-------

signoff runs each bench once for each corner and sample, with the sensor's netlist and the kit's header. Every operating point is refused when Isense, Iref or the supply current is not positive, or when the divider's top lies more than 10 mV from VGS1.

=========== ================================================================== ==========================================
Bench       What it does                                                       Figures
=========== ================================================================== ==========================================
``op``      operating points at 1.08 V, 0 and 85 °C, codes 0 and 31            ``headroom_mv``, the device and the point
                                                                               that set it
``supply``  operating points at 1.08 and 1.32 V, codes 0, 15 and 31, pins      ``ratio_change_pct``, its sign and code,
            at 0.5 V or as ``SIGNOFF_SENSE_PIN_HIGH`` and                      ``idd_ua``
            ``SIGNOFF_REF_PIN_HIGH`` set them
``point``   operating point at code 15 at the corner's supply and              Isense, Iref, ratio, VGS1, tap, supply
            temperature, and 1 K either side                                   current, ``tcc_pct_per_k``
``kick``    20 nA for 200 ns into pg and into the cascode's gate, code 15      settling to 1 %, peak, excursions
``trim``    operating points at codes 31 and 0 at 27 °C and 1.2 V, the         ``ratio_error_pct``, ``code``,
            ratio at all 32 codes and the trim search                          ``density_na``
            (``python3 -m jerlin.benches.trim``)
``startup`` en rising, a supply ramp and en falling, code 15                   ``started``, ``settle_us``,
            (``python3 -m jerlin.benches.startup``)                            ``off_current_na``
=========== ================================================================== ==========================================

ngspice needs gmin stepping at every operating point of the sensor. Where that fails it falls back on a transient from power-up, which the benches run for 200 µs by Gear's method. The default of 10 µs stopped before the tap and the cascode's gain stage settled, and one point, tt at 27 °C, 1.08 V, code 0 with both pins high, sat 14 mV off the closed loop with Isense 13 % low. By the trapezoidal rule even 200 µs left Iref 19 % low at such a point with the loop closed, where Gear's method lands within 2e-6 of gmin stepping.

Operating point
---------------

``signoff sim signoff/tsense.toml point --schematic --corner CORNER`` at commit 3c21c83 gives the operating point at 27 °C, 1.2 V, code 15, with pins at 0.5 V. "bcs" and "wcs" are rppd's corners.

=========== ============ ========== ======== ========== ========= ================ ============
Corner      Isense (nA)  Iref (nA)  Ratio    VGS1 (mV)  Tap (mV)  Supply (µA)      TCC (%/K)
=========== ============ ========== ======== ========== ========= ================ ============
tt          87.78        378.17     0.2321   413.2      121.8     1.623            2.853
tt bcs      104.72       439.67     0.2382   432.6      127.5     1.870            2.822
tt wcs      75.54        330.31     0.2287   396.9      117.0     1.434            2.879
ss          82.16        474.32     0.1732   518.1      152.8     1.910            2.970
ss bcs      99.36        547.98     0.1813   538.9      158.9     2.198            2.940
ss wcs      69.89        416.71     0.1677   500.5      147.6     1.688            2.994
ff          86.22        276.99     0.3113   303.1      89.2      1.306            2.763
ff bcs      101.73       325.99     0.3121   321.1      94.5      1.507            2.728
ff wcs      74.89        239.18     0.3131   287.9      84.7      1.152            2.793
sf          85.20        426.38     0.1998   466.0      137.3     1.794            2.910
sf bcs      102.33       493.97     0.2072   486.1      143.2     2.062            2.880
sf wcs      72.91        373.64     0.1951   449.0      132.3     1.588            2.935
fs          87.97        328.79     0.2676   359.3      105.9     1.445            2.806
fs bcs      104.32       384.12     0.2716   377.9      111.4     1.669            2.774
fs wcs      76.10        285.89     0.2662   343.5      101.3     1.273            2.833
=========== ============ ========== ======== ========== ========= ================ ============

The untrimmed ratio at code 15 spreads 0.3131/0.1677 = 1.87 over the 15 crossings, and the TCC runs from 2.73 %/K (ff, rppd bcs) to 2.99 %/K (ss, rppd wcs). Against the plan's held-out sizing of the sense side, a spread of 1.76 and a TCC of 2.71 to 2.94 %/K, the spread is 6 % wider and the TCC agrees within 2 %. No figure differs by more than 10 %. The sense density at code 15 at tt is 37.4 nA per square from 87.78 nA over the 2.35 squares of the base and 15 segments.

The gain of the ratio over temperature rests on the narrow M1 units. Their threshold moves with the kit's corners, and the trim bench will report the margin that the trim keeps when the narrow-width term moves on its own.

Headroom
--------

The own row ``headroom`` takes the least VDS − VDSsat over 23 devices that must saturate, with VDSsat from PSP's ``vdss``, at 1.08 V, 0 and 85 °C, codes 0 and 31, at all 15 crossings. A stack is judged by its device at the drain. M1 is diode-connected, so it is judged as one string: its whole VDS, which is VGS1, against the ``vdss`` of its device at the source, which sees the string's whole VGS. A trim segment is judged only at code 31, where it is on.

``signoff run signoff/tsense.toml --only spec`` at commit 3c53465 gave, on the schematic:

=========== =============== ====================================== ============ ======
Corner      Least margin    Device                                 Temperature  Code
=========== =============== ====================================== ============ ======
tt          28.5 mV         isense mirror input                    0 °C         31
tt bcs      30.8 mV         isense mirror input                    0 °C         31
tt wcs      26.5 mV         isense mirror input                    0 °C         31
ss          33.9 mV         isense mirror input                    0 °C         31
ss bcs      28.1 mV         regulated cascode                      85 °C        31
ss wcs      32.0 mV         isense mirror input                    0 °C         31
ff          14.2 mV         isense input cascode                   85 °C        0
ff bcs      17.4 mV         isense input cascode                   85 °C        0
ff wcs      9.2 mV          sensing segment t31                    85 °C        31
sf          31.2 mV         isense mirror input                    0 °C         31
sf bcs      33.4 mV         isense mirror input                    0 °C         31
sf wcs      29.2 mV         isense mirror input                    0 °C         31
fs          26.1 mV         isense mirror input                    0 °C         31
fs bcs      28.5 mV         isense mirror input                    0 °C         31
fs wcs      24.1 mV         isense mirror input                    0 °C         31
=========== =============== ====================================== ============ ======

Every device keeps VDS above ``vdss`` at every point. The least margin is 9.2 mV.

Supply
------

The locked rows supply_change and supply_current and the own row supply_change_compliance run the supply bench at 0, 27 and 85 °C. The same run at commit 3c53465 gave:

=========== ===================== =================== =====================
Corner      Largest ratio change  Where               Largest supply current
=========== ===================== =================== =====================
tt          +0.286 %              85 °C, code 31      2.60 µA at 85 °C
tt bcs      +0.321 %              85 °C, code 31      3.05 µA at 85 °C
tt wcs      +0.260 %              85 °C, code 31      2.27 µA at 85 °C
ss          +0.464 %              0 °C, code 31       2.95 µA at 85 °C
ss bcs      +0.591 %              0 °C, code 31       3.46 µA at 85 °C
ss wcs      +0.386 %              0 °C, code 31       2.57 µA at 85 °C
ff          +0.243 %              0 °C, code 0        2.10 µA at 85 °C
ff bcs      +0.257 %              0 °C, code 0        2.46 µA at 85 °C
ff wcs      +0.232 %              0 °C, code 0        1.82 µA at 85 °C
sf          +0.373 %              85 °C, code 31      2.81 µA at 85 °C
sf bcs      +0.424 %              85 °C, code 31      3.28 µA at 85 °C
sf wcs      +0.336 %              85 °C, code 31      2.45 µA at 85 °C
fs          +0.232 %              27 °C, code 31      2.35 µA at 85 °C
fs bcs      +0.255 %              27 °C, code 31      2.76 µA at 85 °C
fs wcs      +0.208 %              0 °C, code 31       2.05 µA at 85 °C
=========== ===================== =================== =====================

=============================== ======== ============================================================= ======
Row                             Limit    Worst on the schematic                                        Status
=============================== ======== ============================================================= ======
supply_change                   0.75 %   0.591 % at ss, rppd bcs, 0 °C                                 met on
                                                                                                       the
                                                                                                       schematic
supply_current                  5 µA     3.457 µA at ss, rppd bcs, 85 °C, 1.32 V, code 31              met on
                                                                                                       the
                                                                                                       schematic
supply_change_compliance        0.75 %   0.597 % at ss, rppd bcs, 0 °C, isense at 0.4 V, iref at       met on
                                         vdd − 0.45 V                                                  the
                                                                                                       schematic
headroom                        0 mV     9.2 mV at ff, rppd wcs, 85 °C, code 31                        met on
                                                                                                       the
                                                                                                       schematic
=============================== ======== ============================================================= ======

Each row stays on signoff/pending until the layout exists, since signoff holds a row met only on its extracted netlist. The supply current stays inside the plan's budget of 4 µA at every corner and code. Of the 3.46 µA, Iref takes about 3.3 times its own value through M3, M4, M5, the amplifier and the replicas, Isense 2.25 times through the two mirror sides and the copies, and the detector's pull-up about 0.14 µA at tt.

The fault ``cascode_shorted`` joins the regulated cascode's drain and source, so that the sensing array's drain lies on the isense mirror's input. ``signoff sim signoff/tsense.toml supply --schematic`` on a copy of commit e192e59 with the patch applied gave a ratio change of 6.67 % at tt, 27 °C and 8.08 % at ff, 85 °C, against 0.75 %.

Kicks
-----

The loop's stability is checked by kicks. ``python3 -m jerlin.benches.tsense kick`` starts a transient from the operating point at code 15 and pushes 20 nA for 200 ns into the amplifier's output pg, then in a second transient into the regulated cascode's gate. It gives the time from the kick until Isense/Iref stays within 1 % of its final value, the largest deviation, and the number of excursions outside 1 %, a new one counted at each change of sign.

``signoff sim signoff/tsense.toml kick --schematic --corner CORNER --at temp=0,85 --at vdd=1.08,1.32`` at commit e192e59 ran the 60 points. The table gives the worst of the four points at each corner.

=========== ============= ======== =========== ============= ======== ===========
Corner      Amplifier:    Peak     Excursions  Cascode:      Peak     Excursions
            settling                               settling
=========== ============= ======== =========== ============= ======== ===========
tt          4.6 µs        6.7 %    3           0.83 µs       2.49 %   1          
tt bcs      4.1 µs        6.3 %    2           0.73 µs       2.32 %   1          
tt wcs      5.1 µs        7.0 %    3           0.93 µs       2.64 %   1          
ss          3.5 µs        6.4 %    2           0.88 µs       2.52 %   1          
ss bcs      3.1 µs        6.0 %    2           0.78 µs       2.35 %   1          
ss wcs      3.8 µs        6.7 %    3           0.98 µs       2.68 %   1          
ff          6.8 µs        6.7 %    3           0.83 µs       2.53 %   1          
ff bcs      5.9 µs        6.3 %    2           0.78 µs       2.37 %   1          
ff wcs      7.7 µs        7.0 %    3           0.93 µs       2.68 %   1          
sf          4.0 µs        6.5 %    3           0.83 µs       2.49 %   1          
sf bcs      3.6 µs        6.1 %    2           0.73 µs       2.33 %   1          
sf wcs      4.5 µs        6.8 %    3           0.93 µs       2.65 %   1          
fs          5.4 µs        6.8 %    3           0.83 µs       2.51 %   1          
fs bcs      4.8 µs        6.4 %    3           0.73 µs       2.34 %   1          
fs wcs      6.0 µs        7.1 %    3           0.93 µs       2.65 %   1          
=========== ============= ======== =========== ============= ======== ===========

Both kicks settle at every point. The cascode's gate capacitor keeps its kick to one excursion of at most 2.68 %, settled within 1 µs, where the plan's concept without it swung five times at ff, 0 °C, 1.32 V. The amplifier's kick is damped but not dead. At ff, 0 °C, 1.32 V the ratio goes +5.3 %, −6.7 %, +1.07 %, −0.12 %, each extreme after the second about a sixth of the one before, a damping ratio near 0.5. Its third excursion leaves the 1 % band by at most 0.1 %, at 0 °C only. The kick bench has no row yet, so these figures gate nothing.

Trim search
-----------

The trim is set once at 27 °C. You measure Isense/Iref at all 32 codes and give the ratios and the target to the search, which picks the code whose ratio lies nearest the target on a log scale. The bench, the datasheet and your test program call the same search in ``jerlin.calibration``, or its command::

    python3 -m jerlin.calibration RATIOS.csv --target 0.2321

The file holds one row for each code, with the header ``code,ratio``, or ``code,ratio,isense_a`` when you also give Isense in A. Lines that start with ``#`` are skipped.

========================= ========================================================================================
Figure                    Meaning
========================= ========================================================================================
``code``                  the chosen code
``ratio``, ``target``     the ratio at that code, and the target
``residual_pct``          100 (ratio/target − 1) at the chosen code
``half_step_pct``         half the largest step between adjacent codes, and ``step_code`` the code below it
``ratio_error_pct``       the larger of the residual and the half step by magnitude, with its sign
``in_range``              0 when the target lies beyond code 0 or code 31
``density_na_per_square`` Isense·L/W of the sensing array at the chosen code, with Isense given
``tcc_pct_per_k``         the TCC that equation 11 gives for that density from the device study's fit of
                          sg13_lv_nmos at tt, L = 10 µm, VDS = 0.3 V, the fit nearest the array's 2 × 10 µm devices
========================= ========================================================================================

================ ==================================================================================================
Exit status      Meaning
================ ==================================================================================================
0                result printed
1                one line of error and nothing printed: a missing file, header or column, an unparsed line, a
                 missing or repeated code, a value that is not a finite number, a ratio at or below zero, or
                 ratios that do not rise with code
2                a wrong command line
3                the target lies beyond the end codes: every line is printed for the end code, with its real
                 residual, and a note says so
================ ==================================================================================================

The command at commit 73a7562, on the geometric series ratio = 0.15 × 1.031\ :sup:`code` with Isense = ratio × 378 nA and a target of 0.2321, gives code 14, a residual of −0.91 %, a half step of 1.55 % and 38.3 nA per square with 3.11 %/K.

Trim bench
~~~~~~~~~~

``python3 -m jerlin.benches.trim`` runs the sensor at 27 °C and 1.2 V with the pins at 0.5 V and gives the ratio at all 32 codes to the search. The target ratio is 0.2297, a constant in ``jerlin.benches.trim`` with the run that chose it. It is the middle on a log scale of the window that all 15 crossings reach, from 0.1924 at code 0 (ff, rppd wcs) to 0.2742 at code 31 (ss, rppd wcs).

The bench takes two operating points, at code 31 with the current of every sense device and at code 0. The tap and the cascoded drain hold the sense devices where they are whatever the code, so the array at a code carries the base and the segments switched on. The ratio per unit of array current is taken at both ends and carried between them in proportion to the array's current, which folds in the off segments' leakage and the isense mirror's drift with current. A test holds the bench's ratios at five codes against operating points of their own at tt to 1e-4, and a separate bench of 32 operating points agreed within 1e-6 at tt, ss and ff. Two points cost about 4 s a run against about 40 s for 32, which keeps the 375 runs of the three rows inside CI.

``signoff sim signoff/tsense.toml trim --schematic --corner CORNER`` at commit 8e5224a gave:

=========== ====== ========== ============ ============== =======
Corner      Code   Residual   Ratio error  nA per square  Range
=========== ====== ========== ============ ============== =======
tt          15     +1.055 %   1.552 %      37.4           2.571  
tt bcs      14     +0.584 %   1.553 %      44.7           2.572  
tt wcs      15     −0.431 %   1.552 %      32.2           2.571  
ss          24     −0.865 %   1.592 %      34.8           2.508  
ss bcs      23     +0.627 %   1.591 %      42.1           2.509  
ss wcs      25     −1.003 %   1.592 %      29.6           2.507  
ff          5      −1.477 %   1.745 %      37.1           2.640  
ff bcs      5      −1.225 %   1.745 %      43.8           2.640  
ff wcs      5      −0.889 %   1.745 %      32.2           2.639  
sf          20     +1.255 %   1.571 %      36.1           2.539  
sf bcs      18     −1.215 %   1.571 %      43.5           2.540  
sf wcs      20     −1.127 %   1.572 %      30.9           2.539  
fs          10     −0.215 %   1.641 %      37.8           2.605  
fs bcs      10     +1.283 %   1.642 %      44.8           2.605  
fs wcs      10     −0.726 %   1.641 %      32.7           2.605  
=========== ====== ========== ============ ============== =======

The ratio error is half the largest step at every crossing, from 1.55 % to 1.75 %, and the residual stays inside it. Every corner ends in range with codes 5 to 25.

=============================== ======== ==================================================================== ===============
Row                             Limit    Worst on the schematic                                               Status
=============================== ======== ==================================================================== ===============
ratio_error                     ±2 %     1.745 % at ff, rppd wcs                                              met on the
                                                                                                              schematic
ratio_error_mismatch            ±2 %     1.903 % at ff, rppd wcs, sample 38, 40 samples at each crossing      met on the
                                                                                                              schematic
ratio_error_mismatch_corners    ±2 %     1.903 % at ff, rppd wcs, sample 38                                   met on the
                                                                                                              schematic
=============================== ======== ==================================================================== ===============

The mismatch runs draw local mismatch on every device, the loop's amplifier included. A fresh draw of 200 seeds at tt, ``--samples 200 --seed 7`` at commit 8b797a6 (seeds 70001 to 70200), met the row at 1.686 % at worst. σ of the untrimmed ratio at code 15 was 1.93 % over those seeds, and the codes chosen ran from 13 to 16. The range that the spread of 1.87 and 3σ of 1.93 % need is 1.87 × 1.058/0.942 = 2.10, inside the sensing array's 2.51 at ss. The split of σ by group is not run yet.

Narrow-width margin
~~~~~~~~~~~~~~~~~~~

The narrow M1 units draw their gain over temperature from the kit's corners, which move the narrow-width threshold term sg13g2_lv_nmos_dphibw with the others. The trim's margin is checked with that term moved on its own by 3σ either side of its value at each crossing, with σ = 0.117 from the kit's statistics file, a third of the corner swing. ``signoff sim signoff/tsense.toml trim --schematic --samples 0 --corner CORNER --at sg13g2_lv_nmos_dphibw=VALUE`` at commit cc3efa6 gave:

=========== ======== ========= ==================== ======== ========= ====================
Corner      −3σ      Ratio at  Code needed          +3σ      Ratio at  Code needed
            dphibw   code 15                        dphibw   code 15
=========== ======== ========= ==================== ======== ========= ====================
tt          0.6239   0.1792    23                   1.3259   0.3006    6                   
tt bcs      0.6239   0.1825    23                   1.3259   0.3101    5                   
tt wcs      0.6239   0.1779    23                   1.3259   0.2947    7                   
ss          0.9780   0.1319    31, out, −6.42 %     1.6800   0.2268    15                  
ss bcs      0.9780   0.1373    31, out, −2.60 %     1.6800   0.2384    14                  
ss wcs      0.9780   0.1284    31, out, −8.90 %     1.6800   0.2188    17                  
ff          0.2595   0.2475    13                   0.9615   0.3957    0, out, +8.73 %     
ff bcs      0.2595   0.2449    13                   0.9615   0.4000    0, out, +9.87 %     
ff wcs      0.2595   0.2522    12                   0.9615   0.3949    0, out, +8.54 %     
sf          0.8010   0.1531    28                   1.5030   0.2604    11                  
sf bcs      0.8010   0.1577    27                   1.5030   0.2712    9                   
sf wcs      0.8010   0.1504    29                   1.5030   0.2532    12                  
fs          0.4417   0.2089    18                   1.1437   0.3439    1                   
fs bcs      0.4417   0.2100    18                   1.1437   0.3513    1                   
fs wcs      0.4417   0.2097    18                   1.1437   0.3400    2                   
=========== ======== ========= ==================== ======== ========= ====================

Moved by 3σ at tt, the term alone spreads the ratio at code 15 by 0.3006/0.1792 = 1.68. By root-sum-square of the crossings' spread (ln 1.87), that term (ln 1.68) and 3σ of local mismatch (ln 1.061/0.942), the range needed is 2.27, inside the sensing array's 2.51 at ss. Stacked on the corners, it is not covered. With the term 3σ below its value at ss, or 3σ above it at ff, the target lies beyond code 31 or code 0, and the ratio error reaches 9.9 %. Those six of 30 cases move the term against the direction in which the kit's corners move it, and the spread over all 30 is 3.12. The kit's global statistics (mos_tt_stat) are not used for this margin, since they draw dphibo and dphibl apart and spread a long NMOS about three times wider than the kit's corners (finding G4 of "Design review of the sensor plan").

The fault ``trim_lsb_doubled`` doubles W of the first trim segment's two devices in the sensor's netlist. At tt its step from code 0 to 1 gives a ratio error of 3.42 %.

Start-up and enable
-------------------

The loop has a state with no current, so the enable block starts it. While VGS1 is low, the detector's output is high and two thick-oxide injectors pull pg and the PMOS cascodes' gate low. Once M1 carries current, the detector pulls its output low and releases them. With en low the block pulls pg and the cascodes' gate to vdd, VGS1, the regulated cascode's gate and the detector to vss, and turns the detector's pull-up and the sensing array's base switch off.

``python3 -m jerlin.benches.startup`` runs three transients of 100 µs at code 15 against the operating point.

============== ==========================================================================================
Transient      What it measures
============== ==========================================================================================
en rising      ``started_en``, 1 when Iref reaches 90 % of its operating point and stays within 1 % of it over
               the last 20 µs; ``settle_us``, the time from en until the ratio stays within 1 % of the
               transient's final value; ``final_vs_op_pct``, that final value against the operating point
supply ramp    ``started_ramp``, the same test after vdd, en and the set trim pins ramp from 0 in 10 µs
en falling     ``off_us``, the time until Iref falls below 1 % of its operating point, and
               ``off_current_na``, the supply current at the end
============== ==========================================================================================

``started`` is the lesser of the two starts, and a transient that ngspice aborts counts as no start. The transients integrate by Gear's method at a current tolerance of 10 fA and a relative tolerance of 1e-4. The trapezoidal rule left the settled sensor flipping between two states on alternate time steps, and looser tolerances aborted three starts with a time step too small at VGS1.

``signoff sim signoff/tsense.toml startup --schematic --corner CORNER --at temp=0,85 --at vdd=1.08,1.32`` at commit 1ab7502 gave:

=========== ============= ================ ======================
Corner      Started       Worst settling   Supply with en low,
                                           85 °C, 1.32 V
=========== ============= ================ ======================
tt          4 of 4        18.7 µs          16.77 nA              
tt bcs      4 of 4        16.0 µs          16.77 nA              
tt wcs      4 of 4        22.2 µs          16.77 nA              
ss          4 of 4        19.9 µs          5.65 nA               
ss bcs      4 of 4        17.7 µs          5.65 nA               
ss wcs      4 of 4        22.6 µs          5.65 nA               
ff          4 of 4        27.8 µs          60.87 nA              
ff bcs      4 of 4        23.9 µs          60.86 nA              
ff wcs      4 of 4        32.2 µs          60.88 nA              
sf          4 of 4        16.3 µs          12.65 nA              
sf bcs      4 of 4        15.1 µs          12.65 nA              
sf wcs      4 of 4        17.4 µs          12.66 nA              
fs          4 of 4        27.9 µs          27.62 nA              
fs bcs      4 of 4        26.7 µs          27.61 nA              
fs wcs      4 of 4        34.3 µs          27.62 nA              
=========== ============= ================ ======================

============ ============ ========================================================================= ===============
Row          Limit        Worst on the schematic                                                    Status
============ ============ ========================================================================= ===============
start        1            1 at all 60 points                                                        met on the
                                                                                                    schematic
off_current  100 nA       60.9 nA at ff, rppd wcs                                                   met on the
                                                                                                    schematic
settle       10 µs        34.3 µs at fs, rppd wcs, 0 °C, 1.08 V, least 9.6 µs (ss, rppd bcs, 85 °C)  stretch, missed
============ ============ ========================================================================= ===============

The transient's final ratio lies within 0.0004 % of the operating point at every point, so the transient and the operating point agree once both integrate by Gear's method. Iref falls below 1 % within 0.26 µs of en falling. The start draws up to 23 µA from vdd for a few microseconds at tt, 0 °C, 1.32 V, while the injectors hold the PMOS gates low. The settling misses the stretch row by up to 3.4 times. It is set by the loop's gate capacitors and by the divider's RC into the sensing array's gates, which the plan keeps free of a buffer.

Area
----

The sensor's layout is not drawn yet. The library's cells that it places take, from ``signoff run signoff/primitives.toml`` at commit 2f0d36a:

=========================================== =========
Cells                                       Area µm²
=========================================== =========
``sensing_cell_2x10``                       6,008
``divider_tsense``                          4,004
``decoder``                                 1,016
``group_loop_nmos``                         2,197
``group_loop_pmos``                         1,325
``group_isense``                            1,991
``group_cascodes``                          1,201
``group_amplifier``                         1,330
All cells                                   19,072
=========================================== =========

The plan leaves 8,857 µm² for the loop, the mirrors, their cascodes, the regulated cascode, the capacitors, the start-up, rings and routing once the sensing cell, the divider and the decoder are placed. The five groups take 8,044 µm² of it, which leaves 813 µm² for the three 10/10 µm gate capacitors, the regulated cascode with its gain stage, the bias diodes, the enable block and all routing. The sensor does not fit 20,000 µm² as its cells are drawn today. The divider's bars, 4,004 µm² at 0.8 µm wide, are the largest lever left, within the σ budget that the trim bench will set. The area row stays open on signoff/pending.

What is not done yet
--------------------

=================================== ====================================================================
Item                                State
=================================== ====================================================================
layout                              not drawn, so DRC, LVS and extraction have no cell and every row
                                    runs on the schematic
trim bench                          runs; its rows are met on the schematic, the narrow-width term at 3σ
                                    against the corner's direction runs out of codes at ss and ff
start-up bench                      runs; start and off_current met on the schematic, settle missed
temperature bench and conversion    open, with the rows tcc, tcc_mismatch, tcc_spread, tcc_mismatch_corners
                                    and temperature_error
=================================== ====================================================================
