#!/usr/bin/env python3
"""Writes xschem/divider.sch: the res_high_po string, its 32:1 tap mux with decoder, and the twin reference network."""

import math
import sys
from pathlib import Path

from sheet import Sheet

CODES = 32

# res_high_po at typical, from the kit's scalable model
BODY_SHEET = 325.0
HEAD_SHEET = 345.8312

UNIT_WIDTH = 0.69
STEP_WIDTH = 5.73
BOTTOM_UNITS = 70
TOP_UNITS = 142
TWIN_UNITS = 48
STRING_TARGET = 400e3

HYSTERESIS_V = 0.050
SWITCH_ON_OHMS = 90.0

MUX_N = dict(W=0.42, L=0.15)
MUX_P = dict(W=4, L=0.35)
LOGIC_N = dict(W=0.42, L=0.35)
LOGIC_P = dict(W=0.84, L=0.35)
SWITCH = dict(W=10, L=0.15, nf=2)
CAP_SIDE = 22.2

ROW = 200
CHAIN_PITCH = 100
CHAIN_COLUMN = 160
CHAIN_ROWS = 20


def body_width(width):
    return width - 0.001 - 0.0672 * max(0.69 - width, 0)


def head(width):
    return HEAD_SHEET / (body_width(width) + 0.1558)


def resistance(width, length):
    return head(width) + BODY_SHEET * (length + 0.247) / body_width(width)


def length_for(width, ohms):
    return (ohms - head(width)) * body_width(width) / BODY_SHEET - 0.247


def fraction(code):
    return 1 / (3.093 - 0.006 * code)


# string sizing
span = fraction(CODES - 1) - fraction(0)
unit_length = round(length_for(UNIT_WIDTH, (1 - span) * STRING_TARGET / (BOTTOM_UNITS + TOP_UNITS)), 2)
unit = resistance(UNIT_WIDTH, unit_length)
string_total = (BOTTOM_UNITS + TOP_UNITS) * unit / (1 - span)
step_ohms = [string_total * (fraction(code + 1) - fraction(code)) for code in range(CODES - 1)]
step_lengths = [round(length_for(STEP_WIDTH, ohms), 2) for ohms in step_ohms]


def hysteresis_ohms(code=16, rise=HYSTERESIS_V, switch=SWITCH_ON_OHMS):
    """R_h that lifts the rising threshold of a code by rise over the falling one, with the switch across it."""
    total = string_total
    below = BOTTOM_UNITS * unit + sum(step_ohms[:code])
    target = total / below + rise
    shorted = (target * below - total) / (target - 1)
    return 0.5 * (shorted + math.sqrt(shorted ** 2 + 4 * shorted * switch))


# hysteresis segment and its filler: together two string units, so the falling ratios stay as they were
hysteresis_length = round(length_for(UNIT_WIDTH, hysteresis_ohms() / 2), 2)
hysteresis_segment = resistance(UNIT_WIDTH, hysteresis_length)
fill_length = round(length_for(STEP_WIDTH, 2 * unit - 2 * hysteresis_segment), 2)


class Schematic(Sheet):
    text_size = 0.25

    def __init__(self):
        super().__init__()
        self.devices = []

    def mos(self, model, name, x, y, size, drain, gate, source, body, copies=1):
        self.devices.append(("mos", name, model, size["W"], size["L"], size.get("nf", 1), copies,
                             drain, gate, source, body))
        self.transistor(model, name, x, y, size, drain, gate, source, copies)
        self.wire(x + 20, y, x + 60, y)
        self.label(x + 60, y, body)

    def resistor(self, name, x, y, width, length, ends, rotation=0):
        model = f"res_high_po_{str(width).replace('.', 'p')}"
        self.devices.append(("res", name, model, width, length, 1, 1, *ends, "vss"))
        self.place(f"sky130_fd_pr/{model}.sym", x, y,
                   f"name={name}\nL={length}\nmodel={model}\nspiceprefix=X\nmult=1", rotation=rotation)

    def chain(self, prefix, count, x, y, first, last):
        """Identical units in serpentine columns, wired pin to pin, bodies strung to vss."""
        for index in range(count):
            column, place = divmod(index, CHAIN_ROWS)
            down = column % 2 == 0
            slot = place if down else CHAIN_ROWS - 1 - place
            cx = x + column * CHAIN_COLUMN
            cy = y + 40 + slot * CHAIN_PITCH
            ends = (first if index == 0 else f"{prefix}_{index}", last if index == count - 1 else f"{prefix}_{index + 1}")
            self.resistor(f"R{prefix}{index + 1}", cx, cy, UNIT_WIDTH, unit_length, ends, rotation=0 if down else 2)
            body_x = cx - 20 if down else cx + 20
            if place == 0:
                self.label(body_x, cy, "vss", right=not down)
            else:
                self.wire(body_x, cy, body_x, cy - CHAIN_PITCH if down else cy + CHAIN_PITCH)
            start_y, end_y = (cy - 30, cy + 30) if down else (cy + 30, cy - 30)
            if index == 0:
                self.label(cx, start_y, first, right=False)
            if index == count - 1:
                self.label(cx, end_y, last, right=False)
            elif place == CHAIN_ROWS - 1:
                self.wire(cx, end_y, cx + CHAIN_COLUMN, end_y)
            else:
                self.wire(cx, end_y, cx, end_y + (CHAIN_PITCH - 60 if down else 60 - CHAIN_PITCH))


def loads(sheet, x, y, net, cap):
    sheet.devices.append(("cap", cap, "cap_mim_m3_1", CAP_SIDE, CAP_SIDE, 1, 1, net, "vss"))
    sheet.place("sky130_fd_pr/cap_mim_m3_1.sym", x, y,
                f"name={cap} model=cap_mim_m3_1 W={CAP_SIDE} L={CAP_SIDE} MF=1 spiceprefix=X")
    sheet.label(x, y - 30, net)
    sheet.label(x, y + 30, "vss")
    sheet.text("1 pf spreads the comparator kick, 90 ns with the string", x + 30, y + 40, 0.2)


def build():
    """The schematic's text and its device table: kind, name, model, w, l, nf, m, then the nets in netlist order."""
    sheet = Schematic()
    sheet.text("generated by make_divider.py, edit the script and run it again", 0, -260, 0.4)

    # ports
    ports = [("iopin", "vrail"), ("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vref")]
    ports += [("ipin", f"code{bit}") for bit in range(5)] + [("ipin", "flag"), ("ipin", "trim_run")]
    ports += [("opin", "tap"), ("opin", "ref")]
    for number, (kind, net) in enumerate(ports):
        sheet.place(f"devices/{kind}.sym", 0, number * 40, f"name=p{number + 1} lab={net}")

    # input buffers
    sheet.text("code buffers, static, long l against ff hot leakage", 300, -60)
    for bit in range(5):
        y = 60 + bit * ROW
        sheet.mos("pfet_01v8", f"Mbuffer_p{bit}a", 300, y - 40, LOGIC_P, f"bit{bit}_b", f"code{bit}", "vdd", "vdd")
        sheet.mos("nfet_01v8", f"Mbuffer_n{bit}a", 300, y + 40, LOGIC_N, f"bit{bit}_b", f"code{bit}", "vss", "vss")
        sheet.mos("pfet_01v8", f"Mbuffer_p{bit}b", 520, y - 40, LOGIC_P, f"bit{bit}", f"bit{bit}_b", "vdd", "vdd")
        sheet.mos("nfet_01v8", f"Mbuffer_n{bit}b", 520, y + 40, LOGIC_N, f"bit{bit}", f"bit{bit}_b", "vss", "vss")

    # predecode, bits 1:0 and 4:2
    def literal(bit, value):
        return f"bit{bit}" if value else f"bit{bit}_b"

    sheet.text("predecode nand gates, sized as the buffers", 800, -60)
    groups = [(f"low{index}_b", [literal(1, index >> 1 & 1), literal(0, index & 1)]) for index in range(4)]
    groups += [(f"high{index}_b", [literal(4, index >> 2 & 1), literal(3, index >> 1 & 1), literal(2, index & 1)])
               for index in range(8)]
    for row, (output, inputs) in enumerate(groups):
        y = 60 + row * ROW
        stem = output[:-2]
        below = output
        for position, net in enumerate(inputs):
            x = 800 + position * 220
            sheet.mos("pfet_01v8", f"Mpre_p_{stem}_{position}", x, y - 40, LOGIC_P, output, net, "vdd", "vdd")
            under = "vss" if position == len(inputs) - 1 else f"{stem}_stack{position}"
            sheet.mos("nfet_01v8", f"Mpre_n_{stem}_{position}", x, y + 40, LOGIC_N, below, net, under, "vss")
            below = under

    # select lines and mux gates, one row a code, code 31 on top
    sheet.text("select nor and inverter, sized as the buffers", 1500, -60)
    sheet.text(f"mux gates {MUX_N['W']}/{MUX_N['L']} n and {MUX_P['W']}/{MUX_P['L']} p lvt: "
               "under 5k at 0.95 to 1.05 V, ss, 1.62 V, -40 C", 2060, -100)
    sheet.text("n-well on tap so the lvt pmos has no body effect", 2060, -60)
    for code in range(CODES):
        y = 60 + (CODES - 1 - code) * ROW
        low, high = f"low{code % 4}_b", f"high{code // 4}_b"
        select, select_b, middle = f"select{code}", f"select{code}_b", f"select{code}_stack"
        sheet.mos("pfet_01v8", f"Mselect_p{code}a", 1500, y - 40, LOGIC_P, middle, low, "vdd", "vdd")
        sheet.mos("pfet_01v8", f"Mselect_p{code}b", 1720, y - 40, LOGIC_P, select, high, middle, "vdd")
        sheet.mos("nfet_01v8", f"Mselect_n{code}a", 1500, y + 40, LOGIC_N, select, low, "vss", "vss")
        sheet.mos("nfet_01v8", f"Mselect_n{code}b", 1720, y + 40, LOGIC_N, select, high, "vss", "vss")
        sheet.mos("pfet_01v8", f"Mselect_p{code}c", 1940, y - 40, LOGIC_P, select_b, select, "vdd", "vdd")
        sheet.mos("nfet_01v8", f"Mselect_n{code}c", 1940, y + 40, LOGIC_N, select_b, select, "vss", "vss")
        sheet.text(f"code {code}", 2100, y - 70, 0.2)
        sheet.mos("nfet_01v8_lvt", f"Mmux_n{code}", 2220, y, MUX_N, f"node{code}", select, "tap", "vss")
        sheet.mos("pfet_01v8_lvt", f"Mmux_p{code}", 2460, y, MUX_P, f"node{code}", select_b, "tap", "tap")

    # trim steps between the mux nodes
    step_x = 2860
    sheet.text(f"trim steps {STEP_WIDTH} wide, each 6 mV at the rail,", step_x - 60, -100)
    sheet.text(f"head near {head(STEP_WIDTH) / (sum(step_ohms) / len(step_ohms)):.0%} of a step", step_x - 60, -60)
    for code in range(CODES - 1):
        y = 60 + (CODES - 1 - code) * ROW - ROW // 2
        sheet.resistor(f"Rstep{code}", step_x, y, STEP_WIDTH, step_lengths[code], (f"node{code + 1}", f"node{code}"))
        sheet.label(step_x, y - 30, f"node{code + 1}")
        sheet.label(step_x, y + 30, f"node{code}")
        sheet.label(step_x - 20, y, "vss", right=False)
        sheet.text("6 mV", step_x - 90, y - 30, 0.2)

    # top and bottom of the string
    chain_x = 3200
    share = head(UNIT_WIDTH) / unit
    sheet.text(f"top, {TOP_UNITS} units {UNIT_WIDTH} x {unit_length}: head share {share:.0%}, as in the trim steps,", chain_x, -100)
    sheet.text(f"so the ratio holds over temperature, {string_total / 1e3:.0f}k string for 8.3 uA", chain_x, -60)
    sheet.chain("top", TOP_UNITS, chain_x, 0, "vrail", f"node{CODES - 1}")
    bottom_y = 60 + CODES * ROW - 2 * CHAIN_ROWS * CHAIN_PITCH
    sheet.text(f"bottom, {BOTTOM_UNITS - 2} units of the same size, then two units' worth of filler and R_h", chain_x, bottom_y - 60)
    sheet.chain("bottom", BOTTOM_UNITS - 2, chain_x, bottom_y, "node0", "fill")

    # hysteresis segment at the foot of the string
    foot_x = chain_x + 5 * CHAIN_COLUMN
    foot_y = bottom_y + 40
    rh = 2 * hysteresis_segment
    sheet.text(f"filler {STEP_WIDTH} wide, {2 * unit - rh:.0f} ohm: with R_h it makes two string units,", foot_x, foot_y - 100)
    sheet.text("so the falling threshold and its trim are as without hysteresis", foot_x, foot_y - 70)
    sheet.resistor("Rfill", foot_x, foot_y, STEP_WIDTH, fill_length, ("fill", "foot"))
    sheet.label(foot_x, foot_y - 30, "fill")
    sheet.label(foot_x, foot_y + 30, "foot")
    sheet.label(foot_x - 20, foot_y, "vss", right=False)
    sheet.text(f"R_h {rh / 1e3:.2f}k in two unit-width segments, head share near the units':", foot_x, foot_y + 110)
    sheet.text(f"{1e3 * HYSTERESIS_V:.0f} mV between the thresholds at code 16, with the switch's {SWITCH_ON_OHMS:.0f} ohm at tt", foot_x, foot_y + 140)
    for index, (top, bottom) in enumerate([("foot", "foot_middle"), ("foot_middle", "vss")]):
        y = foot_y + 220 + index * 100
        sheet.resistor(f"Rhyst{index + 1}", foot_x, y, UNIT_WIDTH, hysteresis_length, (top, bottom))
        sheet.label(foot_x, y - 30, top)
        sheet.label(foot_x, y + 30, bottom)
        sheet.label(foot_x - 20, y, "vss", right=False)
    switch_x = foot_x + 300
    sheet.text(f"S_h {SWITCH['W']}/{SWITCH['L']} in {SWITCH['nf']} fingers: 2.4 % of R_h at ss, -40 C, 1.62 V,", switch_x, foot_y + 110)
    sheet.text("3.7 % at ff, 125 C with low resistors, where h moves by 1 %; leakage 60 pA there", switch_x, foot_y + 140)
    sheet.mos("nfet_01v8", "Mhyst", switch_x, foot_y + 270, SWITCH, "foot", "hyst", "vss", "vss")

    # hyst = flag and not trim_run, off in the search so every vote is a fresh decision
    gate_x = switch_x + 300
    gate_y = foot_y + 270
    sheet.text("hyst = flag and not trim_run, sized as the buffers", gate_x, foot_y + 110)
    sheet.mos("pfet_01v8", "Mhyst_inverter_p", gate_x, gate_y - 40, LOGIC_P, "flag_b", "flag", "vdd", "vdd")
    sheet.mos("nfet_01v8", "Mhyst_inverter_n", gate_x, gate_y + 40, LOGIC_N, "flag_b", "flag", "vss", "vss")
    sheet.mos("pfet_01v8", "Mhyst_nor_pa", gate_x + 220, gate_y - 40, LOGIC_P, "hyst_stack", "trim_run", "vdd", "vdd")
    sheet.mos("pfet_01v8", "Mhyst_nor_pb", gate_x + 440, gate_y - 40, LOGIC_P, "hyst", "flag_b", "hyst_stack", "vdd")
    sheet.mos("nfet_01v8", "Mhyst_nor_na", gate_x + 220, gate_y + 40, LOGIC_N, "hyst", "trim_run", "vss", "vss")
    sheet.mos("nfet_01v8", "Mhyst_nor_nb", gate_x + 440, gate_y + 40, LOGIC_N, "hyst", "flag_b", "vss", "vss")

    # tap load and n-well
    out_y = 60 + CODES * ROW + 200
    loads(sheet, 2220, out_y, "tap", "Ctap")
    sheet.text("route tap and ref side by side so both wire loads stay equal", 2200, out_y + 90, 0.2)

    # twin network for the reference
    twin_y = out_y + 200
    sheet.text(f"twin of the code 16 path: {TWIN_UNITS} string units, "
               f"{TWIN_UNITS * unit / 1e3:.1f}k against the tap's thevenin resistance", chain_x, twin_y - 60)
    sheet.chain("twin", TWIN_UNITS, chain_x, twin_y, "vref", "twin")
    twin_gate_y = twin_y + 100
    sheet.text("always-on copy of one mux gate", 2200, twin_gate_y - 80)
    sheet.mos("nfet_01v8_lvt", "Mtwin_n", 2220, twin_gate_y, MUX_N, "twin", "vdd", "ref", "vss")
    sheet.mos("pfet_01v8_lvt", "Mtwin_p", 2460, twin_gate_y, MUX_P, "twin", "vss", "ref", "ref")
    dummy_y = twin_gate_y + 200
    sheet.text(f"{CODES - 1} off gates in one instance: the tap's junction, overlap and well load", 2200, dummy_y - 80)
    sheet.text("and its off-gate leakage, repeated on ref. no mismatch needed, so mult is used", 2200, dummy_y - 55)
    sheet.mos("nfet_01v8_lvt", "Mdummy_n", 2220, dummy_y, MUX_N, "twin", "vss", "ref", "vss", copies=CODES - 1)
    sheet.mos("pfet_01v8_lvt", "Mdummy_p", 2460, dummy_y, MUX_P, "twin", "vdd", "ref", "ref", copies=CODES - 1)
    loads(sheet, 2220, dummy_y + 200, "ref", "Cref")

    head_lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(head_lines + sheet.lines) + "\n", sheet.devices


if __name__ == "__main__":
    text, devices = build()
    if sys.argv[1:] == ["--table"]:
        print("\n".join(" ".join(str(field) for field in device) for device in devices))
    else:
        folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
        (folder / "divider.sch").write_text(text)
