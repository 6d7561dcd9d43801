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
           │                        ▼       │   bias ─► vco bias ───► 4-stage latch ring ─► 8 phase buffers ─► ph[7:0]
           │                    spora_ctrl ─┘  (beta      (band[1:0],        │                      │
           │          (sequencer, band search, lock,  multiplier) vctrl leg) │                      ▼
           │           bandwidth, pump scale, registers)                     │               sampler load, 4 lanes
           └──────────── fb ◄── 3 × TSPC 2/3 (N = 8..12) ◄── ph[0] ─────────┘
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 71e68b3 on 2026-12-20, which ran
`signoff run signoff/spora.toml` at the three corners (tt 1.20 V 27 C, ss 1.14 V 125 C, ff 1.26 V -40 C). Every
leaf cell was simulated from its schematic, since nothing is drawn yet. The verdict of that run was SIGNOFF FAIL
for one row (cycles_corners) that was not yet on the pending list; it is now listed in `signoff/pending` with
every other open row.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| range_low: band 0 bottom (MHz) | at most 400 | 323.9 | 278.9 | 356.1 | met |
| range_high: band 3 top (MHz) | at least 600 | 766.4 | 650.2 | 909.3 | met |
| band_overlap (%) | at least 5 | 26.2 | 12.5 | 33.6 | met |
| range_low_search, project row (MHz) | at most 387 | 323.9 | 278.9 | 356.1 | met |
| range_high_search, project row (MHz) | at least 619 | 766.4 | 650.2 | 909.3 | met |
| startup (us) | at most 1 | 0.044 | 0.065 | 0.025 | met |
| divider_count, project row | at most 0 | 0 | 0 | 0 | met |
| lock_typical, lock_corners: settling run locked | at least 1 | 1 | 1 | 1 | met |
| lock time in the settling run after the pumps start (us) | none | 1.46 | 1.40 | 1.42 | reported |
| static_offset in the settling run (ps) | none (stretch) | 12.4 | 29.4 | 6.7 | reported |
| cycles_typical, cycles_corners: count and sign | at least 1 | 1 | 0 | 1 | unmet at ss |
| power in narrow-mode lock at 600 MHz (mW) | at most 14 | 4.83 | | | met |
| pump_offset, worst of 20 mismatch samples (ps) | at most 50 | 134.5 | 256.4 | 107.0 | unmet |
| spur (dBc) | at most -33 | -74.6 | -68.1 | -80.6 | not signed: schematic pump, printed as spur_schematic_dbc |

At the slow corner the pump's static imbalance is larger than the 20 ps start error of the ten-cycle runs, so the
early run's first charge has the lock point's sign, although both runs converge. The pump offset is worst at the
top of the window. Part of it is edge skew between the PFD's complementary outputs, which the pump turns into
offset at 1 to 1.5 ps per ps. The change that keeps the wide leg biased in narrow mode raised the worst sample
from 168 to 256 ps, by a path not traced yet. Not yet measured, because their benches are not built: relock,
cold_lock, margin_narrow, margin_wide, jitter, model_narrow, model_wide, phase_spacing, logic_bench, logic_reset,
flow_routed, flow_setup and flow_hold.

## Set-up and use

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Icarus Verilog, Yosys, OpenROAD with the
kit's flow, and the sign-off command `signoff` (`signoff help`), which the project needs and does not contain.
Only `SIGNOFF PASS`, the last line of a signoff run, means signed off. `.ci/setup` installs the Debian packages
that are missing (make, Python 3 with NumPy and Matplotlib, patch) and checks the rest. On a fresh machine these
two commands, from the project root, do all the set-up. The first runs the whole loop at the typical corner, in
the real-number model fitted to the transistor blocks and for ten reference cycles on transistors, and prints
every figure of those two benches in about 15 minutes on 4 cores; it fails only when a bench cannot run. The
second builds everything from source and passes the tests:

    .ci/setup && make loop-typical
    .ci/setup && make test

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending` with its reason. `make crossings` runs each block's shortest bench at
the four crossing corners of supply, temperature and passives, outside CI, and `make logic` runs the logic bench
alone.

## Layout

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, the sources of every leaf netlist |
| spice/ | hand-written SPICE above the leaves: ring, divider, clock, core, controller wrapper |
| rtl/ | controller in SystemVerilog |
| model/ | real-number model of the loop and its scenario testbench, in SystemVerilog |
| benches/ | ngspice decks and the bench scripts |
| python/spora/ | measurement code used by the bench scripts, the model runner and the jitter budget |
| tests/ | unit tests, their inputs in tests/cases/, planted faults in tests/faults/, the logic testbenches in tests/rtl/ |
| signoff/ | sign-off configuration, the locked limits, the pending list, the typical-corner and crossing configurations |
| doc/ | datasheet, design review, failure notes, plot scripts in doc/plots/ and their PNGs in doc/img/ |
