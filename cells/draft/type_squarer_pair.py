# generate squarer_pair.sch from a device table
out = []
lab_count = 0

def lab(x, y, net, flip=False):
    global lab_count
    lab_count += 1
    rot = "0 1" if flip else "0 0"
    out.append(f"C {{lab_pin.sym}} {x} {y} {rot} {{name=l{lab_count} lab={net}}}")

def mos(kind, x, y, name, d, g, s, b, w, l, ng, note):
    model = f"sg13_hv_{kind}"
    out.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
               f"{{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}")
    top, bot = (d, s) if kind == "nmos" else (s, d)
    lab(x - 20, y, g)
    out.append(f"N {x+20} {y-30} {x+20} {y-50} {{lab={top}}}")
    lab(x + 20, y - 50, top, True)
    out.append(f"N {x+20} {y+30} {x+20} {y+50} {{lab={bot}}}")
    lab(x + 20, y + 50, bot, True)
    out.append(f"N {x+20} {y} {x+80} {y} {{lab={b}}}")
    lab(x + 80, y, b, True)
    out.append(f"T {{{note}}} {x-70} {y+62} 0 0 0.2 0.2 {{}}")

def mim(x, y, name, plus, minus, w, l, note):
    out.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 "
               f"{{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}")
    out.append(f"N {x} {y-30} {x} {y-50} {{lab={plus}}}")
    lab(x, y - 50, plus, True)
    out.append(f"N {x} {y+30} {x} {y+50} {{lab={minus}}}")
    lab(x, y + 50, minus, True)
    out.append(f"T {{{note}}} {x-70} {y+62} 0 0 0.2 0.2 {{}}")

def res(x, y, name, plus, minus, w, l, bends, note):
    out.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 "
               f"{{name={name} w={w} l={l} model=rppd body=vss spiceprefix=X b={bends} m=1}}")
    out.append(f"N {x} {y-30} {x} {y-50} {{lab={plus}}}")
    lab(x, y - 50, plus, True)
    out.append(f"N {x} {y+30} {x} {y+50} {{lab={minus}}}")
    lab(x, y + 50, minus, True)
    out.append(f"T {{{note}}} {x-70} {y+62} 0 0 0.2 0.2 {{}}")

def title(x, y, text):
    out.append(f"T {{{text}}} {x} {y} 0 0 0.3 0.3 {{}}")

out += ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
        "T {Typed out by cells/draft/type_squarer_pair.py} -500 -220 0 0 0.25 0.25 {}"]

title(-500, -120, "cell ports")
ports = "vdd vss vbn vbp es ed d3s d3d".split()
for i, p in enumerate(ports):
    out.append(f"C {{iopin.sym}} -480 {-40 + 40*i} 0 0 {{name=p{i+1} lab={p}}}")

title(-80, -120, "shared M1 and s1 feed")
mos("pmos", 0, 0, "F1", "s1", "h1", "vdd", "vdd", "400u", "1u", 8,
    "wide, D moves about 60 mV over the input plane")
mos("pmos", 250, 0, "M1", "g1", "g1", "s1", "s1", "13.75u", "2u", 1,
    "1.1 k^2 wider than at IB, less s2 swing at the overload corner")
mos("nmos", 500, 0, "N1", "g1", "vbn", "vss", "vss", "15.625u", "10u", 2,
    "loop bias 25/16 IB, plain sink")

title(-80, 180, "F1 gate shift, D = VSG(F1) - VSG(LP) + I(LI) RL")
mos("pmos", 0, 300, "LP", "k1", "k1", "s1", "s1", "160u", "1u", 4,
    "F1 replica at 1/8 its density, cancels VT in D and adds n Vt ln 8")
mos("pmos", 250, 300, "LI", "h1", "vbp", "vdd", "vdd", "5u", "5u", 1,
    "IB/4 through RL")
mos("nmos", 500, 300, "LN", "k1", "vbn", "vss", "vss", "5u", "10u", 1,
    "IB/2, LI plus IB/4 in LP")
# RL is nine straight 48 um pieces in series, drawn as it is simulated
rl_nets = ["h1"] + [f"rl{i}" for i in range(1, 9)] + ["k1"]
for i in range(9):
    res(750 + 250 * i, 450, f"RL{i+1}", rl_nets[i], rl_nets[i + 1], "0.5u", "48u", 0,
        "RL 220 kohm in all, D 0.68 V to 0.74 V at slow_cold" if i == 0 else "ninth of RL")
mim(1000, 300, "CL", "s1", "h1", "20u", "20u", "h1 follows s1 during steps")

def loop(y0, tag, err, d3, heading):
    s2, g2, f2 = f"s2{tag}", f"g2{tag}", f"f2{tag}"
    title(-80, y0 - 120, heading)
    mos("pmos", 0, y0, f"B{tag}", f2, f2, "vdd", "vdd", "20u", "0.5u", 1,
        "1:4 feed mirror diode, short for the f2 pole")
    mos("pmos", 250, y0, f"F2{tag}", s2, f2, "vdd", "vdd", "80u", "0.5u", 1,
        "W/L 160, 150 mV above Vdsat at the M3 corner, slow_cold")
    res(500, y0, f"R{tag}", s2, "c2", "0.5u", "78u", 0,
        "40 kohm to c2, conductance on s2 where gm3 is low")
    mos("nmos", 750, y0, f"A{tag}", f2, err, "vss", "vss", "12u", "1u", 1,
        "error amp, W/L 12 for DC gain, keeps the error node level flat")
    y1 = y0 + 150
    mos("pmos", 0, y1, f"M2{tag}", g2, g2, s2, s2, "13.75u", "2u", 1, "own M2 so each loop sets I3")
    mos("pmos", 250, y1, f"M3{tag}", d3, "g1", s2, s2, "13.75u", "2u", 1, "same size as M1 and M2")
    mos("pmos", 500, y1, f"M4{tag}", err, g2, "s1", "s1", "13.75u", "2u", 1, "same size as M1 and M2")
    mim(750, y1, f"C{tag}", err, "vss", "95u", "95u", "dominant pole, 56 deg or more over the input plane")
    y2 = y0 + 300
    mos("nmos", 0, y2, f"N2{tag}", g2, "vbn", "vss", "vss", "15.625u", "10u", 2, "loop bias 25/16 IB, plain sink")
    mos("nmos", 250, y2, f"D3{tag}", d3, d3, "vss", "vss", "25u", "4u", 5,
        "W/L = 6.25, 5 fingers for fifth copies")
    mos("nmos", 500, y2, f"C3{tag}", err, d3, "vss", "vss", "25u", "4u", 5, "I3 copy, so I4 - I3 = 2k x")

loop(700, "s", "es", "d3s", "sum loop")
loop(1300, "d", "ed", "d3d", "difference loop")

title(-80, 1780, "s2 common node")
mim(0, 1900, "CC", "c2", "vdd", "50u", "50u",
    "holds c2 at AC, so each s2 sees its own R")

import os
open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "squarer_pair.sch"), "w").write("\n".join(out) + "\n")
