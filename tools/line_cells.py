"""Leaf cells of the line section as device lists (name, model, nfin, d, g, s, b)."""
import sys

import gensch

P = "pmos_slvt"
N = "nmos_slvt"
PL = "pmos_lvt"
NL = "nmos_lvt"

S = dict(ne=3, pe=3, na=3, pa=3, nb=3, pb=3, nu=1, pu=1, no=6, po=6, nl=1, bm="rvt", la=2, lm=0)


def inv(devs, name, a, y, n, p, nm=N, pm=P, notes=None):
    devs.append((f"N{name}n", nm, n, y, a, "vss", "vss"))
    devs.append((f"N{name}p", pm, p, y, a, "vdd", "vdd"))


def nand2(devs, name, top, bottom, y, n, p, nm=N, pm=P):
    devs.append((f"N{name}n1", nm, n, y, top, f"{name}_m", "vss"))
    devs.append((f"N{name}n2", nm, n, f"{name}_m", bottom, "vss", "vss"))
    devs.append((f"N{name}p1", pm, p, y, top, "vdd", "vdd"))
    devs.append((f"N{name}p2", pm, p, y, bottom, "vdd", "vdd"))


def nor2(devs, name, a, b, y, n, p, nm=NL, pm=PL):
    devs.append((f"N{name}n1", nm, n, y, a, "vss", "vss"))
    devs.append((f"N{name}n2", nm, n, y, b, "vss", "vss"))
    devs.append((f"N{name}p1", pm, p, y, a, f"{name}_m", "vdd"))
    devs.append((f"N{name}p2", pm, p, f"{name}_m", b, "vdd", "vdd"))


def tristate(devs, name, a, en, enb, y, n, p):
    devs.append((f"N{name}n1", N, n, y, a, f"{name}_n", "vss"))
    devs.append((f"N{name}n2", N, n, f"{name}_n", en, "vss", "vss"))
    devs.append((f"N{name}p1", P, p, y, a, f"{name}_p", "vdd"))
    devs.append((f"N{name}p2", P, p, f"{name}_p", enb, "vdd", "vdd"))


def tgate(devs, name, a, y, gn, gp, n=1, p=1):
    devs.append((f"N{name}n", NL, n, y, gn, a, "vss"))
    devs.append((f"N{name}p", PL, p, y, gp, a, "vdd"))


def latch(devs, name, d, en, enb, x, y):
    """Static TG latch: x follows d while en is high, y = not x."""
    tgate(devs, f"{name}i", d, x, en, enb)
    inv(devs, f"{name}f", x, y, 1, 1, NL, PL)
    inv(devs, f"{name}b", y, f"{name}_z", 1, 1, NL, PL)
    tgate(devs, f"{name}h", f"{name}_z", x, enb, en)


def tap(s=S):
    d = []
    # entry gate, in nearest the output
    d.append(("Nen1", N, s["ne"], "e", "in", "e_1", "vss"))
    d.append(("Nen2", N, s["ne"], "e_1", "p", "e_2", "vss"))
    d.append(("Nen3", N, s["ne"], "e_2", "q", "vss", "vss"))
    d.append(("Nep1", P, s["pe"], "e", "in", "vdd", "vdd"))
    d.append(("Nep2", P, 1, "e", "p", "vdd", "vdd"))
    d.append(("Nep3", P, 1, "e", "q", "vdd", "vdd"))
    nand2(d, "Na", "xin", "e", "a", s["na"], s["pa"])
    inv(d, "Nb", "a", "xout", s["nb"], s["pb"], "nmos_" + s["bm"], "pmos_" + s["bm"])
    if s["la"]:
        inv(d, "Nx", "a", "spare", s["la"], s["la"], "nmos_" + s["bm"], "pmos_" + s["bm"])
    return ["in", "p", "q", "xin", "a", "xout", "vdd", "vss"], d


def interp(s=S):
    d = []
    # late node, a copy of the chain's A gate
    nand2(d, "Nl", "xout", "vdd", "late", s["na"] * s["nl"], s["pa"] * s["nl"])
    tristate(d, "Nf", "early", "vdd", "vss", "mid", s["nu"], s["pu"])
    for bit, weight in ((0, 1), (1, 2), (2, 4)):
        tristate(d, f"Ne{bit}", "early", f"cb{bit}", f"c{bit}", "mid", s["nu"] * weight, s["pu"] * weight)
        tristate(d, f"Nl{bit}", "late", f"c{bit}", f"cb{bit}", "mid", s["nu"] * weight, s["pu"] * weight)
    inv(d, "No", "mid", "out", s["no"], s["po"])
    if s["lm"]:
        d.append(("Nyn", N, s["lm"], "vss", "mid", "vss", "vss"))
        d.append(("Nyp", P, s["lm"], "vdd", "mid", "vdd", "vdd"))
    return ["early", "xout", "c0", "cb0", "c1", "cb1", "c2", "cb2", "out", "vdd", "vss"], d


def decode(s=S):
    d = []
    for group, (lo, hi), name in ((0, (3, 4), "p"), (1, (5, 6), "q")):
        for index in range(4):
            a = f"c{lo}" if index & 1 == 0 else f"cb{lo}"
            b = f"c{hi}" if index & 2 == 0 else f"cb{hi}"
            nor2(d, f"N{name}{index}", a, b, f"{name}{index}", 1, 2)
    ports = [f"{p}{i}" for i in range(3, 7) for p in ("c", "cb")]
    return ports + ["p0", "p1", "p2", "p3", "q0", "q1", "q2", "q3", "vdd", "vss"], d


def capture(s=S):
    d = []
    inv(d, "Nk", "out", "outb", 1, 1, NL, PL)
    # ld flop on the rising edge of out
    tgate(d, "Nmi", "ld", "ldm", "outb", "out")
    inv(d, "Nmf", "ldm", "ldmb", 1, 1, NL, PL)
    inv(d, "Nmb", "ldmb", "ldm_z", 1, 1, NL, PL)
    tgate(d, "Nmh", "ldm_z", "ldm", "out", "outb")
    tgate(d, "Nsi", "ldmb", "ldsn", "out", "outb")
    inv(d, "Nsf", "ldsn", "lds", 1, 1, NL, PL)
    inv(d, "Nsb", "lds", "lds_z", 1, 1, NL, PL)
    tgate(d, "Nsh", "lds_z", "ldsn", "outb", "out")
    # open while out is low and the load is seen; out enters directly so en drops first
    nor2(d, "Ng", "ldsn", "out", "en", 1, 2)
    inv(d, "Ngb", "en", "enb", 1, 1, NL, PL)
    for bit in range(7):
        latch(d, f"Nc{bit}", f"b{bit}", "en", "enb", f"c{bit}", f"cb{bit}")
    ports = ["out", "ld"] + [f"b{i}" for i in range(7)] + [f"c{i}" for i in range(7)] + [f"cb{i}" for i in range(7)]
    return ports + ["vdd", "vss"], d


def load(s=S):
    """Input load of a section: sixteen deselected entry gates, lumped."""
    d = []
    w = 16 * s["ne"]
    d.append(("Nn1", N, w, "e", "in", "e_1", "vss"))
    d.append(("Nn2", N, w, "e_1", "vss", "e_2", "vss"))
    d.append(("Nn3", N, w, "e_2", "vss", "vss", "vss"))
    d.append(("Np1", P, 16 * s["pe"], "e", "in", "vdd", "vdd"))
    d.append(("Np2", P, 16, "e", "vss", "vdd", "vdd"))
    d.append(("Np3", P, 16, "e", "vss", "vdd", "vdd"))
    return ["in", "vdd", "vss"], d


CELLS = {"line_tap": tap, "line_interp": interp, "line_decode": decode, "line_capture": capture, "line_load": load}
OUTPUTS = {"line_tap": ["a", "xout"], "line_interp": ["out"], "line_decode": ["p0", "p1", "p2", "p3", "q0", "q1", "q2", "q3"],
           "line_capture": [f"c{i}" for i in range(7)] + [f"cb{i}" for i in range(7)], "line_load": []}
NOTES = {
    "line_tap": {
        "Nen": "entry gate: 3 fins, SLVT, in at the top of the stack for the insertion path",
        "Na": "A gate: 3 fins SLVT; 3 fins keep the stage's mismatch within the slave budget",
        "Nb": "B inverter: 3 fins RVT, slower than SLVT so that a pair spans the 2.4 GHz end at FF",
        "Nx": "load inverter: 2 fins RVT, sets the pair delay and balances it with the interpolator span",
    },
    "line_interp": {
        "Nl": "late node: copy of the chain's A gate, 3 fins SLVT",
        "Nf": "fixed early unit, 1 fin: weight 1 of 8",
        "Ne": "early units: 1, 2 and 4 fins for code bits c0, c1, c2",
        "Nl0": "late units: 1, 2 and 4 fins, enabled by the same bits",
        "No": "restore: 6 fins SLVT, drives the next section's sixteen entry gates",
    },
    "line_decode": {"Np0": "predecode NOR2: LVT, 1 fin n, 2 fins p; static, off the signal path"},
    "line_capture": {
        "Nk": "ld flop on the rising edge of out, minimum LVT",
        "Ng": "enable: NOR of out and the held ld, so it drops as soon as out rises",
        "Nc0": "code latches: static, minimum LVT, loaded once per out-low phase",
    },
    "line_load": {"Nn1": "sixteen deselected entry gates lumped (fins x16), selects tied low as in a section"},
}


def write(folder):
    for name, cell in CELLS.items():
        ports, devices = cell()
        outputs = OUTPUTS[name]
        inputs = [port for port in ports if port not in outputs and port not in ("vdd", "vss")]
        if ports != inputs + outputs + ["vdd", "vss"]:
            raise ValueError(f"{name}: ports must list inputs, then outputs, then vdd vss")
        notes = dict(NOTES[name])
        rows = []
        for device, model, nfin, drain, gate, source, _ in devices:
            key = next((key for key in notes if device.startswith(key)), None)
            rows.append((device, model, nfin, drain, gate, source, notes.pop(key) if key else ""))
        gensch.build(f"{folder}/{name}.sch", inputs, outputs, rows, "line_cells.py")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "cells")
