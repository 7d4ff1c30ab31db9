"""Types out xschem schematics and symbols: kit devices joined by net labels at their pins."""

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# pin offsets of the kit symbols, in the order that their netlist lines take
PINS = {
    "nfet_01v8": [(20, -30), (-20, 0), (20, 30), (20, 0)],
    "nfet_01v8_lvt": [(20, -30), (-20, 0), (20, 30), (20, 0)],
    "pfet_01v8": [(20, 30), (-20, 0), (20, -30), (20, 0)],
    "pfet_01v8_lvt": [(20, 30), (-20, 0), (20, -30), (20, 0)],
    "res_high_po": [(0, 30), (0, -30), (-20, 0)],
    "res_generic_po": [(0, 30), (0, -30)],
    "pnp_05v5": [(20, 30), (-20, 0), (20, -30)],
    "cap_mim_m3_1": [(0, -30), (0, 30)],
}


def mos_parameters(width, length, model, fingers=1):
    """The kit's junction areas and perimeters, so that no MOS runs with zero diffusion."""
    return (f"W={width} L={length} nf={fingers} mult=1 "
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 "
            f"model={model} spiceprefix=X")


class Schematic:
    def __init__(self):
        self.lines = [HEADER.rstrip("\n")]
        self.labels = 0

    def text(self, words, x, y, size=0.3):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def pin(self, kind, net, x, y):
        self.labels += 1
        self.lines.append(f"C {{{kind}pin.sym}} {x} {y} 0 0 {{name=p{self.labels} lab={net}}}")

    def label(self, net, x, y):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def device(self, symbol, name, nets, x, y, parameters, note=""):
        self.lines.append(f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name} {parameters}}}")
        for (dx, dy), net in zip(PINS[symbol], nets):
            self.label(net, x + dx, y + dy)
        if note:
            self.text(note, x + 30, y - 10, 0.2)

    def wire_load(self, name, net, x, y, value):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.label(net, x, y - 30)
        self.label("VSS", x, y + 30)
        self.text("estimated wire load", x + 20, y - 10, 0.2)

    def mos(self, symbol, name, drain, gate, source, body, x, y, width, length, note=""):
        self.device(symbol, name, [drain, gate, source, body], x, y, mos_parameters(width, length, symbol), note)

    def resistor(self, symbol, name, low, high, x, y, width, length, body="VSS", note=""):
        nets = [low, high, body] if symbol == "res_high_po" else [low, high]
        self.device(symbol, name, nets, x, y, f"W={width} L={length} model={symbol} spiceprefix=X mult=1", note)

    def inverter(self, name, output, input, x, y, widths=(1, 0.5), note="", length=0.15):
        """Static CMOS inverter of nfet_01v8 and pfet_01v8."""
        self.mos("pfet_01v8", f"{name}p", output, input, "VDD", "VDD", x, y, widths[0], length, note)
        self.mos("nfet_01v8", f"{name}n", output, input, "VSS", "VSS", x, y + 100, widths[1], length)

    def nand(self, name, output, inputs, x, y, widths=(0.42, 0.5), note="", length=0.15):
        """Static CMOS NAND: PMOS in parallel, NMOS in series with the first input next to the output."""
        stack = [output, *(f"{name}_stack{index}" for index in range(1, len(inputs))), "VSS"]
        for index, input in enumerate(inputs):
            self.mos("pfet_01v8", f"{name}p{index}", output, input, "VDD", "VDD", x + 100 * index, y, widths[0], length,
                     note if index == 0 else "")
            self.mos("nfet_01v8", f"{name}n{index}", stack[index], input, stack[index + 1], "VSS", x + 100 * index, y + 100,
                     widths[1], length)

    def transmission_gate(self, name, left, right, gate, gate_bar, x, y, nfet, pfet, note=""):
        """NMOS and PMOS in parallel, bodies at the rails. nfet and pfet are (model, width, length)."""
        self.mos(nfet[0], f"{name}n", left, gate, right, "VSS", x, y, nfet[1], nfet[2], note)
        self.mos(pfet[0], f"{name}p", left, gate_bar, right, "VDD", x + 50, y + 40, pfet[1], pfet[2])

    def write(self, path):
        with open(path, "w") as file:
            file.write("\n".join(self.lines) + "\n")


def symbol(ports, inputs, path):
    """A box with the input pins on the left and the rest on the right, written in port order."""
    left = [port for port in ports if port in inputs]
    right = [port for port in ports if port not in inputs]
    height = 20 * max(len(left), len(right)) + 20
    lines = [HEADER.replace("K {}", "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}").rstrip("\n")]
    lines.append(f"B 4 -100 -10 100 {height - 10} {{}}")
    lines.append(f"T {{@symname}} -60 {height - 5} 0 0 0.3 0.3 {{}}")
    lines.append("T {@name} -60 -30 0 0 0.3 0.3 {}")
    for port in ports:
        side = left if port in inputs else right
        y = 20 * side.index(port) + 10
        x, end, anchor, direction = (-120, -100, -95, "in") if side is left else (120, 100, 30, "inout")
        lines.append(f"L 4 {x} {y} {end} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
        lines.append(f"T {{{port}}} {anchor} {y - 6} 0 0 0.2 0.2 {{}}")
    with open(path, "w") as file:
        file.write("\n".join(lines) + "\n")
