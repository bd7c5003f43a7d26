#!/usr/bin/env python3
"""Write the transistor-level stage_logic schematic (xschem/stage_logic.sch).

Run it after a change of size or topology, and commit its output with it.
"""

from draw_core import HERE, Sheet

PORTS = (
    [(name, "in") for name in ("smp", "smp_b", "amp", "hi", "lo", "force_en", "force_dh", "force_dl",
                               "cal_en", "cal_sign")]
    + [(name, "out") for name in ("smpi", "smpi_b", "scp", "scp_b", "scn", "scn_b", "dp", "dp_b",
                                  "dn", "dn_b", "dz", "dz_b")]
    + [("vdd", "inout"), ("vss", "inout")]
)

PASS = dict(n=dict(W=0.42, L=0.15), p=dict(W=0.42, L=0.15))
KEEPER = dict(n=dict(W=0.84, L=0.15), p=dict(W=1.68, L=0.15))
SELECT = dict(n=dict(W=0.84, L=0.15), p=dict(W=0.84, L=0.15))
SPLIT = dict(n=dict(W=0.84, L=0.15), p=dict(W=1.68, L=0.15))
NAND2 = dict(n=dict(W=2.5, L=0.15, nf=1), p=dict(W=4, L=0.15, nf=2))
NAND3 = dict(n=dict(W=3.6, L=0.15, nf=2), p=dict(W=4, L=0.15, nf=2))
DRIVER = dict(n=dict(W=1, L=0.15, nf=1), p=dict(W=2, L=0.15, nf=1))
DECODE = dict(n=dict(W=0.42, L=0.15), p=dict(W=0.42, L=0.15))
AOI = dict(n=dict(W=3.6, L=0.15, nf=2), p=dict(W=8, L=0.15, nf=2))

NOTES = dict(
    pass_n="minimum, input settles within smp",
    pass_p="minimum, passes the high level",
    keeper_p="twice the nfet for equal edges",
    keeper_n="drives about 20 ff of gates",
    hold_n="minimum, only holds the store",
    hold_p="minimum, only holds the store",
    select_n="light, eh loads one nand and one inverter",
    select_p="passes the high level",
    split_p="twice the nfet for equal edges",
    split_n="drives one nand input",
    nand2_p="complement edge under 0.3 ns at ss_cold into 90 ff",
    nand2_n="series pair, fall under 0.25 ns",
    nand3_p="complement edge under 0.3 ns at ss_cold into 90 ff",
    nand3_n="series three, fall under 0.25 ns",
    driver_p="true edge under 0.3 ns at ss_cold into 35 ff",
    driver_n="true fall under 0.25 ns",
    decode_p="minimum, settles early in smp and holds through amp",
    decode_n="minimum, settles early in smp and holds through amp",
    aoi_p="two in series, so twice the nand3 width",
    aoi_n="series three sized as the nand3",
)


def inverter(sheet, x, y, a, out, sizes, kind):
    sheet.mos("pfet_01v8", x, y - 60, out, a, "vdd", "vdd", **sizes["p"], note=NOTES[f"{kind}_p"])
    sheet.mos("nfet_01v8", x, y + 60, out, a, "vss", "vss", **sizes["n"], note=NOTES[f"{kind}_n"])


def transmission_gate(sheet, x, y, a, b, on, off, sizes, kind):
    sheet.mos("nfet_01v8", x, y, a, on, b, "vss", **sizes["n"], note=NOTES[f"{kind}_n"])
    sheet.mos("pfet_01v8", x + 150, y, b, off, a, "vdd", **sizes["p"], note=NOTES[f"{kind}_p"])


def nand(sheet, x, y, inputs, out, sizes, kind=None):
    kind = kind or f"nand{len(inputs)}"
    for index, gate in enumerate(inputs):
        sheet.mos("pfet_01v8", x + 150 * index, y - 60, out, gate, "vdd", "vdd", **sizes["p"], note=NOTES[f"{kind}_p"])

    # the late input (amp or smp) sits nearest the output
    top = out
    for index, gate in enumerate(inputs):
        bottom = "vss" if index == len(inputs) - 1 else f"{out}_{index + 1}"
        sheet.mos("nfet_01v8", x + 150 * index, y + 60 + 80 * index, top, gate, bottom, "vss", **sizes["n"],
                  note=NOTES[f"{kind}_n"])
        top = bottom


def nor(sheet, x, y, inputs, out, sizes, kind):
    top = "vdd"
    for index, gate in enumerate(inputs):
        bottom = out if index == len(inputs) - 1 else f"{out}_{index + 1}"
        sheet.mos("pfet_01v8", x + 150 * index, y - 60 - 80 * index, bottom, gate, top, "vdd", **sizes["p"],
                  note=NOTES[f"{kind}_p"])
        top = bottom
    for index, gate in enumerate(inputs):
        sheet.mos("nfet_01v8", x + 150 * index, y + 60, out, gate, "vss", "vss", **sizes["n"], note=NOTES[f"{kind}_n"])


def and_or_invert(sheet, x, y, groups, out, sizes):
    middle = f"{out}_pull"
    for row, group in enumerate(reversed(groups)):
        source, drain = ("vdd", middle) if row == 0 else (middle, out)
        for index, gate in enumerate(group):
            sheet.mos("pfet_01v8", x + 150 * index, y - 60 - 80 * row, drain, gate, source, "vdd", **sizes["p"],
                      note=NOTES["aoi_p"])
    for column, group in enumerate(groups):
        top = out
        for index, gate in enumerate(group):
            bottom = "vss" if index == len(group) - 1 else f"{out}_{column + 1}_{index + 1}"
            sheet.mos("nfet_01v8", x + 300 * column, y + 60 + 80 * index, top, gate, bottom, "vss", **sizes["n"],
                      note=NOTES["aoi_n"])
            top = bottom


def latch(sheet, x, y, d, stem):
    store = f"{stem}_store"
    transmission_gate(sheet, x, y, d, store, "smp", "smp_b", PASS, "pass")
    inverter(sheet, x + 350, y, store, f"{stem}_qb", KEEPER, "keeper")
    inverter(sheet, x + 550, y, f"{stem}_qb", f"{stem}_q", KEEPER, "keeper")
    transmission_gate(sheet, x + 750, y, f"{stem}_q", store, "smp_b", "smp", PASS, "hold")


def draw_stage_logic():
    sheet = Sheet()
    sheet.ports(-500, -300, PORTS)

    sheet.text(-100, -160, "force and calibration latches, transparent while smp is high", 0.25)
    for row, (d, stem) in enumerate((("force_en", "fe"), ("force_dh", "fdh"), ("force_dl", "fdl"),
                                     ("cal_en", "cal"), ("cal_sign", "sign"))):
        latch(sheet, -100, row * 260, d, stem)

    sheet.text(-100, 1300, "pass, from the latched force code", 0.25)
    nand(sheet, -100, 1500, ("fe_q", "fdh_q", "fdl_qb"), "pass_b", DECODE, "decode")
    inverter(sheet, 400, 1500, "pass_b", "pass", DECODE, "decode")
    nor(sheet, 700, 1500, ("cal_qb", "pass"), "calibrating", DECODE, "decode")
    sheet.text(-100, 1750, "force_dh high with force_dl low is pass: dz holds cs on vcm and dp, dn and smpi stay open, overriding cal_en", 0.15)

    sheet.text(1100, -160, "decision with force override", 0.25)
    transmission_gate(sheet, 1100, 0, "fdh_q", "eh", "fe_q", "fe_qb", SELECT, "select")
    transmission_gate(sheet, 1100, 120, "hi", "eh", "fe_qb", "fe_q", SELECT, "select")
    transmission_gate(sheet, 1100, 300, "fdl_q", "el", "fe_q", "fe_qb", SELECT, "select")
    transmission_gate(sheet, 1100, 420, "lo", "el", "fe_qb", "fe_q", SELECT, "select")
    inverter(sheet, 1100, 640, "eh", "eh_b", SPLIT, "split")
    inverter(sheet, 1300, 640, "el", "el_b", SPLIT, "split")

    sheet.text(1600, -160, "switch enables, complements straight from the gate", 0.25)
    enables = (
        (("amp", "eh", "pass_b"), "dp"),
        (("amp", "el_b", "pass_b"), "dn"),
        ((("amp", "el", "eh_b"), ("pass",)), "dz"),
        (("smp", "cal_qb", "pass_b"), "smpi"),
        (("smp", "calibrating", "sign_qb"), "scp"),
        (("smp", "calibrating", "sign_q"), "scn"),
    )
    for row, (inputs, enable) in enumerate(enables):
        y = row * 400
        if isinstance(inputs[0], tuple):
            and_or_invert(sheet, 1600, y, inputs, f"{enable}_b", AOI)
        else:
            nand(sheet, 1600, y, inputs, f"{enable}_b", NAND2 if len(inputs) == 2 else NAND3)
        inverter(sheet, 2150, y, f"{enable}_b", enable, DRIVER, "driver")
    sheet.text(1600, 2450, "the transmission gates in mdac_core tolerate the one-inverter skew of the complements", 0.15)

    sheet.text(2500, -160, "route to the mdac_core switches", 0.25)
    for row, (_, enable) in enumerate(enables):
        sheet.wire_load(2500, row * 400, enable, "10f", "about 10 ff of route")
        sheet.wire_load(2650, row * 400, f"{enable}_b", "10f", "about 10 ff of route")

    sheet.write(HERE / "stage_logic.sch", generator="draw_logic.py")


if __name__ == "__main__":
    draw_stage_logic()
