"""Parameter sets for the behavioural model's tests.

Each builder returns a parameter dict in the model bench's schema. tt_like() is shaped after the chain bench's tt
figures in the README (it is no bench output); run as a script to write it as tests/cases/model_tt.json:
python3 tests/cases/model_cases.py
"""

import json
import sys
from pathlib import Path

import numpy as np

VDD = 1.2
VREF = 0.6315
RS = 2.07e4
CF = 6.0e-12
# Rz of tt_like(): the series resistor of the integrator's feedback branch as drawn; the other builders default to
# a plain integrator (Rz = 0)
RZ_TT = 1.2e3
GRID_STEP = 0.05
FINS = (0.8e9, 1.2e9, 1.6e9, 2e9)
# Far-away poles: an amplifier of 200 dB, unity at 950 GHz and its second pole 3x above, no pre-filter
IDEAL_AMPLIFIER = {"gain_db": 200.0, "pole_hz": 100.0, "unity_hz": 9.5e11}
IDEAL_PREFILTER_HZ = 1e13


def grid(step=GRID_STEP, vdd=VDD):
    count = int(round(vdd / step))
    return [round(k * step, 6) for k in range(count)] + [vdd]


def params(chain, rs=RS, cf=CF, prefilter=IDEAL_PREFILTER_HZ, amplifier=None, step=0.103, vref=VREF, vdd=VDD,
           source="test case", rz=0.0):
    return {
        "source": source,
        "corner": {"name": "tt", "process": "tt", "vdd": vdd, "temp": 27.0},
        "vref_v": vref,
        "chain": chain,
        "integrator": {"rs_ohm": rs, "cf_f": cf, "prefilter_pole_hz": prefilter, "rz_ohm": rz},
        "amplifier": dict(IDEAL_AMPLIFIER if amplifier is None else amplifier),
        "dac": {"step_pct": step},
    }


def straight(slope, fins=FINS, dins=(0.40, 0.60), common=0.0, vref=VREF, step=0.01):
    """Dp = 100 din + common + slope/2 (VC - VREF), Dn = 100 (1 - din) + common - slope/2 (VC - VREF), slope in
    points per volt of Dp - Dn, held within 0 .. 100 %."""
    vc = np.asarray(grid(step))
    chain = []
    for fin in fins:
        for din in dins:
            dp = np.clip(100 * din + common + slope / 2 * (vc - vref), 0, 100)
            dn = np.clip(100 * (1 - din) + common - slope / 2 * (vc - vref), 0, 100)
            chain.append({"fin_hz": fin, "din": din, "vc_v": vc.tolist(),
                          "duty_p_pct": dp.tolist(), "duty_n_pct": dn.tolist()})
    return chain


def tt_like():
    """Pulse-width shift dt = a sinh((VC - VREF)/w) of each output, a = 186 ps and w = 0.25 V.

    It gives the README's tt chain figures: D(CKP_OUT) 23.9 % at 0.3 V and 100 % at VDD - 0.25 V (0.8 GHz, 50 % in),
    300 points/V at the 2 GHz, 40 % lock point and a gain spread of about 2; common error -0.06 % at 0.8 GHz and
    -0.19 % at 2 GHz. The integrator holds Rz = RZ_TT in series with Cf.
    """
    vc = np.asarray(grid())
    shift = 186e-12 * np.sinh((vc - VREF) / 0.25)
    chain = []
    for fin in FINS:
        common = -0.06 + (fin - 0.8e9) / 1.2e9 * (-0.19 + 0.06)
        for din in (0.40, 0.60):
            dp = np.clip(100 * din + common + 100 * shift * fin, 0, 100)
            dn = np.clip(100 * (1 - din) + common - 100 * shift * fin, 0, 100)
            chain.append({"fin_hz": fin, "din": din, "vc_v": vc.tolist(),
                          "duty_p_pct": [round(x, 4) for x in dp], "duty_n_pct": [round(x, 4) for x in dn]})
    return params(
        chain,
        prefilter=9.7e7,
        rz=RZ_TT,
        amplifier={"gain_db": 75.0, "pole_hz": 2.73e3, "unity_hz": 1.4e7},
        source="test case tests/cases/model_cases.py tt_like(): curves shaped after the README's tt chain figures, "
               "not a bench output",
    )


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("model_tt.json")
    out.write_text(json.dumps(tt_like(), indent=1) + "\n")
    print(f"model_cases: {out}", file=sys.stderr)
