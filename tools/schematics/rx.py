from pathlib import Path

from common import notice, output_folder

HEAD = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sch:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports  # list of (name, dir) dir in in/out/inout
        self.lines = []
        self.labels = 0
        self.x = 0
        self.y = 0
        self.col = 0

    def _place(self):
        x, y = 400 + 360 * (self.col % 8), 200 * (self.col // 8)
        self.col += 1
        return x, y

    def label(self, x, y, net, flip=False):
        self.labels += 1
        rot = "0 1" if flip else "0 0"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def text(self, x, y, words):
        words = words.replace("{", "(").replace("}", ")")
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.16 0.16 {{}}")

    def mos(self, kind, name, d, g, s, b, w, l=0.13, ng=1, m=1, why=""):
        x, y = self._place()
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng={ng} m={m} "
                          f"model={model} spiceprefix=X}}")
        if kind == "n":
            top, bottom = d, s
        else:
            top, bottom = s, d
        self.label(x + 20, y - 30, top, True)
        self.label(x - 20, y, g)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x + 20, y, b, True)
        if why:
            self.text(x + 60, y + 40, why)

    def rppd(self, name, p, mnode, w, l, m=1, why=""):
        x, y = self._place()
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w}e-6 l={l}e-6 model=rppd "
                          f"body=vssq spiceprefix=X b=0 m={m}}}")
        self.label(x, y - 30, p, True)
        self.label(x, y + 30, mnode, True)
        if why:
            self.text(x + 40, y + 40, why)

    def cmim(self, name, top, bottom, w, l, m=1, why=""):
        x, y = self._place()
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w}e-6 "
                          f"l={l}e-6 m={m} spiceprefix=X}}")
        self.label(x, y - 30, top, True)
        self.label(x, y + 30, bottom, True)
        if why:
            self.text(x + 40, y + 40, why)

    def wire(self, net, femto, ground="vss", why="estimated wire load"):
        x, y = self._place()
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=Cwire_{net} m=1 value={femto}f}}")
        self.label(x, y - 30, net, True)
        self.label(x, y + 30, ground, True)
        self.text(x + 40, y + 40, why)

    def write(self, folder):
        folder = Path(folder)
        body = [HEAD.rstrip("\n")]
        for index, (port, kind) in enumerate(self.ports):
            symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[kind]
            body.append(f"C {{{symbol}}} -200 {index * 60} 0 0 {{name=p{index + 1} lab={port}}}")
        body += self.lines
        body.append(f"T {{{notice('rx.py')}}} -200 -200 0 0 0.3 0.3 {{}}")
        (folder / f"{self.name}.sch").write_text("\n".join(body) + "\n")
        self.write_symbol(folder)

    def write_symbol(self, folder):
        inputs = [p for p in self.ports if p[1] == "in"]
        others = [p for p in self.ports if p[1] != "in"]
        rows = max(len(inputs), len(others))
        height = 20 * rows + 20
        lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}",
                 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                 "V {}", "S {}", "E {}",
                 f"L 4 -60 -20 60 -20 {{}}", f"L 4 -60 {height} 60 {height} {{}}",
                 f"L 4 -60 -20 -60 {height} {{}}", f"L 4 60 -20 60 {height} {{}}"]
        place = {}
        for index, (port, kind) in enumerate(inputs):
            place[port] = (-60, index * 20)
        for index, (port, kind) in enumerate(others):
            place[port] = (60, index * 20)
        for port, kind in self.ports:
            x, y = place[port]
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={kind}}}")
            dx = 5 if x < 0 else -5
            anchor = "0 0" if x < 0 else "0 1"
            lines.append(f"T {{{port}}} {x + dx} {y - 5} 0 {anchor[-1]} 0.12 0.12 {{}}")
        lines.append(f"T {{@symname}} -40 {height - 15} 0 0 0.15 0.15 {{}}")
        (Path(folder) / f"{self.name}.sym").write_text("\n".join(lines) + "\n")


OUT = output_folder()


class Logic(Sch):
    def __init__(self, name, ports, hi="vdd", lo="vss"):
        super().__init__(name, ports)
        self.hi, self.lo = hi, lo

    def inv(self, name, a, y, wn=0.5, wp=1.0, why_n="", why_p=""):
        why_n = why_n or f"W {wn}u: inverter pull-down"
        why_p = why_p or f"W {wp}u: about twice the NMOS for even edges"
        self.mos("p", f"{name}p", y, a, self.hi, self.hi, wp, why=why_p)
        self.mos("n", f"{name}n", y, a, self.lo, self.lo, wn, why=why_n)

    def tg(self, name, a, b, en, enb, wn=0.5, wp=1.0, why_n="", why_p=""):
        why_n = why_n or f"W {wn}u: passes the low level"
        why_p = why_p or f"W {wp}u: passes the high level"
        self.mos("n", f"{name}n", b, en, a, self.lo, wn, why=why_n)
        self.mos("p", f"{name}p", b, enb, a, self.hi, wp, why=why_p)

    def nand(self, name, a, b, y, wn=1.0, wp=1.0, why_n="", why_p=""):
        why_n = why_n or f"W {wn}u: series pair, twice the inverter NMOS"
        why_p = why_p or f"W {wp}u: single pull-up"
        self.mos("p", f"{name}pa", y, a, self.hi, self.hi, wp, why=why_p)
        self.mos("p", f"{name}pb", y, b, self.hi, self.hi, wp, why=why_p)
        self.mos("n", f"{name}na", y, a, f"{name}_mid", self.lo, wn, why=why_n)
        self.mos("n", f"{name}nb", f"{name}_mid", b, self.lo, self.lo, wn, why=why_n)

    def nor(self, name, a, b, y, wn=0.5, wp=2.0, why_n="", why_p=""):
        why_n = why_n or f"W {wn}u: single pull-down"
        why_p = why_p or f"W {wp}u: series pair, twice the inverter PMOS"
        self.mos("p", f"{name}pa", f"{name}_mid", a, self.hi, self.hi, wp, why=why_p)
        self.mos("p", f"{name}pb", y, b, f"{name}_mid", self.hi, wp, why=why_p)
        self.mos("n", f"{name}na", y, a, self.lo, self.lo, wn, why=why_n)
        self.mos("n", f"{name}nb", y, b, self.lo, self.lo, wn, why=why_n)

    def latch(self, name, d, en, enb, gate="inv", reset=None):
        """TG latch, transparent while en is high. Returns (x, xb, fb); fb follows d."""
        x, xb, fb = f"{name}_x", f"{name}_xb", f"{name}_fb"
        self.tg(f"{name}_ti", d, x, en, enb, why_n="W 0.5u: latch input passes 1.25 ns data easily")
        if gate == "inv":
            self.inv(f"{name}_i", x, xb, why_n="W 0.5u/1u: minimum-ratio latch gate")
        elif gate == "nor":
            self.nor(f"{name}_g", x, reset, xb, why_n="NOR with rst: forces xb low in reset")
        elif gate == "nand":
            self.nand(f"{name}_g", x, reset, xb, why_n="NAND with rst_b: forces xb high in reset")
        self.inv(f"{name}_f", xb, fb, wn=0.3, wp=0.5, why_n="W 0.3u/0.5u: weak keeper, input TG overrides")
        self.tg(f"{name}_tf", fb, x, enb, en, wn=0.3, wp=0.5, why_n="W 0.3u/0.5u: keeper TG")
        self.wire(x, 1)
        self.wire(xb, 1)
        return x, xb, fb


# SAMPLER
def sampler():
    s = Sch("rx_sampler", [("inp", "in"), ("inn", "in"), ("clk", "in"), ("outp", "out"), ("outn", "out"),
                           ("vdd", "inout"), ("vss", "inout")])
    s.mos("n", "Mtail", "tail", "clk", "vss", "vss", 6, ng=2,
          why="W 6u: moderate tail keeps the pair in saturation longer, integration gain against latch offset")
    s.mos("n", "Minp", "da", "inp", "tail", "vss", 28, l=0.2, ng=8,
          why="W 28u L 0.2u: 5.6 um2 for 1.6 mV Vt sigma, high gm/I for integration gain")
    s.mos("n", "Minn", "db", "inn", "tail", "vss", 28, l=0.2, ng=8, why="W 28u L 0.2u: matched to Minp")
    s.mos("n", "Mla", "xa", "xb", "da", "vss", 8, l=0.25, ng=2,
          why="W 8u L 0.25u: 2 um2, latch offset 2.8 mV per device before integration gain")
    s.mos("n", "Mlb", "xb", "xa", "db", "vss", 8, l=0.25, ng=2, why="W 8u L 0.25u: matched to Mla")
    s.mos("p", "Mpa", "xa", "xb", "vdd", "vdd", 3, why="W 3u: PMOS latch, restores xa/xb to full swing")
    s.mos("p", "Mpb", "xb", "xa", "vdd", "vdd", 3, why="W 3u: matched to Mpa")
    s.mos("p", "Mra", "xa", "clk", "vdd", "vdd", 1.5, why="W 1.5u: precharge xa within the 625 ps low phase")
    s.mos("p", "Mrb", "xb", "clk", "vdd", "vdd", 1.5, why="W 1.5u: precharge xb")
    s.mos("p", "Mrc", "da", "clk", "vdd", "vdd", 1.5, why="W 1.5u: precharge da, larger pair drain than before")
    s.mos("p", "Mrd", "db", "clk", "vdd", "vdd", 1.5, why="W 1.5u: precharge db")
    # NAND SR latch: xa low (inp above inn) sets outp. xa and xb drive the PMOS and the bottom NMOS of
    # the stack, whose channel state does not depend on the stored bit, so the latch adds no
    # state-dependent load (hysteresis) to the regenerating nodes.
    for side, (a, q, qb) in {"p": ("xa", "outp", "outn"), "n": ("xb", "outn", "outp")}.items():
        s.mos("p", f"Msr{side}1", q, a, "vdd", "vdd", 2,
              why="W 2u: pulls the output up; larger adds state-dependent load on xa (hysteresis)")
        s.mos("p", f"Msr{side}2", q, qb, "vdd", "vdd", 2, why="W 2u: holds the stored bit")
        s.mos("n", f"Msr{side}3", q, qb, f"sr{side}", "vss", 2, why="W 2u: feedback, top of the stack")
        s.mos("n", f"Msr{side}4", f"sr{side}", a, "vss", "vss", 2, why="W 2u: bottom of the stack, on xa/xb")
    for net, femto in [("xa", 2), ("xb", 2), ("da", 1), ("db", 1), ("tail", 1), ("outp", 3), ("outn", 3), ("clk", 3)]:
        s.wire(net, femto)
    s.write(OUT)


# DEMUX
def demux():
    ports = [("d", "in"), ("ck2", "in"), ("ck4", "in"), ("q3", "out"), ("q2", "out"), ("q1", "out"),
             ("q0", "out"), ("vdd", "inout"), ("vss", "inout")]
    s = Logic("rx_demux", ports)
    s.inv("Ick2", "ck2", "ck2b", why_n="W 0.5u/1u: local complement of ck2, 15 TG loads")
    s.inv("Ick4", "ck4", "ck4b", why_n="W 0.5u/1u: local complement of ck4")

    # FIRST RANK, ck2
    # path a takes d at the ck2 rising edge, path b at the falling edge, retimed to the rising edge
    _, _, a1 = s.latch("a1", "d", "ck2b", "ck2")
    _, _, a2 = s.latch("a2", a1, "ck2", "ck2b")
    _, _, b1 = s.latch("b1", "d", "ck2", "ck2b")
    _, _, b2 = s.latch("b2", b1, "ck2b", "ck2")
    _, _, b3 = s.latch("b3", b2, "ck2", "ck2b")

    # SECOND RANK, ck4
    outputs = {}
    for source, tag in [(a2, "a"), (b3, "b")]:
        _, _, r1 = s.latch(f"{tag}r1", source, "ck4b", "ck4")
        _, rxb, _ = s.latch(f"{tag}r2", r1, "ck4", "ck4b")
        _, _, f1 = s.latch(f"{tag}f1", source, "ck4", "ck4b")
        _, _, f2 = s.latch(f"{tag}f2", f1, "ck4b", "ck4")
        _, fxb, _ = s.latch(f"{tag}f3", f2, "ck4", "ck4b")
        outputs[tag + "r"], outputs[tag + "f"] = rxb, fxb

    # OUTPUTS in UI order q0 first
    for q, key in [("q0", "bf"), ("q1", "af"), ("q2", "br"), ("q3", "ar")]:
        s.inv(f"Io{q}", outputs[key], q, wn=1, wp=2, why_n="W 1u/2u: drives the read FIFO input and route")
        s.wire(q, 5)
    for net in ["d", "ck2", "ck4", "ck2b", "ck4b"]:
        s.wire(net, 3)
    s.write(OUT)


# DIVIDER
def divider():
    ports = [("clk_rise", "in"), ("clk_fall", "in"), ("rst", "in"), ("ck2_rise", "out"), ("ck4_rise", "out"),
             ("ck2_fall", "out"), ("ck4_fall", "out"), ("vdd", "inout"), ("vss", "inout")]
    s = Logic("rx_strobe_divider", ports)
    s.inv("Irst", "rst", "rst_b", why_n="W 0.5u/1u: static reset complement")

    def toggle(name, clock):
        """Toggle flip-flop on the rising clock edge, state low in reset.

        The master forces its output low and the slave its inverted output high, which is a consistent
        state for either clock level, so release causes no toggle whatever the idle strobe level."""
        cb = f"{name}_cb"
        s.inv(f"{name}_ic", clock, cb, why_n="W 0.5u/1u: local clock complement")
        _, m_xb, _ = s.latch(f"{name}m", f"{name}s_fb", cb, clock, gate="nor", reset="rst")
        _, s_xb, s_fb = s.latch(f"{name}s", m_xb, clock, cb, gate="nand", reset="rst_b")
        return s_xb, s_fb

    # rise side: ck2 resets low, ck4 toggles on ck2 falling edges
    r2_xb, r2_fb = toggle("r2", "clk_rise")
    r4_xb, _ = toggle("r4", r2_xb)
    s.inv("Obr2", r2_xb, "ck2_rise", wn=1.5, wp=3, why_n="W 1.5u/3u: 15 TG gates of one demux plus route")
    s.inv("Obr4", r4_xb, "ck4_rise", wn=1.5, wp=3, why_n="W 1.5u/3u: 20 TG gates of one demux plus route")

    # fall side: ck2 is preset high so that both demultiplexers cut words on the same eight UI
    f2_xb, f2_fb = toggle("f2", "clk_fall")
    f4_xb, _ = toggle("f4", f2_fb)
    s.inv("Obf2", f2_fb, "ck2_fall", wn=1.5, wp=3, why_n="W 1.5u/3u: as ck2_rise")
    s.inv("Obf4", f4_xb, "ck4_fall", wn=1.5, wp=3, why_n="W 1.5u/3u: as ck4_rise")
    for net in ["ck2_rise", "ck4_rise", "ck2_fall", "ck4_fall"]:
        s.wire(net, 8)
    for net in ["clk_rise", "clk_fall", "rst"]:
        s.wire(net, 3)
    s.write(OUT)


# VREF DAC
def dac():
    ports = [("code5", "in"), ("code4", "in"), ("code3", "in"), ("code2", "in"), ("code1", "in"), ("code0", "in"),
             ("vref", "out"), ("vddq", "inout"), ("vssq", "inout")]
    s = Logic("rx_vref_dac", ports, hi="vddq", lo="vssq")
    unit = dict(w=1.0, l=0.6)
    why = "W 1u L 0.6u unit, 144 units: taps 72/144 to 135/144, 37 uA at 1.2 V"

    # LADDER of identical units: 72 below tap 0, 63 between taps, 9 above tap 63
    nodes = ["vssq"] + [f"b{i}" for i in range(1, 72)] + ["t0"]
    nodes += [f"t{i}" for i in range(1, 64)] + [f"u{i}" for i in range(1, 9)] + ["vddq"]
    for index in range(len(nodes) - 1):
        s.rppd(f"Rl{index}", nodes[index + 1], nodes[index], why=why if index == 0 else "unit: ratio set by unit count", **unit)

    # CODE complements
    for bit in range(6):
        s.inv(f"Ic{bit}", f"code{bit}", f"code{bit}_b", why_n="W 0.5u/1u: static select, up to 64 TG gates")

    # TRANSMISSION-GATE TREE, LSB next to the ladder
    level = [f"t{i}" for i in range(64)]
    for bit in range(6):
        upper = []
        for pair in range(len(level) // 2):
            out = "vref" if bit == 5 else f"s{bit}_{pair}"
            low, high = level[2 * pair], level[2 * pair + 1]
            note = "W 1u/2u: tree on-resistance well under the ladder's 7 kOhm"
            s.tg(f"Ts{bit}_{pair}l", low, out, f"code{bit}_b", f"code{bit}", wn=1, wp=2, why_n=note)
            s.tg(f"Ts{bit}_{pair}h", high, out, f"code{bit}", f"code{bit}_b", wn=1, wp=2)
            upper.append(out)
        level = upper

    # DECOUPLING split 0.7 to vddq and 0.3 to vssq, the tap ratio near the POD centre
    s.cmim("Cdq", "vref", "vddq", 30, 30, m=7, why="7 x 30u x 30u, 9.5 pF: 0.7 of the decap, holds one DQ's kickback near 2 mV")
    s.cmim("Cds", "vref", "vssq", 30, 30, m=3, why="3 x 30u x 30u, 4 pF: 0.3 of the decap, so vref follows 0.7 of VDDQ ripple")
    s.wire("vref", 10, ground="vssq")
    s.write(OUT)


if __name__ == "__main__":
    sampler()
    demux()
    divider()
    dac()
