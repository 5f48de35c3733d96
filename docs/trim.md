# Production trim

The loop holds the two outputs' duties equal, but the integrator's own offset, multiplied by the sense network's
level shift, moves the point it settles at. A 5-bit sign-magnitude current DAC on the trim pins T4..T0 cancels that
offset. T4 picks the summing node that the current flows into (the sign), and T3..T0 weigh 8, 4, 2 and 1 unit
currents (the magnitude). Codes 00000 and 10000 both add nothing. You set the code once, at production test, and it
then stays fixed over supply and temperature.

## Running the trim

The trim is made at typical conditions (1.2 V, 27 C) with a 50 % input. The search reads the sign of VC - VREF on
the DC bench, which is the macro itself with static clock inputs and EN high. The two sense resistors' far ends are
held at VDD/2 each, which is the average that two 50 % outputs present to the integrator. To trim mismatch sample N
of the schematic, run:

```
make trim CORNER=tt SEED=N
```

The search takes five DC runs, one per bit:

1. At code 0, the sign of VC - VREF tells which way the offset lies. The sign bit T4 is set so that the DAC current
   pushes against it.
2. T3 (8 units) is tried next. It is kept if VC - VREF keeps the sign that it had at code 0, and cleared if the sign
   flips.
3. T2, T1 and T0 are tried the same way, each added to the bits already kept.

The result is the largest code that does not push past the balance point. Two DC sweeps follow. They find the
differential input at which VC crosses VREF, first at code 0 (the untrimmed offset) and then at the chosen code (the
residual). The command then prints:

| line | meaning |
|---|---|
| `code` | the signed code, -15 to +15; the last stderr line gives the pin levels T4..T0 |
| `residual_pct` | the duty offset that is left at the chosen code, in % of duty: 100 x dV / (2 x VDD), with dV the differential input at the crossing |
| `untrimmed_pct` | the same offset at code 0 |
| `saturated` | 1 when the code is at full scale (+-15) |

Because the search stops short of the crossing, the residual keeps the sign of the untrimmed offset and is at most
about one step (0.1 %). A part passes when its residual lies within +-0.75 %, the specification's limit. A part at
full scale (`saturated = 1`) passes only if its residual is also within that limit.

For example, mismatch sample 3 at tt gave `code = 0`, `residual_pct = 0.1069`, `untrimmed_pct = 0.1069` and
`saturated = 0` (schematic, `make trim CORNER=tt SEED=3`). Its offset is about one step, and code -1 would have
pushed past the balance point, so the search kept code 0.

## When no crossing is found

Each sweep covers +-60 mV of differential input, which is +-2.5 % of duty at 1.2 V. If VC - VREF keeps one sign over
the whole sweep, the command stops with an error such as `trim: code 0: VC - VREF keeps sign +1 over dv -60.0 ..
60.0 mV: no crossing` and exits with a non-zero code, so `make` stops as well. It never reports the sweep's end as
a residual. Such a part is outside the trim range, and you should reject it. The command also stops with an error
when VC - VREF crosses zero more than once in a sweep, or when a DC run leaves no reading. Treat both the same way.

## Test time

One `make trim CORNER=tt SEED=3` took 7.8 s of wall time for its seven DC runs (five sign runs and two sweeps). It ran
on an 8-core AMD EPYC machine with one ngspice thread, while other simulations shared the machine (schematic).

## Step per code

The DC bench's crossings at codes -15 and +15 give the duty moved per code, step_pct. The step is set by IBIAS while
the current that the sense network needs scales with VDD/Rs, so it moves with the corner. The table below gives the
step and its product with the codes of single bits and full scale. All figures are from the schematic, from
`python3 benches/dacstep.py --corner tt`, `--corner slow` and `--corner fast`, run one at a time.

| corner | step_pct | code 1 | code 2 | code 4 | code 8 | code 15 |
|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 0.1030 | 0.103 % | 0.206 % | 0.412 % | 0.824 % | 1.545 % |
| slow (1.08 V, -40 C, wcs) | 0.0922 | 0.092 % | 0.184 % | 0.369 % | 0.738 % | 1.383 % |
| fast (1.32 V, 105 C, bcs) | 0.1113 | 0.111 % | 0.223 % | 0.445 % | 0.890 % | 1.670 % |

The code found at typical is applied unchanged at other conditions, so a code c moves each output's duty by c times
that corner's step. At code 6, for example, the residual drifts by 6 x (0.1030 - 0.0922) = 0.065 % at slow and by
6 x (0.1113 - 0.1030) = 0.050 % at fast.

## Yield

`make trim-yield` runs this trim on the 30 mismatch samples of the schematic at tt, takes the mean and spread of
their untrimmed offsets (+0.0050 % and 0.0978 %, 3 sigma 0.293 %), and draws 1000 offsets from that normal
distribution (seed 1). Each is trimmed by the same sign search on the model's DC transfer, with the tt step, and
its code is then applied with the slow and fast steps of the table above. The codes span -3 to +3, none at full
scale. All 1000 samples end within +-0.75 % at every step, a yield of 100 %, and the largest residual is 0.103 % at
tt and fast and 0.124 % at slow (model, `make trim-yield`). On the 30 samples themselves the model picks the
transistor search's code for 28, and one code off for the other two, whose own DAC step differs from the nominal
one under mismatch. The histogram is docs/plots/trim_residual.png.
