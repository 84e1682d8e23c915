# osavia_trig: Dokic trigger, M2..M6 as single fingers, M1 as twice as many strings of two, drawn by proc trigger

proc trigger {x0 y0 fingers} {
    # PMOS row below (pads up, strips down), NMOS row above (pads down, strips up)
    set yP [expr {$y0 + 4.6}]
    set yN [expr {$yP + 3.6}]
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set nsvt sky130_fd_pr__nfet_01v8
    set psvt sky130_fd_pr__pfet_01v8

    # columns: NMOS type, size, count, fingers, strip nets; PMOS the same; gate net.
    # M1 is drawn as two-finger devices whose middle strip is the inner node of a series string.
    set cols [list \
        [list $nlvt {w 0.42 l 1.2} [expr {2 * $fingers}] 2 {VSS - X}  $plvt {w 0.42 l 0.71} $fingers 1 {VDDI Y}  IN] \
        [list $nlvt {w 0.42 l 0.35} $fingers 1 {X N}       $plvt {w 0.42 l 0.35} $fingers 1 {Y N}     IN] \
        [list $nlvt {w 0.42 l 0.72} $fingers 1 {X VDDI}    $plvt {w 0.42 l 0.35} $fingers 1 {Y VSS}   N] \
        [list $nsvt {w 0.42 l 0.15} 1 1 {VSS P}      $psvt {w 0.84 l 0.15} 1 1 {VDDI P}   N] \
        [list $nsvt {w 1 l 0.15} 1 1 {VSS OUT}       $psvt {w 2.5 l 0.15} 1 1 {VDDI OUT}  P]]

    # line levels: NMOS lines above the row, PMOS lines below it (m2); rails in m1
    set lev [dict create N 1 P 2 X 3 Y 3 VDDI 4 VSS 4 OUT 5]
    set pitch 0.62
    set x [expr {$x0 + 0.6}]
    set spans [dict create]
    set straps {}
    set ci 0
    foreach c $cols {
        lassign $c nt na nk nnf nnets pt pa pk pnf pnets gate
        set xstart $x
        lassign [trigger_row $x $yN up $nt $na $nk $nnf $nnets $lev $pitch spans] xn ngate
        lassign [trigger_row $x $yP dn $pt $pa $pk $pnf $pnets $lev $pitch spans] xp pgate
        set x [expr {max($xn, $xp) + 0.35}]

        # gate straps facing the middle, joined across
        set nb [gate_strap $ngate "" 0.0]
        set pb [gate_strap $pgate "" 0.0]
        set j1 [expr {max([lindex $nb 0], [lindex $pb 0])}]
        rect metal1 $j1 [lindex $pb 1] [expr {$j1 + 0.29}] [lindex $nb 3]
        lappend straps [list $gate $j1 [lindex $pb 3] [lindex $nb 1] $xstart $x]
        incr ci
    }
    set xend $x

    # lines of the strips; N and P reach their verticals at the next column's edge
    set xn [expr {[lindex $straps 2 4] - 0.2}]
    set xp [expr {[lindex $straps 4 4] - 0.2}]
    foreach key [dict keys $spans] {
        lassign $key dir net
        lassign [dict get $spans $key] a b yl
        if {($dir eq "up" && $net eq "VSS") || ($dir eq "dn" && $net eq "VDDI")} continue
        set b2 $b
        if {$net in {VDDI VSS OUT}} {set b2 [expr {$xend + 3.5}]}
        if {$net eq "N"} {set b2 $xn}
        if {$net eq "P"} {set b2 $xp}
        rect metal2 [expr {$a - 0.2}] [expr {$yl - 0.16}] [expr {$b2 + 0.2}] [expr {$yl + 0.16}]
        dict set spans $key [list $a $b $yl]
    }

    # rails, taps and well
    set yvss [expr {$yN + 2.05 + 6 * $pitch}]
    set yvddi [expr {$yP - 2.05 - 6 * $pitch}]
    tap_row p $x0 [expr {$yvss - 0.2}] [expr {$xend + 4.5}]
    tap_row n $x0 [expr {$yvddi - 0.21}] [expr {$xend + 4.5}]
    rect nwell [expr {$x0 - 0.4}] [expr {$yvddi - 0.6}] [expr {$xend + 4.9}] [expr {$yP + 2.2}]

    # input: both input columns joined across the middle
    set ymid [expr {($yP + $yN) / 2.0}]
    set c1 [lindex $straps 0 1]
    set c2 [lindex $straps 1 1]
    rect metal1 $x0 [expr {$ymid - 0.15}] [expr {$c2 + 0.29}] [expr {$ymid + 0.15}]

    # core node N: both sides down to the middle, on to the feedback gates
    set ytop [lindex [dict get $spans "up N"] 2]
    set ybot [lindex [dict get $spans "dn N"] 2]
    rect metal2 [expr {$xn - 0.16}] [expr {$ybot - 0.16}] [expr {$xn + 0.16}] [expr {$ytop + 0.16}]
    set yn1 [expr {$ymid - 0.65}]
    set gN1 [lindex $straps 2 1]
    set gN2 [lindex $straps 3 1]
    rect metal2 [expr {$xn - 0.16}] [expr {$yn1 - 0.16}] [expr {$gN2 + 0.29}] [expr {$yn1 + 0.16}]
    foreach gx [list $gN1 $gN2] {
        rect via1 [expr {$gx + 0.015}] [expr {$yn1 - 0.13}] [expr {$gx + 0.275}] [expr {$yn1 + 0.13}]
    }

    # P: both sides to the middle, on to the output inverter's gates
    set ytop [lindex [dict get $spans "up P"] 2]
    set ybot [lindex [dict get $spans "dn P"] 2]
    rect metal2 [expr {$xp - 0.16}] [expr {$ybot - 0.16}] [expr {$xp + 0.16}] [expr {$ytop + 0.16}]
    set yp1 [expr {$ymid + 0.65}]
    set gP [lindex $straps 4 1]
    rect metal2 [expr {$xp - 0.16}] [expr {$yp1 - 0.16}] [expr {$gP + 0.29}] [expr {$yp1 + 0.16}]
    rect via1 [expr {$gP + 0.015}] [expr {$yp1 - 0.13}] [expr {$gP + 0.275}] [expr {$yp1 + 0.13}]

    # ends: output, supply lines to their rails
    set xo [expr {$xend + 0.6}]
    set yo1 [lindex [dict get $spans "dn OUT"] 2]
    set yo2 [lindex [dict get $spans "up OUT"] 2]
    rect metal3 [expr {$xo - 0.2}] [expr {$yo1 - 0.2}] [expr {$xo + 0.2}] [expr {$yo2 + 0.2}]
    foreach y [list $yo1 $yo2] {
        rect via2 [expr {$xo - 0.14}] [expr {$y - 0.14}] [expr {$xo + 0.14}] [expr {$y + 0.14}]
    }
    set xv [expr {$xend + 1.8}]
    set yv [lindex [dict get $spans "up VDDI"] 2]
    rect metal3 [expr {$xv - 0.2}] [expr {$yvddi - 0.25}] [expr {$xv + 0.2}] [expr {$yv + 0.2}]
    rect via2 [expr {$xv - 0.14}] [expr {$yv - 0.14}] [expr {$xv + 0.14}] [expr {$yv + 0.14}]
    stack_to_metal3 $xv $yvddi
    set xs [expr {$xend + 3.0}]
    set ys [lindex [dict get $spans "dn VSS"] 2]
    rect metal3 [expr {$xs - 0.2}] [expr {$ys - 0.2}] [expr {$xs + 0.2}] [expr {$yvss + 0.25}]
    rect via2 [expr {$xs - 0.14}] [expr {$ys - 0.14}] [expr {$xs + 0.14}] [expr {$ys + 0.14}]
    stack_to_metal3 $xs $yvss

    return [dict create in [list $x0 $ymid] out [list $xo $yo1 $yo2] n [list $xn $yn1] \
        vddi $yvddi vss $yvss xend [expr {$xend + 4.5}] ytop [expr {$yvss + 0.21}] ybot [expr {$yvddi - 0.21}]]
}


# a strip extended to its line level; rails (level 6) stay metal1
proc trigger_strip {s dir yl net lv spansvar} {
    upvar $spansvar spans
    set xc [centre_x $s]
    if {$dir eq "up"} {
        rect metal1 [expr {$xc - 0.13}] [lindex $s 1] [expr {$xc + 0.13}] [expr {$yl + 0.2}]
    } else {
        rect metal1 [expr {$xc - 0.13}] [expr {$yl - 0.2}] [expr {$xc + 0.13}] [lindex $s 3]
    }
    if {$lv < 6} {
        rect via1 [expr {$xc - 0.13}] [expr {$yl - 0.13}] [expr {$xc + 0.13}] [expr {$yl + 0.13}]
    }
    set key "$dir $net"
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] a b y
        dict set spans $key [list [expr {min($a, $xc)}] [expr {max($b, $xc)}] $yl]
    } else {
        dict set spans $key [list $xc $xc $yl]
    }
}

# one row of a column: count devices from x, strips run up (NMOS, rail VSS) or down (PMOS, rail
# VDDI) to their line levels; returns the row's end and its gate pads
proc trigger_row {x y dir type size count nf nets lev pitch spansvar} {
    upvar $spansvar spans
    if {$dir eq "up"} {
        set c {topc 0 botc 1}; set pads gb; set rail VSS; set sign 1
    } else {
        set c {topc 1 botc 0}; set pads gt; set rail VDDI; set sign -1
    }
    set w [lindex [device_size $type {*}$size nf $nf {*}$c] 2]
    set gate {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x + $w}]
        set d [device $x $y $type {*}$size nf $nf {*}$c]
        lappend gate {*}[dict get $d $pads]
        foreach s [dict get $d sd] net $nets {
            if {$net eq "-"} continue
            set lv [dict get $lev $net]
            if {$net eq $rail} {set lv 6}
            trigger_strip $s $dir [expr {$y + $sign * (2.05 + $lv * $pitch)}] $net $lv spans
        }
        set x [expr {$x + $w + 0.55}]
    }
    return [list $x $gate]
}
