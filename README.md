# MOIDC: duty-cycle correction for a half-rate transmit clock

MOIDC is an analog duty-cycle-correction macro for the half-rate transmit clock of an optical-link SerDes on IHP
SG13G2 (sg13_lv devices, one 1.08 to 1.32 V supply, -40 to 105 C). It takes a complementary clock of 0.8 to 2 GHz
with 40 to 60 % duty and drives complementary outputs into the serializer's clock buffer (40 fF each), targeted at
50 +-1 % after one production trim.

Each phase passes a pulse-width chain of four current-starved inverters. The feet of the starved stages sit on two
mirror gates: VGC on the true chain's odd stages and the complement chain's even stages, VGF on the others. A control
converter turns VC into the two foot currents I0 (1 + x) and I0 (1 - x), with x from a degenerated PMOS pair of VC
against its own reference VREF near mid-supply. Raising VC lengthens the true output's high time and shortens the
complement's; each chain's delay change is odd in x, and the chains balance at VC = VREF at every corner. A
differential RC-active integrator senses both driver outputs through rsil strings and drives VC until the two duties
are equal. A 5-bit sign-magnitude current DAC, set once at production test, cancels the integrator's offset.

```
 CKP_IN -> BUF -> [CS1 CS2 CS3 CS4] -> SH -> [DRV x1 x4 x16] -> CKP_OUT (40 fF) --Rs/2-+-Rs/2--> SN-  <- DAC
                   VGC VGF VGC VGF                                          Cp to VSS
 CKN_IN -> BUF -> [CS1 CS2 CS3 CS4] -> SH -> [DRV x1 x4 x16] -> CKN_OUT (40 fF) --Rs/2-+-Rs/2--> SN+  <- DAC
                   VGF VGC VGF VGC                                          Cp to VSS
        VC <---- two-stage Miller amplifier (PMOS pair), Cf from SN- to VC, Cg from SN+ to VSS, Rls to VSS
   VC, VREF -> converter (PMOS pair, fold, foot diodes) -> VGC, VGF;  EN low ties VC to VREF and SN- to SN+
   IBIAS -> BIAS -> amplifier bias, DAC reference, converter bias
```

## Results

All figures are from the schematic (xschem leaves with estimated wire loads, ngspice 45, the kit's PSP models);
nothing is extracted yet and the behavioural model is not built. Each row names the run that made it.

| figure | condition | value | limit | source and run |
|---|---|---|---|---|
| locked (main_tt) | tt, 2 GHz, 40 % in, code 0 | 1 | 1 | schematic, loop bench (`signoff sim ... loop --corner tt`) |
| duty CKP_OUT / CKN_OUT | tt, 2 GHz, 40 % in | 49.65 / 49.64 % | 49 to 51 % | schematic, loop bench |
| common_pct | tt, 2 GHz, 40 % in | -0.35 % | (budget 0.25) | schematic, loop bench |
| lock_ns | tt, 2 GHz, 40 % in | 75.4 ns | 200 (stretch 100) | schematic, loop bench |
| power_mw | tt, 2 GHz, 40 % in | 1.78 mW | 2.4 | schematic, loop bench |
| vc_ripple_mv | tt, 2 GHz, 40 % in | 21.6 mV p-p | (budget 2) | schematic, loop bench |
| duty CKP_OUT / CKN_OUT | tt, 0.8 GHz, 60 % in | 49.25 / 49.23 %, lock 194 ns | 49 to 51 % | schematic, loop bench |
| duty | tt, 2 GHz, 60 % in | no lock (limit cycle) | 49 to 51 % | schematic, loop bench; pending |
| duty | tt, 0.8 GHz, 40 % in | no lock (VC out of range) | 49 to 51 % | schematic, loop bench; pending |
| residual_pct | tt, 30 mismatch samples | -0.089 to +0.090 % (codes -2 to +1) | +-0.75 % | schematic, trim bench |
| untrimmed_pct, 3 sigma | tt, 30 mismatch samples | 0.275 % | 0.6 % (project), 1.5 % (stretch) | schematic, trim bench |
| step_pct, one trim code | tt / slow / fast | 0.103 / 0.092 / 0.111 % | 0.06 to 0.14 % (project) | schematic, dacstep bench |
| pm_deg (minimum of three VC points) | tt / slow / fast | 71.7 / 72.2 / 72.7 deg | 55 deg | schematic, pm bench |
| locked | slow / fast, 2 GHz, 40 % in | 0 / 0 (limit cycle / not every cycle in band) | 1 | schematic, loop bench; pending |
| duty CKP_OUT / CKN_OUT | slow, 0.8 GHz, 60 % in | 50.48 / 50.45 %, lock 132 ns | 49 to 51 % | schematic, loop bench |
| duty, trimmed mismatch samples | tt, 2 GHz, 40 % in | 5 of 10 lock, 49.05 to 50.83 % | 49 to 51 % | schematic, loopmc bench; pending |
| vc_start - vbn | tt / slow / fast, 2 GHz, 40 % in | 1.2 to 14.8 mV | 20 mV | schematic, loop bench |

The tt, slow and fast figures come from the CI run of `signoff run signoff/moidc.toml` (18 minutes on 8 cores); its
report (build/signoff/moidc/report.json after `make signoff`) holds every figure at every corner.

Only `SIGNOFF PASS` from the sign-off tool is a sign-off. This tree gives `SIGNOFF OPEN`: every failing item is listed
in signoff/pending with its measured figure and reason.

## Set-up and use

The project needs ngspice 45, xschem 3.4, the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), Python 3.11 and
the `signoff` command (the project's sign-off tool, installed on the design machines; it is not part of this tree).
Two commands do the whole set-up on a fresh machine:

```
make tran          # installs the Python packages, netlists the leaves, runs the loop at tt, 2 GHz, 40 % input
.ci/run            # the tests: netlists, pytest, then signoff run on every configuration in signoff/
```

`.ci/run` calls `make check`, which is the test command. Other targets:

| command | what it does |
|---|---|
| `make tran CORNER=slow VDD=1.08 T=-40 FIN=2e9 DIN=0.40 CODE=0` | loop transient; prints both duties, common error, lock time, power and the raw file's place. CORNER is tt, slow, fast or a process name (tt ss ff sf fs); VDD and T default to the corner's |
| `make trim CORNER=tt SEED=3` | production trim of mismatch sample 3 on the DC bench; prints the code (T4..T0) and the residual |
| `make chain CORNER=tt` | the chains' open-loop curve (duty of each output against VC, 0 V to VDD in 50 mV steps, 0.8 and 2 GHz, 50 % in) into docs/plots/chain_CORNER.png |
| `make crossings` | the shortest bench of each block at the crossings of the corners, outside CI; results in docs/crossings.md |
| `make trim-sweep` | 30 mismatch samples trimmed at tt and run with the code frozen at 105 C 1.08 V and -40 C 1.32 V, outside CI |
| `make netlists` | xschem leaves into build/netlists |
| `make test` | pytest |
| `make signoff` | `signoff run` on every configuration in signoff/ |

An unknown corner (for example `nokit`) or a DIN outside (0, 1) stops with an error; supply, temperature,
frequency or duty outside the specification's ranges run with a warning.

## Pins

| pin | direction | function |
|---|---|---|
| CKP_IN, CKN_IN | in | complementary clock, 0.8 to 2 GHz |
| CKP_OUT, CKN_OUT | out | corrected complementary clock, 40 fF load each |
| EN | in | high: loop runs from VC = VREF, the chains' balance point; low: amplifier output off, VC held at VREF, SN- tied to SN+ |
| T4..T0 | in | trim code, sign-magnitude (T4 sign); 00000 and 10000 add nothing |
| IBIAS | in | 10 uA bias current into the macro |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Layout of the tree

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols (moidc_csinv, moidc_inv, moidc_drv, moidc_vtoi, moidc_opamp, moidc_rcnet, moidc_dac, moidc_bias) |
| spice/ | hand-written levels: moidc_pwchain, moidc_integ, moidc_core, moidc |
| benches/ | ngspice decks (loop, pm, chain) and command benches (chain, trim, loopmc, dacstep, crossings, trim sweep) with their post scripts |
| moidc/ | Python package: raw reader, duty and lock measurement, trim search, DC bench, deck runner, stability |
| signoff/ | sign-off configuration, the locked limits copy, pending list |
| docs/ | design-review coverage (review.md), design failures (failures.md), crossings (crossings.md), plots |
