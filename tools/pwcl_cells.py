"""Leaf cells of the duty loop as device lists."""
import sys

import gensch

OUT = (sys.argv[1] if len(sys.argv) > 1 else "cells") + "/"


def build(path, ins, outs, devices):
    gensch.build(path, ins, outs, devices, "pwcl_cells.py")


# bias cell
build(OUT + "pwcl_bias.sch", ["stby"], ["pbias", "nbias", "stbyb"], [
    ("N1", "pmos_rvt", 1, "stbyb", "stby", "vdd", "standby inverter"),
    ("N2", "nmos_rvt", 1, "stbyb", "stby", "vss", ""),
    ("N3", "pmos_rvt", 2, "pbias", "pbias", "vdd", "reference diode, 10 uA at 0.45 V"),
    ("r", "R1", "25k*rfac", "pbias", "rb", "sets Iref = (vdd - Vsg)/R"),
    ("N4", "nmos_rvt", 4, "rb", "stbyb", "vss", "cuts Iref in standby"),
    ("N5", "pmos_rvt", 2, "nbias", "pbias", "vdd", "1:1 to the NMOS line"),
    ("N6", "nmos_rvt", 2, "nbias", "nbias", "vss", "NMOS line diode, 10 uA"),
    ("N7", "pmos_rvt", 1, "pbias", "stbyb", "vdd", "line pulled off in standby"),
    ("N8", "nmos_rvt", 1, "nbias", "stby", "vss", ""),
])

# control stage
build(OUT + "pwcl_ctrl.sch", ["in", "vctl", "pbias", "nbias"], ["out"], [
    ("N1", "nmos_slvt", 4, "vdd", "vctl", "vq", "follower: start level vq = vctl - Vgs"),
    ("N2", "nmos_rvt", 4, "vq", "nbias", "vss", "20 uA, sinks the ramp charge"),
    ("c", "C1", "200f*cfac", "vq", "vss", "holds vq against the ramp charge"),
    ("N3", "nmos_lvt", 4, "ramp", "in", "vq", "in high: ramp parked at vq"),
    ("N4", "pmos_rvt", 2, "ps", "pbias", "vdd", "I0 = 10 uA: in low, linear rise from vq"),
    ("N5", "pmos_lvt", 4, "ramp", "in", "ps", ""),
    ("N6", "pmos_lvt", 4, "ps", "late", "vdd", "finishes the rise once late has switched"),
    ("c", "C2", "5f*cfac", "ramp", "vss", "tf = C2 (Vth - vq) / I0, about 0.5 ns/V"),
    ("N7", "pmos_lvt", 1, "inb", "in", "vdd", ""),
    ("N8", "nmos_lvt", 1, "inb", "in", "vss", ""),
    ("N17", "pmos_lvt", 2, "late", "ramp", "vdd", "late = in or not ramp: rising edge from in alone"),
    ("N18", "pmos_lvt", 2, "late", "inb", "vdd", ""),
    ("N19", "nmos_lvt", 2, "late", "ramp", "nand", ""),
    ("N20", "nmos_lvt", 2, "nand", "inb", "vss", ""),
    ("N9", "nmos_rvt", 4, "ns", "nbias", "vss", "Ir = 20 uA: fixed delay of the rising edge"),
    ("N10", "nmos_lvt", 4, "fix", "late", "ns", ""),
    ("N11", "nmos_lvt", 4, "ns", "sharp", "vss", "finishes the fall once sharp has switched"),
    ("N12", "pmos_lvt", 4, "fix", "late", "vdd", ""),
    ("c", "C3", "6f*cfac", "fix", "vss", "dr = C3 (vdd - Vth) / Ir, about 100 ps"),
    ("N13", "pmos_lvt", 2, "sharp", "fix", "vdd", "restore"),
    ("N14", "nmos_lvt", 1, "sharp", "fix", "vss", ""),
    ("N15", "pmos_lvt", 2, "out", "sharp", "vdd", ""),
    ("N16", "nmos_lvt", 2, "out", "sharp", "vss", ""),
])

# driver
build(OUT + "pwcl_drv.sch", ["a", "stby"], ["strobe", "strobeb"], [
    ("N1", "pmos_lvt", 4, "m1", "stby", "vdd", "NOR holds strobe low in standby"),
    ("N2", "pmos_lvt", 4, "y", "a", "m1", ""),
    ("N3", "nmos_lvt", 2, "y", "a", "vss", ""),
    ("N4", "nmos_lvt", 2, "y", "stby", "vss", ""),
    ("N5", "pmos_lvt", 2, "strobeb", "y", "vdd", "edges as slow as strobe, so both pumps see alike edges"),
    ("N6", "nmos_lvt", 2, "strobeb", "y", "vss", ""),
    ("N7", "pmos_lvt", 14, "strobe", "strobeb", "vdd", "20 fF load, about 15 ps edges"),
    ("N8", "nmos_lvt", 12, "strobe", "strobeb", "vss", ""),
])

# charge pump, one per side
build(OUT + "pwcl_pump.sch", ["sw", "pb", "nb", "pbx", "nbx"], ["out", "up", "dn"], [
    ("N1", "pmos_rvt", 4, "upm", "pb", "vdd", "source, two in series for output resistance"),
    ("N7", "pmos_rvt", 4, "up", "pb", "upm", ""),
    ("N2", "pmos_lvt", 8, "up", "pbx", "vdd", "switched branch, 1:1 to the branch line"),
    ("N3", "pmos_lvt", 4, "out", "sw", "up", "switch"),
    ("N4", "nmos_lvt", 4, "out", "sw", "dn", "switch"),
    ("N5", "nmos_rvt", 4, "dnm", "nb", "vss", "sink, two in series"),
    ("N8", "nmos_rvt", 4, "dn", "nb", "dnm", ""),
    ("N6", "nmos_lvt", 8, "dn", "nbx", "vss", "switched branch"),
])

# error amplifier
build(OUT + "pwcl_amp.sch", ["vc", "vr", "nbias"], ["vctl"], [
    ("N1", "nmos_slvt", 4, "a", "vc", "tail", "input pair"),
    ("N2", "nmos_slvt", 4, "vctl", "vr", "tail", ""),
    ("N3", "pmos_slvt", 2, "a", "a", "vdd", "mirror load, slvt puts vctl at the mean lock point"),
    ("N4", "pmos_slvt", 2, "vctl", "a", "vdd", ""),
    ("r", "R1", "60k*rfac", "vctl", "a", "sets A0 near 3"),
    ("N5", "nmos_rvt", 2, "tail", "nbias", "vss", "tail 10 uA"),
    ("c", "C1", "60f*cfac", "vctl", "vss", "output pole, the loop's second pole"),
])

# common-mode loop and standby hold
build(OUT + "pwcl_cmfb.sch", ["vc", "vr", "nbias", "stby", "stbyb"], [], [
    ("N1", "nmos_slvt", 1, "vdd", "vc", "tail", "senses (vc + vr)/2"),
    ("N2", "nmos_slvt", 1, "vdd", "vr", "tail", ""),
    ("N3", "nmos_slvt", 1, "cmp", "vmid", "tail", "reference side"),
    ("N4", "nmos_slvt", 1, "cmp", "vmid", "tail", ""),
    ("N5", "nmos_rvt", 2, "tail", "nbias", "vss", "tail 10 uA"),
    ("N6", "pmos_lvt", 2, "cmp", "cmp", "vdd", "diode, 5 uA at balance"),
    ("N7", "pmos_lvt", 1, "cpa", "cmp", "vdd", "correction, equal into vc and vr, stacked for output resistance"),
    ("N13", "pmos_lvt", 1, "vc", "cmp", "cpa", ""),
    ("N8", "pmos_lvt", 1, "cpb", "cmp", "vdd", ""),
    ("N14", "pmos_lvt", 1, "vr", "cmp", "cpb", ""),
    ("N9", "nmos_rvt", 1, "cna", "nbias", "vss", "fixed sink against the correction"),
    ("N15", "nmos_rvt", 1, "cnb", "nbias", "cna", ""),
    ("N16", "nmos_rvt", 1, "vc", "nbias", "cnb", ""),
    ("N10", "nmos_rvt", 1, "cnc", "nbias", "vss", ""),
    ("N17", "nmos_rvt", 1, "cnd", "nbias", "cnc", ""),
    ("N18", "nmos_rvt", 1, "vr", "nbias", "cnd", ""),
    ("r", "R1", "1meg*rfac", "vdd", "vmid", "mid-supply target"),
    ("r", "R2", "1meg*rfac", "vmid", "vss", ""),
    ("N11", "pmos_rvt", 2, "vc", "stbyb", "vdd", "holds vc at vdd in standby"),
    ("N12", "nmos_rvt", 2, "vr", "stby", "vss", "holds vr at vss in standby"),
])

# fast-lock converter: ladder, comparators, branch current
def vddc():
    dev = [
        ("N1", "pmos_rvt", 1, "ha", "pbias", "vdd", "ladder current, stacked so vr sees a high impedance"),
        ("N101", "pmos_rvt", 1, "h4", "pbias", "ha", ""),
        ("r", "R1", "10k*rfac", "h4", "h3", "25 mV"),
        ("r", "R2", "10k*rfac", "h3", "h2", "25 mV"),
        ("r", "R3", "10k*rfac", "h2", "h1", "25 mV"),
        ("r", "R4", "40k*rfac", "h1", "vr", "window edge 100 mV"),
        ("r", "R5", "40k*rfac", "vr", "l1", ""),
        ("r", "R6", "10k*rfac", "l1", "l2", ""),
        ("r", "R7", "10k*rfac", "l2", "l3", ""),
        ("r", "R8", "10k*rfac", "l3", "l4", ""),
        ("N2", "nmos_rvt", 1, "la", "nbias", "vss", "matched sink, the difference flows into vr"),
        ("N102", "nmos_rvt", 1, "l4", "nbias", "la", ""),
        ("N3", "pmos_rvt", 1, "dha", "pbias", "vdd", "dummy ladder, same load on vc"),
        ("N103", "pmos_rvt", 1, "dh", "pbias", "dha", ""),
        ("r", "R9", "70k*rfac", "dh", "vc", ""),
        ("r", "R10", "70k*rfac", "vc", "dl", ""),
        ("N4", "nmos_rvt", 1, "dla", "nbias", "vss", ""),
        ("N104", "nmos_rvt", 1, "dl", "nbias", "dla", ""),
    ]
    n = 5
    for k in range(1, 5):
        for side, plus, minus in (("hi", "vc", f"h{k}"), ("lo", f"l{k}", "vc")):
            out = f"{side}{k}"
            note = "comparator, output high when outside" if n == 5 else ""
            dev += [
                (f"N{n}", "nmos_slvt", 2, f"{out}_a", plus, f"{out}_t", note),
                (f"N{n+1}", "nmos_slvt", 2, out, minus, f"{out}_t", ""),
                (f"N{n+2}", "pmos_lvt", 1, f"{out}_a", f"{out}_a", "vdd", ""),
                (f"N{n+3}", "pmos_lvt", 1, out, f"{out}_a", "vdd", ""),
                (f"N{n+4}", "nmos_rvt", 1, f"{out}_t", "nbias", "vss", "5 uA" if n == 5 else ""),
            ]
            n += 5
    dev += [
        (f"N{n}", "pmos_lvt", 1, "nor_m", "hi1", "vdd", "win = neither window comparator tripped"),
        (f"N{n+1}", "pmos_lvt", 1, "win", "lo1", "nor_m", ""),
        (f"N{n+2}", "nmos_rvt", 1, "win", "hi1", "vss", "rvt: a comparator low sits near 0.15 V"),
        (f"N{n+3}", "nmos_rvt", 1, "win", "lo1", "vss", ""),
        (f"N{n+4}", "pmos_lvt", 1, "outside", "win", "vdd", ""),
        (f"N{n+5}", "nmos_lvt", 1, "outside", "win", "vss", ""),
        (f"N{n+6}", "pmos_lvt", 1, "off", "fl_en", "vdd", "off = not (fl_en and outside)"),
        (f"N{n+7}", "pmos_lvt", 1, "off", "outside", "vdd", ""),
        (f"N{n+8}", "nmos_lvt", 1, "off", "fl_en", "nand_m", ""),
        (f"N{n+9}", "nmos_lvt", 1, "nand_m", "outside", "vss", ""),
        (f"N{n+10}", "pmos_lvt", 1, "on", "off", "vdd", ""),
        (f"N{n+11}", "nmos_lvt", 1, "on", "off", "vss", ""),
    ]
    n += 12
    for k in range(1, 5):
        dev += [
            (f"N{n}", "nmos_rvt", 4, f"s{k}", "nbias", "vss", "branch unit, 2 Ip" if k == 1 else ""),
            (f"N{n+1}", "nmos_lvt", 2, "sum", f"hi{k}", f"s{k}", "NMOS pass near ground"),
            (f"N{n+2}", "nmos_lvt", 2, "sum", f"lo{k}", f"s{k}", ""),
        ]
        n += 3
    dev += [
        (f"N{n}", "nmos_lvt", 4, "pbx", "fl_en", "sum", "fast-lock enable"),
        (f"N{n+1}", "pmos_lvt", 8, "pbx", "pbx", "vdd", "branch line, 1:1 to each pump"),
        (f"N{n+2}", "pmos_lvt", 8, "nbx", "pbx", "vdd", ""),
        (f"N{n+3}", "nmos_lvt", 8, "nbx", "nbx", "vss", ""),
        (f"N{n+4}", "nmos_lvt", 1, "nbx", "off", "vss", "branch lines shut hard in the window"),
        (f"N{n+5}", "pmos_lvt", 1, "pbx", "on", "vdd", ""),
    ]
    build(OUT + "pwcl_vddc.sch", ["vc", "vr", "pbias", "nbias", "fl_en"], ["nbx", "pbx", "win"], dev)

vddc()

# duty presets on pump P
build(OUT + "pwcl_preset.sch", ["pdn1", "pdn2", "pup1", "pup2", "pbias", "nbias"], ["up", "dn"], [
    ("N1", "pmos_lvt", 1, "pdn1b", "pdn1", "vdd", ""),
    ("N2", "nmos_lvt", 1, "pdn1b", "pdn1", "vss", ""),
    ("N3", "pmos_lvt", 1, "pdn2b", "pdn2", "vdd", ""),
    ("N4", "nmos_lvt", 1, "pdn2b", "pdn2", "vss", ""),
    ("N5", "nmos_rvt", 1, "pset", "nbias", "vss", "5 uA reference"),
    ("N6", "pmos_rvt", 11, "pset", "pset", "vdd", "unit s = 4/11 x 5 uA = 0.18 Ip"),
    ("N7", "pmos_rvt", 1, "nset", "pbias", "vdd", ""),
    ("N8", "nmos_rvt", 11, "nset", "nset", "vss", ""),
    ("N9", "pmos_rvt", 4, "sa", "pset", "vdd", "feeds dn: lowers the down current"),
    ("N10", "pmos_lvt", 1, "dn", "pdn1b", "sa", "47.5%: one unit"),
    ("N11", "pmos_lvt", 1, "dn", "pdn2b", "sa", ""),
    ("N12", "pmos_rvt", 4, "sb", "pset", "vdd", "45%: two units"),
    ("N13", "pmos_lvt", 1, "dn", "pdn2b", "sb", ""),
    ("N14", "nmos_rvt", 4, "ta", "nset", "vss", "drains up: lowers the up current"),
    ("N15", "nmos_lvt", 1, "up", "pup1", "ta", "52.5%: one unit"),
    ("N16", "nmos_lvt", 1, "up", "pup2", "ta", ""),
    ("N17", "nmos_rvt", 4, "tb", "nset", "vss", "55%: two units"),
    ("N18", "nmos_lvt", 1, "up", "pup2", "tb", ""),
])
