#!/usr/bin/env python3
# ==============================================================================
#  search.py                 band search cold starts on a corner's tuning curves
# ==============================================================================

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from spora import blocks, model, ngspice  # noqa: E402

ROOT     = Path(__file__).resolve().parents[1]
TYPICAL  = ROOT / "tests" / "cases" / "model_typical.params"
RATIOS   = range(8, 13)
JOBS     = 2

# corner's own blocks; the rest stays at its design value
MEASURED = ("vdd", "v_bottom", "v_middle", "v_top", "r_preset", "r_narrow", "r_wide", "c1", "c2")


def parameters(corner, curves, filtered):
    """The design parameters with this corner's tuning curves, supply, window and filter."""
    values = blocks.read_parameters(TYPICAL)
    for band, curve in curves.items():
        for order, coefficient in enumerate(curve["coeffs"]):
            values[f"band{band}_c{order}"] = coefficient
    measured = dict(filtered, vdd=corner["vdd"])
    for name in MEASURED:
        values[name] = measured[name]
    return values


def outcome(text, code):
    """(band, cal_fail, lock) of one cold start. A locked run must also pass every check of
    the model's cold case; an unlocked one must have stopped for that reason alone."""
    fields = {}
    for name in ("band", "cal_fail", "lock"):
        found = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
        if len(found) != 1:
            raise model.ModelError(f"cold start printed {len(found)} lines for {name}")
        fields[name] = int(found[0])
    if fields["lock"] == 1 and fields["cal_fail"] == 0:
        if code:
            raise model.ModelError(f"locked cold start exited with {code}")
        model.figures(text, "cold")
    elif "cold start did not lock" not in text:
        raise model.ModelError("unlocked cold start stopped without its own message")
    return fields["band"], fields["cal_fail"], fields["lock"]


def main():
    corner = ngspice.corner()
    folder = Path(corner["folder"])
    curves = blocks.tuning_curves(corner, jobs=JOBS)
    for band, curve in curves.items():
        low, high = curve["points"][0], curve["points"][-1]
        print(f"search_b{band}_bottom_mhz = {low[1] / 1e6:.2f}")
        print(f"search_b{band}_top_mhz = {high[1] / 1e6:.2f}")
    filtered = blocks.filter_values(corner)
    path = folder / "search.params"
    blocks.write_parameters(path, parameters(corner, curves, filtered),
                            f"SPORA loop model at {corner['name']}: tuning curves, supply and filter\n"
                            f"from transistor runs, the rest design values (benches/search.py)")

    # JOBS ratios at a time
    unlocked = 0
    for first in range(0, len(RATIOS), JOBS):
        started = [(ratio, model.start(path, "cold", folder, f"cold_n{ratio}", ratio))
                   for ratio in RATIOS[first:first + JOBS]]
        for ratio, run in started:
            code = run["process"].wait()
            run["log"].close()
            band, cal_fail, lock = outcome((folder / f"cold_n{ratio}.log").read_text(), code)
            failed = int(cal_fail == 1 or lock == 0)
            unlocked += failed
            print(f"search_n{ratio}_band = {band}")
            print(f"search_n{ratio}_cal_fail = {cal_fail}")
            print(f"cold_n{ratio}_failed = {failed}")
    print("# cold_failed: cold starts of the real-number model that end without lock or with cal_fail, "
          "over N = 8 to 12, on this corner's transistor tuning curves and filter")
    print(f"cold_failed = {unlocked}")


if __name__ == "__main__":
    main()
