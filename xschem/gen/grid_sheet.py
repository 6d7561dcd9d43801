# ==============================================================================
#  grid_sheet.py            device table on a fixed grid, oscillator cells
# ==============================================================================

from sheet import generated_note

PINS = {
    "nmos": {"G": (-20, 0), "D": (20, -30), "S": (20, 30), "B": (20, 0)},
    "pmos": {"G": (-20, 0), "D": (20, 30), "S": (20, -30), "B": (20, 0)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "cap":  {"c0": (0, -30), "c1": (0, 30)},
}
SYM = {
    "nmos":  "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos":  "sg13g2_pr/sg13_lv_pmos.sym",
    "rppd":  "sg13g2_pr/rppd.sym",
    "cpara": "sg13g2_pr/cap_cpara.sym",
    "cmim":  "sg13g2_pr/cap_cmim.sym",
}


def attributes(kind, inst, props):
    if kind in ("nmos", "pmos"):
        return {"name": inst, "l": props["l"], "w": props["w"], "ng": props.get("ng", 1), "m": 1,
                "model": f"sg13_lv_{kind}", "spiceprefix": "X"}
    if kind == "rppd":
        return {"name": inst, "w": props["w"], "l": props["l"], "model": "rppd", "body": props.get("body", "vss"),
                "spiceprefix": "X", "b": props.get("b", 0), "m": 1}
    if kind == "cpara":
        return {"name": inst, "model": "cparasitic", "C": props["C"], "spiceprefix": "X"}
    if kind == "cmim":
        return {"name": inst, "model": "cap_cmim", "w": props["w"], "l": props["l"], "m": 1, "spiceprefix": "X"}
    raise ValueError(f"{inst}: unknown device kind {kind}")


def schematic(name, title, ports, devices, cols=6, dx=260, dy=200):
    """Sheet lines for (kind, instance, sizes, nets, note) rows, cols per row."""
    out = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    rule = "=" * 78
    out.append("T {" + rule + "\n " + f"{name + '.sch':<26}{title}" + "\n" + rule + "} -420 -560 0 0 0.3 0.3 {font=monospace}")
    out.append(generated_note(name, -420, -490))

    # ports, in subcircuit order
    for i, (kind, lab) in enumerate(ports):
        y = -400 + 40 * i
        sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[kind]
        out.append(f"C {{{sym}}} -380 {y} 0 0 {{name=p{i + 1} lab={lab}}}")

    # devices, labels on their pins, notes
    lab_count = 0
    for i, (kind, inst, props, nets, note) in enumerate(devices):
        x = -100 + (i % cols) * dx
        y = -360 + (i // cols) * dy
        p = attributes(kind, inst, props)
        pins = PINS["cap" if kind in ("cpara", "cmim") else kind]
        pstr = " ".join(f"{k}={v}" if " " not in str(v) else f'{k}="{v}"' for k, v in p.items())
        out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{pstr}}}")
        for pin, net in nets.items():
            px, py = pins[pin]
            lab_count += 1
            out.append(f"C {{lab_pin.sym}} {x + px} {y + py} {'0 0' if px <= 0 else '2 0'} {{name=l{lab_count} lab={net}}}")
        out.append(f"T {{{note}}} {x + 40} {y + 45} 0 0 0.18 0.18 {{}}")
    return out
