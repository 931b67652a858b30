from pathlib import Path

from common import notice, output_folder

HEAD = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def label(self, x, y, net, flip=False):
        self.labels += 1
        rot = "2 0" if not flip else "0 0"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} {{name=l{self.labels} lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def nmos(self, name, x, y, d, g, s, b, w, ng=1, why=""):
        self.lines.append(f"C {{{NMOS}}} {x} {y} 0 0 {{name={name} l=0.13u w={w}u ng={ng} m=1 model=sg13_lv_nmos spiceprefix=X}}")
        self.label(x + 20, y - 30, d, True); self.label(x - 20, y, g); self.label(x + 20, y + 30, s, True); self.label(x + 20, y, b, True)
        if why:
            self.text(x + 60, y - 10, why)

    def pmos(self, name, x, y, d, g, s, b, w, ng=1, why=""):
        self.lines.append(f"C {{{PMOS}}} {x} {y} 0 0 {{name={name} l=0.13u w={w}u ng={ng} m=1 model=sg13_lv_pmos spiceprefix=X}}")
        self.label(x + 20, y - 30, s, True); self.label(x - 20, y, g); self.label(x + 20, y + 30, d, True); self.label(x + 20, y, b, True)
        if why:
            self.text(x + 60, y - 10, why)

    def cmim(self, name, x, y, top, bottom, side, why=""):
        self.lines.append(f"C {{{CMIM}}} {x} {y} 0 0 {{name={name} model=cap_cmim w={side}e-6 l={side}e-6 m=1 spiceprefix=X}}")
        self.label(x, y - 30, top, True); self.label(x, y + 30, bottom, True)
        if why:
            self.text(x + 60, y - 10, why)

    def wire(self, name, x, y, net, value, why):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 device=\"estimated wire load\"}}")
        self.label(x, y - 30, net, True); self.label(x, y + 30, "vss", True)
        self.text(x + 40, y - 10, f"estimated wire load, {why}")

    def pins(self, inputs, outputs, supplies, x=-600, y=0):
        n = 0
        for net in inputs:
            self.lines.append(f"C {{ipin.sym}} {x} {y + 30 * n} 0 0 {{name=p{n} lab={net}}}"); n += 1
        for net in outputs:
            self.lines.append(f"C {{opin.sym}} {x + 200} {y + 30 * n} 0 0 {{name=p{n} lab={net}}}"); n += 1
        for net in supplies:
            self.lines.append(f"C {{iopin.sym}} {x} {y + 30 * n} 0 0 {{name=p{n} lab={net}}}"); n += 1

    def write(self, path, x, y):
        self.text(x, y, notice("strobe.py"))
        Path(path).write_text(HEAD + "\n".join(self.lines) + "\n")


def symbol(path, inputs, outputs, supplies):
    left = inputs + supplies
    height = 20 * max(len(left), len(outputs)) + 20
    out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
           f"L 4 -80 -20 80 -20 {{}}", f"L 4 -80 {height} 80 {height} {{}}",
           f"L 4 -80 -20 -80 {height} {{}}", f"L 4 80 -20 80 {height} {{}}"]
    # pin order is the port order of the netlist
    order = inputs + outputs + supplies
    places = {}
    for i, net in enumerate(left):
        places[net] = (-80, 20 * i)
    for i, net in enumerate(outputs):
        places[net] = (80, 20 * i)
    for net in order:
        x, y = places[net]
        kind = "in" if net in inputs else "out" if net in outputs else "inout"
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={kind}}}")
        tx = x + 5 if x < 0 else x - 5
        out.append(f"T {{{net}}} {tx} {y - 5} 0 {0 if x < 0 else 1} 0.15 0.15 {{}}")
    out.append("T {@symname} -40 -40 0 0 0.2 0.2 {}")
    out.append("T {@name} -40 -55 0 0 0.2 0.2 {}")
    Path(path).write_text("\n".join(out) + "\n")


def receiver(folder):
    s = Sheet()
    ins, outs, sup = ["dqs_t", "dqs_c", "en"], ["out"], ["vdd", "vss"]
    s.pins(ins, outs, sup)
    s.text(-600, -80, "NMOS pair into a symmetric mirror load, push-pull node a, one inverter to out")
    s.nmos("M1", 0, 300, "tail", "en", "vss", "vss", 4, 2, "W 4u tail, gate on en: about 0.5 mA at tt, off and no current when en is low")
    s.nmos("M2", -300, 200, "d1", "dqs_c", "tail", "vss", 4, 2, "W 4u: 0.3 V drive at the POD crossing resolves in 80 ps")
    s.nmos("M3", 300, 200, "d2", "dqs_t", "tail", "vss", 4, 2, "W 4u: matched to M2")
    s.pmos("M4", -300, 0, "d1", "d1", "vdd", "vdd", 2, 1, "W 2u diode: low swing on d1 keeps the pole high")
    s.pmos("M5", 300, 0, "d2", "d2", "vdd", "vdd", 2, 1, "W 2u diode: matched to M4")
    s.pmos("M6", -600, 400, "a", "d1", "vdd", "vdd", 4, 2, "W 4u: mirror gain 2 pulls a up on a falling input")
    s.pmos("M7", 600, 0, "x", "d2", "vdd", "vdd", 4, 2, "W 4u: mirror gain 2 into the NMOS mirror")
    s.nmos("M8", 600, 200, "x", "x", "vss", "vss", 2, 1, "W 2u diode")
    s.nmos("M9", 0, 550, "a", "x", "vss", "vss", 3, 2, "W 3u: gain 1.5 equalises the fall of a with its rise (DCD)")
    s.pmos("M10", -600, 600, "a", "en", "vdd", "vdd", 0.5, 1, "W 0.5u: holds a high and out low while en is low")
    s.pmos("M11", 300, 700, "out", "a", "vdd", "vdd", 4, 1, "W 4u: drives the first line stage")
    s.nmos("M12", 300, 850, "out", "a", "vss", "vss", 2, 1, "W 2u: P/N 2 for equal edges")
    s.wire("Cwire1", 800, 600, "a", "1f", "short local node")
    s.wire("Cwire2", 800, 800, "out", "3f", "20 um to the delay line")
    s.write(Path(folder) / "rx_dqs_receiver.sch", -600, -160)
    symbol(Path(folder) / "rx_dqs_receiver.sym", ins, outs, sup)


def node_of(index):
    """Load node (1..8) of unit cap index (0..126): n1 n2 n7 n8 in turn for the first 64, then n3 n4 n5 n6."""
    order = (1, 2, 7, 8) if index < 64 else (3, 4, 5, 6)
    return order[index % 4]


def delay_line(folder, p):
    s = Sheet()
    rows = [f"row{r}" for r in range(7, -1, -1)]
    cols = [f"col{c}" for c in range(15, -1, -1)]
    ins, outs, sup = ["in"] + rows + cols, ["clk_rise", "clk_fall"], ["vdd", "vss"]
    s.pins(ins, outs, sup, x=-1400, y=-1000)
    s.text(-1400, -1100, "Eight inverter stages n1..n8, 16 switched caps on each, then the clk_rise (2) and clk_fall (3) output inverters")

    # CHAIN
    previous = "in"
    for k in range(1, 9):
        x = 600 * (k - 1)
        s.pmos(f"MP{k}", x, -800, f"n{k}", previous, "vdd", "vdd", p["wp"], 1,
               f"W {p['wp']}u: P/N 2.2 keeps pulses whole at ss, code 127" if k == 1 else "")
        s.nmos(f"MN{k}", x, -650, f"n{k}", previous, "vss", "vss", p["wn"], 1,
               f"W {p['wn']}u: 16 caps of 8.3 fF add about 66 ps a node at ff" if k == 1 else "")
        if k > 1:
            s.text(x + 60, -810, "as stage 1")
            s.text(x + 60, -660, "as stage 1")
        s.wire(f"Cwire_n{k}", x + 250, -720, f"n{k}", "5f", "30 um along the cap row")
        previous = f"n{k}"

    # OUTPUTS
    x0 = 600 * 8
    s.pmos("MPR1", x0, -800, "r1", "n8", "vdd", "vdd", p["o1p"], 1, "rise path 1: small load on n8")
    s.nmos("MNR1", x0, -650, "r1", "n8", "vss", "vss", p["o1n"], 1, "P/N 2")
    s.pmos("MPR2", x0 + 600, -800, "clk_rise", "r1", "vdd", "vdd", p["o2p"], 2, "drives 8 sampler clocks and the divider")
    s.nmos("MNR2", x0 + 600, -650, "clk_rise", "r1", "vss", "vss", p["o2n"], 2, "P/N 2")
    s.pmos("MPF1", x0, -450, "f1", "n8", "vdd", "vdd", p["f1p"], 1, "fall path 1: three stages sized to match the two of the rise path")
    s.nmos("MNF1", x0, -300, "f1", "n8", "vss", "vss", p["f1n"], 1, "P/N 2")
    s.pmos("MPF2", x0 + 600, -450, "f2", "f1", "vdd", "vdd", p["f2p"], 1, "fall path 2")
    s.nmos("MNF2", x0 + 600, -300, "f2", "f1", "vss", "vss", p["f2n"], 1, "P/N 2")
    s.pmos("MPF3", x0 + 1200, -450, "clk_fall", "f2", "vdd", "vdd", p["o2p"], 2, "as the rise output")
    s.nmos("MNF3", x0 + 1200, -300, "clk_fall", "f2", "vss", "vss", p["o2n"], 2, "P/N 2")
    s.wire("Cwire_r1", x0 + 1800, -720, "r1", "2f", "local")
    s.wire("Cwire_f1", x0 + 1800, -400, "f1", "2f", "local")
    s.wire("Cwire_f2", x0 + 2100, -400, "f2", "2f", "local")

    # SWITCHED CAPS
    for i in range(127):
        row, col = divmod(i, 16)
        x, y = 500 * col, 700 * row
        top, bottom, middle, lower = f"n{node_of(i)}", f"b{i}", f"m{i}", f"x{i}"
        high = f"high{row}" if row < 7 else "vdd"
        first = i == 0
        s.cmim(f"C{i}", x, y, top, bottom, p["cap"],
               f"{p['cap']}u square, 8.3 fF: about 4.2 ps a code at ff, larger caps lose pulses at ss" if first else "unit")
        s.nmos(f"MA{i}", x, y + 130, bottom, "vdd", middle, "vss", p["wa"], 1,
               f"W {p['wa']}u, gate high: grounds the plate when m is low, isolates it when m is high" if first else "plate switch")
        s.nmos(f"MR{i}", x, y + 260, middle, f"row{row}", lower, "vss", p["wsw"], 1,
               f"W {p['wsw']}u: row and column in series" if first else "row")
        s.nmos(f"MC{i}", x, y + 390, lower, f"col{col}", "vss", "vss", p["wsw"], 1,
               f"W {p['wsw']}u" if first else "column")
        if row < 7:
            s.nmos(f"MF{i}", x + 220, y + 390, middle, f"row{row + 1}", "vss", "vss", p["wsw"], 1,
                   f"W {p['wsw']}u: on once the next row starts" if first else "full row")
        s.pmos(f"MQ{i}", x + 220, y + 130, middle, f"row{row}", high, "vdd", 0.3, 1,
               "W 0.3u: static pull-up of m beyond the filled rows" if first else "row hold")
        s.pmos(f"MH{i}", x + 220, y + 260, middle, f"col{col}", high, "vdd", 0.3, 1,
               "W 0.3u: static pull-up of m in the filling row" if first else "column hold")
    for row in range(7):
        s.pmos(f"MHP{row}", -700, 700 * row, f"high{row}", f"row{row + 1}", "vdd", "vdd", 0.5, 1,
               "W 0.5u: static" if row == 0 else "static")
        s.nmos(f"MHN{row}", -700, 700 * row + 150, f"high{row}", f"row{row + 1}", "vss", "vss", 0.3, 1,
               "W 0.3u: pull-ups of a full row go low, so they never fight its switches" if row == 0 else "static")
    s.write(Path(folder) / "dqs_delay_line.sch", -1400, -1200)
    symbol(Path(folder) / "dqs_delay_line.sym", ins, outs, sup)


if __name__ == "__main__":
    folder = output_folder()
    sizes = dict(wn=3, wp=6.5, cap=2.3, wa=0.3, wsw=1.5, o1n=1.5, o1p=3, o2n=10, o2p=20, f1n=1.5, f1p=3, f2n=4, f2p=8)
    receiver(folder)
    delay_line(folder, sizes)
