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

The table gives every row of the specification and the project's own rows at the three corners (tt 1.20 V 27 C,
ss 1.14 V 125 C, ff 1.26 V -40 C). Every leaf cell was simulated from its schematic, since nothing is drawn yet.
Each figure names its run in the last column:

- CI: the run of `.ci/run` on a clean clone of commit 728f8e9 on 2026-12-21 (or of 4f42b13 where it says so).
  The commits after it change the documents, the pending reasons and the fault repairs of failure notes 5.18
  to 5.20, which move no figure of the clean design that was checked (model bench at ff, vco noise post at tt).
- A commit: `signoff sim signoff/spora.toml BENCH --corner C` of that commit. Between these commits and the
  head only benches and circuits that do not reach the bench in question changed, except where the status
  says otherwise. cdba0f6 holds the repaired sub-pump balance loop, but not yet the larger replica bias of
  020daa5, whose K_VCO at the lock point differs by under 1 %.

| Row | Limit | tt | ss | ff | Status | Run |
|---|---|---|---|---|---|---|
| range_low: band 0 bottom (MHz) | at most 400 | 355.1 | 374.3 | 348.7 | met | 020daa5 |
| range_high: band 3 top (MHz) | at least 600 | 770.5 | 701.8 | 858.3 | met | 020daa5 |
| band_overlap (%) | at least 5 | 28.1 | 13.55 | 41.6 | met | 020daa5 |
| range_low_search, project (MHz) | at most 387 | 355.1 | 374.3 | 348.7 | met | 020daa5 |
| range_high_search, project (MHz) | at least 638 | 770.5 | 701.8 | 858.3 | met | 020daa5 |
| band_overlap_search, project (%) | at least 9.5 | 28.1 | 13.55 | 41.6 | met | 020daa5 |
| kvco_ratio, project | at most 2 | 1.31 | 1.44 | 1.28 | met | 020daa5 |
| vco_settled, vco_record, project | at most 0 | 0, 0 | 0, 0 | 0, 0 | met | 020daa5 |
| startup (us) | at most 1 | 0.107 | 0.202 | 0.074 | met | 020daa5 |
| phase_spacing, worst of 20 samples (ps) | at most 10 | 33.6 | 38.8 | 32.3 | unmet | CI |
| reset_delay, project (ps) | 150 to 200 | 179.2 | 180.6 | 165.8 | met | CI of 4f42b13 |
| quiet_threshold, project (ps) | 70 to 130 | 93.8 | 93.8 | 93.8 | met | CI of 4f42b13 |
| wide_threshold, project (ps) | 240 to 360 | 287.5 to 312.5 | 312.5 | 262.5 to 287.5 | met | CI of 4f42b13 |
| pump_offset, worst of 20 samples (ps) | at most 50 | 99.7 | no figure (17 samples reach 113.4) | no figure (18 samples reach 85.2) | unmet | 06a6cf6, ff CI |
| divider_count, project | at most 0 | 0 | 0 | 0 | met | 57b46cf |
| divider_ratio, project | at most 0.001 | 0.00024 | 0.00011 | 0.00034 | met | 57b46cf |
| relock (us) | at most 3 | 0.337 | 0.475 | 0.238 | met | 06a6cf6 |
| cold_lock (us) | at most 12 | 6.59 | 6.79 | 6.61 | met | 06a6cf6 |
| margin_narrow (deg) | at least 45 | 66.1 | 65.6 | 65.5 | met | 06a6cf6 |
| margin_wide (deg) | at least 45 | 52.9 | 57.3 | 47.0 | met | 06a6cf6 |
| jitter, estimate (ps) | at most 12 | 29.3 | 35.6 | 22.9 | unmet | 06a6cf6 |
| lock_typical, lock_corners: settling run locked | at least 1 | 0 | 0 | 0 | unmet | CI |
| static_offset in the settling run (ps) | none (stretch) | 375.5 (not locked) | -11.9 (not locked) | -69.8 (not locked) | reported | CI |
| model_narrow (%) | at most 20 | 16.4 | no figure | 19.98 | unmet at ss | CI |
| model_wide (%) | at most 20 | 8.6 | 24.4 | 20.6 | unmet at ss, ff | CI |
| cycles_typical, cycles_corners: count and sign | at least 1 | 1 | 0 | 1 | unmet at ss | CI |
| power in narrow-mode lock at 600 MHz (mW) | at most 14 | 12.84 |  |  | met | 06a6cf6 |
| spur (dBc) | at most -33 | -69.8 (schematic) | -66.1 (schematic) | -70.7 (schematic) | not signed: schematic pump, printed as spur_schematic_dbc | CI |
| logic_bench: failures | at most 0 | 0 |  |  | met | CI |
| logic_reset: unknown outputs | at most 0 | 0 |  |  | met | CI |
| flow_routed: violations | at most 0 | 0 |  |  | met | CI of 4f42b13 |
| flow_setup, flow_hold: worst slack (ns) | at least 0 | setup 3.656, hold 0.0975 |  |  | met | CI of 4f42b13 |

Open rows, with their reasons and attempts, stand in `signoff/pending`. The loop does not hold lock on
transistors at any corner: at the switch from wide to narrow mode the pump's bias lines move and the sub pump
falls out of balance for hundreds of ns, and the phase error then runs past the wide threshold. A pump that
steers the wide leg's master copies instead of cutting them locks at tt (branch pump-steer) and is not merged
until the other corners and pump rows are run on it. The phase spacing
misses by over three times, mostly from the threshold and length spread of the ring's 0.13 um devices and from a
phase buffer that decides late. The jitter estimate is now shared about equally by the bias chain and the ring's
own devices. The pump offset rose at typical with the repaired balance loop, whose sense resistor turns the
balance amplifier's offset into imbalance. The spur row waits for the pump's layout.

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
