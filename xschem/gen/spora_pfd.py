# ==============================================================================
#  spora_pfd.py             phase-frequency detector device table
# ==============================================================================

from placed_sheet import Sheet, cell, mos
from sheet import output_path, write

CELL = "spora_pfd"
W1N, W1P, WKN, WKP, WON, WOP = "1u", "1.6u", "1u", "1.5u", "0.5u", "0.8u"

s = Sheet(CELL, "tri-state PFD, complementary matched outputs")

ports = [("in", "ref"), ("in", "fb"), ("out", "up"), ("out", "upb"), ("out", "dn"), ("out", "dnb"), ("io", "vdd"), ("io", "vss")]
for i, (kind, name) in enumerate(ports):
    s.port(kind, name, 0, -300 + 30 * i, i + 1)

# flip-flops and reset gate
s.section("Flip-flops and reset", 300, -330)
cell(s, "dfrbp_1", "x1", 400, -180, {"CLK": "ref", "D": "vdd", "RESET_B": "reset_b", "Q": "q_up", "Q_N": "qb_up"},
     "Kit flip-flop, D high. Its own reset path gives the reset delay")
cell(s, "dfrbp_1", "x2", 400, 20, {"CLK": "fb", "D": "vdd", "RESET_B": "reset_b", "Q": "q_dn", "Q_N": "qb_dn"},
     "Same cell as x1, so UP and DN see one reset path")
mos(s, "p", "M1", 800, -180, "1.12u", "0.13u", 1, "reset_b", "q_up", "vdd", "vdd", "W/L 1.12/0.13: nand2_1 pull-up")
mos(s, "p", "M2", 1000, -180, "1.12u", "0.13u", 1, "reset_b", "q_dn", "vdd", "vdd", "W/L 1.12/0.13: as M1")
mos(s, "n", "M3", 800, 0, "0.74u", "0.13u", 1, "reset_b", "q_up", "reset_s1", "vss", "W/L 0.74/0.13: stack 1 top")
mos(s, "n", "M4", 800, 150, "0.74u", "0.13u", 1, "reset_s1", "q_dn", "vss", "vss", "W/L 0.74/0.13: stack 1 bottom")
mos(s, "n", "M5", 1000, 0, "0.74u", "0.13u", 1, "reset_b", "q_dn", "reset_s2", "vss", "W/L 0.74/0.13: stack 2 top")
mos(s, "n", "M6", 1000, 150, "0.74u", "0.13u", 1, "reset_s2", "q_up", "vss", "vss", "W/L 0.74/0.13: stack 2 bottom")
s.lines.append("T {No delay cell is added to the reset path. The kit flip-flop needs about 250 ps\n"
               "from RESET_B to Q at tt, so the pulses already exceed 200 ps without one.} 300 300 0 0 0.16 0.16 {}")
s.lines.append("T {The two NMOS stacks take the inputs in opposite order, so the\nlast-arriving input sees the same path for either sign of error.} 760 240 0 0 0.16 0.16 {}")

def splitter(x0, y0, q, qb, out, outb, inner, innerb, tag, first):
    n = first
    s.section(f"{tag.upper()} output splitter", x0 - 100, y0 - 150)
    if tag == "up":
        s.lines.append(f"T {{Q_N leads Q by one inverter. Each output is built from its own first stage, and the\n"
                       f"cross-coupled pairs on the inner nodes and on the outputs pull the edges together.}} {x0 + 900} {y0 - 140} 0 0 0.16 0.16 {{}}")
    # first stage
    mos(s, "p", f"M{n}", x0, y0, W1P, "0.13u", 1, inner, qb, "vdd", "vdd", f"W/L {W1P[:-1]}/0.13: first stage, fast into the pair")
    mos(s, "n", f"M{n+1}", x0, y0 + 150, W1N, "0.13u", 1, inner, qb, "vss", "vss", f"W/L {W1N[:-1]}/0.13: as above")
    mos(s, "p", f"M{n+2}", x0 + 220, y0, W1P, "0.13u", 1, innerb, q, "vdd", "vdd", f"W/L {W1P[:-1]}/0.13: same as from Q_N")
    mos(s, "n", f"M{n+3}", x0 + 220, y0 + 150, W1N, "0.13u", 1, innerb, q, "vss", "vss", f"W/L {W1N[:-1]}/0.13: as above")
    # cross-coupled pair on the inner nodes
    mos(s, "p", f"M{n+4}", x0 + 440, y0, WKP, "0.13u", 1, inner, innerb, "vdd", "vdd", f"W/L {WKP[:-1]}/0.13: pulls the late inner node")
    mos(s, "n", f"M{n+5}", x0 + 440, y0 + 150, WKN, "0.13u", 1, inner, innerb, "vss", "vss", f"W/L {WKN[:-1]}/0.13: as above")
    mos(s, "p", f"M{n+6}", x0 + 660, y0, WKP, "0.13u", 1, innerb, inner, "vdd", "vdd", f"W/L {WKP[:-1]}/0.13: mirror of the pair")
    mos(s, "n", f"M{n+7}", x0 + 660, y0 + 150, WKN, "0.13u", 1, innerb, inner, "vss", "vss", f"W/L {WKN[:-1]}/0.13: as above")
    # output drivers
    mos(s, "p", f"M{n+8}", x0 + 880, y0, "3.15u", "0.13u", 2, out, innerb, "vdd", "vdd",
        f"W/L 3.15/0.13: {out} also drives the PWD, 1.8x stronger" if out in ("up", "dn") else "")
    mos(s, "n", f"M{n+9}", x0 + 880, y0 + 150, "1.8u", "0.13u", 1, out, innerb, "vss", "vss", "W/L 1.8/0.13: as above")
    mos(s, "p", f"M{n+10}", x0 + 1100, y0, "1.75u", "0.13u", 1, outb, inner, "vdd", "vdd", "W/L 1.75/0.13: 10 fF pump gate")
    mos(s, "n", f"M{n+11}", x0 + 1100, y0 + 150, "1u", "0.13u", 1, outb, inner, "vss", "vss", "W/L 1/0.13: edges match M%d" % (n + 10))
    # cross-coupled pair on the outputs
    mos(s, "p", f"M{n+12}", x0 + 1320, y0, WOP, "0.13u", 1, out, outb, "vdd", "vdd", f"W/L {WOP[:-1]}/0.13: aligns the output edges")
    mos(s, "n", f"M{n+13}", x0 + 1320, y0 + 150, WON, "0.13u", 1, out, outb, "vss", "vss", f"W/L {WON[:-1]}/0.13: as above")
    mos(s, "p", f"M{n+14}", x0 + 1540, y0, WOP, "0.13u", 1, outb, out, "vdd", "vdd", f"W/L {WOP[:-1]}/0.13: mirror of the pair")
    mos(s, "n", f"M{n+15}", x0 + 1540, y0 + 150, WON, "0.13u", 1, outb, out, "vss", "vss", f"W/L {WON[:-1]}/0.13: as above")
    return n + 16

n = splitter(300, 500, "q_up", "qb_up", "up", "upb", "up_inner", "upb_inner", "up", 7)
n = splitter(300, 900, "q_dn", "qb_dn", "dn", "dnb", "dn_inner", "dnb_inner", "dn", n)

# wire loads
s.section("Estimated wire loads", 1300, -330)
for i, net in enumerate(["up", "upb", "dn", "dnb"]):
    s.device("sg13g2_pr/cap_cpara.sym", 1400 + 160 * i, -180, f"name=C{i+1} model=cparasitic C=2f spiceprefix=X",
             {"c0": net, "c1": "vss"}, "2 fF: about 20 um of wire", -40, 60)

if __name__ == "__main__":
    write(output_path(CELL), s.lines)
