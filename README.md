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

- CI: the run of `.ci/run` on a clean clone of commit 4f42b13 on 2026-12-21. That run used the earlier bench
  time-outs, so the vco and cycles benches timed out in it, and its divider bench still drove the phase buffer
  without the buffer's new vbn port; their figures come from the runs named instead.
- a73c7a0, 0ccd18c, 0398ad5, 9726aa8: `signoff sim signoff/spora.toml BENCH --corner C` of that commit. The
  circuits of the bench in question are the same as in 4f42b13, except that the pump of 0ccd18c has its present
  currents and the divider bench of 0398ad5 its present phase-buffer bias.

| Row | Limit | tt | ss | ff | Status | Run |
|---|---|---|---|---|---|---|
| range_low: band 0 bottom (MHz) | at most 400 | 354.5 | 373.3 | 348.0 | met | a73c7a0 |
| range_high: band 3 top (MHz) | at least 600 | 771.0 | 703.5 | 858.4 | met | a73c7a0 |
| band_overlap (%) | at least 5 | 28.1 | 13.6 | 41.4 | met | a73c7a0 |
| range_low_search, project (MHz) | at most 387 | 354.5 | 373.3 | 348.0 | met | a73c7a0 |
| range_high_search, project (MHz) | at least 638 | 771.0 | 703.5 | 858.4 | met | a73c7a0 |
| band_overlap_search, project (%) | at least 9.5 | 28.1 | 13.6 | 41.4 | met | a73c7a0 |
| kvco_ratio, project | at most 2 | 1.31 | 1.43 | 1.28 | met | a73c7a0 |
| vco_settled, vco_record, project | at most 0 | 0, 0 | 0, 0 | 0, 0 | met | a73c7a0 |
| startup (us) | at most 1 | 0.106 | 0.201 | 0.074 | met | CI |
| phase_spacing (ps) | at most 10 | 34.6 | 37.7 | 30.1 (19 samples) | unmet | CI |
| reset_delay, project (ps) | 150 to 200 | 179.2 | 180.6 | 165.8 | met | CI |
| quiet_threshold, project (ps) | 70 to 130 | 93.8 | 93.8 | 93.8 | met | CI |
| wide_threshold, project (ps) | 240 to 360 | 287.5 to 312.5 | 312.5 | 262.5 to 287.5 | met | CI |
| pump_offset, worst of 20 samples (ps) | at most 50 | 50.4 | no figure (19 samples reach 111.7) | no figure (19 samples reach 43.0) | unmet | CI |
| divider_count, project | at most 0 | 0 | 0 | 0 | met | 0398ad5 |
| divider_ratio, project | at most 0.001 | 0.00044 | 0.00144 | 0.00138 | unmet at ss, ff | 0398ad5 |
| relock (us) | at most 3 | 0.356 | 0.495 | 0.238 | met | CI |
| cold_lock (us) | at most 12 | 6.61 | 6.77 | 6.61 | met | CI |
| margin_narrow (deg) | at least 45 | 66.1 | 65.6 | 65.5 | met | CI |
| margin_wide (deg) | at least 45 | 52.9 | 57.3 | 47.0 | met | CI |
| jitter, estimate (ps) | at most 12 | 58.2 | 68.8 | 46.3 | unmet | CI |
| lock_typical, lock_corners: settling run locked | at least 1 | not seen | 0 | not seen | unmet at ss | CI |
| static_offset in the settling run (ps) | none (stretch) | not seen | 26.2 | not seen | reported | CI |
| model_narrow (%) | at most 20 | not seen | no figure | not seen | unmet at ss | CI |
| model_wide (%) | at most 20 | not seen | 25.8 | not seen | unmet at ss | CI |
| cycles_typical, cycles_corners: count and sign | at least 1 | 1 | 0 | 1 | unmet at ss | 0ccd18c |
| power in narrow-mode lock at 600 MHz (mW) | at most 14 | 10.93 |  |  | met | 0ccd18c |
| spur (dBc) | at most -33 | -67.8 (schematic) | -68.3 (schematic) | -64.1 (schematic) | not signed: schematic pump, printed as spur_schematic_dbc | 0ccd18c |
| logic_bench: failures | at most 0 | 0 |  |  | met | CI |
| logic_reset: unknown outputs | at most 0 | 0 |  |  | met | CI |
| flow_routed: violations | at most 0 | 0 |  |  | met | CI |
| flow_setup, flow_hold: worst slack (ns) | at least 0 | setup 3.656, hold 0.0975 |  |  | met | CI |

Open rows, with their reasons and attempts, stand in `signoff/pending`. The phase spacing misses by over three
times at every corner and its cause is not found. The pump offset misses at tt by 0.4 ps and has no figure at ss and ff,
after the pump currents were lowered to hold the loop gain. The jitter estimate is dominated by the replica bias's
devices, whose noise reaches the ring through vbp unfiltered. The spur row waits for the pump's layout. The CI
run's loop benches at tt and ff were still running, past 60 CPU-minutes each, when this table was written, so
their figures are marked as not seen.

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
