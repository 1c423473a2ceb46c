# ----------------------------------------------------------------------------
# test_sampler_array.py   centroids of the sampler's unit table
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "bg_sampler.tcl"
UNITS  = {"cs1_p", "cs2_p", "cf1_p", "cf2_p", "cs1_n", "cs2_n", "cf1_n", "cf2_n"}


def read_units(text):
    """Unit name to (column, row) from the script's `set units {...}` table."""
    match = re.search(r"^set units \{\n(.*?)^\}", text, re.M | re.S)
    if not match:
        raise ValueError("no unit table in the layout script")
    units = {}
    for line in match.group(1).splitlines():
        line = line.split("#")[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3 or not fields[1].isdigit() or not fields[2].isdigit():
            raise ValueError(f"unreadable unit line: {line!r}")
        name, row, column = fields
        if name in units:
            raise ValueError(f"unit {name} placed twice")
        units[name] = (int(column), int(row))
    if set(units) != UNITS:
        raise ValueError(f"units {sorted(units)} are not the eight of the schematic")
    return units


def centroid(units, names):
    return tuple(sum(units[name][axis] for name in names) / len(names) for axis in (0, 1))


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def units():
    return read_units(SCRIPT.read_text())


@pytest.mark.parametrize("side", ["p", "n"])
def test_cs_shares_the_feedback_centroid(units, side):
    cs = centroid(units, [f"cs1_{side}", f"cs2_{side}"])
    cf = centroid(units, [f"cf1_{side}", f"cf2_{side}"])
    assert cs == pytest.approx(cf)


def test_cf1_offsets_are_opposite(units):
    offsets = []
    for side in ("p", "n"):
        middle = centroid(units, [name for name in UNITS if name.endswith(side)])
        offsets.append([a - b for a, b in zip(units[f"cf1_{side}"], middle)])
    assert offsets[0] == pytest.approx([-value for value in offsets[1]])


def test_garbled_table_is_refused():
    text = SCRIPT.read_text()
    with pytest.raises(ValueError):
        read_units(text.replace("cs2_n   0    4", "cs2_n   0"))
    with pytest.raises(ValueError):
        read_units(text.replace("cf2_p   0    1", "cf2_n   0    1"))
    with pytest.raises(ValueError):
        read_units(text.replace("set units {", "set cells {"))
