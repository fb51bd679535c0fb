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
