#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_trim_dac.py   types out the trim DAC schematics
# ------------------------------------------------------------------------------
# The bottom plates sit on a few buses that AMPLIFY moves between two ladder
# taps, so the bits need no clocked logic of their own. A small bit only picks
# the bus: an NMOS to a low bus when set, a PMOS to a still high tap when clear,
# both gated by the bit itself. The larger bits move their plates across the
# whole ladder, which only transmission gates pass, and so carry an inverter.
# Bits 5 and 6 use both plates to keep the common-mode charge small. A falling
# P plate or a rising N plate raises the residue.

import math
import pathlib

TAP_STEP_MV = 12.5
STEP_MV     = 1.34
MID_MV      = 35.0
MIN_C_FF    = 2.141
MIN_W_UM    = 1.14

# ------------------------------------------------------------------------------
# Buses
# ------------------------------------------------------------------------------
# name: (tap while sampling, tap while amplifying, width to the first, width to
# the second). Every level is one that its device passes well at ss and -40 C:
# NMOS up to TAP8, PMOS from TAP29.

BUSES_1 = {
    "fall":  (31, 1, 4, 2),
    "rise":  ( 1, 31, 2, 4),
    "fall8": ( 8, 1, 2, 1),
    "rise8": ( 1, 8, 1, 1),
    "rise4": ( 1, 4, 1, 1),
}

BUSES_23 = {
    "fall":  (31, 1, 2, 1),
    "rise":  ( 1, 31, 1, 2),
    "fall8": ( 8, 1, 2, 1),
    "rise8": ( 1, 8, 1, 1),
    "rise4": ( 1, 4, 1, 1),
    "rise2": ( 1, 2, 1, 1),
}

# ------------------------------------------------------------------------------
# Elements
# ------------------------------------------------------------------------------
# (name, kind, bit port, side, bus when set, bus or tap when clear, width)
# flip_pair:  both plates, transmission gates between "fall" and "rise"
# flip_plate: one plate, the same transmission gates
# single:     one plate, NMOS to a low bus when set, PMOS to a tap when clear

STAGES = {
    "trim_dac1": {
        "cf_ff": 150.0,
        "buses": BUSES_1,
        "elements": [
            ("bit6", "flip_pair",  "T6",   "PN", "fall",  "rise", 2),
            ("bit5", "flip_pair",  "T5",   "PN", "fall",  "rise", 1),
            ("bit4", "flip_plate", "T4",   "N",  "rise",  "fall", 1),
            ("bit3", "flip_plate", "T3",   "N",  "rise",  "fall", 1),
            ("bit2", "single",     "T2",   "P",  "fall8", 31,     2),
            ("bit1", "single",     "T1",   "P",  "fall8", 31,     1),
            ("bit0", "single",     "T0",   "N",  "rise8", 31,     1),
            ("half", "single",     "HALF", "N",  "rise4", 31,     1),
        ],
    },
    "trim_dac23": {
        "cf_ff": 75.0,
        "buses": BUSES_23,
        "elements": [
            ("bit6", "flip_pair",  "T6",   "PN", "fall",  "rise", 1),
            ("bit5", "flip_pair",  "T5",   "PN", "fall",  "rise", 1),
            ("bit4", "flip_plate", "T4",   "N",  "rise",  "fall", 1),
            ("bit3", "single",     "T3",   "P",  "fall8", 31,     2),
            ("bit2", "single",     "T2",   "P",  "fall8", 31,     1),
            ("bit1", "single",     "T1",   "N",  "rise8", 31,     1),
            ("bit0", "single",     "T0",   "N",  "rise4", 31,     1),
            ("half", "single",     "HALF", "N",  "rise2", 31,     1),
        ],
    },
}

BITS = ["T0", "T1", "T2", "T3", "T4", "T5", "T6"]
TAPS = [1, 2, 4, 8, 15, 29, 31]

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


def swing_mv(buses, target):
    """Bottom-plate move at AMPLIFY rise on a bus; a plain tap does not move."""
    if isinstance(target, int):
        return 0.0
    sample, amplify = buses[target][:2]
    return (amplify - sample) * TAP_STEP_MV


def weight(bit):
    return 0.5 if bit == "HALF" else 2.0 ** int(bit[1])


class Plate:
    def __init__(self, name, side, bit, on_set, on_clear, c_ff, flip=False, why=""):
        self.name, self.side, self.bit, self.why = name, side, bit, why
        self.on_set, self.on_clear = on_set, on_clear
        self.c_ff, self.flip = c_ff, flip
        self.size = cap_size(c_ff)
        self.c_real = cap_ff(*self.size)


class Plan:
    """Capacitor of every plate and the trim it gives, in output-referred mV."""

    def __init__(self, stage):
        self.buses = stage["buses"]
        self.cf = stage["cf_ff"]
        self.plates = []
        for element in stage["elements"]:
            self.add_element(element)
        self.add_fixed()

    def add_element(self, element):
        name, kind, bit, side, when_set, when_clear, _ = element
        charge = weight(bit) * STEP_MV * self.cf
        spread = abs(swing_mv(self.buses, when_clear) - swing_mv(self.buses, when_set))
        why = f"{weight(bit):g} step{'s' if weight(bit) > 1 else ''} over {spread:g} mV"
        if kind == "flip_pair":
            c_ff = charge / (2.0 * spread)
            why += " on two plates"
            self.plates.append(Plate(name, "P", bit, when_set, when_clear, c_ff, True, why))
            self.plates.append(Plate(name, "N", bit, when_clear, when_set, c_ff, True, why))
        elif kind == "flip_plate":
            self.plates.append(Plate(name, side, bit, when_set, when_clear, charge / spread,
                                     True, why))
        else:
            self.plates.append(Plate(name, side, bit, when_set, when_clear, charge / spread,
                                     False, why))

    def trim_mv(self, code, half=False):
        """Trim at the stage output; a falling P plate or rising N plate raises it."""
        bits = {f"T{k}": (code >> k) & 1 for k in range(7)}
        bits["HALF"] = int(half)
        total = 0.0
        for plate in self.plates:
            is_set = plate.bit is None or bits[plate.bit]
            move = swing_mv(self.buses, plate.on_set if is_set else plate.on_clear)
            total += (-move if plate.side == "P" else move) * plate.c_real
        return total / self.cf

    def side_total(self, side):
        return sum(plate.c_real for plate in self.plates if plate.side == side)

    def add_fixed(self):
        """Offset plates on the full-swing buses and a still plate to balance.

        Sizes are 0 or at least the kit minimum; the offset may miss MID_MV by
        up to 1 mV if that lets both sides carry the same capacitance.
        """
        per_ff = swing_mv(self.buses, "rise") / self.cf
        needed = (MID_MV - self.trim_mv(64)) / per_ff
        excess = self.side_total("P") - self.side_total("N")
        sizes = [0.0] + [MIN_C_FF + 0.01 * k for k in range(int(needed * 100) + 400)]
        best = None
        for p_fixed in sizes:
            for n_fixed in sizes:
                error_mv = abs(p_fixed + n_fixed - needed) * per_ff
                imbalance = excess + p_fixed - n_fixed
                if error_mv > 1.0 or 0.05 < abs(imbalance) < MIN_C_FF:
                    continue
                load = max(self.side_total("P") + p_fixed, self.side_total("N") + n_fixed)
                score = (round(load, 1), error_mv)
                if best is None or score < best[0]:
                    best = (score, p_fixed, n_fixed, imbalance)
        _, p_fixed, n_fixed, imbalance = best
        if p_fixed > 0:
            self.plates.append(Plate("offset_p", "P", None, "fall", "fall", p_fixed))
        if n_fixed > 0:
            self.plates.append(Plate("offset_n", "N", None, "rise", "rise", n_fixed))
        if abs(imbalance) > 0.05:
            side = "N" if imbalance > 0 else "P"
            self.plates.append(Plate("balance", side, None, 1, 1, abs(imbalance)))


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

    def mos(self, kind, x, y, drain, gate, source, bulk, w_um, reason):
        self.count["M"] += 1
        name = f"M{self.count['M']}"
        model = f"sg13_lv_{kind}mos"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} l=0.13u w={w_um:g}u ng=1 m=1 "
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

    def write(self, path):
        path.write_text("\n".join(self.lines) + "\n")


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------


def tap_switch(sheet, x, y, node, tap, on_sample, width, reason):
    """Bus driver leg to a tap, closed in one phase."""
    if tap < 16:
        gate = "amp_b" if on_sample else "amp"
        sheet.mos("n", x, y, node, gate, f"TAP{tap}", "VSSD", width, reason)
    else:
        gate = "amp" if on_sample else "amp_b"
        sheet.mos("p", x, y, node, gate, f"TAP{tap}", "TAP31", width, reason)


def draw_bus(sheet, x, y, name, bus):
    sample, amplify, w_sample, w_amplify = bus
    sheet.text(x, y - 120, f"bus {name}: TAP{sample} to TAP{amplify}", 0.3)
    why = {1: "strong at TAP1", 2: "strong at TAP2", 4: "strong at TAP4",
           8: "about 16 kohm.um at TAP8, ss", 31: "PMOS strong at TAP31"}
    tap_switch(sheet, x, y, name, sample, True, w_sample,
               f"W {w_sample:g}u: {why[sample]}")
    tap_switch(sheet, x + 300, y, name, amplify, False, w_amplify,
               f"W {w_amplify:g}u: {why[amplify]}")


def draw_plate(sheet, x, y, plate, width, bit_b):
    vx = f"VX{plate.side}"
    node = f"plate_{plate.side.lower()}_{plate.name}"
    w_um, l_um = plate.size
    why = f"{w_um:.3f} x {l_um:.3f}u, {plate.c_real:.2f} fF"
    if plate.why:
        why = f"{plate.why}: {why}"
    if plate.c_ff < MIN_C_FF - 1e-3:
        why += ", kit minimum"

    if plate.bit is None:
        bottom = plate.on_set if isinstance(plate.on_set, str) else f"TAP{plate.on_set}"
        sheet.cap(x, y, vx, bottom, w_um, l_um, f"{plate.name.split('_')[0]}, {why}")
        return
    sheet.cap(x, y, vx, node, w_um, l_um, why)

    bit = plate.bit
    if plate.flip:
        sheet.mos("n", x, y + 200, node, bit, plate.on_set, "VSSD", width,
                  f"W {width:g}u: passes TAP1 of {plate.on_set}")
        sheet.mos("p", x + 120, y + 200, plate.on_set, bit_b, node, "TAP31", width,
                  f"W {width:g}u: passes TAP31 of {plate.on_set}")
        sheet.mos("n", x + 300, y + 200, node, bit_b, plate.on_clear, "VSSD", width,
                  f"W {width:g}u: passes TAP1 of {plate.on_clear}")
        sheet.mos("p", x + 420, y + 200, plate.on_clear, bit, node, "TAP31", width,
                  f"W {width:g}u: passes TAP31 of {plate.on_clear}")
        return

    low_net = plate.on_set
    still = not isinstance(plate.on_clear, str)
    high_net = f"TAP{plate.on_clear}" if still else plate.on_clear
    sheet.mos("n", x, y + 200, node, bit, low_net, "VSSD", width,
              f"W {width:g}u: {plate.c_real:.1f} fF on a low tap in 0.1 ns at ss")
    p_width = 0.5 if still else width
    sheet.mos("p", x + 120, y + 200, high_net, bit, node, "TAP31", p_width,
              f"W {p_width:g}u: holds the plate on a still tap" if still
              else f"W {p_width:g}u: as the NMOS")


def build(cell, stage):
    plan = Plan(stage)
    sheet = Sheet()
    sheet.text(-600, -600, f"{cell}: generated by gen_trim_dac.py", 0.4)
    ports = ["VDDD", "VSSD", "VXP", "VXN"] + BITS + ["HALF", "AMPLIFY"] \
        + [f"TAP{tap}" for tap in TAPS]
    for number, net in enumerate(ports, start=1):
        kind = "iopin" if net.startswith(("VDD", "VSS", "VX", "TAP")) else "ipin"
        sheet.pin(kind, -600, -500 + 30 * number, net, number)

    # AMPLIFY buffer
    sheet.text(-400, 80, "AMPLIFY buffer", 0.3)
    sheet.inverter(-400, 200, "AMPLIFY", "amp_b", 2, 4, "drives the next stage and the sampling legs")
    sheet.inverter(-280, 200, "amp_b", "amp", 1, 2, "drives the amplifying legs, about 10u")
    sheet.wire_load(-400, 500, "amp", 5, "estimated 5 fF, line along the buses")
    sheet.wire_load(-280, 500, "amp_b", 5, "estimated 5 fF, line along the buses")

    # buses
    for index, (name, bus) in enumerate(stage["buses"].items()):
        draw_bus(sheet, 200 + 700 * index, 200, name, bus)

    # elements
    widths = {e[0]: e[6] for e in stage["elements"]}
    flips = {e[0] for e in stage["elements"] if e[1].startswith("flip")}
    x = 0
    for element in stage["elements"]:
        name, kind, bit = element[:3]
        sheet.text(x, 680, f"{name} ({kind})", 0.3)
        bit_b = None
        if name in flips:
            bit_b = f"{name}_b"
            sheet.inverter(x, 800, bit, bit_b, 0.5, 1, "static, drives up to four gates")
            x += 240
        for plate in [p for p in plan.plates if p.name == name]:
            draw_plate(sheet, x, 1100, plate, widths[name], bit_b)
            x += 720 if bit_b else 360
    sheet.text(x, 680, "offset and balance", 0.3)
    for plate in [p for p in plan.plates if p.bit is None]:
        draw_plate(sheet, x, 1100, plate, 0, None)
        x += 240

    low, high = plan.trim_mv(0), plan.trim_mv(127)
    sheet.text(-600, -700, f"{plan.side_total('P'):.1f} fF at VXP, "
               f"{plan.side_total('N'):.1f} fF at VXN; trim {low:.1f} to {high:.1f} mV", 0.3)
    return plan, sheet


def main():
    here = pathlib.Path(__file__).resolve().parent
    for cell, stage in STAGES.items():
        plan, sheet = build(cell, stage)
        sheet.write(here / f"{cell}.sch")
        steps = [plan.trim_mv(code + 1) - plan.trim_mv(code) for code in range(127)]
        print(f"{cell}: {sheet.count['M']} MOS, {plan.side_total('P'):.1f}/"
              f"{plan.side_total('N'):.1f} fF, trim {plan.trim_mv(0):.1f} .. "
              f"{plan.trim_mv(127):.1f} mV, step {min(steps):.3f} .. {max(steps):.3f}, "
              f"half {plan.trim_mv(64, True) - plan.trim_mv(64):.3f}")


if __name__ == "__main__":
    main()
