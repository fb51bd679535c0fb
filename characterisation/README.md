# Device study outputs

`make characterise` made every file here, by `python3 -m jerlin.characterise --out build/characterise --publish characterisation --workers 4` at the commit that each file names on its first line (a PNG names it in its lower left corner). Don't edit them by hand. Run the study again instead, and doc/characterisation.rst tells you how to read them.

| File | Contents |
|---|---|
| fits.csv | A, B and I0 of equation 11 for each kind, corner, length and drain, with the fit's range and residual. Later steps read it with `jerlin.characterise.report.read_fits`. |
| tcc.csv | TCC simulated and by equation 11 at seven densities, at 0, 27 and 85 °C |
| collapse.csv | largest TCC spread across L in each density decade |
| ztc.csv | ZTC gate bias simulated and by equation 7 |
| mismatch.csv | Monte Carlo σ of VT and of I at 22.5 nA per square against the kit's figures |
| tcc_density.png | TCC against density at 27 °C |
| tcc_temperature.png | TCC against temperature at fixed density |
| ztc.png | TCC at fixed gate against gate, with both ZTC figures |
