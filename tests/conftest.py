"""Synthetic clock records."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# Import the package from this checkout whichever way pytest is started.
sys.path.insert(0, ROOT)

from moidc import raw  # noqa: E402

PERIOD = 500e-12
EDGE = 30e-12


class Synth:
    """Piecewise-linear clocks sampled on a seeded non-uniform grid."""

    root = ROOT
    period = PERIOD

    @staticmethod
    def grid(t_end, seed=1, shortest=1e-12, longest=6e-12, vertices=()):
        generator = np.random.default_rng(seed)
        steps = generator.uniform(shortest, longest, int(t_end / shortest) + 2)
        times = np.concatenate(([0.0], np.cumsum(steps)))
        times = times[times < t_end]
        return np.union1d(np.append(times, t_end), np.asarray(vertices, dtype=float))

    @staticmethod
    def train(first_rise, count, duty_pct, period=PERIOD):
        """Rise and fall times of count cycles; duty_pct is a number or one value per cycle."""
        rises = first_rise + period * np.arange(count)
        duty = np.broadcast_to(np.asarray(duty_pct, dtype=float), rises.shape)
        return rises, rises + duty / 100.0 * period

    @staticmethod
    def clock(t, rises, falls, vdd, rise_time=EDGE, fall_time=EDGE):
        """Trapezoid clock whose edges cross vdd/2 exactly at the given times."""
        times = np.concatenate((rises - rise_time / 2, rises + rise_time / 2, falls - fall_time / 2, falls + fall_time / 2))
        levels = np.concatenate((np.zeros_like(rises), np.full_like(rises, vdd), np.full_like(falls, vdd), np.zeros_like(falls)))
        order = np.argsort(times, kind="stable")
        times, levels = times[order], levels[order]
        if np.any(np.diff(times) <= 0):
            raise ValueError("edges overlap")
        return np.interp(t, times, levels)

    @staticmethod
    def loop_record(
        path,
        duty_p,
        duty_n,
        vdd=1.2,
        t_en=5e-9,
        cycles=600,
        first_rise=100e-12,
        seed=1,
        vc=None,
        vbn=None,
        supply=None,
        binary=True,
    ):
        """CKP/CKN pair; duty_p and duty_n map cycle start times (s) to duty in %."""
        period = PERIOD
        rises_p = first_rise + period * np.arange(cycles)
        rises_n = rises_p + period / 2
        t_end = rises_p[-1] + period
        vertices = []
        for wave in (vc, vbn, supply):
            if wave is not None and not callable(wave):
                vertices.extend(wave[0])
        t = Synth.grid(t_end, seed=seed, vertices=[x for x in vertices if 0 <= x <= t_end])
        columns = {"time": t}
        for name, rises, duty in (("v(ckp_out)", rises_p, duty_p), ("v(ckn_out)", rises_n, duty_n)):
            falls = rises + np.asarray(duty(rises), dtype=float) / 100.0 * period
            columns[name] = Synth.clock(t, rises, falls, vdd)
        for name, wave, default in (("v(vc)", vc, 0.6), ("v(vbn)", vbn, 0.55), ("i(vdd_src)", supply, -1e-3)):
            if wave is None:
                columns[name] = np.full_like(t, default)
            elif callable(wave):
                columns[name] = wave(t)
            else:
                columns[name] = np.interp(t, wave[0], wave[1])
        raw.write(path, list(columns), list(columns.values()), binary=binary)
        return path


@pytest.fixture(scope="session")
def synth():
    return Synth
