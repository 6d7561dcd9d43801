# ==============================================================================
#  spora_tspc23.py          TSPC 2/3 prescaler cell device table
# ==============================================================================

from sheet import generated_note, output_path, write

CELL = "spora_tspc23"
NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
CPARA = "sg13g2_pr/cap_cpara.sym"

# name, type, gate, drain, source, w, l, x, y, note, ng
DEVICES = []
CAPS = []
TITLES = []


def dev(name, kind, g, d, s, w, l, x, y, note, ng=1):
    DEVICES.append((name, kind, g, d, s, w, l, x, y, note, ng))


def build():
    out = []
    label_count = 0

    def lab(x, y, net, rot):
        nonlocal label_count
        label_count += 1
        out.append("C {lab_pin.sym} %d %d %d 0 {name=l%d sig_type=std_logic lab=%s}" % (x, y, rot, label_count, net))

    out.append("v {xschem version=3.4.6 file_version=1.2}")
    out.append("G {}")
    out.append("K {}")
    out.append("V {}")
    out.append("S {}")
    out.append("E {}")
    rule = "=" * 62
    out.append("T {%s\n spora_tspc23.sch          TSPC 2/3 prescaler cell\n%s} -120 -1560 0 0 0.4 0.4 {font=monospace}" % (rule, rule))
    out.append(generated_note(CELL, -120, -1480))
    for text, x, y in TITLES:
        dash = "-" * 62
        out.append("T {%s\n %s\n%s} %d %d 0 0 0.3 0.3 {font=monospace}" % (dash, text, dash, x, y))

    # ports, in subcircuit order
    ports = [("ipin.sym", "clk"), ("ipin.sym", "p"), ("ipin.sym", "mod_in"),
             ("opin.sym", "mod_out"), ("opin.sym", "out"),
             ("iopin.sym", "vdd"), ("iopin.sym", "vss")]
    for i, (sym, net) in enumerate(ports):
        x, y = -100, -1040 + 40 * i
        out.append("C {%s} %d %d 0 0 {name=p%d lab=%s}" % (sym, x, y, i + 1, net))
        out.append("N %d %d %d %d {lab=%s}" % (x, y, x + 60, y, net))
        lab(x + 60, y, net, 2)

    # transistors
    for name, kind, g, d, s, w, l, x, y, note, ng in DEVICES:
        sym = NMOS if kind == "n" else PMOS
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        out.append("C {%s} %d %d 0 0 {name=%s\nl=%s\nw=%s\nng=%d\nm=1\nmodel=%s\nspiceprefix=X\n}" % (sym, x, y, name, l, w, ng, model))
        bulk = "vss" if kind == "n" else "vdd"
        top, bottom = (d, s) if kind == "n" else (s, d)
        lab(x - 20, y, g, 0)
        lab(x + 20, y - 30, top, 2)
        lab(x + 20, y + 30, bottom, 2)
        lab(x + 20, y, bulk, 2)
        out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x + 80, y - 12))

    # wire loads
    for name, net, value, x, y, note in CAPS:
        out.append("C {%s} %d %d 0 0 {name=%s model=cparasitic C=%s spiceprefix=X}" % (CPARA, x, y, name, value))
        lab(x, y - 30, net, 2)
        lab(x, y + 30, "vss", 2)
        out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x + 60, y - 12))
    return out


COLUMN = [300, 900, 1500, 2100]
ROW = 130
L = "0.13u"
LK = "0.5u"

# state flop: out' = not(out or (p and mod_out))
TITLES.append(("state flop, divides by 2 or 3", 200, -1320))
y0 = -1100
x = COLUMN[0]
dev("M1",  "p", "clk",      "state_p1", "vdd",      "0.6u", L, x, y0 + 0 * ROW, "0.6/0.13 clock PMOS, stage 1 rises within half a 750 MHz cycle at ss")
dev("M2",  "p", "state_b",  "state_s1", "state_p1", "0.6u", L, x, y0 + 1 * ROW, "0.6/0.13 toggle path, matches M1")
dev("M3",  "p", "p_b",      "state_p2", "state_p1", "0.6u", L, x, y0 + 2 * ROW, "0.6/0.13 swallow path, matches M1")
dev("M4",  "p", "mod_b",    "state_s1", "state_p2", "0.6u", L, x, y0 + 3 * ROW, "0.6/0.13 swallow path, matches M1")
dev("M5",  "n", "state_b",  "state_s1", "state_n1", "0.5u", L, x, y0 + 4 * ROW, "0.5/0.13 three-high stack, falls within half a cycle at ss")
dev("M6",  "n", "p_b",      "state_n1", "state_n2", "0.5u", L, x, y0 + 5 * ROW, "0.5/0.13 as M5")
dev("M7",  "n", "mod_b",    "state_n1", "state_n2", "0.5u", L, x, y0 + 6 * ROW, "0.5/0.13 as M5")
dev("M8",  "n", "state_s2", "state_n2", "vss",      "0.5u", L, x, y0 + 7 * ROW, "0.5/0.13 as M5, stage 1 cannot fall once stage 2 has evaluated")
x = COLUMN[1]
dev("M9",  "p", "clk",      "state_s2", "vdd",      "0.5u", L, x, y0 + 0 * ROW, "0.5/0.13 precharge within half a 750 MHz cycle at ss")
dev("M10", "n", "state_s1", "state_s2", "state_t2", "0.5u", L, x, y0 + 1 * ROW, "0.5/0.13 evaluate, sets clock-to-out")
dev("M11", "n", "clk",      "state_t2", "vss",      "0.5u", L, x, y0 + 2 * ROW, "0.5/0.13 as M10")
dev("M12", "p", "state_s2", "state_b",  "vdd",      "0.6u", L, x, y0 + 3 * ROW, "0.6/0.13 stage 3 rise, overrides M18")
dev("M13", "n", "state_s2", "state_b",  "state_t3", "0.5u", L, x, y0 + 4 * ROW, "0.5/0.13 stage 3 fall, overrides M17")
dev("M14", "n", "clk",      "state_t3", "vss",      "0.5u", L, x, y0 + 5 * ROW, "0.5/0.13 as M13")
x = COLUMN[2]
dev("M15", "n", "state_s2", "state_s1", "state_t2", "0.15u", LK, x, y0 + 0 * ROW, "0.15/0.5 weak keeper, holds stage 1 low against PMOS leakage at 125 C")
dev("M16", "p", "state_b",  "state_s2", "vdd",      "0.15u", LK, x, y0 + 1 * ROW, "0.15/0.5 weak keeper, holds stage 2 high while the clock is high")
dev("M17", "p", "out",      "state_b",  "vdd",      "0.15u", LK, x, y0 + 2 * ROW, "0.15/0.5 weak feedback, holds state_b while the clock is low")
dev("M18", "n", "out",      "state_b",  "vss",      "0.15u", LK, x, y0 + 3 * ROW, "0.15/0.5 as M17")
dev("M19", "p", "state_b",  "out",      "vdd",      "1.2u",  L,  x, y0 + 4 * ROW, "1.2/0.13 drives the next cell's clock and wire")
dev("M20", "n", "state_b",  "out",      "vss",      "0.6u",  L,  x, y0 + 5 * ROW, "0.6/0.13 as M19")
x = COLUMN[3]
dev("M21", "p", "p",        "p_b",      "vdd",      "0.3u",  L,  x, y0 + 0 * ROW, "0.3/0.13 static control, minimum size")
dev("M22", "n", "p",        "p_b",      "vss",      "0.15u", L,  x, y0 + 1 * ROW, "0.15/0.13 as M21")
CAPS.append(("C1", "clk",     "1f",   x, y0 + 3 * ROW, "1 fF clock wire across eight gates"))
CAPS.append(("C2", "state_b", "0.5f", x, y0 + 5 * ROW, "0.5 fF local wire"))

# mod flop: mod_out' = mod_in and out
TITLES.append(("mod flop, passes the modulus back", 200, -60))
y0 = 100
x = COLUMN[0]
dev("M23", "p", "clk",      "mod_p1",   "vdd",      "0.6u", L, x, y0 + 0 * ROW, "0.6/0.13 as M1")
dev("M24", "p", "mod_in",   "mod_s1",   "mod_p1",   "0.6u", L, x, y0 + 1 * ROW, "0.6/0.13 as M1")
dev("M25", "p", "out",      "mod_s1",   "mod_p1",   "0.6u", L, x, y0 + 2 * ROW, "0.6/0.13 as M1")
dev("M26", "n", "out",      "mod_s1",   "mod_n1",   "0.5u", L, x, y0 + 3 * ROW, "0.5/0.13 as M5")
dev("M27", "n", "mod_in",   "mod_n1",   "mod_n2",   "0.5u", L, x, y0 + 4 * ROW, "0.5/0.13 as M5")
dev("M28", "n", "mod_s2",   "mod_n2",   "vss",      "0.5u", L, x, y0 + 5 * ROW, "0.5/0.13 as M8")
x = COLUMN[1]
dev("M29", "p", "clk",      "mod_s2",   "vdd",      "0.5u", L, x, y0 + 0 * ROW, "0.5/0.13 as M9")
dev("M30", "n", "mod_s1",   "mod_s2",   "mod_t2",   "0.5u", L, x, y0 + 1 * ROW, "0.5/0.13 as M10")
dev("M31", "n", "clk",      "mod_t2",   "vss",      "0.5u", L, x, y0 + 2 * ROW, "0.5/0.13 as M10")
dev("M32", "p", "mod_s2",   "mod_b",    "vdd",      "0.6u", L, x, y0 + 3 * ROW, "0.6/0.13 as M12")
dev("M33", "n", "mod_s2",   "mod_b",    "mod_t3",   "0.5u", L, x, y0 + 4 * ROW, "0.5/0.13 as M13")
dev("M34", "n", "clk",      "mod_t3",   "vss",      "0.5u", L, x, y0 + 5 * ROW, "0.5/0.13 as M13")
x = COLUMN[2]
dev("M35", "n", "mod_s2",   "mod_s1",   "mod_t2",   "0.15u", LK, x, y0 + 0 * ROW, "0.15/0.5 as M15")
dev("M36", "p", "mod_b",    "mod_s2",   "vdd",      "0.15u", LK, x, y0 + 1 * ROW, "0.15/0.5 as M16")
dev("M37", "p", "mod_out",  "mod_b",    "vdd",      "0.15u", LK, x, y0 + 2 * ROW, "0.15/0.5 as M17")
dev("M38", "n", "mod_out",  "mod_b",    "vss",      "0.15u", LK, x, y0 + 3 * ROW, "0.15/0.5 as M17")
dev("M39", "p", "mod_b",    "mod_out",  "vdd",      "0.8u",  L,  x, y0 + 4 * ROW, "0.8/0.13 drives the previous cell or the fb buffer")
dev("M40", "n", "mod_b",    "mod_out",  "vss",      "0.4u",  L,  x, y0 + 5 * ROW, "0.4/0.13 as M39")
CAPS.append(("C3", "mod_b", "0.5f", COLUMN[3], y0 + 1 * ROW, "0.5 fF local wire"))

if __name__ == "__main__":
    write(output_path(CELL), build())
