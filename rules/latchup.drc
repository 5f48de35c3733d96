# Latch-up: N+ active in the substrate near a substrate tie (LU.b)

source($input, $top_cell)
report("own latchup", $report)
deep

# layers
activ = input(1, 0)
psd = input(14, 0)
nwell = input(31, 0)
cont = input(6, 0)

# N+ active outside every well, and the contacted P+ substrate ties
nplus = activ.not(psd).not(nwell)
ties = activ.and(psd).not(nwell).interacting(cont)

# every part of N+ lies within 20 um of a tie
nplus.not(ties.sized(20.0)).output("LU.b", "LU.b: N+ active outside a well more than 20 um from a substrate tie")
