# ==============================================================================
#  spora_vco_cell.py        ring delay stage device table
# ==============================================================================

from grid_sheet import schematic
from sheet import output_path, write

CELL = "spora_vco_cell"
N = dict
wt, ngt = "16u", 8
wi, ngi = "8u", 4
wl, ngl = "8u", 4
wp, ngp = "10u", 5

dev = [
    ("nmos", "MT",  N(w=wt, l="0.26u", ng=ngt), dict(D="tail", G="vbn", S="vss", B="vss"), "W/L 16/0.26: 4 x MND, twice minimum L for flicker noise"),
    ("nmos", "M1",  N(w=wi, l="0.13u", ng=ngi), dict(D="outn", G="inp", S="tail", B="vss"), "W/L 8/0.13: switches the tail with 0.3 V of input swing"),
    ("nmos", "M2",  N(w=wi, l="0.13u", ng=ngi), dict(D="outp", G="inn", S="tail", B="vss"), "W/L 8/0.13: as M1"),
    ("nmos", "M3",  N(w=wl, l="0.13u", ng=ngl), dict(D="outn", G="outp", S="tail", B="vss"), "W/L 8/0.13: latch equal to the pair, sets delay and swing"),
    ("nmos", "M4",  N(w=wl, l="0.13u", ng=ngl), dict(D="outp", G="outn", S="tail", B="vss"), "W/L 8/0.13: as M3"),
    ("pmos", "MP1", N(w=wp, l="0.26u", ng=ngp), dict(D="outn", G="vbp", S="vdd", B="vdd"), "W/L 10/0.26: load, 4 x MRP, vbp stays above the amplifier floor"),
    ("pmos", "MP2", N(w=wp, l="0.26u", ng=ngp), dict(D="outp", G="vbp", S="vdd", B="vdd"), "W/L 10/0.26: as MP1"),
]
ports = [("in", "inp"), ("in", "inn"), ("out", "outp"), ("out", "outn"), ("in", "vbp"), ("in", "vbn"), ("io", "vdd"), ("io", "vss")]

if __name__ == "__main__":
    write(output_path(CELL), schematic(CELL, "latch-type differential delay stage", ports, dev, cols=4))
