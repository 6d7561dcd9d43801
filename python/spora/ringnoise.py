# ==============================================================================
#  ringnoise.py              ring phase noise from bias-chain .noise
# ==============================================================================
# Estimates only: ngspice has no periodic noise analysis, so the bias chain is
# read with .noise at the stopped ring's operating point and its noise at vbn
# is carried to the ring through the measured oscillator gain.

import math
import re
from pathlib import Path

import numpy as np

OFFSET_HZ = 1e6

# ------------------------------------------------------------------------------
#  Source groups
# ------------------------------------------------------------------------------
# Devices of spora_vco_bias by instance name. spora_bias is the reference;
# anything not named here lands in "other".

BIAS_CELL = "xbias."
VCO_BIAS  = ".xbias."

GROUPS = {
    "reference":  ("xmb0", "xrb0", "xmfi"),
    "filter":     ("xrf", "xmsu", "xcf", "xcwf"),
    "band_legs":  ("xml0", "xml1", "xml2", "xrl0", "xrl1", "xrl2", "xmw0", "xmw1", "xmw2"),
    "vctrl_leg":  ("xmv", "xmvs", "xrv", "xrpv", "xmpv", "xrlv", "xmlv", "xmpvd"),
    "tail_diode": ("xmnd", "xcvn", "xmd2", "xcwn"),
}
ORDER = ("reference", "filter", "band_legs", "vctrl_leg", "tail_diode", "other")


def group_of(device):
    """Source group of one device path (e.g. xclock.xring.xbias.xml0)."""
    if device.startswith(BIAS_CELL):
        return "reference"
    if VCO_BIAS in "." + device:
        name = device.rsplit(".", 1)[1]
        for group, names in GROUPS.items():
            if name in names:
                return group
    return "other"


# ------------------------------------------------------------------------------
#  Raw file
# ------------------------------------------------------------------------------

def read_raw(path):
    """(names, points x variables) of a real ngspice raw file, binary or ASCII.

    Names are split on tabs, since the kit's resistor noise terms carry
    spaces in their names.
    """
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
    rows = [line.split("\t") for line in header[start:start + count]]
    names = [row[2] for row in rows if len(row) >= 4]
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variable names, {count} announced")
    body = data[marker + 8:]
    if data[marker:marker + 7] == b"Binary:":
        if len(body) < 8 * count * points:
            raise ValueError(f"{path}: data cut short")
        values = np.frombuffer(body, dtype="<f8", count=count * points)
    else:
        numbers = re.findall(rb"[-+]?\d[\d.]*(?:[eE][-+]?\d+)?", body)
        values = np.array([float(n) for n in numbers])
        if values.size != points * (count + 1):
            raise ValueError(f"{path}: {values.size} values, {points * (count + 1)} expected")
        values = values.reshape(points, count + 1)[:, 1:].ravel()
    table = values.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return names, table


# ------------------------------------------------------------------------------
#  Phase noise
# ------------------------------------------------------------------------------

def device_totals(names):
    """Index of each device's total noise vector, by device path.

    A device total is the vector whose name others extend with "_" and a
    term (flicker, thermal, ...).
    """
    index = {name: position for position, name in enumerate(names)
             if name.startswith(("onoise_n.", "onoise_r."))}
    totals = {}
    for name in index:
        cut = name.find("_", name.rfind(".") + 1)
        while cut > 0:
            stem = name[:cut]
            if stem in index:
                totals[stem.split(".", 1)[1].rsplit(".", 1)[0]] = index[stem]
            cut = name.find("_", cut + 1)
    return totals


def at_offset(frequency, density, offset=OFFSET_HZ):
    """A power density read at the offset, log-log between analysis points."""
    if not frequency[0] <= offset <= frequency[-1]:
        raise ValueError(f"offset {offset:g} Hz outside the analysis, {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(density <= 0):
        raise ValueError("a noise density is not positive")
    return float(np.exp(np.interp(math.log(offset), np.log(frequency), np.log(density))))


class NoLockPoint(ValueError):
    """The vco deck wrote a zero gain, its mark for a lock point outside every band."""


def phase_noise(names, table, offset=OFFSET_HZ):
    """L(offset) in dBc/Hz for each source group and the sum ("bias").

    Each device's output noise at vbn is referred to vctrl through the
    transfer |onoise / inoise| and scaled by the gain kvco_hz_per_v.
    """
    try:
        frequency = table[:, names.index("frequency")]
        output = table[:, names.index("onoise_spectrum")]
        inputs = table[:, names.index("inoise_spectrum")]
        gain = table[:, names.index("kvco_hz_per_v")]
    except ValueError as error:
        raise ValueError(f"noise record lacks a vector: {error}") from None
    if np.all(gain == 0):
        raise NoLockPoint("the deck found no lock point, so there is no oscillator gain to carry the noise")
    if not np.all(gain > 0):
        raise ValueError("oscillator gain missing or not positive")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("analysis frequencies do not rise")

    totals = device_totals(names)
    if not totals:
        raise ValueError("noise record holds no device")
    power = {group: np.zeros_like(frequency) for group in ORDER}
    for device, index in totals.items():
        power[group_of(device)] += table[:, index] ** 2
    summed = sum(power.values())
    if np.max(np.abs(summed / output ** 2 - 1)) > 0.02:
        raise ValueError("device noise does not add up to the total at the output")

    to_frequency = gain ** 2 * inputs ** 2 / output ** 2
    result = {}
    for group in ORDER + ("bias",):
        density = summed if group == "bias" else power[group]
        if not np.any(density > 0):
            continue
        hertz = at_offset(frequency, density * to_frequency, offset)
        result[group] = 10 * math.log10(hertz / (2 * offset ** 2))
    return result
