#!/usr/bin/env python3
"""Writes xschem/out_latch.sch and out_latch.sym: detectors, set-reset latch, flag driver and core check."""

import sys
from pathlib import Path

PORTS = [("iopin", "vdd", "inout"), ("iopin", "vss", "inout"), ("ipin", "outp", "in"), ("ipin", "outn", "in"),
         ("ipin", "vref", "in"), ("iopin", "bias", "inout"), ("opin", "flag", "out")]

LOGIC_N = dict(W=0.84, L=0.15)
LOGIC_P = dict(W=0.84, L=0.15)
SMALL_N = dict(W=0.42, L=0.15)

CHECK_UNIT = 70
TOP_UNITS = 9
BOTTOM_UNITS = 20
CHAIN_ROWS = 10
CHAIN_PITCH = 80


class Schematic:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, x1, y1, x2, y2):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def place(self, symbol, x, y, attributes, rotation=0, flip=0):
        self.lines.append(f"C {{{symbol}}} {x} {y} {rotation} {flip} {{{attributes}}}")

    def label(self, x, y, net, right=True):
        self.labels += 1
        self.place("devices/lab_pin.sym", x, y, f"name=l{self.labels} sig_type=std_logic lab={net}", flip=int(right))

    def mos(self, model, name, x, y, size, drain, gate, source, note=None):
        width, length = size["W"], size["L"]
        self.place(f"sky130_fd_pr/{model}.sym", x, y, "\n".join([
            f"name={name}", f"L={length}", f"W={width}", "nf=1", "mult=1",
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"", "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"", "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
            "nrd=\"'0.29 / W'\"", "nrs=\"'0.29 / W'\"", "sa=0 sb=0 sd=0",
            f"model={model}", "spiceprefix=X"]))
        nmos = model.startswith("nfet")
        top, bottom = (drain, source) if nmos else (source, drain)
        self.label(x - 20, y, gate, right=False)
        self.label(x + 20, y - 30, top)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, "vss" if nmos else "vdd")
        if note:
            self.text(note, x + 110, y - 8)

    def resistor(self, name, x, y, length, rotation=0):
        self.place("sky130_fd_pr/res_high_po_0p35.sym", x, y,
                   f"name={name}\nL={length}\nmodel=res_high_po_0p35\nspiceprefix=X\nmult=1", rotation=rotation)

    def mim(self, name, x, y, side, top, bottom, note):
        self.place("sky130_fd_pr/cap_mim_m3_1.sym", x, y,
                   f"name={name} model=cap_mim_m3_1 W={side} L={side} MF=1 spiceprefix=X")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.text(note, x + 110, y - 8)

    def wire_load(self, name, x, y, net, value):
        self.place("devices/capa.sym", x, y, f"name={name}\nm=1\nvalue={value}\nfootprint=1206\ndevice=\"ceramic capacitor\"")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")
        self.text("wire load estimate", x + 90, y - 8)

    def inverter(self, stem, x, y, output, input_net, size_n, size_p, model_n="nfet_01v8", model_p="pfet_01v8",
                 note_n=None, note_p=None):
        self.mos(model_p, f"M{stem}_p", x, y - 40, size_p, output, input_net, "vdd", note_p)
        self.mos(model_n, f"M{stem}_n", x, y + 40, size_n, output, input_net, "vss", note_n)

    def nand(self, stem, x, y, output, inputs, size_n, sizes_p, models_p=None, notes=None):
        """Parallel pmos on a row, series nmos below, first input next to the output."""
        sizes_p = sizes_p if isinstance(sizes_p, list) else [sizes_p] * len(inputs)
        models_p = models_p or ["pfet_01v8"] * len(inputs)
        notes = notes or {}
        below = output
        for position, net in enumerate(inputs):
            column = x + position * 300
            self.mos(models_p[position], f"M{stem}_p{position + 1}", column, y - 40, sizes_p[position],
                     output, net, "vdd", notes.get(("p", position)))
            under = "vss" if position == len(inputs) - 1 else f"{stem}_stack{position + 1}"
            self.mos("nfet_01v8", f"M{stem}_n{position + 1}", column, y + 120 + position * 80, size_n,
                     below, net, under, notes.get(("n", position)))
            below = under

    def chain(self, prefix, count, x, y, first, last):
        """Equal units in columns of CHAIN_ROWS, wired pin to pin, bodies on vss."""
        for index in range(count):
            column, place = divmod(index, CHAIN_ROWS)
            down = column % 2 == 0
            slot = place if down else CHAIN_ROWS - 1 - place
            cx = x + column * 120
            cy = y + slot * CHAIN_PITCH
            self.resistor(f"R{prefix}{index + 1}", cx, cy, CHECK_UNIT, rotation=0 if down else 2)
            self.label(cx - 20 if down else cx + 20, cy, "vss", right=not down)
            start_y, end_y = (cy - 30, cy + 30) if down else (cy + 30, cy - 30)
            if index == 0:
                self.label(cx, start_y, first, right=False)
            if index == count - 1:
                self.label(cx, end_y, last, right=False)
            elif place == CHAIN_ROWS - 1:
                self.wire(cx, end_y, cx + 120, end_y)
            else:
                self.wire(cx, end_y, cx, end_y + (20 if down else -20))


def build_schematic():
    sheet = Schematic()
    sheet.text("generated by make_out_latch.py, edit the script and run it again", 0, -300, 0.4)

    # ports
    for number, (kind, net, _) in enumerate(PORTS):
        sheet.place(f"devices/{kind}.sym", 0, number * 40, f"name=p{number + 1} lab={net}")

    # detectors
    sheet.text("full-swing detectors: low_x is high only once outx is under about vdd/3", 300, -200, 0.3)
    detector_n = dict(W=1.5, L=0.15)
    detector_p = dict(W=0.42, L=1)
    for row, side in enumerate(["p", "n"]):
        y = row * 360
        sheet.inverter(f"detect_{side}", 300, y, f"low_{side}", f"out{side}", detector_n, detector_p,
                       model_n="nfet_01v8_lvt",
                       note_n="lvt and strong: trips at 0.49 to 0.56 V, under the 0.7 V dip",
                       note_p="weak and long: skews the trip low, about 3 fF in")
        sheet.inverter(f"restore_{side}", 900, y, f"high_{side}", f"low_{side}", SMALL_N, LOGIC_P,
                       note_n="min size", note_p="min size")

    # set and clear need one output low with the other high
    sheet.text("set: outp low, outn high. clear: outn low, outp high, blocked by hold", 1500, -200, 0.3)
    sheet.nand("set", 1500, 0, "set_b", ["low_p", "high_n"], LOGIC_N, LOGIC_P,
               notes={("p", 0): "min size", ("n", 0): "min size"})
    sheet.nand("clear", 1500, 360, "clear_b", ["low_n", "high_p", "hold_b"], LOGIC_N, LOGIC_P,
               notes={("p", 0): "min size", ("n", 0): "min size"})

    # nand set-reset latch, forced set by hold
    sheet.text("latch: state is the flag, hold forces it set", 2600, -200, 0.3)
    sheet.nand("state", 2600, 0, "state", ["set_b", "state_b", "hold_b"], LOGIC_N, LOGIC_P,
               notes={("p", 0): "min size", ("n", 0): "min size"})
    sheet.nand("state_b", 2600, 360, "state_b", ["clear_b", "state"], LOGIC_N, LOGIC_P,
               notes={("p", 0): "min size", ("n", 0): "min size"})

    # flag driver
    sheet.text("flag driver: high while state is set or hold is on", 3700, -200, 0.3)
    flag_n = dict(W=2, L=0.15)
    sheet.nand("flag", 3700, 0, "flag", ["state_b", "hold_b"], flag_n, [dict(W=2, L=0.15), dict(W=2, L=0.5)],
               models_p=["pfet_01v8", "pfet_01v8_lvt"],
               notes={("p", 0): "2 um: 20 fF pin edges in 0.4 ns",
                      ("p", 1): "lvt: flag above vdd/2 from 0.55 V of core, ss, -40 C",
                      ("n", 0): "2 um: 20 fF pin edges in 0.4 ns"})

    # core check divider
    check_y = 1000
    sheet.text("core check: tap = 20/29 of vdd in hold, 20/28 once released, against vref", 300, check_y - 200, 0.3)
    sheet.text(f"{TOP_UNITS + BOTTOM_UNITS} equal units of {CHECK_UNIT} um, about 2 Mohm: "
               "0.9 uA at 1.8 V, ratio set by unit count", 300, check_y - 150)
    sheet.text("release 29/20 x 1.000 V = 1.45 V, engage 28/20 x 1.000 V = 1.40 V", 300, check_y - 110)
    sheet.chain("check_top", 1, 300, check_y, "vdd", "shunt")
    sheet.chain("check_upper", TOP_UNITS - 1, 420, check_y, "shunt", "tap")
    sheet.chain("check_lower", BOTTOM_UNITS, 300, check_y + 900, "tap", "vss")
    sheet.text(f"{BOTTOM_UNITS} units below the tap, {TOP_UNITS} above, separate instances so each", 560, check_y + 900)
    sheet.text("draws its own mismatch", 560, check_y + 940)
    sheet.mos("pfet_01v8", "Mhysteresis", 700, check_y, dict(W=4, L=0.15), "shunt", "hold", "vdd",
              "shorts the top unit once released: 50 mV of hysteresis, 1.5k on")

    # core check comparator, first stage
    pair_x, pair_y = 1200, check_y + 200
    pair = dict(W=4, L=1)
    load = dict(W=2, L=2)
    sheet.text("static comparator: 5-transistor first stage with its tail on the bias pin", pair_x, check_y - 200, 0.3)
    sheet.mos("pfet_01v8_lvt", "Mload_ref", pair_x, pair_y, load, "drain_ref", "drain_ref", "vdd",
              "lvt, long: 0.25 V left for the pair at 1.42 V, ss, -40 C")
    sheet.mos("pfet_01v8_lvt", "Mload_tap", pair_x + 600, pair_y, load, "drain_tap", "drain_ref", "vdd",
              "mirror of the ref side")
    sheet.mos("nfet_01v8_lvt", "Mpair_ref", pair_x, pair_y + 200, pair, "drain_ref", "vref", "bias",
              "lvt, 4 um2: bias node at 0.41 V at 1.42 V, ss, -40 C")
    sheet.mos("nfet_01v8_lvt", "Mpair_tap", pair_x + 600, pair_y + 200, pair, "drain_tap", "tap", "bias",
              "matched to the ref side")
    sheet.mos("pfet_01v8_lvt", "Mdefault_tap", pair_x + 600, pair_y - 200, dict(W=0.42, L=1), "drain_tap", "vdd", "vdd",
              "off-state leakage: drain_tap rises with no bias current")

    # second stage and hold buffers
    stage_x = 2600
    sheet.text("second stage: ready rises once the tap side wins, sink scaled from the ref side", stage_x, check_y - 200, 0.3)
    sheet.mos("pfet_01v8_lvt", "Mcopy_ref", stage_x, pair_y, dict(W=0.5, L=2), "sink_gate", "drain_ref", "vdd",
              "quarter copy of the ref side current")
    sheet.mos("nfet_01v8", "Msink_diode", stage_x, pair_y + 200, dict(W=1, L=2), "sink_gate", "sink_gate", "vss",
              "long: copies low currents")
    sheet.mos("pfet_01v8", "Mready", stage_x + 600, pair_y, dict(W=2, L=0.35), "ready", "drain_tap", "vdd",
              "l=0.35: little leakage off, still beats the sink at ss, -40 C")
    sheet.mos("nfet_01v8", "Msink", stage_x + 600, pair_y + 200, dict(W=0.5, L=2), "ready", "sink_gate", "vss",
              "half the diode: about 0.1 uA against mready")
    sheet.mos("nfet_01v8_lvt", "Mdefault_ready", stage_x + 600, pair_y + 400, SMALL_N, "ready", "vss", "vss",
              "off-state leakage: ready falls with no bias current")

    # release waits for a precharge, so a decision already under way at release is never taken
    gate_x = stage_x + 1200
    sheet.text("release only while both outputs are high: hold = not(ready and (hold_b or quiet))", gate_x, check_y - 200, 0.3)
    sheet.mos("pfet_01v8", "Mquiet_p1", gate_x, pair_y - 300, LOGIC_P, "quiet_stack", "low_p", "vdd", "min size")
    sheet.mos("pfet_01v8", "Mquiet_p2", gate_x + 300, pair_y - 300, LOGIC_P, "quiet", "low_n", "quiet_stack", "min size")
    sheet.mos("nfet_01v8", "Mquiet_n1", gate_x, pair_y - 140, SMALL_N, "quiet", "low_p", "vss", "min size")
    sheet.mos("nfet_01v8", "Mquiet_n2", gate_x + 300, pair_y - 140, SMALL_N, "quiet", "low_n", "vss", "min size")
    sheet.mos("pfet_01v8", "Mhold_p1", gate_x, pair_y + 60, LOGIC_P, "hold", "ready", "vdd", "min size")
    sheet.mos("pfet_01v8", "Mhold_p2", gate_x + 300, pair_y + 60, LOGIC_P, "hold_stack", "hold_b", "vdd", "min size")
    sheet.mos("pfet_01v8", "Mhold_p3", gate_x + 600, pair_y + 60, LOGIC_P, "hold", "quiet", "hold_stack", "min size")
    sheet.mos("nfet_01v8", "Mhold_n1", gate_x, pair_y + 220, SMALL_N, "hold", "ready", "hold_foot", "min size")
    sheet.mos("nfet_01v8", "Mhold_n2", gate_x + 300, pair_y + 220, SMALL_N, "hold_foot", "hold_b", "vss", "min size")
    sheet.mos("nfet_01v8", "Mhold_n3", gate_x + 600, pair_y + 220, SMALL_N, "hold_foot", "quiet", "vss", "min size")
    sheet.inverter("hold_b", gate_x, pair_y + 480, "hold_b", "hold", LOGIC_N, LOGIC_P,
                   note_n="min size", note_p="min size")

    # start-up defaults and wire loads
    caps_y = check_y + 900
    sheet.text("below about 0.6 V at -40 C the core rises faster than these nodes can conduct, "
               "so each is tied to its hold level", stage_x, caps_y - 120, 0.25)
    sheet.mim("Cready", stage_x, caps_y, 2.5, "ready", "vss", "14 fF: ready stays low")
    sheet.mim("Chold", stage_x + 400, caps_y, 2.5, "vdd", "hold", "14 fF: hold follows vdd")
    sheet.mim("Chold_b", stage_x + 800, caps_y, 2.5, "hold_b", "vss", "14 fF: hold_b stays low")
    loads_y = caps_y + 300
    for index, (net, value) in enumerate([("outp", "2f"), ("outn", "2f"), ("flag", "5f"), ("tap", "2f"),
                                           ("hold_b", "3f")]):
        sheet.wire_load(f"Cw_{net}", stage_x + index * 300, loads_y, net, value)

    head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(head + sheet.lines) + "\n"


def build_symbol():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {type=subcircuit",
             "format=\"@name @pinlist @symname\"", "template=\"name=x1\"", "}", "V {}", "S {}", "E {}"]
    left = [port for port in PORTS if port[1] != "flag"]
    for index, (_, net, direction) in enumerate(left):
        y = -60 + index * 20
        lines.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={net} dir={direction}}}")
    lines.append("B 5 97.5 -2.5 102.5 2.5 {name=flag dir=out}")
    lines.append("P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}")
    for index, (_, net, _) in enumerate(left):
        y = -60 + index * 20
        lines.append(f"L 4 -100 {y} -80 {y} {{}}")
        lines.append(f"T {{{net}}} -75 {y - 6} 0 0 0.2 0.2 {{}}")
    lines.append("L 4 80 0 100 0 {}")
    lines.append("T {flag} 75 -6 0 1 0.2 0.2 {}")
    lines.append("T {@symname} -40 -105 0 0 0.3 0.3 {}")
    lines.append("T {@name} 85 -105 0 0 0.25 0.25 {}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    here = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    (here / "out_latch.sch").write_text(build_schematic())
    (here / "out_latch.sym").write_text(build_symbol())
