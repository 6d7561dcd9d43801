#!/usr/bin/env python3
# ==============================================================================
#  pump_offset.py           static offset and sub ratio from pump records
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from spora import pump, waves  # noqa: E402

POINTS = ("low", "mid", "high")
COLUMNS = ["v(vctrl)", "v(xcp.dump)", "v(xcp.wdump)", "i(vhold)"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    rails = pump.read_values(folder / "pump_rails.txt", pump.RAIL_NAMES)
    source_ratio, sink_ratio = pump.sub_ratios(**rails)
    print(f"sub_ratio_source = {source_ratio:.4f}")
    print(f"sub_ratio_sink = {sink_ratio:.4f}")
    print(f"sub_ratio = {pump.worst_ratio([source_ratio, sink_ratio]):.4f}")

    offsets, currents, dumps, wide_dumps, statics = {}, {}, [], [], {}
    for index, name in enumerate(POINTS):
        record = waves.read_table(folder / f"pump_point{index}.txt", COLUMNS)
        time, vctrl = record["time"], record["v(vctrl)"]

        # The main pump idles into dump at the operating point, so the hold
        # carries the sub pump's source less its sink there.
        statics[name] = record["i(vhold)"][0]

        charges = pump.cycle_charges(time, vctrl, record["i(vhold)"])
        offsets[name], currents[name] = pump.offset(charges)
        dumps.append(pump.dump_error(time, vctrl, record["v(xcp.dump)"]))
        wide_dumps.append(pump.dump_error(time, vctrl, record["v(xcp.wdump)"]))

    for name in POINTS:
        print(f"offset_{name}_ps = {offsets[name] * 1e12:.3f}")
    print(f"static_offset_ps = {abs(pump.worst(list(offsets.values()))) * 1e12:.3f}")
    print(f"i_eff_ua = {min(currents.values()) * 1e6:.3f}")
    print(f"dump_error_mv = {max(dumps) * 1e3:.4f}")
    print(f"wide_dump_error_mv = {max(wide_dumps) * 1e3:.4f}")
    print(f"sub_imbalance_na = {statics['mid'] * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"pump_offset: {error}", file=sys.stderr)
        sys.exit(1)
