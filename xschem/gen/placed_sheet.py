# ==============================================================================
#  placed_sheet.py          devices at given points, pins from kit symbols
# ==============================================================================

import os
import re

from sheet import generated_note

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/xschem"
_pins = {}


def pins(sym):
    """Pin centres of a kit symbol, read from its pin boxes."""
    if sym in _pins:
        return _pins[sym]
    out = {}
    with open(f"{KIT}/{sym}") as file:
        for line in file:
            m = re.match(r"B 5 ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) \{name=(\w+)", line)
            if m:
                x = (float(m.group(1)) + float(m.group(3))) / 2
                y = (float(m.group(2)) + float(m.group(4))) / 2
                out[m.group(5)] = (x, y)
    _pins[sym] = out
    return out


def fmt(v):
    return str(int(v)) if float(v).is_integer() else f"{v:g}"


class Sheet:
    def __init__(self, cell, title):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        rule = "=" * 78
        self.lines.append(f"T {{{rule}\n {cell + '.sch':<26}{title}\n{rule}}} -40 -400 0 0 0.3 0.3 {{font=monospace}}")
        self.lines.append(generated_note(cell, -40, -345))
        self.labels = 0

    def section(self, text, x, y):
        rule = "-" * 40
        self.lines.append(f"T {{{rule}\n {text}\n{rule}}} {fmt(x)} {fmt(y)} 0 0 0.25 0.25 {{font=monospace}}")

    def port(self, kind, name, x, y, index):
        sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[kind]
        self.lines.append(f"C {{{sym}}} {fmt(x)} {fmt(y)} 0 0 {{name=p{index} lab={name}}}")

    def label(self, x, y, net, right):
        self.labels += 1
        rot = 2 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {fmt(x)} {fmt(y)} {rot} 0 {{name=l{self.labels} lab={net}}}")

    def device(self, sym, x, y, attrs, nets, note=None, note_dx=0, note_dy=60):
        self.lines.append(f"C {{{sym}}} {fmt(x)} {fmt(y)} 0 0 {{{attrs}}}")
        p = pins(sym)
        for pin, net in nets.items():
            px, py = p[pin]
            self.label(x + px, y + py, net, px > 0)
        missing = set(p) - set(nets)
        if missing:
            raise SystemExit(f"{attrs}: unconnected {missing}")
        if note:
            self.lines.append(f"T {{{note}}} {fmt(x + note_dx)} {fmt(y + note_dy)} 0 0 0.16 0.16 {{}}")


def mos(sheet, kind, name, x, y, w, l, ng, d, g, s, b, note):
    sym = f"sg13g2_pr/sg13_lv_{kind}mos.sym"
    attrs = f"name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_{kind}mos spiceprefix=X"
    sheet.device(sym, x, y, attrs, {"D": d, "G": g, "S": s, "B": b}, note, -60, 50)


def cell(sheet, cell_name, name, x, y, nets, note):
    sym = f"sg13g2_stdcells/sg13g2_{cell_name}.sym"
    attrs = f"name={name} VDD=vdd VSS=vss prefix=sg13g2_"
    sheet.device(sym, x, y, attrs, nets, note, -80, 50)
