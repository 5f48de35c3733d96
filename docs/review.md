# Design review: findings and their coverage

The plan of the macro was reviewed before any circuit was designed (the review's table is in the architecture's
design-review page). Each finding below names the test or run that shows it gone and its state in this tree. "Now"
means the test or run exists and runs in CI; "later" means it is not built yet and stands in signoff/pending where it
binds a row. Figures in the state column are from the schematic, from the last CI run of the sign-off
configuration, and the bench that made each is named in the test column.

| id | finding, in short | test or run that covers it | state |
|---|---|---|---|
| DR1 | common error D_p + D_n - 1 invisible to the loop | loop bench prints common_pct at every run; project row common; chain bench prints it at each lock point | now where the loop locks: -0.19 to +0.09 % at tt, fast and slow 0.8 GHz, with the drivers' cross-coupled first nodes (CI run); slow at 2 GHz does not lock (signoff/pending) |
| DR2 | chain mismatch lands in the common error | chainmc bench over 30 seeds at tt (row chain_mc); duty_mc | open: 3 sigma of the common error 0.82 % over 30 seeds (chainmc bench, CI run), over the 0.35 % row; duty_mc is met, 10 of 10 trimmed samples lock at each input duty (loopmc bench) |
| DR3 | systematic error budget | loop bench duty_pct, vc_ripple_mv | now: printed by the loop bench |
| DR4 | rsil self-capacitance loads the drivers; pre-filter needed | power row; vc_ripple_mv | now: Rs strings with a 0.32 pF mid-point Cp; power 2.02 mW at tt; VC ripple 0.13 mV p-p at 2 GHz and 1.40 mV at 0.8 GHz (loop bench, CI run), budget 2 mV |
| DR5 | pm bench had no DC point; first-crossing PM wrong | pm bench with DC servo; tests of moidc.stability on a stand-in loop of known 60 deg and on an off-target record | now: pm 71.7, 72.2, 72.7 deg at tt, slow, fast |
| DR6 | VC range near the rail at slow | chain bench range rows at every corner; loop bench vc_lock; pm at the lock-range ends | now: range rows met at tt, slow and fast (chain bench); the 0.8 GHz lock points sit at 0.41 to 0.93 V (chain bench); the slow corner's own failure is P1 and main_corners |
| DR7 | reset emptied Cf | loop bench vc_start and VREF; project row vc_start | now: VC is tied to VREF and SN- to SN+ while EN is low, and both ties let go about 3 ns after the amplifier turns on; the stopped-clock re-lock run is not built (later) |
| DR8 | trim and loop decks draw different mismatch | DC bench generated from the macro's netlist; fingerprint compared by loopmc; test with two instances swapped | now |
| DR9 | CI corners cancel the RC spread; hot wcs crossing slow | make crossings (docs/crossings.md) | open: run once on this tree; the misses are listed in docs/crossings.md and signoff/pending (crossings-misses) |
| DR10 | lock detection without a window | moidc.measure tests: band entered late, drift through the band, limit cycle, no edges, exponential tail | now |
| DR11 | trim step drifts with Rs(T)/VDD | project row untrimmed_budget (3 sigma <= 0.6 %); dacstep bench and row; make trim-sweep | now: untrimmed_budget row (0.275 % at tt) and dacstep row (0.103, 0.092, 0.111 % per code at tt, slow, fast, dacstep bench); make trim-sweep is not built |
| DR12 | trim search returning its bound; fixed 0.6 V threshold | moidc.trim and moidc.dcbench tests (no crossing is an error); moidc.measure tests at 1.08 and 1.32 V | now |
| DR13 | one slope cannot show saturation | the model reads each output's duty against VC as the chain bench's curve at the corner (model bench, moidc.model.chain_duty); range_lo and range_hi from the model's sweep | now: the model corrects 35 to 65 % in at 0.8 GHz at tt and fast and 36 to 65 % at slow (model bench, `signoff sim`, schematic); both ends at tt and fast are where the curve's 50 % run may be shifted no further, so the range is at least that wide |

A second review of the plan, by reading only, added the case below.

| id | finding, in short | test or run that covers it | state |
|---|---|---|---|
| R2-1 | a trimmed part is never run away from typical, and the untrimmed budget that keeps codes at 6 or below gated nothing | project row untrimmed_budget (3 sigma of the untrimmed offset <= 0.6 %, 30 samples, trim bench); loopmc with codes frozen at tt, run at 105 C 1.08 V and -40 C 1.32 V | untrimmed_budget met at tt (0.293 %, trim bench, CI run); frozen codes run once outside CI: 0 of 30 samples lock at 105 C 1.08 V and 23 of 30 at -40 C 1.32 V (tt devices, codes frozen at tt, make trim-sweep); every sample's figures are in docs/crossings.md; the hot, low-supply case fails for every sample |

The review of the first loop as built (L1 to L6) and the review of the revised plan (P1 to P5) added the rows
below. Figures are from the schematic: the chain bench (`python3 benches/chain.py --corner CORNER`, run outside CI on
the final netlists) and the loop bench (`python3 -m moidc.spice benches/loop.sp`, run outside CI), unless the CI run
of signoff/moidc.toml is named.

| id | finding, in short | test or run that covers it | state |
|---|---|---|---|
| L1 | hyperbolic control law: lost pulses just below VBN, no control above it | feet on mirror gates fed by the control converter (moidc_vtoi); rows chain_sign, chain_range_dn, chain_range_up | now: sign kept at tt, slow and fast (2 GHz, 40 and 60 % in, 0 to VDD); D(CKP_OUT) 23.8, 26.7, 16.7 % at VC = 0.3 V and 100, 100, 84.7 % at VDD - 0.25 V (tt, slow, fast, chain bench) |
| L2 | under-damped outer loop | loop analysis in moidc_rcnet's and moidc_opamp's header text; row overshoot (loop bench) | open: 0.06 and 1.12 points at tt, 0.86 and 1.17 at fast (2 GHz, 40 and 60 %, CI run); at slow the loop is in a limit cycle (no figure) |
| L3 | paths not alike at the balance point; common error | row common (locked loop, 0.8 and 2 GHz, 40 and 60 %) | now where the loop locks: -0.19 to -0.06 % at tt, +0.04 to +0.09 % at fast, -0.16 % at slow, 0.8 GHz (CI run); slow at 2 GHz does not lock |
| L4 | chain mismatch sends trimmed samples out of band | row chain_mc (30 seeds, chainmc bench); duty_mc | duty_mc now: 10 of 10 trimmed samples lock at each input duty; chain_mc open at 3 sigma 0.82 % (CI run) |
| L5 | kick-back of the feet onto VC; hold capacitor inside the loop | feet gates on VGC and VGF (0.34 pF each, foot diodes at 47 uA); no capacitor on VC; vc_ripple_mv printed by the loop bench | now: VC ripple 0.13 mV p-p at 2 GHz and 1.4 mV at 0.8 GHz (tt, loop bench), budget 2 mV |
| L6 | run folders committed | `git ls-files` shows no runs/ folder | now: removed; run folders live under build/ |
| P1 | a current linear in VC still spreads the loop gain 34x | converter with I0 (1 + x) and I0 (1 - x); row chain_spread | open: 2.12 at tt and 1.69 at fast; 10.0 at slow, where the 2 GHz, 40 % gain is 1658 points/V |
| P2 | records shorter than the slowest time constant | loop deck judges from 6 tau (192 ns at 2 GHz, 600 ns at 0.8 GHz); moidc.measure test of a 0.8 GHz, tau = 60 ns exponential at the deck's stop time | now |
| P3 | "no lost pulse" and the range rows cannot both hold | row chain_sign counts a stuck output at its rail; moidc.chain tests | now |
| P4 | EN ties VC to a point that is not the balance point | VREF from a divider, pair balanced by symmetry; EN low ties VC to VREF and SN- to SN+; rows chain_balance and vc_start | now: VC0 - VREF 0.6 mV at tt, slow and fast (chain bench) |
| P5 | receivers' trip points count in the mismatch | hand analysis in moidc_pwchain's header; gate-offset scan of every device of one chain; the drivers' cross-coupled first nodes (docs/failures.md); row chain_mc | open: the scan put the chains' own devices at 2.25 % 3 sigma, spread over every stage; the coupler divides them by about 100, and the 0.82 % left (chainmc bench) comes from the drivers behind it |

The review of the corner closure and the drawn core (S1 to S8) and the review of the plan as revised after it (Q1 to
Q5) added the rows below. Most of them ask for circuit changes (the common-error loop, the converter, a faster path)
that are not built in this tree; "later" marks those, and the rows that they bind stand in signoff/pending.

| id | finding, in short | test or run that covers it | state |
|---|---|---|---|
| S1 | slow, 2 GHz: the loop is a relaxation oscillator; the outputs toggle over a VC window narrower than slew times delay, and the drivers' coupler is a latch | chain bench VC staircase per corner with window_mv (row chain_window); driver-pair run from both coupler states (row drivers_follow) | open: the driver-pair bench (row drivers_follow, in CI) still gives 34, 18 and 42 of 54 pairs at tt, slow and fast with the coupler as drawn; the chain bench's VC staircase (row chain_window, in CI) now holds each level for 22 settle cycles, since a 30 mV step of VC takes 8 to 11 ns to reach 90 % of its foot current and the 6-cycle levels read every window a level wide: 120, 30 and 168 mV at tt, slow and fast (a level of 30 mV short of the 6-cycle reading at tt and slow) (chain bench, schematic, CI run of 1efe688); chain_window, main_corners, duty_2g, lock_2g and overshoot stand in signoff/pending for slow at 2 GHz (locked = 0, VC relaxing between 0.45 and 0.82 V at 40 % in and 0.35 and 0.66 V at 60 %) |
| S2 | the converter's total current collapses on one side at slow | converter DC bench with replica feet (row vtoi_sum) | open: vtoi_sum (converter bench, in CI) reads 9.8, 37.3 and 4.0 % at tt, slow and fast (CI run of 1efe688); a converter that keeps its sum (3.6 to 6.5 %, 8.2 % hot) at its old lag, with replica switches, was built and drawn (DRC, LVS clean) but withdrawn: on the extracted core its loop crept through the judged window at fast (docs/failures.md); vtoi_sum stays in signoff/pending |
| S3 | the path amplifies the input's duty error at slow | chain bench error_gain at SH and at the outputs (row chain_error_gain) | open: chain_error_gain (chain bench, in CI) reads 1.306, 5.0 (both outputs stuck at VREF) and 1.277 at tt, slow and fast (CI run of 1efe688); a path with 11.4 fF starved nodes gave 1.07, 1.33 and 1.04 on the chain bench (schematic, outside CI) but is not landed: its feet's diode lifts the mirror gates past the rebuilt converter's headroom, so path and converter are to be sized together (docs/failures.md) |
| S4 | no margin required between a lock point and the nearest stuck output | chain bench window_mv (row chain_window >= 100 mV) | open: built and in CI (see S1), with levels that settle; pending at slow and at the hot crossing |
| S5 | power spent where the output does not need it; 2.463 mW on the extracted core | power row on the extracted core, per-block budget in the README | later: the macro's runs still simulate the schematic core (signoff/pending, moidc-extracted-core) |
| S6 | no replica of the switch under the foot diodes | converter DC bench reads each foot current through a replica foot and switch | open: replica switches under the foot diodes were part of the withdrawn converter (see S2); the converter as built has none |
| S7 | loosely packed core, 413 fF between SN- and SN+ | moidc_core.area_um2 and the SN- to SN+ coupling from the core's extraction | open: the capacitor array sits at a tighter pitch with its drops behind the zero resistors (139,380 um2, SN- to SN+ 70 fF, extraction of this tree); the rest of the core is not repacked |
| S8 | CI over 30 minutes and 200 core-minutes | run count and minutes per bench in the README; records and time steps no longer than their figures need | open: the loop deck's largest step is 5 ps at 2 GHz and the chain deck's 1/200 of a period, 1/100 for the staircases, each checked by halving or doubling; with the crossings configuration's two extracted loop runs CI took 2583 s and 271 core-minutes (CI run of 6da47f8), over both aims: ci-wall-time stands in signoff/pending with the per-bench table in the README |
| Q1 | a coupler weak enough never to latch cannot hold the common error | common-error loop; chain_mc and duty_mc with it closed; driver-pair run | open: the loop's cells are built with their own benches in CI (cmact: rows cm_actuator_ratio; cmpm: cm_pm, cm_offset, the last missed at 0.93 mV); three attempts to put it in the macro are recorded (docs/failures.md, loop bench outside CI): with a replica divider for the outputs' level droop, wider pull-up stacks and a free-running loop, five of the ten cases that are not slow at 2 GHz lock with the common error within 0.07 %, and five still drift in the judged window, the loop's time constant running from 77 to 542 ns against three times the main loop's 20.9 ns (tau_ns at tt, 2 GHz, 40 % in, loop bench, schematic, CI run of 70675cc); the macro keeps the coupler; chain_mc with the loop closed waits (signoff/pending, cmloop-in-macro) |
| Q2 | a fixed floor of 0.4 I0 removes the 0.8 GHz reach | converter bench least foot current and x at the range ends; range rows | open: the converter bench prints the least foot current and x at the range ends (27, 3.1 and 57 uA; -0.63 / +0.84, -0.55 / +0.97, -0.71 / +0.74, CI run of 1efe688); the withdrawn converter met the reach budget at fast (least foot 0.28 and 0.16 I0 against 0.285); range rows met |
| Q3 | a fixed window does not test the relaxation; tau against the loop's delay | loop bench tau_ns at every corner and the hot crossing; written analysis of t_d | open: the loop delay t_d is worked out beside the integrator's sizes and the row loop_tau (3.3 t_d = 27.4 to 60 ns at the 2 GHz lock points) is in CI: tt 15.7 / 24.1 ns, fast 21.9 / 22.2 ns (40 / 60 % in), slow and hot give none (loop bench, schematic, CI run of 6da47f8); pending |
| Q4 | error gain judged at SH and at VREF only | chain bench error_gain at the outputs, at VREF and at the 2 GHz, 40 % lock point | open: built (see S3), at the outputs and at SH, at VREF and at the lock point; the lock point gives 1.28, 1.88 and 1.28 at tt, slow and fast (chain bench, schematic, CI run of 70675cc) |
| Q5 | the hot, low-supply crossing sits outside every row | hot-crossing rows in CI; `make crossings` on the final circuit | open: the hot crossing (ss, 1.08 V, 105 C, wcs) is in CI as rows hot_locked, hot_duty, hot_tau (loop bench, 2 GHz, 40 and 60 % in: locked = 0) and hot_error_gain, hot_window (chain bench: error gain 5.0, window 30 mV), CI run of 6da47f8; all stand in signoff/pending; `make crossings` was not run again on this circuit |
| X1 | drawn core at the crossings of passives against transistors: no lock at ss, -40 C, bcs, 0.8 GHz; lock 225 ns at ff, 105 C, wcs, 2 GHz | signoff/moidc_crossings.toml, loop bench on the extracted core | met: faster amplifier, Rz zero, output stage released with the ties (figures: README, extracted core) |
