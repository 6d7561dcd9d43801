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
ss 1.14 V 125 C, ff 1.26 V -40 C). Every leaf cell is simulated from its schematic except the charge pump, which is
drawn and simulated from its extraction. "No figure" marks a corner where the bench stopped before the row's
figure; the reasons are in `signoff/pending` and in the notes below the table.

| Row | Limit | tt | ss | ff | Status | Run |
|---|---|---|---|---|---|---|
| range_low: band 0 bottom (MHz) | at most 400 | 316.4 | 291.0 | 332.1 | met | commit 3175f75 |
| range_high: band 3 top (MHz) | at least 600 | 819.7 | 673.0 | 960.6 | met | commit 3175f75 |
| band_overlap (%) | at least 5 | 17.70 | 12.90 | 21.31 | met | commit 3175f75 |
| range_low_search, project (MHz) | at most 387 | 316.4 | 291.0 | 332.1 | met | commit 3175f75 |
| range_high_search, project (MHz) | at least 638 | 819.7 | 673.0 | 960.6 | met | commit 3175f75 |
| band_overlap_search, project (%) | at least 9.5 | 17.70 | 12.90 | 21.31 | met | commit 3175f75 |
| kvco_ratio, project | at most 2 | 1.523 | 1.627 | 1.519 | met | commit 3175f75 |
| vco_settled, vco_record, project | at most 0 | 0, 0 | 0, 0 | 0, 0 | met | commit 3175f75 |
| startup (us) | at most 1 | no figure | no figure | no figure | unmet: the filtered oscillator bias settles to within 5 % only after the 1 us limit | commit ffb63f1 |
| phase_spacing, worst of 20 samples (ps) | at most 10 | 28.73 | 30.36 | 32.96 | unmet | commit b7589a5 |
| divider_count, project | at most 0 | 0 | 0 | 0 | met | commit 3175f75 |
| divider_ratio, project | at most 0.001 | 0.00010 | 0.00017 | 0.00006 | met | commit 3175f75 |
| reset_delay, project (ps) | 150 to 200 | 174.4 | 196.2 | 154.9 | met | CI of c4e53b5 |
| pulse_match, stretch, sigma of 20 samples (ps) | none | | 4.10 | | reported | CI of c4e53b5 |
| quiet_threshold, project (ps) | 70 to 130 | 93.75 | 93.75 | 93.75 | met | CI of c4e53b5 |
| wide_threshold, project (ps) | 240 to 360 | 287.5 | 312.5 | 262.5 | met | CI of c4e53b5 |
| powerdown_current, project (uA) | at most 40 | 22.18 | 31.69 | 24.29 | met | commit 3175f75 |
| pump_offset, worst of 20 samples (ps) | at most 50 | 44.2 | 57.2 (19 of 20 samples) | 51.5 | unmet at ss, ff | CI of c4e53b5 |
| pump_offset_drawn, nominal devices (ps) | at most 50 | 19.6 | 26.6 | 23.2 | met | CI of c4e53b5 |
| sub_ratio, project | 0.85 to 1.15 | 1.005 | 1.009 | 1.007 | met | CI of c4e53b5 |
| mode_kick, project (fC) | at most 20 | 8.64 | 8.41 | 9.75 | met | CI of c4e53b5 |
| relock (us) | at most 3 | 0.337 | 0.475 | no figure | open at ff | commit b7589a5 |
| cold_lock (us) | at most 12 | 6.29 | 6.29 | no figure | open at ff | commit b7589a5 |
| margin_narrow (deg) | at least 45 | 66.6 | 67.2 | no figure | open at ff | commit b7589a5 |
| margin_wide (deg) | at least 45 | 31.2 | 35.7 | no figure | unmet at tt, ss | commit b7589a5 |
| jitter, estimate (ps) | at most 12 | 21.6 | 23.3 | no figure | unmet | commit b7589a5 |
| pump_dc_error, project (%) | at most 3 | 0.096 | 0.188 | no figure | open at ff | commit b7589a5 |
| loop_gain_low, loop_gain_high, project | 0.75 to 1.5 | 1.086 to 2.70 | 0.886 to 2.35 | no figure | unmet at tt, ss | commit b7589a5 |
| transfer_linear, project (%) | at most 10 | 10.22 | 9.49 | no figure | unmet at tt | commit b7589a5 |
| transfer_settled, project (points) | at most 0 | 9 | 8 | no figure | unmet at tt, ss | commit b7589a5 |
| lock_typical, lock_corners: settling run locked | at least 1 | 1 | 1 | 1 | met | commit b7589a5 |
| static_offset in the settling run, stretch (ps) | none | -8.6 | -22.1 | -24.9 | reported | commit b7589a5 |
| model_narrow (%) | at most 20 | 21.39 | 29.09 | no figure | unmet at tt, ss | commit b7589a5 |
| model_wide (%) | at most 20 | 8.54 | 4.23 | no figure | open at ff | commit b7589a5 |
| transfer_linear_loop, transfer_settled_loop, project | at most 10 %, 0 | 9.91 %, 9 | 9.55 %, 8 | no figure | unmet at tt, ss | commit b7589a5 |
| cycles_typical, cycles_corners | at least 1 | 0 | 1 | 1 | unmet at tt | commit b7589a5 |
| power in narrow-mode lock at 600 MHz (mW) | at most 14 | 13.73 | 13.11 | 15.05 | met at tt, the only corner with a limit | commit b7589a5 |
| spur (dBc) | at most -33 | -64.26 | -68.47 | -68.20 | met | commit b7589a5 |
| logic_bench: failures | at most 0 | 0 | | | met | CI of c4e53b5 |
| logic_reset: unknown outputs | at most 0 | 0 | | | met | CI of c4e53b5 |
| flow_routed: violations | at most 0 | 0 | | | met | CI of c4e53b5 |
| flow_setup, flow_hold: worst slack (ns) | at least 0 | setup 3.054, hold 0.102 | | | met | CI of c4e53b5 |

Each figure names its run in the last column. "CI of c4e53b5" is the run of `.ci/run` on a clean clone of commit
c4e53b5 on 2026-12-22 with an empty HOME. It took 96 min 39 s on 8 cores and 572 CPU-minutes. Both configurations
ended in SIGNOFF FAIL, because `signoff/pending` still held the earlier design's rows. Every failure of that run is
now on the list: 19 rows and the bypass fault of `signoff/spora.toml`, and nothing of `signoff/spora_cp.toml`,
where DRC, LVS, the extraction, the pump row and the layout fault passed. Since then the oscillator bias was
rebuilt so that the bands hold on hot dies (commit 3175f75, failure note 1.24). The rows of the vco, bias, ring,
divider, powerdown, cycles, model and loop benches come from `signoff sim` runs of one bench at one corner on the commit
that the row names; the other rows, from CI of c4e53b5, hold the earlier oscillator and were not rerun.
The latest CI run, of `.ci/run` on a clean clone of commit 05e3795 on 2026-12-24 with an empty HOME, took 101 min 32 s on
8 cores and 627 CPU-minutes (pending item ci_time), after the loop bench's settling and step runs, the core's deck
and the power-down bench moved to KLU (failure note 11.1); `signoff/spora.toml` ended in SIGNOFF OPEN (27 of 46 spec items, 3 of 4 faults, every failure on
`signoff/pending`) and `signoff/spora_cp.toml` in SIGNOFF PASS.

Open rows, with their reasons and attempts, stand in `signoff/pending`. The charge pump is drawn and in the loop.
Its drivers' wiring still stretches the up switch's on-time, which leaves about 20 ps of static offset and a charge
near lock of 1.5 to 2.5 times the pump's DC current. That extra gain takes margin_wide and loop_gain_high out of
their limits at tt and ss and makes model_narrow miss. At ff the model bench stops because the wide transfer's lock
point lies outside its small-signal points, and the loop bench makes no model comparison there (datasheet sections
7 and 9, failure notes 9.14, 10.12 and 10.13). The loop locks at tt, ss and ff. The cycles bench passes at ss and ff and misses its shrink test
at tt, where its vctrl search lands within 10 ppm of 600 MHz and the late run sits at the pump's lock point (failure
note 1.28). The filtered oscillator bias settles to within 5 % only after the 1 us start-up limit (row startup).
The phase spacing misses by about three times, from the threshold and length spread of the ring's 0.13 um devices
and from a phase buffer that decides late, and the jitter estimate is shared by the bias chain and the ring's own
devices; both wait for the rebuilt ring.

## Set-up and use

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Icarus Verilog, Yosys, OpenROAD with the
kit's flow, Magic, netgen, KLayout's Python module in `$PYTHON_EXE`, and the sign-off command `signoff`
(`signoff help`), which the project needs and does not contain. `make all` draws the charge pump in Magic
(`make layout`) and builds its reduced simulation netlist from `signoff extract` (`make simnet`).
Only `SIGNOFF PASS`, the last line of a signoff run, means signed off. `.ci/setup` installs the Debian packages
that are missing (make, Python 3 with NumPy and Matplotlib, patch) and checks the rest. On a fresh machine these
two commands, from the project root, do all the set-up. The first runs the whole loop at the typical corner, in
the real-number model fitted to the transistor blocks and for ten reference cycles on transistors, and prints
signoff's table of those two benches' rows against their limits. The two benches took 27.1 CPU-minutes at tt
(commit b7589a5) and 17.1 (commit 6fb9131, the core's deck on KLU). It exits non-zero while any of those rows is missed or has no figure, as margin_wide,
jitter, loop_gain_high, transfer_linear, transfer_settled and cycles_typical at tt now are (`signoff/pending`). The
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
| signoff/ | sign-off configurations of the PLL and the drawn pump, the locked limits, the pending list, the model bench's rows that two configurations share, the typical-corner and crossing configurations |
| doc/ | datasheet, design review, failure notes, plot scripts in doc/plots/ and their PNGs in doc/img/ |
