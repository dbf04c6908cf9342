#!/usr/bin/env python3
# Fine DAC and bias schematic generator
#
# Writes fine_dac.sch, fine_dac.sym, bias.sch and bias.sym beside this script.
# Both cells are typed out from the device tables below.

from pathlib import Path

HEADER = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# pin offsets per symbol for an unrotated instance at (x, y)
PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "rppd": {"p": (0, -30), "m": (0, 30)},
    "cpara": {"c0": (0, -30), "c1": (0, 30)},
}
SYMBOL = {
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "cpara": "sg13g2_pr/cap_cpara.sym",
}


def props(kind, name, p):
    if kind in ("nmos", "pmos"):
        model = "sg13_lv_" + kind
        return (f"name={name} l={p['l']} w={p['w']} ng={p['ng']} m=1 "
                f"model={model} spiceprefix=X")
    if kind == "rppd":
        return (f"name={name} w={p['w']} l={p['l']} model=rppd body={p['body']} "
                f"spiceprefix=X b=0 m=1")
    if kind == "cpara":
        return f"name={name} model=cparasitic C={p['c']} spiceprefix=X"
    raise ValueError(kind)


def schematic(title, ports, devices, columns=5):
    out = [HEADER.rstrip("\n")]
    out.append(f"T {{{title}}} 0 -200 0 0 0.5 0.5 {{}}")
    label = 0
    for index, (kind, name, p, nets, note) in enumerate(devices):
        x = 100 + (index % columns) * 420
        y = 100 + (index // columns) * 360
        out.append(f"C {{{SYMBOL[kind]}}} {x} {y} 0 0 {{{props(kind, name, p)}}}")
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            label += 1
            # labels on the left pin face left, the others face right
            flip = 0 if dx < 0 else 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                       f"{{name=l{label} sig_type=std_logic lab={net}}}")
        out.append(f"T {{{note}}} {x - 60} {y + 60} 0 0 0.18 0.18 {{}}")
    for index, (net, kind) in enumerate(ports):
        out.append(f"C {{{kind}.sym}} -300 {index * 30} 0 0 {{name=p{index + 1} lab={net}}}")
    return "\n".join(out) + "\n"


def symbol(name, left, right):
    height = 20 * max(len(left), len(right)) + 20
    out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}",
           "K {type=subcircuit", 'format="@name @pinlist @symname"',
           f'template="name=x1"', "}", "V {}", "S {}", "E {}"]
    top = -height // 2
    out += [f"L 4 -60 {top} 60 {top} {{}}", f"L 4 -60 {-top} 60 {-top} {{}}",
            f"L 4 -60 {top} -60 {-top} {{}}", f"L 4 60 {top} 60 {-top} {{}}"]
    # one box per port, written in port order
    entries = [(p, "left", i) for i, p in enumerate(left)] + \
              [(p, "right", i) for i, p in enumerate(right)]
    order = [p for p, _ in ORDER[name]]
    entries.sort(key=lambda e: order.index(e[0]))
    direction = dict(ORDER[name])
    for port, side, i in entries:
        y = top + 20 + 20 * i
        if side == "left":
            out.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={port} dir={direction[port]}}}")
            out.append(f"L 7 -80 {y} -60 {y} {{}}")
            out.append(f"T {{{port}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            out.append(f"B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={port} dir={direction[port]}}}")
            out.append(f"L 7 60 {y} 80 {y} {{}}")
            out.append(f"T {{{port}}} 55 {y - 6} 0 1 0.2 0.2 {{}}")
    out.append(f"T {{@symname}} -30 {-top + 5} 0 0 0.2 0.2 {{}}")
    out.append(f"T {{@name}} -30 {top - 20} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


ORDER = {
    "fine_dac": [("vdd", "inout"), ("vss", "inout"), ("iref", "inout"),
                 ("fine0", "in"), ("fine1", "in"), ("fine2", "in"), ("fine3", "in"),
                 ("vtail", "out"), ("vbn", "out")],
    "bias": [("vdd", "inout"), ("vss", "inout"), ("vbn", "in"),
             ("vcm", "out"), ("vbp", "out")],
}
PIN_SYMBOL = {"inout": "iopin", "in": "ipin", "out": "opin"}


def nmos(w, l, ng):
    return {"w": w, "l": l, "ng": ng}


FINE_DAC = [
    ("rppd", "R1", {"w": "0.5e-6", "l": "19e-6", "body": "vss"},
     {"p": "iref", "m": "vbn"},
     "About 10 kOhm between the pin and the gate line.\nWith the DAC and bias gates on vbn the diode loop\nstays overdamped (no overshoot on an iref step)."),
    ("nmos", "M1", nmos("8.4u", "10u", 28), {"d": "iref", "g": "vbn", "s": "vss", "b": "vss"},
     "Diode, 28 unit fingers of 0.3u/10u at 0.357 uA each.\nLong L holds the drain-voltage error near 3 percent."),
    ("nmos", "M2", nmos("1.28u", "10u", 5), {"d": "base", "g": "vbn", "s": "vss", "b": "vss"},
     "Base of 4.27 units in five narrow fingers, so fine 15 carries\n4.5 times fine 0 and the bottom cutoff stays under 100 kHz\nat ff_cold with HD3 at fine 0 still 1 dB inside -40 dBc."),
    ("nmos", "M3", nmos("5u", "0.5u", 5), {"d": "vtail", "g": "vdd", "s": "base", "b": "vss"},
     "Always on. Gives the base the same series drop as a weight."),
    ("pmos", "M4", nmos("24u", "1u", 4), {"s": "vdd", "g": "vtail", "d": "vtail", "b": "vdd"},
     "Four 6u/1u tail fingers, so each 38-finger tail mirrors it 9.5:1\nand carries (4.27 + fine) x 3.39 uA."),
    ("nmos", "M5", nmos("0.3u", "10u", 1), {"d": "bit0", "g": "vbn", "s": "vss", "b": "vss"},
     "Weight 1, one unit finger."),
    ("nmos", "M6", nmos("1u", "0.5u", 1), {"d": "vtail", "g": "fine0", "s": "bit0", "b": "vss"},
     "Switch to vtail, 1u/0.5u per unit.\nDrop stays below 10 mV at ss_cold."),
    ("pmos", "M7", nmos("0.5u", "1u", 1), {"s": "vdd", "g": "fine0", "d": "bit0", "b": "vdd"},
     "Steers the weight to vdd when the bit is low.\nThe off switch then sees a negative VGS and does not leak."),
    ("nmos", "M8", nmos("0.6u", "10u", 2), {"d": "bit1", "g": "vbn", "s": "vss", "b": "vss"},
     "Weight 2."),
    ("nmos", "M9", nmos("2u", "0.5u", 2), {"d": "vtail", "g": "fine1", "s": "bit1", "b": "vss"},
     "Switch, scaled with the weight."),
    ("pmos", "M10", nmos("1u", "1u", 2), {"s": "vdd", "g": "fine1", "d": "bit1", "b": "vdd"},
     "Steering device, scaled with the weight."),
    ("nmos", "M11", nmos("1.2u", "10u", 4), {"d": "bit2", "g": "vbn", "s": "vss", "b": "vss"},
     "Weight 4."),
    ("nmos", "M12", nmos("4u", "0.5u", 4), {"d": "vtail", "g": "fine2", "s": "bit2", "b": "vss"},
     "Switch, scaled with the weight."),
    ("pmos", "M13", nmos("2u", "1u", 4), {"s": "vdd", "g": "fine2", "d": "bit2", "b": "vdd"},
     "Steering device, scaled with the weight."),
    ("nmos", "M14", nmos("2.4u", "10u", 8), {"d": "bit3", "g": "vbn", "s": "vss", "b": "vss"},
     "Weight 8."),
    ("nmos", "M15", nmos("8u", "0.5u", 8), {"d": "vtail", "g": "fine3", "s": "bit3", "b": "vss"},
     "Switch, scaled with the weight."),
    ("pmos", "M16", nmos("4u", "1u", 8), {"s": "vdd", "g": "fine3", "d": "bit3", "b": "vdd"},
     "Steering device, scaled with the weight."),
    ("cpara", "C1", {"c": "5f"}, {"c0": "vtail", "c1": "vss"},
     "Wire estimate, vtail inside the cell."),
]

BIAS = [
    ("nmos", "M1", nmos("2.1u", "10u", 7), {"d": "vbp", "g": "vbn", "s": "vss", "b": "vss"},
     "7 units of the fine_dac diode, 2.5 uA."),
    ("pmos", "M2", nmos("5u", "2u", 1), {"s": "vdd", "g": "vbp", "d": "vbp", "b": "vdd"},
     "5u/2u at 2.5 uA, so a 4u/2u load carries 2.0 uA.\nl=2u matches the load and keeps its VSD error small."),
    ("nmos", "M5", nmos("1.2u", "10u", 4), {"d": "vcm", "g": "vbn", "s": "vss", "b": "vss"},
     "4 units, 1.43 uA, below the pair's 2.0 uA per 1/16 at fine 15,\nso vcm sits about 30 mV higher for the NMOS outputs at ss_hot.\nA fixed current keeps vcm off the fine code, so the\noutput devices see the same VDS at every fine code."),
    ("pmos", "M6", nmos("1u", "1u", 1), {"s": "shift", "g": "vcm", "d": "vcm", "b": "vdd"},
     "Pair replica, 1/16 of a 16u/1u pair device at 1.43 uA,\nso its VSG is the pair VSG a little below fine 15."),
    ("pmos", "M7", nmos("4.7u", "4u", 1), {"s": "vdd", "g": "cascode_gate", "d": "shift", "b": "vdd"},
     "Triode top of a self-cascode. Its VSD sets the tail headroom,\nabout the tail VDS,sat plus 50 to 85 mV over the corners.\nWidth trimmed for a 50 mV tail margin at ss_cold, fine 15."),
    ("pmos", "M8", nmos("8u", "1u", 1), {"s": "shift", "g": "cascode_gate", "d": "cascode_gate", "b": "vdd"},
     "Saturated bottom of the self-cascode, wide and short\nso that M7 stays well inside triode."),
    ("nmos", "M9", nmos("2.4u", "10u", 8), {"d": "cascode_gate", "g": "vbn", "s": "vss", "b": "vss"},
     "8 units, 2.86 uA fixed through the self-cascode,\nso the headroom follows the pair current only weakly."),
    ("cpara", "C2", {"c": "5f"}, {"c0": "vcm", "c1": "vss"}, "Wire estimate, vcm."),
    ("cpara", "C3", {"c": "3f"}, {"c0": "vbp", "c1": "vss"}, "Wire estimate, vbp."),
]


def write(cell, title, devices, left, right, folder):
    """Write one cell's schematic and symbol."""
    ports = [(net, PIN_SYMBOL[kind]) for net, kind in ORDER[cell]]
    with open(f"{folder}/{cell}.sch", "w") as handle:
        handle.write(schematic(title, ports, devices))
    with open(f"{folder}/{cell}.sym", "w") as handle:
        handle.write(symbol(cell, left, right))


if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    write("fine_dac", "Fine DAC", FINE_DAC,
          ["vdd", "vss", "iref", "fine0", "fine1", "fine2", "fine3"], ["vtail", "vbn"], folder)
    write("bias", "Bias and vcm", BIAS,
          ["vdd", "vss", "vbn"], ["vcm", "vbp"], folder)
    print("wrote fine_dac and bias schematics and symbols")
