"""Edge jitter estimate from .noise."""

import math
from dataclasses import dataclass

import numpy as np

from moidc import raw as rawfile

# Stage outputs of each chain in signal order, with the devices that drive each one: the input buffer, the four
# starved stages, the sharpening inverter, then the driver's three stages (its first node with its coupler)
STAGES = {
    "p": (
        ("xp.b1", ("xp.xb1.",)),
        ("xp.b2", ("xp.xb2.",)),
        ("xp.c1", ("xp.xc1.",)),
        ("xp.c2", ("xp.xc2.",)),
        ("xp.c3", ("xp.xc3.",)),
        ("xp.c4", ("xp.xc4.",)),
        ("ckp_sh", ("xp.xsh.",)),
        ("dxp", ("xdp.xmp1.", "xdp.xmn1.", "xdp.xmkp.", "xdp.xmkn.")),
        ("xdp.b", ("xdp.xmp2.", "xdp.xmn2.")),
        ("ckp_out", ("xdp.xmp3.", "xdp.xmn3.")),
    ),
    "n": (
        ("xn.b1", ("xn.xb1.",)),
        ("xn.b2", ("xn.xb2.",)),
        ("xn.c1", ("xn.xc1.",)),
        ("xn.c2", ("xn.xc2.",)),
        ("xn.c3", ("xn.xc3.",)),
        ("xn.c4", ("xn.xc4.",)),
        ("ckn_sh", ("xn.xsh.",)),
        ("dxn", ("xdn.xmp1.", "xdn.xmn1.", "xdn.xmkp.", "xdn.xmkn.")),
        ("xdn.b", ("xdn.xmp2.", "xdn.xmn2.")),
        ("ckn_out", ("xdn.xmp3.", "xdn.xmn3.")),
    ),
}
OUTPUTS = {"p": "CKP_OUT", "n": "CKN_OUT"}
# Converter and bias: the mirror gates' noise, common to every starved stage of a chain
SHARED = ("xctl.", "xbias.")
# Stage at which the mirror-gate noise enters without gain ahead of it, and the starved stages per output edge
SHARED_STAGE = {"p": "xp.c1", "n": "xn.c1"}
STARVED_PER_EDGE = 2
BANDS = {"1k": (1e3, 1e10), "5m": (5e6, 1e10)}
# A bias point further than this share of VDD from VDD/2 was not found; inside it the stage is still in its
# high-gain region, where its own noise changes little
BIAS_TOL = 0.1
MIN_EDGES = 2


class NoiseError(Exception):
    """A record, bias point or combination that gives no figure."""


def device_spectra(record):
    """Output noise density of each device (V^2/Hz) by device name, from one .noise spectrum plot.

    A device's total column is followed by its sources' columns, named after it; the devices' powers must add up
    to the total output noise, or the plot was not read as written."""
    names = [name.lower() for name in record.names]
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise NoiseError(f"{record.path}: not a .noise spectrum plot (needs frequency and onoise_spectrum)")
    frequency = np.asarray(record["frequency"]).real
    total = np.abs(np.asarray(record["onoise_spectrum"])) ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{record.path}: frequencies not positive and rising")
    spectra = {}
    for position, name in enumerate(names[:-1]):
        if name.startswith("onoise_") and name != "onoise_spectrum" and names[position + 1].startswith(name + "_"):
            device = name[len("onoise_"):].removeprefix("n.")
            spectra[device] = np.abs(np.asarray(record.data[position])) ** 2
    if not spectra:
        raise NoiseError(f"{record.path}: no device noise columns (run .noise with a points-per-summary value)")
    summed = np.sum(list(spectra.values()), axis=0)
    if not np.all(np.isfinite(summed)) or not np.allclose(summed, total, rtol=1e-6, atol=0):
        worst = np.max(np.abs(summed / np.where(total > 0, total, np.inf) - 1))
        raise NoiseError(f"{record.path}: device noise does not add up to the total output noise (off by {worst:.2g})")
    return frequency, spectra


def picked(spectra, prefixes):
    """Summed density of the devices whose names start with one of prefixes; none found is an error."""
    chosen = [density for device, density in spectra.items() if device.startswith(tuple(prefixes))]
    if not chosen:
        raise NoiseError(f"no device starts with {', '.join(prefixes)}")
    return np.sum(chosen, axis=0)


def band_power(frequency, density, low, high):
    """Integral of density (V^2/Hz) from low to high, interpolated log-log between the analysis points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not 0 < low < high:
        raise NoiseError(f"band {low:g} to {high:g} Hz is not a band")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"band {low:g} to {high:g} Hz lies outside the analysis, {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseError("noise density negative or not finite")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    floor = np.finfo(float).tiny
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, floor))))
    # Integrate each interval exactly for a power law between its ends
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def slews(time, voltage, level, start=0.0):
    """Mean slope (V/s) of the rising and of the falling crossings of level after start, each positive."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float) - level
    keep = time >= start
    time, voltage = time[keep], voltage[keep]
    above = voltage > 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    slopes = (voltage[crossings + 1] - voltage[crossings]) / (time[crossings + 1] - time[crossings])
    rising, falling = slopes[slopes > 0], -slopes[slopes < 0]
    if rising.size < MIN_EDGES or falling.size < MIN_EDGES:
        raise NoiseError(f"{rising.size} rising and {falling.size} falling crossings of {level:g} V: too few for a slew")
    return float(np.mean(rising)), float(np.mean(falling))


def stage_rising(position, count, output_rising):
    """Whether stage position (0 first) of count inverting stages rises on a given output edge."""
    if not 0 <= position < count:
        raise NoiseError(f"stage {position} outside a chain of {count}")
    return output_rising == ((count - 1 - position) % 2 == 0)


@dataclass
class Stage:
    node: str
    noise_v: dict
    slew_rise: float
    slew_fall: float


def edge_sigma(stages, band, output_rising, shared_v=0.0, shared_slew=None):
    """Rms time error (s) of one output edge: the stages' own errors in root sum of squares, and the mirror-gate
    noise counted once per starved stage of that edge, coherently, at the slew shared_slew."""
    count = len(stages)
    own = 0.0
    for position, stage in enumerate(stages):
        slew = stage.slew_rise if stage_rising(position, count, output_rising) else stage.slew_fall
        if not slew > 0:
            raise NoiseError(f"{stage.node}: slew {slew} not positive")
        own += (stage.noise_v[band] / slew) ** 2
    common = 0.0
    if shared_v:
        if not shared_slew or not shared_slew > 0:
            raise NoiseError("mirror-gate noise given without a positive slew")
        common = STARVED_PER_EDGE * shared_v / shared_slew
    return math.sqrt(own + common**2)


def duty_jitter(sigma_rise, sigma_fall, period):
    """Rms duty jitter of a cycle's two independent edges: (s, % of the period)."""
    if sigma_rise < 0 or sigma_fall < 0 or not period > 0:
        raise NoiseError("edge errors must be non-negative and the period positive")
    sigma = math.hypot(sigma_rise, sigma_fall)
    return sigma, 100.0 * sigma / period


def worst(figures):
    """The largest of (name, value) pairs."""
    if not figures:
        raise NoiseError("nothing to pick a worst from")
    return max(figures, key=lambda pair: pair[1])


def read_bias(path):
    """Stage output and supply from a wrdata line of the bias point: (v(node), v(vdd))."""
    try:
        tokens = open(path).read().split()
    except OSError as error:
        raise NoiseError(f"{path}: no bias point ({error.strerror})") from None
    try:
        node, vdd = float(tokens[1]), float(tokens[3])
    except (IndexError, ValueError):
        raise NoiseError(f"{path}: bias point line unreadable") from None
    return node, vdd


def check_bias(node, value, vdd, share=BIAS_TOL):
    tolerance = share * vdd
    if not abs(value - vdd / 2) <= tolerance:
        raise NoiseError(f"{node}: bias point at {value:.4f} V, not within {tolerance * 1e3:g} mV of VDD/2 = {vdd / 2:g} V")


def stage_noise(path, prefixes):
    """Own noise voltage (V rms) of one stage in each band, and the mirror gates' at that node."""
    frequency, spectra = device_spectra(rawfile.read(path))
    own = picked(spectra, prefixes)
    shared = picked(spectra, SHARED)
    return (
        {band: math.sqrt(band_power(frequency, own, *limits)) for band, limits in BANDS.items()},
        {band: math.sqrt(band_power(frequency, shared, *limits)) for band, limits in BANDS.items()},
    )
