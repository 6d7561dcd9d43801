#!/usr/bin/env python3
# ==============================================================================
#  vco_noise.py              bias-chain phase noise of the vco bench
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from spora import ringnoise  # noqa: E402


def main():
    record = Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise.raw"
    try:
        names, table = ringnoise.read_raw(record)
        levels = ringnoise.phase_noise(names, table)
    except ringnoise.NoLockPoint as error:
        # The band rows stay judged, and no row reads these estimates.
        print(f"# no bias-chain noise estimate: {error}")
        return 0
    except (OSError, ValueError) as error:
        print(f"vco_noise: {error}", file=sys.stderr)
        return 1
    print("# ring L(1 MHz) from the bias chain: estimate from .noise at the lock point, "
          "not a periodic noise analysis")
    for group, level in levels.items():
        print(f"ring_l1mhz_{group}_dbc = {level:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
