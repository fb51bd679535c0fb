Device characterisation
=======================

The sensor's current density, its bias point and its trim rest on this study of single sg13_lv_nmos and sg13_lv_pmos devices. It measures the temperature coefficient of the drain current (TCC), fits equation 11 of "Temperature Sensitivity of SOI-CMOS Transistors for Use in Uncooled Thermal Sensing", Section II, finds the zero-temperature-coefficient (ZTC) gate bias by simulation and by the same section's equation 7, and draws the mismatch of the plan's unit sizes. The paper's own figures are quoted for comparison only. None of them is a pass mark.

The study
---------

Every device is 10 µm wide with one finger, with its source and body at 0 V. The gate sweeps from off to strong inversion at four drain voltages. A PMOS is swept in VSG and VSD, and the study takes magnitudes of voltages and currents for it, as the paper does.

=================== ==========================================================================================
Quantity            Values
=================== ==========================================================================================
devices             sg13_lv_nmos and sg13_lv_pmos, W = 10 µm
lengths             0.5, 0.8, 1, 2, 5 and 10 µm
corners             tt, ss, ff, sf and fs of cornerMOSlv.lib
temperatures        0 to 85 °C in 5 K steps and 27 °C, each with T − 1 K and T + 1 K
drain               0.1, 0.3, 0.6 and 1.2 V (\|VDS\| for PMOS)
gate                −0.5 to 1.2 V in 2 mV steps (\|VGS\| for PMOS)
Monte Carlo         sg13_lv_nmos 0.15/5, 0.15/9.5, 0.3/9.5, 1/10 and 2.4/10 µm, 500 samples each, seed 1
=================== ==========================================================================================

Every size lies inside the valid range of the kit's models (L from 0.13 to 10 µm, W from 0.15 to 10 µm a finger), and the study refuses any other. Each ngspice run sweeps one kind, corner and length around one temperature, in one nested dc sweep with the gate inside and T − 1 K, T and T + 1 K outside. The four drains are four devices on one gate. The full study is 1,140 sweep runs and five Monte Carlo runs.

The solver runs with reltol = 1e-5 and abstol = 1e-13. With the default abstol of 1 pA, a 1 nA current stepped by 0.1 % between gate points, and the central difference turned that into TCC spikes near 0.1 %/K. The study stops when the TCC at fixed gate of any sweep departs from the mean of its two neighbours by more than 0.01 %/K between 1 and 1000 nA per square.

Each figure of the study is made as follows.

======================= ====================================================================================================
Figure                  How it is made
======================= ====================================================================================================
TCC, simulated          central difference of ln I over ±1 K at fixed gate, read at the gate where I·L/W reaches the density at T, with ln I linear between gate points and the crossing nearest strong inversion taken
TCC, equation 11        A/T − (B/T) ln(I·L/(I0·W)) with the fitted A, B and I0
fit of equation 11      least squares of the simulated TCC at every temperature and every gate whose density lies in the fit's range, for each kind, length, corner and drain
fit's range             from 1 nA per square, where leakage no longer bends ln I, to the density where d ln I/dVGS at 27 °C falls to 90 % of its peak, the end of weak inversion
I0                      the density at VGS = VT, with VT the model's own threshold (vth of PSP) at 27 °C
collapse                simulated TCC at 10 densities a decade. The spread is the highest less the lowest across the six lengths, for each kind, corner and drain, and its largest value in each decade is reported
ZTC, simulated          the gate above weak inversion where the TCC at fixed gate falls through zero at 27 °C
ZTC, equation 7         VT and µ* from the square law of equation 5, the tangent of √I at its steepest point, at 26, 27 and 28 °C, and their temperature slopes by central difference, at \|VDS\| = 0.6 and 1.2 V
σ VT, σ I/I             spread of the model's vth and of the drain current over the samples at the gate where a mismatch-free unit carries 22.5 nA per square at VDS = 0.25 V, tt, 27 °C
kit's matching figure   3.9 mV·µm/√(W·L) of VT (sg13g2_lv_nmos_delvto_mm), and for the current the sum of gm/Id·σ VT with the kit's factor, width and length terms (``jerlin.benches.matching``)
======================= ====================================================================================================

Equation 11 fixes only A + B ln I0, so one of A and I0 has to be chosen. The study takes I0 at the density of VGS = VT, which equation 8 gives as the I0 of equation 12. A depends on that choice, while the TCC of the fit does not. Equation 7 rests on the square law of equation 5, so it is taken only at the two drains where the devices are saturated at their ZTC.

The collapse tolerance is 0.1 %/K, the figure within which the concept simulation of the plan (section "Operating point and budgets") found TCC against I·L/W to collapse across L and corners.

Running the study
-----------------

You run the full study with

::

   make characterise WORKERS=4

After the set-up it runs ``python3 -m jerlin.characterise --out build/characterise --publish characterisation --workers 4``. Without WORKERS the study takes one worker for each core. Each worker runs its ngspice jobs one after another in a folder of its own, build/characterise/runs/workerN/, and each ngspice run has one thread. A line prints as each run finishes. The first run that fails, or writes a line the parser can't read, stops the study with the name of its deck, such as ``nmos_ss_l0p5_t25``, and no run is ever dropped. A kit other than ihp-sg13g2 fails before any run.

=============== ================================================================================
Option          Meaning
=============== ================================================================================
``--workers N`` parallel ngspice runs, one thread each (default: the cores)
``--out PATH``  run folders, data files, tables and plots (default build/characterise)
``--publish P`` folder that gets the data files and plots of a full study (characterisation/)
``--reduced``   the reduced study of CI: L = 10 µm, 0, 27 and 85 °C, tt, one Monte Carlo unit of 40 samples
``--kit NAME``  PDK name, ihp-sg13g2 only
=============== ================================================================================

The reduced study can't publish, so it never replaces the committed outputs. tests/test_characterise.py runs it on 2 workers in a few seconds and compares its two TCCs at 10 nA per square. The full study is not in CI.

================ ==================================================================================================
File             Contents
================ ==================================================================================================
fits.csv         A, B and I0 of equation 11 for each kind, corner, length and drain, with the fit's density and temperature range, its point count and its RMS and worst TCC residual
tcc.csv          TCC simulated and by equation 11 at 1, 3, 10, 22.5, 30, 65 and 100 nA per square, at 0, 27 and 85 °C, for every device, with a flag for densities outside the fit's range
collapse.csv     largest TCC spread across L in each decade, for each kind, corner and drain, and across all corners
ztc.csv          ZTC gate simulated and by equation 7, their difference, and the square law's VT, dVT/dT, mobility slope and gate
mismatch.csv     σ VT and σ I/I from the Monte Carlo and from the kit's figures
tables.rst       the tables of this guide (build/characterise only)
\*.png           the three figures of this guide
================ ==================================================================================================

Each file names the command and commit that made it on its first line, and each figure in its lower left corner. characterisation/README.md lists the committed copies. Later steps read the fits with ``jerlin.characterise.report.read_fits``, which refuses a missing or garbled file.

.. code-block:: python

   from jerlin.characterise import report

   fits = report.read_fits("characterisation/fits.csv")
   fit = fits[("sg13_lv_nmos", "tt", 10.0, 0.3)]
   tcc = fit.tcc(27, 22.5)   # 1/K at 27 °C and 22.5 nA per square

Results
-------

Everything below but one operating point, named where it is used, comes from one run, ``python3 -m jerlin.characterise --out build/characterise --publish characterisation --workers 4`` at commit c8dcc41, the command that ``make characterise WORKERS=4`` runs after its set-up. Its outputs are the files in characterisation/, and the tables are copied from build/characterise/tables.rst of that run. The study stops on any TCC spike from solver noise above 0.01 %/K, so every sweep of this run stayed below it. The run's own figure for the largest spike was printed and not kept, so the guide gives none.

TCC against density
~~~~~~~~~~~~~~~~~~~

At a fixed density the NMOS TCC hardly depends on the corner. At 22.5 nA per square it is 3.30 %/K at every corner (L = 10 µm, VDS = 0.3 V, 27 °C), and at 65 nA per square 2.80 to 2.82 %/K. L = 5 µm gives the same figures within 0.01 %/K. The PMOS runs 0.65 to 1.06 %/K lower at the same density. For NMOS the two ways agree within 0.03 %/K from 10 to 30 nA per square, and in this table equation 11 runs up to 0.165 %/K high at the ends of its range (0.17 as the table rounds it, at 100 nA per square). Over all 240 devices at 27 °C the two differ by at most 0.21 %/K inside the fits' ranges. A dagger (†) marks a density outside the fit's range, where equation 11 is extrapolated.

.. list-table:: TCC in %/K of sg13_lv_nmos, L = 10 µm, VDS = 0.3 V, 27 °C, simulated / equation 11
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
   * - sf
     - 4.41 / 4.55
     - 4.04 / 4.12
     - 3.62 / 3.64
     - 3.30 / 3.32
     - 3.18 / 3.21
     - 2.81 / 2.90
     - 2.57 / 2.73
   * - fs
     - 4.41 / 4.55
     - 4.04 / 4.12
     - 3.62 / 3.64
     - 3.30 / 3.32
     - 3.18 / 3.21
     - 2.81 / 2.90
     - 2.58 / 2.73

.. list-table:: TCC in %/K of sg13_lv_pmos, L = 10 µm, \|VDS\| = 0.3 V, 27 °C, simulated / equation 11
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
     - 3.74 / 3.90
     - 3.33 / 3.42
     - 2.82 / 2.90
     - 2.41 / 2.55
     - 2.25 / 2.42 †
     - 1.80 / 2.08 †
     - 1.54 / 1.90 †
   * - ss
     - 3.72 / 3.87
     - 3.30 / 3.39
     - 2.79 / 2.87
     - 2.38 / 2.52
     - 2.23 / 2.39 †
     - 1.77 / 2.06 †
     - 1.51 / 1.87 †
   * - ff
     - 3.76 / 3.92
     - 3.35 / 3.44
     - 2.84 / 2.92
     - 2.44 / 2.57
     - 2.28 / 2.45 †
     - 1.83 / 2.12 †
     - 1.57 / 1.93 †
   * - sf
     - 3.75 / 3.91
     - 3.34 / 3.43
     - 2.83 / 2.91
     - 2.43 / 2.56
     - 2.27 / 2.43 †
     - 1.81 / 2.10 †
     - 1.55 / 1.91 †
   * - fs
     - 3.73 / 3.88
     - 3.32 / 3.41
     - 2.80 / 2.88
     - 2.40 / 2.53
     - 2.24 / 2.41 †
     - 1.78 / 2.07 †
     - 1.52 / 1.88 †

.. figure:: ../characterisation/tcc_density.png
   :width: 100%

   TCC against I·L/W at 27 °C, \|VDS\| = 0.3 V, one panel for each kind and corner and one colour for each length. Made by ``python3 -m jerlin.characterise --out build/characterise --publish characterisation --workers 4`` at commit c8dcc41.

Equation 11 fits
~~~~~~~~~~~~~~~~

.. list-table:: Equation 11 at L = 10 µm, \|VDS\| = 0.3 V
   :header-rows: 1

   * - Kind
     - Corner
     - A
     - B
     - I0 (nA/sq)
     - Range (nA/sq)
     - RMS residual (%/K)
     - Worst residual (%/K)
   * - nmos
     - tt
     - 6.914
     - 1.186
     - 295.5
     - 1 to 107
     - 0.135
     - 0.325
   * - nmos
     - ss
     - 6.930
     - 1.189
     - 289.5
     - 1 to 103
     - 0.133
     - 0.321
   * - nmos
     - ff
     - 6.905
     - 1.183
     - 301.3
     - 1 to 112
     - 0.136
     - 0.328
   * - nmos
     - sf
     - 6.924
     - 1.187
     - 292.4
     - 1 to 105
     - 0.134
     - 0.325
   * - nmos
     - fs
     - 6.910
     - 1.185
     - 298.3
     - 1 to 109
     - 0.135
     - 0.326
   * - pmos
     - tt
     - 5.907
     - 1.304
     - 85
     - 1 to 26.6
     - 0.201
     - 0.424
   * - pmos
     - ss
     - 5.867
     - 1.303
     - 82.66
     - 1 to 25.6
     - 0.199
     - 0.415
   * - pmos
     - ff
     - 5.959
     - 1.297
     - 87.78
     - 1 to 28.2
     - 0.203
     - 0.426
   * - pmos
     - sf
     - 5.923
     - 1.304
     - 86.35
     - 1 to 27.3
     - 0.203
     - 0.426
   * - pmos
     - fs
     - 5.882
     - 1.305
     - 83.8
     - 1 to 26.1
     - 0.201
     - 0.419

Over all 240 fits B lies between 1.10 and 1.19 for NMOS and between 1.22 and 1.33 for PMOS. The paper reports about 1.1 and 1.2 for its SOI devices. The paper measured a TCC of about 3 %/K at a drain current of 10 nA on its 10 µm long devices at 25 °C and a 3 V drain ("Temperature Sensitivity of SOI-CMOS Transistors for Use in Uncooled Thermal Sensing", Section IV). This study's sg13_lv_nmos gives 3.62 %/K at 10 nA per square, L = 10 µm, VDS = 0.3 V and 27 °C. The paper gives a current and not a density, so the two figures are a comparison, not a pass mark. The RMS residual is 0.12 to 0.14 %/K for NMOS and 0.18 to 0.22 %/K for PMOS, and the worst point is 0.37 and 0.53 %/K off. The fits' ranges end at 84 to 146 nA per square for NMOS and at 22 to 40 nA per square for PMOS, whose weak inversion ends earlier.

Most of the residual comes from temperature. With constant A and B, equation 11 makes the TCC at a fixed density fall as 1/T, by 24 % from 0 to 85 °C. The simulated TCC at 22.5 nA per square (tt, L = 10 µm, 0.3 V) falls only from 3.47 to 3.01 %/K for NMOS, and stays at 2.4 %/K for PMOS. At 85 °C equation 11 gives 2.78 %/K for that NMOS against 3.01 %/K simulated. Equation 11 with device coefficients is therefore a guide to density at one temperature, and no model of the sensor over 0 to 85 °C, which the plan fits on the sensor's ratio instead.

.. figure:: ../characterisation/tcc_temperature.png
   :width: 100%

   TCC against temperature at fixed density, tt, L = 10 µm, \|VDS\| = 0.3 V. Made by ``python3 -m jerlin.characterise --out build/characterise --publish characterisation --workers 4`` at commit c8dcc41.

Collapse across L
~~~~~~~~~~~~~~~~~

PMOS holds the tolerance of 0.1 %/K in all 60 rows of a corner, drain and decade, with 0.096 %/K at worst. NMOS holds it in 31 of its 60 rows and misses in the other 29, with 0.21 %/K at worst. In every miss at 0.1 to 0.6 V the lowest curve is L = 0.5 µm. Without the two shortest lengths, the spread across all lengths from 1 µm and all five corners stays at or below 0.099 %/K for \|VDS\| up to 0.6 V, and 0.074 %/K at 0.3 V.

At 1.2 V and 1 nA per square the 10 µm device at ff is the lowest curve, and the spread across corners reaches 0.21 %/K. An operating point at that bias, run apart from the study (ff, 27 °C, VGS = −62 mV, VDS = 1.2 V), put 50 pA of the 1.0 nA drain current into the gate by tunnelling from the drain, so at that bias a twentieth of the current is no channel current. The plan's collapse within about 0.1 %/K from L = 0.5 µm therefore holds in this kit from L = 1 µm and at \|VDS\| of 0.6 V or less. The sense and reference units of the plan are all 5 µm or longer.

.. list-table:: Largest TCC spread in %/K across L of sg13_lv_nmos at 27 °C, worst of the four drains
   :header-rows: 1

   * - Corner
     - 1 to 10 nA/sq
     - 10 to 100 nA/sq
     - 100 to 1000 nA/sq
   * - tt
     - 0.194 at 1 nA/sq, 0.1 V
     - 0.169 at 10 nA/sq, 0.1 V
     - 0.137 at 100 nA/sq, 0.1 V
   * - ss
     - 0.148 at 1 nA/sq, 0.1 V
     - 0.138 at 10 nA/sq, 0.1 V
     - 0.128 at 100 nA/sq, 0.1 V
   * - ff
     - 0.205 at 1 nA/sq, 0.1 V
     - 0.177 at 10 nA/sq, 0.1 V
     - 0.138 at 100 nA/sq, 0.1 V
   * - sf
     - 0.171 at 1 nA/sq, 0.1 V
     - 0.153 at 10 nA/sq, 0.1 V
     - 0.132 at 100 nA/sq, 0.1 V
   * - fs
     - 0.200 at 1 nA/sq, 0.1 V
     - 0.173 at 10 nA/sq, 0.1 V
     - 0.137 at 100 nA/sq, 0.1 V
   * - all corners
     - 0.210 at 1 nA/sq, 1.2 V
     - 0.177 at 10 nA/sq, 0.1 V
     - 0.147 at 100 nA/sq, 0.1 V
   * - all corners, L from 1 µm
     - 0.210 at 1 nA/sq, 1.2 V
     - 0.094 at 100 nA/sq, 1.2 V
     - 0.116 at 316 nA/sq, 1.2 V

.. list-table:: Largest TCC spread in %/K across L of sg13_lv_pmos at 27 °C, worst of the four drains
   :header-rows: 1

   * - Corner
     - 1 to 10 nA/sq
     - 10 to 100 nA/sq
     - 100 to 1000 nA/sq
   * - tt
     - 0.076 at 1 nA/sq, 0.1 V
     - 0.054 at 10 nA/sq, 0.1 V
     - 0.050 at 100 nA/sq, 1.2 V
   * - ss
     - 0.055 at 1 nA/sq, 0.1 V
     - 0.052 at 50.1 nA/sq, 1.2 V
     - 0.046 at 100 nA/sq, 1.2 V
   * - ff
     - 0.096 at 1 nA/sq, 0.1 V
     - 0.064 at 10 nA/sq, 0.1 V
     - 0.053 at 100 nA/sq, 1.2 V
   * - sf
     - 0.086 at 1 nA/sq, 0.1 V
     - 0.059 at 10 nA/sq, 0.1 V
     - 0.051 at 100 nA/sq, 1.2 V
   * - fs
     - 0.065 at 1 nA/sq, 0.1 V
     - 0.052 at 63.1 nA/sq, 1.2 V
     - 0.048 at 100 nA/sq, 1.2 V
   * - all corners
     - 0.105 at 1 nA/sq, 0.1 V
     - 0.115 at 79.4 nA/sq, 1.2 V
     - 0.114 at 100 nA/sq, 1.2 V
   * - all corners, L from 1 µm
     - 0.068 at 1 nA/sq, 0.1 V
     - 0.104 at 63.1 nA/sq, 1.2 V
     - 0.102 at 100 nA/sq, 1.2 V

ZTC gate bias
~~~~~~~~~~~~~

Equation 7 lands within 2.6 mV of the simulated crossing for NMOS and within 0.2 mV for PMOS, at both 0.6 and 1.2 V, at every length and corner (ztc.csv holds both, 0.6 and 1.2 V). The square law is taken where √I is steepest, 75 to 230 mV above the simulated ZTC for NMOS and within 90 mV of it for PMOS. At L = 10 µm and 0.6 V the NMOS ZTC runs from 0.364 V at ff to 0.424 V at ss, and the PMOS ZTC from 0.621 to 0.691 V.

These devices are 10 µm wide. The threshold of the plan's narrow M1 units (0.15 to 0.3 µm) depends on their width, which this study does not sweep, so their ZTC is not in these tables.

.. figure:: ../characterisation/ztc.png
   :width: 100%

   TCC at fixed gate against gate at 27 °C, L = 10 µm, \|VDS\| = 0.6 V, with the simulated ZTC (circles) and equation 7 (crosses) at each corner. Made by ``python3 -m jerlin.characterise --out build/characterise --publish characterisation --workers 4`` at commit c8dcc41.

.. list-table:: ZTC gate of sg13_lv_nmos at 27 °C, VDS = 0.6 V
   :header-rows: 1

   * - L (µm)
     - Corner
     - Simulated (V)
     - Equation 7 (V)
     - Difference (mV)
     - VT (V)
     - dVT/dT (mV/K)
     - Mobility (%/K)
   * - 0.5
     - tt
     - 0.519
     - 0.520
     - +0.8
     - 0.240
     - -0.778
     - -0.557
   * - 0.5
     - ss
     - 0.565
     - 0.565
     - +0.0
     - 0.284
     - -0.756
     - -0.539
   * - 0.5
     - ff
     - 0.472
     - 0.474
     - +1.4
     - 0.196
     - -0.791
     - -0.571
   * - 0.5
     - sf
     - 0.542
     - 0.542
     - +0.3
     - 0.262
     - -0.767
     - -0.548
   * - 0.5
     - fs
     - 0.495
     - 0.497
     - +1.1
     - 0.218
     - -0.785
     - -0.564
   * - 0.8
     - tt
     - 0.475
     - 0.476
     - +1.3
     - 0.220
     - -0.773
     - -0.603
   * - 0.8
     - ss
     - 0.519
     - 0.519
     - +0.4
     - 0.262
     - -0.758
     - -0.590
   * - 0.8
     - ff
     - 0.432
     - 0.433
     - +1.9
     - 0.178
     - -0.782
     - -0.613
   * - 0.8
     - sf
     - 0.497
     - 0.498
     - +0.8
     - 0.241
     - -0.766
     - -0.597
   * - 0.8
     - fs
     - 0.453
     - 0.455
     - +1.6
     - 0.199
     - -0.778
     - -0.609
   * - 1
     - tt
     - 0.460
     - 0.462
     - +1.5
     - 0.212
     - -0.772
     - -0.619
   * - 1
     - ss
     - 0.503
     - 0.504
     - +0.7
     - 0.254
     - -0.760
     - -0.608
   * - 1
     - ff
     - 0.418
     - 0.420
     - +2.0
     - 0.172
     - -0.778
     - -0.627
   * - 1
     - sf
     - 0.482
     - 0.483
     - +1.1
     - 0.233
     - -0.766
     - -0.613
   * - 1
     - fs
     - 0.439
     - 0.441
     - +1.8
     - 0.192
     - -0.775
     - -0.623
   * - 2
     - tt
     - 0.430
     - 0.432
     - +2.1
     - 0.195
     - -0.769
     - -0.649
   * - 2
     - ss
     - 0.469
     - 0.470
     - +1.5
     - 0.233
     - -0.763
     - -0.643
   * - 2
     - ff
     - 0.392
     - 0.394
     - +2.3
     - 0.159
     - -0.771
     - -0.655
   * - 2
     - sf
     - 0.449
     - 0.451
     - +1.8
     - 0.214
     - -0.766
     - -0.646
   * - 2
     - fs
     - 0.411
     - 0.413
     - +2.2
     - 0.177
     - -0.770
     - -0.652
   * - 5
     - tt
     - 0.406
     - 0.409
     - +2.5
     - 0.179
     - -0.766
     - -0.667
   * - 5
     - ss
     - 0.440
     - 0.443
     - +2.3
     - 0.212
     - -0.765
     - -0.663
   * - 5
     - ff
     - 0.373
     - 0.376
     - +2.5
     - 0.147
     - -0.765
     - -0.670
   * - 5
     - sf
     - 0.423
     - 0.425
     - +2.3
     - 0.195
     - -0.765
     - -0.665
   * - 5
     - fs
     - 0.390
     - 0.392
     - +2.4
     - 0.163
     - -0.766
     - -0.668
   * - 10
     - tt
     - 0.394
     - 0.396
     - +2.6
     - 0.169
     - -0.765
     - -0.672
   * - 10
     - ss
     - 0.424
     - 0.426
     - +2.5
     - 0.198
     - -0.766
     - -0.669
   * - 10
     - ff
     - 0.364
     - 0.367
     - +2.5
     - 0.141
     - -0.763
     - -0.675
   * - 10
     - sf
     - 0.409
     - 0.411
     - +2.5
     - 0.183
     - -0.765
     - -0.670
   * - 10
     - fs
     - 0.379
     - 0.381
     - +2.6
     - 0.155
     - -0.764
     - -0.673

.. list-table:: ZTC gate of sg13_lv_pmos at 27 °C, \|VDS\| = 0.6 V
   :header-rows: 1

   * - L (µm)
     - Corner
     - Simulated (V)
     - Equation 7 (V)
     - Difference (mV)
     - VT (V)
     - dVT/dT (mV/K)
     - Mobility (%/K)
   * - 0.5
     - tt
     - 0.714
     - 0.714
     - +0.0
     - 0.346
     - -0.624
     - -0.340
   * - 0.5
     - ss
     - 0.740
     - 0.740
     - +0.0
     - 0.393
     - -0.619
     - -0.356
   * - 0.5
     - ff
     - 0.683
     - 0.683
     - +0.0
     - 0.299
     - -0.626
     - -0.327
   * - 0.5
     - sf
     - 0.698
     - 0.698
     - +0.0
     - 0.323
     - -0.625
     - -0.333
   * - 0.5
     - fs
     - 0.726
     - 0.726
     - -0.0
     - 0.369
     - -0.622
     - -0.348
   * - 0.8
     - tt
     - 0.687
     - 0.687
     - -0.0
     - 0.338
     - -0.624
     - -0.358
   * - 0.8
     - ss
     - 0.716
     - 0.716
     - +0.0
     - 0.386
     - -0.621
     - -0.376
   * - 0.8
     - ff
     - 0.653
     - 0.653
     - -0.0
     - 0.290
     - -0.626
     - -0.346
   * - 0.8
     - sf
     - 0.670
     - 0.670
     - -0.0
     - 0.314
     - -0.625
     - -0.352
   * - 0.8
     - fs
     - 0.701
     - 0.701
     - +0.0
     - 0.362
     - -0.623
     - -0.367
   * - 1
     - tt
     - 0.679
     - 0.679
     - -0.0
     - 0.336
     - -0.625
     - -0.364
   * - 1
     - ss
     - 0.709
     - 0.709
     - +0.0
     - 0.384
     - -0.622
     - -0.382
   * - 1
     - ff
     - 0.644
     - 0.644
     - -0.0
     - 0.287
     - -0.627
     - -0.351
   * - 1
     - sf
     - 0.661
     - 0.661
     - -0.0
     - 0.312
     - -0.626
     - -0.358
   * - 1
     - fs
     - 0.694
     - 0.694
     - -0.0
     - 0.360
     - -0.623
     - -0.373
   * - 2
     - tt
     - 0.665
     - 0.665
     - -0.0
     - 0.331
     - -0.626
     - -0.375
   * - 2
     - ss
     - 0.697
     - 0.697
     - +0.0
     - 0.380
     - -0.623
     - -0.393
   * - 2
     - ff
     - 0.629
     - 0.629
     - -0.0
     - 0.282
     - -0.628
     - -0.362
   * - 2
     - sf
     - 0.647
     - 0.647
     - -0.0
     - 0.307
     - -0.627
     - -0.369
   * - 2
     - fs
     - 0.681
     - 0.681
     - -0.0
     - 0.356
     - -0.624
     - -0.384
   * - 5
     - tt
     - 0.659
     - 0.659
     - -0.0
     - 0.330
     - -0.626
     - -0.380
   * - 5
     - ss
     - 0.692
     - 0.692
     - +0.0
     - 0.379
     - -0.624
     - -0.399
   * - 5
     - ff
     - 0.622
     - 0.622
     - -0.0
     - 0.280
     - -0.629
     - -0.367
   * - 5
     - sf
     - 0.641
     - 0.641
     - -0.0
     - 0.305
     - -0.627
     - -0.374
   * - 5
     - fs
     - 0.675
     - 0.675
     - -0.0
     - 0.354
     - -0.625
     - -0.390
   * - 10
     - tt
     - 0.658
     - 0.658
     - -0.0
     - 0.330
     - -0.627
     - -0.381
   * - 10
     - ss
     - 0.691
     - 0.691
     - +0.0
     - 0.379
     - -0.624
     - -0.400
   * - 10
     - ff
     - 0.621
     - 0.621
     - -0.0
     - 0.280
     - -0.629
     - -0.368
   * - 10
     - sf
     - 0.640
     - 0.640
     - -0.0
     - 0.305
     - -0.628
     - -0.375
   * - 10
     - fs
     - 0.674
     - 0.674
     - -0.0
     - 0.354
     - -0.625
     - -0.391

Mismatch at the sensing density
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's sense units (1.0/15 and 2.4/24 µm) and M1 unit of 0.3/19 µm are longer than the models' valid range of 10 µm, so the Monte Carlo takes in-range units in their place. 0.15/9.5 µm is the plan's other M1 unit as it stands. 0.3/9.5 µm is half of the 0.3/19 µm unit, which two in series make up. 0.15/5 µm is the unit of the eight strings of eight in the plan's concept (section "With the library's cells"). 1/10 and 2.4/10 µm keep the sense units' widths at the longest valid L. All run at the array benches' bias, 22.5 nA per square at VDS = 0.25 V, tt, 27 °C.

.. list-table:: Mismatch of sg13_lv_nmos at 22.5 nA per square, tt, 500 samples, seed 1
   :header-rows: 1

   * - W/L (µm)
     - W·L (µm²)
     - Gate (mV)
     - gm/Id (1/V)
     - σ VT MC (mV)
     - σ VT kit (mV)
     - σ I/I MC (%)
     - σ I/I kit (%)
   * - 0.15/5
     - 0.75
     - 93.8
     - 31.9
     - 4.77
     - 4.50
     - 14.69
     - 14.63
   * - 0.15/9.5
     - 1.43
     - 81.8
     - 31.9
     - 3.57
     - 3.27
     - 10.66
     - 10.77
   * - 0.3/9.5
     - 2.85
     - 99.1
     - 31.4
     - 2.38
     - 2.31
     - 7.48
     - 7.38
   * - 1/10
     - 10
     - 106.8
     - 31.1
     - 1.27
     - 1.23
     - 3.96
     - 3.85
   * - 2.4/10
     - 24
     - 101.5
     - 31.0
     - 0.82
     - 0.80
     - 2.55
     - 2.48

σ VT from the samples agrees with the kit's figure within 4 % at 0.3 µm and wider, and exceeds it at 0.15 µm, by 6 % at 0.15/5 µm and 9 % at 0.15/9.5 µm. A σ from 500 samples has a standard error of about 3.2 %, so the excess at 0.15/9.5 µm is near three standard errors. The kit's figure counts only its VT parameter, while the samples also draw W and L, and this study did not separate their share. σ I/I agrees with the hand sum within 3 %. The 2.4/10 µm unit gives 2.55 %, above the 2 % that "Design review of the sensor plan" asks of a sense unit (section "H2 Trim quantisation has no margin"), and by 1/√(W·L) a unit of about 39 µm² meets it.

What was not done
-----------------

- TCC and ZTC of narrow devices. Every sweep is at W = 10 µm, so the M1 units of 0.15 to 0.3 µm are characterised for mismatch only.
- The array's own drain of 0.25 V. The nearest swept drain is 0.3 V, while the Monte Carlo runs at 0.25 V.
- Series stacks of in-range units, which stand for the longer devices of the plan.
- Mismatch at corners other than tt, at other temperatures, and of PMOS units.
- The map of untrimmed ratio spread against TCC for several reference schemes, and the Monte Carlo of M1 with the divider, which "Design review of the sensor plan" gives to the characterisation (sections "H1 Trim range is smaller than the untrimmed spread" and "H3 Minimum-size reference device breaks the TCC spread"). Both need the reference loop and the divider, and stay open on signoff/pending under ``characterisation:*``.
- The run above was started with the command that ``make characterise`` runs, without make's set-up step. The target itself was checked with ``make -n characterise`` only.
