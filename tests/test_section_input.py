import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ENTRY_DEVICES = ("Nen1", "Nen2", "Nen3", "Nep1", "Nep2", "Nep3")


def devices(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("N"):
            found[words[0]] = words[1:]
    return found


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise AssertionError(f"no subcircuit {name}")
    return [line.split() for line in match.group(0).splitlines()[1:-1] if line.startswith("x")]


def tap_selects(instances):
    """(p, q) of every tap position, from line_tap and line_entry instances."""
    selects = {}
    for words in instances:
        if words[-1] in ("line_tap", "line_entry"):
            position = int(re.sub(r"\D", "", words[0]))
            selects[position] = (words[2], words[3])
    return selects


# ENTRY GATE COPY

def test_entry_cell_is_the_tap_entry_gate():
    entry = devices(ROOT / "build" / "cells" / "line_entry.spice")
    tap = devices(ROOT / "build" / "cells" / "line_tap.spice")
    assert set(entry) == set(ENTRY_DEVICES)
    for name in ENTRY_DEVICES:
        assert entry[name] == tap[name], name


# SECTION INPUT AGAINST THE WHOLE COPY

def test_section_input_has_the_copy_selects():
    text = (ROOT / "spice" / "section.spice").read_text()
    copy = subckt(text, "section_copy")
    light = subckt(text, "section_input")
    assert tap_selects(light) == tap_selects(copy)
    assert len(tap_selects(light)) == 16


def test_section_input_keeps_only_the_selected_tap_whole():
    light = subckt((ROOT / "spice" / "section.spice").read_text(), "section_input")
    whole = [words for words in light if words[-1] == "line_tap"]
    assert len(whole) == 1
    assert whole[0][2:5] == ["vdd", "vdd", "vdd"]
    assert sum(words[-1] == "line_buf" for words in light) == 1


def test_missing_subcircuit_fails():
    with pytest.raises(AssertionError):
        subckt(".subckt other a b\n.ends\n", "section_input")
