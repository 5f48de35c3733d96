# MOIDC core layout

# Output folder from the environment, default build/layout
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# Place a kit device from Magic's generator, lower left at (x, y) um
proc dev {type name w l x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    set params [list w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0 guard 0]
    foreach {key value} $args { lappend params $key $value }
    return [magic::gencell sg13g2::$type $name {*}$params]
}

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a via centred at (x, y) with 0.3 um of metal on both sides, for the endcap enclosures (M2.c1, V1.c1)
proc via {layer x y} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $layer]
    foreach metal $metals {
        rect $metal [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect $layer [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# Pulse-width chain
# A row of seven columns, PMOS above NMOS: two buffers, four starved stages, the sharpening inverter. The starved
# stages' feet reach two mirror-gate buses in Metal3 below the row, odd stages the near one (SA), even the far (SB).
set pitch 3.0
set busa -0.8
set busb -1.5

# Draw one column at x0: a starved stage (foot, switch, head) or an inverter (NMOS, PMOS)
proc column {name x0 starved bus wn wp} {
    if {$starved} {
        dev sg13_lv_nmos ${name}_MF 5 0.5 $x0 0 topc 0 botc 1
        dev sg13_lv_nmos ${name}_MS $wn 0.13 [expr {$x0 + 1.6}] 0 topc 1 botc 0
        # bridge the foot's source to the switch's drain
        rect metal1 [expr {$x0 + 0.9}] 0.44 [expr {$x0 + 1.88}] 0.7
        # take the foot's gate down to its bus
        via via1 [expr {$x0 + 0.59}] 0.15
        rect metal2 [expr {$x0 + 0.46}] [expr {$bus - 0.2}] [expr {$x0 + 0.72}] 0.28
        via via2 [expr {$x0 + 0.59}] $bus
    } else {
        dev sg13_lv_nmos ${name}_MN $wn 0.13 [expr {$x0 + 1.6}] 0 topc 1 botc 0
        # bridge the drain to the output column
        rect metal1 [expr {$x0 + 0.02}] 0.44 [expr {$x0 + 1.88}] 0.7
    }
    dev sg13_lv_pmos ${name}_MH $wp 0.13 $x0 7 topc 0 botc 1

    # output column up to the head's drain
    rect metal1 [expr {$x0 + 0.02}] 0.44 [expr {$x0 + 0.28}] 9.8
    rect metal1 [expr {$x0 + 0.02}] 7.44 [expr {$x0 + 0.59}] 9.8

    # input from the switch's gate up to the head's gate
    set gate [expr {0.32 + $wn}]
    rect metal1 [expr {$x0 + 1.36}] $gate [expr {$x0 + 2.135}] [expr {$gate + 0.16}]
    rect metal1 [expr {$x0 + 1.36}] $gate [expr {$x0 + 1.62}] 7.23
    rect metal1 [expr {$x0 + 0.585}] 7.07 [expr {$x0 + 1.62}] 7.23

    # sources to the rails
    rect metal1 [expr {$x0 + 2.13}] -2.3 [expr {$x0 + 2.39}] 0.6
    rect metal1 [expr {$x0 + 0.84}] 7.44 [expr {$x0 + 1.1}] 11.1
}

load moidc_pwchain -force
set columns {{B1 0 - 1 2.5} {B2 0 - 1 2.5} {C1 1 A 2.6 2.5} {C2 1 B 2.6 2.5} {C3 1 A 2.6 2.5} {C4 1 B 2.6 2.5} {SH 0 - 1 2.5}}
set n 0
foreach item $columns {
    lassign $item name starved side wn wp
    set x0 [expr {$n * $pitch}]
    column $name $x0 $starved [expr {$side eq "A" ? $busa : $busb}] $wn $wp
    if {$n > 0} {
        # link the previous output to this input in Metal2; links overlap in x, so they alternate in y
        set xp [expr {$x0 - $pitch}]
        set y [expr {$n % 2 ? 5.6 : 6.4}]
        via via1 [expr {$xp + 0.15}] $y
        rect metal2 [expr {$xp + 0.02}] [expr {$y - 0.13}] [expr {$x0 + 1.62}] [expr {$y + 0.13}]
        via via1 [expr {$x0 + 1.49}] $y
    }
    incr n
}
set width [expr {$n * $pitch}]

# rails with a substrate-tie row under VSS and a well-tie row under VDD
rect metal1 -0.5 -2.6 $width -2.0
rect ptapc 0 -2.45 [expr {$width - 0.5}] -2.15
rect nwell -0.5 6.8 $width 11.8
rect metal1 -0.5 10.8 $width 11.4
rect ntapc 0 10.95 [expr {$width - 0.5}] 11.25

# mirror-gate buses
rect metal3 -0.5 [expr {$busa - 0.2}] $width [expr {$busa + 0.2}]
rect metal3 -0.5 [expr {$busb - 0.2}] $width [expr {$busb + 0.2}]

pin IN metal1 1.36 3.5 1.62 3.8
pin OUT metal1 [expr {6 * $pitch + 0.02}] 4.0 [expr {6 * $pitch + 0.28}] 4.3
pin SA metal3 -0.5 [expr {$busa - 0.2}] 0 [expr {$busa + 0.2}]
pin SB metal3 -0.5 [expr {$busb - 0.2}] 0 [expr {$busb + 0.2}]
pin VDD metal1 -0.5 10.8 0 11.4
pin VSS metal1 -0.5 -2.6 0 -2.0
save $out/moidc_pwchain.mag

# Core
# The complement chain is the true chain flipped about the shared VSS rail (y = -2.3 um), so every device keeps its
# orientation and both rows are wired alike. Each row's near bus feeds its odd stages: VGC in the true chain, VGF in
# the complement, so the buses cross over in Metal4 at the left end.
addpath $out
load moidc_core -force
box 0 0 0 0
getcell moidc_pwchain child 0 0 parent 0 0
identify XCHP
getcell moidc_pwchain v child 0 -2.3um parent 0 -2.3um
identify XCHN

# Mirror a y of the true chain into the complement chain
proc flip {y} { return [expr {-4.6 - $y}] }

# cross the buses over: VGC on the true near and complement far bus, VGF on the others
foreach {net x ytrue ycomp} [list VGC -1.5 $busa [flip $busb] VGF -2.5 $busb [flip $busa]] {
    rect metal3 [expr {$x - 0.3}] [expr {$ytrue - 0.2}] -0.5 [expr {$ytrue + 0.2}]
    rect metal3 [expr {$x - 0.3}] [expr {$ycomp - 0.2}] -0.5 [expr {$ycomp + 0.2}]
    rect metal4 [expr {$x - 0.15}] [expr {$ycomp - 0.2}] [expr {$x + 0.15}] [expr {$ytrue + 0.2}]
    via via3 $x $ytrue
    via via3 $x $ycomp
}

# tie the complement's VDD rail to the true chain's at the left end
rect metal1 -3.8 10.8 -0.5 11.4
rect metal1 -3.8 [flip 11.4] -0.5 [flip 10.8]
rect metal1 -3.8 [flip 11.4] -3.2 11.4

# ports of the chains on the core
set out_x [expr {6 * $pitch}]
foreach {name layer x1 y1 x2 y2} [list \
    CKP_IN metal1 1.36 3.5 1.62 3.8 \
    CKN_IN metal1 1.36 [flip 3.8] 1.62 [flip 3.5] \
    CKP_S metal1 [expr {$out_x + 0.02}] 4.0 [expr {$out_x + 0.28}] 4.3 \
    CKN_S metal1 [expr {$out_x + 0.02}] [flip 4.3] [expr {$out_x + 0.28}] [flip 4.0] \
    VDD metal1 -0.5 10.8 0 11.4 \
    VSS metal1 -0.5 -2.6 0 -2.0] {
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer $x1 $y1 $x2 $y2
}

# Write the core
select top cell
gds write $out/moidc_core.gds
quit -noprompt
