# ==============================================================================
#  test_faults.py           planted fault patches still apply
# ==============================================================================

import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


class Patches(unittest.TestCase):

    def test_patches_apply_to_a_copy(self):
        patches = sorted(FAULTS.glob("*.patch"))
        self.assertTrue(patches, "no patch in tests/faults")
        for patch in patches:
            with self.subTest(patch=patch.name):
                text = patch.read_text()
                self.assertTrue(text.startswith("Deliberate test bug"), f"{patch.name} has no test-bug header")

                # copy only the files the patch touches
                touched = sorted(set(re.findall(r"^\+\+\+ b/(\S+)", text, re.M)))
                self.assertTrue(touched, f"{patch.name} touches no file")
                with tempfile.TemporaryDirectory() as folder:
                    for name in touched:
                        source = ROOT / name
                        self.assertTrue(source.is_file(), f"{patch.name} patches a missing file {name}")
                        (Path(folder) / name).parent.mkdir(parents=True, exist_ok=True)
                        shutil.copy(source, Path(folder) / name)
                    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=folder,
                                         capture_output=True, text=True)
                    self.assertEqual(run.returncode, 0, f"{patch.name} does not apply:\n{run.stdout}{run.stderr}")


if __name__ == "__main__":
    unittest.main()
