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


def select_counts(instances):
    """How many entry gates sit at each (p, q), with a merged leaf counting as its gates."""
    counts = {}
    for words in instances:
        cell = words[-1]
        if cell.startswith("line_entry") or cell == "line_tap":
            gates = int(cell[len("line_entry"):] or 1) if cell != "line_tap" else 1
            key = (words[2], words[3])
            counts[key] = counts.get(key, 0) + gates
    return counts


def nets(path):
    """Fins of every device and the wire load on every net of a built leaf.

    Returns ({device: (nodes, model, nfin)}, {net: load in cwire})."""
    fins = {}
    loads = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("N"):
            sizes = dict(word.split("=") for word in words[6:])
            fins[words[0]] = (tuple(words[1:5]), words[5], int(sizes["nfin"]))
        elif words[0].upper().startswith("C"):
            match = re.fullmatch(r"\{(?:(\d+)\*)?cwire\}", words[3])
            if match is None:
                raise AssertionError(f"{path}: capacitor is not a wire load: {line}")
            loads[words[1]] = loads.get(words[1], 0) + int(match.group(1) or 1)
    return fins, loads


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
    assert select_counts(light) == select_counts(copy)
    assert sum(select_counts(light).values()) == 16


def test_section_input_keeps_only_the_selected_tap_whole():
    light = subckt((ROOT / "spice" / "section.spice").read_text(), "section_input")
    whole = [words for words in light if words[-1] == "line_tap"]
    assert len(whole) == 1
    assert whole[0][2:5] == ["vdd", "vdd", "vdd"]
    assert sum(words[-1] == "line_buf" for words in light) == 1


def test_select_counts_catch_a_moved_select():
    copy = subckt((ROOT / "spice" / "section.spice").read_text(), "section_copy")
    moved = [words[:2] + ["vss", "vss"] + words[4:] if words[0] == "xtap13" else words for words in copy]
    assert select_counts(moved) != select_counts(copy)


# MERGED ENTRY GATES

@pytest.mark.parametrize("gates", [3, 9])
def test_merged_gates_sum_the_entry_gate(gates):
    single, single_loads = nets(ROOT / "build" / "cells" / "line_entry.spice")
    merged, merged_loads = nets(ROOT / "build" / "cells" / f"line_entry{gates}.spice")
    assert set(merged) == set(single) == set(ENTRY_DEVICES)
    for name, (nodes, model, fins) in single.items():
        assert merged[name] == (nodes, model, gates * fins), name
    assert set(merged_loads) == set(single_loads) == {"e", "e_1", "e_2"}
    for net, load in single_loads.items():
        assert merged_loads[net] == gates * load, net


def test_merged_gates_in_section_input_are_the_cells_used():
    light = subckt((ROOT / "spice" / "section.spice").read_text(), "section_input")
    cells = sorted(words[-1] for words in light if words[-1].startswith("line_entry"))
    assert cells == ["line_entry3", "line_entry3", "line_entry9"]


def test_leaf_with_a_foreign_capacitor_fails(tmp_path):
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt leaf in vdd vss\nNen1 e in vss vss nmos_slvt nfin=3\nC1 e 0 {2f*cfac}\n.ends\n")
    with pytest.raises(AssertionError):
        nets(leaf)


def test_missing_subcircuit_fails():
    with pytest.raises(AssertionError):
        subckt(".subckt other a b\n.ends\n", "section_input")
