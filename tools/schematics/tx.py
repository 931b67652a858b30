from common import notice, output_folder

HDR = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PIN = {"n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
       "p": {"s": (20, -30), "d": (20, 30), "g": (-20, 0), "b": (20, 0)},
       "r": {"p": (0, -30), "m": (0, 30)},
       "c": {"p": (0, -30), "m": (0, 30)}}


class Sch:
    def __init__(self, ports):
        self.ports = ports          # list of (name, dir)
        self.items = []
        self.n = 0
        self.lab = 0
        self.col = 0
        self.row = 0
        self.percol = 10

    def _pos(self):
        x = 400 + self.col * 520
        y = -900 + self.row * 200
        self.row += 1
        if self.row >= self.percol:
            self.row = 0
            self.col += 1
        return x, y

    def newcol(self):
        if self.row:
            self.row = 0
            self.col += 1

    def label(self, x, y, net):
        self.lab += 1
        self.items.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.lab} lab={net}}}")

    def mos(self, kind, name, d, g, s, b, w, l=0.13, ng=1, why=""):
        x, y = self._pos()
        sym = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        self.items.append(f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w:g}u ng={ng} m=1 "
                          f"model={sym} spiceprefix=X}}")
        for pin, net in zip("dgsb", (d, g, s, b)):
            dx, dy = PIN[kind][pin]
            self.label(x + dx, y + dy, net)
        if why:
            self.items.append(f"T {{{why}}} {x + 60} {y - 10} 0 0 0.15 0.15 {{}}")

    def rsil(self, name, p, m, body, w, l, why=""):
        x, y = self._pos()
        self.items.append(f"C {{sg13g2_pr/rsil.sym}} {x} {y} 0 0 {{name={name} w={w:g}e-6 l={l:g}e-6 model=rsil "
                          f"body={body} spiceprefix=X b=0 m=1}}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        if why:
            self.items.append(f"T {{{why}}} {x + 60} {y - 10} 0 0 0.15 0.15 {{}}")

    def cwire(self, name, p, value, m="0"):
        x, y = self._pos()
        self.items.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        self.items.append(f"T {{estimated wire load}} {x + 60} {y - 10} 0 0 0.15 0.15 {{}}")

    def text(self, s, x, y):
        self.items.append(f"T {{{s}}} {x} {y} 0 0 0.3 0.3 {{}}")

    def write(self, path, title):
        out = [HDR.rstrip("\n")]
        for i, (name, kind) in enumerate(self.ports):
            sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[kind]
            out.append(f"C {{{sym}}} -200 {-900 + i * 40} 0 0 {{name=p{i + 1} lab={name}}}")
        out.append(f"T {{{title}}} -200 -1000 0 0 0.4 0.4 {{}}")
        out += self.items
        out.append(f"T {{{notice('tx.py')}}} -200 -1100 0 0 0.3 0.3 {{}}")
        open(path, "w").write("\n".join(out) + "\n")

    def write_sym(self, path):
        left = [p for p in self.ports]
        h = 20 * len(left) + 20
        out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}",
               "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
               "V {}", "S {}", "E {}"]
        out += [f"L 4 -60 -20 60 -20 {{}}", f"L 4 -60 {h} 60 {h} {{}}",
                f"L 4 -60 -20 -60 {h} {{}}", f"L 4 60 -20 60 {h} {{}}"]
        for i, (name, kind) in enumerate(left):
            y = 20 * i
            out.append(f"B 5 -62.5 {y - 2.5} -57.5 {y + 2.5} {{name={name} dir={kind}}}")
            out.append(f"T {{{name}}} -55 {y - 5} 0 0 0.15 0.15 {{}}")
        out.append("T {@symname} -30 -15 0 0 0.2 0.2 {}")
        open(path, "w").write("\n".join(out) + "\n")


OUT = output_folder()


def inv(s, name, a, y, wp, wn, sup, gnd, why_p="", why_n="", l=0.13):
    s.mos("p", f"{name}p", y, a, sup, sup, wp, l=l, why=why_p)
    s.mos("n", f"{name}n", y, a, gnd, gnd, wn, l=l, why=why_n or f"W {wn:g}u: NMOS of the same inverter, edges balanced")


def tg(s, name, a, b, gn, gp, wn, wp, sup, gnd, why=""):
    s.mos("n", f"{name}n", b, gn, a, gnd, wn, why=why)
    s.mos("p", f"{name}p", b, gp, a, sup, wp, why=f"W {wp:g}u: PMOS of the same gate, passes the high level")


# SER_LATCH_MUX
def ser_latch_mux():
    ports = [("d0", "in"), ("d1", "in"), ("ck", "in"), ("ckb", "in"), ("q", "out"), ("vdd", "inout"), ("vss", "inout")]
    s = Sch(ports)
    V, G = "vdd", "vss"
    inv(s, "Mck1", "ck", "ckn", 1, 0.5, V, G, "W 1u/0.5u: light load on the bench clock line")
    inv(s, "Mck2", "ckn", "ci", 3, 1.5, V, G, "W 3u/1.5u: drives 9u of TG gates in 30 ps")
    inv(s, "Mcb1", "ckb", "ckbn", 1, 0.5, V, G, "W 1u/0.5u: same as the ck path for skew")
    inv(s, "Mcb2", "ckbn", "cbi", 3, 1.5, V, G, "W 3u/1.5u: same load as ci")
    s.newcol()
    for bit in "01":
        d, m, mb, mf, sn, q, qf = (f"d{bit}", f"m{bit}", f"mb{bit}", f"mf{bit}", f"s{bit}", f"q{bit}", f"qf{bit}")
        tg(s, f"Mtm{bit}", d, m, "cbi", "ci", 0.5, 1, V, G, "TG 0.5u/1u: master input, open while ck low")
        inv(s, f"Mim{bit}", m, mb, 1, 0.5, V, G, "W 1u/0.5u: master stage, fanout 2")
        inv(s, f"Mfm{bit}", mb, mf, 0.3, 0.15, V, G, "W 0.3u/0.15u: weak keeper, gated so no fight")
        tg(s, f"Mkm{bit}", mf, m, "ci", "cbi", 0.3, 0.3, V, G, "TG 0.3u: keeper gate, conducts while ck high")
        tg(s, f"Mts{bit}", mb, sn, "ci", "cbi", 0.5, 1, V, G, "TG 0.5u/1u: slave input, open while ck high")
        inv(s, f"Mis{bit}", sn, q, 1, 0.5, V, G, "W 1u/0.5u: slave output, drives latch or mux inverter")
        inv(s, f"Mfs{bit}", q, qf, 0.3, 0.15, V, G, "W 0.3u/0.15u: weak keeper")
        tg(s, f"Mks{bit}", qf, sn, "cbi", "ci", 0.3, 0.3, V, G, "TG 0.3u: keeper gate, conducts while ck low")
        s.newcol()
    tg(s, "Mtl", "q1", "l", "cbi", "ci", 0.5, 1, V, G, "TG 0.5u/1u: half-cycle latch, open while ck low")
    inv(s, "Mil", "l", "lb", 2, 1, V, G, "W 2u/1u: drives the mux TG and output gate")
    inv(s, "Mfl", "lb", "lf", 0.3, 0.15, V, G, "W 0.3u/0.15u: weak keeper")
    tg(s, "Mkl", "lf", "l", "ci", "cbi", 0.3, 0.3, V, G, "TG 0.3u: keeper gate, conducts while ck high")
    inv(s, "Miq", "q0", "q0b", 2, 1, V, G, "W 2u/1u: matches the latch output inverter")
    s.newcol()
    tg(s, "Mma", "q0b", "mx", "cbi", "ci", 1.5, 3, V, G, "TG 1.5u/3u: d0 path while ck low, 15u output gate in 25 ps")
    tg(s, "Mmb", "lb", "mx", "ci", "cbi", 1.5, 3, V, G, "TG 1.5u/3u: d1 path while ck high")
    inv(s, "Mo", "mx", "q", 10, 5, V, G, "W 10u/5u: drives six pre-driver inputs (about 90 fF) in 40 ps")
    s.newcol()
    for i, (net, c) in enumerate([("ci", "3f"), ("cbi", "3f"), ("ckn", "1f"), ("ckbn", "1f"), ("m0", "1f"),
                                  ("m1", "1f"), ("s0", "1f"), ("s1", "1f"), ("l", "1f"), ("mx", "2f"), ("q", "4f")]):
        s.cwire(f"Cwire{i + 1}", net, c, G)
    s.write(f"{OUT}/ser_latch_mux.sch", "2:1 serialiser stage: flip-flops on ck rise, d1 half-cycle latch, ck-selected mux")
    s.write_sym(f"{OUT}/ser_latch_mux.sym")


# TX_SLICE
R_BASE = 199.0
WEIGHT = [0.0215 * 2 ** k for k in range(6)]
W_N, W_P = 5.05, 13.0
FIX_N = [0.6, 1.118, 1.175, 1.085, 1.028, 1.03]
FIX_P = [0.864, 0.925, 0.954, 0.978, 1.004, 1.008]


def rsil_len(r, w):
    return (r - 9.0 / w) * (w + 0.01) / 7.0


def tx_slice():
    ports = [(f"pu_g{k}", "in") for k in range(6, -1, -1)] + [(f"pd_g{k}", "in") for k in range(6, -1, -1)]
    ports += [("pad", "inout"), ("vddq", "inout"), ("vssq", "inout")]
    s = Sch(ports)
    V, G = "vddq", "vssq"
    s.percol = 4
    for side in ("pu", "pd"):
        for k in range(6, -1, -1):
            weight = 1.0 if k == 6 else WEIGHT[k]
            r = R_BASE / weight
            w = 2.0 if k in (6, 5) else (1.0 if k == 4 else 0.5)
            length = rsil_len(r, w)
            what = "base leg" if k == 6 else f"finger {k}, {weight * 100:.2f} % of the base"
            node = f"{side}_n{k}"
            if side == "pu":
                wm, lm, ng = W_P * weight * (1 if k == 6 else FIX_P[k]), 0.13, 4 if k == 6 else (2 if k == 5 else 1)
                s.mos("p", f"Mpu{k}", node, f"pu_g{k}", V, V, round(wm, 2), lm, ng,
                      why=(f"W {wm:.3g}u: {what}, transistor half of the 398 ohm base leg at tt" if k == 6 else
                           f"W {wm:.3g}u: {what}"))
                s.rsil(f"Rpu{k}", node, "pad", G, w, round(length, 2),
                       why=f"{r:.0f} ohm: rsil half of the leg, keeps it linear to the pad")
            else:
                wm, lm, ng = W_N * weight * (1 if k == 6 else FIX_N[k]), 0.13, 2 if k in (6, 5) else 1
                if wm < 0.15:
                    lm = round(0.13 * 0.15 / wm, 2)
                    wm = 0.15
                s.rsil(f"Rpd{k}", "pad", node, G, w, round(length, 2),
                       why=f"{r:.0f} ohm: rsil half of the leg, keeps it linear to the pad")
                s.mos("n", f"Mpd{k}", node, f"pd_g{k}", G, G, round(wm, 2), lm, ng,
                      why=(f"W {wm:.3g}u: {what}, transistor half of the 398 ohm base leg at tt" if k == 6 else
                           f"W {wm:.3g}u L {lm}u: {what}"))
            s.cwire(f"Cwire_{side}{k}", node, "1f" if k >= 4 else "0.5f", G)
        s.newcol()
    s.cwire("Cwire_pad", "pad", "5f", G)
    s.write(f"{OUT}/tx_slice.sch", "240 ohm POD slice: base leg and six binary fingers per side, half of each leg in rsil")
    s.write_sym(f"{OUT}/tx_slice.sym")


# TX_PREDRIVER
def tx_predriver():
    ports = [("d", "in"), ("odt", "in"), ("pu_on", "in"), ("pd_on", "in")]
    ports += [(f"pu_code{k}", "in") for k in range(5, -1, -1)] + [(f"pd_code{k}", "in") for k in range(5, -1, -1)]
    ports += [(f"pu_g{k}", "out") for k in range(6, -1, -1)] + [(f"pd_g{k}", "out") for k in range(6, -1, -1)]
    ports += [("vddq", "inout"), ("vssq", "inout")]
    s = Sch(ports)
    V, G = "vddq", "vssq"
    s.percol = 8

    # data input
    s.mos("p", "Mx1p", "xm", "odt", V, V, 6, why="W 6u series pair: x rises in 35 ps into about 30 fF")
    s.mos("p", "Mx2p", "x", "d", "xm", V, 6, why="W 6u: d input nearest the output")
    s.mos("n", "Mx1n", "x", "d", G, G, 2, why="W 2u: x falls in 25 ps")
    s.mos("n", "Mx2n", "x", "odt", G, G, 2, why="W 2u: odt holds x low, so the pull-down never engages")
    s.newcol()

    # The pull-down release waits for xd, two inverters after x, so that the rising pad edge, which starts at
    # the pull-down release under POD, leaves as late as the falling edge behind its interlock.
    inv(s, "Mxn", "x", "xn", 1.5, 0.75, V, G, "W 1.5u/0.75u: delay stage matched to the pull-up release")
    inv(s, "Mxd", "xn", "xd", 4, 2, V, G, "W 4u/2u: drives the dngo_b data input")
    s.newcol()

    # side go signals
    # upgo rises only once x is low and the base pull-down gate is low; dngo_b falls only once x is high and
    # the base pull-up gate is high, so each side engages after the other is released.
    s.mos("p", "Mg1p", "gm", "pd_g6", V, V, 8, why="W 8u series pair: upgo rises into about 25 fF")
    s.mos("p", "Mg2p", "upgo", "x", "gm", V, 8, why="W 8u: data input nearest the output")
    s.mos("n", "Mg1n", "upgo", "x", G, G, 4, why="W 4u: upgo falls fast, so the pull-up releases first")
    s.mos("n", "Mg2n", "upgo", "pd_g6", G, G, 4, why="W 4u: pull-down engaged keeps upgo low")
    s.mos("n", "Mh1n", "dngo_b", "pu_g6", "hm", G, 6, why="W 6u series pair: high trip, waits for the PMOS to be off")
    s.mos("n", "Mh2n", "hm", "xd", G, G, 6, why="W 6u: delayed data input")
    s.mos("p", "Mh1p", "dngo_b", "xd", V, V, 4, why="W 4u: dngo_b rises fast once xd falls")
    s.mos("p", "Mh2p", "dngo_b", "pu_g6", V, V, 4, why="W 4u: pull-up engaged keeps dngo_b high")
    s.newcol()

    # leg gates
    for k in range(6, -1, -1):
        scale = 1.0 if k == 6 else WEIGHT[k]
        en = "pu_on" if k == 6 else f"puen{k}"
        wp, wn = max(0.3, round(5 * scale, 2)), max(0.3, round(4 * scale, 2))
        out = f"pu_g{k}"
        s.mos("p", f"Mu{k}ap", out, "upgo", V, V, wp, why=f"W {wp:g}u: releases the pull-up fast")
        s.mos("p", f"Mu{k}bp", out, en, V, V, wp, why="W same: side or finger off")
        s.mos("n", f"Mu{k}an", out, "upgo", f"um{k}", G, wn,
              why=f"W {wn:g}u series pair: engages the PMOS leg in about 40 ps")
        s.mos("n", f"Mu{k}bn", f"um{k}", en, G, G, wn, why="W same: static enable")
        enb = "pdenb6" if k == 6 else f"pdenb{k}"
        wp, wn = max(0.3, round(8 * scale, 2)), max(0.3, round(2.5 * scale, 2))
        out = f"pd_g{k}"
        s.mos("p", f"Md{k}bp", f"dm{k}", enb, V, V, wp, why=f"W {wp:g}u series pair: engages the NMOS leg in about 40 ps")
        s.mos("p", f"Md{k}ap", out, "dngo_b", f"dm{k}", V, wp, why="W same: go input nearest the output")
        s.mos("n", f"Md{k}an", out, "dngo_b", G, G, wn, why=f"W {wn:g}u: releases the pull-down fast")
        s.mos("n", f"Md{k}bn", out, enb, G, G, wn, why="W same: side or finger off")
        s.newcol()

    # static enables
    s.percol = 10
    for k in range(5, -1, -1):
        s.mos("p", f"Me{k}ap", f"puenb{k}", "pu_on", V, V, 0.3, why="min size: static")
        s.mos("p", f"Me{k}bp", f"puenb{k}", f"pu_code{k}", V, V, 0.3, why="min size: static")
        s.mos("n", f"Me{k}an", f"puenb{k}", "pu_on", f"em{k}", G, 0.3, why="min size: static")
        s.mos("n", f"Me{k}bn", f"em{k}", f"pu_code{k}", G, G, 0.3, why="min size: static")
        inv(s, f"Mei{k}", f"puenb{k}", f"puen{k}", 0.6, 0.3, V, G, "W 0.6u/0.3u: static, holds the NAND input")
        s.mos("p", f"Mf{k}ap", f"pdenb{k}", "pd_on", V, V, 0.3, why="min size: static")
        s.mos("p", f"Mf{k}bp", f"pdenb{k}", f"pd_code{k}", V, V, 0.3, why="min size: static")
        s.mos("n", f"Mf{k}an", f"pdenb{k}", "pd_on", f"fm{k}", G, 0.3, why="min size: static")
        s.mos("n", f"Mf{k}bn", f"fm{k}", f"pd_code{k}", G, G, 0.3, why="min size: static")
    inv(s, "Mf6", "pd_on", "pdenb6", 0.6, 0.3, V, G, "W 0.6u/0.3u: static base enable")
    s.newcol()

    for net, value in (("x", "2f"), ("xn", "1f"), ("xd", "1f"), ("upgo", "4f"), ("dngo_b", "4f")):
        s.cwire(f"Cwire_{net}", net, value, G)
    for k in range(6, -1, -1):
        s.cwire(f"Cwire_pu{k}", f"pu_g{k}", "3f" if k >= 5 else "1f", G)
        s.cwire(f"Cwire_pd{k}", f"pd_g{k}", "3f" if k >= 5 else "1f", G)
    s.write(f"{OUT}/tx_predriver.sch", "POD pre-driver: NAND per pull-up leg, NOR per pull-down leg, each side engages after the other is released")
    s.write_sym(f"{OUT}/tx_predriver.sym")


if __name__ == "__main__":
    ser_latch_mux()
    tx_slice()
    tx_predriver()
