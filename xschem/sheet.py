"""Text of an xschem schematic, for the generators beside it."""


class Sheet:
    text_size = 0.2

    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, words, x, y, size=None):
        size = self.text_size if size is None else size
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, x1, y1, x2, y2):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def place(self, symbol, x, y, attributes, rotation=0, flip=0):
        self.lines.append(f"C {{{symbol}}} {x} {y} {rotation} {flip} {{{attributes}}}")

    def label(self, x, y, net, right=True):
        self.labels += 1
        self.place("devices/lab_pin.sym", x, y, f"name=l{self.labels} sig_type=std_logic lab={net}", flip=int(right))

    def transistor(self, model, name, x, y, size, drain, gate, source, copies=1):
        """A kit MOS with the junction areas of the kit's symbol; gate, drain and source labelled."""
        width, length, fingers = size["W"], size["L"], size.get("nf", 1)
        self.place(f"sky130_fd_pr/{model}.sym", x, y, "\n".join([
            f"name={name}", f"L={length}", f"W={width}", f"nf={fingers}", f"mult={copies}",
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"", "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"", "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
            "nrd=\"'0.29 / W'\"", "nrs=\"'0.29 / W'\"", "sa=0 sb=0 sd=0",
            f"model={model}", "spiceprefix=X"]))
        top, bottom = (drain, source) if model.startswith("nfet") else (source, drain)
        self.label(x - 20, y, gate, right=False)
        self.label(x + 20, y - 30, top)
        self.label(x + 20, y + 30, bottom)
