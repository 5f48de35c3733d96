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
