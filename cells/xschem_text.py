# xschem text writer

HEADER = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# pin offsets of the kit symbols, unrotated
PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "two": {"p": (0, -30), "m": (0, 30)},
}


class Schematic:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def label(self, x, y, net, right=False):
        self.labels += 1
        flip = "0 1" if right else "0 0"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {flip} {{name=l{self.labels} lab={net}}}")

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def mos(self, kind, x, y, name, d, g, s, b, w, l, ng, note):
        model = f"sg13_lv_{kind}"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng={ng} m=1 model={model} spiceprefix=X}}")
        for pin, net in (("d", d), ("g", g), ("s", s), ("b", b)):
            dx, dy = PINS[kind][pin]
            self.label(x + dx, y + dy, net, right=dx > 0)
        self.text(x + 60, y + 20, note, 0.15)

    def wire_load(self, x, y, name, net, farads, note="estimated wire load"):
        self.lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={farads} spiceprefix=X}}")
        self.label(x, y - 30, net, right=True)
        self.label(x, y + 30, "vss", right=True)
        self.text(x + 20, y, note, 0.15)

    def ports(self, x, y, names):
        for index, net in enumerate(names):
            self.lines.append(f"C {{iopin.sym}} {x} {y + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(HEADER + "\n".join(self.lines) + "\n")


def symbol(path, ports, width=120):
    """Box symbol with the ports down the left side, in netlist order."""
    height = 20 * len(ports) + 20
    lines = [
        "v {xschem version=3.4.8RC file_version=1.3}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}", "S {}", "E {}",
        f"L 4 -20 -20 {width} -20 {{}}", f"L 4 -20 {height - 20} {width} {height - 20} {{}}",
        f"L 4 -20 -20 -20 {height - 20} {{}}", f"L 4 {width} -20 {width} {height - 20} {{}}",
        "T {@symname} 0 -40 0 0 0.25 0.25 {}",
    ]
    for index, net in enumerate(ports):
        y = 20 * index
        lines.append(f"B 5 -42.5 {y - 2.5} -37.5 {y + 2.5} {{name={net} dir=inout}}")
        lines.append(f"L 7 -40 {y} -20 {y} {{}}")
        lines.append(f"T {{{net}}} -15 {y - 6} 0 0 0.15 0.15 {{}}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
