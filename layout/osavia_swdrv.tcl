# osavia_sw and osavia_drv: switch pair, select buffer and driver, drawn by proc switch_driver

# switch pair, select buffer and driver, the pair and the driver centred on xc
proc switch_driver {xc y0} {
    set sw [switch_pair $xc $y0]
    dict with sw {}
    set sb [select_buffer $x0 $yN $yNb $yPt]
    set dr [driver $xc $yPt]
    return [dict create sw $sw sb $sb dr $dr]
}

# switch pair: units ABBABAAB (A = STEM gate, B = REF gate), one dummy finger at each end
proc switch_pair {xc y0} {
    set order {A B B A B A A B}
    set ptype sky130_fd_pr__pfet_01v8_hvt
    set ntype sky130_fd_pr__nfet_01v8

    # units of two PMOS fingers of 35 um and one NMOS finger of 10 um: 8 and 4 fingers a gate
    set wp 35.0
    set wn 10.0
    set pargs [list w $wp l 0.25 nf 2]
    set nargs [list w $wn l 0.15 nf 1]
    set dpargs [list w $wp l 0.25 nf 1]
    set hp [expr {$wp / 2.0}]
    set hn [expr {$wn / 2.0}]
    set yN [expr {$y0 + 2.7 + $hn}]
    set yP [expr {$yN + $hn + 4.0 + $hp}]
    set yNb [expr {$yN - $hn}]
    set yPt [expr {$yP + $hp}]

    set phw [lindex [device_size $ptype {*}$pargs] 2]
    set dhw [lindex [device_size $ptype {*}$dpargs] 2]
    set gap 1.55
    set pitch [expr {2 * $phw + $gap}]
    set dumoff [expr {$phw + $gap + $dhw}]
    set xs0 [expr {$xc - 3.5 * $pitch}]
    set xL [expr {$xs0 - $phw}]
    set xR [expr {$xs0 + 7 * $pitch + $phw}]
    # select buffer left of the guard rings
    set x0 [expr {$xs0 - $dumoff - $dhw - 2.5}]

    # gate lines: PMOS above its row, NMOS below its row (inner, outer)
    set lineP(SELI) [list [expr {$yPt + 0.75}] [expr {$yPt + 1.15}]]
    set lineP(SELB) [list [expr {$yPt + 1.45}] [expr {$yPt + 1.85}]]
    set lineN(SELI) [list [expr {$yNb - 1.15}] [expr {$yNb - 0.75}]]
    set lineN(SELB) [list [expr {$yNb - 1.85}] [expr {$yNb - 1.45}]]
    set gateP(A) SELB; set gateP(B) SELI
    set gateN(A) SELI; set gateN(B) SELB

    # STEM and REF bands between the rows
    set ref [list [expr {$yN + 0.2}] [expr {$yN + 4.2}]]
    set stem [list [expr {$yN + 4.6}] [expr {$yN + 8.6}]]

    # units
    for {set i 0} {$i < 8} {incr i} {
        set x [expr {$xs0 + $i * $pitch}]
        set kind [lindex $order $i]
        set p [device $x $yP $ptype {*}$pargs]
        set n [device $x $yN $ntype {*}$nargs]

        # gate straps and side link
        set lx1 [expr {[lindex [dict get $p diff] 2] + 0.15}]
        set lx2 [expr {$lx1 + 0.3}]
        set t [gate_strap [dict get $p gt] $lx2 0.1]
        set b [gate_strap [dict get $p gb] $lx2 -0.1]
        rect metal1 $lx1 [lindex $b 1] $lx2 [lindex $t 3]
        lassign $lineP($gateP($kind)) ly1 ly2
        rect metal1 $lx1 [lindex $t 1] $lx2 [expr {$ly2 - 0.02}]
        rect via1 $lx1 [expr {$ly2 - 0.33}] [expr {$lx1 + 0.26}] [expr {$ly2 - 0.07}]

        # well tap beside the unit, up to the tap row
        tap_column n [expr {$lx2 + 0.15}] [expr {$yP - $hp}] $yPt
        rect metal1 [expr {$lx2 + 0.15}] $yPt [expr {$lx2 + 0.56}] [expr {$yPt + 2.2}]

        set nlx1 [expr {[lindex [dict get $n diff] 2] + 0.15}]
        set nlx2 [expr {$nlx1 + 0.3}]
        set t [gate_strap [dict get $n gt] $nlx2 0.1]
        set b [gate_strap [dict get $n gb] $nlx2 -0.1]
        rect metal1 $nlx1 [lindex $b 1] $nlx2 [lindex $t 3]
        lassign $lineN($gateN($kind)) ly1 ly2
        rect metal1 $nlx1 [expr {$ly1 + 0.02}] $nlx2 [lindex $b 3]
        rect via1 $nlx1 [expr {$ly1 + 0.07}] [expr {$nlx1 + 0.26}] [expr {$ly1 + 0.33}]

        # strips: PMOS drains (odd) up, sources (even) down; NMOS mirrored
        set index 0
        foreach r [dict get $p sd] {
            if {$index % 2} {
                strip_via $r [expr {$yP + 0.3}] [expr {$yPt - 0.2}]
            } else {
                strip_via $r [expr {$yP - $hp + 0.2}] [expr {$yP - 0.3}]
            }
            incr index
        }
        set index 0
        foreach r [dict get $n sd] {
            if {$index % 2} {
                strip_via $r [expr {$yNb + 0.2}] [expr {$yN - 0.3}]
            } else {
                strip_via $r [expr {$yN + 0.3}] [expr {$yN + $hn - 0.2}]
            }
            incr index
        }

        # column: PMOS sources and NMOS sources of one gate, STEM or REF
        set sx1 [expr {$x - $phw - 0.1}]
        set sx2 [expr {$x + $phw + 0.1}]
        rect metal2 $sx1 [expr {$yN + 0.2}] $sx2 [expr {$yP - 0.2}]
        if {$kind eq "A"} {lassign $stem a b} else {lassign $ref a b}
        rect via2 [expr {$sx1 + 0.2}] [expr {$a + 0.1}] [expr {$sx2 - 0.2}] [expr {$b - 0.1}]
    }

    # dummies: every terminal on the body rail
    foreach x [list [expr {$xs0 - $dumoff}] [expr {$xs0 + 7 * $pitch + $dumoff}]] {
        set p [device $x $yP $ptype {*}$dpargs]
        set n [device $x $yN $ntype {*}$nargs]
        lassign [dict get $p diff] a b c d
        rect metal1 [expr {$a - 0.05}] [expr {$yP - $hp - 0.5}] [expr {$c + 0.05}] [expr {$yPt + 2.4}]
        lassign [dict get $n diff] a b c d
        rect metal1 [expr {$a - 0.05}] [expr {$yNb - 2.4}] [expr {$c + 0.05}] [expr {$yN + $hn + 0.5}]
    }
    set dL [expr {$xs0 - $dumoff - $dhw}]
    set dR [expr {$xs0 + 7 * $pitch + $dumoff + $dhw}]

    # drain buses (DRV) over the drain halves of the rows, and their metal3 bands
    rect metal2 $xL [expr {$yP + 0.2}] $xR [expr {$yPt - 0.1}]
    rect metal2 $xL [expr {$yNb + 0.1}] $xR [expr {$yN - 0.2}]
    rect metal3 $xL [expr {$yP + 0.2}] $xR [expr {$yPt + 2.1}]
    rect metal3 $xL [expr {$yNb - 2.1}] $xR [expr {$yN - 0.2}]
    rect via2 [expr {$xL + 0.1}] [expr {$yP + 0.3}] [expr {$xR - 0.1}] [expr {$yPt - 0.2}]
    rect via2 [expr {$xL + 0.1}] [expr {$yNb + 0.2}] [expr {$xR - 0.1}] [expr {$yN - 0.3}]

    # STEM and REF bands
    rect metal3 $xL [lindex $stem 0] $xR [lindex $stem 1]
    rect metal3 $xL [lindex $ref 0] $xR [lindex $ref 1]

    # DRV plate over both drain bands
    rect metal4 $xL [expr {$yNb - 2.1}] $xR [expr {$yPt + 2.1}]
    rect via3 [expr {$xL + 0.1}] [expr {$yP + 0.3}] [expr {$xR - 0.1}] [expr {$yPt + 2.0}]
    rect via3 [expr {$xL + 0.1}] [expr {$yNb - 2.0}] [expr {$xR - 0.1}] [expr {$yN - 0.3}]

    # gate lines
    foreach s {SELI SELB} {
        lassign $lineP($s) a b
        rect metal2 $xL $a [expr {$xR + 0.6}] $b
        lassign $lineN($s) a b
        rect metal2 $xL $a [expr {$xR + 0.6}] $b
    }

    # taps and wells
    tap_row n [expr {$x0 - 8.8}] [expr {$yPt + 2.1}] [expr {$dR + 0.75}]
    tap_row p [expr {$x0 - 8.8}] [expr {$yNb - 2.51}] [expr {$dR + 0.75}]
    rect nwell [expr {$x0 - 9.2}] [expr {$yP - $hp - 0.8}] [expr {$dR + 0.93}] [expr {$yPt + 2.9}]

    # guard rings, closed between the rows and beside the dummies: p taps on VSS around the NMOS row,
    # n taps on VDDI (the PMOS body) around the PMOS row
    set ytop [expr {$yN + $hn}]
    set rl [expr {$dL - 0.75}]
    set rr [expr {$dR + 0.75}]
    guard_ring p $rl [expr {$yNb - 2.51}] $rr [expr {$ytop + 1.1}]
    guard_ring n $rl [expr {$ytop + 1.43}] $rr [expr {$yPt + 2.51}]
    rect nwell [expr {$rl - 0.18}] [expr {$ytop + 1.25}] [expr {$rr + 0.18}] [expr {$yPt + 2.9}]

    return [dict create x0 $x0 xL $xL xR $xR yN $yN yP $yP yNb $yNb yPt $yPt dL $dL dR $dR stem $stem ref $ref]
}

# driver above the switch pair (whose PMOS row ends at ybase): inverter 1 (XP1, XN1) at the
# left, inverter 2 (XP2, XN2) centred on xc
proc driver {xc ybase} {
    set pf sky130_fd_pr__pfet_01v8
    set nf sky130_fd_pr__nfet_01v8

    # XP2 six fingers of 25 um, XN2 four of 10 um
    set hp2 12.5
    set hn2 5.0
    set yDP [expr {$ybase + 4.0 + $hp2}]
    set yDN [expr {$yDP + $hp2 + 2.5 + $hn2}]
    set p2 [device $xc $yDP $pf w [expr {2 * $hp2}] l 0.15 nf 6]
    set sp2 [dict get $p2 sd]
    set p1w [lindex [device_size $pf w 5 l 0.15 nf 2] 2]
    set x1c [expr {[lindex [dict get $p2 diff] 0] - 1.0 - $p1w}]
    set p1 [device $x1c $yDP $pf w 5 l 0.15 nf 2]
    set n2 [device $xc $yDN $nf w [expr {2 * $hn2}] l 0.15 nf 4]
    set sn2 [dict get $n2 sd]
    set gx [centre_x [lindex [dict get $p1 gt] 0]]
    set n1 [device $gx $yDN $nf w 4 l 0.15 nf 1 topc 0 botc 1]

    # strips: XP2 sources up, drains down; XN2 the same
    strip_vias_alternating $sp2 $yDP $hp2
    strip_vias_alternating $sn2 $yDN $hn2
    lassign [dict get $p1 sd] s0 d1 s2
    strip_via $s0 [expr {$yDP + 0.3}] [expr {$yDP + 2.3}]
    strip_via $s2 [expr {$yDP + 0.3}] [expr {$yDP + 2.3}]
    strip_via $d1 [expr {$yDP - 2.3}] [expr {$yDP - 0.3}]

    # buses and bands
    set pl [expr {[centre_x $s0] - 0.18}]
    set pr [expr {[centre_x [lindex $sp2 end]] + 0.18}]
    set dl [expr {[centre_x [lindex $sp2 1]] - 0.18}]
    set dr [expr {[centre_x [lindex $sp2 end-1]] + 0.18}]
    set yPt [expr {$yDP + $hp2}]
    set yPb [expr {$yDP - $hp2}]
    rect metal2 $pl [expr {$yDP + 0.2}] $pr [expr {$yPt - 0.1}]
    rect metal2 $dl [expr {$yPb + 0.1}] $dr [expr {$yDP - 0.2}]
    rect metal3 $dl [expr {$ybase + 1.9}] $dr [expr {$yDP - 0.2}]
    rect via2 [expr {$dl + 0.1}] [expr {$yPb + 0.2}] [expr {$dr - 0.1}] [expr {$yDP - 0.3}]
    rect via3 [expr {$dl + 0.1}] [expr {$yPb + 0.2}] [expr {$dr - 0.1}] [expr {$yDP - 0.3}]
    set nl [expr {[centre_x [lindex $sn2 0]] - 0.18}]
    set nr [expr {[centre_x [lindex $sn2 end]] + 0.18}]
    set ndl [expr {[centre_x [lindex $sn2 1]] - 0.18}]
    set ndr [expr {[centre_x [lindex $sn2 end-1]] + 0.18}]
    set yNt [expr {$yDN + $hn2}]
    set yNb [expr {$yDN - $hn2}]

    # XN2's buses run on past its right edge, so that their via arrays carry 25 mA
    set nr [expr {$nr + 4.0}]
    set ndr [expr {$ndr + 4.0}]
    rect metal2 $nl [expr {$yDN + 0.2}] $nr [expr {$yNt - 0.1}]
    rect metal2 $ndl [expr {$yNb + 0.1}] $ndr [expr {$yDN - 0.2}]
    rect metal3 $ndl [expr {$yNb + 0.1}] $ndr [expr {$yDN - 0.2}]
    rect via2 [expr {$ndl + 0.1}] [expr {$yNb + 0.2}] [expr {$ndr - 0.1}] [expr {$yDN - 0.3}]
    rect via3 [expr {$ndl + 0.1}] [expr {$yNb + 0.2}] [expr {$ndr - 0.1}] [expr {$yDN - 0.3}]
    rect metal4 [expr {min($dl, $ndl)}] [expr {$ybase + 2.1}] [expr {max($dr, $ndr)}] [expr {$yDN - 0.2}]
    rect metal3 $pl [expr {$yDP + 0.2}] $pr [expr {$yPt - 0.1}]
    rect metal3 $nl [expr {$yDN + 0.2}] $nr [expr {$yNt - 0.1}]
    rect via2 [expr {$pl + 0.1}] [expr {$yDP + 0.3}] [expr {$pr - 0.1}] [expr {$yPt - 0.2}]
    rect via2 [expr {$nl + 0.1}] [expr {$yDN + 0.3}] [expr {$nr - 0.1}] [expr {$yNt - 0.2}]

    # gates of inverter 2 (MID): straps, links on the right, MID line between the rows
    set ymid [expr {$yPt + 1.25}]
    set lx [expr {[lindex [dict get $p2 diff] 2] + 0.15}]
    set t [gate_strap [dict get $p2 gt] [expr {$lx + 0.3}] 0.1]
    set b [gate_strap [dict get $p2 gb] [expr {$lx + 0.3}] -0.1]
    rect metal1 $lx [lindex $b 1] [expr {$lx + 0.3}] [expr {$ymid + 0.18}]
    via12 [expr {$lx + 0.15}] $ymid
    set nlx [expr {[lindex [dict get $n2 diff] 2] + 0.15}]
    set t [gate_strap [dict get $n2 gt] [expr {$nlx + 0.3}] 0.1]
    set b [gate_strap [dict get $n2 gb] [expr {$nlx + 0.3}] -0.1]
    rect metal1 $nlx [expr {$ymid - 0.18}] [expr {$nlx + 0.3}] [lindex $t 3]
    via12 [expr {$nlx + 0.15}] $ymid

    # MID from inverter 1: XP1 drain under the VDDI bus and up its left side, XN1 drain down
    set mx [expr {$x1c - 1.2}]
    rect metal2 [expr {$mx - 0.16}] [expr {$yDP - 2.4}] [expr {$x1c + 0.18}] [expr {$yDP - 0.2}]
    rect metal2 [expr {$mx - 0.16}] [expr {$yDP - 2.4}] [expr {$mx + 0.16}] [expr {$ymid + 0.15}]
    set mr [expr {$lx + 0.35}]
    rect metal2 [expr {$mx - 0.16}] [expr {$ymid - 0.18}] $mr [expr {$ymid + 0.18}]
    lassign [dict get $n1 sd] ns0 ns1
    set ptap [expr {$yNt + 1.0}]
    rect metal1 [expr {[centre_x $ns0] - 0.115}] [lindex $ns0 1] [expr {[centre_x $ns0] + 0.115}] [expr {$ptap + 0.2}]
    set ox [expr {[centre_x $ns1] + 0.47}]
    set nj [expr {[lindex $ns1 1] - 0.06}]
    rect metal1 [expr {[centre_x $ns1] - 0.115}] $nj [expr {$ox + 0.13}] [expr {$nj + 0.26}]
    rect metal1 [expr {$ox - 0.13}] [expr {$ymid - 0.18}] [expr {$ox + 0.13}] [expr {$nj + 0.26}]
    via12 $ox $ymid

    # gate of inverter 1 (TRIG): XN1 pad down to XP1's top pad, XP1's two pads joined in li
    set gt0 [lindex [dict get $p1 gt] 0]
    set gb0 [lindex [dict get $p1 gb] 0]
    set ng [lindex [dict get $n1 gb] 0]
    rect metal1 [expr {$gx - 0.145}] [expr {[lindex $gt0 1] - 0.03}] [expr {$gx + 0.145}] [expr {[lindex $ng 3] + 0.03}]
    set lxl [expr {$x1c - 1.7}]
    rect locali $lxl [lindex $gt0 1] [lindex $gt0 2] [lindex $gt0 3]
    rect locali $lxl [lindex $gb0 1] [lindex $gb0 2] [lindex $gb0 3]
    rect locali $lxl [lindex $gb0 1] [expr {$lxl + 0.25}] [lindex $gt0 3]
    rect metal1 [expr {[centre_x $gb0] - 0.145}] [expr {[lindex $gb0 1] - 0.13}] [expr {[centre_x $gb0] + 0.145}] [expr {[lindex $gb0 3] + 0.03}]

    # well over the driver PMOS with a tap column right of XP2 (down to the switch's tap row), tap
    # row above the NMOS
    tap_column n [expr {$lx + 0.45}] $yPb $yPt
    rect metal1 [expr {$lx + 0.45}] [expr {$ybase + 2.1}] [expr {$lx + 0.86}] $yPb
    rect nwell [expr {$pl - 2.2}] [expr {$ybase + 1.5}] [expr {$lx + 1.4}] [expr {$yPt + 0.9}]
    set tl [expr {$x1c - 2.0}]
    tap_row p $tl $ptap [expr {$nr + 0.3}]

    return [dict create trig [list $gx [expr {$yDN - 2.5}]] mid [list $mr $ymid] \
        vddi [list $pl [expr {$yDP + 0.2}] $pr [expr {$yDP + 2.4}]] \
        vss [list $nl [expr {$yDN + 0.2}] $nr [expr {$yDN + 2.4}]] yDP $yDP yDN $yDN ptap $ptap tl $tl]
}

# select buffer: two inverters at the switch's left end, SEL -> SELB -> SELI; SEL runs in from
# the macro's left edge
proc select_buffer {x0 yN yNb yPt} {
    set pf sky130_fd_pr__pfet_01v8
    set ph sky130_fd_pr__pfet_01v8_hvt
    set nf sky130_fd_pr__nfet_01v8
    set xa [expr {$x0 - 1.4}]
    set xb [expr {$x0 - 0.6}]
    set yPi [expr {$yN + 10.0}]
    set yp2 [expr {$yPt + 2.2}]
    set yn2 [expr {$yNb - 2.2}]
    set a [inverter [expr {$x0 - 7.0}] $yPi $yN $ph {w 2 l 0.15} $nf {w 1 l 0.15} $yp2 $yn2]
    set b [inverter [expr {$x0 - 4.0}] $yPi $yN $pf {w 2 l 0.15} $nf {w 1 l 0.15} $yp2 $yn2]
    tap_row n [expr {$x0 - 8.2}] [expr {$yPi + 1.6}] [expr {$x0 - 2.6}]
    # SEL below the STEM band, outside the STEM port's box at the left edge
    set ysel [expr {$yN + 2.5}]
    rect metal1 0.2 [expr {$ysel - 0.15}] [expr {[dict get $a gx] + 0.1}] [expr {$ysel + 0.15}]
    set y1 [expr {$yN + 5.5}]
    rect metal1 [expr {[dict get $a ox] - 0.13}] [expr {$y1 - 0.15}] [expr {[dict get $b gx] + 0.1}] [expr {$y1 + 0.15}]
    set y2 [expr {$yN + 4.5}]
    via12 [dict get $a ox] $y2
    rect metal2 [dict get $a ox] [expr {$y2 - 0.18}] [expr {$xa + 0.2}] [expr {$y2 + 0.18}]
    set y3 [expr {$yN + 3.5}]
    rect metal1 [dict get $b ox] [expr {$y3 - 0.15}] $xb [expr {$y3 + 0.15}]
    via12 $xb $y3
    rect metal2 [expr {$xa - 0.2}] [expr {$yNb - 1.85}] [expr {$xa + 0.2}] [expr {$yPt + 1.85}]
    rect metal2 [expr {$xb - 0.2}] [expr {$yNb - 1.15}] [expr {$xb + 0.2}] [expr {$yPt + 1.15}]
    foreach {y1 y2} [list [expr {$yPt + 1.45}] [expr {$yPt + 1.85}] [expr {$yNb - 1.85}] [expr {$yNb - 1.45}]] {
        rect metal2 [expr {$xa - 0.2}] $y1 [expr {$x0 + 6.0}] $y2
    }
    foreach {y1 y2} [list [expr {$yPt + 0.75}] [expr {$yPt + 1.15}] [expr {$yNb - 1.15}] [expr {$yNb - 0.75}]] {
        rect metal2 [expr {$xb - 0.2}] $y1 [expr {$x0 + 6.0}] $y2
    }
    return [dict create sel [list 0.2 $ysel]]
}

# vias on alternating strips: sources (even) in the upper half, drains (odd) in the lower half
proc strip_vias_alternating {strips yc h} {
    set index 0
    foreach r $strips {
        if {$index % 2} {
            strip_via $r [expr {$yc - $h + 0.2}] [expr {$yc - 0.3}]
        } else {
            strip_via $r [expr {$yc + 0.3}] [expr {$yc + $h - 0.2}]
        }
        incr index
    }
}
