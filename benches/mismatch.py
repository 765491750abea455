import math
import re
from pathlib import Path

import numpy as np

FINFET = re.compile(r"^[np]mos_[a-z]+$", re.IGNORECASE)


class MismatchError(ValueError):
    pass


# NETLIST READING

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MismatchError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


def join_continuations(text):
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:].strip()
        else:
            lines.append(raw)
    return lines


def read_subckts(texts):
    """Every .subckt of the texts, by lower-case name, as (name, ports, body lines)."""
    library = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise MismatchError(f"nested .subckt {words[1]} inside {current[0]}")
                if len(words) < 2:
                    raise MismatchError(f"unnamed .subckt: {line!r}")
                current = (words[1], words[2:], [])
            elif keyword == ".ends":
                if current is None:
                    raise MismatchError(".ends without .subckt")
                key = current[0].lower()
                if key in library:
                    raise MismatchError(f"subcircuit {current[0]} defined twice")
                library[key] = current
                current = None
            elif current is not None:
                current[2].append(line)
        if current is not None:
            raise MismatchError(f"subcircuit {current[0]} has no .ends")
    return library


def instance_target(words):
    """Subcircuit name of an X line: the last word before the parameters."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise MismatchError(f"instance without nodes or subcircuit: {' '.join(words)!r}")
    return plain[-1]


def finfet_nfin(words):
    """nfin of a FinFET line, or None for any other device."""
    if len(words) < 6 or not FINFET.match(words[5]):
        return None
    values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    if "delvtrand" in values:
        raise MismatchError(f"{words[0]} already carries delvtrand")
    if "nfin" not in values:
        raise MismatchError(f"{words[0]} has no nfin")
    try:
        nfin = float(values["nfin"])
    except ValueError:
        raise MismatchError(f"{words[0]}: nfin {values['nfin']!r} is not a number") from None
    if nfin <= 0:
        raise MismatchError(f"{words[0]}: nfin {nfin} is not positive")
    return nfin


# DRAW

def draw(sources, top, seed, sigvt):
    """Copy every subcircuit reached from top once per instance and give each FinFET its own offset.

    Returns the copies as netlist text, top with its X lines pointed at them, and every
    drawn device as (path, model, nfin, delvtrand)."""
    if not sigvt > 0:
        raise MismatchError(f"sigvt {sigvt} must be positive")
    texts = []
    for source in sources:
        path = Path(source)
        if not path.exists():
            raise MismatchError(f"{path} not found")
        texts.append(path.read_text())
    library = read_subckts(texts)
    rng = np.random.default_rng(int(seed))
    copies = []
    devices = []

    def expand(name, path):
        key = name.lower()
        if key not in library:
            raise MismatchError(f"{path}: subcircuit {name} is not defined in the sources")
        original, ports, body = library[key]
        copy_name = f"{original}_mm{len(copies)}"
        copies.append(None)
        index = len(copies) - 1
        lines = [f".subckt {copy_name} {' '.join(ports)}"]
        for line in body:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "x":
                target = instance_target(words)
                renamed = expand(target, f"{path}.{words[0]}")
                lines.append(rename_instance(words, target, renamed))
                continue
            nfin = finfet_nfin(words) if kind == "n" else None
            if nfin is None:
                lines.append(line)
                continue
            offset = float(rng.normal(0.0, sigvt / math.sqrt(nfin)))
            devices.append((f"{path}.{words[0]}", words[5], nfin, offset))
            lines.append(f"{line} delvtrand={offset:.6e}")
        lines.append(".ends")
        copies[index] = "\n".join(lines)
        return copy_name

    top_lines = []
    for line in join_continuations(top):
        words = line.split()
        if words and words[0][0].lower() == "x":
            target = instance_target(words)
            top_lines.append(rename_instance(words, target, expand(target, words[0])))
        else:
            top_lines.append(line)
    if not devices:
        raise MismatchError("no FinFET reached from the top lines")
    return "\n".join(copies) + "\n", "\n".join(top_lines), devices


def rename_instance(words, target, renamed):
    position = max(index for index, word in enumerate(words) if word == target)
    return " ".join(words[:position] + [renamed] + words[position + 1:])
