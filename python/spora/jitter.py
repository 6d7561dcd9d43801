# ==============================================================================
#  jitter.py                 jitter budget from .noise and the ISF
# ==============================================================================
# ngspice has no periodic noise analysis and its devices are silent in a
# transient, so every figure here is an estimate: device noise from .noise at
# bias points, the ring's sensitivity from charge kicks in one transient.

import math
import re
from pathlib import Path

import numpy as np

from . import blocks, edges, loopgain, ngspice, pll, waves

# ------------------------------------------------------------------------------
#  Settings
# ------------------------------------------------------------------------------

KICKS_PER_NODE  = 12
KICK_CHARGE     = 0.5e-15
KICK_WIDTH      = 10e-12
KICK_EDGE       = 2e-12
KICK_LEAD       = 8
RELAX_SHARE     = 0.55
HARMONICS       = 4
ISF_STEPS       = 200
FIT_LIMIT_S     = 0.15e-12

PHASES          = 16
SEGMENT_CYCLES  = 10
MEASURE_CYCLES  = 6
INJECT_VBN      = 1e-6
INJECT_VBP      = 3e-6
INJECT_NODE     = 8e-6

BAND_LOW        = 10e3
BAND_HIGH       = 25e6
NOISE_LOW       = 1e3
NOISE_HIGH      = 100e6
NOISE_PER_DECADE = 5
GRID_PER_DECADE = 40
OFFSET_HZ       = 1e6

# devices of the bias chain as the ring deck names them
BIAS_PREFIXES   = ("xbias.", "xring.xbias.")
RING_STAGE      = "xs0"
RING_FILE       = pll.ROOT / "spice" / "spora_ring.spice"
CELL            = "spora_vco_cell"
CELL_PORTS      = ("inp", "inn", "outp", "outn", "vbp", "vbn", "vdd", "vss")
RAILS           = ("vdd", "vss", "0")


# ------------------------------------------------------------------------------
#  Netlists
# ------------------------------------------------------------------------------

def subcircuit(text, name):
    """(ports, [(device, nodes, model)]) of one subcircuit in a SPICE netlist.

    Continuation lines are joined. Devices are the kit's (X lines) and the
    netlist's own elements; their nodes are every field before the model.
    """
    lines, joined = text.splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, ports, devices = False, None, []
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside, ports = True, [field for field in fields[2:] if "=" not in field]
            continue
        if inside and fields[0].lower().startswith(".ends"):
            return ports, devices
        if inside and not fields[0].startswith("."):
            words = [field for field in fields[1:] if "=" not in field]
            devices.append((fields[0].lower(), words[:-1], words[-1]))
    raise ValueError(f"no complete subcircuit {name} in the netlist")


def noise_terminals(nodes, model):
    """The two nodes between which a device's own noise current flows."""
    if "mos" in model:
        return nodes[0], nodes[2]
    if model.startswith("rppd") or model.startswith("rsil") or model.startswith("rhigh"):
        return nodes[0], nodes[1]
    return None


def ring_stage(ring_text, stage=RING_STAGE):
    """{cell port: ring node} of one stage instance in the ring's SPICE level."""
    for line in ring_text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == stage and fields[-1] == CELL:
            nodes = fields[1:-1]
            if len(nodes) != len(CELL_PORTS):
                raise ValueError(f"{stage} has {len(nodes)} nodes, {CELL} has {len(CELL_PORTS)} ports")
            return dict(zip(CELL_PORTS, nodes))
    raise ValueError(f"no instance {stage} of {CELL} in the ring")


def stage_nodes(netlist_text, ring_text):
    """Stage 0 of the ring: flat names of its ports and internal nodes, and its noisy devices.

    Returns {"outp", "outn", "inp", "inn": flat node, "internal": [flat nodes],
    "devices": [(flat device, flat node a, flat node b)]} with rails as None.
    """
    ports, devices = subcircuit(netlist_text, CELL)
    if list(ports) != list(CELL_PORTS):
        raise ValueError(f"{CELL} ports are {ports}, {list(CELL_PORTS)} expected")
    outer = ring_stage(ring_text)
    internal = sorted({node for _, nodes, _ in devices for node in nodes} - set(ports))

    def flat(node):
        if node in ("vdd", "vss"):
            return None
        if node in outer:
            return f"xring.{outer[node]}"
        return f"xring.{RING_STAGE}.{node}"

    noisy = []
    for device, nodes, model in devices:
        pair = noise_terminals(nodes, model.lower())
        if pair:
            noisy.append((f"xring.{RING_STAGE}.{device}", flat(pair[0]), flat(pair[1])))
    return {"outp": flat("outp"), "outn": flat("outn"), "inp": flat("inp"), "inn": flat("inn"),
            "internal": [flat(node) for node in internal], "devices": noisy}


# ------------------------------------------------------------------------------
#  ngspice raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """A binary or ASCII ngspice raw file of one real plot: (names, array points x variables)."""
    data = Path(path).read_bytes()
    marker = max(data.find(b"Binary:\n"), data.find(b"Values:\n"))
    if marker < 0:
        raise ValueError(f"{path}: no Binary or Values section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data, a real plot expected")
    start = header.index("Variables:") + 1
    names = [line.split()[1] for line in header[start:start + count]]
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variable names, {count} announced")
    body = data[marker + 8:]
    if data[marker:marker + 7] == b"Binary:":
        values = np.frombuffer(body, dtype="<f8", count=count * points) if len(body) >= 8 * count * points else None
    else:
        numbers = re.findall(rb"[-+]?\d[\d.]*(?:[eE][-+]?\d+)?", body)
        values = np.array([float(n) for n in numbers]) if numbers else None
        if values is not None and values.size == points * (count + 1):
            values = values.reshape(points, count + 1)[:, 1:].ravel()
    if values is None or values.size != count * points:
        raise ValueError(f"{path}: {0 if values is None else values.size} values, {count * points} expected")
    table = values.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return names, table


def device_noise(names, table, prefixes):
    """Output noise densities of every device under the prefixes, split into flicker and the rest.

    Returns {device: (flicker, other)} as power densities (squared units a
    Hz) over the analysis frequencies. The device totals that ngspice also
    prints are left out, and repeated names (the PSP flicker term appears
    twice) are all summed.
    """
    vectors = [(index, name[len("onoise_n."):]) for index, name in enumerate(names)
               if name.startswith("onoise_n.")]
    short = {name for _, name in vectors}
    result = {}
    for index, name in vectors:
        if not name.startswith(tuple(prefixes)):
            continue
        if any(other.startswith(name + "_") for other in short if other != name):
            continue
        device = name.rsplit(".", 1)[0]
        flicker, other = result.get(device, (0.0, 0.0))
        power = table[:, index] ** 2
        if "flicker" in name.rsplit(".", 1)[1] or "1overf" in name.rsplit(".", 1)[1]:
            flicker = flicker + power
        else:
            other = other + power
        result[device] = (flicker, other)
    return result


# ------------------------------------------------------------------------------
#  Charge kicks and the impulse sensitivity function
# ------------------------------------------------------------------------------
# Every kick lands one cycle and a fraction after the last, so successive
# kicks step through the cycle and alternate between the kicked nodes.
# Crossings within RELAX_SHARE of a cycle after a kick are left out while the
# ring's amplitude recovers. The kicks fix each node's ISF up to one common
# constant, the same as an error in the period, which the mean of the output
# node's ISF from a DC injection removes.

def kick_plan(nodes, period, kicks_per_node=KICKS_PER_NODE):
    """[(time s, node)] of the kicks, alternating between nodes, after KICK_LEAD cycles."""
    total = kicks_per_node * len(nodes)
    spacing = period * (1 + 1 / total)
    return [(KICK_LEAD * period + index * spacing, nodes[index % len(nodes)]) for index in range(total)]


def kick_sources(plan, charge=KICK_CHARGE):
    """One PWL current source a node, each kick a pulse of the given charge into the node."""
    amplitude = charge / (KICK_WIDTH + KICK_EDGE)
    by_node = {}
    for time, node in plan:
        by_node.setdefault(node, []).append(time)
    lines = []
    for index, (node, times) in enumerate(by_node.items()):
        points = ["0 0"]
        for time in times:
            points.append(f"{time:.6e} 0 {time + KICK_EDGE:.6e} {amplitude:.6e} "
                          f"{time + KICK_EDGE + KICK_WIDTH:.6e} {amplitude:.6e} "
                          f"{time + 2 * KICK_EDGE + KICK_WIDTH:.6e} 0")
        lines.append(f"ikick{index} 0 {node} pwl(" + "\n+ ".join(points) + ")")
    return "\n".join(lines)


def ring_crossings(table, pairs):
    """[(times, class)] of the zero crossings of each differential pair, rising and falling apart."""
    classes = []
    for index, (positive, negative) in enumerate(pairs):
        difference = table[f"v({positive})"] - table[f"v({negative})"]
        for direction in ("rise", "fall"):
            times = edges.crossings(table["time"], difference, 0.0, direction, 0)
            classes.append((times, 2 * index + (direction == "fall")))
    return classes


def kick_delays(classes, plan, period, relax, anchors):
    """Delay (s) that each kick adds to every later crossing, by least squares.

    Each crossing class c lies at o_c + n T + (sum of the delays of the kicks
    before it). anchors {node: mean delay} fixes the common constant. Returns
    (delays, the fit's rms residual in s, the fitted period, the fitted time
    of class 0's first crossing).
    """
    kick_times = np.array([time for time, _ in plan])
    kick_nodes = [node for _, node in plan]
    rows, targets = [], []
    count = len(classes) + 1 + len(plan)
    first = kick_times[0] - (1 - relax / period) * period
    labels = [label for _, label in classes]
    first_numbers = []
    for times, label in classes:
        first_numbers.append(int(np.sum(times < first)))
        times = times[times >= first]
        for number, time in enumerate(times):
            since = time - kick_times
            if np.any((since > 0) & (since < relax)):
                continue
            row = np.zeros(count)
            row[label] = 1
            row[len(classes)] = number
            row[len(classes) + 1:] = since >= relax
            rows.append(row)
            targets.append(time)
    if len(rows) < count + len(plan):
        raise ValueError(f"{len(rows)} clean crossings for {count} unknowns")

    # mean delay of the anchor node's kicks, weighted to hold
    weight = 1e3
    for node, mean in anchors.items():
        members = [index for index, name in enumerate(kick_nodes) if name == node]
        if not members:
            raise ValueError(f"no kick on anchor node {node}")
        row = np.zeros(count)
        row[[len(classes) + 1 + index for index in members]] = weight / len(members)
        rows.append(row)
        targets.append(weight * mean)

    matrix, target = np.array(rows), np.array(targets)
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target[:-len(anchors)] - matrix[:-len(anchors)] @ solution
    origin = solution[labels.index(0)] - first_numbers[0] * solution[len(classes)]
    return (solution[len(classes) + 1:], float(np.sqrt(np.mean(residual ** 2))), float(solution[len(classes)]),
            float(origin))


def kick_phases(plan, origin, period, delays):
    """Phase (cycles, 0 to 1) of the ring at each kick.

    origin is the fitted time of the reference class's first crossing; the
    kicks before each one have moved the ring by their delays.
    """
    kick_times = np.array([time for time, _ in plan])
    moved = np.concatenate(([0.0], np.cumsum(delays)[:-1]))
    return ((kick_times - origin - moved) / period) % 1.0


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients of a periodic fit a0 + sum a_k cos(2 pi k x) + b_k sin(2 pi k x)."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if phases.size < 2 * harmonics + 2:
        raise ValueError(f"{phases.size} points cannot fix {2 * harmonics + 1} coefficients with a residual")
    basis = fourier_basis(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * phases), np.sin(2 * np.pi * k * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(phases, harmonics) @ coefficients


def isf_deck(corner, band, vctrl, period, stage):
    nodes = [stage["outp"]] + stage["internal"]
    plan = kick_plan(nodes, period)
    stop = plan[-1][0] + 1.5 * period
    pairs = ring_pairs()
    vectors = [f"v({node})" for pair in pairs for node in pair]
    deck = blocks.ring_deck(corner, "isf", band, vctrl, stop, period / ISF_STEPS, vectors,
                            extra="* charge kicks\n" + kick_sources(plan) + "\n")
    return deck, plan, vectors


def ring_pairs():
    """The four stages' output pairs as the ring names them, stage 0 first."""
    text = RING_FILE.read_text()
    pairs = []
    for index in range(4):
        nodes = ring_stage(text, f"xs{index}")
        pairs.append((f"xring.{nodes['outp']}", f"xring.{nodes['outn']}"))
    return pairs


def isf_from_run(table, plan, period, stage, anchor_mean):
    """ISF (s/C) of stage 0's kicked nodes from the kick run, as Fourier coefficients by node.

    anchor_mean is the mean ISF of the output node (s/C) from its DC injection.
    """
    pairs = ring_pairs()
    classes = ring_crossings(table, pairs)
    delays, residual, fitted, origin = kick_delays(classes, plan, period, RELAX_SHARE * period,
                                                   {stage["outp"]: anchor_mean * KICK_CHARGE})
    if residual > FIT_LIMIT_S:
        raise ngspice.SimulationError(f"kick run: crossings miss the fit by {residual * 1e12:.3f} ps rms "
                                      f"(limit {FIT_LIMIT_S * 1e12:.2f} ps), so the ring has not settled")
    phases = kick_phases(plan, origin, fitted, delays)
    isf = {}
    for node in dict.fromkeys(node for _, node in plan):
        members = [index for index, (_, name) in enumerate(plan) if name == node]
        isf[node] = fourier_fit(phases[members], delays[members] / KICK_CHARGE)
    return isf, residual, fitted


def isf_at(isf, stage, phases):
    """{flat node: ISF (s/C) at phases} for stage 0's output pair and internal nodes."""
    phases = np.asarray(phases, dtype=float)
    values = {node: fourier_value(coefficients, phases) for node, coefficients in isf.items()}
    values[stage["outn"]] = fourier_value(isf[stage["outp"]], phases + 0.5)
    return values


# ------------------------------------------------------------------------------
#  DC injections: gains of the ring's bias nodes and the output node's mean ISF
# ------------------------------------------------------------------------------
# Segment 0 runs the ring untouched, and each later segment adds one DC
# current: into vbn, into vbp, and into stage 0's output node. Every segment
# is read over its last MEASURE_CYCLES cycles, from every crossing of every
# stage. A DC current into one node makes successive periods alternate, so
# the window holds an even number of them and its halves must agree.

def injection_plan(stage):
    return [("none", None, 0.0), ("vbn", "xring.vbn", INJECT_VBN), ("vbp", "xring.vbp", INJECT_VBP),
            ("outp", stage["outp"], INJECT_NODE)]


def injection_deck(corner, band, vctrl, period, stage):
    plan = injection_plan(stage)
    length = SEGMENT_CYCLES * period
    lines = ["* DC injections, one segment each"]
    for index, (name, node, current) in enumerate(plan):
        if node is None:
            continue
        start, stop = index * length, (index + 1) * length
        lines.append(f"iinject{index} 0 {node} pwl(0 0 {start:.6e} 0 {start + 50e-12:.6e} {current:.4e} "
                     f"{stop:.6e} {current:.4e} {stop + 50e-12:.6e} 0)")
    pairs = ring_pairs()
    vectors = ([f"v({node})" for pair in pairs for node in pair] + ["v(xring.vbn)", "v(xring.vbp)"]
               + [f"v({node})" for node in stage["internal"]])
    deck = blocks.ring_deck(corner, "inject", band, vctrl, len(plan) * length, period / blocks.STEPS_PER_CYCLE / 1.1,
                            vectors, extra="\n".join(lines) + "\n")
    return deck, plan, vectors


def segment_window(index, period):
    length = SEGMENT_CYCLES * period
    return (index + 1) * length - (MEASURE_CYCLES + 0.5) * period, (index + 1) * length


def injection_results(table, plan, period):
    """Period, vbn and vbp of each segment; raises when a segment has not settled."""
    classes = ring_crossings(table, ring_pairs())
    results = {}
    for index, (name, _, _) in enumerate(plan):
        start, stop = segment_window(index, period)
        halves, spans = [], []
        for times, _ in classes:
            inside = times[(times >= start) & (times <= stop)]
            if inside.size < MEASURE_CYCLES:
                raise ngspice.SimulationError(f"injection segment {name}: {inside.size} crossings of a stage")
            inside = inside[:MEASURE_CYCLES // 2 * 2 + 1] if inside.size > MEASURE_CYCLES else inside[:-1]
            half = (inside.size - 1) // 2
            halves.append(((inside[half] - inside[0]) / half, (inside[2 * half] - inside[half]) / half))
            spans.append((inside[0], inside[2 * half], 2 * half))
        first, second = np.mean(halves, axis=0)
        if abs(first / second - 1) > 1e-3:
            raise ngspice.SimulationError(f"injection segment {name}: period moves {100 * abs(first / second - 1):.2f} % "
                                          f"within the segment")
        begin, end = min(span[0] for span in spans), max(span[1] for span in spans)
        results[name] = {"period": float(np.mean([(b - a) / n for a, b, n in spans])),
                         "vbn": waves.integral(table["time"], table["v(xring.vbn)"], begin, end) / (end - begin),
                         "vbp": waves.integral(table["time"], table["v(xring.vbp)"], begin, end) / (end - begin)}
    return results


def bias_gains(results):
    """(K_n, K_p) in Hz/V: ring frequency against vbn and vbp, from the two bias injections."""
    base = results["none"]
    rows, targets = [], []
    for name in ("vbn", "vbp"):
        segment = results[name]
        rows.append([segment["vbn"] - base["vbn"], segment["vbp"] - base["vbp"]])
        targets.append(1 / segment["period"] - 1 / base["period"])
    matrix = np.array(rows)
    if abs(np.linalg.det(matrix)) < 1e-12 * np.abs(matrix).max() ** 2 or np.abs(matrix).max() < 1e-5:
        raise ngspice.SimulationError(f"the injections moved vbn and vbp by {matrix.tolist()} V, too little to solve")
    gain_n, gain_p = np.linalg.solve(matrix, np.array(targets))
    return float(gain_n), float(gain_p)


def mean_isf(results, current):
    """Mean ISF (s/C) of the node that took the DC injection: the period grows by T h I."""
    base, segment = results["none"]["period"], results["outp"]["period"]
    return (segment - base) / (base * current)


def snapshots(table, period, nodes, phases, reference):
    """Node voltages at phases of one cycle of the untouched segment, after a reference crossing."""
    start, stop = segment_window(0, period)
    crossings = np.asarray(reference)
    crossings = crossings[(crossings >= start) & (crossings <= stop - period)]
    if not crossings.size:
        raise ngspice.SimulationError("no full cycle in the untouched segment")
    times = crossings[-1] + np.asarray(phases) * period
    return {node: np.interp(times, table["time"], table[f"v({node})"]) for node in nodes}


# ------------------------------------------------------------------------------
#  Noise at the ring's bias points
# ------------------------------------------------------------------------------
# Every ring node and stage 0's internal nodes are held at their voltages at
# one phase of the cycle. A chain of current-controlled sources forms
# y = sum of ISF x current into stage 0's nodes, the time drift that the
# stage's device noise causes at that phase. After the phases, one more run
# at phase 0 reads the bias chain as K_n vbn + K_p vbp, its frequency noise.

def ring_noise_deck(corner, band, vctrl, stage, held, weights, gains):
    """held {node: [volts by phase]}, weights {node: [s/C by phase]}, gains (K_n, K_p)."""
    vdd = corner["vdd"]
    nodes = list(held)
    sources = [f"vhold{index} {node} 0 dc {held[node][0]:.6f}" for index, node in enumerate(nodes)]
    chain, previous = [], "0"
    weighted = [node for node in nodes if node in weights]
    for index, node in enumerate(weighted):
        chain.append(f"hweight{index} y{index} {previous} vhold{nodes.index(node)} {weights[node][0]:.6e}")
        previous = f"y{index}"
    gain_n, gain_p = gains
    lines = []
    for phase in range(len(held[nodes[0]])):
        lines += [f"alter vhold{index} dc = {held[node][phase]:.6f}" for index, node in enumerate(nodes)]
        lines += [f"alter hweight{index} gain = {weights[node][phase]:.6e}" for index, node in enumerate(weighted)]
        lines += [noise_line(f"v({previous})", "vctrl"),
                  f"setplot noise{2 * phase + 1}", f"write ring{phase}.raw", "setplot const"]
    lines += [f"alter vhold{index} dc = {held[node][0]:.6f}" for index, node in enumerate(nodes)]
    lines += [noise_line("v(bias_hz)", "vctrl"),
              f"setplot noise{2 * len(held[nodes[0]]) + 1}", "write bias.raw"]
    newline = "\n"
    return f"""* ring noise at the cycle's bias points
{pll.includes(corner, "spora_sampler_load", "spora_ring")}

{pll.supplies(vdd)}
vctrl vctrl 0 dc {vctrl:.6f} ac 0
xbias 0 ib_cp ib_vco vdd 0 spora_bias
{blocks.PUMP_INPUT}
xring vctrl {blocks.rail(band >> 1)} {blocks.rail(band & 1)} 0 ib_vco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 spora_ring
{pll.sampler_loads()}

* ring held at one phase
{newline.join(sources)}

* ISF-weighted currents into stage 0, and the bias chain's frequency
{newline.join(chain)}
ebiasn bias_n 0 xring.vbn 0 {gain_n:.6e}
ebiasp bias_hz bias_n xring.vbp 0 {gain_p:.6e}

.control
set num_threads=1
set filetype=binary
{newline.join(lines)}
.endc
.end
"""


def noise_line(output, source):
    return f"noise {output} {source} dec {NOISE_PER_DECADE} {NOISE_LOW:g} {NOISE_HIGH:g} 1"


def ring_drift(folder, stage, weights, phases):
    """Time-drift noise of stage 0's devices, one-sided PSD (1/Hz) over the analysis frequencies.

    White terms average over the cycle in power; flicker terms are slow, so
    each device's amplitude averages with its sign, which is that of the ISF
    where its current leaves less that where it enters.
    Returns (frequencies, white, flicker, {device: (white, flicker)}).
    """
    devices = {name: (a, b) for name, a, b in stage["devices"]}
    white, flicker, names = {}, {}, None
    for phase in range(len(phases)):
        names_here, table = read_raw(Path(folder) / f"ring{phase}.raw")
        if names is not None and names_here != names:
            raise ValueError(f"ring{phase}.raw has other vectors than ring0.raw")
        names = names_here
        frequency = table[:, names.index("frequency")]
        shares = device_noise(names, table, [f"xring.{RING_STAGE}."])
        missing = [device for device in devices if device not in shares]
        if missing:
            raise ValueError(f"ring{phase}.raw has no noise of {', '.join(missing)}")
        for device, (flicker_power, other_power) in shares.items():
            if device not in devices:
                continue
            drain, source = devices[device]
            weight = weight_at(weights, source, phase) - weight_at(weights, drain, phase)
            white[device] = white.get(device, 0.0) + other_power / len(phases)
            flicker[device] = flicker.get(device, 0.0) + np.sign(weight) * np.sqrt(flicker_power) / len(phases)
    per_device = {device: (white[device], flicker[device] ** 2) for device in white}
    total_white = sum(value[0] for value in per_device.values())
    total_flicker = sum(value[1] for value in per_device.values())
    return frequency, total_white, total_flicker, per_device


def weight_at(weights, node, phase):
    """ISF of a node at a phase; rails and nodes outside stage 0 count as zero."""
    return weights[node][phase] if node in weights else 0.0


def bias_frequency_noise(folder):
    """Frequency noise (Hz^2/Hz) that the bias chain puts on the ring, by device."""
    names, table = read_raw(Path(folder) / "bias.raw")
    shares = device_noise(names, table, BIAS_PREFIXES)
    if not shares:
        raise ValueError("bias.raw has no device of the bias chain")
    return table[:, names.index("frequency")], {device: f + o for device, (f, o) in shares.items()}


# ------------------------------------------------------------------------------
#  Pump, filter and reference path
# ------------------------------------------------------------------------------
# The pump is read in its two states of a locked cycle: idle, with both sub
# legs on, and during the reset pulse, with both main legs on. The filter is
# read in narrow mode with vctrl left to its capacitors (1 GOhm sets the DC).
# Each kit buffer of the reference path is read at its trip point, and its
# voltage noise becomes time noise through its own edge rate.

PUMP_IDLE       = (0, 0)
PUMP_PULSE      = (1, 1)


def pump_noise_deck(corner, vctrl, code):
    vdd = corner["vdd"]
    lines = []
    for plot, state in enumerate((PUMP_IDLE, PUMP_PULSE)):
        lines += [f"alter v{name} dc = {vdd * bit}" for name, bit in zip(("up", "dn"), state)]
        lines += [noise_line("v(pump_a)", "vhold"),
                  f"setplot noise{2 * plot + 1}", f"write pump{plot}.raw", "setplot const"]
    newline = "\n"
    return f"""* pump noise in lock
{pll.includes(corner)}

{pll.supplies(vdd)}
xbias 0 ib_cp ib_vco vdd 0 spora_bias
xvcoload ib_vco ib_vco vdd vdd sg13_lv_pmos w=8u l=2u ng=2
vup up 0 0
vdn dn 0 0
xcp up dn 0 vdd {blocks.rail(code >> 1)} {blocks.rail(code & 1)} ib_cp icp vdd 0 spora_cp
vhold icp 0 dc {vctrl:.6f} ac 0
hpump pump_a 0 vhold 1
.options rshunt=1e12

.control
set num_threads=1
set filetype=binary
{newline.join(lines)}
.endc
.end
"""


def pump_current_noise(folder, duty):
    """Noise current (A^2/Hz) of the pump into vctrl over a locked cycle, by device.

    duty is the share of the cycle spent in the reset pulse. White terms add
    by the time in each state; flicker terms add in amplitude, taking each
    device's two states in phase, which bounds them from above.
    """
    result, frequency = {}, None
    for plot, weight in ((0, 1 - duty), (1, duty)):
        names, table = read_raw(Path(folder) / f"pump{plot}.raw")
        frequency = table[:, names.index("frequency")]
        for device, (flicker, other) in device_noise(names, table, ["xcp.", "xbias."]).items():
            white, amplitude = result.get(device, (0.0, 0.0))
            result[device] = (white + weight * other, amplitude + weight * np.sqrt(flicker))
    if not result:
        raise ValueError("the pump runs hold no device noise")
    return frequency, {device: white + amplitude ** 2 for device, (white, amplitude) in result.items()}


def filter_noise_deck(corner, vctrl):
    vdd = corner["vdd"]
    return f"""* filter noise, narrow mode
{pll.includes(corner)}

{pll.supplies(vdd)}
vset set 0 dc {vctrl:.6f} ac 0
rset set vctrl 1g
xlpf 0 0 0 0 vctrl vdd 0 spora_lpf

.control
set num_threads=1
set filetype=binary
noise v(vctrl) vset dec {NOISE_PER_DECADE} {NOISE_LOW:g} {NOISE_HIGH:g} 1
setplot noise1
write filter.raw
.endc
.end
"""


def filter_voltage_noise(folder):
    """Open-circuit noise voltage (V^2/Hz) of the filter at vctrl, by device."""
    names, table = read_raw(Path(folder) / "filter.raw")
    shares = device_noise(names, table, ["xlpf."])
    if not shares:
        raise ValueError("filter.raw has no device of the filter")
    return table[:, names.index("frequency")], {device: f + o for device, (f, o) in shares.items()}


REFERENCE_BUFFERS = (("ref", "sg13g2_buf_2"), ("fb", "sg13g2_buf_2"))
EDGE_HIGH       = 20e9


def reference_deck(corner):
    """Kit buffers of the reference path: noise at their trip points, edges into the PFD.

    At the trip point each buffer drives a kit inverter in place of the PFD,
    whose flip-flops have no operating point with their clock half way.
    """
    vdd = corner["vdd"]
    period = 1 / pll.REFERENCE_HZ
    high = period / 2 - pll.EDGE_S
    pulse = f"pulse(0 {vdd} 1n {pll.EDGE_S} {pll.EDGE_S} {high:.6e} {period:.6e})"
    lines, static, moving = [], [], []
    for index, (name, cell) in enumerate(REFERENCE_BUFFERS):
        static += [f"v{name}src {name}src 0 dc 0 ac 0", f"r{name}src {name}src {name}in {pll.SOURCE_OHM}",
                   f"x{name}buf {name} {name}in vdd 0 {cell}", f"x{name}load {name}load {name} vdd 0 sg13g2_inv_1"]
        lines += [f"dc v{name}src 0 {vdd} {vdd / 400:.5f}",
                  f"meas dc trip_{name} when v({name})={vdd / 2} cross=1",
                  f"alter v{name}src dc = $&trip_{name}",
                  f"noise v({name}) v{name}src dec {NOISE_PER_DECADE} {NOISE_LOW:g} {EDGE_HIGH:g} 1",
                  f"setplot noise{2 * index + 1}", f"write edge_{name}.raw", "setplot const",
                  f"alter v{name}src dc = 0"]
        moving += [f"v{name}edge {name}edge 0 {pulse}", f"r{name}edge {name}edge {name}edgein {pll.SOURCE_OHM}",
                   f"x{name}edgebuf {name}e {name}edgein vdd 0 {cell}"]
    newline = "\n"
    return f"""* reference path noise
{pll.includes(corner)}

{pll.supplies(vdd)}

* buffers at their trip points
{newline.join(static)}

* the same buffers switching into PFD inputs
{newline.join(moving)}
xpfdref refe 0 uref dref vdd 0 spora_pfd
xpfdfb 0 fbe ufb dfb vdd 0 spora_pfd
.ic v(xpfdref.q_up)=0 v(xpfdref.q_dn)=0 v(xpfdfb.q_up)=0 v(xpfdfb.q_dn)=0

.control
set num_threads=1
set filetype=binary
{newline.join(lines)}
tran 1p 2n 0 1p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata edges.txt v(refe) v(fbe)
.endc
.end
"""


PFD_STAGES      = 4


def reference_time_noise(folder, vdd, frequency):
    """Edge time noise of the reference path (s^2/Hz, one-sided) at the frequencies given.

    The PFD's flip-flops have no static bias point inside their transition,
    so the PFD is counted as PFD_STAGES more stages like the reference
    buffer's two. White noise of an edge is sampled once a reference cycle.
    """
    table = waves.read_table(Path(folder) / "edges.txt", [f"v({name}e)" for name, _ in REFERENCE_BUFFERS])
    total = np.zeros_like(frequency)
    parts = {}
    for name, cell in REFERENCE_BUFFERS:
        slew = edge_rate(table["time"], table[f"v({name}e)"], vdd)
        names, noise = read_raw(Path(folder) / f"edge_{name}.raw")
        grid = noise[:, names.index("frequency")]
        shares = device_noise(names, noise, [f"x{name}buf."])
        if not shares:
            raise ValueError(f"edge_{name}.raw has no device of the {cell}")
        flicker = sum(value[0] for value in shares.values())
        other = sum(value[1] for value in shares.values())
        sampled = 2 * trapezoid(grid, other) / slew ** 2 / pll.REFERENCE_HZ
        parts[name] = interpolate(grid, flicker / slew ** 2, frequency) + sampled
        total = total + parts[name]
    parts["pfd"] = PFD_STAGES / 2 * parts["ref"]
    return total + parts["pfd"], parts


def edge_rate(time, value, vdd):
    """Slope (V/s) of the first rising edge at vdd/2, from the samples within 20 % of vdd around it."""
    crossing = edges.crossings(time, value, vdd / 2, "rise", 1)[0]
    near = (np.abs(value - vdd / 2) < 0.2 * vdd) & (np.abs(time - crossing) < 200e-12)
    if near.sum() < 3:
        raise ValueError("too few samples on the edge to read its rate")
    slope = np.polyfit(time[near], value[near], 1)[0]
    if slope <= 0:
        raise ValueError("the edge does not rise")
    return float(slope)


# ------------------------------------------------------------------------------
#  Shaping and integration
# ------------------------------------------------------------------------------

def trapezoid(frequency, density):
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    return float(np.sum(np.diff(frequency) * (density[1:] + density[:-1]) / 2))


def interpolate(frequency, density, grid):
    """Power density on a new grid, straight lines on log-log axes, inside the data."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if grid.min() < frequency.min() * (1 - 1e-9) or grid.max() > frequency.max() * (1 + 1e-9):
        raise ValueError(f"grid {grid.min():g} to {grid.max():g} Hz leaves the data "
                         f"({frequency.min():g} to {frequency.max():g} Hz)")
    if np.any(density <= 0):
        raise ValueError("a noise density is not positive")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


def band_grid(low=BAND_LOW, high=BAND_HIGH, per_decade=GRID_PER_DECADE):
    count = int(round(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def integrated_jitter(frequency, density):
    """RMS time jitter (s) of a one-sided time-noise density (s^2/Hz) over its frequencies."""
    return math.sqrt(trapezoid(frequency, density))


def phase_noise_dbc(density, carrier):
    """Single-sideband phase noise (dBc/Hz) of a one-sided time-noise density at the carrier."""
    return 10 * np.log10((2 * np.pi * carrier) ** 2 * np.asarray(density) / 2)


def drift_to_time(drift, frequency):
    """Time noise (s^2/Hz) that a time-drift rate noise (1/Hz) integrates to."""
    return np.asarray(drift) / (2 * np.pi * np.asarray(frequency)) ** 2


def shaped(grid, loop, carrier, ring, bias, pump, filter_noise, reference):
    """Output time-noise densities (s^2/Hz) of each source on the grid.

    loop holds the open-loop arguments of loopgain.open_loop. ring is the
    drift density, bias the frequency noise (Hz^2/Hz), pump the current noise
    (A^2/Hz), filter_noise the open-circuit voltage noise (V^2/Hz) and
    reference the edge time noise (s^2/Hz), all on the grid.
    """
    through, error = loopgain.closed_loop(grid, **loop)
    period = 1 / pll.REFERENCE_HZ
    omega = 2 * np.pi * grid
    return {"ring": drift_to_time(ring, grid) * np.abs(error) ** 2,
            "bias": bias / carrier ** 2 / omega ** 2 * np.abs(error) ** 2,
            "pump": (period / loop["i_eff"]) ** 2 * pump * np.abs(through) ** 2,
            "filter": (loop["kvco"] / carrier) ** 2 * filter_noise / omega ** 2 * np.abs(error) ** 2,
            "reference": reference * np.abs(through) ** 2}


# ------------------------------------------------------------------------------
#  Budget
# ------------------------------------------------------------------------------

def estimate(corner, band, vctrl, loop, t_reset, jobs=2, netlist=None):
    """Jitter budget at one lock point; returns shares, densities and the runs' side figures.

    loop holds loopgain.open_loop's arguments for narrow mode at this lock
    point (i_eff, r, c1, c2, kvco, ratio, delay).
    """
    folder = Path(corner["folder"])
    vdd = corner["vdd"]
    carrier = loop["ratio"] * pll.REFERENCE_HZ
    period = 1 / carrier
    netlist_text = Path(netlist or corner["netlist"]).read_text()
    stage = stage_nodes(netlist_text, RING_FILE.read_text())

    # kick run and DC injections side by side
    kick, plan, kick_vectors = isf_deck(corner, band, vctrl, period, stage)
    inject, segments, inject_vectors = injection_deck(corner, band, vctrl, period, stage)
    blocks.run_all({"isf": kick, "inject": inject}, folder, jobs)
    injected = injection_results(waves.read_table(folder / "inject.txt", inject_vectors), segments, period)
    gains = bias_gains(injected)
    anchor = mean_isf(injected, INJECT_NODE)
    kicked = waves.read_table(folder / "isf.txt", kick_vectors)
    isf, residual, fitted = isf_from_run(kicked, plan, period, stage, anchor)

    # held voltages and weights at the phases
    phases = (np.arange(PHASES) + 0.5) / PHASES
    untouched = waves.read_table(folder / "inject.txt", inject_vectors)
    reference = ring_crossings(untouched, ring_pairs()[:1])[0][0]
    ring_nodes = [node for pair in ring_pairs() for node in pair] + stage["internal"]
    held = snapshots(untouched, injected["none"]["period"], ring_nodes, phases, reference)
    weights = isf_at(isf, stage, phases)

    # noise runs
    code = 2 * pll.pump_scale(loop["ratio"])[0] + pll.pump_scale(loop["ratio"])[1]
    decks = {"ringnoise": ring_noise_deck(corner, band, vctrl, stage, held, weights, gains),
             "pumpnoise": pump_noise_deck(corner, vctrl, code),
             "filternoise": filter_noise_deck(corner, vctrl),
             "referencenoise": reference_deck(corner)}
    blocks.run_all(decks, folder, jobs)

    # densities on the grid
    grid = band_grid()
    frequency, white, flicker, stage_devices = ring_drift(folder, stage, weights, phases)
    ring = 4 * interpolate(frequency, white + flicker, grid)
    frequency, bias_devices = bias_frequency_noise(folder)
    bias = interpolate(frequency, sum(bias_devices.values()), grid)
    frequency, pump_devices = pump_current_noise(folder, t_reset / (1 / pll.REFERENCE_HZ))
    pump = interpolate(frequency, sum(pump_devices.values()), grid)
    frequency, filter_devices = filter_voltage_noise(folder)
    filter_noise = interpolate(frequency, sum(filter_devices.values()), grid)
    reference_noise, reference_parts = reference_time_noise(folder, vdd, grid)
    densities = shaped(grid, loop, carrier, ring, bias, pump, filter_noise, reference_noise)

    # free-running ring at the offset
    free = drift_to_time(ring, grid) + bias / carrier ** 2 / (2 * np.pi * grid) ** 2
    free_at_offset = float(np.interp(math.log(OFFSET_HZ), np.log(grid), free))
    return {"grid": grid, "densities": densities, "free": free, "carrier": carrier,
            "jitter": {name: integrated_jitter(grid, value) for name, value in densities.items()},
            "total": integrated_jitter(grid, sum(densities.values())),
            "ring_offset_dbc": float(phase_noise_dbc(free_at_offset, carrier)),
            "gains": gains, "anchor": anchor, "kick_residual": residual, "kick_period": fitted,
            "period": injected["none"]["period"], "isf": isf, "stage": stage,
            "devices": {"ring": stage_devices, "bias": bias_devices, "pump": pump_devices,
                        "filter": filter_devices}}


def write_table(path, result, corner_name):
    """Phase noise by source (dBc/Hz) against offset, for the datasheet plot."""
    carrier = result["carrier"]
    columns = ["offset_hz", "ring_free"] + list(result["densities"])
    lines = [f"# phase noise by source at {corner_name}, {carrier / 1e6:.0f} MHz, narrow mode; an estimate "
             f"from .noise and the ISF, written by benches/model.py",
             " ".join(columns)]
    for index, frequency in enumerate(result["grid"]):
        values = [phase_noise_dbc(result["free"][index], carrier)]
        values += [phase_noise_dbc(density[index], carrier) for density in result["densities"].values()]
        lines.append(f"{frequency:.6e} " + " ".join(f"{value:.3f}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")
