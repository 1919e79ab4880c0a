"""Text of an xschem sheet, for the scripts that type out design/cdac.sch and design/drivers.sch."""

HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# the kit's junction areas and perimeters for a single diffusion of 0.29 um
JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


def units(bit):
    """Unit capacitors of a bottom-plate group: bit 10 is the one-unit dummy."""
    return 1 if bit == 10 else 2 ** bit


class Sheet:
    def __init__(self):
        self.lines = list(HEADER)
        self.label_count = 0

    def label(self, x, y, net, flip=1):
        self.label_count += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label_count} lab={net}}}")

    def note(self, x, y, text, size=0.2):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def mos(self, kind, name, x, y, w, nf, d, g, s, b, model, length, note=None):
        """A kit transistor with drain, gate, source and bulk labelled; an optional note beside it."""
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length:g} W={w:g} "
                          f"nf={nf} mult=1\n{JUNCTIONS} model={model} spiceprefix=X}}")
        top, bottom = (d, s) if kind == "n" else (s, d)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, g, 0)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, b)
        if note:
            self.note(x + 60, y - 10, note)

    def text(self):
        return "\n".join(self.lines)
