#!/usr/bin/env python3
# ==============================================================================
#  lock_records.py          writes the lock judgement's test records
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from spora import lock  # noqa: E402

FOLDER     = Path(__file__).resolve().parent
PERIOD_S   = 20e-9
FIRST_S    = 105e-9
CYCLES     = 180
LOCK_AT    = 70
OFFSET_S   = 12.4e-12
VCTRL_V    = 0.6234
NOTE       = "Written by tests/cases/lock_records.py, a made-up record of {what}."


def settling(seed):
    """Wide acquisition from 300 ps, lock at cycle LOCK_AT, then a narrow tail with a kick."""
    cycle = np.arange(CYCLES)
    error = OFFSET_S + 288e-12 * np.exp(-cycle / 9.0) * np.cos(cycle / 6.0)
    narrow = cycle > LOCK_AT
    kick = np.where(narrow, 30e-12 * np.exp(-(cycle - LOCK_AT) / 12.0) * np.sin((cycle - LOCK_AT) / 5.0), 0.0)
    vctrl = VCTRL_V - 0.0234 * np.exp(-cycle / 15.0) + np.where(narrow, 2.9e-3 * np.exp(-(cycle - LOCK_AT) / 10.0),
                                                                 0.0)
    scatter = np.random.default_rng(seed).normal(0.0, 0.15e-12, CYCLES)
    return cycle, error + kick + scatter, vctrl, (~narrow).astype(float), (cycle >= LOCK_AT).astype(float)


def record(cycle, error, vctrl, wide, locked, cycles=CYCLES):
    time = FIRST_S + PERIOD_S * cycle
    stop = FIRST_S + PERIOD_S * (CYCLES + 1)
    end = FIRST_S + PERIOD_S * (cycles + 0.5) if cycles < CYCLES else stop
    return lock.Record(time[:cycles], error[:cycles], vctrl[:cycles], wide[:cycles], locked[:cycles], stop, end)


def main():
    cycle, error, vctrl, wide, locked = settling(1)
    lock.write_record(FOLDER / "lock_good.txt", record(cycle, error, vctrl, wide, locked),
                      NOTE.format(what="a settled loop"))

    # 0.78 ps a cycle, a ring 39 ppm off that the pumps do not correct
    drift = np.where(cycle > LOCK_AT, 0.78e-12 * (cycle - LOCK_AT), 0.0) - 0.78e-12 * (CYCLES - LOCK_AT) / 2
    lock.write_record(FOLDER / "lock_drifting.txt", record(cycle, error + drift, vctrl, wide, locked),
                      NOTE.format(what="a loop whose time error drifts 0.78 ps a cycle"))

    # still ringing at 15 ps in the last 50 cycles
    ringing = 15e-12 * np.sin(2 * np.pi * cycle / 24.0) * (cycle > LOCK_AT)
    swing = 1.1e-3 * np.cos(2 * np.pi * cycle / 24.0) * (cycle > LOCK_AT)
    lock.write_record(FOLDER / "lock_unsettled.txt", record(cycle, error + ringing, vctrl + swing, wide, locked),
                      NOTE.format(what="a loop that still rings"))

    # run stopped 20 cycles early, with 50 good cycles before
    lock.write_record(FOLDER / "lock_cut_short.txt", record(cycle, error, vctrl, wide, locked, cycles=CYCLES - 20),
                      NOTE.format(what="a run that stopped before its stop time"))


if __name__ == "__main__":
    main()
