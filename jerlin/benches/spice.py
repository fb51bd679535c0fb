"""Batch ngspice runs, one thread each"""

import math
import os
import re
import subprocess
from pathlib import Path

from jerlin import kit

TIMEOUT = 600
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ERROR_PATTERN = re.compile(r"^\s*(error|fatal)\b|could not find|no such file|unknown subckt|"
                           r"simulation\(s\) aborted|doAnalyses: .* failed", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed what the parser can't read"""


def spice_init(kit_name=kit.KIT):
    """Lines of .spiceinit: one thread, the kit's compiled models"""

    osdi = kit.kit_root(kit_name) / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI_MODELS:
        path = osdi / name
        if not path.is_file():
            raise SpiceError(f"kit model {path} is missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def run(deck, folder, name, kit_name=kit.KIT):
    """Run one deck in folder, return its log text; raise SpiceError on any failure"""

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice_init(kit_name))
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.out"
    deck_path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{deck_path}: ngspice ran over {TIMEOUT} s") from error
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{deck_path}: ngspice exit {result.returncode}, see {log_path}")
    found = ERROR_PATTERN.search(log)
    if found:
        raise SpiceError(f"{deck_path}: ngspice says {found.group(0).strip()!r}, see {log_path}")
    return log


def read_columns(path, columns):
    """Rows of a wrdata file with the given number of columns, as lists of floats"""

    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SpiceError(f"{path}:{number}: can't read {line!r}") from error
        if len(values) != columns:
            raise SpiceError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if not rows:
        raise SpiceError(f"{path} holds no data")
    return rows


def read_values(log, names):
    """Values printed as 'name = number' in a log, one for each name asked"""

    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise SpiceError(f"{name} printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise SpiceError(f"{name} = {found[0]!r} is not a number") from error
        if not math.isfinite(values[name]):
            raise SpiceError(f"{name} = {found[0]!r} is not a finite number")
    return values
