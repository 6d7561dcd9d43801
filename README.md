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
ss 1.14 V 125 C, ff 1.26 V -40 C). In `signoff/spora.toml` every leaf cell is simulated from its schematic. The
charge pump is drawn and signed off in `signoff/spora_cp.toml`, whose row pump_offset_drawn is the only figure
below from an extracted layout. Its layout is held back from the loop benches, because with it the loop misses
lock_typical and cycles_typical at tt (pending item cp_in_loop, datasheet section 9). Each figure names its run
in the last column:

- A commit: `signoff sim signoff/spora.toml BENCH --corner C` of that commit. Between these commits and the
  head only documents and benches or circuits that do not reach the bench in question changed, except where
  the status says otherwise. 7602a3b holds the present design. For the model bench a58b235 differs from it
  only by the balance loop's compensation capacitor (failure note 4.22). It leaves the model bench's DC block
  runs as they were but filters the pump's noise, so the jitter estimate at tt moved from 29.4 to 29.2 ps.
- CI of 1f9831e: the run of `.ci/run` on a clean clone of commit 1f9831e on 2026-12-22 with an empty HOME. Both
  configurations ended in SIGNOFF OPEN with every failure on the pending list, the three planted faults of
  `signoff/spora.toml` and the layout fault of `signoff/spora_cp.toml` were caught, and the pump's DRC and LVS
  passed, in 34 minutes on 8 cores. The commits after it change only the documents and the pending reasons. Its
  other figures equal those of the runs named below, whose circuits it shares (the oscillator bench now sets rshunt, failure note
  1.22, which moved its figures by at most 0.2 %).
- CI of bace33b: the same for commit bace33b, earlier on 2026-12-22 (34 minutes, SIGNOFF OPEN). CI of 4f42b13
  names an earlier such run, for blocks that have not changed since. The 20-sample phase spacing moved from
  33.6, 38.8 and 32.3 ps in the CI run of 728f8e9 to the figures below, though the ring and its buffers did not
  change. A run at tt showed why: with an inert copy of the power-down switch that was added to the oscillator
  bias, commit 0ff79bb gave 42.6 ps instead of 33.6 ps, so the added device moved the kit's mismatch draw of
  the devices netlisted after it.

| Row | Limit | tt | ss | ff | Status | Run |
|---|---|---|---|---|---|---|
| range_low: band 0 bottom (MHz) | at most 400 | 355.6 | 374.4 | 349.5 | met | CI of 1f9831e |
| range_high: band 3 top (MHz) | at least 600 | 771.2 | 702.2 | 859.3 | met | CI of 1f9831e |
| band_overlap (%) | at least 5 | 28.0 | 13.51 | 41.2 | met | CI of 1f9831e |
| range_low_search, project (MHz) | at most 387 | 355.6 | 374.4 | 349.5 | met | CI of 1f9831e |
| range_high_search, project (MHz) | at least 638 | 771.2 | 702.2 | 859.3 | met | CI of 1f9831e |
| band_overlap_search, project (%) | at least 9.5 | 28.0 | 13.51 | 41.2 | met | CI of 1f9831e |
| kvco_ratio, project | at most 2 | 1.31 | 1.44 | 1.28 | met | CI of 1f9831e |
| vco_settled, vco_record, project | at most 0 | 0, 0 | 0, 0 | 0, 0 | met | CI of 1f9831e |
| startup (us) | at most 1 | 0.107 | 0.202 | 0.074 | met | b7541b4 |
| phase_spacing, worst of 20 samples (ps) | at most 10 | 42.6 | 46.1 | 41.6 | unmet | CI of bace33b |
| reset_delay, project (ps) | 150 to 200 | 179.2 | 180.6 | 165.8 | met | CI of 4f42b13 |
| quiet_threshold, project (ps) | 70 to 130 | 93.8 | 93.8 | 93.8 | met | CI of 4f42b13 |
| wide_threshold, project (ps) | 240 to 360 | 287.5 to 312.5 | 312.5 | 262.5 to 287.5 | met | CI of 4f42b13 |
| pump_offset_drawn, extracted pump, nominal (ps) | at most 50 | 67.8 | 48.6 | 52.4 | unmet at tt, ff | CI of 1f9831e |
| pump_offset, worst of 20 samples (ps) | at most 50 | 94.8 (8 samples above 50) | no figure (2 samples unsettled) | no figure (1 sample unsettled) | unmet | 7602a3b |
| divider_count, project | at most 0 | 0 | 0 | 0 | met | 2b1c2b4 |
| divider_ratio, project | at most 0.001 | 0.00024 | 0.00026 | 0.00015 | met | 2b1c2b4 |
| powerdown_current, project (uA) | at most 40 | 18.8 | 28.6 | 20.7 | met | b7541b4 |
| relock (us) | at most 3 | 0.337 | 0.475 | 0.238 | met | tt 7602a3b, ss and ff a58b235 |
| cold_lock (us) | at most 12 | 6.59 | 6.83 | 6.59 | met | tt 7602a3b, ss and ff a58b235 |
| margin_narrow (deg) | at least 45 | 66.1 | 65.6 | 65.5 | met | tt 7602a3b, ss and ff a58b235 |
| margin_wide (deg) | at least 45 | 52.9 | 57.3 | 47.0 | met | tt 7602a3b, ss and ff a58b235 |
| jitter, estimate (ps) | at most 12 | 29.2 | 35.5 | 22.6 | unmet | CI of 1f9831e |
| lock_typical, lock_corners: settling run locked | at least 1 | 1 | 0 (still settling) | 1 | lock_typical met, lock_corners unmet at ss | 7602a3b |
| static_offset in the settling run (ps) | none (stretch) | 16.0 | -12.4 (not locked) | 9.6 | reported | 7602a3b |
| model_narrow (%) | at most 20 | 13.8 | 22.6 | 15.5 | unmet at ss | 7602a3b |
| model_wide (%) | at most 20 | 8.7 | 21.2 | 21.7 | unmet at ss, ff | 7602a3b |
| cycles_typical, cycles_corners: count and sign | at least 1 | 1 | 0 | 1 | unmet at ss | CI of bace33b |
| power in narrow-mode lock at 600 MHz (mW) | at most 14 | 12.85 |  |  | met | 7602a3b |
| spur (dBc) | at most -33 | -67.9 (schematic) | -75.2 (schematic) | -65.7 (schematic) | not signed: schematic pump, printed as spur_schematic_dbc | CI of bace33b |
| logic_bench: failures | at most 0 | 0 |  |  | met | 7ebf1b0 |
| logic_reset: unknown outputs | at most 0 | 0 |  |  | met | 7ebf1b0 |
| flow_routed: violations | at most 0 | 0 |  |  | met | CI of bace33b |
| flow_setup, flow_hold: worst slack (ns) | at least 0 | setup 3.221, hold 0.0955 |  |  | met | CI of bace33b |

Open rows, with their reasons and attempts, stand in `signoff/pending`. The loop holds lock on transistors at tt
and ff. At ss the first switch to narrow mode steps vctrl by about 1 mV and the loop falls back to wide mode, and
the second switch holds but has not settled within the run. The phase spacing misses by over three times, mostly
from the threshold and length spread of the ring's 0.13 um devices and from a phase buffer that decides late. The
jitter estimate is shared about equally by the bias chain and the ring's own devices. The pump offset misses
through the balance amplifier's offset and, at ss, the PFD's mismatch. The drawn pump's offset moves with the wiring of its switch gate lines, and
the spur row waits for the drawn pump to hold the loop.

## Set-up and use

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Icarus Verilog, Yosys, OpenROAD with the
kit's flow, Magic, netgen, KLayout's Python module in `$PYTHON_EXE`, and the sign-off command `signoff`
(`signoff help`), which the project needs and does not contain. `make all` draws the charge pump in Magic
(`make layout`) and builds its reduced simulation netlist from `signoff extract` (`make simnet`).
Only `SIGNOFF PASS`, the last line of a signoff run, means signed off. `.ci/setup` installs the Debian packages
that are missing (make, Python 3 with NumPy and Matplotlib, patch) and checks the rest. On a fresh machine these
two commands, from the project root, do all the set-up. The first runs the whole loop at the typical corner, in
the real-number model fitted to the transistor blocks and for ten reference cycles on transistors, and prints
every figure of those two benches in about 15 minutes on 4 cores; it fails only when a bench cannot run. The
second builds everything from source and passes the tests:

    .ci/setup && make loop-typical
    .ci/setup && make test

`make signoff` runs the whole sign-off on both configurations (`signoff/spora.toml` for the PLL and
`signoff/spora_cp.toml` for the drawn pump), and `.ci/run` is what CI runs. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending` with its reason. `make crossings` runs each block's shortest bench at
the four crossing corners of supply, temperature and passives, outside CI, and `make logic` runs the logic bench
alone.

## Layout

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, the sources of every leaf netlist |
| layout/ | the charge pump's Magic layout script, its GDS step and its extraction configuration |
| spice/ | hand-written SPICE above the leaves: ring, divider, clock, core, controller wrapper |
| rtl/ | controller in SystemVerilog |
| model/ | real-number model of the loop and its scenario testbench, in SystemVerilog |
| benches/ | ngspice decks and the bench scripts |
| python/spora/ | measurement code used by the bench scripts, the model runner and the jitter budget |
| tests/ | unit tests, their inputs in tests/cases/, planted faults in tests/faults/, the logic testbenches in tests/rtl/ |
| signoff/ | sign-off configurations of the PLL and the drawn pump, the locked limits, the pending list, the typical-corner and crossing configurations |
| doc/ | datasheet, design review, failure notes, plot scripts in doc/plots/ and their PNGs in doc/img/ |
