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
are equal; a matched rsil resistor Rz in series with each of its capacitors keeps the capacitor array's wiring off the
amplifier's inputs. The loop cannot see an error common to both outputs (D_p + D_n - 1), so the two output drivers hold
their first nodes together with a cross-coupled inverter, which divides the chains' share of that error by about 100.
A 5-bit sign-magnitude current DAC, set once at production test, cancels the integrator's offset.

```
 CKP_IN -> BUF -> [CS1 CS2 CS3 CS4] -> SH -> [DRV x1 x2 x4] -> CKP_OUT (40 fF) --Rs/2-+-Rs/2--> SN-  <- DAC
                   VGC VGF VGC VGF              x1 outputs                  Cp to VSS
                                                cross-coupled
 CKN_IN -> BUF -> [CS1 CS2 CS3 CS4] -> SH -> [DRV x1 x2 x4] -> CKN_OUT (40 fF) --Rs/2-+-Rs/2--> SN+  <- DAC
                   VGF VGC VGF VGC                                          Cp to VSS
        VC <---- two-stage Miller amplifier (PMOS pair), Rz + Cf from SN- to VC, Rz + Cg from SN+ to VSS, Rls to VSS
   VC, VREF -> converter (PMOS pair, fold, foot diodes) -> VGC, VGF;  EN low ties VC to VREF and SN- to SN+;
   the ties and the amplifier's output stage let go together, 5 to 7 ns after EN rises
   IBIAS -> BIAS -> amplifier bias, DAC reference, converter bias
```

### Common-error loop (built and measured on its own, not yet in the macro)

The common error D_p + D_n - 1 is to get a loop of its own in place of the drivers' coupler, which stops short
pulses at every corner (driver-pair bench, docs/failures.md). Its cells are built and measured on their own benches.
Three attempts to put it into the macro with the coupler removed are recorded in docs/failures.md (loop bench,
schematic, runs outside CI). The third (a replica divider for the outputs' level droop, wider pull-up stacks in the
actuator, CINT 2.18 pF, the loop free-running while EN is low) locked five of the ten cases that are not slow at
2 GHz with the common error within 0.07 % (-0.007 % at tt, 2 GHz, 40 % in, 2.244 mW). The other five still drift
in the judged window: the loop's time constant runs from 77 ns (tt, 2 GHz) to 542 ns (fast, 0.8 GHz), while the
rule of three times the main loop's (tau_ns 20.9 ns at tt, 2 GHz, 40 % in, loop bench, schematic, CI run of 70675cc)
and the loop bench's record leave
a window narrower than that spread. The macro keeps the coupler for now (signoff/pending, cmloop-in-macro).

```
 CKP_OUT --120k rppd--+--+-- SNP --+                 +--> VCM --> moidc_cmact on DXP and DXN (both drivers' first
 CKN_OUT --120k rppd--+  |  90k    |  moidc_cmamp    |          nodes: pull-up and pull-down with gate VCM, switched
 VDD     --120k rppd--+--|--+------|-- SNM  Gm-C:    |          by each driver's input; higher VCM, shorter high
 VSS     --120k rppd--+  |  |      |  CINT 1.09 pF   |          time on both outputs)
        75 fF pre-filter at each string's middle;  RZ 130 kohm; EN low: VCM held at 0.475 VDD, SNP tied to SNM
```

| cell | kind | function |
|---|---|---|
| moidc_cmnet | xschem leaf | rppd sense strings from both outputs against a matched VDD/VSS divider, level shift to 0.3 VDD, pre-filter, CINT and RZ, EN-low hold |
| moidc_cmamp | xschem leaf | PMOS pair 140/2.8 um, 12 uA tail, biased from the IBIAS gate line by a 2 uA leg of its own |
| moidc_cmact | xschem leaf | the actuator on both drivers' first nodes |
| moidc_cmloop | SPICE level | moidc_cmamp and moidc_cmnet joined; ports SENSEP SENSEN VCM IBIAS EN VDD VSS |

Figures of its own benches (schematic, CI run of commit 95aa9aa; cmact bench: the chain bench's DUT with the
actuator, VC at VREF, 2 GHz, 50 % in; cmpm bench: loop broken at the amplifier output, outer loop closed by K VDD and
one period of delay; the analysis time constants and the power are from the cmpm and cmchain benches outside CI):

| figure | tt | slow | fast | limit | row |
|---|---|---|---|---|---|
| d(Dp+Dn)/dVCM, points/V | -22.9 | -23.4 | -13.3 | - | - |
| abs d(Dp-Dn) / abs d(Dp+Dn) | 0.0001 | 0.004 | 0.0004 | 0.05 (project) | cm_actuator_ratio |
| phase margin 2 / 0.8 GHz, deg | 63.8 / 81.3 | 68.9 / 87.4 | 70.5 / 82.8 | 60 (project) | cm_pm |
| tau_cm 2 / 0.8 GHz, ns (analysis) | 92 / 231 | 89 / 264 | 167 / 415 | 3 x the main loop's | - |
| tau from the error rejection (cmpm), 2 / 0.8 GHz, ns | 132 / 285 | 118 / 318 | 231 / 492 | - | - |
| amplifier offset, 3 sigma, 30 seeds | 0.93 mV | - | - | 0.6 mV (project) | cm_offset |
| power, loop and actuator | 91 uW | - | - | 0.1 mW | - |

## Results

All figures are from the schematic (xschem leaves with estimated wire loads, ngspice 45, the kit's PSP models), from
the CI run of `signoff run signoff/moidc.toml` on commit 6da47f8 (the extracted core has its own table below), except
the model rows, which come from the behavioural model on the same corner's block benches. The datasheet
(docs/datasheet.md) gives every row with its min, typ and max, the plots and the noise estimate. The loop rows come from the loop bench (code 0), the chain rows from the chain bench (the chains and drivers
open loop, VC forced), pm from the pm bench and step_pct from the dacstep bench. "no lock" means the loop bench
printed locked = 0; a dash means the bench printed no such figure there. At slow, 2 GHz, the chains lose every
pulse a little away from the lock point and the loop is in a limit cycle (see signoff/pending).

| figure | tt | slow | fast | limit | row |
|---|---|---|---|---|---|
| duty CKP_OUT / CKN_OUT, 2 GHz, 40 % in | 49.95 / 49.68 | no lock | 50.19 / 50.02 | 49 to 51 % | duty_2g |
| duty CKP_OUT / CKN_OUT, 2 GHz, 60 % in | 49.95 / 49.68 | no lock | 50.19 / 50.01 | 49 to 51 % | duty_2g |
| duty CKP_OUT / CKN_OUT, 0.8 GHz, 40 % in | 50.07 / 49.81 | 50.03 / 49.67 | 50.11 / 49.99 | 49 to 51 % | duty_0g8 |
| duty CKP_OUT / CKN_OUT, 0.8 GHz, 60 % in | 50.10 / 49.78 | 50.07 / 49.63 | 50.17 / 49.92 | 49 to 51 % | duty_0g8 |
| common_pct, 2 GHz, 40 / 60 % in | -0.18 / -0.19 | - | 0.10 / 0.10 | -0.25 to 0.25 % (project) | common |
| common_pct, 0.8 GHz, 40 / 60 % in | -0.06 / -0.06 | -0.15 / -0.15 | 0.05 / 0.05 | -0.25 to 0.25 % (project) | common |
| lock_ns, 2 GHz, 40 / 60 % in | 71.2 / 89.0 | - | 79.8 / 84.1 | 200 ns (40 % in) | lock_2g |
| lock_ns, 0.8 GHz, 40 / 60 % in | 140.8 / 205.3 | 62.3 / 201.8 | 171.3 / 192.1 | - | - |
| overshoot_pct, 2 GHz, 40 / 60 % in | 0.32 / 0.05 | - | 0.19 / 0.01 | 2.5 points (project) | overshoot |
| vc_start - VREF, 2 GHz, 40 / 60 % in | 2.0 / 2.5 | 9.3 / 13.6 | 1.6 / 1.1 | 20 mV (project) | vc_start |
| vc_ripple_mv, 0.8 GHz, 40 % in | 0.64 | 0.73 | 0.60 | (budget 2 mV) | - |
| power_mw, 2 GHz, 40 % in | 2.35 | - | 3.03 | 2.4 mW at tt | power |
| pm_deg (least of three VC points) | 68.6 | 71.6 | 64.7 | 55 deg | pm |
| step_pct, one trim code | 0.103 | 0.092 | 0.111 | 0.06 to 0.14 % (project) | dacstep |
| chain: sign kept, 2 GHz, 40 / 60 % in | 1 | 1 | 1 | 1 (project) | chain_sign |
| chain: D(CKP_OUT) at 0.3 V / at VDD - 0.25 V, 0.8 GHz | 21.7 / 100.0 | 23.3 / 100.0 | 14.3 / 100.0 | <= 38 / >= 62 % (project) | chain_range_dn, chain_range_up |
| chain: gain spread over the four lock points | 2.04 | 5.49 | 1.72 | 5 (project) | chain_spread |
| chain: VC0 - VREF | 0.71 mV | 0.62 mV | 0.66 mV | 20 mV (project) | chain_balance |
| chain: error gain at the outputs, 2 GHz, the larger of at VREF and at the 40 % lock point | 1.42 | 5.0 | 1.43 | 1.3 (project) | chain_error_gain |
| chain: window from the 2 GHz lock points to a stuck output (VC staircase) | 120 mV | 30 mV | 163 mV | 100 mV (project) | chain_window |
| converter: foot currents' sum error over VREF +-0.2 V | 9.8 % | 37.3 % | 4.0 % | 10 % (project) | vtoi_sum |
| loop tau_ns, 2 GHz, 40 / 60 % in | 15.7 / 24.1 | no lock | 21.9 / 22.2 | 27.4 to 60 ns (project) | loop_tau |
| loop tau_ns, 0.8 GHz, 40 / 60 % in | 28.2 / 51.5 | 14.3 / 51.0 | 41.0 / 47.0 | - | - |
| start-up from zero, EN low 300 ns, 2 GHz, 40 % in | locked | - | - | 1 at tt (project) | startup |
| hot crossing (ss, 1.08 V, 105 C): loop, 2 GHz, 40 / 60 % in | - | locked = 0 / 0 | - | 1 (project) | hot_locked, hot_duty, hot_tau |
| hot crossing: error gain; window | - | 5.0; 30 mV | - | 1.3; 100 mV (project) | hot_error_gain, hot_window |

The hot crossing's figures stand in the slow column. The error gain
is d(Dp - Dn)out / d(Dp - Dn)in, at VC = VREF between 40 and 60 % in and at the 2 GHz, 40 % lock point between 40
and 42 % in; at slow both outputs stick at VREF, and count at their rails. The window is read from a VC staircase run
down from VDD - 0.25 V to 0.3 V and back, 30 mV steps within 0.12 V of each 2 GHz lock point, each level held 22
cycles before its 4 measured ones: the least distance from a
lock point to the first level past it where either output stops toggling. The converter figures come from the
converter bench (one foot on each mirror gate, on its switch, drain at VDD/2; docs/plots/vtoi.png, `make vtoi-plot`).
tau_ns is fitted to D_p - D_n from the cycle after which it stays within 1 point of its final value. A decay is
fitted as a exp(-t/tau) + c over the rest of the record, so that c takes up the creep of the judged window; a
response that rings is fitted by the envelope of its excursions' peaks; excursions that do not fall (a limit
cycle), or a tail that no single time constant fits, give no figure, and the loop_tau row then fails. The responses
are not first order: at 2 GHz, 60 % in the approach crosses zero within a tenth of a point and what follows is a
slower creep, so the two inputs give different figures. The loop's delay t_d and the
rule tau >= 3.3 t_d are worked out beside the integrator's sizes in the sense network's schematic.


Power per block at tt, 2 GHz, 40 % in, over the loop bench's judged window (power bench, `make power`, one run,
schematic, on the circuit before the amplifier and Rz changes of this tree): chains 0.854 mW, drivers with their loads 1.092, converter and bias 0.287, integrator 0.111, DAC 0.005;
2.349 mW in all, as the loop bench prints. The common-error loop is not in the macro (91 uW on its own cmchain bench, schematic, outside CI).

Driver pair (driver-pair bench, schematic, CI run of 95aa9aa, the drivers unchanged since; drivers as drawn with their coupler, 54 pairs of SH-like clocks from 20 to 80 % at
2 GHz, both start states): 34, 18 and 42 pairs follow at tt, slow and fast; drivers_follow stands in signoff/pending.

Over mismatch at tt (30 or 10 fixed seeds, from the same CI run):

| figure | value | limit | bench |
|---|---|---|---|
| residual after trim | -0.065 to +0.092 % | +-0.75 % | trim |
| untrimmed offset, 3 sigma | 0.407 % | 0.6 % (project), 1.5 % (stretch) | trim |
| trimmed loop, 2 GHz, 40 and 60 % in | 20 of 20 runs lock, 49.50 to 50.35 % | 49 to 51 %, every sample | loopmc |
| common error at the chains' balance point | mean - 3 sigma -0.50 %, mean + 3 sigma 1.15 % | 3 sigma 0.35 % (project) | chainmc |

The chains' common error over mismatch is still over its own budget, but the drivers' coupler keeps it small enough
that every trimmed sample locks at tt; away from tt a trimmed part whose common error adds to the corner's own fails
the 50 +-1 % band (fast devices at 1.08 V and 105 C, 2 GHz).

CI on commit 9a392a1 (`time bash .ci/run` on a clean clone, 8 cores, one thread per ngspice run) passed in 2710 s
(real 45 min 10 s), with 279 core-minutes of user and system time in all (16,628 s user, 101 s system); the run of
6da47f8, the same circuit with the model's Cf from the slope, took 2583 s and 271, and the last run that completed
every configuration before them (1efe688) 2094 s and 214. `make check` runs the tests,
the rule scripts and the three sign-off configurations side by side. The benches' runs of 6da47f8, each timed from
its folder's first file to its last (so under the load of the runs beside it, which is why they add up to more than
the core-minutes), were:

| configuration | bench | runs | minutes, summed over runs | longest run |
|---|---|---|---|---|
| moidc | loop (12 cases: 3 corners, 0.8 and 2 GHz, 40 and 60 % in; 2 at the hot crossing) | 14 | 95.3 | 9.7 |
| moidc | loopmc (10 samples, 40 and 60 % in, trim then loop) | 20 | 82.7 | 5.8 |
| moidc | chain (3 corners whole, about 60 chain runs and 4 VC staircases each; the hot crossing's lock points, error gains and staircases) | 4 | 42.6 | 14.1 |
| moidc | model (3 corners, 39 chain runs, integ, DAC; the transistor loop at tt) | 3 | 14.7 | 7.4 |
| moidc | chainmc (30 samples) | 30 | 9.0 | 0.4 |
| moidc | startup (tt, 2 GHz, 40 % in, 595 ns of record) | 1 | 6.8 | 6.8 |
| moidc | trim (30 samples) | 30 | 5.2 | 0.2 |
| moidc | drvpair (3 corners, 54 driver pairs in one run) | 3 | 3.9 | 1.3 |
| moidc | cmact (3 corners, 8 chain runs each) | 3 | 2.8 | 1.1 |
| moidc | cmpm, dacstep, pm, vtoi | 45 | 1.4 | 0.2 |
| moidc_core | loop on the extracted core (3 corners) | 3 | 29.8 | 10.1 |
| moidc_crossings | loop on the extracted core at the two crossings (726 and 482 ns of record) | 2 | 29.4 | 15.1 |

That is over the 200 core-minute aim and the 30-minute aim, and a 2-core machine would pass the 120-minute limit:
the crossings configuration's two extracted runs add about 25 core-minutes, and the loop and loopmc runs took longer
than in the run of 1efe688 beside more runs. ci-wall-time stands in signoff/pending. The loop runs are most of it. The loop deck runs at reltol 1e-3
(against 1e-4, a locked duty moved by at most 0.014 points, tt, 2 GHz, 40 % in) and waits 330 ns instead of 600 ns
before its 0.8 GHz window (from 432 to 330 ns no duty moved by more than 0.011 points, tt, 60 % in, which locks last); the chain deck
at reltol 1e-3 was only 8 % faster, so it keeps 1e-4. Each deck's time step was checked by halving: halving the loop bench's largest step (5 ps to 2.5 ps at 2 GHz, tt,
40 % in, this circuit, run outside CI) moved the locked duties by 0.007 and 0.017 points (49.95 / 49.68 % against
49.95 / 49.69 %) and not the lock time (71.2 ns), while on the circuit of 95aa9aa doubling it to 10 ps moved them by up to 0.11 points, and the
chain deck's step of 1/200 of a period against 1 ps moved no common error by more than 0.008 points.

Only `SIGNOFF PASS` from the sign-off tool is a sign-off. This tree gives `SIGNOFF OPEN` for signoff/moidc.toml and
signoff/moidc_core.toml (`SIGNOFF PASS` for signoff/moidc_crossings.toml): every failing item is listed
in signoff/pending with its measured figure and reason.

### Behavioural model

moidc/model.py steps the loop once per clock cycle: each output's duty against VC from the chain bench's curves at
the corner, the integrator VC = (V(CKN_OUT) - V(CKP_OUT)) (Rz + 1/(s Cf)) / Rs through the pre-filter pole and the amplifier's
finite gain, and the DAC step. The model bench (benches/model.py) simulates those blocks at each corner (39 chain
runs, the integrator and amplifier AC deck benches/integ.sp, two DC-bench runs for the DAC), writes the parameter
file, runs the model, and at tt also runs the transistor loop for the comparison:

| figure | tt | slow | fast | limit | row |
|---|---|---|---|---|---|
| lock time, model against transistors, 2 GHz, 40 % in | 76.5 against 71.2 ns: 7.5 % | - | - | 25 % | model_lock |
| model lock time, 2 GHz, 40 % in | 76.5 ns | no lock | 85.0 ns | - | - |
| outer phase margin, least of the four lock points | 79.0 deg | -9.8 deg | 79.8 deg | 60 deg (project) | pm_outer |
| input duty corrected to 50 +-1 % at 0.8 GHz | 35 to 65 % | 35 to 65 % | 35 to 65 % | 35 and 65 % (stretch) | range_lo, range_hi |
| Rs, Cf of the feedback branch (the integrator's slope), pre-filter pole | 20.0 kohm, 5.08 (5.79) pF, 85 MHz | 18.1 kohm, 5.59 (6.34) pF, 87 MHz | 21.4 kohm, 4.58 (5.26) pF, 87 MHz | - | - |
| amplifier gain, pole, unity gain | 61.1 dB, 30 kHz, 20.6 MHz | 62.1 dB, 28 kHz, 21.6 MHz | 60.2 dB, 33 kHz, 19.4 MHz | - | - |

The model's negative margin at slow is the slow chain's own gain at 2 GHz, the cause of the relaxation cycle that the
transistor loop shows there. At every corner both range ends are where one simulated curve may be shifted no
further, so the range is at least that wide. The model's Cf is the feedback branch's own, fitted from the branch's
impedance, since its amplifier term carries the finite gain-bandwidth; the integrator's slope gives a Cf some 14 %
larger, which holds that gain-bandwidth as well and would count it twice (with it the model locked in 101.0 ns
against the transistors' 71.2 ns, CI run of 6da47f8). Its common error is about +0.29 % (model, tt) where the
transistor loop gives -0.18 % at tt (schematic, loop bench), since the chain bench's curves carry the chains' and
drivers' own common error without the sense network's load. Figures from the CI run of 9a392a1 (model bench, the
same circuit as 6da47f8). `make model` and `make trim-yield` run the sweeps and the trim yield on the model
(docs/trim.md gives the yield: 100 % of 1000 samples within +-0.75 %, on the model of an earlier circuit).

### Extracted core

signoff/moidc_core.toml runs the same loop bench with the drawn core extracted (Magic, capacitance only) in place of
the schematic core, for its row core_lock (locked at 2 GHz, 40 % in), and signoff/moidc_crossings.toml runs it at
the two crossings where the passives pull hardest against the transistors, for its rows xcore_locked_0g8,
xcore_duty_0g8 (ss devices, 1.08 V, -40 C, bcs passives, 0.8 GHz, 40 % in) and xcore_lock_2g (ff devices, 1.32 V,
105 C, wcs passives, 2 GHz, 40 % in), each judged from 6 time constants after EN (tjudge 450 and 360 ns). Figures
from the CI run of both on commit 6da47f8 (extracted):

| figure, 40 % in | tt, 2 GHz | slow, 2 GHz | fast, 2 GHz | ss, 1.08 V, -40 C, bcs, 0.8 GHz | ff, 1.32 V, 105 C, wcs, 2 GHz | row |
|---|---|---|---|---|---|---|
| locked | 1 | 0 | 1 | 1 | 1 | core_lock, xcore_locked_0g8 |
| duty CKP_OUT / CKN_OUT | 50.128 / 49.839 | no lock | 50.420 / 50.256 | 50.089 / 49.722 | 50.443 / 50.306 | xcore_duty_0g8 (49 to 51 %) |
| common_pct | -0.016 | - | +0.338 | -0.095 | +0.375 | - |
| lock_ns | 71.7 | - | 86.3 | 259.2 | 179.8 | xcore_lock_2g (200 ns) |
| overshoot, points | 0.17 | - | 0.43 | 8.42 | 0.45 | - |
| vc_start - VREF, mV | 2.9 | 10.1 | 0.1 | 10.3 | 0.2 | - |
| power_mw | 2.465 | - | 3.162 | 1.016 | 3.117 | - |

The slow, cold crossing rings at about 20 MHz, near the amplifier's unity, with an envelope time constant of 94 ns;
the sense network's schematic gives the loop analysis. On the extracted core the power at tt and the common error at
fast exceed their rows' limits (2.4 mW, 0.25 %), so signoff/moidc.toml still simulates the schematic core; see
signoff/pending (moidc-extracted-core) and docs/failures.md.

## Layout

The core (both pulse-width chains, the control converter and the integrator) is drawn by one Magic script,
layout/moidc_core.tcl, from the kit's device generators; `make layout` writes build/layout/moidc_core.gds.
- The complement chain is the true chain flipped about their shared VSS rail, so every device keeps its orientation
  and both are wired alike; the two mirror-gate buses cross over in Metal4 at the chains' end.
- The amplifier's input pair stands as 16 single fingers in ABBA order with a dummy at each end, inside a guard
  ring; a Metal4 wall tied to VSS stands between it and the chains.
- The sense network's two sense strings and two level-shift strings are rsil bars in ABBA order between dummy bars,
  inside a guard ring, and the two zero resistors Rz stand beside them as a matched pair; Cf and Cg are 16 cmim
  units each in a checkerboard inside a ring of dummy units, with their top plates behind Rz, so that the array's
  drops load the nodes CFX and CGX and not SN- and SN+.
- A VSS track parts the clock-carrying sense ends from SN- and SN+, and VC and VREF from the mirror gates.
- The sense network's delayed enable END runs down to the amplifier's enable in the channel between the two cells.

In the CI run on this tree, `signoff run signoff/moidc_core.toml` passes drc (the kit's deck), lvs and pex on it:
area 139,380 um2, wiring capacitance 3,348 fF in all (extracted, Magic, capacitance only). From that extracted
netlist: VC 702 fF (479 fF to VSS, most of it over the Cf array's bottom plates), SN- 195 fF and SN+ 158 fF, of
which 71 fF lies between them; the array's drops load CFX and CGX (535 and 508 fF, 328 fF between them) behind
the zero resistors. The mirror gates VGC and VGF carry 52 and 46 fF, and each chain node 1.4 to 3.7 fF. The
project's own scripts for LU.b and the wide-metal spacing rules
(rules/) run in `make layout-check`. The picture is from `make layout-plot`:

![core layout](docs/plots/moidc_core_layout.png)

## Set-up and use

The project needs ngspice 45, xschem 3.4, KLayout 0.30, Magic 8.3, the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), Python 3.11 and
the `signoff` command (the project's sign-off tool, installed on the design machines; it is not part of this tree).
Two commands do the whole set-up on a fresh machine:

```
make tran          # installs the Python packages, netlists the leaves, runs the loop at tt, 2 GHz, 40 % input
.ci/run            # the tests: netlists, pytest, the own rules on the layout, then signoff run on every configuration
```

`.ci/run` calls `make check`, which is the test command. Other targets:

| command | what it does |
|---|---|
| `make tran CORNER=slow VDD=1.08 T=-40 FIN=2e9 DIN=0.40 CODE=0` | loop transient; prints both duties, common error, lock time, power and the raw file's place. CORNER is tt, slow, fast or a process name (tt ss ff sf fs); VDD and T default to the corner's |
| `make trim CORNER=tt SEED=3` | production trim of mismatch sample 3 on the DC bench; prints the code (T4..T0) and the residual |
| `make chain CORNER=tt` | the chains' open-loop curve (duty of each output against VC, 0 V to VDD in 50 mV steps, 0.8 and 2 GHz, 50 % in) into docs/plots/chain_CORNER.png |
| `make model CORNER=tt DIN=0.35:0.65` | block benches at the corner into build/model/params-CORNER.json, then the behavioural model's sweep of input duty (0.01 steps) at 0.8, 1.2, 1.6 and 2 GHz: a table of locked duty and lock time, docs/plots/duty_vs_input.png and docs/plots/duty_vs_frequency.png (`MODEL_PARAMS=FILE` sweeps a parameter file without the benches) |
| `make trim-yield` | the trim of 30 mismatch samples at tt (two at once), then 1000 offsets of their spread trimmed on the model; residual histogram and yield, docs/plots/trim_residual.png |
| `make noise CORNER=tt` | output jitter estimated from .noise of the chains at their switching points |
| `make lock-plot` | the loop at tt, 2 GHz, 40 % in, and docs/plots/lock_tt.png (VC and each output's cycle duty from EN) |
| `make crossings` | the shortest bench of each block at the crossings of the corners, outside CI; results in docs/crossings.md |
| `make trim-sweep` | 30 mismatch samples trimmed at tt and run with the code frozen at 105 C 1.08 V and -40 C 1.32 V, outside CI |
| `make layout` | the core's layout with Magic (layout/moidc_core.tcl) into build/layout/moidc_core.gds |
| `make layout-plot` | docs/plots/moidc_core_layout.png from that GDS (KLayout, the kit's layer colours, scale bar) |
| `make layout-check` | the project's own rule scripts (rules/) on that GDS; fails on any marker |
| `make drvpair CORNER=tt` | the two drivers against SH-like clocks of 20 to 80 % each (54 pairs, both start states of the first nodes), 2 GHz: drivers_follow and each pair's output duties |
| `make power CORNER=tt` | the loop bench with one supply per block: power of the chains, drivers, converter and bias, integrator and DAC over the judged window |
| `make cmact CORNER=tt` | the common-error actuator on the chain bench: gains of Dp + Dn and Dp - Dn against VCM, and docs/plots/cmact_CORNER.png |
| `make cmpm CORNER=tt` | the common-error loop's margin, time constant and offsets (AC and DC, loop broken at its amplifier) |
| `make cmchain CORNER=tt` | the common-error loop closed on the open chains, VC at VREF, 2 GHz, 50 % in |
| `make vtoi CORNER=tt` | the control converter alone, VC swept, a foot on each mirror gate: the foot currents' sum error over VREF +-0.2 V, the least foot current, x at 0.3 V and VDD - 0.25 V |
| `make vtoi-plot` | the same at tt, slow and fast, and docs/plots/vtoi.png (both foot currents and their sum against VC) |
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
| EN | in | high: loop runs from VC = VREF, the chains' balance point, 5 to 7 ns after the rising edge; low: amplifier output stage parked, VC held at VREF, SN- tied to SN+ |
| T4..T0 | in | trim code, sign-magnitude (T4 sign); 00000 and 10000 add nothing |
| IBIAS | in | 10 uA bias current into the macro |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Layout of the tree

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols (moidc_csinv, moidc_inv, moidc_drv, moidc_vtoi, moidc_opamp, moidc_rcnet, moidc_dac, moidc_bias; the common-error loop's moidc_cmnet, moidc_cmamp, moidc_cmact) |
| spice/ | hand-written levels: moidc_pwchain, moidc_integ, moidc_core, moidc, and moidc_cmloop (not yet in moidc) |
| benches/ | ngspice decks (loop, pm, chain, integ, noise, power, drvpair, cmact, cmpm, cmchain, vtoi) and command benches (chain, trim, loopmc, dacstep, model, crossings, trim sweep, noise, power, drvpair, cmact) with their post scripts |
| moidc/ | Python package: raw reader, duty and lock measurement, trim search, DC bench, deck runner, stability, the behavioural model (model.py) and its parameter extraction (extract.py), the noise estimate, the lock picture |
| signoff/ | sign-off configuration, the locked limits copy, pending list |
| layout/ | the core's Magic Tcl layout script (GDS is written to build/layout, never committed) |
| rules/ | the project's own KLayout rule scripts for the drawn core: latch-up distance (LU.b) and wide-metal spacing, and check.py, which runs them |
| tests/ | pytest; tests/cases holds the inputs the project writes (the rule scripts' GDS cases are generated there at test time) |
| docs/ | the datasheet (datasheet.md), the production trim procedure (trim.md), design-review coverage (review.md), design failures (failures.md), crossings (crossings.md), plots and their data (data/) |
