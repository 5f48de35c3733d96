# MOIDC core layout

# Output folder from the environment, default build/layout
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# Work in the output folder: Magic renames a cell after the path it is saved to
cd $out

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
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}} $layer]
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
save moidc_pwchain.mag

# Control converter
# Transistors in two rows over a routing channel: NMOS below with their gates on top, PMOS above with their gates
# below. Every terminal drops a Metal2 stub to its net's Metal3 track in the channel; the resistors stand right of
# the rows and the capacitors above the PMOS row, reaching their tracks in Metal2 and Metal4.

# Start a cell's channel: one Metal3 track a net, the PMOS row above them, and the VDD rail above its widest finger
proc channel {names wmax} {
    global nets track span stubs drops prow rail
    set nets $names
    set drops {}
    array unset track
    array unset span
    set stubs {}
    set i 0
    foreach net $nets { set track($net) [expr {5.3 + 0.6 * $i}]; incr i }
    set prow [expr {max(15.0, 5.3 + 0.6 * $i + 0.1)}]
    set rail [expr {$prow + $wmax + 1.3}]
}

# Drop a Metal2 stub from (x, y) to the net's track and widen the track's span; stop on a stub of another
# net within Metal2 spacing
proc stub {net x y {landing 1}} {
    global track span stubs
    set t $track($net)
    set lo [expr {min($y, $t)}]
    set hi [expr {max($y, $t)}]
    foreach other $stubs {
        lassign $other onet ox olo ohi
        if {$onet ne $net && abs($ox - $x) < 0.5099 && $olo < $hi + 0.5099 && $ohi > $lo - 0.5099} {
            error "stub of $net at x $x, y $lo to $hi, hits the stub of $onet at x $ox"
        }
    }
    if {$landing} { via via1 $x $y }
    if {$y < $t} { rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$t + 0.15}] } \
    else { rect metal2 [expr {$x - 0.15}] [expr {$t - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] }
    via via2 $x $t
    if {[info exists span($net)]} {
        lassign $span($net) a b
        set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else { set span($net) [list $x $x] }
    lappend stubs [list $net $x $lo $hi]
}

# Place one transistor: NMOS on the bottom row (gates on top), PMOS on the top row (gates below);
# even strips are the drain, odd strips the source; a source on a rail runs straight to it
proc mos {name type W L ng x d g s} {
    global prow rail
    set wf [expr {double($W) / $ng}]
    set pitch [expr {$L + 0.38}]
    if {$type eq "nmos"} {
        dev sg13_lv_nmos $name $wf $L $x 0 nf $ng topc 1 botc 0 conn_gates 1
        set x1 [expr {$x + 0.02}]
        set gy [expr {$wf + 0.40}]
        set sy [expr {$wf - 0.04}]
        rect metal1 [expr {$x - 0.7}] [expr {$wf + 0.32}] [expr {$x + 0.3}] [expr {$wf + 0.48}]
    } else {
        dev sg13_lv_pmos $name $wf $L $x $prow nf $ng topc 0 botc 1 conn_gates 1
        set x1 [expr {$x + 0.33}]
        set gy [expr {$prow + 0.15}]
        set sy [expr {$prow + 0.59}]
        rect metal1 [expr {$x - 0.7}] [expr {$prow + 0.07}] [expr {$x + 0.6}] [expr {$prow + 0.23}]
    }
    stub $g [expr {$x - 0.45}] $gy
    for {set k 0} {$k <= $ng} {incr k} {
        set sx [expr {$x1 + $k * $pitch}]
        set net [expr {$k % 2 ? $s : $d}]
        if {$net eq "VSS"} {
            rect metal1 $sx -0.8 [expr {$sx + 0.26}] 0.5
        } elseif {$net eq "VDD"} {
            rect metal1 $sx [expr {$prow + $wf}] [expr {$sx + 0.26}] $rail
        } else {
            stub $net [expr {$sx + 0.13}] $sy
        }
    }
    return [expr {$x + $ng * $pitch + 0.3 + ($type eq "pmos" ? 0.62 : 0) + 1.4}]
}

# Resistor: a vertical bar (rppd or rsil) right of the rows, each end down to its track in Metal2
proc res {type name l x y a b} {
    dev $type $name 0.5 $l $x $y guard 0 bar 0
    rect metal2 [expr {$x + 0.07}] [expr {$y + $l + 0.485}] [expr {$x + 1.2}] [expr {$y + $l + 0.855}]
    stub $a [expr {$x + 1.05}] [expr {$y + $l + 0.67}] 0
    stub $b [expr {$x + 0.25}] [expr {$y + 0.19}] 0
}
# Capacitor: a cmim above the PMOS row; each plate reaches its track by a Metal4 line (top plate over a TopMetal1
# tab and TopVia1 to a Metal5 island, bottom plate over a Metal5 tab)
# Drop a Metal4 line from a Metal5 point (x, y) to the net's track
proc drop4 {net x y} {
    global track span drops
    set t $track($net)
    foreach other $drops {
        lassign $other onet ox olo ohi
        if {$onet ne $net && abs($ox - $x) < 0.5099 && $olo < $y + 0.5099 && $ohi > $t - 0.5099} {
            error "Metal4 drop of $net at x $x hits the drop of $onet at x $ox"
        }
    }
    lappend drops [list $net $x $t $y]
    via via4 $x $y
    rect metal4 [expr {$x - 0.15}] [expr {$t - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via3 $x $t
    if {[info exists span($net)]} {
        lassign $span($net) a b
        set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else { set span($net) [list $x $x] }
}
# (lane moves both drops 0.6 um outwards, so that the drops of stacked capacitors pass each other)
proc cap {name w x y top bottom {lane 0}} {
    set o [expr {0.6 * $lane}]
    dev cap_cmim $name $w $w $x $y dummy 0
    rect metal5 [expr {$x - 2.0 - $o}] [expr {$y + 1.0}] $x [expr {$y + 2.0}]
    drop4 $bottom [expr {$x - 1.5 - $o}] [expr {$y + 1.5}]
    set e [expr {$x + $w + 0.4}]
    rect metal6 [expr {$e - 1.0}] [expr {$y + 1.0}] [expr {$e + 4.0 + $o}] [expr {$y + 3.0}]
    rect metal5 [expr {$e + 1.8 + $o}] [expr {$y + 1.0}] [expr {$e + 4.0 + $o}] [expr {$y + 3.0}]
    rect via5 [expr {$e + 2.3 + $o}] [expr {$y + 1.35}] [expr {$e + 3.6 + $o}] [expr {$y + 2.65}]
    drop4 $top [expr {$e + 2.4 + $o}] [expr {$y + 2.0}]
}
# Close a cell's rows: rails with their tie rows, the well, the VSS and VDD tracks tied to their rails left of the
# rows, and every track drawn over its stubs
proc close_rows {nend rowend width} {
    global nets track span prow rail
    rect metal1 -1.5 -1.4 $width -0.8
    stub VSS -1.0 -1.1
    rect metal1 -1.5 $rail [expr {$nend - 0.3}] [expr {$rail + 0.6}]
    stub VDD -1.0 [expr {$rail + 0.3}]
    rect ptap 0.2 -1.35 [expr {$width - 0.2}] -0.85
    rect ptapc 0.3 -1.25 [expr {$width - 0.3}] -0.95
    rect nwell [expr {$nend - 0.5}] [expr {$prow - 0.1}] [expr {$rowend + 0.3}] [expr {$rail + 0.9}]
    rect metal1 [expr {$nend - 0.3}] $rail $rowend [expr {$rail + 0.6}]
    rect ntap [expr {$nend - 0.1}] [expr {$rail + 0.05}] [expr {$rowend - 0.2}] [expr {$rail + 0.55}]
    rect ntapc $nend [expr {$rail + 0.15}] [expr {$rowend - 0.3}] [expr {$rail + 0.45}]
    foreach net $nets {
        if {![info exists span($net)]} { error "no stub on $net" }
        lassign $span($net) a b
        # a track of one stub still needs the Metal3 minimum area (M3.d)
        set b [expr {max($b, $a + 0.6)}]
        rect metal3 [expr {$a - 0.15}] [expr {$track($net) - 0.15}] [expr {$b + 0.15}] [expr {$track($net) + 0.15}]
    }
}

# Label the named tracks at their left ends, and the rails
proc channel_pins {names nend} {
    global track span rail
    foreach net $names {
        lassign $span($net) a b
        pin $net metal3 [expr {$a - 0.15}] [expr {$track($net) - 0.15}] [expr {$a + 0.15}] [expr {$track($net) + 0.15}]
    }
    pin VSS metal1 -1.5 -1.4 -1.0 -0.8
    pin VDD metal1 -1.5 $rail -1.0 [expr {$rail + 0.6}]
}

# Stretch a shield track (VSS) over the spans of the tracks that it parts
proc shield {net others} {
    global span
    lassign $span($net) a b
    foreach other $others {
        lassign $span($other) c d
        set a [expr {min($a, $c)}]
        set b [expr {max($b, $d)}]
    }
    set span($net) [list $a $b]
}

# Keep a finished cell's tracks, spans, rail and width for the core (cell(NAME,...))
proc keep {name width} {
    global track span rail cell
    foreach net [array names track] { set cell($name,track,$net) $track($net) }
    foreach net [array names span] { set cell($name,span,$net) $span($net) }
    set cell($name,rail) $rail
    set cell($name,width) $width
}

# Guard ring of substrate ties (p+ with contacts under a Metal1 ring), outer corners in um
proc ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect ptap $a $b $c $d
        rect metal1 $a $b $c $d
        rect ptapc [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
}

# Amplifier
# The input pair is split into single fingers in ABBA order with a dummy at each end, so that both halves share one
# centroid. The core draws a guard ring round the cell.
load moidc_opamp -force
channel {INP INN OUT IB EN TAIL MIRROR FIRST SRCN DRP ENB ZERO Z1 Z2 VSS VDD} 16
set x 1.0
foreach m {
    {M3 nmos 8 3 1 MIRROR MIRROR VSS} {M4 nmos 8 3 1 FIRST MIRROR VSS} {M5 nmos 16 1 4 OUT FIRST SRCN}
    {MSN nmos 8 0.13 2 SRCN EN VSS} {MPK nmos 2 0.13 1 DRP ENB VSS} {MPARK nmos 0.5 0.13 1 FIRST ENB MIRROR} {MIN nmos 0.5 0.13 1 ENB EN VSS}} {
    set x [mos {*}[lrange $m 0 4] $x {*}[lrange $m 5 end]]
}
set nend $x
foreach m {{MB pmos 16 2 1 IB IB VDD} {MT pmos 32 2 2 TAIL IB VDD}} {
    set x [mos {*}[lrange $m 0 4] $x {*}[lrange $m 5 end]]
}
set x [mos MDL pmos 10 2 1 $x VDD VDD VDD]
foreach {i side} {0 A 1 B 2 B 3 A 4 A 5 B 6 B 7 A 8 A 9 B 10 B 11 A 12 A 13 B 14 B 15 A} {
    if {$side eq "A"} { set x [mos M1_$i pmos 10 2 1 $x MIRROR INN TAIL] } \
    else { set x [mos M2_$i pmos 10 2 1 $x FIRST INP TAIL] }
}
set x [mos MDR pmos 10 2 1 $x VDD VDD VDD]
foreach m {{M6 pmos 96 2 6 DRP IB VDD} {MSP pmos 16 0.13 4 OUT ENB DRP} {MIP pmos 1 0.13 1 ENB EN VDD}} {
    set x [mos {*}[lrange $m 0 4] $x {*}[lrange $m 5 end]]
}
set rowend $x
# the nulling resistor: three bars in series, joined through their tracks
set rx [expr {$rowend + 1.5}]
foreach {name a b} {RZ1 ZERO Z1 RZ2 Z1 Z2 RZ3 Z2 OUT} {
    res rsil $name 100 $rx 15.0 $a $b
    set rx [expr {$rx + 2.5}]
}
set cell(opamp,top) [expr {15.0 + 100 + 0.9}]
set width $rx
cap CC 23 [expr {$nend + 1.0}] [expr {$rail + 3.7}] FIRST ZERO
close_rows $nend $rowend $width
channel_pins {INP INN OUT IB EN} $nend
keep opamp $width
save moidc_opamp.mag

# Sense network
# The two sense strings stand as bars in ABBA order, and so do the two level-shift strings, each group between dummy
# bars tied to VSS, all inside a guard ring; the zero resistors of Cf and Cg stand beside them as a matched pair.
# Cf and Cg are 16 units each in a checkerboard of four rows, so that both share one centroid, inside a ring of
# dummy units tied to VSS. Their top plates hang on CFX and CGX, behind the zero resistors, so that the array's
# drops and long tracks stay off SN- and SN+.
load moidc_rcnet -force
# (a VSS track parts the clock-carrying sense ends from SN- and SN+; VC runs beside CFX, Cf's own top plate)
channel {SENSEP SENSEN VSS SNM SNP VC CFX CGX EN VREF P1 P2 P3 PMID P5 P6 P7 N1 N2 N3 NMID N5 N6 N7
    LM1 LM2 LM3 LP1 LP2 LP3 ENB END ENR VDD} 8
set x 1.0
foreach m {
    {MTN nmos 8 0.13 2 VC ENB VREF} {MSS nmos 8 0.13 2 SNM ENB SNP}
    {MIN nmos 0.5 0.13 1 ENB ENR VSS} {MIN2 nmos 0.5 0.13 1 END ENB VSS}} {
    set x [mos {*}[lrange $m 0 4] $x {*}[lrange $m 5 end]]
}
set nend $x
foreach m {{MTP pmos 16 0.13 2 VC END VREF} {MIP pmos 1 0.13 1 ENB ENR VDD} {MIP2 pmos 1 0.13 1 END ENB VDD}} {
    set x [mos {*}[lrange $m 0 4] $x {*}[lrange $m 5 end]]
}
set rowend $x

# resistor bars: a dummy, the sense strings in ABBA, a dummy, the level-shift strings in ABBA, a dummy, the zero
# resistors, a short dummy; each bar is {top-end bottom-end length}
set sense {SENSEP P1 P2 P3 PMID P5 P6 P7 SNM}
set senseN {SENSEN N1 N2 N3 NMID N5 N6 N7 SNP}
set shiftM {SNM LM1 LM2 LM3 VSS}
set shiftP {SNP LP1 LP2 LP3 VSS}
set bars {{VSS VSS 184.4}}
foreach {k side} {0 A 0 B 1 B 1 A 2 A 2 B 3 B 3 A 4 A 4 B 5 B 5 A 6 A 6 B 7 B 7 A} {
    set chain [expr {$side eq "A" ? $sense : $senseN}]
    lappend bars [list [lindex $chain $k] [lindex $chain [expr {$k + 1}]] 184.4]
}
lappend bars {VSS VSS 184.4}
foreach {k side} {0 A 0 B 1 B 1 A 2 A 2 B 3 B 3 A} {
    set chain [expr {$side eq "A" ? $shiftM : $shiftP}]
    lappend bars [list [lindex $chain $k] [lindex $chain [expr {$k + 1}]] 184.4]
}
lappend bars {VSS VSS 184.4}
# (SN- and SN+ take the zero resistors' bottom ends, so that the long Metal2 beside each bar is CFX's and CGX's)
lappend bars {CFX SNM 43 RZF} {CGX SNP 43 RZG} {VSS VSS 43}
set rx [expr {$rowend + 4.5}]
set rx0 $rx
set n 0
foreach bar $bars {
    lassign $bar a b l name
    if {$name eq ""} { set name RS$n }
    res rsil $name $l $rx $prow $a $b
    set rx [expr {$rx + 2.5}]
    incr n
}
res rppd RDLY 167 $rx $prow EN ENR
set rx [expr {$rx + 2.5}]
# a guard ring round all the bars, tied to the VSS track between the first two bars
ring [expr {$rowend + 2.6}] [expr {$prow - 1.8}] $rx [expr {$prow + 184.4 + 2.0}]
stub VSS [expr {$rx0 + 1.8}] [expr {$prow - 1.5}]

# Cp and the enable delay's capacitor beside the rows, then the Cf and Cg array with its dummy ring
set cy [expr {$rail + 3.7}]
cap CPP 14.6 [expr {$nend + 3.0}] $cy PMID VSS
cap CPN 14.6 [expr {$nend + 3.0}] [expr {$cy + 22.0}] NMID VSS 1
cap CDLY 5.8 [expr {$nend + 3.0}] [expr {$cy + 44.0}] ENR VSS 2
# (the pitch keeps 13.2 um between columns for the drops' lanes and 4.2 um between rows, whatever the unit)
set cu 14.5
set cpx [expr {$cu + 13.2}]
set cpy [expr {$cu + 4.2}]
set ax [expr {$rx + 6.0}]
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 10} {incr c} {
        set ux [expr {$ax + $c * $cpx}]
        set uy [expr {$cy + $r * $cpy}]
        if {$r == 0 || $r == 5 || $c == 0 || $c == 9} {
            cap CD$r$c $cu $ux $uy VSS VSS $r
        } elseif {($r + $c) % 2} {
            cap CF$r$c $cu $ux $uy CFX VC $r
        } else {
            cap CG$r$c $cu $ux $uy CGX VSS $r
        }
    }
}
set width [expr {$ax + 10 * $cpx}]

shield VSS {SENSEP SENSEN SNM}
close_rows $nend $rowend $width
channel_pins {SENSEP SENSEN SNM SNP VC EN VREF END} $nend
keep rcnet $width
save moidc_rcnet.mag

# Converter
load moidc_vtoi -force
# (a VSS track parts VC and VREF from the mirror gates, which carry the chains' kickback)
channel {VC VREF VSS VGC VGF ICTL P GA DN SA SB DA DB PA PB VDD} 5
set x 1.0
foreach m {
    {MLB nmos 1.6 1 1 P DN VSS} {MLS nmos 1.6 1 1 GA DN VSS} {MSD nmos 4 1 1 DN DN VSS}
    {MNA nmos 4 1 1 DA DA VSS} {MNB nmos 4 1 1 DB DB VSS} {MNA2 nmos 8 1 2 PA DA VSS} {MNB2 nmos 8 1 2 PB DB VSS}
    {MFA nmos 0.84 0.5 1 VGF VGF VSS} {MFB nmos 0.84 0.5 1 VGC VGC VSS}} {
    set x [mos {*}[lrange $m 0 4] $x {*}[lrange $m 5 end]]
}
set nend $x
foreach m {
    {MLBP pmos 8 1 2 VREF ICTL VDD} {MLSP pmos 8 1 2 VC ICTL VDD} {MSP pmos 20 1 4 DN ICTL VDD}
    {MPD pmos 20 1 4 ICTL ICTL VDD} {MTA pmos 20 1 4 SA ICTL VDD} {MTB pmos 20 1 4 SB ICTL VDD}
    {MA pmos 20 0.5 4 DA GA SA} {MB pmos 20 0.5 4 DB P SB}
    {MPA pmos 8 0.5 2 PA PA VDD} {MPB pmos 8 0.5 2 PB PB VDD} {MPA2 pmos 16 0.5 4 VGF PA VDD} {MPB2 pmos 16 0.5 4 VGC PB VDD}} {
    set x [mos {*}[lrange $m 0 4] $x {*}[lrange $m 5 end]]
}
set width $x
set rowend $x

# resistors
set rx [expr {$width + 1.5}]
foreach r {{RT 31.4 VDD VREF} {RB 34.6 VREF VSS} {RLB 41.7 VREF P} {RLS 41.7 VC GA} {RD 40 SA SB}} {
    lassign $r name l a b
    res rppd $name $l $rx 15.0 $a $b
    set rx [expr {$rx + 2.5}]
}
set width $rx

# capacitors
cap CDA 10 33.0 25.0 VGF VSS
cap CDB 10 57.0 25.0 VGC VSS
foreach {cx cy} {81.0 25.0 114.0 25.0 81.0 57.0 114.0 57.0} {
    cap CREF$cx$cy 25.8 $cx $cy VREF VSS
}

shield VSS {VC VREF VGC}
close_rows $nend $rowend $width

channel_pins {VC VREF VGC VGF ICTL} $nend
keep vtoi $width
save moidc_vtoi.mag

# Core
# The converter sits at the origin and the chains to its right, at x = xc. The complement chain is the true chain
# flipped about the shared VSS rail (y = -2.3 um), so every device keeps its orientation and both rows are wired
# alike. Each row's near bus feeds its odd stages: VGC in the true chain, VGF in the complement, so the buses cross
# over in Metal4 at the chains' left end, where they meet the converter's tracks.
set convend $width
set xc [expr {ceil($convend) + 10.0}]
load moidc_core -force
box 0 0 0 0
getcell moidc_vtoi child 0 0 parent 0 0
identify XCTL
getcell moidc_pwchain child 0 0 parent ${xc}um 0
identify XCHP
getcell moidc_pwchain v child 0 -2.3um parent ${xc}um -2.3um
identify XCHN

# Mirror a y of the true chain into the complement chain
proc flip {y} { return [expr {-4.6 - $y}] }

# cross the buses over and take each up to the converter's track
foreach {net dx ytrue ycomp} [list VGC -1.5 $busa [flip $busb] VGF -2.5 $busb [flip $busa]] {
    set x [expr {$xc + $dx}]
    rect metal3 [expr {$x - 0.3}] [expr {$ytrue - 0.2}] [expr {$xc - 0.5}] [expr {$ytrue + 0.2}]
    rect metal3 [expr {$x - 0.3}] [expr {$ycomp - 0.2}] [expr {$xc - 0.5}] [expr {$ycomp + 0.2}]
    rect metal4 [expr {$x - 0.15}] [expr {$ycomp - 0.2}] [expr {$x + 0.15}] [expr {$track($net) + 0.15}]
    via via3 $x $ytrue
    via via3 $x $ycomp
    rect metal3 [expr {[lindex $span($net) 1] - 0.15}] [expr {$track($net) - 0.15}] [expr {$x + 0.15}] [expr {$track($net) + 0.15}]
    via via3 $x $track($net)
}

# tie both chains' VDD rails at their right end, and up to the converter's VDD rail
set vx [expr {$xc + 7 * $pitch}]
set vdd_y $rail
rect metal1 [expr {$vx - 0.5}] 10.8 [expr {$vx + 1.0}] 11.4
rect metal1 [expr {$vx - 0.5}] [flip 11.4] [expr {$vx + 1.0}] [flip 10.8]
rect metal1 [expr {$vx + 0.4}] [flip 11.4] [expr {$vx + 1.0}] [expr {$vdd_y + 0.6}]
rect metal1 [expr {$rowend - 0.5}] $vdd_y [expr {$vx + 1.0}] [expr {$vdd_y + 0.6}]

# join the VSS rails
rect metal1 [expr {$convend - 0.5}] -2.6 $xc -0.8

# ports on the core
set out_x [expr {$xc + 6 * $pitch}]
foreach {name layer x1 y1 x2 y2} [list \
    CKP_IN metal1 [expr {$xc + 1.36}] 3.5 [expr {$xc + 1.62}] 3.8 \
    CKN_IN metal1 [expr {$xc + 1.36}] [flip 3.8] [expr {$xc + 1.62}] [flip 3.5] \
    CKP_S metal1 [expr {$out_x + 0.02}] 4.0 [expr {$out_x + 0.28}] 4.3 \
    CKN_S metal1 [expr {$out_x + 0.02}] [flip 4.3] [expr {$out_x + 0.28}] [flip 4.0] \
    VDD metal1 -1.5 $vdd_y -1.0 [expr {$vdd_y + 0.6}] \
    VSS metal1 -1.5 -1.4 -1.0 -0.8] {
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer $x1 $y1 $x2 $y2
}
foreach net {VC VREF ICTL} {
    set x [lindex $span($net) 0]
    rect metal3 [expr {$x - 0.15}] [expr {$track($net) - 0.15}] [expr {$x + 0.15}] [expr {$track($net) + 0.15}]
    pin $net metal3 [expr {$x - 0.15}] [expr {$track($net) - 0.15}] [expr {$x + 0.15}] [expr {$track($net) + 0.15}]
}

# Amplifier right of the chains, inside a guard ring; a VSS wall in Metal4 between them
set ox [expr {$xc + 36.0}]
box 0 0 0 0
getcell moidc_opamp child 0 0 parent ${ox}um 0
identify XAMP
set ow $cell(opamp,width)
set otop $cell(opamp,top)
set orail $cell(opamp,rail)
ring [expr {$ox - 3.1}] -3.2 [expr {$ox + $ow + 1.6}] [expr {$otop + 1.6}]
# the ring joins the amplifier's VSS rail at both ends
rect metal1 [expr {$ox - 2.5}] -1.4 [expr {$ox - 1.5}] -0.8
rect metal1 [expr {$ox + $ow}] -1.4 [expr {$ox + $ow + 1.0}] -0.8
# VSS from the chains' shared rail to the ring in Metal2, over the chains' VDD tie
rect metal2 [expr {$xc + 19.9}] -2.8 [expr {$ox - 2.65}] -1.8
foreach x [list [expr {$xc + 20.2}] [expr {$xc + 20.7}]] { via via1 $x -2.3 }
foreach y {-2.55 -2.0} { via via1 [expr {$ox - 2.8}] $y }
set wall [expr {$ox - 7.5}]
rect metal4 [expr {$wall - 0.5}] -17.0 [expr {$wall + 0.5}] 14.0
via via2 $wall -2.3
via via3 $wall -2.3
rect metal3 [expr {$wall - 0.3}] -2.6 [expr {$wall + 0.3}] -2.0
# VDD from the chains' tie up to the amplifier's rail in Metal2
rect metal1 [expr {$vx + 0.4}] $vdd_y [expr {$vx + 1.0}] [expr {$orail + 0.6}]
rect metal2 [expr {$vx + 0.4}] [expr {$orail - 0.45}] [expr {$ox + 0.3}] [expr {$orail + 0.6}]
foreach y [list [expr {$orail + 0.3}] [expr {$orail - 0.25}]] { via via1 [expr {$vx + 0.7}] $y }
foreach x [list [expr {$ox - 0.45}] [expr {$ox + 0.1}]] { via via1 $x [expr {$orail + 0.3}] }

# Sense network above both, its bottom clear of a channel of four tracks (VC, SN-, SN+, END) between them
set ry 123.5
box 0 0 0 0
getcell moidc_rcnet child 0 0 parent 0 ${ry}um
identify XNET
set rrail $cell(rcnet,rail)
set chan [dict create VC 118.6 SNM 119.3 SNP 120.0 END 121.4]

# A cell's track taken out of its left end in Metal3 to a Metal4 column at x, which runs to y
proc column_to {name net cx cy x y} {
    global cell
    set t [expr {$cy + $cell($name,track,$net)}]
    set a [expr {$cx + [lindex $cell($name,span,$net) 0]}]
    rect metal3 [expr {$x - 0.15}] [expr {$t - 0.15}] [expr {$a + 0.15}] [expr {$t + 0.15}]
    via via3 $x $t
    rect metal4 [expr {$x - 0.15}] [expr {min($t, $y) - 0.15}] [expr {$x + 0.15}] [expr {max($t, $y) + 0.15}]
    via via3 $x $y
}
# A channel track in Metal3 between two columns
proc chan_track {y x1 x2} {
    rect metal3 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

# amplifier columns just left of its ring: IN+ is SN+, IN- is SN-, OUT is VC, and its enable is the sense
# network's delayed enable END
foreach {net x to} [list INP [expr {$ox - 4.2}] SNP INN [expr {$ox - 4.9}] SNM OUT [expr {$ox - 5.6}] VC \
        EN [expr {$ox - 6.3}] END] {
    column_to opamp $net $ox 0 $x [dict get $chan $to]
    set ocol($to) $x
}
# the left columns: VC and VREF from the converter to the sense network, SN-, SN+ and END from the channel
column_to vtoi VC 0 0 -3.0 [expr {$ry + $cell(rcnet,track,VC)}]
column_to rcnet VC 0 $ry -3.0 [dict get $chan VC]
column_to vtoi VREF 0 0 -3.7 [expr {$ry + $cell(rcnet,track,VREF)}]
column_to rcnet VREF 0 $ry -3.7 [expr {$ry + $cell(rcnet,track,VREF)}]
foreach {net x} {SNM -4.4 SNP -5.1 END -6.5} {
    column_to rcnet $net 0 $ry $x [dict get $chan $net]
    chan_track [dict get $chan $net] $x $ocol($net)
}
# EN only enters the sense network: its track out to the port
set t [expr {$ry + $cell(rcnet,track,EN)}]
rect metal3 -5.95 [expr {$t - 0.15}] [expr {[lindex $cell(rcnet,span,EN) 0] + 0.15}] [expr {$t + 0.15}]
chan_track [dict get $chan VC] -3.0 $ocol(VC)

# the amplifier's bias input out to its port
set t $cell(opamp,track,IB)
rect metal3 [expr {$ox - 3.75}] [expr {$t - 0.15}] [expr {$ox + [lindex $cell(opamp,span,IB) 0] + 0.15}] [expr {$t + 0.15}]

# supplies of the sense network down the left side: VSS in Metal2, VDD in Metal1
set vrail $cell(vtoi,rail)
rect metal1 -8.3 -1.4 -1.5 -0.8
rect metal1 -8.3 [expr {$ry - 1.4}] -1.5 [expr {$ry - 0.8}]
rect metal2 -8.15 -1.25 -7.85 [expr {$ry - 0.95}]
via via1 -8.0 -1.1
via via1 -8.0 [expr {$ry - 1.1}]
rect metal1 -10.3 $vrail -1.5 [expr {$vrail + 0.6}]
rect metal1 -10.3 [expr {$ry + $rrail}] -1.5 [expr {$ry + $rrail + 0.6}]
rect metal1 -10.3 $vrail -9.7 [expr {$ry + $rrail + 0.6}]

# ports of the integrator
foreach {name cname net cx cy} [list SENSEP rcnet SENSEP 0 $ry SENSEN rcnet SENSEN 0 $ry] {
    set x [expr {$cx + [lindex $cell($cname,span,$net) 0]}]
    set y [expr {$cy + $cell($cname,track,$net)}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    pin $name metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
foreach {name x} {SNM -4.4 SNP -5.1 EN -5.8} {
    set y [expr {$ry + $cell(rcnet,track,$name)}]
    pin $name metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
pin IAMP metal3 [expr {$ox - 3.75}] [expr {$t - 0.15}] [expr {$ox - 3.45}] [expr {$t + 0.15}]

# Write the core, and only the core: Magic leaves out the resistors' EXTBlock (and rppd's pSD) when it writes a
# cell for the second time in a session
select top cell
gds write moidc_core.gds
quit -noprompt
