#!/usr/bin/env python3
"""Write pi.sch, the interpolator schematic, from the unit cell below.

pi.sch is generated: edit the sizes and reasons here and rerun this script.
"""
import pathlib

HEADER = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# pin offsets of the project's symbols and the stock passives
PINS = {
    "nfet.sym": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet.sym": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "res.sym": {"p": (0, -30), "m": (0, 30)},
    "capa.sym": {"p": (0, -30), "m": (0, 30)},
}
ORDER = {"nfet.sym": "dgsb", "pfet.sym": "dgsb", "res.sym": "pm", "capa.sym": "pm"}


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0
        self.pins = 0

    def text(self, words, x, y):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def port(self, kind, net, y):
        self.pins += 1
        self.lines.append(f"C {{{kind}.sym}} -400 {y} 0 0 {{name=p{self.pins} lab={net}}}")

    def label(self, net, x, y, right):
        self.labels += 1
        flip = "0 1" if right else "0 0"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {flip} {{name=l{self.labels} lab={net}}}")

    def device(self, symbol, x, y, attributes, nets, reason=None):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in zip(ORDER[symbol], nets):
            dx, dy = PINS[symbol][pin]
            self.label(net, x + dx, y + dy, dx > 0)
        if reason:
            self.text(reason, x + 60, y - 40)

    def mos(self, kind, name, model, nfin, d, g, s, x, y, reason):
        symbol = "nfet.sym" if kind == "n" else "pfet.sym"
        bulk = "vss" if kind == "n" else "vdd"
        self.device(symbol, x, y, f"name={name} model={model} nfin={nfin}", (d, g, s, bulk), reason)

    def passive(self, symbol, name, value, a, b, x, y, reason=None):
        self.device(symbol, x, y, f'name={name} m=1 value="\\{{{value}\\}}"', (a, b), reason)

    def write(self, path):
        pathlib.Path(path).write_text(HEADER + "\n".join(self.lines) + "\n")


UNITS = 16
SIZE = {"tail": 10, "switch": 6, "pair": 8, "mux": 8, "load": 150, "shaping": "60f"}


def inverter(sheet, name, a, y_out, x, y, fins=1, reason="minimum size, static between steps"):
    sheet.mos("p", f"N{name}p", "pmos_lvt", fins, y_out, a, "vdd", x, y, reason)
    sheet.mos("n", f"N{name}n", "nmos_lvt", fins, y_out, a, "vss", x, y + 100, "matches the pmos above")


def nor2(sheet, name, a, b, out, x, y, reason):
    sheet.mos("p", f"N{name}pa", "pmos_lvt", 2, f"{name}_mid", a, "vdd", x, y, reason)
    sheet.mos("p", f"N{name}pb", "pmos_lvt", 2, out, b, f"{name}_mid", x, y + 100, "two fins each in the stack")
    sheet.mos("n", f"N{name}na", "nmos_lvt", 1, out, a, "vss", x + 200, y + 100, "minimum size")
    sheet.mos("n", f"N{name}nb", "nmos_lvt", 1, out, b, "vss", x + 400, y + 100, "minimum size")


def build():
    sheet = Sheet()
    ports = [("ipin", n) for n in ("ip", "in", "qp", "qn")]
    ports += [("ipin", f"therm{j}") for j in range(UNITS)]
    ports += [("ipin", f"quad{j}") for j in range(4)]
    ports += [("opin", "outp"), ("opin", "outn"), ("ipin", "vbn"), ("iopin", "vdd"), ("iopin", "vss")]
    for index, (kind, net) in enumerate(ports):
        sheet.port(kind, net, -1400 + 40 * index)

    # slot signs from the one-hot quadrant
    nor2(sheet, "nora", "quad1", "quad2", "apos", 0, -1400,
         "slot a carries +i in quadrants 0 and 3; minimum size, it switches only at zero slot weight")
    inverter(sheet, "inva", "apos", "aneg", 700, -1400)
    nor2(sheet, "norb", "quad2", "quad3", "bpos", 1000, -1400,
         "slot b carries +q in quadrants 0 and 1")
    inverter(sheet, "invb", "bpos", "bneg", 1700, -1400)

    # slot input muxes
    mux = SIZE["mux"]
    reason = (f"{mux} fins keep the pass resistance under 1 kohm against the unit pairs' gates; "
              "every path has the same, so i and q keep their spacing")
    for index, (name, out, gate, source) in enumerate((
            ("Nmap", "gap", "aneg", "ip"), ("Nman", "gan", "aneg", "in"),
            ("Nmxp", "gap", "apos", "in"), ("Nmxn", "gan", "apos", "ip"),
            ("Nmbp", "gbp", "bneg", "qp"), ("Nmbn", "gbn", "bneg", "qn"),
            ("Nmyp", "gbp", "bpos", "qn"), ("Nmyn", "gbn", "bpos", "qp"))):
        sheet.mos("p", name, "pmos_slvt", mux, out, gate, source, 2000 + 200 * index, -1400,
                  reason if index == 0 else "as Nmap")

    # loads
    load = SIZE["load"]
    sheet.passive("res.sym", "Rp", f"{load}*rfac", "vdd", "outp", 0, -1000,
                  "0.75 mA mean a side puts the output common mode near 0.59 V")
    sheet.passive("res.sym", "Rn", f"{load}*rfac", "vdd", "outn", 200, -1000, "matches Rp")
    sheet.passive("capa.sym", "Cp", f"{SIZE['shaping']}*cfac", "outp", "vss", 400, -1000,
                  "rounds the summed edges towards a sine, which keeps the steps even")
    sheet.passive("capa.sym", "Cn", f"{SIZE['shaping']}*cfac", "outn", "vss", 600, -1000, "matches Cp")

    # current units
    for j in range(UNITS):
        x = 1200 * j
        why = {
            "inverter": "complement for the slot a switch",
            "tail": "10 uA a fin, 1/16 of the interpolator; 92 uA at tt",
            "switch": "slvt, 6 fins; drops 0.11 V and leaves the tail 0.21 V at tt",
            "pair": "one pair per unit and slot, so every active pair runs at the same density",
        }
        if j:
            why = dict.fromkeys(why, "as unit 0")
        inverter(sheet, f"tb{j}", f"therm{j}", f"thermb{j}", x, -600, reason=why["inverter"])
        sheet.mos("n", f"Ntail{j}", "nmos_lvt", SIZE["tail"], f"x{j}", "vbn", "vss", x, 0, why["tail"])
        sheet.mos("n", f"Nsa{j}", "nmos_slvt", SIZE["switch"], f"ca{j}", f"thermb{j}", f"x{j}", x, -200,
                  why["switch"])
        sheet.mos("n", f"Nsb{j}", "nmos_slvt", SIZE["switch"], f"cb{j}", f"therm{j}", f"x{j}", x + 600, -200,
                  "steers the unit to slot b, as the slot a switch")
        sheet.mos("n", f"Npa{j}", "nmos_slvt", SIZE["pair"], "outn", "gap", f"ca{j}", x, -400, why["pair"])
        sheet.mos("n", f"Nna{j}", "nmos_slvt", SIZE["pair"], "outp", "gan", f"ca{j}", x + 300, -400,
                  "matches its pair")
        sheet.mos("n", f"Npb{j}", "nmos_slvt", SIZE["pair"], "outn", "gbp", f"cb{j}", x + 600, -400,
                  "slot b pair, as slot a")
        sheet.mos("n", f"Nnb{j}", "nmos_slvt", SIZE["pair"], "outp", "gbn", f"cb{j}", x + 900, -400,
                  "matches its pair")
    sheet.text("pi.sch is written by pi_sch.py beside it", -400, -1500)
    return sheet


if __name__ == "__main__":
    build().write(pathlib.Path(__file__).with_name("pi.sch"))
