# ==============================================================================
#  test_schematics.py       leaf schematics match their generators
# ==============================================================================

import difflib
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATORS = ROOT / "xschem" / "gen"
CELLS = ("spora_bias", "spora_vco_bias", "spora_vco_cell", "spora_phase_buffer", "spora_tspc23",
         "spora_pfd", "spora_pwd", "spora_cp", "spora_lpf")


class Schematics(unittest.TestCase):

    def test_committed_matches_generated(self):
        cells = sorted(set(CELLS) | {path.stem for path in GENERATORS.glob("spora_*.py")})
        with tempfile.TemporaryDirectory() as folder:
            for cell in cells:
                with self.subTest(cell=cell):
                    generator = GENERATORS / f"{cell}.py"
                    committed = ROOT / "xschem" / f"{cell}.sch"
                    written = Path(folder) / f"{cell}.sch"
                    self.assertTrue(generator.is_file(), f"no generator xschem/gen/{cell}.py")
                    self.assertTrue(committed.is_file(), f"no schematic xschem/{cell}.sch")

                    run = subprocess.run([sys.executable, str(generator), str(written)],
                                         capture_output=True, text=True)
                    self.assertEqual(run.returncode, 0, f"xschem/gen/{cell}.py failed:\n{run.stderr}")

                    expected = committed.read_text(errors="replace")
                    actual = written.read_text(errors="replace")
                    if committed.read_bytes() != written.read_bytes():
                        diff = difflib.unified_diff(expected.splitlines(), actual.splitlines(),
                                                    f"xschem/{cell}.sch", "generated", lineterm="", n=1)
                        self.fail(f"xschem/{cell}.sch is not what xschem/gen/{cell}.py writes; change the "
                                  "table and run make schematics:\n" + "\n".join(list(diff)[:40]))


if __name__ == "__main__":
    unittest.main()
