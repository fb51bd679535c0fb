# Parser cases of the device study

`python3 tests/cases/characterise_cases.py` made these files with ngspice-45 and the kit's tt models.

| File | Contents |
|---|---|
| sweep.txt | wrdata output of a nested sweep, gate 0 to 0.2 V in 50 mV steps inside 26, 27 and 28 C, two drain currents |
| sweep_truncated.txt | sweep.txt cut after 12 of its 15 rows |
| sweep_garbled.txt | sweep.txt with one current of row 7 overwritten by a word |
