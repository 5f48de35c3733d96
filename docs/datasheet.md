# MOIDC datasheet

MOIDC is a duty-cycle-correction macro for the half-rate transmit clock of an optical-link SerDes on IHP SG13G2,
built from sg13_lv devices only. It takes a complementary clock of 0.8 to 2 GHz with 40 to 60 % duty and drives
complementary outputs, each into the serializer's clock buffer (40 fF), targeted at 50 +-1 % after one production
trim. It runs from one 1.08 to 1.32 V supply over -40 to 105 C, biased by a 10 uA current into IBIAS.

Each phase passes a pulse-width chain of four current-starved inverters whose starved feet sit on two mirror gates.
A control converter turns the control voltage VC into the two foot currents I0 (1 + x) and I0 (1 - x), so one VC
lengthens the true output's high time and shortens the complement's. A differential RC-active integrator senses both
output drivers through rsil strings and drives VC until the two duties are equal; a matched resistor in series
with each of its capacitors keeps the capacitor array's wiring off the amplifier's inputs. A 5-bit sign-magnitude current DAC,
set once at production test, cancels the integrator's offset.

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

## Pins

| pin | direction | function |
|---|---|---|
| CKP_IN, CKN_IN | in | complementary clock, 0.8 to 2 GHz, 40 to 60 % duty |
| CKP_OUT, CKN_OUT | out | corrected complementary clock, 40 fF load each |
| EN | in | high: the loop runs from VC = VREF, 5 to 7 ns after the rising edge; low: amplifier output stage parked, VC held at VREF, SN- tied to SN+, clock passed uncorrected |
| T4..T0 | in | trim code, sign-magnitude (T4 the sign); 00000 and 10000 add nothing |
| IBIAS | in | 10 uA bias current into the macro, its only reference |
| VDD, VSS | supply | 1.08 to 1.32 V; VSS is the substrate |

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -40 to 105 C |
| clock | 0.8 to 2 GHz, input duty 40 to 60 %, from 50 ohm with 30 ps edges |
| load | 40 fF on each output |
| bias | 10 uA into IBIAS |

The sign-off corners are tt (1.20 V, 27 C), slow (ss devices, 1.08 V, -40 C, worst-case resistors and capacitors)
and fast (ff devices, 1.32 V, 105 C, best-case resistors and capacitors).

## Performance

All figures below come from one CI run of `signoff run signoff/moidc.toml` of commit 6da47f8, at the tt, slow and
fast corners, unless the source column names another run. "schematic" means the xschem leaves with estimated wire
loads, "model" the behavioural model on the same corner's block benches, and "extracted" the drawn core from its
layout with the rest of the macro as schematic. The min and max columns are over the three corners; a corner that
gives no figure is named.

| row | condition | limit | min | typ (tt) | max | source |
|---|---|---|---|---|---|---|
| main_tt | loop locks, 2 GHz, 40 % in | 1 at tt | - | 1 | - | schematic, loop bench |
| main_corners | loop locks at every corner, 2 GHz, 40 % in | 1 | 0 (slow) | 1 | 1 | schematic, loop bench |
| duty_2g | each output's locked duty, 2 GHz, 40 and 60 % in | 49 to 51 % | 49.68 (tt) | 49.68 to 49.95 | 50.19 (fast) | schematic, loop bench; slow does not lock |
| duty_0g8 | each output's locked duty, 0.8 GHz, 40 and 60 % in | 49 to 51 % | 49.63 (slow) | 49.78 to 50.10 | 50.17 (fast) | schematic, loop bench |
| duty_mc | each output, 10 mismatch samples trimmed at tt, 2 GHz, 40 and 60 % in | 49 to 51 % | 49.50 | - | 50.35 | schematic, loopmc bench, tt only; 20 of 20 runs lock |
| residual | duty offset after trim, 30 samples | +-0.75 % | -0.065 | - | +0.092 | schematic, trim bench, tt only |
| untrimmed, untrimmed_budget | untrimmed offset, 3 sigma, 30 samples | 1.5 % (stretch), 0.6 % (project) | - | 0.407 | - | schematic, trim bench, tt only |
| lock_2g | lock time from EN, 2 GHz, 40 % in | 200 ns | 71.2 (tt) | 71.2 | 79.8 (fast) | schematic, loop bench; slow does not lock |
| lock_100 | the same, stretch | 100 ns | 71.2 (tt) | 71.2 | 79.8 (fast) | schematic, loop bench (stretch; slow does not lock) |
| pm | amplifier phase margin with its network and load | 55 deg | 64.7 (fast) | 68.6 | 71.6 (slow) | schematic, pm bench |
| power | supply power, 2 GHz, 1.2 V, 27 C, locked | 2.4 mW | - | 2.350 | - | schematic, loop bench, tt only |
| model_lock | model against transistor lock time, 2 GHz, 40 % in | 25 % | - | 7.5 (76.5 against 71.2 ns) | - | model and schematic, model bench, tt only, CI run of 9a392a1 |
| range_lo, range_hi | input duty corrected to 50 +-1 % at 0.8 GHz | 35 and 65 % (stretch) | 35 to 65 | 35 to 65 | 35 to 65 | model, model bench, CI run of 9a392a1; the span of one simulated curve ends there, so the range is at least that wide |
| pm_outer | outer loop's phase margin, least of the four lock points | 60 deg (project) | -9.8 (slow) | 79.0 | 79.8 (fast) | model, model bench, CI run of 9a392a1 |
| vc_start | VC 2 ns after EN against VREF | 20 mV (project) | 1.1 (fast) | 2.0, 2.5 | 13.6 (slow) | schematic, loop bench |
| common | common error of the locked loop, 0.8 and 2 GHz, 40 and 60 % in | +-0.25 % (project) | -0.19 (tt) | -0.19 to -0.06 | +0.10 (fast) | schematic, loop bench; slow at 2 GHz does not lock |
| overshoot | largest duty excursion past 50 % after EN, 2 GHz | 2.5 points (project) | 0.01 (fast) | 0.32, 0.05 | 0.32 (tt) | schematic, loop bench; slow at 2 GHz does not lock |
| dacstep | duty per trim code | 0.06 to 0.14 % (project) | 0.092 (slow) | 0.103 | 0.111 (fast) | schematic, dacstep bench |
| chain_sign | sign of the correction kept from VSS to VDD | 1 (project) | 1 | 1 | 1 | schematic, chain bench |
| chain_range_dn, chain_range_up | CKP_OUT duty at VC = 0.3 V and VDD - 0.25 V, 0.8 GHz | <= 38 and >= 62 % (project) | 14.3 / 100 (fast) | 21.7 / 100 | 23.3 / 100 (slow) | schematic, chain bench |
| chain_spread | loop gain spread over the four lock points | 5 (project) | 1.72 (fast) | 2.04 | 5.49 (slow) | schematic, chain bench |
| chain_balance | balance point against VREF | 20 mV (project) | 0.62 (slow) | 0.71 | 0.71 (tt) | schematic, chain bench |
| chain_mc | chains' common error, 3 sigma over 30 samples, 2 GHz | 0.35 % (project) | -0.50 (mean - 3 sigma) | - | 1.15 (mean + 3 sigma) | schematic, chainmc bench, tt only |
| core_lock | loop locks with the drawn core extracted, 2 GHz, 40 % in | 1 | 0 (slow) | 1 | 1 | extracted, loop bench under signoff/moidc_core.toml |
| drivers_follow | both outputs follow SH-like clocks of 20 to 80 % each, 2 GHz, 54 pairs | 1 (project) | 0 | 0 (34 of 54) | 0 (42 of 54, fast) | schematic, driver-pair bench; slow 18 of 54 |
| cm_actuator_ratio | common-error actuator: d(Dp - Dn) against d(Dp + Dn) | 0.05 (project) | 0.0002 (tt) | 0.0002 | 0.0033 (slow) | schematic, cmact bench; the loop is not in the macro yet |
| cm_pm | common-error loop's phase margin, 0.8 and 2 GHz | 60 deg (project) | 63.8 (tt, 2 GHz) | 63.8, 81.3 | 87.4 (slow, 0.8 GHz) | schematic, cmpm bench |
| cm_offset | common-error amplifier's input offset, 3 sigma, 30 samples | 0.6 mV (project) | - | 0.93 | - | schematic, cmpm bench, tt only |
| chain_error_gain | the input's duty error through chains and drivers, d(Dp - Dn)out / d(Dp - Dn)in, 2 GHz, at VREF and at the 40 % lock point | 1.3 (project) | 1.42 (tt) | 1.42 | 5.0 (slow: both outputs stuck at VREF) | schematic, chain bench |
| chain_window | VC from a 2 GHz lock point to the first staircase level with an output stuck, both directions | 100 mV (project) | 30 (slow) | 120 | 163 (fast) | schematic, chain bench staircase |
| vtoi_sum | the converter's two foot currents' sum against 2 I0 over VREF +-0.2 V | 10 % (project) | 4.0 (fast) | 9.8 | 37.3 (slow) | schematic, converter bench |
| startup | loop locks from supply, bias and clock at zero, EN low 300 ns, 2 GHz, 40 % in | 1 at tt (project) | - | 1 | - | schematic, start-up bench, tt only |
| loop_tau | tau of Dp - Dn after lock, 2 GHz, 40 and 60 % in | 27.4 to 60 ns (project) | 15.7 (tt, 40 %) | 15.7, 24.1 | 22.2 (fast, 60 %) | schematic, loop bench; slow gives none |
| hot_locked, hot_duty, hot_tau | the loop at ss, 1.08 V, 105 C, wcs, 2 GHz, 40 and 60 % in | 1; 49 to 51 %; 27.4 to 60 ns (project) | 0 | - | 0 | schematic, loop bench at the hot crossing: no lock, no duty or tau |
| hot_error_gain, hot_window | chain_error_gain and chain_window at the hot crossing | 1.3; 100 mV (project) | - | - | 5.0; 30 mV | schematic, chain bench at the hot crossing (window-only run) |

Other figures of the same CI run: VC ripple after lock 0.03 mV p-p at 2 GHz and 0.60 to 0.73 mV at 0.8 GHz (budget
2 mV), power at fast 3.03 mW, lock at 0.8 GHz 62 to 205 ns (loop bench, schematic). Power per block at tt, 2 GHz,
40 % in (power bench, `make power`, outside CI, schematic, on the circuit before the amplifier and Rz changes of this
tree): chains 0.854, drivers 1.092, converter and bias 0.287, integrator 0.111, DAC 0.005 mW. The loop's time
constant tau_ns (fitted to D_p - D_n after lock, loop bench, schematic; the README gives how it is fitted) is 15.7 and
24.1 ns at tt and 21.9 and 22.2 ns at fast at 2 GHz (40 and 60 % in), and 14.3 to 51.5 ns at 0.8 GHz over the three
corners.

The drawn core extracted, with the rest of the macro as schematic, at the crossings where the passives pull hardest
against the transistors (signoff/moidc_crossings.toml, CI run of 6da47f8): ss devices at 1.08 V and -40 C with bcs
passives, 0.8 GHz, 40 % in, lock 259 ns after EN at 50.09 / 49.72 %, ringing down from an overshoot of 8.4 points;
ff devices at 1.32 V and 105 C with wcs passives, 2 GHz, 40 % in, lock 180 ns at 50.44 / 50.31 % (limit 200 ns).

## Using the macro

Hold EN low for at least 300 ns after the supply, the bias current and the clock start. While EN is low, VC is
tied to VREF and VREF charges its own capacitor and Cf from the 10 kohm divider, about 100 ns of time constant. The
start-up bench (benches/startup.sp, row startup, schematic, tt, 2 GHz, 40 % in) ramps supply and bias from zero in
10 ns with the clock running from the start and no initial condition: with EN low for 300 ns the loop locks, as the
loop bench does (row startup, CI run of 6da47f8), while 100 ns of EN low leaves VREF 150 mV short and the outputs
still drift when the loop bench's window begins (runs of the start-up bench outside CI, docs/failures.md). When EN
rises, VC starts from VREF, the chains' balance point, and the outputs reach 50 +-1 % in the lock time given above.

The trim code is set once at production test, at typical conditions with a 50 % input, by a sign search on the DC
bench. The procedure, the step per code at each corner and the yield are in the production trim page (docs/trim.md).

The lock transient below is the loop bench at tt, 2 GHz, 40 % input (schematic, `make lock-plot`). VC stays at
VREF until the ties let go 4.8 ns after EN; it then dips by about 40 mV for about a nanosecond, as the drain of the
amplifier's output PMOS, parked at VSS while disabled, joins VC, rises, settles at 0.736 V, and both outputs' cycle
duties enter the 50 +-1 % band 71 ns after EN.

![lock transient](plots/lock_tt.png)

## Correction range and frequency

The behavioural model (moidc/model.py) steps the loop once per clock cycle with parameters from block benches at
the corner: each output's duty against VC from the chain bench, Rs, Cf and the pre-filter pole from the integrator
bench, the amplifier's gain and poles, and the DAC step. At tt it locks in 76.5 ns at 2 GHz, 40 % in, against
71.2 ns for the transistors (7.5 % apart, row model_lock; model bench, model against schematic, CI run of 9a392a1).
It is compared with the transistors on that figure only. Its common error is about +0.29 % (model, tt) where the
transistor loop gives -0.18 % (schematic, loop bench, CI run of 6da47f8), because the chain bench's curves carry the
chains' and drivers' own common error without the sense network's load. The plots below are from `make model` at
tt (model, on the block benches' parameters) on an earlier circuit, before the amplifier and Rz of this tree: on
this tree `make model` stops at a chain run at 1.2 GHz, 50 % in, VC 0.33 V, whose output holds fewer than three
whole cycles, and the plots were not redrawn (design-failures page).

![duty against input duty](plots/duty_vs_input.png)

![duty against frequency](plots/duty_vs_frequency.png)

The chain's open-loop curve, each output's duty against VC with 50 % in, is from `make chain` (schematic):

![chain curve at tt](plots/chain_tt.png)

The control converter's two foot currents against VC, one foot on each mirror gate on its switch with its drain at
VDD/2, at tt, slow and fast (`make vtoi-plot`, schematic; generated by that rule): at slow the sum falls 37 % under
its balance value at VREF + 0.2 V, where the pair's tails run out of headroom (row vtoi_sum, signoff/pending).

![converter foot currents](plots/vtoi.png)

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the output jitter is an estimate
from .noise on the schematic. Each stage output of both chains is held at VDD/2 in turn with VC at VREF, the noise
of that stage's own devices is integrated to 10 GHz and divided by the stage's slew at VDD/2 (2 GHz, 50 % input),
and the stages add in root sum of squares per edge. Integrated from 5 MHz, below which the loop removes the noise,
the duty jitter of either output is 0.39 ps rms (0.079 % of a 2 GHz cycle) at tt, 0.40 ps (0.079 %) at slow and
0.43 ps (0.086 %) at fast. From 1 kHz it is 0.57, 0.66 and 0.56 ps rms (0.114, 0.132 and 0.112 %). Each edge alone
carries 0.28 to 0.32 ps rms from 5 MHz. These figures are from `make noise CORNER=tt`, `CORNER=slow` and
`CORNER=fast` (schematic).

## Layout

The core (both pulse-width chains, the control converter and the integrator) is drawn by layout/moidc_core.tcl with
Magic's device generators: 139,380 um2, DRC clean on the kit's decks and the project's two rule scripts, LVS clean,
extracted for capacitance (CI run of signoff/moidc_core.toml). The drivers, the DAC and the bias are not drawn yet.

![core layout](plots/moidc_core_layout.png)

## Known limits

The slow corner (ss, 1.08 V, -40 C) does not lock at 2 GHz: the chain passes a 40 % input only within about 100 mV
of VC above VREF, and the loop falls into a relaxation cycle. The model shows the same case with a negative outer
phase margin (-9.8 deg; model bench, CI run of 9a392a1). The hot, low-supply crossing (105 C, 1.08 V) fails the same way. The
chains' common error over mismatch is 0.82 % at 3 sigma against its 0.35 % budget (schematic, chainmc bench, CI run). Away from tt this common error can take a trimmed part out of the 50 +-1 % band; the trimmed loop over mismatch is judged at tt only. The macro's runs simulate the
schematic core, since the extracted core misses the power and common-error rows. Every open item stands in
signoff/pending with its figure and reason.
