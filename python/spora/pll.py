# ==============================================================================
#  pll.py                    deck pieces shared by the loop benches
# ==============================================================================

import os
from pathlib import Path

import numpy as np

from . import edges, ngspice, spur, waves

ROOT            = Path(__file__).resolve().parents[2]
KIT_CELLS       = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
REFERENCE_HZ    = 50e6
WINDOW_MARGIN   = 0.35
EDGE_S          = 60e-12
SOURCE_OHM      = 1e3
PHASES          = 8
RING_STEPS      = 60
REACH           = 34 / 32

# Inner filter nodes that hold charge between vctrl and C1 (spora_lpf names).
# rb1 and rb2 join rppd segments only. KLU refuses an .ic on them (no matrix
# entry), so decks on KLU leave them to the operating point, which puts them
# at the voltage of r1 and vc1; on the default solver an operating point
# without them can meet a singular matrix (failure note 11.1).
FILTER_NODES    = ("r1", "rb1", "rb2", "vc1")
RPPD_JOINTS     = ("rb1", "rb2")

# Start state, as fractions of vdd. The ring stage outputs hold one step of a
# travelling edge at full swing (the step between stages 2 and 3), so every
# phase buffer starts at a rail and ph0 is low. The divider starts three clock
# cycles before fb rises, where every cell clock is low.
RING_START      = (("a0", 0.70), ("b0", 0.99), ("a1", 0.70), ("b1", 0.99),
                   ("a2", 0.70), ("b2", 0.99), ("a3", 0.99), ("b3", 0.70))
DIVIDER_START   = (("xcell0.state_b", 1), ("xcell0.mod_b", 1), ("xcell1.state_b", 1),
                   ("xcell1.mod_b", 1), ("xcell2.state_b", 0), ("xcell2.mod_b", 1))
# Each dummy divider input is a first cell dividing by two. Its two latches
# are set too, because without them the operating point fails to converge.
DUMMY_START     = (("state_b", 1), ("mod_b", 1))
DUMMIES         = 7

# PFD flip-flops reset, so it starts idle
PFD_START       = (("q_up", 0), ("q_dn", 0))


def window(vdd):
    """Control window (V) at this supply."""
    return WINDOW_MARGIN, vdd - WINDOW_MARGIN


def divider_bits(ratio):
    """p2, p1, p0 for N = 8 + 4 p2 + 2 p1 + p0."""
    if int(ratio) != ratio or not 8 <= ratio <= 15:
        raise ValueError(f"the divider counts 8 to 15, not {ratio!r}")
    code = int(ratio) - 8
    return (code >> 2) & 1, (code >> 1) & 1, code & 1


def pump_scale(ratio):
    """scale1, scale0 of the pump current for N: code 0 at N = 8, 1 at 9, 2 at 10 and 11, 3 from 12."""
    divider_bits(ratio)
    code = 0 if ratio <= 8 else 1 if ratio == 9 else 2 if ratio <= 11 else 3
    return code >> 1, code & 1


def includes(corner, *levels):
    """Models and corner, the leaf netlists, the kit's cells, then the SPICE levels named."""
    lines = [f'.include "{corner["header"]}"', f'.include "{corner["netlist"]}"',
             f'.include "{os.path.expandvars(KIT_CELLS)}"']
    lines += [f'.include "{ROOT / "spice" / level}.spice"' for level in levels]
    return "\n".join(lines)


def supplies(vdd):
    """PLL supply, and a separate receiver supply for the sampler loads."""
    return f"vdd vdd 0 {vdd}\nvrx vrx 0 {vdd}"


def clock_source(name, vdd, delay, period=1 / REFERENCE_HZ):
    """A clock with real edges through a source resistance into a kit buffer; delay None holds it low."""
    if delay is None:
        source = f"v{name}src {name}src 0 0"
    else:
        high = period / 2 - EDGE_S
        source = f"v{name}src {name}src 0 pulse(0 {vdd} {delay:.9e} {EDGE_S} {EDGE_S} {high:.9e} {period:.9e})"
    return f"{source}\nr{name}src {name}src {name}in {SOURCE_OHM}\nx{name}buf {name} {name}in vdd 0 sg13g2_buf_2"


def step_source(name, vdd, time):
    """A logic step up at time (s), through a kit buffer. None holds it low and 0 high."""
    if time is None or time == 0:
        source = f"v{name}src {name}src 0 {0 if time is None else vdd}"
    else:
        source = f"v{name}src {name}src 0 pwl(0 0 {time:.9e} 0 {time + EDGE_S:.9e} {vdd})"
    return f"{source}\nx{name}buf {name} {name}src vdd 0 sg13g2_buf_1"


def sampler_loads():
    """Each phase drives its four-lane sampler load, fed from the receiver supply."""
    return "\n".join(f"xload{k} ph{k} vrx 0 spora_sampler_load" for k in range(PHASES))


def pump_start(path, vctrl, vdd, klu=False):
    """Filter of a pump path charged to vctrl and its PFD idle, as .ic node settings; on KLU
    without the rppd joints."""
    inners = [inner for inner in FILTER_NODES if not (klu and inner in RPPD_JOINTS)]
    nodes = [f"v({node})={vctrl:.6f}" for node in ("vctrl", *(f"{path}.xlpf.{inner}" for inner in inners))]
    return nodes + [f"v({path}.xpfd.{node})={share * vdd:.4f}" for node, share in PFD_START]


def clock_start(clock, vdd):
    """Ring, divider and dummy divider inputs of a clock instance in their start state."""
    nodes = [f"v({clock}.xring.{node})={share * vdd:.4f}" for node, share in RING_START]
    nodes += [f"v({clock}.xdiv.{node})={share * vdd:.4f}" for node, share in DIVIDER_START]
    return nodes + [f"v({clock}.xdum{index}.{node})={share * vdd:.4f}"
                    for index in range(1, DUMMIES + 1) for node, share in DUMMY_START]


def ic_card(nodes):
    """One .ic card, four settings a line."""
    return ".ic " + "\n+ ".join(" ".join(nodes[index:index + 4]) for index in range(0, len(nodes), 4))


def initial_conditions(path, vctrl, vdd, clock=None, klu=False):
    """Filter of the pump path charged to vctrl and its PFD idle, and the ring and divider of clock in their start state."""
    return ic_card(pump_start(path, vctrl, vdd, klu) + (clock_start(clock, vdd) if clock else []))


def rising(table, name, vdd, minimum=1):
    """Rising crossings of vdd/2 of one traced node."""
    return edges.crossings(table["time"], table[name], vdd / 2, "rise", minimum)


def falling(table, name, vdd, minimum=1):
    """Falling crossings of vdd/2 of one traced node."""
    return edges.crossings(table["time"], table[name], vdd / 2, "fall", minimum)


def run_table(deck, folder, name, vectors):
    """Run a deck that ends in `wrdata NAME.txt vectors`, and read the table back."""
    ngspice.run(deck, folder, name)
    return waves.read_table(Path(folder) / f"{name}.txt", vectors)


def frequency(table, name, vdd, start):
    """Mean frequency (Hz) of a node from its rising edges after start (s)."""
    times = rising(table, name, vdd, 3)
    times = times[times >= start]
    if times.size < 3:
        raise ValueError(f"{name} has {times.size} rising edges after {start:.3g} s, three or more needed")
    return (times.size - 1) / (times[-1] - times[0])


def divider_delay(table, vdd, start):
    """Mean delay (s) from a ph0 rising edge to the fb rising edge that follows it, after start (s)."""
    clock = rising(table, "v(ph0)", vdd, 2)
    divided = rising(table, "v(fb)", vdd, 1)
    divided = divided[(divided >= start) & (divided > clock[0])]
    if divided.size < 1:
        raise ValueError(f"v(fb) has no rising edge after {start:.3g} s with a ph0 edge before it")
    before = clock[np.searchsorted(clock, divided, side="left") - 1]
    return float(np.mean(divided - before))


def fitted_frequency(table, name, vdd, start):
    """Frequency (Hz) of a node from a least-squares line through its rising edges after start (s)."""
    times = rising(table, name, vdd, 3)
    times = times[times >= start]
    if times.size < 3:
        raise ValueError(f"{name} has {times.size} rising edges after {start:.3g} s, three or more needed")
    return 1 / spur.ideal_clock(times)[1]


def ring_step(hertz):
    """Largest time step (s) for a ring run: 60 steps a cycle at hertz."""
    if not hertz > 0:
        raise ValueError(f"frequency must be positive, not {hertz!r}")
    return 1 / (RING_STEPS * hertz)


def clock_deck(corner, label, band, ratio, vctrl, stop, step, vectors):
    """Bias, ring, phase buffers and divider with their loads, vctrl from a source: the free ring.

    ib_cp feeds a diode-connected PMOS, as the pump's input mirror would.
    """
    vdd = corner["vdd"]
    p2, p1, p0 = divider_bits(ratio)
    rail = {0: "0", 1: "vdd"}
    return f"""* {label}
{includes(corner, "spora_sampler_load", "spora_ring", "spora_divider", "spora_clock")}

* supplies and control voltage
{supplies(vdd)}
vctrl vctrl 0 {vctrl:.6f}

* bias, ring, buffers and divider
xbias 0 ib_cp ib_vco vdd 0 spora_bias
xcpload ib_cp ib_cp vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xclock vctrl {rail[band >> 1]} {rail[band & 1]} 0 ib_vco {rail[p2]} {rail[p1]} {rail[p0]}
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb vdd 0 spora_clock
{sampler_loads()}

{ic_card(clock_start("xclock", vdd))}
.tran {step:.3e} {stop:.9e} 0 {step:.3e}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata {label}.txt {" ".join(vectors)}
.endc
.end
"""


def ring_runs(corner, cases, ratio, stop, step, vectors=("v(ph0)", "v(fb)"), parallel=2):
    """Free ring on clock decks for each (name, band, vctrl), parallel at a time: {name: table}."""
    tables = {}
    for first in range(0, len(cases), parallel):
        started = [(name, ngspice.start(clock_deck(corner, name, band, ratio, vctrl, stop, step, list(vectors)),
                                        corner["folder"], name))
                   for name, band, vctrl in cases[first:first + parallel]]
        for name, handle in started:
            ngspice.finish(handle)
            tables[name] = waves.read_table(Path(corner["folder"]) / f"{name}.txt", list(vectors))
    return tables


def reaching_band(corner, ratio, stop, step, settle, prefix="top"):
    """Lowest band that runs REACH times the target at the top of the window, as the band search
    takes it, and the tops run on the way: (band, {band: (hertz, table)}). Bands are run in pairs."""
    target = ratio * REFERENCE_HZ
    high = window(corner["vdd"])[1]
    tops = {}
    for first in (0, 2):
        tables = ring_runs(corner, [(f"{prefix}_b{band}", band, high) for band in (first, first + 1)],
                           ratio, stop, step)
        for band in (first, first + 1):
            table = tables[f"{prefix}_b{band}"]
            tops[band] = (frequency(table, "v(ph0)", corner["vdd"], settle), table)
        for band in (first, first + 1):
            if tops[band][0] >= REACH * target:
                return band, tops
    raise ngspice.SimulationError(f"no band reaches {REACH * target / 1e6:.1f} MHz at the top of the window")


def core_deck(corner, label, band, ratio, vctrl, stop, step, vectors, ref_delay=None, enable_time=None):
    """Every block on transistors: the core with its sampler loads, narrow mode, preset off.

    The pumps are enabled at enable_time (None: never, 0: from the start) and the reference
    is held low when ref_delay is None, so the same deck serves to measure the free ring
    and to close the loop.
    """
    vdd = corner["vdd"]
    p2, p1, p0 = divider_bits(ratio)
    scale1, scale0 = pump_scale(ratio)
    rail = {0: "0", 1: "vdd"}
    return f"""* {label}
{includes(corner, "spora_sampler_load", "spora_ring", "spora_divider", "spora_clock", "spora_core")}

* supplies and stimulus
{supplies(vdd)}
{clock_source("ref", vdd, ref_delay)}
{step_source("en", vdd, enable_time)}

* core: pd 0, narrow, no preset, window middle, band and divider static
xcore ref 0 en 0 0 0 vdd {rail[scale1]} {rail[scale0]} {rail[band >> 1]} {rail[band & 1]} {rail[p2]} {rail[p1]} {rail[p0]}
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb up dn quiet wpulse vctrl vdd 0 spora_core
{sampler_loads()}

{initial_conditions("xcore.xpath", vctrl, vdd, clock="xcore.xclock", klu=True)}

* An internal node of the extracted pump's rppd segments can leave the
* operating point to source stepping after a singular matrix (failure note
* 1.31). 1 TOhm from every node, as in the pump's own decks, removes it and
* moves vctrl's current by under 1 pA.
.options rshunt=1e12
* KLU, with gmin stepping from the start of the operating point (failure
* note 11.1).
.options klu noopiter
.tran {step:.3e} {stop:.9e} 0 {step:.3e}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata {label}.txt {" ".join(vectors)}
.endc
.end
"""
