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
| DR13 | one slope cannot show saturation | model sweep against the chain bench's curve | later: the model is not built |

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
