# osavia_sw and osavia_drv: switch pair, select buffer and driver, drawn by proc swdrv

# switch pair, select buffer and driver, the driver centred over the pair
proc swdrv {x0 y0} {
    set sw [switchpair $x0 $y0]
    dict with sw {}
    set sb [selbuf $x0 $yN $yP]
    set xc [expr {($xL + $xR) / 2.0}]
    set dr [driver $xc $yP [list $xL [expr {$yP + 4.6}]]]
    return [dict create sw $sw sb $sb dr $dr]
}

# switch pair: units ABBABAAB (A = STEM gate, B = REF gate), dummies at both ends
proc switchpair {x0 y0} {
    set order {A B B A B A A B}
    set pitch 9.4
    set yN [expr {$y0 + 5.2}]
    set yP [expr {$yN + 9.0}]
    set ptype sky130_fd_pr__pfet_01v8_hvt
    set ntype sky130_fd_pr__nfet_01v8
    set pargs {w 5 l 0.25 nf 14}
    set nargs {w 5 l 0.15 nf 2}
    set dpargs {w 5 l 0.25 nf 2}

    set pd [devsize $ptype {*}$pargs]
    set dd [devsize $ptype {*}$dpargs]
    set phw [lindex $pd 2]
    set dhw [lindex $dd 2]
    set gap 1.55
    set dumoff [expr {$phw + $gap + $dhw}]
    set xs0 [expr {$x0 + 0.5 + 2 * $dhw + $gap + $phw}]
    set xL [expr {$xs0 - $phw}]
    set xR [expr {$xs0 + 7 * $pitch + $phw}]

    # gate lines: PMOS above its row, NMOS below its row (inner, outer)
    set lineP(SELI) [list [expr {$yP + 3.25}] [expr {$yP + 3.65}]]
    set lineP(SELB) [list [expr {$yP + 3.95}] [expr {$yP + 4.35}]]
    set lineN(SELI) [list [expr {$yN - 3.65}] [expr {$yN - 3.25}]]
    set lineN(SELB) [list [expr {$yN - 4.35}] [expr {$yN - 3.95}]]
    set gateP(A) SELB; set gateP(B) SELI
    set gateN(A) SELI; set gateN(B) SELB

    # units
    for {set i 0} {$i < 8} {incr i} {
        set x [expr {$xs0 + $i * $pitch}]
        set kind [lindex $order $i]
        set p [dev $x $yP $ptype {*}$pargs]
        set n [dev $x $yN $ntype {*}$nargs]

        # gate straps and side link
        set lx1 [expr {[lindex [dict get $p diff] 2] + 0.15}]
        set lx2 [expr {$lx1 + 0.3}]
        set t [padstrap [dict get $p gt] $lx2 0.1]
        set b [padstrap [dict get $p gb] $lx2 -0.1]
        rect metal1 $lx1 [lindex $b 1] $lx2 [lindex $t 3]
        lassign $lineP($gateP($kind)) ly1 ly2
        rect metal1 $lx1 [lindex $t 1] $lx2 [expr {$ly2 - 0.02}]
        rect via1 $lx1 [expr {$ly2 - 0.33}] [expr {$lx1 + 0.26}] [expr {$ly2 - 0.07}]

        set nlx1 [expr {[lindex [dict get $n diff] 2] + 0.15}]
        set nlx2 [expr {$nlx1 + 0.3}]
        set t [padstrap [dict get $n gt] $nlx2 0.1]
        set b [padstrap [dict get $n gb] $nlx2 -0.1]
        rect metal1 $nlx1 [lindex $b 1] $nlx2 [lindex $t 3]
        lassign $lineN($gateN($kind)) ly1 ly2
        rect metal1 $nlx1 [expr {$ly1 + 0.02}] $nlx2 [lindex $b 3]
        rect via1 $nlx1 [expr {$ly1 + 0.07}] [expr {$nlx1 + 0.26}] [expr {$ly1 + 0.33}]

        # strips: PMOS drains (odd) up, sources (even) down; NMOS mirrored
        set k 0
        foreach r [dict get $p sd] {
            if {$k % 2} {
                sdvia $r [expr {$yP + 0.3}] [expr {$yP + 2.3}]
            } else {
                sdvia $r [expr {$yP - 2.3}] [expr {$yP - 0.3}]
            }
            incr k
        }
        set k 0
        foreach r [dict get $n sd] {
            if {$k % 2} {
                sdvia $r [expr {$yN - 2.3}] [expr {$yN - 0.3}]
            } else {
                sdvia $r [expr {$yN + 0.3}] [expr {$yN + 2.3}]
            }
            incr k
        }

        # column: PMOS sources and NMOS sources of one gate, STEM or REF
        set sx1 [expr {$x - $phw - 0.1}]
        set sx2 [expr {$x + $phw + 0.1}]
        rect metal2 $sx1 [expr {$yN + 0.2}] $sx2 [expr {$yP - 0.2}]
        if {$kind eq "A"} {
            rect via2 [expr {$sx1 + 0.2}] [expr {$yN + 4.7}] [expr {$sx2 - 0.2}] [expr {$yP - 0.5}]
        } else {
            rect via2 [expr {$sx1 + 0.2}] [expr {$yN + 0.3}] [expr {$sx2 - 0.2}] [expr {$yN + 4.1}]
        }
    }

    # dummies: every terminal on the body rail
    foreach x [list [expr {$xs0 - $dumoff}] [expr {$xs0 + 7 * $pitch + $dumoff}]] {
        set p [dev $x $yP $ptype {*}$dpargs]
        set n [dev $x $yN $ntype {*}$nargs]
        lassign [dict get $p diff] a b c d
        rect metal1 [expr {$a - 0.05}] [expr {$yP - 3.0}] [expr {$c + 0.05}] [expr {$yP + 4.9}]
        lassign [dict get $n diff] a b c d
        rect metal1 [expr {$a - 0.05}] [expr {$yN - 4.9}] [expr {$c + 0.05}] [expr {$yN + 3.0}]
    }
    set dL [expr {$xs0 - $dumoff - $dhw}]
    set dR [expr {$xs0 + 7 * $pitch + $dumoff + $dhw}]

    # drain buses (DRV) and their metal3 bands
    rect metal2 $xL [expr {$yP + 0.2}] $xR [expr {$yP + 2.4}]
    rect metal2 $xL [expr {$yN - 2.4}] $xR [expr {$yN - 0.2}]
    rect metal3 $xL [expr {$yP + 0.2}] $xR [expr {$yP + 4.6}]
    rect metal3 $xL [expr {$yN - 4.6}] $xR [expr {$yN - 0.2}]
    rect via2 [expr {$xL + 0.1}] [expr {$yP + 0.3}] [expr {$xR - 0.1}] [expr {$yP + 2.3}]
    rect via2 [expr {$xL + 0.1}] [expr {$yN - 2.3}] [expr {$xR - 0.1}] [expr {$yN - 0.3}]

    # STEM and REF bands
    rect metal3 $xL [expr {$yN + 4.6}] $xR [expr {$yP - 0.4}]
    rect metal3 $xL [expr {$yN + 0.2}] $xR [expr {$yN + 4.2}]

    # DRV plate over both drain bands
    rect metal4 $xL [expr {$yN - 4.6}] $xR [expr {$yP + 4.6}]
    rect via3 [expr {$xL + 0.1}] [expr {$yP + 0.3}] [expr {$xR - 0.1}] [expr {$yP + 4.5}]
    rect via3 [expr {$xL + 0.1}] [expr {$yN - 4.5}] [expr {$xR - 0.1}] [expr {$yN - 0.3}]

    # gate lines
    foreach s {SELI SELB} {
        lassign $lineP($s) a b
        rect metal2 $xL $a [expr {$xR + 0.6}] $b
        lassign $lineN($s) a b
        rect metal2 $xL $a $xR $b
    }

    # taps and wells
    taprow n [expr {$x0 - 8.8}] [expr {$yP + 4.6}] [expr {$dR + 0.2}]
    taprow p [expr {$x0 - 8.8}] [expr {$yN - 5.01}] [expr {$dR + 0.2}]
    rect nwell [expr {$x0 - 9.2}] [expr {$yP - 3.3}] [expr {$dR + 0.6}] [expr {$yP + 5.4}]

    return [dict create xL $xL xR $xR yN $yN yP $yP dL $dL dR $dR]
}

# driver: inverter 1 (XP1 sharing a strip with XP2, XN1), inverter 2 (XP2, XN2)
proc driver {xc yP plate} {
    set yDP [expr {$yP + 9.0}]
    set yDN [expr {$yDP + 7.5}]
    set pf sky130_fd_pr__pfet_01v8
    set nf sky130_fd_pr__nfet_01v8
    set p2 [dev $xc $yDP $pf w 5 l 0.15 nf 30]
    set sp2 [dict get $p2 sd]
    set x1c [expr {[cx [lindex $sp2 0]] - 0.48}]
    set p1 [dev $x1c $yDP $pf w 5 l 0.15 nf 2]
    set n2 [dev $xc $yDN $nf w 5 l 0.15 nf 8]
    set sn2 [dict get $n2 sd]
    set gx [cx [lindex [dict get $p1 gt] 0]]
    set n1 [dev $gx $yDN $nf w 4 l 0.15 nf 1 topc 0 botc 1]

    # strips: XP2 sources up, drains down; XN2 the same
    set k 0
    foreach r $sp2 {
        if {$k % 2} {sdvia $r [expr {$yDP - 2.3}] [expr {$yDP - 0.3}]} else {sdvia $r [expr {$yDP + 0.3}] [expr {$yDP + 2.3}]}
        incr k
    }
    set k 0
    foreach r $sn2 {
        if {$k % 2} {sdvia $r [expr {$yDN - 2.3}] [expr {$yDN - 0.3}]} else {sdvia $r [expr {$yDN + 0.3}] [expr {$yDN + 2.3}]}
        incr k
    }
    lassign [dict get $p1 sd] s0 d1
    sdvia $s0 [expr {$yDP + 0.3}] [expr {$yDP + 2.3}]
    sdvia $d1 [expr {$yDP - 2.3}] [expr {$yDP - 0.3}]

    # buses and bands
    set pl [expr {[cx $s0] - 0.18}]
    set pr [expr {[cx [lindex $sp2 end]] + 0.18}]
    set dl [expr {[cx [lindex $sp2 1]] - 0.18}]
    set dr [expr {[cx [lindex $sp2 end-1]] + 0.18}]
    rect metal2 $pl [expr {$yDP + 0.2}] $pr [expr {$yDP + 2.4}]
    rect metal2 $dl [expr {$yDP - 2.4}] $dr [expr {$yDP - 0.2}]
    rect metal3 $dl [expr {$yP + 4.4}] $dr [expr {$yDP - 0.2}]
    rect via2 [expr {$dl + 0.1}] [expr {$yDP - 2.3}] [expr {$dr - 0.1}] [expr {$yDP - 0.3}]
    rect via3 [expr {$dl + 0.1}] [expr {$yDP - 2.3}] [expr {$dr - 0.1}] [expr {$yDP - 0.3}]
    set nl [expr {[cx [lindex $sn2 0]] - 0.18}]
    set nr [expr {[cx [lindex $sn2 end]] + 0.18}]
    set ndl [expr {[cx [lindex $sn2 1]] - 0.18}]
    set ndr [expr {[cx [lindex $sn2 end-1]] + 0.18}]

    # XN2's buses run on past its right edge, so that their via arrays carry 25 mA
    set nr [expr {$nr + 4.0}]
    set ndr [expr {$ndr + 4.0}]
    rect metal2 $nl [expr {$yDN + 0.2}] $nr [expr {$yDN + 2.4}]
    rect metal2 $ndl [expr {$yDN - 2.4}] $ndr [expr {$yDN - 0.2}]
    rect metal3 $ndl [expr {$yDN - 2.4}] $ndr [expr {$yDN - 0.2}]
    rect via2 [expr {$ndl + 0.1}] [expr {$yDN - 2.3}] [expr {$ndr - 0.1}] [expr {$yDN - 0.3}]
    rect via3 [expr {$ndl + 0.1}] [expr {$yDN - 2.3}] [expr {$ndr - 0.1}] [expr {$yDN - 0.3}]
    rect metal4 [expr {min($dl, $ndl)}] [lindex $plate 1] [expr {max($dr, $ndr)}] [expr {$yDN - 0.2}]
    rect metal3 $pl [expr {$yDP + 0.2}] $pr [expr {$yDP + 4.0}]
    rect metal3 $nl [expr {$yDN + 0.2}] $nr [expr {$yDN + 4.2}]
    rect via2 [expr {$pl + 0.1}] [expr {$yDP + 0.3}] [expr {$pr - 0.1}] [expr {$yDP + 2.3}]
    rect via2 [expr {$nl + 0.1}] [expr {$yDN + 0.3}] [expr {$nr - 0.1}] [expr {$yDN + 2.3}]

    # gates of inverter 2 (MID): straps, links on the right, MID line between the rows
    set ymid [expr {$yDP + 3.75}]
    set lx [expr {[lindex [dict get $p2 diff] 2] + 0.15}]
    set t [padstrap [dict get $p2 gt] [expr {$lx + 0.3}] 0.1]
    set b [padstrap [dict get $p2 gb] [expr {$lx + 0.3}] -0.1]
    rect metal1 $lx [lindex $b 1] [expr {$lx + 0.3}] [expr {$ymid + 0.18}]
    v12 [expr {$lx + 0.15}] $ymid
    set nlx [expr {[lindex [dict get $n2 diff] 2] + 0.15}]
    set t [padstrap [dict get $n2 gt] [expr {$nlx + 0.3}] 0.1]
    set b [padstrap [dict get $n2 gb] [expr {$nlx + 0.3}] -0.1]
    rect metal1 $nlx [expr {$ymid - 0.18}] [expr {$nlx + 0.3}] [lindex $t 3]
    v12 [expr {$nlx + 0.15}] $ymid

    # MID from inverter 1: XP1 drain under the VDDI bus and up its left side, XN1 drain down
    set mx [expr {$x1c - 1.0}]
    rect metal2 [expr {$mx - 0.16}] [expr {$yDP - 2.4}] [expr {$x1c + 0.18}] [expr {$yDP - 0.2}]
    rect metal2 [expr {$mx - 0.16}] [expr {$yDP - 2.4}] [expr {$mx + 0.16}] [expr {$ymid + 0.15}]
    set mr [expr {$lx + 0.35}]
    rect metal2 [expr {$mx - 0.16}] [expr {$ymid - 0.15}] $mr [expr {$ymid + 0.15}]
    lassign [dict get $n1 sd] ns0 ns1
    rect metal1 [expr {[cx $ns0] - 0.115}] [lindex $ns0 1] [expr {[cx $ns0] + 0.115}] [expr {$yDN + 3.7}]
    set ox [expr {[cx $ns1] + 0.47}]
    set nj [expr {[lindex $ns1 1] - 0.06}]
    rect metal1 [expr {[cx $ns1] - 0.115}] $nj [expr {$ox + 0.13}] [expr {$nj + 0.26}]
    rect metal1 [expr {$ox - 0.13}] [expr {$ymid - 0.18}] [expr {$ox + 0.13}] [expr {$nj + 0.26}]
    v12 $ox $ymid

    # gate of inverter 1 (TRIG): XN1 pad down to XP1's top pad, XP1's two pads joined in li
    set gt0 [lindex [dict get $p1 gt] 0]
    set gb0 [lindex [dict get $p1 gb] 0]
    set ng [lindex [dict get $n1 gb] 0]
    rect metal1 [expr {$gx - 0.145}] [expr {[lindex $gt0 1] - 0.03}] [expr {$gx + 0.145}] [expr {[lindex $ng 3] + 0.03}]
    set lxl [expr {$x1c - 1.7}]
    rect locali $lxl [lindex $gt0 1] [lindex $gt0 2] [lindex $gt0 3]
    rect locali $lxl [lindex $gb0 1] [lindex $gb0 2] [lindex $gb0 3]
    rect locali $lxl [lindex $gb0 1] [expr {$lxl + 0.25}] [lindex $gt0 3]
    rect metal1 [expr {[cx $gb0] - 0.145}] [expr {[lindex $gb0 1] - 0.13}] [expr {[cx $gb0] + 0.145}] [expr {[lindex $gb0 3] + 0.03}]

    # well over the driver PMOS, tap row above the NMOS
    rect nwell [expr {$pl - 2.2}] [expr {$yP + 4.0}] [expr {$lx + 1.0}] [expr {$yDP + 3.4}]
    set tl [expr {$x1c - 2.0}]
    taprow p $tl [expr {$yDN + 3.5}] [expr {$nr + 0.3}]

    return [dict create trig [list $gx [expr {$yDN - 2.5}]] mid [list $mr $ymid] \
        vddi [list $pl [expr {$yDP + 0.2}] $pr [expr {$yDP + 2.4}]] \
        vss [list $nl [expr {$yDN + 0.2}] $nr [expr {$yDN + 2.4}]] yDP $yDP yDN $yDN ptap [expr {$yDN + 3.5}] tl $tl]
}

# select buffer: two inverters at the switch's left end, SEL -> SELB -> SELI
proc selbuf {x0 yN yP} {
    set pf sky130_fd_pr__pfet_01v8
    set ph sky130_fd_pr__pfet_01v8_hvt
    set nf sky130_fd_pr__nfet_01v8
    set xa [expr {$x0 - 1.4}]
    set xb [expr {$x0 - 0.6}]
    set a [inv [expr {$x0 - 7.0}] $yP $yN $ph {w 2 l 0.15} $nf {w 1 l 0.15} [expr {$yP + 4.7}] [expr {$yN - 4.7}]]
    set b [inv [expr {$x0 - 4.0}] $yP $yN $pf {w 2 l 0.15} $nf {w 1 l 0.15} [expr {$yP + 4.7}] [expr {$yN - 4.7}]]
    set ysel [expr {$yN + 6.5}]
    rect metal1 [expr {$x0 - 8.8}] [expr {$ysel - 0.15}] [expr {[dict get $a gx] + 0.1}] [expr {$ysel + 0.15}]
    set y1 [expr {$yN + 5.5}]
    rect metal1 [expr {[dict get $a ox] - 0.13}] [expr {$y1 - 0.15}] [expr {[dict get $b gx] + 0.1}] [expr {$y1 + 0.15}]
    set y2 [expr {$yN + 4.5}]
    v12 [dict get $a ox] $y2
    rect metal2 [dict get $a ox] [expr {$y2 - 0.18}] [expr {$xa + 0.2}] [expr {$y2 + 0.18}]
    set y3 [expr {$yN + 3.5}]
    rect metal1 [dict get $b ox] [expr {$y3 - 0.15}] $xb [expr {$y3 + 0.15}]
    v12 $xb $y3
    rect metal2 [expr {$xa - 0.2}] [expr {$yN - 4.35}] [expr {$xa + 0.2}] [expr {$yP + 4.35}]
    rect metal2 [expr {$xb - 0.2}] [expr {$yN - 3.65}] [expr {$xb + 0.2}] [expr {$yP + 3.65}]
    foreach {y1 y2} [list [expr {$yP + 3.95}] [expr {$yP + 4.35}] [expr {$yN - 4.35}] [expr {$yN - 3.95}]] {
        rect metal2 [expr {$xa - 0.2}] $y1 [expr {$x0 + 4.0}] $y2
    }
    foreach {y1 y2} [list [expr {$yP + 3.25}] [expr {$yP + 3.65}] [expr {$yN - 3.65}] [expr {$yN - 3.25}]] {
        rect metal2 [expr {$xb - 0.2}] $y1 [expr {$x0 + 4.0}] $y2
    }
    return [dict create sel [list [expr {$x0 - 8.8}] $ysel]]
}
