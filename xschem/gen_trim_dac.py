#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_trim_dac.py   types out the trim DAC schematics
# ------------------------------------------------------------------------------
# A flip element sits on one tap while sampling and on the other while
# amplifying, in an order set by its bit, so a bit moves its capacitor by twice
# the tap spacing. A one-way element moves only when its bit is set, and the
# offset element always moves. The P-side plate falls when the residue is to
# rise, and the N side mirrors it.

import math
import pathlib

TAP_STEP_MV = 12.5
STEP_MV     = 1.25

# ------------------------------------------------------------------------------
# Elements
# ------------------------------------------------------------------------------
# (name, kind, bit port, high tap, low tap); kinds: flip, oneway, fixed.
# A flip bit k of a stage with feedback capacitor Cf needs
# C * 2 * (high - low) = 2^k * STEP_MV * Cf / 2.

STAGES = {
    "trim_dac1": {
        "cf_ff": 150.0,
        "offset_mv": 34.375,
        "elements": [
            ("bit6",   "flip",   "T6",   31, 1),
            ("bit5",   "flip",   "T5",   31, 1),
            ("bit4",   "flip",   "T4",   29, 1),
            ("bit3",   "flip",   "T3",   15, 1),
            ("bit2",   "flip",   "T2",    8, 1),
            ("bit1",   "flip",   "T1",    4, 1),
            ("bit0",   "flip",   "T0",    2, 1),
            ("half",   "oneway", "HALF",  2, 1),
            ("offset", "fixed",  None,   31, 1),
        ],
    },
    "trim_dac23": {
        "cf_ff": 75.0,
        "offset_mv": 33.75,
        "elements": [
            ("bit6",   "flip",   "T6",   31, 1),
            ("bit5",   "flip",   "T5",   29, 1),
            ("bit4",   "flip",   "T4",   15, 1),
            ("bit3",   "flip",   "T3",    8, 1),
            ("bit2",   "flip",   "T2",    4, 1),
            ("bit1",   "flip",   "T1",    2, 1),
            ("bit0",   "oneway", "T0",    2, 1),
            ("half",   "oneway", "HALF",  2, 1),
            ("offset", "fixed",  None,   31, 1),
        ],
    },
}

BITS      = ["T0", "T1", "T2", "T3", "T4", "T5", "T6", "HALF"]
TAPS      = [1, 2, 4, 8, 15, 29, 31]
MIN_C_FF  = 2.141
MIN_W_UM  = 1.14

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------


def cap_ff(w_um, l_um):
    return 1.5 * w_um * l_um + 0.08 * (w_um + l_um)


def cap_size(c_ff):
    """Square cap_cmim of c_ff on a 5 nm grid, never below the kit minimum."""
    if c_ff <= MIN_C_FF + 1e-3:
        return MIN_W_UM, 1.145
    side = (-0.16 + math.sqrt(0.0256 + 6.0 * c_ff)) / 3.0
    side = round(side / 0.005) * 0.005
    return side, side


def tap_kind(tap):
    if tap <= 4:
        return "n"
    if tap >= 29:
        return "p"
    return "tg"


def switch_width(tap, c_ff):
    """Switch width in um for a tap level and the capacitor it drives."""
    big = c_ff > 5.0
    if tap_kind(tap) == "n":
        return 2.0 if big else 1.0
    if tap_kind(tap) == "p":
        return 4.0 if big else 2.0
    return 4.0 if tap >= 15 else 2.0


# ------------------------------------------------------------------------------
# Schematic text
# ------------------------------------------------------------------------------


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}",
                      "V {}", "S {}", "E {}"]
        self.count = {"M": 0, "C": 0, "l": 0, "p": 0}

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip=0):
        self.count["l"] += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} "
                          f"{{name=l{self.count['l']} sig_type=std_logic lab={net}}}")

    def pin(self, kind, x, y, net, number):
        self.count["p"] += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 "
                          f"{{name=p{self.count['p']} lab={net} sim_pinnumber={number}}}")

    def mos(self, kind, x, y, drain, gate, source, bulk, w_um, reason, fingers=1):
        self.count["M"] += 1
        name = f"M{self.count['M']}"
        model = f"sg13_lv_{kind}mos"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} l=0.13u w={w_um:g}u ng={fingers} m=1 "
                          f"model={model} spiceprefix=X}}")
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        self.label(x - 20, y, gate, flip=0)
        self.label(x + 20, y - 30, top, flip=1)
        self.label(x + 20, y + 30, bottom, flip=1)
        self.label(x + 20, y, bulk, flip=1)
        self.text(x + 60, y - 10, reason, 0.15)

    def cap(self, x, y, plus, minus, w_um, l_um, reason):
        self.count["C"] += 1
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 "
                          f"{{name=C{self.count['C']} model=cap_cmim w={w_um:.3f}e-6 "
                          f"l={l_um:.3f}e-6 m=1 spiceprefix=X}}")
        self.label(x, y - 30, plus, flip=1)
        self.label(x, y + 30, minus, flip=1)
        self.text(x + 40, y + 10, reason, 0.15)

    def wire_load(self, x, y, net, c_ff, reason):
        self.count["C"] += 1
        self.lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 "
                          f"{{name=C{self.count['C']} model=cparasitic C={c_ff:g}f "
                          f"spiceprefix=X}}")
        self.label(x, y - 30, net, flip=1)
        self.label(x, y + 30, "VSSD", flip=1)
        self.text(x + 40, y + 10, reason, 0.15)

    def inverter(self, x, y, a, y_out, wn, wp, reason):
        self.mos("p", x, y, y_out, a, "VDDD", "VDDD", wp, reason)
        self.mos("n", x, y + 90, y_out, a, "VSSD", "VSSD", wn, reason)

    def nand(self, x, y, a, b, y_out, mid, reason):
        self.mos("p", x, y, y_out, a, "VDDD", "VDDD", 1, reason)
        self.mos("p", x + 120, y, y_out, b, "VDDD", "VDDD", 1, reason)
        self.mos("n", x, y + 90, y_out, a, mid, "VSSD", 1, "series pair, 1u")
        self.mos("n", x, y + 180, mid, b, "VSSD", "VSSD", 1, "series pair, 1u")

    def transmission(self, x, y, a, b, on, off, wn, wp, reason):
        self.mos("n", x, y, a, on, b, "VSSD", wn, reason)
        self.mos("p", x + 120, y, b, off, a, "VDDD", wp, reason)

    def write(self, path):
        path.write_text("\n".join(self.lines) + "\n")


# ------------------------------------------------------------------------------
# Element drawing
# ------------------------------------------------------------------------------


def tap_switch(sheet, x, y, plate, tap, close_on, close_off, c_ff):
    """Switch from a bottom plate to a tap, closed while net close_on is high."""
    net = f"TAP{tap}"
    width = switch_width(tap, c_ff)
    kind = tap_kind(tap)
    if kind == "n":
        sheet.mos("n", x, y, plate, close_on, net, "VSSD", width,
                  f"W {width:g}u: NMOS at a low tap, settles {c_ff:.1f} fF in 0.1 ns at ss")
    elif kind == "p":
        sheet.mos("p", x, y, plate, close_off, net, net, width,
                  f"W {width:g}u: PMOS at a high tap, own well at the tap")
    else:
        sheet.transmission(x, y, plate, net, close_on, close_off, width, width,
                           f"W {width:g}u each: tap near mid-rail, 0.4 ns at ss")


def draw_element(sheet, stage, index, element):
    name, kind, bit, high, low = element
    x = 1200 * index
    y = 0
    spread_mv = (high - low) * TAP_STEP_MV
    weight = STEP_MV * stage["cf_ff"] / 2.0
    if kind == "flip":
        power = int(bit[1])
        c_ff = (2 ** power) * weight / (2.0 * spread_mv)
        why = f"bit {power}: 2^{power} x {weight:g} fF.mV over 2 x {spread_mv:g} mV"
    elif kind == "oneway":
        c_ff = (0.5 if bit == "HALF" else 1.0) * weight / spread_mv
        why = f"{bit}: {c_ff * spread_mv:g} fF.mV over {spread_mv:g} mV"
    else:
        c_ff = stage["offset_mv"] * stage["cf_ff"] / (2.0 * spread_mv)
        why = f"offset {stage['offset_mv']:g} mV over {spread_mv:g} mV"
    w_um, l_um = cap_size(c_ff)
    if cap_ff(w_um, l_um) > c_ff + 0.01:
        why += ", kit minimum"

    go, gob = f"go_{name}", f"gob_{name}"
    plate_p, plate_n = f"plate_p_{name}", f"plate_n_{name}"

    sheet.text(x, y - 200, f"{name} ({kind})", 0.3)

    # control
    if kind == "flip":
        bit_b, bit_t = f"{name}_b", f"{name}_t"
        sheet.inverter(x, y, bit, bit_b, 0.5, 1, "bit buffer, minimum")
        sheet.inverter(x + 120, y, bit_b, bit_t, 0.5, 1, "bit buffer, minimum")
        sheet.transmission(x + 240, y, "amp", go, bit_t, bit_b, 0.5, 1,
                           "mux leg, drives one inverter")
        sheet.transmission(x + 480, y, "amp_b", go, bit_b, bit_t, 0.5, 1,
                           "mux leg, drives one inverter")
        sheet.inverter(x + 720, y, go, gob, 0.5, 1, "drives two switch gates")
    elif kind == "oneway":
        sheet.nand(x, y, bit, "amp", gob, f"mid_{name}", "NAND of bit and AMPLIFY, 1u")
        sheet.inverter(x + 240, y, gob, go, 0.5, 1, "drives two switch gates")
    else:
        go, gob = "amp", "amp_b"

    # capacitors
    sheet.cap(x, y + 400, "VXP", plate_p, w_um, l_um, f"{w_um:.3f} x {l_um:.3f}u, {why}")
    sheet.cap(x + 240, y + 400, "VXN", plate_n, w_um, l_um, "mirror of the P side")

    # bottom-plate switches
    tap_switch(sheet, x, y + 600, plate_p, low, go, gob, c_ff)
    tap_switch(sheet, x + 300, y + 600, plate_p, high, gob, go, c_ff)
    tap_switch(sheet, x, y + 800, plate_n, high, go, gob, c_ff)
    tap_switch(sheet, x + 300, y + 800, plate_n, low, gob, go, c_ff)
    return c_ff


def build(cell, stage):
    sheet = Sheet()
    sheet.text(-600, -600, f"{cell}: generated by gen_trim_dac.py", 0.4)
    ports = ["VDDD", "VSSD", "VXP", "VXN"] + BITS[:7] + ["HALF", "AMPLIFY"] \
        + [f"TAP{tap}" for tap in TAPS]
    for number, net in enumerate(ports, start=1):
        kind = "iopin" if net.startswith(("VDD", "VSS", "VX", "TAP")) else "ipin"
        sheet.pin(kind, -600, -500 + 30 * number, net, number)

    # AMPLIFY buffer
    sheet.inverter(-400, 200, "AMPLIFY", "amp_b", 1, 2, "first stage, fanout 4")
    sheet.inverter(-280, 200, "amp_b", "amp", 2, 4, "drives the mux legs and offset switches")
    sheet.wire_load(-400, 500, "amp", 5, "estimated 5 fF, line along the array")
    sheet.wire_load(-280, 500, "amp_b", 5, "estimated 5 fF, line along the array")

    total = 0.0
    for index, element in enumerate(stage["elements"]):
        total += draw_element(sheet, stage, index, element)
    sheet.text(-600, -700, f"about {total:.1f} fF at each VX", 0.3)
    return sheet


def main():
    here = pathlib.Path(__file__).resolve().parent
    for cell, stage in STAGES.items():
        build(cell, stage).write(here / f"{cell}.sch")


if __name__ == "__main__":
    main()
