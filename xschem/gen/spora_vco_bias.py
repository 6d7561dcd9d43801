# ==============================================================================
#  spora_vco_bias.py        oscillator replica bias device table
# ==============================================================================

from grid_sheet import schematic
from sheet import output_path, write

CELL = "spora_vco_bias"
N = dict


def fing(n):
    return N(w=f"{3 * n}u", l="0.5u", ng=n)


dev = [
    # reference from ibias
    ("pmos", "MB0", N(w="8u", l="2u", ng=2), dict(D="ibias", G="ibias", S="vdd", B="vdd"), "W/L 8/2: diode for the 10 uA from spora_bias"),
    ("pmos", "MB1", N(w="8u", l="2u", ng=2), dict(D="nref", G="ibias", S="vdd", B="vdd"), "W/L 8/2: 1:1 copy of ibias"),
    ("nmos", "MN0", N(w="2u", l="2u"), dict(D="nref", G="nref", S="vss", B="vss"), "W/L 2/2: 10 uA reference diode"),
    ("nmos", "MN1", N(w="2.8u", l="2u", ng=2), dict(D="nsum", G="nref", S="vss", B="vss"), "1.4 x MN0: 14 uA floor, sets the bottom of each band"),
    ("nmos", "MN2", N(w="2u", l="2u"), dict(D="vref", G="nref", S="vss", B="vss"), "W/L 2/2: 10 uA through RREF"),
    ("rppd", "RREF", N(w="0.5e-6", l="97e-6"), dict(P="vdd", M="vref"), "rppd 0.5/97: 50 kOhm, vref 0.5 V below vdd"),
    ("nmos", "MN3", N(w="8u", l="2u", ng=4), dict(D="otail", G="nref", S="vss", B="vss"), "4 x MN0: 40 uA tail, slews vbp at 30 mV/ns"),
    # vctrl to current
    ("nmos", "MV", N(w="20u", l="1u", ng=4), dict(D="nsum", G="vctrl", S="nvs", B="vss"), "W/L 20/1: wide so vgs stays near 0.3 V, RV sets the slope"),
    ("nmos", "MVS", N(w="4u", l="0.13u"), dict(D="nvs", G="pdb", S="nvr", B="vss"), "W/L 4/0.13: power-down switch, about 100 Ohm"),
    ("rppd", "RV", N(w="1e-6", l="77e-6"), dict(P="nvr", M="vss"), "rppd 1/77: 20 kOhm, 50 uA/V converter gain"),
    ("pmos", "MPS", fing(8), dict(D="nsum", G="nsum", S="vdd", B="vdd"), "8 fingers 3/0.5: low vsg keeps MV saturated at the window top"),
    # band legs
    ("pmos", "ML0", fing(10), dict(D="vbn", G="nsum", S="vdd", B="vdd"), "10 fingers: base leg, always on"),
    ("pmos", "ML1", fing(3), dict(D="s1", G="nsum", S="vdd", B="vdd"), "3 fingers: band 1 and up, x1.3"),
    ("pmos", "MW1", N(w="2u", l="0.13u"), dict(D="vbn", G="t1b", S="s1", B="vdd"), "W/L 2/0.13: leg switch"),
    ("pmos", "ML2", fing(4), dict(D="s2", G="nsum", S="vdd", B="vdd"), "4 fingers: band 2 and up, x1.7"),
    ("pmos", "MW2", N(w="2u", l="0.13u"), dict(D="vbn", G="t2b", S="s2", B="vdd"), "W/L 2/0.13: leg switch"),
    ("pmos", "ML3", fing(5), dict(D="s3", G="nsum", S="vdd", B="vdd"), "5 fingers: band 3, x2.2"),
    ("pmos", "MW3", N(w="2u", l="0.13u"), dict(D="vbn", G="t3b", S="s3", B="vdd"), "W/L 2/0.13: leg switch"),
    ("nmos", "MND", N(w="4u", l="0.26u", ng=2), dict(D="vbn", G="vbn", S="vss", B="vss"), "1/4 of a stage tail: tail current is 4 x leg sum"),
    ("cmim", "CVN", N(w="14e-6", l="14e-6"), dict(c0="vbn", c1="vss"), "14 x 14 um, 0.3 pF: filters ring kicks on the tail gates"),
    # replica stage
    ("nmos", "MRT", N(w="4u", l="0.26u", ng=2), dict(D="rtail", G="vbn", S="vss", B="vss"), "W/L 4/0.26: 1/4 of a stage tail"),
    ("nmos", "MR1", N(w="2u", l="0.13u"), dict(D="rep", G="vdd", S="rtail", B="vss"), "W/L 2/0.13: 1/4 of an input device, fully on"),
    ("nmos", "MR3", N(w="2u", l="0.13u"), dict(D="rep", G="vdd", S="rtail", B="vss"), "W/L 2/0.13: 1/4 of a latch device, fully on"),
    ("pmos", "MRP", N(w="2.5u", l="0.26u"), dict(D="rep", G="vbp", S="vdd", B="vdd"), "W/L 2.5/0.26: 1/4 of a stage load"),
    # swing amplifier
    ("nmos", "MO1", N(w="4u", l="0.5u", ng=2), dict(D="oa", G="rep", S="otail", B="vss"), "W/L 4/0.5: low offset, low tail headroom"),
    ("nmos", "MO2", N(w="4u", l="0.5u", ng=2), dict(D="vbp", G="vref", S="otail", B="vss"), "W/L 4/0.5: matches MO1"),
    ("pmos", "MO3", N(w="4u", l="0.5u", ng=2), dict(D="oa", G="oa", S="vdd", B="vdd"), "W/L 4/0.5: mirror load"),
    ("pmos", "MO4", N(w="4u", l="0.5u", ng=2), dict(D="vbp", G="oa", S="vdd", B="vdd"), "W/L 4/0.5: mirror load"),
    ("cmim", "CVP", N(w="28e-6", l="28e-6"), dict(c0="vdd", c1="vbp"), "28 x 28 um, 1.2 pF to vdd: dominant pole, vbp follows vdd"),
    # power-down and band decode
    ("nmos", "MD2", N(w="2u", l="0.13u"), dict(D="vbn", G="pd", S="vss", B="vss"), "W/L 2/0.13: stops the tails"),
    ("nmos", "MD3", N(w="1u", l="0.13u"), dict(D="vbp", G="pd", S="vss", B="vss"), "W/L 1/0.13: loads fully on, outputs high"),
    ("pmos", "MI1", N(w="0.6u", l="0.13u"), dict(D="pdb", G="pd", S="vdd", B="vdd"), "W/L 0.6/0.13: static logic, minimum size"),
    ("nmos", "MI2", N(w="0.3u", l="0.13u"), dict(D="pdb", G="pd", S="vss", B="vss"), "W/L 0.3/0.13: static logic, minimum size"),
    ("pmos", "MI3", N(w="0.6u", l="0.13u"), dict(D="t2b", G="band[1]", S="vdd", B="vdd"), "W/L 0.6/0.13: static logic, minimum size"),
    ("nmos", "MI4", N(w="0.3u", l="0.13u"), dict(D="t2b", G="band[1]", S="vss", B="vss"), "W/L 0.3/0.13: static logic, minimum size"),
    ("pmos", "MI5", N(w="0.6u", l="0.13u"), dict(D="nor", G="band[1]", S="vdd", B="vdd"), "W/L 0.6/0.13: static logic, minimum size"),
    ("pmos", "MI6", N(w="0.6u", l="0.13u"), dict(D="t1b", G="band[0]", S="nor", B="vdd"), "W/L 0.6/0.13: static logic, minimum size"),
    ("nmos", "MI7", N(w="0.3u", l="0.13u"), dict(D="t1b", G="band[1]", S="vss", B="vss"), "W/L 0.3/0.13: static logic, minimum size"),
    ("nmos", "MI8", N(w="0.3u", l="0.13u"), dict(D="t1b", G="band[0]", S="vss", B="vss"), "W/L 0.3/0.13: static logic, minimum size"),
    ("pmos", "MI9", N(w="0.6u", l="0.13u"), dict(D="t3b", G="band[1]", S="vdd", B="vdd"), "W/L 0.6/0.13: static logic, minimum size"),
    ("pmos", "MI10", N(w="0.6u", l="0.13u"), dict(D="t3b", G="band[0]", S="vdd", B="vdd"), "W/L 0.6/0.13: static logic, minimum size"),
    ("nmos", "MI11", N(w="0.3u", l="0.13u"), dict(D="t3b", G="band[1]", S="nand", B="vss"), "W/L 0.3/0.13: static logic, minimum size"),
    ("nmos", "MI12", N(w="0.3u", l="0.13u"), dict(D="nand", G="band[0]", S="vss", B="vss"), "W/L 0.3/0.13: static logic, minimum size"),
]
ports = [("in", "vctrl"), ("in", "band[1:0]"), ("in", "pd"), ("in", "ibias"), ("out", "vbp"), ("out", "vbn"), ("io", "vdd"), ("io", "vss")]

if __name__ == "__main__":
    write(output_path(CELL), schematic(CELL, "replica bias and banded vctrl-to-current converter", ports, dev, cols=6))
