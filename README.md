# tsense and the SG13G2 primitive library

This project holds two things for IHP SG13G2.

- A Python library of 1.2 V layout primitives, `jerlin`. It has seven primitives so far. The unit-device array draws rows by columns of identical MOS units with a ring of dummies, tap strips and a p-tap guard ring. The common-centroid pair, the ratioed mirror with an optional cascode, the switched-width array of sense devices behind trim switches, and the device group of several matched devices of one unit, each on its own nets, are drawn on the same grid. The rppd divider draws a string of identical resistor bars with taps and a dummy bar at each end. The trim decoder draws a thermometer decoder of 2 to 5 bits from the project's own static CMOS gates. Each draws every size it accepts clean in DRC and LVS, and refuses the others by the rule they would break. A sweep of cells at the edges of that range is signed off with the reference cells.
- tsense, a subthreshold-MOS temperature sensor built and trimmed with that library. An sg13_lv_nmos array in weak inversion is biased from a ZTC reference, so that Isense/Iref rises about 3 %/K, and a 5-bit width trim set at 27 °C fixes the ratio. Its schematic is drawn in xschem and runs the operating-point, supply, trim and start-up benches. Its layout and temperature bench are not done yet, and signoff/pending says what is still open.

## What you need

| Tool | Used for |
|---|---|
| The ihp-sg13g2 kit under `PDK_ROOT` | models, Magic's device generators, DRC deck |
| `magic`, `netgen`, `ngspice` | device generation, extraction and LVS, simulation |
| `xschem` | the sensor's schematic and its netlist |
| `signoff` | the project's sign-off, which the project does not ship |
| `python3` 3.11 or newer, with pip | the `jerlin` package with numpy, pytest, matplotlib for the device study's plots, and the `klayout` wheel from PyPI |

The layout code uses the `klayout` module of the klayout wheel, which the set-up installs with pip. Every device so far comes from Magic's SG13G2 generators, `sg13_lv_nmos`, `sg13_lv_pmos` and the thick-oxide `sg13_hv_nmos` for the trim switches and other thick-oxide units, and `rppd` for the divider's bars. Magic writes no EXTBlock layer for an rppd bar, while the kit's KLayout decks find an rppd body only where PolyRes and EXTBlock overlap, so the divider generator draws it with klayout.db over the row of bars. The SG13_dev PCells of KLayout are not used. Magic draws W and L on a 10 nm grid, so the generators take sizes on that grid only. Every finger stays inside the valid range that the kit's model headers state (L up to 10 µm and W up to 10 µm), and a longer device is drawn as a series stack of in-range devices.

## Two commands

On a fresh machine you run:

```
make        # builds every view from source into build/ and signs it off
make test   # runs the tests, then the same sign-off
```

Each command does its own set-up first (`scripts/setup.sh`). It installs missing tools with apt-get where it runs as root, and the Python package with its dependencies with pip. It stops with a clear message when the kit or `signoff` is missing.

| Target | What it does |
|---|---|
| `make characterise` | the device study of sg13_lv_nmos and sg13_lv_pmos into build/characterise/, with its fits, tables and plots copied to characterisation/ (`WORKERS=N` sets the parallel ngspice runs) |
| `make reference-study` | the reference loop study of six schemes into build/reference_study/, then the chosen point's fresh draw and mirror sizing, with its tables, plots and data file written to study/reference/ (`WORKERS=N` as above) |
| `make trim-study` | the trim study of three ways to switch the sensing cell on the reference loop into build/trim_study/, with its tables written to study/trim/ |
| `make netlist` | the sensor's netlist from its xschem schematic into build/xschem/tsense.spice |
| `make primitives` | GDS and schematic netlist of each reference primitive and sweep cell in build/primitives/ |
| `make check` | the sensor's netlist, and the guard-ring check on the sensing array, the two NMOS pairs, the two switched arrays, the sensing cell and the NMOS device group |
| `make signoff` | `signoff run` on signoff/primitives.toml and signoff/tsense.toml |
| `make test` | pytest, then `make signoff` |

## Reading the sign-off

`signoff run` ends with one verdict line.

| Last line | Meaning |
|---|---|
| SIGNOFF PASS | every check passed. Only this is signed off. |
| SIGNOFF OPEN | every failure is on the pending list. Nothing is signed off. |
| SIGNOFF FAIL or ERROR | a check failed that is not on the list, or the configuration can't be read |

signoff/pending holds one row for each open item, as `NAME:CHECK:ITEM` and a plain reason. For example `tsense:spec:tcc` means the row tcc of the tsense configuration is not met yet. Rows under `library:` name primitive cells, rows and faults of the plan that are not built yet, such as `library:decoder`. They stay out of signoff/primitives.toml until they are built, because a cell that fails on purpose would hide a planted fault in its check. Rows under `review:` are misses that a fresh Monte Carlo draw or a run at a crossing found, each with its figure and the run that found it. Rows that start with another name (`characterisation:*`, `calibration:*`, `handover:*`, `option:*`) are steps of the plan not started or not finished yet. No release is cut while the list holds a row.

## Where things are

| Path | Contents |
|---|---|
| jerlin/kit.py, jerlin/devices.py | kit facts and rules by their rule-table names, Magic devices |
| jerlin/layout/ | drawing helpers, the unit grid, and one module for each primitive (array, pair, mirror, switched, divider, decoder, group) |
| jerlin/schematic.py | schematic netlists, written apart from the layouts |
| jerlin/netlist.py, jerlin/symbols.py | the sensor's netlist from xschem, and the xschem symbols of the library cells |
| jerlin/calibration.py | the trim search at 27 °C, with the sense density and equation 11's TCC at the chosen code |
| xschem/ | the sensor's schematics and symbols, the library cells' symbols in xschem/cells/, testbenches in xschem/tb/ |
| jerlin/checks/ | the guard-ring check |
| jerlin/benches/ | ngspice runner, the command benches that signoff calls (bias, pair, mirror, switched, divider, decoder, and tsense, trim and startup for the sensor), hand figures of the kit's MOS and rppd mismatch, the width-density run that sizes the thermometer, and the off currents that set the decoder's device lengths |
| jerlin/characterise/ | the device study: sweeps on a pool of ngspice workers, equation 11 fits, collapse, ZTC and mismatch |
| characterisation/ | the device study's fits, tables and plots, as the last full run made them |
| jerlin/study/ | the reference loop study: loop decks of the library's cells, figure picks, the study driver and its report |
| study/reference/ | the loop study's tables, plots and the chosen point's data file, as the last full run made them |
| study/trim/ | the trim study's tables, as its last run made them |
| signoff/ | sign-off configurations, the locked sensor specification, the project's primitive limits, pending list |
| tests/ | pytest cases, case generators in tests/cases/, planted faults in tests/faults/ |
| doc/ | the sensor's guide, the primitive guide, the study guides and the design review table |

doc/tsense.rst is the guide to the sensor, its schematic, testbenches and results. doc/primitives.rst describes each primitive with its ports and results. doc/characterisation.rst is the guide to the device study and its results, doc/reference_study.rst the guide to the reference loop study, and doc/trim_study.rst the guide to the trim study. doc/design_review.rst keeps the review findings with their fixes and the runs that cover them.
