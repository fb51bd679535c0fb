"""Unbuilt cells of the guide against the pending list"""

import re
import tomllib
from pathlib import Path

import pytest

from jerlin import cells

ROOT = Path(__file__).resolve().parents[1]
SECTION = "Cells not drawn yet"


def is_title(lines, index):
    """True where a line is a section title, underlined on the next line"""

    return (index + 1 < len(lines) and lines[index].strip() != ""
            and re.fullmatch(r"([-=~^])\1{2,}", lines[index + 1].strip()) is not None)


def unbuilt_cells(text):
    """Cell names in the first column of the guide's table of cells not drawn yet, none where it has no table"""

    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == SECTION and is_title(lines, index)]
    if not starts:
        raise ValueError(f"the guide has no section {SECTION!r}")
    body = []
    for index in range(starts[0] + 2, len(lines)):
        if is_title(lines, index):
            break
        body.append(lines[index])
    return re.findall(r"^``([a-z][a-z0-9_]*)``", "\n".join(body), re.MULTILINE)


def pending_keys(text):
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}


def test_each_unbuilt_cell_has_its_own_pending_row():
    names = unbuilt_cells((ROOT / "doc" / "primitives.rst").read_text())
    keys = pending_keys((ROOT / "signoff" / "pending").read_text())
    print(f"pending: unbuilt cells {', '.join(names)}")
    assert [name for name in names if f"library:{name}" not in keys] == []


def test_no_unbuilt_cell_is_in_the_configuration():
    names = set(unbuilt_cells((ROOT / "doc" / "primitives.rst").read_text()))
    with open(ROOT / "signoff" / "primitives.toml", "rb") as stream:
        listed = set(tomllib.load(stream)["library"]["cells"])
    assert names & listed == set()
    assert names & set(cells.reference()) == set()


def test_guide_without_the_section_fails():
    with pytest.raises(ValueError, match="no section"):
        unbuilt_cells("Primitive library\n=================\n\nNothing here.\n")


def test_section_without_cells_names_none():
    assert unbuilt_cells(f"Guide\n=====\n\n{SECTION}\n{'-' * len(SECTION)}\n\nEvery cell is drawn.\n") == []


def test_missing_row_is_found():
    text = f"{SECTION}\n{'-' * len(SECTION)}\n\n``decoder`` the decoder\n``divider_small`` a divider\n"
    names = unbuilt_cells("\n" + text)
    keys = pending_keys("library:decoder   not drawn yet\n")
    assert [name for name in names if f"library:{name}" not in keys] == ["divider_small"]
