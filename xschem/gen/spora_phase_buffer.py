# ==============================================================================
#  spora_phase_buffer.py    phase buffer device table
# ==============================================================================

from grid_sheet import schematic
from sheet import output_path, write

CELL = "spora_phase_buffer"
N = dict

dev = [
    ("nmos", "MT",  N(w="0.5u", l="0.5u"), dict(D="tail", G="vdd", S="vss", B="vss"), "W/L 0.5/0.5: about 70 uA tail, needs no bias line"),
    ("nmos", "M1",  N(w="4u", l="0.26u", ng=2), dict(D="x", G="inp", S="tail", B="vss"), "W/L 4/0.26: 1 um2 for about 1.5 ps delay sigma"),
    ("nmos", "M2",  N(w="4u", l="0.26u", ng=2), dict(D="y", G="inn", S="tail", B="vss"), "W/L 4/0.26: as M1"),
    ("pmos", "MP1", N(w="4u", l="0.26u", ng=2), dict(D="x", G="x", S="vdd", B="vdd"), "W/L 4/0.26: mirror, 1 um2 for matching"),
    ("pmos", "MP2", N(w="4u", l="0.26u", ng=2), dict(D="y", G="x", S="vdd", B="vdd"), "W/L 4/0.26: as MP1"),
    ("pmos", "MP3", N(w="2u", l="0.13u"), dict(D="z", G="y", S="vdd", B="vdd"), "W/L 2/0.13: high threshold evens rise and fall delay"),
    ("nmos", "MN3", N(w="0.5u", l="0.13u"), dict(D="z", G="y", S="vss", B="vss"), "W/L 0.5/0.13: with MP3, duty near 50 % at tt"),
    ("pmos", "MP4", N(w="6u", l="0.13u", ng=3), dict(D="out", G="z", S="vdd", B="vdd"), "W/L 6/0.13: drives 170 fF of samplers and divider"),
    ("nmos", "MN4", N(w="3u", l="0.13u", ng=3), dict(D="out", G="z", S="vss", B="vss"), "W/L 3/0.13: balanced edges with MP4"),
]
ports = [("in", "inp"), ("in", "inn"), ("out", "out"), ("io", "vdd"), ("io", "vss")]

if __name__ == "__main__":
    write(output_path(CELL), schematic(CELL, "differential-to-CMOS phase buffer", ports, dev, cols=3))
