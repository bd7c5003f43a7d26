#!/usr/bin/env python3
"""Write ota, mdac_core and bias schematics (xschem/*.sch and the two child symbols).

Run it after a change of size or topology, and commit its output with it.
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# pin offsets from the instance origin of the unrotated kit symbols
MOS_PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
}
CAP_PINS = {"top": (0, -30), "bottom": (0, 30)}
JUNCTIONS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
)

# unit devices: the ota draws every device as UNITS copies, the bias replicas as one
UNITS = 4
SIZES = {
    "input": dict(W=8, L=0.4, nf=4),
    "ncasc": dict(W=18, L=2.2, nf=2),
    "pcasc": dict(W=10, L=0.35, nf=2),
    "load": dict(W=15, L=1, nf=2),
    "tail": dict(W=3, L=0.5, nf=1),
    "tailcasc": dict(W=20, L=0.5, nf=4),
}
HEADROOM = dict(L=9)
MIM_UNIT = dict(W=3, L=3)


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0
        self.counts = {}

    def name(self, prefix):
        self.counts[prefix] = self.counts.get(prefix, 0) + 1
        return f"{prefix}{self.counts[prefix]}"

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def mos(self, model, x, y, d, g, s, b, W, L, nf=1, note=None):
        kind = "pmos" if model.startswith("pfet") else "nmos"
        name = self.name("M")
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={W} L={L} nf={nf} mult=1 "
            f"{JUNCTIONS} model={model} spiceprefix=X}}"
        )
        for pin, net in zip("dgsb", (d, g, s, b)):
            dx, dy = MOS_PINS[kind][pin]
            self.label(x + dx, y + dy, net)
        if note:
            self.text(x + 40, y - 10, note, 0.15)

    def resistor(self, x, y, plus, minus, body, L, note=None):
        self.lines.append(
            f"C {{sky130_fd_pr/res_high_po_0p35.sym}} {x} {y} 0 0 {{name={self.name('R')} L={L} "
            f"model=res_high_po_0p35 spiceprefix=X mult=1}}"
        )
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        self.label(x - 20, y, body)
        if note:
            self.text(x + 40, y - 10, note, 0.15)

    def mim(self, x, y, top, bottom, note=None):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={self.name('C')} model=cap_mim_m3_1 "
            f"W={MIM_UNIT['W']} L={MIM_UNIT['L']} MF=1 spiceprefix=X}}"
        )
        self.label(x + CAP_PINS["top"][0], y + CAP_PINS["top"][1], top)
        self.label(x + CAP_PINS["bottom"][0], y + CAP_PINS["bottom"][1], bottom)
        if note:
            self.text(x + 40, y - 10, note, 0.15)

    def wire_load(self, x, y, net, value, note):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={self.name('Cw')} m=1 value={value}}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")
        self.text(x + 20, y - 10, note, 0.15)

    def instance(self, symbol, x, y, name, pins):
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name}}}")
        for index, net in enumerate(pins):
            self.label(x - 100, y - 20 * len(pins) // 2 + 20 * index, net)

    def ports(self, x, y, pins):
        for row, (net, direction) in enumerate(pins):
            kind = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
            self.lines.append(f"C {{{kind}.sym}} {x} {y + 20 * row} 0 0 {{name=p{row + 1} lab={net}}}")

    def write(self, path):
        Path(path).write_text(HEADER + "\n".join(self.lines) + "\n")


def symbol(path, pins):
    """A box symbol whose pins all sit on its left edge, in port order."""
    height = 20 * len(pins)
    top = -height // 2
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}",
        "S {}",
        "E {}",
        f"L 4 -80 {top - 10} 80 {top - 10} {{}}",
        f"L 4 -80 {top + height} 80 {top + height} {{}}",
        f"L 4 -80 {top - 10} -80 {top + height} {{}}",
        f"L 4 80 {top - 10} 80 {top + height} {{}}",
        f"T {{@symname}} -40 {top - 30} 0 0 0.3 0.3 {{}}",
        f"T {{@name}} -40 {top + height + 5} 0 0 0.2 0.2 {{}}",
    ]
    for index, (name, direction) in enumerate(pins):
        y = top + 20 * index
        lines.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={name} dir={direction}}}")
        lines.append(f"L 4 -100 {y} -80 {y} {{}}")
        lines.append(f"T {{{name}}} -75 {y - 6} 0 0 0.15 0.15 {{}}")
    Path(path).write_text("\n".join(lines) + "\n")


OTA_PORTS = [
    ("inp", "in"), ("inn", "in"), ("oap", "out"), ("oan", "out"), ("outp", "in"), ("outn", "in"),
    ("vbp", "in"), ("vbpc", "in"), ("vbnc", "in"), ("vbnt", "in"),
    ("vdd", "inout"), ("vss", "inout"),
]


def draw_ota():
    sheet = Sheet()
    sheet.ports(-600, -400, OTA_PORTS)
    sheet.text(-600, -460, "outp and outn are the sensed outputs, joined to oap and oan one level up")
    # each half: load, pfet cascode, nfet cascode, input, tail
    for side, (gate_in, drain, node_p, node_n, sense) in enumerate(
        (("inp", "oan", "xp", "yp", "outp"), ("inn", "oap", "xn", "yn", "outn"))
    ):
        for unit in range(UNITS):
            x = side * 1200 + unit * 250
            note = unit == 0
            sheet.mos("pfet_01v8_lvt", x, -300, node_p, "vbp", "vdd", "vdd", **SIZES["load"],
                      note="load, l 1 for gain, low vdsat for swing at 1.62 v" if note else None)
            sheet.mos("pfet_01v8_lvt", x, -180, drain, "vbpc", node_p, "vdd", **SIZES["pcasc"],
                      note="pfet cascode, minimum lvt length" if note else None)
            sheet.mos("nfet_01v8_lvt", x, -60, drain, "vbnc", node_n, "vss", **SIZES["ncasc"],
                      note="area sets the second pole, pm 70 to 73 deg over corners" if note else None)
            sheet.mos("nfet_01v8_lvt", x, 60, node_n, gate_in, "tail", "vss", **SIZES["input"],
                      note="gm/id near 17 at 20 ua a unit, l 0.4 for gain" if note else None)
            sheet.mos("nfet_01v8_lvt", x, 180, "tail", "vbnt", "cmfb", "vss", **SIZES["tailcasc"],
                      note="tail cascode, l 0.5 keeps the cmfb node pole above the cm crossover while sampling"
                      if note else None)
            sheet.mos("nfet_01v8_lvt", x, 300, "cmfb", sense, "vss", "vss", **SIZES["tail"],
                      note="triode cmfb, vds 0.05 v so a full-swing low output stays in triode" if note else None)
    sheet.write(HERE / "ota.sch")
    symbol(HERE / "ota.sym", OTA_PORTS)


MDAC_PORTS = [
    "inp", "inn", "oap", "oan", "outp", "outn", "vrefp", "vrefn", "vcm", "vcalh", "vcall", "vcmi",
    "vbp", "vbpc", "vbnc", "vbnt", "smp", "smp_b", "top", "top_b", "amp", "amp_b", "smpi", "smpi_b",
    "scp", "scp_b", "scn", "scn_b", "dp", "dp_b", "dn", "dn_b", "dz", "dz_b", "vdd", "vss",
]
MDAC_PINS = [(p, "out" if p in ("oap", "oan") else "inout" if p in ("vdd", "vss") else "in") for p in MDAC_PORTS]
SWITCH = dict(n=dict(W=6, L=0.15, nf=2), p=dict(W=12, L=0.35, nf=2))
REFERENCE = dict(n=dict(W=4, L=0.15), p=dict(W=8, L=0.35))
TOP_PLATE = dict(n=dict(W=16, L=0.15, nf=4), p=dict(W=32, L=0.35, nf=8))


def transmission_gate(sheet, x, y, a, b, on, off, sizes=SWITCH, note=None):
    sheet.mos("nfet_01v8_lvt", x, y, a, on, b, "vss", **sizes["n"], note=note)
    sheet.mos("pfet_01v8_lvt", x + 120, y, b, off, a, "vdd", **sizes["p"])


def draw_mdac_core():
    sheet = Sheet()
    sheet.ports(-900, -600, MDAC_PINS)
    sheet.instance("ota", -500, 700, "x1", ["sumn", "sump", "oap", "oan", "outp", "outn",
                                            "vbp", "vbpc", "vbnc", "vbnt", "vdd", "vss"])
    sheet.text(-650, 820, "sump drives oap through the inn gate, so feedback is negative")

    sides = (
        dict(s="p", vin="inp", out="outp", vcal_h="vcalh", vcal_l="vcall", up="dp", up_b="dp_b", down="dn", down_b="dn_b"),
        dict(s="n", vin="inn", out="outn", vcal_h="vcall", vcal_l="vcalh", up="dn", up_b="dn_b", down="dp", down_b="dp_b"),
    )
    for row, side in enumerate(sides):
        y = row * 900 - 500
        s = side["s"]
        summing, cs_bottom, cf_bottom = f"sum{s}", f"csb{s}", f"cfb{s}"
        sheet.text(0, y - 120, f"{s} side: cs 7 units, cf 5 units, top plates on {summing}", 0.25)
        for unit in range(7):
            sheet.mim(unit * 80, y, summing, cs_bottom,
                      note="20 ff unit, 3 x 3 um; 240 ff a side holds kt/c noise near 0.13 mv" if unit == 0 else None)
        for unit in range(5):
            sheet.mim(700 + unit * 80, y, summing, cf_bottom)

        y += 200
        transmission_gate(sheet, 0, y, side["vin"], cf_bottom, "smp", "smp_b", note="input to cf, 0.4 kohm at ss_cold")
        transmission_gate(sheet, 300, y, side["vin"], cs_bottom, "smpi", "smpi_b",
                          note="input to cs, keeps the load zero of the previous stage above 500 mhz")
        transmission_gate(sheet, 600, y, summing, "vcmi", "top", "top_b", sizes=TOP_PLATE,
                          note="top plate, opens first, cmos for vcmi 0.95 v at ss_cold, p twice n cancels charge")
        transmission_gate(sheet, 800, y, cf_bottom, side["out"], "amp", "amp_b",
                          sizes=dict(n=dict(W=3, L=0.15), p=dict(W=6, L=0.35)), note="flip around, ron x cf under 50 ps")

        y += 200
        # the calibration sides swap, so scp drives p to vcalh and n to vcall
        transmission_gate(sheet, 0, y, cs_bottom, side["vcal_h"], "scp", "scp_b", note="calibration, sign 0, same size as the input gates")
        transmission_gate(sheet, 300, y, cs_bottom, side["vcal_l"], "scn", "scn_b", note="calibration, sign 1")
        sheet.mos("pfet_01v8_lvt", 600, y, cs_bottom, side["up_b"], "vrefp", "vdd", **REFERENCE["p"], note="to vrefp, ron x cs near 40 ps")
        sheet.mos("nfet_01v8_lvt", 750, y, cs_bottom, side["down"], "vrefn", "vss", **REFERENCE["n"], note="to vrefn")
        transmission_gate(sheet, 900, y, cs_bottom, "vcm", "dz", "dz_b", sizes=REFERENCE, note="to vcm, sized as the reference switches")

        sheet.wire_load(1300, y - 400, summing, "15f", "summing node and top-plate wiring")
        sheet.wire_load(1400, y - 400, side["out"], "20f", "output wiring to the next stage")

    transmission_gate(sheet, 0, 1100, "outp", "outn", "smp", "smp_b", note="output reset, shorts the ota outputs while sampling")
    sheet.write(HERE / "mdac_core.sch")
    symbol(HERE / "mdac_core.sym", MDAC_PINS)


BIAS_PINS = [("iref", "in"), ("vcmi", "out"), ("vbp", "out"), ("vbpc", "out"), ("vbnc", "out"), ("vbnt", "out"),
             ("vcm", "in"),
             ("vdd", "inout"), ("vss", "inout")]


def draw_bias():
    sheet = Sheet()
    sheet.ports(-600, -400, BIAS_PINS)
    sink = dict(W=2, L=2, nf=1)

    sheet.text(-200, -460, "reference mirror", 0.25)
    sheet.mos("nfet_01v8", -200, 300, "iref", "iref", "vss", "vss", **sink, note="10 ua reference")
    sheet.mos("nfet_01v8", 0, 300, "vbpc", "iref", "vss", "vss", **sink, note="1:1, 10 ua")
    sheet.mos("nfet_01v8", 200, 300, "vbp", "iref", "vss", "vss", **sink, note="two sinks give 20 ua")
    sheet.mos("nfet_01v8", 300, 300, "vbp", "iref", "vss", "vss", **sink, note="second sink")

    sheet.text(0, -460, "low-voltage cascode for the pfet stack", 0.25)
    sheet.mos("pfet_01v8_lvt", 0, -300, "vbpc", "vbpc", "vdd", "vdd", W=3, L=2, nf=1,
              note="weak diode, vsd of the load near 0.25 v")
    sheet.mos("pfet_01v8_lvt", 200, -300, "pa", "vbp", "vdd", "vdd", **SIZES["load"], note="one ota unit")
    sheet.mos("pfet_01v8_lvt", 200, -180, "vbp", "vbpc", "pa", "vdd", **SIZES["pcasc"], note="ota cascode unit")

    sheet.text(500, -460, "vcmi: replica of one half of the ota, tail node raised for the tail cascode", 0.25)
    sheet.mos("pfet_01v8_lvt", 500, -300, "pb", "vbp", "vdd", "vdd", **SIZES["load"], note="ota load unit")
    sheet.mos("pfet_01v8_lvt", 500, -180, "vcmi", "vbpc", "pb", "vdd", **SIZES["pcasc"], note="ota cascode unit")
    sheet.mos("nfet_01v8_lvt", 500, -60, "vcmi", "vbnc", "nb", "vss", **SIZES["ncasc"], note="ota cascode unit")
    sheet.mos("nfet_01v8_lvt", 500, 60, "nb", "vcmi", "tb", "vss", **SIZES["input"],
              note="input unit, gate on the cascode drain")
    sheet.resistor(520, 200, "tb", "rb", "vss", **HEADROOM,
                   note="the drop at one unit current is the vds of the ota tail cascode")
    sheet.mos("nfet_01v8_lvt", 500, 320, "rb", "vcm", "vss", "vss", **SIZES["tail"], note="ota triode unit at vcm")

    sheet.text(800, -460, "vbnc: weak diode over the raised tail replica", 0.25)
    sheet.mos("pfet_01v8_lvt", 800, -300, "pc", "vbp", "vdd", "vdd", **SIZES["load"], note="ota load unit")
    sheet.mos("pfet_01v8_lvt", 800, -180, "vbnc", "vbpc", "pc", "vdd", **SIZES["pcasc"], note="ota cascode unit")
    sheet.mos("nfet_01v8_lvt", 800, -60, "vbnc", "vbnc", "tc", "vss", W=2, L=1, nf=1,
              note="weak diode, input vds near 0.2 v")
    sheet.resistor(820, 200, "tc", "rc", "vss", **HEADROOM, note="same drop as the vcmi replica")
    sheet.mos("nfet_01v8_lvt", 800, 320, "rc", "vcm", "vss", "vss", **SIZES["tail"], note="ota triode unit at vcm")

    sheet.text(1100, -460, "vbnt: low-voltage replica of the tail cascode over one triode unit", 0.25)
    sheet.mos("pfet_01v8_lvt", 1100, -300, "pd", "vbp", "vdd", "vdd", **SIZES["load"], note="ota load unit")
    sheet.mos("pfet_01v8_lvt", 1100, -180, "vbnt", "vbpc", "pd", "vdd", **SIZES["pcasc"], note="ota cascode unit")
    sheet.mos("nfet_01v8_lvt", 1100, 60, "vbnt", "vcmi", "td", "vss", **SIZES["input"],
              note="input unit at vcmi puts the cascode drain on the ota tail voltage")
    sheet.mos("nfet_01v8_lvt", 1100, 180, "td", "vbnt", "cd", "vss", **SIZES["tailcasc"],
              note="one ota tail cascode unit, gate on the branch output")
    sheet.mos("nfet_01v8_lvt", 1100, 300, "cd", "vcm", "vss", "vss", **SIZES["tail"],
              note="triode unit at vcm, so the ota outputs settle at vcm")

    sheet.text(1400, -460, "decoupling", 0.25)
    moscap = dict(W=10, L=10, nf=1)
    for index, line in enumerate(("vbp", "vbpc")):
        sheet.mos("pfet_01v8_lvt", 1400 + 200 * index, -300, "vdd", line, "vdd", "vdd", **moscap,
                  note="about 0.8 pf" if index == 0 else None)
    for index in range(4):
        sheet.mos("nfet_01v8_lvt", 1400 + 200 * index, 60, "vss", "vbnc", "vss", "vss", **moscap,
                  note="vbnc recovers with a 50 ns time constant, so its kicks are kept small" if index == 0 else None)
    for index in range(4):
        sheet.mos("nfet_01v8_lvt", 1400 + 200 * index, 300, "vss", "vcmi", "vss", "vss", **moscap,
                  note="vcmi takes the top-plate charge" if index == 0 else None)
    for index in range(8):
        sheet.mos("nfet_01v8_lvt", 1400 + 200 * index, 540, "vss", "vbnt", "vss", "vss", **moscap,
                  note="the ota tail swing kicks vbnt through the cascode gates, so it is held hard"
                  if index == 0 else None)
    sheet.write(HERE / "bias.sch")


if __name__ == "__main__":
    draw_ota()
    draw_mdac_core()
    draw_bias()
