"""DC trim bench built from the macro's own netlist."""

import re

import numpy as np

from moidc import raw, trim
from moidc.spice import ROOT, SpiceError

TOP = ROOT / "spice" / "moidc.spice"
LEVELS = ("moidc_pwchain", "moidc_integ", "moidc_core")
SWEEP_V = 0.030
SWEEP_STEP_V = 50e-6

# Devices whose drawn threshold shift identifies a mismatch sample. All lie outside the core, whose device names
# change when its extracted netlist stands in for the schematic: a bias mirror, whose shift is drawn before the
# core's, and the first and last DAC units, drawn after them, which move with any change in the devices ahead
FINGERPRINT = (
    "n.xdut.xbias.xmn1.nsg13_lv_nmos",
    "n.xdut.xdac.xmu0_0.nsg13_lv_pmos",
    "n.xdut.xdac.xmu3_7.nsg13_lv_pmos",
)
FINGERPRINT_LINE = re.compile(r"^@(\S+)\[delvto\]\s*=\s*(\S+)")
VALUE_LINE = re.compile(r"^(vc_minus_vref)\s*=\s*(\S+)")


def dc_top(text):
    """The macro's subcircuit with the sense network's far ends made ports; every device in its place."""
    out = []
    header_seen = core_seen = False
    for line in text.splitlines():
        tokens = line.split()
        if tokens[:2] == [".subckt", "moidc"]:
            out.append(" ".join([".subckt", "moidc_dc"] + tokens[2:] + ["SENSEP", "SENSEN"]))
            header_seen = True
            continue
        if tokens[:2] == [".ends", "moidc"]:
            out.append(".ends moidc_dc")
            continue
        if tokens and tokens[-1] == "moidc_core":
            if tokens[5:7] != ["CKP_OUT", "CKN_OUT"]:
                raise SpiceError(f"core instance does not sense CKP_OUT and CKN_OUT: {line}")
            tokens[5:7] = ["SENSEP", "SENSEN"]
            out.append(" ".join(tokens))
            core_seen = True
            continue
        out.append(line)
    if not (header_seen and core_seen):
        raise SpiceError("macro netlist has no '.subckt moidc' with a moidc_core instance")
    return "\n".join(out) + "\n"


def code_sources(code):
    """Trim pin sources for a signed code."""
    bits = trim.code_bits(code)
    return "\n".join(
        f"VT{4 - index} t{4 - index} 0 {{{bit}*vdd}}" for index, bit in enumerate(bits)
    )


def fingerprint_probes(devices=FINGERPRINT):
    return "\n".join(f"print @{device}[delvto]" for device in devices)


def read_fingerprint(log):
    found = {}
    for line in log.splitlines():
        match = FINGERPRINT_LINE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


def deck(code, analysis, top_text=None):
    """The DC bench: the macro with static clocks, EN high, far ends at VDD/2 +- dv/2."""
    top_text = dc_top(TOP.read_text() if top_text is None else top_text)
    includes = "\n".join(f".include spice/{level}.spice" for level in LEVELS)
    return f"""MOIDC trim DC bench

* parameters
.param ibias=10u dv=0

* sources
VDD_SRC vdd 0 {{vdd}}
IBIAS vdd ibias {{ibias}}
VCKP ckp_in 0 0
VCKN ckn_in 0 {{vdd}}
VEN en 0 {{vdd}}
{code_sources(code)}
VSP sensep 0 {{vdd/2 + dv/2}}
ESN sensen 0 vol='vdd - v(sensep)'

* DUT
{includes}
{top_text}
XDUT ckp_in ckn_in ckp_out ckn_out en t4 t3 t2 t1 t0 ibias vdd 0 sensep sensen moidc_dc
CLP ckp_out 0 40f
CLN ckn_out 0 40f

* control
.options method=gear reltol=1e-4
.control
set num_threads=1
{analysis}
.endc

.end
"""


def sign_analysis():
    return f"""op
let d = v(xdut.vc) - v(xdut.vref)
echo "vc_minus_vref = $&d"
{fingerprint_probes()}"""


def sweep_analysis(vdd, span=SWEEP_V):
    low, high = vdd / 2 - span, vdd / 2 + span
    return f"""dc VSP {low:.6f} {high:.6f} {SWEEP_STEP_V:.6g}
let dv = v(sensep) - v(sensen)
let d = v(xdut.vc) - v(xdut.vref)
write dcsweep.raw dv d"""


class DcBench:
    """Sign and crossing of VC - VREF on one setup (corner and sample)."""

    def __init__(self, setup, top_text=None):
        self.setup = setup
        self.top_text = top_text
        self.fingerprint = None
        self.runs = 0

    def sign_at(self, code):
        log = self.setup.simulate(f"dc_code{code:+d}", deck(code, sign_analysis(), self.top_text))
        self.runs += 1
        values = [float(m.group(2)) for m in map(VALUE_LINE.match, log.splitlines()) if m]
        if len(values) != 1 or not np.isfinite(values[0]):
            raise SpiceError(f"DC bench at code {code}: no VC - VREF in the log")
        self._check(read_fingerprint(log), code)
        if values[0] == 0.0:
            raise SpiceError(f"DC bench at code {code}: VC equals VREF exactly, sign undecided")
        return 1 if values[0] > 0 else -1

    def _check(self, found, code):
        if len(found) != len(FINGERPRINT):
            raise SpiceError(f"DC bench at code {code}: fingerprint incomplete ({len(found)} of {len(FINGERPRINT)})")
        if self.fingerprint is None:
            self.fingerprint = found
        elif found != self.fingerprint:
            raise SpiceError(f"DC bench at code {code}: mismatch draw changed between runs")

    def crossing(self, code, span=SWEEP_V):
        """Differential input (V) at which VC crosses VREF with this code; no crossing is an error."""
        vdd = self.setup.corner.vdd
        self.setup.simulate(f"dc_sweep{code:+d}", deck(code, sweep_analysis(vdd, span), self.top_text))
        self.runs += 1
        record = raw.read(self.setup.folder / "dcsweep.raw")
        return find_crossing(np.asarray(record["dv"]), np.asarray(record["d"]), code)


def find_crossing(dv, difference, code=0):
    """The single zero of difference(dv), linearly interpolated."""
    if dv.size < 2 or dv.size != difference.size or not np.all(np.isfinite(difference)):
        raise trim.TrimError(f"code {code}: DC sweep record unusable")
    sign = np.sign(difference)
    changes = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    exact = np.nonzero(sign == 0)[0]
    if changes.size + exact.size == 0:
        raise trim.TrimError(
            f"code {code}: VC - VREF keeps sign {int(sign[0]):+d} over dv {dv[0] * 1e3:.1f} .. {dv[-1] * 1e3:.1f} mV: no crossing"
        )
    if changes.size + exact.size > 1:
        raise trim.TrimError(f"code {code}: VC - VREF crosses zero {changes.size + exact.size} times: undecided")
    if exact.size:
        return float(dv[exact[0]])
    i = changes[0]
    return float(dv[i] - difference[i] * (dv[i + 1] - dv[i]) / (difference[i + 1] - difference[i]))


def step_pct(crossing_low, crossing_high, vdd, codes=2 * trim.FULL_SCALE):
    """Duty moved per code, in %, from the crossings at the lowest and highest code."""
    return trim.residual_pct(crossing_high - crossing_low, vdd) / codes


def trim_sample(setup, top_text=None):
    """The production trim on one setup: code, residual and untrimmed offset in % of duty."""
    bench = DcBench(setup, top_text)
    result = trim.search(bench.sign_at)
    vdd = setup.corner.vdd
    untrimmed = trim.residual_pct(bench.crossing(0), vdd)
    residual = trim.residual_pct(bench.crossing(result.code), vdd)
    return {
        "code": result.code,
        "bits": "".join(str(bit) for bit in trim.code_bits(result.code)),
        "saturated": result.saturated,
        "residual_pct": residual,
        "untrimmed_pct": untrimmed,
        "fingerprint": bench.fingerprint,
        "runs": bench.runs,
    }
