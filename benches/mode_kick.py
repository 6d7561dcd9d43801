#!/usr/bin/env python3
# ==============================================================================
#  mode_kick.py             filter charge from the switch to narrow mode
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from spora import pump, waves  # noqa: E402

COLUMNS = {"wide": "v(wide)", "vctrl": "v(vctrl)", "vc1": "v(xpath.xlpf.vc1)",
           "current": "v.xpath.vprobe#branch"}


def read_run(path):
    table = waves.read_table(path, list(COLUMNS.values()))
    return {"time": table["time"], **{key: table[name] for key, name in COLUMNS.items()}}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    switched = read_run(folder / "mode_switch.txt")
    narrow = read_run(folder / "mode_narrow.txt")
    filter_caps = pump.read_values(folder / "mode_filter.txt", pump.KICK_NAMES)

    # wide starts high at vdd in the switched run
    start = pump.switch_time(switched["time"], switched["wide"], switched["wide"][0])
    charge, step, pumped = pump.mode_kick(switched, narrow, filter_caps["c1"], filter_caps["c2"], start)

    print(f"mode_kick_fc = {abs(charge) * 1e15:.3f}")
    print(f"mode_kick_signed_fc = {charge * 1e15:.3f}")
    print(f"vctrl_step_mv = {step * 1e3:.4f}")
    print(f"pump_kick_fc = {pumped * 1e15:.3f}")
    print(f"filter_c1_pf = {filter_caps['c1'] * 1e12:.3f}")
    print(f"filter_c2_pf = {filter_caps['c2'] * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"mode_kick: {error}", file=sys.stderr)
        sys.exit(1)
