# ==============================================================================
#  spora_pwd.py             pulse-width detector device table
# ==============================================================================

from placed_sheet import Sheet, cell, mos
from sheet import output_path, write

CELL = "spora_pwd"
LQ, CQ, LW, CW = "16u", "1u", "38u", "1.5u"

s = Sheet(CELL, "UP and DN pulse-width detector")

ports = [("in", "up"), ("in", "dn"), ("in", "ref"), ("out", "quiet"), ("out", "wide"), ("io", "vdd"), ("io", "vss")]
for i, (kind, name) in enumerate(ports):
    s.port(kind, name, 0, -300 + 30 * i, i + 1)

# reference timing
s.section("Reference timing", 300, -330)
cell(s, "dlygate4sd3_1", "x1", 400, -200, {"A": "ref", "X": "ref_d1"}, "Delay cell, 0.25 to 0.5 ns")
cell(s, "dlygate4sd3_1", "x2", 620, -200, {"A": "ref_d1", "X": "ref_d2"}, "Second delay cell")
cell(s, "dlygate4sd3_1", "x3", 840, -200, {"A": "ref_d2", "X": "ref_d3"}, "Third delay cell")
cell(s, "inv_1", "x4", 1080, -200, {"A": "ref_d3", "Y": "arm"}, "Re-arms the replicas and opens the samplers")
cell(s, "inv_1", "x5", 1300, -200, {"A": "ref", "Y": "ref_b"}, "Output latch gate complement")
s.lines.append("T {arm falls 0.75 to 1.5 ns after ref rises, so every replica reset inside the\n"
               "decision window runs with its clock high, as the reset in spora_pfd does.} 400 -90 0 0 0.16 0.16 {}")

def channel(tag, x0, y0, first_m, first_x, first_r):
    n, x, r = first_m, first_x, first_r
    s.section(f"{tag.upper()} channel", x0 - 100, y0 - 160)
    rep = f"reset_{tag}"
    # replica of the reset gate, one input held high
    mos(s, "p", f"M{n}", x0, y0, "1.12u", "0.13u", 1, rep, tag, "vdd", "vdd", "W/L 1.12/0.13: copy of the PFD reset gate")
    mos(s, "p", f"M{n+1}", x0 + 200, y0, "1.12u", "0.13u", 1, rep, "vdd", "vdd", "vdd", "W/L 1.12/0.13: held off, kept for load")
    mos(s, "n", f"M{n+2}", x0, y0 + 150, "0.74u", "0.13u", 1, rep, tag, f"stack1_{tag}", "vss", "W/L 0.74/0.13: stack 1 top")
    mos(s, "n", f"M{n+3}", x0, y0 + 300, "0.74u", "0.13u", 1, f"stack1_{tag}", "vdd", "vss", "vss", "W/L 0.74/0.13: stack 1 bottom")
    mos(s, "n", f"M{n+4}", x0 + 200, y0 + 150, "0.74u", "0.13u", 1, rep, "vdd", f"stack2_{tag}", "vss", "W/L 0.74/0.13: stack 2 top")
    mos(s, "n", f"M{n+5}", x0 + 200, y0 + 300, "0.74u", "0.13u", 1, f"stack2_{tag}", tag, "vss", "vss", "W/L 0.74/0.13: stack 2 bottom")
    # replica flip-flop and a dummy for the second reset input that the PFD gate drives
    cell(s, "dfrbp_1", f"x{x}", x0 + 500, y0, {"CLK": "arm", "D": "vdd", "RESET_B": rep, "Q": f"replica_{tag}", "Q_N": f"marker_{tag}"},
         "Replica of the PFD flip-flop reset")
    mos(s, "n", f"M{n+6}", x0 + 450, y0 + 200, "1.26u", "0.13u", 1, "vss", rep, "vss", "vss", "W/L 1.26/0.13: NMOS gates of a second RESET_B")
    mos(s, "p", f"M{n+7}", x0 + 650, y0 + 200, "1.26u", "0.13u", 1, "vdd", rep, "vdd", "vdd", "W/L 1.26/0.13: PMOS gates of a second RESET_B")
    # quiet threshold: replica + RC
    cell(s, "inv_2", f"x{x+1}", x0 + 800, y0, {"A": f"marker_{tag}", "Y": f"drive_quiet_{tag}"}, "Strong driver, so R sets the delay")
    s.device("sg13g2_pr/rppd.sym", x0 + 1000, y0 + 30, f"name=R{r} w=0.5e-6 l={LQ.replace('u', 'e-6')} model=rppd body=vss spiceprefix=X b=0 m=1",
             {"P": f"drive_quiet_{tag}", "M": f"ramp_quiet_{tag}"}, f"rppd 0.5/{LQ[:-1]}: about 8 kOhm, sets the 100 ps", 20, 0)
    mos(s, "n", f"M{n+8}", x0 + 1000, y0 + 200, CQ, "1u", 1, "vss", f"ramp_quiet_{tag}", "vss", "vss",
        f"W/L {CQ[:-1]}/1 gate as capacitor, its oxide corner moves against rppd")
    cell(s, "inv_1", f"x{x+2}", x0 + 1300, y0, {"A": f"ramp_quiet_{tag}", "Y": f"clock_quiet_{tag}"}, "Squares the ramp for the clock")
    cell(s, "dllrq_1", f"x{x+3}", x0 + 1600, y0, {"GATE_N": f"clock_quiet_{tag}", "D": tag, "RESET_B": "vdd",
         "Q": f"long_quiet_{tag}"}, f"Follows {tag} until the quiet marker, then holds")
    # wide threshold
    cell(s, "buf_1", f"x{x+4}", x0 + 1300, y0 + 400, {"A": tag, "X": f"late_{tag}"},
         "Its gate delay offsets the spread of the long wide RC")
    cell(s, "inv_2", f"x{x+5}", x0 + 800, y0 + 600, {"A": f"marker_{tag}", "Y": f"drive_wide_{tag}"}, "Strong driver, so R sets the delay")
    s.device("sg13g2_pr/rppd.sym", x0 + 1000, y0 + 630, f"name=R{r+1} w=0.5e-6 l={LW.replace('u', 'e-6')} model=rppd body=vss spiceprefix=X b=0 m=1",
             {"P": f"drive_wide_{tag}", "M": f"ramp_wide_{tag}"}, f"rppd 0.5/{LW[:-1]}: about 19 kOhm, sets the 300 ps", 20, 0)
    mos(s, "n", f"M{n+9}", x0 + 1000, y0 + 800, CW, "1u", 1, "vss", f"ramp_wide_{tag}", "vss", "vss",
        f"W/L {CW[:-1]}/1 gate as capacitor, as M{n+8}")
    cell(s, "inv_1", f"x{x+6}", x0 + 1300, y0 + 600, {"A": f"ramp_wide_{tag}", "Y": f"clock_wide_{tag}"}, "Squares the ramp for the clock")
    cell(s, "dllrq_1", f"x{x+7}", x0 + 1600, y0 + 600, {"GATE_N": f"clock_wide_{tag}", "D": f"late_{tag}", "RESET_B": "vdd",
         "Q": f"long_wide_{tag}"}, f"Follows {tag} until the wide marker, then holds")
    return n + 10, x + 8, r + 2

n, x, r = channel("up", 400, 200, 1, 6, 1)
n, x, r = channel("dn", 400, 1400, n, x, r)

# pulse still high when the replicas re-arm
s.section("Held pulse", 2300, -330)
cell(s, "or2_1", f"x{x}", 2400, -200, {"A": "late_up", "B": "late_dn", "X": "either"}, "Either pulse")
cell(s, "dfrbp_1", f"x{x+1}", 2650, -200, {"CLK": "arm", "D": "either", "RESET_B": "vdd", "Q": "held", "Q_N": "held_b"},
     "A pulse still high at arm spans the cycle")
s.lines.append("T {A replica held in reset at arm gives no marker, so a pulse that spans the\n"
               "re-arm point is flagged here and forces wide for the next cycle.} 2300 -90 0 0 0.16 0.16 {}")

# decisions and output latches
s.section("Outputs", 2300, 200)
cell(s, "or3_1", f"x{x+2}", 2400, 350, {"A": "long_quiet_up", "B": "long_quiet_dn", "C": "held", "X": "quiet_b"}, "Any long pulse")
cell(s, "nor3_1", f"x{x+3}", 2400, 600, {"A": "long_wide_up", "B": "long_wide_dn", "C": "held", "Y": "wide_b"}, "Any very long pulse")

def latch(x0, y0, d, store, hold, out, first):
    m = first
    mos(s, "n", f"M{m}", x0, y0, "1u", "0.13u", 1, store, "ref", d, "vss", "W/L 1/0.13: pass gate, open while ref is high")
    mos(s, "p", f"M{m+1}", x0 + 200, y0, "1.5u", "0.13u", 1, store, "ref_b", d, "vdd", "W/L 1.5/0.13: as above")
    mos(s, "p", f"M{m+2}", x0 + 400, y0, "2.24u", "0.13u", 2, out, store, "vdd", "vdd", "W/L 2.24/0.13: drives the wire to the controller")
    mos(s, "n", f"M{m+3}", x0 + 400, y0 + 150, "1.48u", "0.13u", 1, out, store, "vss", "vss", "W/L 1.48/0.13: as above")
    mos(s, "p", f"M{m+4}", x0 + 600, y0, "0.45u", "0.13u", 1, hold, out, "vdd", "vdd", "W/L 0.45/0.13: weak keeper")
    mos(s, "n", f"M{m+5}", x0 + 600, y0 + 150, "0.3u", "0.13u", 1, hold, out, "vss", "vss", "W/L 0.3/0.13: as above")
    mos(s, "n", f"M{m+6}", x0 + 800, y0, "0.3u", "0.13u", 1, store, "ref_b", hold, "vss", "W/L 0.3/0.13: closes the loop while ref is low")
    mos(s, "p", f"M{m+7}", x0 + 1000, y0, "0.45u", "0.13u", 1, store, "ref", hold, "vdd", "W/L 0.45/0.13: as above")
    return m + 8

n = latch(2700, 350, "quiet_b", "quiet_store", "quiet_hold", "quiet", n)
n = latch(2700, 700, "wide_b", "wide_store", "wide_hold", "wide", n)
s.lines.append("T {Inverting latches: open while ref is high, so quiet and wide hold from the\n"
               "decision until the next rising edge. The samplers reopen 1 ns after they close.} 2700 900 0 0 0.16 0.16 {}")

s.section("Estimated wire loads", 2300, 1000)
for i, net in enumerate(["quiet", "wide"]):
    s.device("sg13g2_pr/cap_cpara.sym", 2400 + 200 * i, 1150, f"name=C{i+1} model=cparasitic C=10f spiceprefix=X",
             {"c0": net, "c1": "vss"}, "10 fF: about 100 um to the controller", -40, 60)

if __name__ == "__main__":
    write(output_path(CELL), s.lines)
