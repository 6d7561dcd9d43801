# ==============================================================================
#  test_simnet.py           reduced simulation netlist of an extracted cell
# ==============================================================================

import unittest
from pathlib import Path

from spora import simnet

CASES = Path(__file__).resolve().parent / "cases" / "simnet"


def read(name):
    return (CASES / name).read_text()


def elements(text):
    """Instance lines of the reduced netlist by name, as word lists."""
    result = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XCR":
            result[words[0]] = words
    return result


def grounded(text):
    """Capacitance (F) to vss of every net, with the couplings kept apart."""
    ground, kept = {}, {}
    for words in elements(text).values():
        if words[0].startswith("Cg"):
            ground[words[1]] = simnet.value(words[3])
        elif words[0].startswith("Cc"):
            kept[(words[1], words[2])] = simnet.value(words[3])
    return ground, kept


class ReduceTest(unittest.TestCase):

    def setUp(self):
        self.text = simnet.reduce(read("extracted.spice"), read("schematic.spice"), "pair",
                                  coupling_limit=1e-15)
        self.parts = elements(self.text)

    # ------------------------------------------------------------------------------
    #  Devices
    # ------------------------------------------------------------------------------

    def parameters(self, name):
        return simnet.parameters(self.parts[name][6:])

    def test_fingers_merge_under_schematic_name(self):
        self.assertEqual(self.parts["XM1"][1:6], ["out", "in", "tail", "vss", "sg13_lv_nmos"])
        values = self.parameters("XM1")
        self.assertAlmostEqual(simnet.value(values["w"]), 2e-6)
        self.assertEqual(values["ng"], "1")
        self.assertEqual(values["m"], "2")
        self.assertEqual(values["l"], "0.5u")
        self.assertEqual(values["pre_layout"], "0")

    def test_junctions_follow_finger_orientation(self):
        values = self.parameters("XM1")
        self.assertAlmostEqual(simnet.value(values["ad"]), 0.5e-12)
        self.assertAlmostEqual(simnet.value(values["as"]), 0.25e-12)
        self.assertAlmostEqual(simnet.value(values["pd"]), 3e-6)
        self.assertAlmostEqual(simnet.value(values["ps"]), 2e-6)

    def test_unequal_fingers_kept_apart(self):
        text = read("extracted.spice").replace("w=2u l=0.5u pre_layout=0\nX2", "w=1u l=0.5u pre_layout=0\nX2")
        parts = elements(simnet.reduce(text, read("schematic.spice"), "pair"))
        widths = sorted(simnet.value(simnet.parameters(words[6:])["w"]) for words in parts.values()
                        if words[2] == "in" and words[5] == "sg13_lv_nmos")
        self.assertEqual(len(widths), 2)
        self.assertAlmostEqual(widths[0], 1e-6)
        self.assertAlmostEqual(widths[1], 2e-6)
        self.assertNotIn("XM1", parts)

    def test_single_devices_and_others_kept(self):
        self.assertAlmostEqual(simnet.value(self.parameters("XM2")["w"]), 4e-6)
        self.assertEqual(self.parameters("XM2")["m"], "1")
        self.assertEqual(self.parameters("XM3")["ng"], "1")
        self.assertEqual(self.parts["X4"][1:5], ["out", "bias", "vss", "rppd"])
        self.assertIn("Rfloat0", self.parts)
        self.assertEqual(sum(1 for name in self.parts if name.startswith("XM")), 3)

    def test_ports_kept(self):
        self.assertIn(".subckt pair in out bias vdd vss", self.text)
        self.assertTrue(self.text.rstrip().endswith(".ends pair"))

    # ------------------------------------------------------------------------------
    #  Capacitors
    # ------------------------------------------------------------------------------

    def test_small_couplings_grounded_on_both_nets(self):
        ground, kept = grounded(self.text)
        self.assertAlmostEqual(ground["in"], 1.9e-15)
        self.assertAlmostEqual(ground["out"], 3.7e-15)
        self.assertAlmostEqual(ground["bias"], 0.6e-15)
        self.assertAlmostEqual(ground["vdd"], 0.6e-15)
        self.assertNotIn("tail", ground)
        self.assertEqual(list(kept), [("out", "tail")])
        self.assertAlmostEqual(kept[("out", "tail")], 2.5e-15)

    def test_parallel_couplings_summed_before_the_limit(self):
        text = simnet.reduce(read("extracted.spice"), read("schematic.spice"), "pair", coupling_limit=0.5e-15)
        ground, kept = grounded(text)
        self.assertAlmostEqual(kept[("in", "out")], 0.7e-15)
        self.assertAlmostEqual(ground["in"], 1.2e-15)
        self.assertAlmostEqual(ground["out"], 3.0e-15)

    def test_zero_limit_keeps_every_coupling(self):
        ground, kept = grounded(simnet.reduce(read("extracted.spice"), read("schematic.spice"), "pair", 0.0))
        self.assertEqual(len(kept), 3)
        self.assertAlmostEqual(sum(ground.values()), 4.2e-15)


class InputTest(unittest.TestCase):

    def test_values(self):
        self.assertAlmostEqual(simnet.value("2.5f"), 2.5e-15)
        self.assertAlmostEqual(simnet.value("6e-16"), 6e-16)
        self.assertAlmostEqual(simnet.value("3meg"), 3e6)
        with self.assertRaises(simnet.NetlistError):
            simnet.value("2.5x")

    def test_missing_cell_fails(self):
        with self.assertRaises(simnet.NetlistError):
            simnet.reduce(read("extracted.spice"), read("schematic.spice"), "other")

    def test_cut_short_fails(self):
        text = read("extracted.spice").replace(".ends pair\n", "")
        with self.assertRaises(simnet.NetlistError):
            simnet.reduce(text, read("schematic.spice"), "pair")

    def test_garbled_capacitor_fails(self):
        text = read("extracted.spice").replace("Cw2 out tail 2.5f", "Cw2 out tail 2.5q")
        with self.assertRaises(simnet.NetlistError):
            simnet.reduce(text, read("schematic.spice"), "pair")

    def test_device_without_width_fails(self):
        text = read("extracted.spice").replace("w=4u l=2u", "l=2u")
        with self.assertRaises(simnet.NetlistError):
            simnet.reduce(text, read("schematic.spice"), "pair")

    def test_empty_schematic_fails(self):
        with self.assertRaises(simnet.NetlistError):
            simnet.reduce(read("extracted.spice"), "* nothing\n", "pair")


if __name__ == "__main__":
    unittest.main()
