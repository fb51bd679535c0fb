"""What the device study sweeps: kinds, corners, sizes, temperatures and biases"""

from dataclasses import dataclass

KINDS = ("sg13_lv_nmos", "sg13_lv_pmos")
SHORT_NAMES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
WIDTH = 10.0
LENGTHS = (0.5, 0.8, 1.0, 2.0, 5.0, 10.0)
TEMPERATURES = (0, 5, 10, 15, 20, 25, 27, 30, 35, 40, 45, 50, 55, 60, 65, 70, 75, 80, 85)
DRAINS = (0.1, 0.3, 0.6, 1.2)

# The gate starts below 0 V: at ff and 85 C a short NMOS carries 1 nA per square below 0 V
GATE_SWEEP = (-0.5, 1.2, 0.002)

# Central difference of ln I over +-1 K
STEP_KELVIN = 1
REFERENCE_TEMP = 27

# Densities of the TCC table in nA per square: 22.5 is the array benches' sensing density, and 65 lies
# where the loop study may move it
DENSITIES = (1.0, 3.0, 10.0, 22.5, 30.0, 65.0, 100.0)
DECADES = ((1.0, 10.0), (10.0, 100.0), (100.0, 1000.0))

# Temperatures of the TCC table in C; the document shows the reference temperature
TABLE_TEMPERATURES = (0, 27, 85)
POINTS_PER_DECADE = 10

# The concept simulation of the plan found TCC against I.L/W to collapse across L within about 0.1 %/K
COLLAPSE_TOLERANCE = 0.1

# The collapse is also reported without the two shortest lengths
COLLAPSE_LEAST_LENGTH = 1.0

# Largest spike of the TCC at fixed gate against its two neighbours, in %/K, that the sweeps may hold
NOISE_LIMIT = 0.01

# ZTC needs saturation at the ZTC gate, which the two higher drains give (equation 7 rests on equation 5)
ZTC_DRAINS = (0.6, 1.2)

# Monte Carlo at the array benches' bias, mismatch of the kit's tt corner
SENSING_DENSITY = 22.5
SENSING_DRAIN = 0.25
MISMATCH_KIND = "sg13_lv_nmos"
MISMATCH_UNITS = ((0.15, 5.0), (0.15, 9.5), (0.3, 9.5), (1.0, 10.0), (2.4, 10.0))
MISMATCH_SAMPLES = 500
MISMATCH_SEED = 1

# Valid range of the kit's thin-oxide models, W a finger and L in um
WIDTH_RANGE = (0.15, 10.0)
LENGTH_RANGE = (0.13, 10.0)


class StudyError(RuntimeError):
    """A study that can't run, a run that failed, or a figure the sweep can't give"""


def length_text(value):
    return f"{value:g}".replace(".", "p")


def check_size(kind, width, length):
    """Refuse a device outside the models' valid range"""

    if kind not in KINDS:
        raise StudyError(f"unknown device {kind!r}: the study knows {', '.join(KINDS)}")
    for name, value, (least, most) in (("W", width, WIDTH_RANGE), ("L", length, LENGTH_RANGE)):
        if not least <= value <= most:
            raise StudyError(f"{kind} {name} = {value:g} um lies outside the models' valid range "
                             f"of {least:g} to {most:g} um")


@dataclass(frozen=True)
class Study:
    """One set of sweeps and Monte Carlo runs"""

    name: str
    kinds: tuple = KINDS
    corners: tuple = CORNERS
    lengths: tuple = LENGTHS
    temperatures: tuple = TEMPERATURES
    drains: tuple = DRAINS
    mismatch_units: tuple = MISMATCH_UNITS
    mismatch_samples: int = MISMATCH_SAMPLES

    def check(self):
        """Refuse a study that would leave a table without its inputs"""

        for kind in self.kinds:
            for length in self.lengths:
                check_size(kind, WIDTH, length)
        for width, length in self.mismatch_units:
            check_size(MISMATCH_KIND, width, length)
        missing = sorted(set(TABLE_TEMPERATURES) - set(self.temperatures))
        if missing:
            raise StudyError(f"the study must hold {', '.join(f'{temperature} C' for temperature in missing)}, "
                             f"where its tables are taken")
        if len(set(self.temperatures)) < 2:
            raise StudyError("equation 11 needs at least two temperatures")
        if not set(ZTC_DRAINS) <= set(self.drains):
            raise StudyError(f"the ZTC table needs drains of {', '.join(f'{drain:g}' for drain in ZTC_DRAINS)} V")
        if self.mismatch_samples < 2:
            raise StudyError(f"sigma needs 2 samples or more, not {self.mismatch_samples}")
        return self


FULL = Study("full")

# The reduced study of CI: one L, three temperatures, tt, one Monte Carlo unit
REDUCED = Study("reduced", corners=("tt",), lengths=(10.0,), temperatures=(0, 27, 85),
                mismatch_units=((1.0, 10.0),), mismatch_samples=40)
