#!/usr/bin/env python3
"""Lay out the four vinpowertrip leaf cells as xschem schematics.

Device data (nets, sizes) is read from the reference subcircuits so the
schematic cannot drift from them; placement, grouping and notes are set
by hand in LAYOUT below.
"""
import re
import sys

import os
REF = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.dirname(REF)
PITCH_X = 270
DRAWN = {"subtractor"}
PITCH_Y = 150
CAP_PITCH_X = 140
CAP_COLUMNS = 8


def read_ref(cell):
    ports, devices = None, {}
    for line in open(f"{REF}/{cell}.sp"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0].upper() == "X":
            params = dict(w.split("=") for w in words[6:])
            devices[words[0]] = dict(nets=words[1:5], model=words[5],
                                     w=params["w"], l=params["l"],
                                     ng=params.get("ng", "1"))
    return ports, devices


# group title, origin (x, y), rows of reference device names (None = gap)
LAYOUT = {
    "bias": [
        ("iref master diode", (0, 0), [[None], ["XMN0"]]),
        ("PMOS unit diode", (300, 0), [["XMP0"], ["XMN1"]]),
        ("cascode gate diodes", (600, 0), [["XMP1", "XMPC"], ["XMNC", "XMN2"]]),
        ("mid rail divider", (1200, 0), [["XMM1"], ["XMM2"]]),
    ],
    "buffer": [
        ("class-AB bias stack", (0, 0), [["XBT"], ["XBN"], ["XBP"], ["XBB"]]),
        ("input followers", (300, 0), [[None], ["XFN"], ["XFP"]]),
        ("core diodes", (600, 0), [["XD10"], [None], [None], ["XD11"]]),
        ("code legs", (900, 0), [["XL0P", "XL1Pa", "XL1Pb"], [None], [None],
                                 ["XL0N", "XL1Na", "XL1Nb"]]),
        ("o1 output leg", (1800, 0), [["XO1P"], ["XO1CP"], [None], ["XO1N"]]),
        ("o2 output leg", (2400, 0), [["XO2P"], ["XO2CP"], [None], ["XO2N"]]),
        ("gate path switches", (0, 800), [["XS0PN", "XS0PP", "XS0PO"],
                                          ["XS1PN", "XS1PP", "XS1PO"],
                                          ["XS0NN", "XS0NP", "XS0NO"],
                                          ["XS1NN", "XS1NP", "XS1NO"]]),
        ("code inverters", (900, 800), [["XI0AP", "XI0BP"], ["XI0AN", "XI0BN"],
                                        ["XI1AP", "XI1BP"], ["XI1AN", "XI1BN"]]),
    ],
    "subtractor": [
        ("I3d inverting mirror", (0, 0), [["XPI", "XP1"], ["XPIC"], ["XIC"], ["XI1"]]),
        ("comparator node", (600, 0), [["XLIM"], ["XCP"], ["XCN"], ["XS1"]]),
        ("fifth copy to pmon", (900, 0), [["XP2", "XYQP"], ["XCPq"], ["XCNq"],
                                            ["XS2", "XYQN"]]),
        ("y PMOS copy into ed", (1500, 0), [["XYP1"], ["XYP1C"],
                                           ["XYND", "XYNO"]]),
        ("y NMOS copy into ed", (2100, 0), [["XYPD", "XYPO"], [None, "XYPC"],
                                           ["XYN1C"], ["XYN1"]]),
    ],
    "comparator": [
        ("starved gain stage", (0, 0), [["XGT"], ["XGP"], ["XGN"], ["XGB"]]),
        ("feedback followers", (300, 0), [[None], ["XFN"], ["XFP"]]),
        ("second starved stage", (600, 0), [["XQT"], ["XQP"], ["XQN"], ["XQB"]]),
        ("output inverter", (900, 0), [[None], ["XOP"], ["XON"]]),
        ("hysteresis leg", (1200, 0), [[None], [None], ["XHW"], ["XHS"]]),
    ],
}

NOTES = {
    "bias": {
        "XMN0": "iref master, W/L = 1, halves use one finger",
        "XMN1": "unit IB copy into PMOS diode",
        "XMP0": "PMOS unit, W/L = 4, Vov near 0.4 V",
        "XMP1": "four times XMP0 length, about IB/8 into vcn",
        "XMNC": "long, vcn 1.73 V at slow_cold",
        "XMN2": "four times XMN0 length, about IB/8 into vcp",
        "XMPC": "24u sets vcp for the PMOS cascodes at slow_cold",
        "XMM1": "long diode, own well, vmid at vdd/2",
        "XMM2": "matches XMM1, own well on vmid",
    },
    "buffer": {
        "XBT": "IB/2 source into the stack",
        "XBN": "as XFN for IB/2, isolated p-well",
        "XBP": "as XFP for IB/2 quiescent",
        "XBB": "IB/2 sink under the stack",
        "XFN": "wide and short, isolated p-well",
        "XFP": "wide and short, low input impedance",
        "XD10": "core PMOS diode, one unit",
        "XD11": "NMOS unit, 2u x 8u fingers; 12u starved the legs at fast_hot",
        "XL0P": "x1 leg on code0, one unit",
        "XL1Pa": "x2 leg on code1, one unit",
        "XL1Pb": "x2 leg on code1, one unit",
        "XL0N": "x1 leg on code0, one NMOS unit",
        "XL1Na": "x2 leg on code1, one NMOS unit",
        "XL1Nb": "x2 leg on code1, one NMOS unit",
        "XO1P": "2k x, five half-unit fingers",
        "XO1N": "2k x, five NMOS fingers",
        "XO1CP": "cascode keeps VSD near diode",
        "XO2P": "2k x, five half-unit fingers",
        "XO2N": "2k x, five NMOS fingers, trip sigma",
        "XO2CP": "cascode keeps VSD near diode",
        "XI0AP": "minimum hv inverter",
        "XI0AN": "minimum hv inverter",
        "XI0BP": "second stage, c0 follows code0",
        "XI0BN": "second stage, c0 follows code0",
        "XI1AP": "minimum hv inverter",
        "XI1AN": "minimum hv inverter",
        "XI1BP": "second stage, c1 follows code1",
        "XI1BN": "second stage, c1 follows code1",
    },
    "subtractor": {
        "XS1": "I3s copy, same as squarer D3",
        "XCN": "wide, sn high enough for XO2N",
        "XI1": "2.2 I3d, eleven fingers of D3d",
        "XIC": "cascode, XI1 VDS near D3d",
        "XPIC": "diode cascode, VSD of XPI as XP1",
        "XPI": "eleven fingers for 2.2 I3d",
        "XP1": "five fingers of XPI, I3d",
        "XLIM": "IB/2 plus 3.3 %, centres the trip",
        "XCP": "wide, XP1 VSD near XPI",
        "XS2": "one finger of D3s, I3s / 5",
        "XCNq": "pmon cascode, XYQN margin",
        "XP2": "one finger of XPI, I3d / 5",
        "XCPq": "XCP current density",
        "XYP1": "2k x y copy, five half units",
        "XYP1C": "cascode, VSD near buffer diode",
        "XYND": "NMOS diode for 2k x, long for code 0",
        "XYNO": "1:1 mirror, -2k x y into ed",
        "XYN1": "2k x y copy, five buffer NMOS fingers",
        "XYN1C": "wide, XYN1 margin at code 0",
        "XYPD": "PMOS diode for 2k x, 3u x 6u fingers",
        "XYPO": "1:1 mirror, -2k x y into ed",
        "XYPC": "cascode, VSD near XYPD",
        "XYQP": "half unit, 2k x / 5 into pmon",
        "XYQN": "one buffer NMOS finger, 2k x / 5",
    },
    "comparator": {
        "XGT": "IB/2 starving source",
        "XGP": "4:1 width, threshold near vdd/2",
        "XGN": "4:1 width, threshold near vdd/2",
        "XGB": "IB/2 starving sink",
        "XFN": "push-pull follower back to in",
        "XFP": "push-pull follower back to in",
        "XQT": "IB/2 starving source",
        "XQP": "minimum hv, squares up the swing",
        "XQN": "long NMOS, under IB/2 at the low input level",
        "XQB": "IB sink, twice the source so pull-down wins",
        "XOP": "drives one gate plus wiring",
        "XON": "drives one gate plus wiring",
        "XHS": "W/L = 1/18 of unit, IB/18 sink",
        "XHW": "series switch, closed while flag high",
    },
}
for name in ("XS0PN", "XS0PP", "XS1PN", "XS1PP", "XS0NN", "XS0NP", "XS1NN", "XS1NP"):
    NOTES["buffer"][name] = "minimum hv switch, no DC current"
for name in ("XS0PO", "XS1PO", "XS0NO", "XS1NO"):
    NOTES["buffer"][name] = "minimum hv pull-off, no DC current"


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}",
                      "G {}", "K {}", "V {}", "S {}", "E {}",
                      "T {Typed out by cells/draft/type_schematics.py} -500 -220 0 0 0.25 0.25 {}"]
        self.labels = 0

    def label(self, x, y, net, right):
        self.labels += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} "
                          f"{{name=l{self.labels} lab={net}}}")

    def stub(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
        self.label(x2, y2, net, True)

    def text(self, body, x, y, size):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")


def build(cell):
    ports, devices = read_ref(cell)
    sheet = Sheet()
    placed = []

    sheet.text("cell ports", -500, -120, 0.3)
    for index, port in enumerate(ports):
        sheet.lines.append(f"C {{iopin.sym}} -480 {-40 + 40 * index} 0 0 "
                           f"{{name=p{index + 1} lab={port}}}")

    bottom = 0
    for title, (gx, gy), rows in LAYOUT[cell]:
        sheet.text(title, gx - 80, gy - 120, 0.3)
        for row, names in enumerate(rows):
            for column, ref in enumerate(names):
                if ref is None:
                    continue
                x, y = gx + PITCH_X * column, gy + PITCH_Y * row
                bottom = max(bottom, y)
                device = devices[ref]
                placed.append(ref)
                nmos = device["model"].endswith("nmos")
                symbol = "sg13_hv_nmos" if nmos else "sg13_hv_pmos"
                sheet.lines.append(
                    f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 "
                    f"{{name={ref[1:]} l={device['l']} w={device['w']} "
                    f"ng={device['ng']} m=1 model={device['model']} spiceprefix=X}}")
                drain, gate, source, body = device["nets"]
                top, low = (drain, source) if nmos else (source, drain)
                sheet.label(x - 20, y, gate, False)
                sheet.stub(x + 20, y - 30, x + 20, y - 50, top)
                sheet.stub(x + 20, y + 30, x + 20, y + 50, low)
                sheet.stub(x + 20, y, x + 80, y, body)
                sheet.text(NOTES[cell][ref], x - 70, y + 62, 0.2)

    missing = set(devices) - set(placed)
    if missing or len(placed) != len(set(placed)):
        sys.exit(f"{cell}: placement error, missing {sorted(missing)}")

    # drawn cells take their wiring from extraction, and LVS refuses ideal capacitors
    internal = []
    for ref, device in devices.items():
        if cell in DRAWN:
            break
        for net in device["nets"]:
            if net not in ports and net not in internal:
                internal.append(net)
    if internal:
        cy = bottom + 300
        sheet.text("wire load estimates", -80, cy - 120, 0.3)
        for index, net in enumerate(internal):
            x = CAP_PITCH_X * (index % CAP_COLUMNS)
            y = cy + PITCH_Y * (index // CAP_COLUMNS)
            sheet.lines.append(f"C {{capa.sym}} {x} {y} 0 0 "
                               f"{{name=CW{index + 1} value=2f}}")
            sheet.stub(x, y - 30, x, y - 50, net)
            sheet.stub(x, y + 30, x, y + 50, "vss")

    with open(f"{OUT}/{cell}.sch", "w") as handle:
        handle.write("\n".join(sheet.lines) + "\n")
    print(f"{cell}: {len(placed)} devices, {len(internal)} internal nets")


for name in sys.argv[1:] or LAYOUT:
    build(name)
