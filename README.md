# SPORA

SPORA is an integer-N charge-pump ring PLL for the IHP SG13G2 1.2 V CMOS process. It multiplies a 50 MHz
reference by N = 8 to 12 and gives eight phases, 45 degrees apart, from 400 to 600 MHz to the samplers of a
four-lane serial receiver. Its loop is the current-compensated PLL with adaptive bandwidth: a main charge pump
runs the loop wide (4 MHz) until a pulse-width detector sees the phase detector go quiet, then the loop drops to
1 MHz, and a smaller sub charge pump driven by the inverted pulses flattens the control ripple.

```
 ref_in ─► PFD ─┬─ up, dn ───────► main CP ─┐
 (50 MHz)  ▲    ├─ upb, dnb ─────► sub CP ──┼─► vctrl ─► LPF (R + C1 ∥ C2, R switched)
           │    └─ up, dn ─► PWD ─► quiet,  │            │
           │                   wide │       │            ▼
           │                        ▼       │   bias ─► replica bias ─► 4-stage latch ring ─► 8 phase buffers ─► ph[7:0]
           │                    spora_ctrl ─┘  (beta      (band[1:0])        │                      │
           │             (lock detect, bandwidth switch,  multiplier)        │                      ▼
           │              force bits)                                        │               sampler load, 4 lanes
           └──────────── fb ◄── 3 × TSPC 2/3 (N = 8..12) ◄── ph[0] ─────────┘
```

RESULTS_TABLE

## Set-up and use

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Icarus Verilog and the sign-off
command `signoff` (`signoff help`), which the project needs and does not contain. `.ci/setup` installs the
Debian packages that are missing (make, Python 3 with NumPy, patch) and checks the rest. On a fresh machine these
two commands, from the project root, do all the set-up. The first runs the loop benches at the typical corner
and prints their figures; the second builds everything from source and passes the tests:

    .ci/setup && make loop-typical
    .ci/setup && make test

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs. A run of `signoff` is signed off only when
its last line is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`
with its reason.

## Layout

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, written by their generators in xschem/gen/ (`make schematics`) |
| spice/ | hand-written SPICE above the leaves: ring, divider, clock, core, controller wrapper |
| rtl/ | control logic in SystemVerilog |
| benches/ | ngspice decks and the loop bench scripts |
| python/spora/ | measurement code used by the bench scripts |
| tests/ | unit tests, their inputs in tests/cases/, the logic testbench in tests/rtl/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and failure notes |
