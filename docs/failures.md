# Design failures

Each entry is a failure met while designing, its cause and the fix. Figures are from the schematic, at the corner
named, from the bench named.

## Amplifier gain at the bottom of the lock range (pm bench, tt)
The first amplifier reached 57.5 dB at VC = 0.3 V against the 60 dB budget. Its output NMOS had a short channel and
the first stage gave about 30 dB. Longer loads and input pair and a lower output current fixed it.

## First-stage gain collapse at fast (pm bench, fast)
The first stage fell to 17 to 22 dB because the output NMOS was 40 times the load mirror's W/L while carrying only 10
times its current, which pushed the load into triode. The output NMOS is now five units of the load mirror's device at
the same length.

## Amplifier gain at the top of the lock range (pm bench, tt and fast)
Gain was 58.7 dB at tt and 53.5 dB at fast with VC at VDD - 0.25 V, because the output PMOS source ran at about its
saturation voltage. Doubling the PMOS unit width gave 62.1 dB at tt and 59.0 dB at fast. Fast stays below the 60 dB
budget; see signoff/pending.

## DC servo of the pm bench
A servo of unlimited gain made the operating point singular; a finite gain with `noopiter` converged. An unlimited
servo also found a false point at fast, with SNP tens of volts high and the input gate current holding VC near 0 V.
The bench failed on its vc_op check as intended, and the servo is now limited to +-0.3 V.

## Report stream bound at import (moidc.stability)
The report function bound sys.stdout when the module was imported, so captured output was lost in tests. It now looks
the stream up when called.

## xschem exit code 10 on the DAC (make netlists)
xschem wrote the DAC's netlist but exited with code 10 and no message. IREF was an ipin on the schematic and an inout
pin on the symbol. The schematic now uses iopin, so the two directions agree.

## Foot below the switch loses control of the edge (chain bench and scans outside the tree, tt)
With the foot between the switch and VSS, the node between them rests at 0 V and the foot's channel charge sits on it.
When the switch closes, the output dumps its charge into that node, so the falling edge is fast whatever VC is: high
time moved only +8 to +60 ps above VBN at 0.8 GHz with 20 to 40 um2 feet, and pulses were lost just below VBN at 2 GHz.
The foot now sits above the switch (drain at the output) and is 4u/0.5u. The high time moves from 372 to 768 ps for VC
0.5 to 0.95 V at 0.8 GHz (a scan deck of one chain with ideal VC and VBN sources at 0.65 V, run outside the tree). The small foot leaves the mismatch of DR2 open.

## Foot too slow for 2 GHz (chain scans outside the tree, tt)
A 3u/3u foot at VBN near 0.6 V carried about 20 uA; every starved edge took longer than the 2 GHz half period and the
chain passed no clock. The 4u/0.5u foot carries about 150 uA at VBN, and the replica in the bias gives VBN = 0.71 V.

## Common error of the chains (loop bench, tt)
At VC = VBN a starved stage pulls down slowly and up fast. The first stage is driven by the buffer's sharp edges and
the sharpening inverter by a starved ramp, so the chain adds the same high-time error to both outputs: the locked loop
read 51.9 and 51.9 % (common +1.87 %) with a 2.5u/1.5u inverter. Back at 2.5u/1u the locked duties are 49.65 and
49.64 % (common -0.35 %). The error still depends on frequency, input duty and mismatch (duty_mc is pending).

## Loop ringing and limit cycle (loop bench, tt)
With Cf at 1 pF the loop rang for 80 ns; with VBN lowered to 0.645 V it turned into a limit cycle, since the chains'
gain below VBN is two to three times the gain above it. Cf is now 2 pF, which locks 40 % input at 2 GHz in 75 ns, and
the Miller capacitor grew from 0.54 to 0.86 pF to keep the amplifier's phase margin (53 to 72 deg at tt). The 60 %
input at 2 GHz still ends in a limit cycle; see signoff/pending.

## VC ripple from the feet (loop bench, tt)
The controlled feet couple each clock edge into VC: 52 mV p-p after lock, which also made vc_start read 20 mV from
VBN. A 1 pF hold capacitor on VC brought the ripple to 22 mV and vc_start to 1.5 mV. The ripple budget is 2 mV, so
this stays open.

## Trim bench needed every leaf (signoff, trim bench)
The trim command bench named only the DAC as its cell, so signoff handed it a netlist with the DAC alone and every
sample failed with an unknown subcircuit. The bench now names all seven leaves.

## Series resistor with Cf (loop bench, tt)
A 20 kohm rsil string in series with Cf (and with Cg, to keep the two sides alike) put a zero at 4 MHz into the
integrator. The 40 % case at 2 GHz, which locked without it, then oscillated, and the 60 % case still did. The zero
only raised the loop's gain at high frequency. It was removed.

## Relaxation cycle at 60 % input, 2 GHz (loop bench, tt, slow and fast)
At 60 % input the loop must hold VC below VBN, where the true chain loses pulses a little further down. After
release VC first rises, the loop then swings VC into the pulse-loss region, the duty collapses to about 20 % and VC is
driven back up: a relaxation cycle of about 60 ns. A larger Cf (2.5 pF) did not stop it. The chain needs more range
below VBN before a pulse is lost; this row stays pending.

## Trim step 35 % high (dacstep bench, tt)
With the DAC reference 16 units wide, one code moved the duty by 0.135 % at tt and 0.144 % at fast, above the 0.14 %
bound. The unit mirrors, with their drains near 0.2 V, carry more current than the ratio gives. The reference is now
21.6 units wide: 0.103, 0.092 and 0.111 % per code at tt, slow and fast.

## Feet on VC gave a hyperbolic control law (chain and loop benches, tt, slow, fast)
With the controlled feet driven by VC itself, the delay went as 1/I(VC): the chain lost every pulse a little below
VBN and stopped limiting above it, which caused the relaxation cycle at 60 % input and the range loss at 0.8 GHz
(see the entries above). The feet now sit on two mirror gates, VGC and VGF, driven from a converter in which a
degenerated PMOS pair steers 20 uA between the two sides (moidc_vtoi). The controlled feet get I0 (1 + x) and the
others I0 (1 - x), so each chain's delay change is odd in x, and the pair balances at its own reference VREF at
every corner.

## Degeneration resistor lost to a parameter expression (converter scans outside the tree, tt)
In the first converter scan the degeneration was written as `l={rdl}e-6`. ngspice did not read it as a length, the
pair had no resistor between its sources, and VGC stayed fixed while VC moved. The scan now multiplies inside the
braces; the committed schematic holds plain values.

## Kick-back onto the mirror gates (chain scans outside the tree, tt)
An 8u/1u foot on a 20 uA diode moved its gate by 280 mV p-p: when the output falls the foot enters triode and its
channel charge is drawn from the gate. The mean of VGC fell by 70 mV and the third stage stopped switching. The
feet are now 5u/0.5u, the foot diodes carry 40 uA (one sixth of a foot, gm about 0.3 mS) and each gate has a
0.34 pF MIM capacitor. The same scans showed that the common error follows the kick-back: with 0.04 pF on the gates
it was -6.2 % at 2 GHz, with 0.34 pF -3.1 %, with ideal gate sources -3.0 %.

## Starved edges too slow for 2 GHz (chain scans outside the tree, tt)
With about 180 uA in each foot, a 40 % input left the chains at 26 and 61 % (common -6.5 %) at the balance point:
the starved ramps shaped each other stage by stage. At 240 uA per foot (VGS about 0.69 V at tt) the same input
gives 36 and 63 % and the common error at 50 % input is within 1 %. The foot current comes from the mirror, so it
holds over corners to the mirror's accuracy.

## Converter headroom makes the gain one-sided (converter DC scans and loop bench, tt)
The pair's sources sit 0.12 V under VDD, which is all the tail headroom that a reference near mid-window leaves at
slow. Above VREF the off side's tail leaves saturation within about 0.1 V and x rises about twice as fast as below
VREF. The 40 % case, whose lock point is above VREF, has the higher loop gain: with Cf at 2 pF it fell into a limit
cycle of about 85 ns (VC 0.32 to 1.0 V) while the 60 % case rang and settled. More tail headroom would move VREF
to 0.37 V at slow, too near the 0.3 V end of the range; the loop is damped for the steeper side instead.

## Sense network not at its running state when EN rises (loop bench, tt)
The loop bench's operating point has the clocks static, so SN- starts at 0 V and SN+ at 0.4 V; after the clock
starts they settle with a time constant of about 20 ns through Cf and Cg. The 32 uA that Cf draws through the EN-low
gate pulled VREF up by 80 mV, and VC started 50 to 100 mV off its balance point. The bench now starts the sense
network where a long run with EN low leaves it (an .ic at the running averages), and VREF has a 1 pF capacitor.

## Amplifier turn-on step at EN (loop bench, tt)
When EN rose, the output stage's source switches closed with VC already free: VC fell 50 mV within 1 ns, the
amplifier slewed back at 10 mV/ns and the first swing overshot the lock point by 0.12 V, where the chain's pulses
were already lost (duty overshoot 24 to 50 points at 2 GHz, 40 % in). Two changes together fixed it. The VC tie to
VREF and a new tie of SN- to SN+ now let go about 3 ns after EN (an RC delay and two inverters in moidc_rcnet), so
the turn-on step lands on VREF. With SN- tied to SN+ while EN is low, the integrator starts from a balanced input;
before, VC stepped by (Dn - Dp) VDD / 3 at release. At tt, 2 GHz, 40 % in, overshoot went from 24 to 1.2 points and
vc_start from 78 mV to 18 mV off VREF (loop bench, Cf 4 pF).

## Level-shift current drawn through the EN-low gate (loop bench, tt)
The first level shift took its 4 uA from VC through RLS. While EN was low that current flowed from VREF through
the gate, so VREF sat 37 mV low and VC 17 mV under it. PMOS sources now feed the 4 uA into VC and into VREF (MLSP,
MLBP), and neither node carries a DC load.

## Weak cross-coupled inverters between the sharpening outputs (chain scans outside the tree, tt)
A pair of weak inverters (0.75u/0.3u, then 1.5u/0.6u) between CKP_S and CKN_S raised the chains' common error at
2 GHz, 40 % in, VC = 0.724 V from +0.10 % to +1.52 % and +2.04 %: the inverters' own rise and fall strengths add a
duty shift to both paths. They were not kept; the common error stays open (see signoff/pending).

## Slow corner at 2 GHz: the chain is a comparator (chain and loop benches, slow)
At ss, 1.08 V, -40 C the chain turns a 40 % input into 0 % at the balance point, and from VC = 0.60 to 0.68 V its
output goes from 0 to 100 %: about 1700 points per volt at the 40 % lock point against 292 at tt. Each stage that
does not settle within a 200 ps phase carries that phase into the next, and the drivers' x1 stage (0.3u NMOS)
does not pull its node below 0.2 V. The outer loop's crossover then moves up to the amplifier's and the loop
falls into a limit cycle of about 70 ns (VC 0.41 to 0.83 V). Three attempts were made, each run at slow, 2 GHz,
40 % in:
1. Cf 4, 5, 6.3 and 7.75 pF (loop bench): the limit cycle stays at every value; its period barely moves.
2. Foot current 1.5 and 2 times (fold copies 24u and 32u) with 4u heads and 3.5u switches: the chain passes the
   pulse at the balance point and the slope falls to 690 points per volt; with Cf 7.75 pF the loop settles at
   48.62 and 48.60 % (common -1.4 %, not locked), while tt becomes too slow to lock in its record (48.4 % at the
   end) and the power at tt is 2.65 mW, over the 2.4 mW row.
3. Drivers of fanout 3 with P/N 2 (x1 2u/1u, x2 6u/3u, x3 18u/9u): with 1.5 times the foot current the slope is
   800 points per volt, the common error at lock -1.5 %, and the drivers' power at tt rises by 0.25 mW.
None of these is kept: each costs power at tt and the common error grows. The figure stands in signoff/pending.

## Chain bench judged the mirror gates' start-up, not the chains (chain bench, tt)
With CKP_IN low and CKN_IN high at the operating point, every foot on VGF sits in triode and every foot on VGC is
off, so the first clock edges move about 24 fC between the two gates: VGC started 45 mV under its settled value and
VGF 40 mV over it, and they took about 10 ns to meet. The 12-cycle records then read a balance point 22 mV above
VREF and Dp - Dn of -3.0 points at VREF with 50 % in; with 32 cycles the same point read -0.32. Both inputs now
start low, so that the two gates hold the same charge, and the 2 GHz records are 16 cycles long: the balance point
reads 0.6 mV from VREF at tt, slow and fast.

## Lost pulses late in a chain record (crossings run, ss 105 C 1.08 V)
A point where one output's pulses died 1.8 ns before the end of the record was an error, since the output was
neither toggling nor stuck over the whole judged half, and the sign sweep failed there. An output that has not
toggled for the last 1.5 periods now counts at the rail it ends on, as a stuck output does.

## Amplifier inputs apart at EN when the outputs are stuck (loop bench, slow, 2 GHz)
At slow, 2 GHz, 40 % in, the outputs are stuck before EN, and the two sense strings drive their currents through
the SN tie in opposite directions. A 1u/0.13u tie left SN- and SN+ about 0.1 V apart, the amplifier's first stage
was driven to a rail when its output stage turned on, and VC sat 23.7 mV from VREF 2 ns after EN (vc_start row
20 mV). The tie is now 8u/0.13u (about 1 kohm); the same run reads 8 mV.

## Amplifier phase margin at fast with Cf at 6 pF (pm bench, CI run)
With Cf raised from 2 to 6 pF and the converter's gate, behind 12.5 kohm, as the only load on VC, the amplifier's
loop crossed at 16.4 MHz with 53.1 deg at fast, under the 55 deg row. The Miller capacitor went from 0.86 to
1.18 pF: 66.7, 68.5 and 64.5 deg at tt, slow and fast (pm bench), crossing at 14.2 MHz at tt.

## Common error over corners, and its mismatch (chain and loop benches, tt, slow, fast)
With the SH inverter's ratio set for tt, the locked loop read a common error within 0.08 % at tt but -0.85 % at
fast and +1.2 % at slow (0.8 GHz, where the loop then settled out of band). Probing every node of both chains at
the balance point (chain deck with internal nodes saved, 2 GHz, 50 % in) showed each stage adding its own rise and
fall imbalance, and the drivers adding -1.2 % at tt and -3.6 % at fast: their x1 stage, a 0.3u NMOS, drove its
node with 80 to 140 ps edges. A gate-offset scan of every device of one chain (10 mV on each gate in turn, chain
deck, tt) put the chains' common-error 3 sigma at 2.25 %, led by that 0.3u NMOS and spread over the 1u NMOS of the
buffers and SH, the heads, the switches and the feet (about 0.07 % each), so no single device could be enlarged
to meet the 0.35 % row. Three attempts, after the weak cross-coupled inverters between the SH outputs above:
1. Drivers re-tapered to a fanout of about 2 (x1 4u/1.6u, x2 7.5u/3u): the spread of the chain bench's lock-point
   common error over tt, slow and fast fell from 3.5 to 1.2 points at 2 GHz, and the gate-offset scan from
   2.25 % to 1.46 % 3 sigma, but the offset left at tt was -1.0 % at 2 GHz.
2. A cross-coupled inverter between the SH outputs with P/N near 1 (1.2u/1u to 2.4u/2u): it added +1.4 to +2.1 %
   to every corner at 2 GHz, with a spread of 0.6 points. Not kept.
3. A cross-coupled inverter between the drivers' first nodes, its P/N scanned from 1 to 1.7 and its strength from
   0.1 to 4 times x1's NMOS (chain bench at the four lock points, tt, slow and fast). At 4 times the pair latches,
   and at 3 times the common error at slow, 2 GHz grows to -1.4 %. Kept at 3.2u/2u with x1 2.4u/1u and x2 5u/2u:
   the locked loop reads -0.19 and -0.18 % at tt, 2 GHz,
   -0.06 % at tt, 0.8 GHz, +0.09 % at fast, 2 GHz, +0.04 % at fast, 0.8 GHz and -0.16 % at slow, 0.8 GHz, which
   now locks (loop bench). The power at tt is 2.35 mW. The gate-offset scan shows every device ahead of the
   coupler divided by about 100; what is left comes from x2, x4 and the coupler (0.50 % 3 sigma), and chain_mc
   over 30 seeds reads 3 sigma 0.82 %, mean 0.32 % (chainmc bench, tt), against 2.96 % before.
A fourth step would move the coupler behind x2 or enlarge x2 and x4, which costs more power than the 0.05 mW left
under the power row. chain_mc stays in signoff/pending. Slow at 2 GHz still loses pulses (see the slow-corner
entry).

## Hot, low supply at 2 GHz: the same pulse loss as slow (loop bench, tt devices, 105 C, 1.08 V)
With the drivers' coupler in place, the nominal sample (no mismatch) at tt devices, 105 C, 1.08 V, 2 GHz still does
not lock at 40 or 60 % input: at VC = VREF the chain turns a 40 % input into 3 %, pulses are lost a little away
from the lock point, and VC cycles between -12 and +220 mV from VREF. At -40 C, 1.32 V the same sample locks at
49.92 and 49.92 % in 72 ns. The frozen-code sweep's failures at 105 C, 1.08 V therefore come from the chains'
speed at a low supply, as at slow, and not from the trim; the fix is the one the slow corner needs.

## Via endcaps and shorted links in the first chain layout (kit DRC decks and netgen, layout outside signoff)
The first chain row put each Metal2 link between stages at one height, so that every link overlapped the next and
netgen found the chain's nodes shorted into one; the links now alternate between two heights. Its vias had
0.035 um of metal beyond the cut, which the kit's extra deck refused at the line ends (M2.c1, V1.c1, 40 markers);
every via now sits in 0.3 um squares of both metals. The converter's first well-tie row ran under the rppd
resistors (Cnt.g1, Cnt.g2) and now stops at the PMOS row's end. Magic's GDS of an rppd is not extracted as a
resistor without the EXTBlock marker, which `make layout` adds (layout/extblock.py). In the amplifier the VDD rail,
set for the converter's 5 um fingers, first ran through its 16 um fingers (Cnt.b, NBL.b and others); the rail now
sits above each cell's widest finger. A channel track with a single stub broke the Metal3 minimum area (M3.d) and
is now at least 0.9 um long.

## Resistors lost from the whole core's GDS (netgen on Magic's extraction, then signoff lvs)
With the amplifier and the sense network placed, netgen found no rsil in the core and one rppd too few, and the
sense ends, SN+, VC and VSS came out as merged pins. The script wrote each cell's GDS before the core's, and Magic
leaves a cell's generated layers out when it writes that cell a second time in one session: the rsil bars lost
their EXTBlock (111/0) and the enable delay's rppd its pSD (14/0), so neither was extracted as a resistor. The
script now writes the core only; the three markers were found by comparing each resistor cell in the two files.
After the fix the kit's main and extra decks give no marker, netgen matches, and `signoff run` passes drc, lvs
and pex on the core (area 140,485 um2, wiring 3,368 fF).

## Extracted core: power and common error past their rows (loop bench on the extracted core, tt and fast)
With the drawn core extracted (Magic, capacitance only) in the loop at 2 GHz, 40 % in, tt locks in 67 ns against
98 ns on the schematic, at 49.999 / 49.973 % (common -0.014 %), and fast in 129 ns at 50.318 / 50.336 % (common
+0.327 %); slow does not lock, as on the schematic. Two rows that the schematic meets are missed: power at tt is
2.463 mW against the 2.4 mW row (2.349 mW on the schematic), and common at fast is +0.33 % against 0.25 %
(+0.09 % on the schematic). Cause, from the extracted netlist: the chains' nodes carry 1.4 to 3.7 fF of wiring
each where the schematic has none, and VC, SN- and SN+ carry 725, 750 and 720 fF (413 fF between SN- and SN+,
where the Metal4 drops of the Cf and Cg units run side by side), against 25 and 10 fF estimated. Halving the
loop's time step moved the tt duties by under 0.01 points. Not mended yet: signoff/moidc.toml keeps the
schematic core until the chains' stages are drawn tighter (or their power cut) and the common error at fast is
brought back inside its row; the entry moidc-extracted-core in signoff/pending says so.

## Planted Cf slip that no model row caught (model bench, tt)
Cf drawn at half its area (each unit 11.2 um square) was the first slip planted for the model bench. Run on a
patched copy outside CI (model bench, `--corner tt`, model against schematic), it moved the model's figures but
crossed no row: pm_outer fell from 76.2 to 67.4 deg and lock_err_pct rose to 22.8 %, since the
amplifier speeds up as its load shrinks and the transistor loop's lock time barely moved (93.9 ns, overshooting to
52 %). Cf at a quarter area and the chain's controlled foot at half width stopped the transistor or the model loop
from locking at tt instead. The planted fault is now the pre-filter capacitors copied with the m=16 of Cf and Cg
beside them, which drops the pre-filter pole to about 6 MHz: the transistor loop no longer locks at tt, so
model_lock has no figure, and the model's pm_outer falls to 52 deg. It was first aimed at pm_outer, which fails at
slow on the clean circuit, so signoff could not count it as caught (CI run); it is now aimed at model_lock, which is
met clean at tt.

## CI past its core-minute aim (CI runs)
The loop runs dominate CI: the loop bench's twelve runs took 74.7 core-minutes (the six at 0.8 GHz about 8.4 minutes
each, their 876 ns records set by the slowest 0.8 GHz time constant, 64 ns at tt, 60 % in) and loopmc's twenty
2 GHz runs 78.9 (CI run of signoff/moidc.toml, commit d84083e). A 5 ps largest step at 2 GHz with KLU, and a step of
1/200 of a period in the chain deck, cut the 2 GHz loop runs by about 40 % and the chain bench by 60 % (each
checked by halving, as the decks' comments say). Longer steps at 0.8 GHz ran no faster (their steps are set by
the edges), a looser truncation-error tolerance (trtol 14) moved the locked duty by 0.026 points, and records of
12 instead of 16 cycles in the chain deck saved 12 % while moving a lock point's gain by 1.6 %, so none of these
was kept. The model bench and its fault add about 21 core-minutes. CI stayed over its 200 core-minute aim (210 in
the CI run of 133bd85). Fix: the loop deck at reltol 1e-3 (1.25 times faster at 2 GHz, duties within 0.014 points of
1e-4, tt, 40 % in) and a 432 ns wait before the 0.8 GHz window, six of the slowest time constant (64 ns) as the
deck's own rule asks, where it had 600 (the two together 1.6 times faster at 0.8 GHz, duties within 0.01 points,
tt, 60 % in). The CI run of 95aa9aa, with the driver-pair, cmact and cmpm benches added, took 187 core-minutes and
2104 s; the chain deck at reltol 1e-3 was only 8 % faster and keeps 1e-4.

## Drivers' coupler stops short pulses at every corner (driver-pair bench, schematic, tt, slow, fast)
The drivers' cross-coupled first nodes (coupler MKP 3.2 um / MKN 2 um, against x1's 2.4 / 1 um) were meant to divide
the common error, and they did, by about 200 (output duty 50.43 and 50.38 % for both inputs at 45 and 55 %, tt). The
driver-pair bench (two drivers cross-coupled as in the macro, SH-like clocks of 20 to 80 % each at 2 GHz with 42 ps
edges 20 to 80 %, 54 grid points from both start states) shows the price: as drawn, 20 of 54 pairs stop toggling at
tt, 12 at fast and 36 at slow (32 of those also without the coupler). Cause: while both SH nodes are high, or both low,
the coupler opposes x1 on its node and a short pulse shrinks to a runt that never crosses VDD/2. The scan of its
strength (its widths times s, bisection to 0.0125) gives the largest s at which every point that the drivers pass
alone still follows: 0.075 at tt, 0.20 at fast, 0.39 at slow (scan mode of the bench outside CI, 23 runs a corner).
0.7 of the least, 0.0525, puts MKN at 0.105 um, under the kit's least width, and divides a common error by 1.3 only.
So the coupler is to be removed and the common error left to its own loop; until that loop holds the common row in
the macro (see the next entries) the drivers keep it, and drivers_follow stands in signoff/pending. The scan mode
that made these figures was dropped from the bench when the removal was decided.

## Drivers lose 100 ps pulses at slow, 2 GHz (driver-pair bench, schematic, slow)
Without the coupler the drivers pass every grid point at tt and fast but lose every 20 % and 80 % point at slow (ss,
1.08 V, -40 C): on a 100 ps SH pulse x1's node swings to 0.13 V but the x2 node (B) reaches only 0.75 V before the
pulse ends, so x4 never switches. Attempts, each with the driver pair bench at slow: x1 and x2 1.5 times wider; x2
alone 1.5 times; x1 alone 1.5 times; x1 and x2 twice; x2 and x4 1.5 times; every stage twice. Each still lost the
same 32 of 54 points: the stages are self-loaded, so a wider taper moves no delay, and the output stage's
80 fF load at the slow PMOS sets the narrowest pulse. Twice the drivers would cost est. 0.5 mW (the drivers draw 1.03 mW at tt, chain bench, about 0.46 mW of it into the output loads), which the power row
does not leave. Not mended: drivers_follow stands in signoff/pending, at slow even without the coupler.

## Common-error loop: sense strings, integrator form and offset (cmact, cmpm and cmchain benches, schematic)
- rsil sense strings: within the loop's 0.1 mW the strings must be about 120 kohm; in rsil such a string carries about
  1.5 pF, costs about 75 uW a string at 2 GHz in the drivers and puts a 4 MHz pole in the loop. Fixed with rppd units
  (three narrow ones at the driven end, nine 2 um ones for matching).
- moidc_rcnet's integrator form (Cf from the - input to the output): the input pair that the offset needs puts about
  2 pF on each input, and with 16 uA the amplifier's own loop gave 45 to 55 deg and a slow tail. Fixed with a Gm-C
  integrator (CINT on the first stage's output) and a zero resistor RZ: 64 to 71 deg at 2 GHz.
- Enable switches in the output stage kicked the bias node at EN and moved VCM 0.1 V the wrong way; the stage now
  stays on and EN parks the integrator node instead. A short output NMOS against the 16 um mirror gave 0.5 to
  1.1 mV of systematic offset (2.3 mV at the sense ends at fast); it is now a copy of the mirror device.
- Narrow rppd units throughout gave a loop offset of 0.34 % of duty (3 sigma); the 2 um units bring it to 0.18 %.
- Open: the amplifier's input offset is 0.93 mV 3 sigma (30 seeds, cmpm bench at tt) against 0.6 mV; a pair of
  2 x 800 um2 reached 0.65 mV but its margin fell to 42 deg.
- Open: after EN, current through the hold gate into the divider tap shifts the - input and VCM rests for about
  50 ns (cmchain bench, tt); a separate bias for the hold level (about 2 uW) would remove it.

## Common-error loop in the macro: the common row missed and no lock at 0.8 GHz (loop bench, schematic)
With the coupler removed and the loop and actuator in the macro, the loop bench at tt, 2 GHz, 40 % in locked in
99.9 ns but at a common error of +0.38 % (row +-0.25 %; power 2.22 mW); at 0.8 GHz, tt 60 % in and fast 40 % in, it
gave locked = 0: VCM still moved at the end of the 688 ns record (tt: 0.41 V and falling, common error still rising
through +0.29 %). Causes: the loop holds the outputs' average voltage at VDD/2, not their duty at VDD/2, and the two
differ by +0.1 to +0.4 points with corner and input duty (cmchain bench +0.10 %, +0.27 %, -0.10 % at tt, slow, fast,
50 % in; loop bench +0.38 % at tt, 40 % in); and its time constant, at least three times the main loop's, is 231 to
415 ns at 0.8 GHz (cmpm bench), so from the hold level it settles in microseconds, past the loop bench's record.
Read from the same records at tt: each output's average sits 0.39 to 0.41 % of VDD below its duty at VDD/2 at both
2 and 0.8 GHz (49.96 against 50.37 %, and 49.95 against 50.33 %), so the difference does not scale with frequency as
an edge term would, and a fixed skew of the divider may centre it; its spread over corners is not measured yet. The
macro therefore keeps the coupler and leaves the common-error loop out for now; the loop's cells and benches stand
on their own, and cmloop-in-macro stays in signoff/pending. At slow, 2 GHz, 40 % in the loop bench still gives
locked = 0, with the new loop (`make tran CORNER=slow`) as without it (CI run of 133bd85).

## Common-error loop in the macro, second and third attempts: the level droop matched, the loop too slow at fast (loop bench, schematic)
Both attempts with the coupler removed and moidc_cmloop and moidc_cmact in the macro, every figure from the loop bench
on the schematic, run outside CI on a branch of the tree that is not landed.
- Cause of the +0.38 % of the first attempt, read from its records: each output's high level sits 16.2 mV under VDD
  and its low level 7.5 mV over VSS (tt, 0.8 GHz, 60 % in, 100 ps before each edge). The main sense strings (20 kohm
  of rsil into SN- and SN+ at about 0.2 V) draw about 100 uA from a high output and 50 uA into a low one, through the
  x4 stage's on resistance, so the outputs' average sits 0.36 % of VDD under their duty whatever the frequency.
- Second attempt: a replica of the x4 PMOS (0.83 um) under the divider's VDD string and of its NMOS (0.3 um) under its
  VSS string, at the x4 devices' current density (one device's DC point at 7 and 3 uA against the x4 stage's at 80
  and 40 uA: 13.5 against 13.4 mV at tt, 17.1 against 16.8 at slow, 10.4 against 10.4 at fast). At tt, 2 GHz, 40 %
  in the common error then settled to +0.03 % (from +0.38 %). But at fast the loop could not reach its balance: with
  the coupler gone the open chains' common error at VCM = MID is -2.6 % (2 GHz) and the actuator's reach towards a
  longer high time was 2.3 points short (actuator bench with the macro's drivers, VC at the lock point: c = -0.32 %
  at VCM = 0.1 V). 0.8 GHz at tt, 60 % in, gave locked = 0 with c still moving.
- Third attempt: the actuator's pull-up stacks twice as wide (switch 3 um, head 9 um), which puts every case's
  balance at 0.47 to 0.61 V (tt, slow, fast; 2 and 0.8 GHz; 40 and 60 % in); CINT twice (38.2 um, 2.18 pF) and RZ
  half (65 kohm) to hold the loop's shape; the loop free-running, EN holding only VC, so that it stands at its own
  balance while EN is low; and the loop bench starting it there (a pre-run with EN low steps VCM through nine levels
  and finds where the outputs' average meets the divider's). Power at tt, 2 GHz, 40 % in: 2.244 mW. Of the ten
  cases that are not slow at 2 GHz five lock, each with its common error within 0.07 %: tt 2 GHz 40 % (-0.007 %,
  lock 102 ns), tt 0.8 GHz 40 % (-0.025 %), fast 2 GHz 60 % (-0.048 %), slow 0.8 GHz 40 and 60 % (+0.066, +0.068 %).
  The other five give locked = 0 because the common error still drifts in the judged window (more than 0.05 points
  between its first and last quarters): tt 2 GHz 60 %, tt 0.8 GHz 60 %, fast 2 GHz 40 %, fast 0.8 GHz 40 and 60 %.
- Why it cannot settle in the loop bench's record: the main loop moves the chains' common error as it takes VC from
  VREF to the lock point, by +0.4 points at tt, 2 GHz (VC 0.1 V either side) and -0.36 at fast, 0.8 GHz (VC +0.24 V),
  and the common-error loop must then remove it. Its time constant CINT / (gm1 a VDD |K|), with K the slope at each
  balance (pre-run staircase), is 77 ns at tt, 2 GHz, 250 at fast, 2 GHz, 203 at tt, 0.8 GHz, 163 at slow, 0.8 GHz
  and 542 at fast, 0.8 GHz: seven to one, from the actuator's own slope (27, 9, 10, 13 and 4 points/V) and gm1.
  The main loop's is 24.3 ns at tt, 2 GHz, 40 % in (tau_ns of the third attempt's own run; 20.9 ns with the coupler, CI run of
  70675cc), so the rule of three times puts
  the fastest case at 72 ns or more; the slowest is then past 500 ns, and a drift of 0.36 points takes about 1.5 us
  to fall under the window's 0.05, where the 0.8 GHz window starts 432 ns after EN. Records long enough would about
  double the loop runs, about 60 more core-minutes over CI's 200. A largest step of 10 ps at 2 GHz instead of 5 ps,
  tried to pay for longer records, ran only 4 % faster and moved each locked duty by 0.09 points, so it was not kept.
- Not landed: the macro keeps its coupler; cmloop-in-macro stays in signoff/pending. What the next attempt needs: a
  loop gain that does not fall with frequency and corner (for example the amplifier biased from a current that
  scales with the clock's rate and the devices' speed), or a common error of the chains that moves less with VC.

## Converter: the foot currents' sum at slow, and what mending it alone does (converter, chain and loop benches, schematic)
The converter bench (one foot of each mirror gate on its switch, drain at VDD/2) gives the foot currents' sum 37.3 %
under 2 I0 at VREF + 0.2 V at slow (tt 9.8 %, fast 4.0 %; row vtoi_sum 10 %): as VC rises the pair's source rises
with it and the tails (MTA, MTB) run out of headroom at 1.08 V, -40 C, so VGC stops near 0.745 V while VGF falls.
Trials on copies of the converter's netlist, outside the tree (converter bench; chain figures from the chain bench's
range and lock-point runs at each corner):
- Level shift 150 mV instead of 50 (RLB and RLS 37.5 kohm) and degeneration 18 kohm instead of 24 (to keep x's reach):
  sum 3.8, 8.9 and 3.1 % at tt, slow and fast; gain at the 2 GHz, 40 % lock point 293, 464 and 255 points/V (from
  300, 925 and 237); spread 1.84, 2.58 and 1.75 (from 2.00, 5.61 and 1.69); range rows kept (D at 0.3 V 21 to 22 %,
  at VDD - 0.25 V 85 to 100 %). The loop at slow, 2 GHz, 40 and 60 % in still gave locked = 0: VC swings 0.50 to
  0.86 V and both outputs stick just past each crossing of the lock point (the path's narrow window, S1 and S4).
- The same with a replica of the switch under each foot diode (0.44 um / 0.13 um, the feet's current density): I0
  rises to 318, 270 and 353 uA (the feet now carry six diodes' current) and the slow gain falls to 407 points/V
  (spread 2.44), but the sum at slow is 12.9 %, the feet near their triode edge at VDD/2; with the degeneration kept
  at 24 kohm, 11.0 %; with the fold's PMOS mirrors twice as wide, 12.1 %.
Not landed: the converter alone does not bring slow to lock, and the core would be redrawn twice; it is to change with
the path, in one redraw. vtoi_sum stands in signoff/pending at slow.

## CI past its 30-minute aim (CI runs)
The CI run of 95aa9aa took 2104 s on 8 cores: the two sign-off configurations ran one after the other, and the
macro's fault runs (one model bench at tt for most of their 349 to 410 s) and the core's three loop runs left most cores
idle for their last ten minutes. Fix: `make check` runs the tests, the rule scripts and both configurations side by
side. With the converter bench, the chain bench's error-gain points and its VC staircases added (about 12 more
core-minutes), CI took 1839 s (685a7b2), 1742 s (70675cc) and 1537 s (1b9c40c), 186, 172 and 153 core-minutes: one
of the three past the 30-minute aim, so ci-wall-time stays in signoff/pending.

## Loop time constant read from the tail's own bias (loop bench records of the CI run of 1b9c40c, schematic)
tau_ns was a straight line through ln|Dp - Dn - final| from 1 point down to 0.02 points, with the final value the
judged window's mean. At tt, 2 GHz, 40 % in the difference still creeps by 0.04 points through that window, so the
fit bent down at its end (20.9 ns). At fast, 2 GHz, 60 % in the response rings (0.43, 0.20 and 0.09 points every
25 to 38 ns) and the fit ran from one peak to the next zero, 5.4 ns. Fix: a ringing response is fitted by its peaks'
envelope (42.2 ns there), excursions that do not fall are a limit cycle and give no figure, and a decay is fitted
as a exp(-t/tau) + c over the whole tail, so that c takes up the window's creep (23.2 ns at tt, 2 GHz, 40 % in).

## VC staircase steps shorter than the converter's settling (chain bench, tt)
Each staircase level held VC for 6 settle and 4 measured cycles (5 ns at 2 GHz) on the belief that the mirror gates
follow VC within 2 ns. In transient, a 30 mV step of VC reaches 90 % of its foot current in 8.3 ns at tt and 11 ns
at slow, 99 % in 15 and 19 ns (converter bench with a step). The staircase lagged VC by about a level, and every
window read one level wide in the direction of travel: tt 220 / 140 / 190 / 200 mV against 190 / 110 / 160 / 200 mV
with 22 or 36 settle cycles (40 % down and up, 60 % down and up). Fix: 22 settle cycles, and the staircases at a
largest step of 1/100 period, which gave the same windows at 1.5 times the speed.

## EN released before VREF has settled (start-up bench, tt, 2 GHz, 40 % in)
With supply, bias and clock ramped from zero and EN low for 30 or 100 ns, the loop gave locked = 0: VREF charges
CREF and, through the EN-low tie of VC, Cf, about 10 pF from the 10 kohm divider, so at 100 ns it is 150 mV under its
final 0.631 V and still rises for 150 ns after EN, and the outputs drift through the judged window. With EN low for
300 ns (VREF 26 mV under) the loop locks in 114 ns at 49.82 / 49.80 %, and with 400 ns in 104 ns at 49.83 / 49.79 %,
the loop bench's own figures. The datasheet asks for EN low for at least 300 ns after the clock starts; a faster
VREF start is not built.

## Converter that keeps its sum doubles its lag (converter bench with its lag, schematic, trials outside the tree)
The converter bench now also prints the lag from VC to each foot current at VREF (the group delay at 1 to 2 MHz with
the core's four feet on each mirror gate): 4.92 / 3.92 ns at tt, 5.89 / 3.78 slow, 5.07 / 4.16 fast and
6.44 / 4.91 at the hot crossing (VGC / VGF), the larger part of the loop's delay t_d. A converter built on the
earlier trials keeps its sum within 3.5, 4.6 and 3.5 % at tt, slow and fast (9.1 % hot): replica switches under the
foot diodes, the level shift in rhigh (0.28 / 0.235 / 0.17 V at slow / tt / fast from 5 uA, so that the tails keep
their headroom at slow and the sinks stay on at fast), the pair's bodies on their sources, the level-shift sinks and
sources in 5 um fingers (a 1.6 um sink against a 4 um diode carried 2.3 to 3.9 uA, not 4, in weak inversion), and the
fold's PMOS copies 1 um long at 1.5 times the width (a copy at 0.5 um keeps 71 % of its current with 0.1 V across it,
at 1 um 86 %). Its 2 GHz, 40 % lock-point gain at slow falls from 925 to 423 points/V, but its lag rises to
8.30 / 7.44 ns at tt and 10.8 / 9.9 ns hot: the 47 kohm level shift into MA's gate and 80 um2 of PMOS gate on each
fold node. With the level shift at 12 kohm and 20 uA the lag is 7.5 / 6.0 ns at tt; with the copies back at 0.5 um
it returns to 5.5 / 4.0 ns but the sum reads 9.6 % at slow and 14.2 % hot. Since tau falls with kc and t_d grows
with the lag, slow's tau / t_d would move only from about 0.8 to about 1.1: not landed. The converter needs its sum
without more capacitance on its internal nodes (a smaller pair, a level shift by a follower rather than a resistor).

## Model's small-signal tail slower than the transistors' (model on the block benches of the CI run of 1b9c40c, tt)
The model's lock time agrees with the transistor loop's within 16.3 % (113.0 against 97.2 ns, row model_lock), but
its tail does not. Fitted as the loop bench fits tau_ns, the model gives 84 ns at tt, 2 GHz, 40 % in against the
transistors' 23.2 ns, and at 60 % in and at fast it creeps and gives no figure; its difference stands nearly still
for 20 ns at a time (-4.17 at 60 ns, -4.12 at 80 ns) where the transistors' falls steadily. The simple form
Rs Cf / (VDD kc) gives 41.5 ns at tt. The model reads the chain's curve from points 25 mV apart near the lock point,
and the integrator's Cf from its slope; which of them, or which missing term, gives the difference is not found yet.
pm_outer, which the model computes, may therefore read the outer loop's crossover low; the loop rows are judged on
the transistors.

## Converter that keeps its sum at its old lag: tried in the macro, not landed (converter, chain, model and loop benches, schematic and extracted core)
The converter now keeps its sum (3.6, 5.6 and 3.4 % at tt, slow and fast, 7.4 % hot, converter bench) at the lag
of the one before (4.85 / 3.85 ns at tt): a 23 kohm rppd level shift at 10 uA (rppd keeps the shift hot, where
rhigh's fell), each level-shift sink on its own diode (a shared sink gate carried GA's swing into P, 0.3 ns), the fold
at 0.5 um (20 um2 of PMOS gate on each fold node, not 80), CDA and CDB 0.15 pF (0.34 pF cost 1.3 ns), 13.5 kohm of
degeneration and a replica switch under each foot diode. Trials on the way (converter bench, outside the tree): the
pair's drains straight into the foot diodes kept x within -0.16 / +0.45 at tt; a subtracting converter pulled ICTL
through a 160 um source's Cgd (VGC lag 10.9 ns). In the first cut the level-shift sinks were 20 um / 1 um (W/L 20):
their diode had 0.26 V across it at tt and 0.17 V at fast, so MLS sank 7 to 17 % more than MLSP sourced and 1.0 and
2.3 uA flowed into VC. While EN is low that current runs through the VC tie into VREF's divider, so VREF stood 8 mV
under its running value and vc_start read 23.9 mV at tt against 20 (loop bench). Longer devices (2 um) and a replica
of RLS in the diode's branch moved it by under 0.3 uA. Fix: sinks and their diodes 5 um / 2 um (W/L 2.5), the diode
0.3 V up: -0.16, +0.31 and -0.58 uA at tt, slow and fast, vc_start 17.1 and 17.9 mV at tt and fast (loop bench).
The chain's 2 GHz, 40 % lock-point gain at slow falls from 925 to about 464 points/V, chain_spread at slow from
5.61 to 2.42 and the model's pm_outer at slow from -26.1 to 66.4 deg (chain and model benches, schematic), but slow
at 2 GHz still relaxes (VC 0.48 to 0.81 V, loop bench). With 13.5 kohm of degeneration the chains' gain at tt rose
to 374 points/V and the model's loop at tt no longer settled in its window (quarters 0.092 % apart, model bench);
15.6 kohm mended that. The layout followed in the same rows (DRC, LVS and extraction clean), but on the extracted
core the loop rang and crept through its window: locked = 0 at tt (quarters 0.062 % apart, overshoot 1.1 points)
and at fast (0.14 %, overshoot 2.3 points), where the converter as built locks at both (CI run of f433f16,
signoff/moidc_core.toml). With 18.7 and 20.8 kohm tt locked again (64 and 104 ns) but fast still crept (tau 66 and
53 ns). Not landed: the converter as built stays, and with it vtoi_sum, chain_spread and pm_outer in
signoff/pending; the next converter must be judged on the extracted core at fast from its first cut.

## Path with less capacitance per starved node: a first cut, not landed (chain bench, schematic, trials outside the tree)
Feet of ten 0.2875 um / 0.17 um fingers in place of one 5 um / 0.5 um, heads in two fingers, the buffers and SH
inverters 5 um / 2 um: the starved node falls from 14.7 to 11.4 fF and its edges at slow from 52 to 59 ps to 35 to
39 ps. The error gain at VC = VREF / at the 40 % lock point reads 1.067 / 1.065 at tt, 1.328 / 1.163 at slow and
1.043 / 1.044 at fast (from 1.306, 5.0 and 1.27; to SH 1.05, 1.11 and 1.04), the chains draw 0.769 mW at tt against
0.861, the range rows hold (34.4 / 100 %, 34.2 / 100 %, 32.5 / 71.6 %) and the spread is 1.75, 3.44 and 1.15. The
slow window stays at 43 mV: 43 mV above the 40 % lock point both outputs stop while SH still toggles, about
30 points apart at SH (the drivers' coupler latching), and the drivers stretch SH's 22.3 points to 26.5. Trials that
failed: feet of the old diode's 0.84 um fingers (a single 5 um finger carried 18 % more than six of them, I0 fell to
145 uA, SH gain 2.31 at slow), a 1.6 um switch (SH gain 3.2: it turns on late on the previous head's ramp), the
switch above the foot (range_dn 38.19 %, the foot's drain charge shared with the output), an SH of 7 / 2.8 um (gain
1.32, its gate loads C4). The foot diode of one such finger doubles the balance point's spread over mismatch (26
against 12 mV sigma, six seeds at tt). Not landed: with the converter candidate of the section above its denser, shorter foot diodes lift
the mirror gates by about 0.2 V, and the converter's sum then reads 12.3 % at tt and 24.3 % at slow (converter
bench on both changes together); the converter's fold and the feet have to be sized together before the core is
redrawn with the new columns.

## The loop at the crossings of passives against transistors (loop bench on the extracted core, outside CI)
On the drawn core extracted, ss devices at 1.08 V and -40 C with bcs passives, 0.8 GHz, 40 % in, the loop did not
lock: both outputs swung by 8.6 points with a period of about 80 ns (overshoot 8.2 points, locked = 0). Ff devices
at 1.32 V and 105 C with wcs passives, 2 GHz, 40 % in, locked late: CKN_OUT last left the band 225 ns after EN.
Cause: the outer loop's crossover VDD G / (2 pi Rs Cf) spreads about 4.9 times between those two crossings (rsil's
3100 ppm/K and the passives' corners move Rs Cf 2.4 times, the chain gain moves 2.5 times). At the steep end it rose
to 8.4 MHz, where the amplifier's Cf loop (unity 14 MHz, slowed further by the drawn SN- and SN+ wiring, 750 fF each
with 413 fF between them) and the converter's 5 to 7 ns lag left a margin of 25 deg and a gain margin of 2 dB (AC
runs of the core with VC held at the lock point and the chain bench's gain). At the flat end Rs Cf / (VDD G) is
80 ns, and CKN_OUT, which settles 0.37 % high with the common error, enters the band last.
Fix: the amplifier's output NMOS went from five 8/3 um mirror units (120 um2 of gate on FIRST) to 16/1 um in four
fingers (16 um2), and CC from 1.18 to 0.79 pF with a 4.2 kohm nulling resistor, so the Cf loop crosses near 20 MHz
with 63 to 69 deg at the same power (pm bench, schematic wire loads now taken from the extraction); a matched
1.2 kohm rsil Rz in series with Cf and with Cg puts a zero at 26 MHz into the integrator and, on the SN side of the
capacitors, keeps the array's drops off SN- and SN+ (SN- to SN+ 413 fF to 70 fF); Cf and Cg went to 5.1 pF (14.5 um
units), 1.19 times the loop gain; CDA and CDB went to 0.15 pF (1.1 ns less converter lag). A first cut also shrank
the load mirror M3 and M4 to 4/1 um: the untrimmed offset rose from 0.29 to 0.86 % at 3 sigma against 0.6
(untrimmed_budget, CI run of 05ca3c2), its mismatch being most of that offset; the mirror went back to 8/3 um
(0.31 %, 30 seeds, same DC bench outside CI), and CC from 0.6 to 0.79 pF, since the slower mirror pole left 50 deg at
fast with 0.6 pF. With that the 0.8 GHz crossing locked on the extracted core (lock 355 ns, overshoot 5.8 points),
and the 2 GHz crossing still entered the band after 200 ns; attempts on it follow.
Attempts on the 2 GHz crossing, each on the extracted core with the amplifier and Rz above (loop bench, judged
window 6 tau after EN so that a late lock is read): 1. Cf at 14.5 um units with CC 0.6 pF and M3, M4 at 4/1 um: 216 ns
(CKP_OUT 168 ns), 203 ns with the vc_start fix below, 206.8 ns with the final amplifier.
2. Cf at 13.5 um units, 1.37 times the gain: 187 ns, but the 0.8 GHz crossing rang with 13.5 points of overshoot
and its window crept (locked = 0). 3. The same with CDA and CDB removed and 0.1 pF across the converter's
degeneration RD (converter lag 4.7 ns): 171 ns, but the 0.8 GHz crossing oscillated (overshoot 32 points). The two
ends pull against each other while the loop gain spreads 4.9 times; the common error of the fast crossing
(+0.37 %) costs CKN_OUT about 40 ns of the lock time.
4. A cause of the slow start: at enable the source switch of the output PMOS M6 lifted M6's source by 0.33 V, and
through M6's gate capacitance the bias line IB stepped up by 0.10 V and recovered over some 30 ns (ff, 105 C, wcs,
extracted core), starving the tail and M6, so VC first fell 20 mV below VREF and the loop started about 15 ns late
(206.8 ns with the final amplifier and source switches). M6 switched at its drain, its current parked in VSS while
disabled, locked the 2 GHz crossing in 185.8 ns, but failed vc_start at slow (schematic, 2 GHz, 40 % in: 32.4 mV
against 20; the source switches gave 2.5 mV): the amplifier was released at EN, 6 ns before the tie at slow, and ran
open loop meanwhile, its output stage driving the tie, which is weak at slow; with the source switches the starved
M6 had hidden that drift. A tie two or four times as wide left 23 and 18 mV. Fix, landed: M6 switched at its drain
and parked, and the amplifier enabled by the sense network's delayed enable END, so that its output stage and the
ties let go together: vc_start 2.0, 9.3 and 1.6 mV at tt, slow and fast (schematic), and on the extracted core the 2
GHz crossing locks in 189.8 ns and the 0.8 GHz crossing in 291.7 ns (overshoot 8.2 points; loop bench on the
extracted netlist of the layout before, with these changes edited into it, outside CI; CI's figures on the layout as
drawn are in the README).
5. On the layout as drawn (CI run of c6d3998, extracted) the 2 GHz crossing locked in 192.3 ns, but the 0.8 GHz
crossing rang from an overshoot of 11.7 points and its judged window crept by 0.051 % against 0.05 (locked = 0). Rz
swept on that extracted netlist (loop bench, outside CI): 2.4, 1.8, 1.2, 0.9 and 0.6 kohm gave overshoots of 19.9,
15.6, 11.7, 9.9 and 8.4 points at the 0.8 GHz crossing (the first three no lock; 254 and 259 ns for the last two)
and locks at 214.3, 203.8, 192.3, 186.3 and 179.8 ns at the 2 GHz crossing: the zero that a larger Rz moves down did
not damp the ring near the amplifier's unity. Rz went to 0.6 kohm (43 um bars, zero at 52 MHz); it still keeps the
array's drops off SN- and SN+.

## vc_start over its row with the faster amplifier (loop bench, schematic, tt and fast)
With the faster amplifier VC read 21 mV from VREF at tt and 23 mV at fast, 2 ns after EN, against 20 mV: while
VC is still tied to VREF the output stage, now quicker to turn on, sank current through the tie and drew VREF down
(15 mV in 2 ns on CREF). A stronger enable inverter changed it by under 1 mV, and six M4 units in M5 made it worse
(24.8 mV at fast). Fix: M5 at 16/1 um, so that it sinks less than M6 sources at turn-on, and the tie switches
twice as wide (about 0.5 kohm): 11.1 and 17.5 mV at tt and fast (loop bench, schematic, outside CI). Since then
the output stage is released together with the tie (attempt 4 of the section above), and no turn-on current flows
through the tie.

## `make model` stops at a chain run at 1.2 GHz (model bench, tt, outside CI)
On this tree `make model` (chain curves at 0.8, 1.2, 1.6 and 2 GHz, tt) stops: the chain run at 1.2 GHz, 50 % in,
VC 0.33 V gives no duty, CKP_OUT holding two whole cycles where three are needed, and the target fails (105 ngspice
runs, 496 s). The CI model bench, which takes 0.8 and 2 GHz only, is not affected (CI run of 9a392a1). There the
output toggles twice after the run's start and then stops, which the chain bench reads neither as a duty nor as an
output held at a rail, so the run fails rather than give a figure. Not mended yet: the cause (a chain output that
stops partway through a run near the low end of VC) is not analysed; the datasheet's model plots stay those of the
earlier circuit.
