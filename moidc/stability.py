"""Loop stability from injection runs."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from moidc import raw as rawfile

VC_TOLERANCE = 0.010
AMPLIFIER_SIDE = "v(vca)"
LOAD_SIDE = "v(vc)"
PROBE_CURRENT = "i(vinj)"
TARGET = "v(vct)"
INPUTS = ("v(snp)", "v(snm)")


class StabilityError(Exception):
    """A loop gain that gives no margin, or a bench point that cannot be used."""


@dataclass
class Margin:
    """Phase margin at the last falling 0 dB crossing of a loop gain."""

    pm_deg: float
    crossover_hz: float
    crossings: int


@dataclass
class Point:
    """One operating point of the bench: VC, its target, loop gain, amplifier gain."""

    vc: float
    target: float
    frequency: np.ndarray
    loop_gain: np.ndarray
    amplifier_gain_db: float

    @property
    def on_target(self):
        return abs(self.vc - self.target) <= VC_TOLERANCE


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios at one break point."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def unwrapped_phase_deg(gain):
    """Continuous phase in degrees, starting from the principal value at the first point."""
    return np.degrees(np.unwrap(np.angle(np.asarray(gain, dtype=complex))))


def phase_margin(frequency, gain):
    """Margin at the last crossing of |T| from above to below 0 dB."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.size != gain.size:
        raise StabilityError("loop gain needs at least two points and one frequency per point")
    if not np.all(np.isfinite(gain)) or not np.all(np.isfinite(frequency)):
        raise StabilityError("loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise StabilityError("frequencies must be positive and rising")
    magnitude_db = 20.0 * np.log10(np.maximum(np.abs(gain), 1e-300))
    falling = np.flatnonzero((magnitude_db[:-1] >= 0.0) & (magnitude_db[1:] < 0.0))
    if falling.size == 0:
        where = "above" if magnitude_db[-1] >= 0.0 else "below"
        raise StabilityError(
            f"loop gain never falls through 0 dB between {frequency[0]:.3g} and "
            f"{frequency[-1]:.3g} Hz (it ends {where} 0 dB at {magnitude_db[-1]:.1f} dB)"
        )
    if magnitude_db[-1] >= 0.0:
        raise StabilityError(
            f"loop gain ends above 0 dB ({magnitude_db[-1]:.1f} dB at {frequency[-1]:.3g} Hz): "
            f"its last crossing lies beyond the sweep"
        )
    k = int(falling[-1])
    fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
    log_f = np.log10(frequency)
    crossover = 10.0 ** (log_f[k] + fraction * (log_f[k + 1] - log_f[k]))
    phase = unwrapped_phase_deg(gain)
    phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])
    return Margin(pm_deg=180.0 + phase_at, crossover_hz=crossover, crossings=int(falling.size))


def _vector(plot, name):
    if name not in plot:
        raise StabilityError(f"{plot.path}: plot {plot.plotname!r} lacks {name}")
    return plot[name]


def _point(operating, first, second):
    runs = []
    for plot in (first, second):
        drive = _vector(plot, AMPLIFIER_SIDE) - _vector(plot, LOAD_SIDE)
        runs.append((np.median(np.abs(drive)), plot))
    runs.sort(key=lambda item: item[0])
    (current_drive, current_run), (voltage_drive, voltage_run) = runs
    if not (voltage_drive > 0.5 and current_drive < 1e-6):
        raise StabilityError(
            f"{first.path}: the two AC runs after an operating point are not one voltage "
            f"and one current injection"
        )
    frequency = voltage_run.frequency
    if frequency.size != current_run.frequency.size or np.any(frequency != current_run.frequency):
        raise StabilityError(f"{first.path}: the two injection runs differ in frequency")

    amplifier = _vector(voltage_run, AMPLIFIER_SIDE)
    tv = -amplifier / _vector(voltage_run, LOAD_SIDE)
    into_load = _vector(current_run, PROBE_CURRENT)
    ti = -into_load / (into_load + 1.0)
    inputs = _vector(voltage_run, INPUTS[0]) - _vector(voltage_run, INPUTS[1])
    if not (np.isfinite(amplifier[0]) and np.isfinite(inputs[0]) and abs(inputs[0]) > 0 and abs(amplifier[0]) > 0):
        raise StabilityError(f"{first.path}: no amplifier gain at {frequency[0]:.3g} Hz")
    gain_db = 20.0 * math.log10(abs(amplifier[0] / inputs[0]))
    return Point(
        vc=float(_vector(operating, LOAD_SIDE)[0].real),
        target=float(_vector(operating, TARGET)[0].real),
        frequency=frequency,
        loop_gain=middlebrook(tv, ti),
        amplifier_gain_db=gain_db,
    )


def read_points(path):
    """Bench points from a raw file: each operating point followed by its two AC runs."""
    plots = rawfile.read_all(path)
    points = []
    position = 0
    while position < len(plots):
        operating = plots[position]
        if not operating.plotname.lower().startswith("operating point"):
            raise StabilityError(f"{path}: plot {position + 1} is {operating.plotname!r}, expected an operating point")
        following = plots[position + 1:position + 3]
        if len(following) < 2 or any(not plot.complex for plot in following):
            raise StabilityError(f"{path}: operating point {len(points) + 1} is not followed by two AC runs")
        points.append(_point(operating, *following))
        position += 3
    if not points:
        raise StabilityError(f"{path}: no operating point")
    return points


def report(points, out=None, log=None):
    """Print pm_deg, gain_db and vc_op (the worst point each), or raise if any VC is off target."""
    out = sys.stdout if out is None else out
    log = sys.stderr if log is None else log
    for number, point in enumerate(points, 1):
        print(f"point {number}: VC {point.vc:.4f} V, target {point.target:.4f} V", file=log)
    worst = max(points, key=lambda point: abs(point.vc - point.target))
    if not worst.on_target:
        raise StabilityError(
            f"VC {worst.vc:.4f} V is {1e3 * abs(worst.vc - worst.target):.1f} mV from its target "
            f"{worst.target:.4f} V (tolerance {1e3 * VC_TOLERANCE:.0f} mV): no margin is read"
        )
    margins = []
    for number, point in enumerate(points, 1):
        margin = phase_margin(point.frequency, point.loop_gain)
        margins.append(margin)
        print(
            f"point {number}: phase margin {margin.pm_deg:.2f} deg at {margin.crossover_hz / 1e6:.3f} MHz "
            f"({margin.crossings} falling crossings), amplifier gain {point.amplifier_gain_db:.2f} dB",
            file=log,
        )
    print(f"pm_deg = {min(margin.pm_deg for margin in margins):.3f}", file=out)
    print(f"gain_db = {min(point.amplifier_gain_db for point in points):.3f}", file=out)
    print(f"vc_op = {worst.vc:.4f}", file=out)
    return margins


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moidc.stability", description=__doc__)
    default = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "pm.raw")
    parser.add_argument("raw", nargs="?", default=default, help="raw file of the pm bench (default: %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        report(read_points(arguments.raw))
    except (StabilityError, rawfile.RawError) as error:
        print(f"error: {error}")
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
