#!/usr/bin/env python3
"""Type out cells/furlet_bias.sch and .sym from one device table."""

import sys
from pathlib import Path

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent)
PORTS = ["VDD", "VSS", "EN", "IB_CTRL", "IB_REG", "IB_MIR"]
RES_L = 111

MOS_PROPS = ('nf=1\nmult=1\n'
             'ad="\'int((nf+1)/2) * W/nf * 0.29\'"\npd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'"\nps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\nsa=0 sb=0 sd=0\n')

lines = []
label_count = [0]


def label(x, y, net, flip=0):
    label_count[0] += 1
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label_count[0]} sig_type=std_logic lab={net}}}")


def wire(x1, y1, x2, y2, net):
    lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")


def text(x, y, words, size=0.25):
    lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")


def mos(kind, name, x, y, w, l, drain, gate, source, bulk, note):
    model = f"{kind}_01v8"
    lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={l}\nW={w}\n{MOS_PROPS}model={model}\nspiceprefix=X\n}}")
    top, bottom = (drain, source) if kind == "nfet" else (source, drain)
    wire(x + 20, y - 30, x + 20, y - 50, top)
    label(x + 20, y - 50, top, 1)
    wire(x + 20, y + 30, x + 20, y + 50, bottom)
    label(x + 20, y + 50, bottom, 1)
    wire(x - 20, y, x - 40, y, gate)
    label(x - 40, y, gate)
    wire(x + 20, y, x + 40, y, bulk)
    label(x + 40, y, bulk, 1)
    text(x - 60, y + 60, note)


def res(name, x, y, length, plus, minus, body, note):
    lines.append(f"C {{sky130_fd_pr/res_high_po_0p35.sym}} {x} {y} 0 0 {{name={name}\nL={length}\nmodel=res_high_po_0p35\nspiceprefix=X\nmult=1}}")
    wire(x, y - 30, x, y - 50, plus)
    label(x, y - 50, plus, 1)
    wire(x, y + 30, x, y + 50, minus)
    label(x, y + 50, minus, 1)
    wire(x - 20, y, x - 40, y, body)
    label(x - 40, y, body)
    if note:
        text(x - 60, y + 60, note)


def cap(name, x, y, value, net):
    lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}\nfootprint=1206\ndevice=\"ceramic capacitor\"}}")
    wire(x, y - 30, x, y - 50, net)
    label(x, y - 50, net, 1)
    wire(x, y + 30, x, y + 50, "VSS")
    label(x, y + 50, "VSS", 1)


# Ports, in symbol order
for index, port in enumerate(PORTS):
    kind = "ipin" if port == "EN" else "iopin"
    lines.append(f"C {{devices/{kind}.sym}} -1400 {-900 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")

text(-1400, -1000, "furlet_bias: beta-multiplier reference, K = 4, with three 100 nA sinks, typed out by cells/type_bias.py", 0.4)

# Core: PMOS mirror
text(-900, -830, "core", 0.35)
mos("pfet", "MP2", -800, -700, 4, 4, "VGP", "VGP", "VDD", "VDD", "25 nA/um, gm/ID 17 at L 4, pfet tt;\ngain 1900 hides the VSD spread")
mos("pfet", "MP1", -500, -700, 4, 4, "VGN", "VGP", "VDD", "VDD", "matches MP2")

# Core: NMOS cascodes and the K = 4 pair
mos("nfet", "MC2", -800, -450, 4, 1, "VGP", "VCASN", "N2", "VSS", "25 nA/um, gm/ID 24 at L 1, nfet tt")
mos("nfet", "MC1", -500, -450, 4, 1, "VGN", "VCASN", "N1", "VSS", "matches MC2; diode taken at its drain")
mos("nfet", "MN1", -500, -200, 8, 4, "N1", "VGN", "VSS", "VSS", "unit: 12.5 nA/um, gm/ID 24 at L 4, nfet tt")
for index, suffix in enumerate("ABCD"):
    mos("nfet", f"MN2{suffix}", -1100 + 150 * index, -50 if index % 2 else -200, 8, 4, "N2", "VGN", "NR", "VSS",
        "K = 4 units of MN1" if index == 0 else "unit")

# Core: resistor, four segments
for index in range(4):
    plus = ["NR", "R1", "R2", "R3"][index]
    minus = ["R1", "R2", "R3", "VSS"][index]
    res(f"R{index + 1}", -1100 + 150 * index, 200, RES_L, plus, minus, "VSS",
        "4 x 111 um, 445 kohm:\nn UT ln 4 / R = 100 nA at tt" if index == 0 else "segment")

# Cascode bias
text(-200, -830, "cascode bias", 0.35)
mos("pfet", "MPB", -100, -700, 2, 4, "VCASN", "VGP", "VDD", "VDD", "half of MP1: 74 nA, gm/ID 16.5 at L 4")
mos("nfet", "MB", -100, -450, 0.42, 8, "VCASN", "VCASN", "VSS", "VSS", "176 nA/um, gm/ID 16 at L 8, nfet tt;\nsets 0.13 V on MN1 and the copies")

# Output copies
text(200, -830, "output copies", 0.35)
for index, port in enumerate(["IB_CTRL", "IB_REG", "IB_MIR"]):
    x = 300 + 300 * index
    drain = f"D{index + 1}"
    mos("nfet", f"MOC{index + 1}", x, -450, 4, 1, port, "VCASN", drain, "VSS",
        "as MC1; copy holds from 0.11 V" if index == 0 else "as MC1")
    mos("nfet", f"MO{index + 1}", x, -200, 8, 4, drain, "VGN", "VSS", "VSS",
        "copy of MN1, 32 um2 for matching" if index == 0 else "copy of MN1")

# Power-down
text(-900, 380, "power-down", 0.35)
mos("nfet", "MNE", -800, 700, 0.42, 0.5, "ENB", "EN", "VSS", "VSS", "EN inverter, L 0.5 against leakage")
mos("pfet", "MPE", -800, 500, 0.42, 0.5, "ENB", "EN", "VDD", "VDD", "with MNE")
mos("pfet", "MPD", -500, 500, 0.42, 0.5, "VGP", "EN", "VDD", "VDD", "PMOS gates to VDD when off")
mos("nfet", "MND1", -500, 700, 0.42, 0.5, "VGN", "ENB", "VSS", "VSS", "NMOS gates to VSS when off")
mos("nfet", "MND2", -200, 700, 0.42, 0.5, "VCASN", "ENB", "VSS", "VSS", "cascodes off, outputs open")

# Start-up latch
text(100, 380, "start-up", 0.35)
mos("pfet", "MPX", 200, 500, 0.42, 0.5, "X", "EN", "VDD", "VDD", "sets X while EN is low")
mos("pfet", "MPK", 500, 300, 0.42, 16, "K", "VGP", "VDD", "VDD", "keeper limited by VGP to 16 to 22 nA\n(simulated, L 16 is past the tables)")
mos("pfet", "MPH", 500, 500, 0.42, 0.5, "X", "XB", "K", "VDD", "keeper switch")
mos("nfet", "MS3", 500, 700, 16, 1, "X", "VGN", "VSS", "VSS", "8 times MN1 W/L: at the operating point\nit sinks over 5 times the keeper current")
mos("pfet", "MPI", 800, 500, 0.42, 0.5, "XB", "X", "VDD", "VDD", "latch inverter")
mos("nfet", "MNI", 800, 700, 0.42, 0.5, "XB", "X", "VSS", "VSS", "with MPI")
mos("nfet", "MS1", 1100, 500, 0.42, 1, "VGP", "X", "NS", "VSS", "pulls VGP down until X clears")
mos("nfet", "MSE", 1100, 750, 0.42, 0.5, "NS", "EN", "VSS", "VSS", "no kick while EN is low")

text(100, 900, "X is set in power-down and cleared by MS3 as soon as the reference runs. The latch then\n"
     "holds MS1 off with no static current, so the start-up path draws only leakage.", 0.25)

# Wire loads
text(-900, 1000, "wire load estimate", 0.35)
for index, (net, value) in enumerate([("VGP", "5f"), ("VGN", "10f"), ("VCASN", "10f"), ("N1", "2f"), ("N2", "2f"),
                                      ("NR", "3f"), ("D1", "2f"), ("D2", "2f"), ("D3", "2f"), ("X", "2f"), ("K", "1f"),
                                      ("ENB", "3f")]):
    cap(f"CW{index + 1}", -800 + 150 * index, 1150, value, net)

header = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
(OUT / "furlet_bias.sch").write_text(header + "\n".join(lines) + "\n")

symbol = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
          'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
          "L 4 -80 -80 80 -80 {}", "L 4 -80 80 80 80 {}", "L 4 -80 -80 -80 80 {}", "L 4 80 -80 80 80 {}"]
left = [("VDD", -60), ("VSS", 60), ("EN", 0)]
right = [("IB_CTRL", -40), ("IB_REG", 0), ("IB_MIR", 40)]
place = dict(left + right)
for port in PORTS:
    y = place[port]
    if port in dict(left):
        direction = "in" if port == "EN" else "inout"
        symbol.append(f"L 4 -100 {y} -80 {y} {{}}")
        symbol.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir={direction}}}")
        symbol.append(f"T {{{port}}} -75 {y - 6} 0 0 0.2 0.2 {{}}")
    else:
        symbol.append(f"L 4 80 {y} 100 {y} {{}}")
        symbol.append(f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={port} dir=inout}}")
        symbol.append(f"T {{{port}}} 75 {y - 6} 0 1 0.2 0.2 {{}}")
symbol += ["T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}", "T {@name} 85 -95 0 0 0.2 0.2 {}"]
(OUT / "furlet_bias.sym").write_text("\n".join(symbol) + "\n")
