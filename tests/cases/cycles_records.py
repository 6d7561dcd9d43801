#!/usr/bin/env python3
# ==============================================================================
#  cycles_records.py        writes the correction judgement's test records
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from spora import correction  # noqa: E402

FOLDER       = Path(__file__).resolve().parent
NOTE         = "Written by tests/cases/cycles_records.py, a made-up record of {what}."

# pump and PFD
PERIOD_S     = 20e-9
RATIO        = 12
I_MAIN_A     = 10.7e-6
I_SUB_A      = 0.79e-6
I_EFF_A      = I_MAIN_A - I_SUB_A
T_RESET_S    = 175e-12
PFD_GAIN     = 1.15

# loop, per reference cycle
PROPORTIONAL = 12e-12 / 1e-15
INTEGRAL     = 0.32e-12 / 1e-15
RING_DRIFT_S = 0.3e-12
CYCLES       = 10
STARTS_S     = {"early": 20.1e-12, "late": -19.9e-12}

HEALTHY      = {"main_source": 1.0, "main_sink": 1.0, "sub_source": 1.01, "sub_sink": 1.0, "swapped": False}


def cycle_charge(error, legs):
    """Net charge (C) into vctrl in one cycle at a time error (s, feedback late positive).

    The main source conducts while up is high and the sink while dn is high, and the sub
    pump's source and sink while up and dn are low. A swapped main pump trades up and dn.
    """
    up = T_RESET_S + PFD_GAIN * max(error, 0.0)
    down = T_RESET_S + PFD_GAIN * max(-error, 0.0)
    main_up, main_down = (down, up) if legs["swapped"] else (up, down)
    return (I_MAIN_A * (legs["main_source"] * main_up - legs["main_sink"] * main_down)
            + I_SUB_A * (legs["sub_source"] * (PERIOD_S - up) - legs["sub_sink"] * (PERIOD_S - down)))


def run(name, start, legs, leakage=0.0):
    """Ten cycles of a discrete loop with a proportional and an integral path.

    Charge into vctrl speeds the ring, so the feedback edge comes earlier. The ring
    runs 15 ppm slow and drifts 0.3 ps a cycle late.
    """
    error, held = start, 0.0
    errors, charges = [], []
    for _ in range(CYCLES):
        charge = leakage if legs is None else cycle_charge(error, legs)
        held += charge
        errors.append(error)
        charges.append(charge)
        error += RING_DRIFT_S - PROPORTIONAL * charge - INTEGRAL * held
    errors.append(error)
    return correction.Run(name, errors, charges, np.full(CYCLES, RATIO))


def record(legs, leakage=0.0):
    runs = [run(name, start, legs, leakage) for name, start in STARTS_S.items()]
    return correction.Record(runs, I_EFF_A, RATIO, sense=1, apart=40e-12)


def cut(full, cycles):
    runs = [correction.Run(one.name, one.errors[:cycles + 1], one.charges[:cycles], one.counts[:cycles])
            for one in full.runs]
    return correction.Record(runs, full.i_eff, full.ratio, full.sense, full.apart)


def main():
    cases = {
        "good": (record(HEALTHY), "a pump whose sub source is 1 % strong, locking near -14 ps"),
        "wrong_sign": (record({**HEALTHY, "swapped": True}), "a pump with the main pump's up and dn swapped"),
        "dead_pump": (record(None, leakage=-2e-18), "a dead pump that leaks 2 aC a cycle"),
        "main_sink_dead": (record({**HEALTHY, "main_sink": 0.0}), "a pump whose main sink is dead"),
        "sub_source_dead": (record({**HEALTHY, "sub_source": 0.0}), "a pump whose sub source is dead"),
        "cut_short": (cut(record(HEALTHY), CYCLES - 2), "a good pump's runs stopped two cycles early"),
    }
    for name, (values, what) in cases.items():
        correction.write_record(FOLDER / f"cycles_{name}.txt", values, NOTE.format(what=what))


if __name__ == "__main__":
    main()
