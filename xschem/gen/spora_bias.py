# ==============================================================================
#  spora_bias.py            bias reference device table
# ==============================================================================

from grid_sheet import schematic
from sheet import output_path, write

CELL = "spora_bias"
N = dict
RL = "49u"

dev = [
    ("pmos", "MP1", N(w="8u", l="2u", ng=2), dict(D="vbp", G="vbp", S="vdd", B="vdd"), "W/L 8/2: 0.6 V gate drive at 10 uA, long for output resistance"),
    ("pmos", "MP2", N(w="8u", l="2u", ng=2), dict(D="vbn", G="vbp", S="vdd", B="vdd"), "W/L 8/2: matches MP1, 1:1 mirror"),
    ("nmos", "MN1", N(w="2u", l="2u"), dict(D="vbn", G="vbn", S="vss", B="vss"), "W/L 2/2: unit device, vbn near 0.5 V at 10 uA"),
    ("nmos", "MN2", N(w="8u", l="2u", ng=4), dict(D="vbp", G="vbn", S="nr", B="vss"), "4 x MN1: K = 4 sets the 0.13 V drop across R1"),
    ("rppd", "R1", N(w="1e-6", l=RL.replace("u", "e-6")), dict(P="nr", M="vss"), "rppd 1/" + RL.rstrip("u") + ": 0.12 V at 10 uA, about 12.7 kOhm"),
    ("pmos", "MS1", N(w="0.3u", l="10u"), dict(D="nst", G="pd", S="vdd", B="vdd"), "W/L 0.3/10: weak pull-up, about 1 uA, off when pd = 1"),
    ("nmos", "MS2", N(w="1u", l="1u"), dict(D="nst", G="vbn", S="vss", B="vss"), "W/L 1/1: pulls nst low once vbn is up"),
    ("nmos", "MS3", N(w="0.5u", l="0.5u"), dict(D="vbp", G="nst", S="vbn", B="vss"), "W/L 0.5/0.5: start-up injection from vbp into vbn"),
    ("nmos", "MS4", N(w="0.5u", l="0.13u"), dict(D="nst", G="pd", S="vss", B="vss"), "W/L 0.5/0.13: holds start-up off in power-down"),
    ("pmos", "MI1", N(w="0.6u", l="0.13u"), dict(D="pdb", G="pd", S="vdd", B="vdd"), "W/L 0.6/0.13: pd inverter, static"),
    ("nmos", "MI2", N(w="0.3u", l="0.13u"), dict(D="pdb", G="pd", S="vss", B="vss"), "W/L 0.3/0.13: pd inverter, static"),
    ("pmos", "MD1", N(w="1u", l="0.13u"), dict(D="vbp", G="pdb", S="vdd", B="vdd"), "W/L 1/0.13: pulls vbp to vdd in power-down"),
    ("nmos", "MD2", N(w="1u", l="0.13u"), dict(D="vbn", G="pd", S="vss", B="vss"), "W/L 1/0.13: pulls vbn to vss in power-down"),
    ("nmos", "MO1", N(w="2u", l="2u"), dict(D="ib_cp", G="vbn", S="vss", B="vss"), "W/L 2/2: copy of MN1, 10 uA to the pumps"),
    ("nmos", "MO2", N(w="2u", l="2u"), dict(D="ib_vco", G="vbn", S="vss", B="vss"), "W/L 2/2: copy of MN1, 10 uA to the oscillator"),
]
ports = [("in", "pd"), ("out", "ib_cp"), ("out", "ib_vco"), ("io", "vdd"), ("io", "vss")]

if __name__ == "__main__":
    write(output_path(CELL), schematic(CELL, "beta-multiplier bias reference", ports, dev))
