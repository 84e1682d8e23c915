# osavia_afe: the analog top drawn flat from the kit's device generators
# Run from build/: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../layout/osavia_afe.tcl

# fingers of each of the trigger's M2..M6 (M1: twice as many strings of two)
set fingers 2
# label of the trigger's core node, so that the extraction names it as the schematic's xtrig/N
set core_label xtrig_n
set here [file dirname [file normalize [info script]]]
set top osavia_afe_h

# grid and boxes (um)
proc on_grid {v} {format %.3f [expr {round($v / 0.005) * 0.005}]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# device geometry from the generator's saved cell
proc read_geometry {file} {
    set geom [dict create sd {} gt {} gb {} diff {}]
    set f [open $file]
    set sect ""
    set dx1 1e9; set dy1 1e9; set dx2 -1e9; set dy2 -1e9
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> sect]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} continue
        set r [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        switch -- $sect {
            ndiffc - pdiffc { dict lappend geom sd $r }
            polycont {
                if {$b > 0} {dict lappend geom gt $r} else {dict lappend geom gb $r}
            }
            ndiff - pdiff {
                set dx1 [expr {min($dx1, $a * 0.005)}]; set dy1 [expr {min($dy1, $b * 0.005)}]
                set dx2 [expr {max($dx2, $c * 0.005)}]; set dy2 [expr {max($dy2, $d * 0.005)}]
            }
        }
    }
    close $f
    dict set geom diff [list $dx1 $dy1 $dx2 $dy2]
    foreach key {sd gt gb} {dict set geom $key [lsort -real -index 0 [dict get $geom $key]]}
    return $geom
}

proc device_cell {type params} {
    global device_cells top
    set key "$type $params"
    if {![info exists device_cells($key)]} {
        set cell [magic::gencell_makecell sky130::$type {*}$params guard 0]
        load $cell
        save $cell
        set device_cells($key) [list $cell [read_geometry $cell.mag]]
        load $top
    }
    return $device_cells($key)
}

proc shift {rects dx dy} {
    lmap r $rects {lassign $r a b c d; list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]}
}

# place a device centred at x y; return its strips, gate pads and diffusion in parent um
proc device {x y type args} {
    lassign [device_cell $type $args] cell geom
    box values 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    set out [dict create]
    foreach key {sd gt gb} {dict set out $key [shift [dict get $geom $key] $x $y]}
    dict set out diff [lindex [shift [list [dict get $geom diff]] $x $y] 0]
    return $out
}

# size of a device before placing it
proc device_size {type args} {
    lassign [device_cell $type $args] cell geom
    return [dict get $geom diff]
}

proc centre_x {r} {expr {([lindex $r 0] + [lindex $r 2]) / 2.0}}
proc centre_y {r} {expr {([lindex $r 1] + [lindex $r 3]) / 2.0}}

# via1 on a source/drain strip between y1 and y2, strip widened for the via
proc strip_via {r y1 y2} {
    set x [centre_x $r]
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.04}] [expr {$x + 0.13}] [expr {$y2 + 0.04}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# metal1 strap over a row of gate pads, grown outward by ext (sign gives the side)
proc gate_strap {pads x2 ext} {
    set x1 [expr {[lindex $pads 0 0] - 0.06}]
    set y1 [expr {[lindex $pads 0 1] - 0.03}]
    set y2 [expr {[lindex $pads 0 3] + 0.03}]
    if {$ext > 0} {set y2 [expr {$y2 + $ext}]} else {set y1 [expr {$y1 + $ext}]}
    if {$x2 eq ""} {set x2 [expr {[lindex $pads end 2] + 0.06}]}
    rect metal1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# tap box: diffusion, contacts, local interconnect and metal1
proc tap_box {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {set d nsd; set c nsc} else {set d psd; set c psc}
    rect $d $x1 $y1 $x2 $y2
    rect $c [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali $x1 $y1 $x2 $y2
    rect viali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 $x1 $y1 $x2 $y2
}

# tap box without metal1, where another net's metal1 crosses a ring: diffusion, contacts, local
# interconnect
proc tap_bare {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {set d nsd; set c nsc} else {set d psd; set c psc}
    rect $d $x1 $y1 $x2 $y2
    rect $c [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali $x1 $y1 $x2 $y2
}

# guard ring of taps 0.41 um wide, outer edges x1 y1 x2 y2; the sides named in bare (bottom, top, left,
# right) carry no metal1
proc guard_ring {kind x1 y1 x2 y2 {bare {}}} {
    set sides [dict create \
        bottom [list $x1 $y1 $x2 [expr {$y1 + 0.41}]] \
        top [list $x1 [expr {$y2 - 0.41}] $x2 $y2] \
        left [list $x1 $y1 [expr {$x1 + 0.41}] $y2] \
        right [list [expr {$x2 - 0.41}] $y1 $x2 $y2]]
    dict for {side r} $sides {
        if {$side in $bare} {tap_bare $kind {*}$r} else {tap_box $kind {*}$r}
    }
}

# tap row, 0.41 um high
proc tap_row {kind x1 y1 x2} {
    tap_box $kind $x1 $y1 $x2 [expr {$y1 + 0.41}]
}

# tap column, 0.41 um wide, for the latch-up distance beside tall fingers
proc tap_column {kind x1 y1 y2} {
    tap_box $kind $x1 $y1 [expr {$x1 + 0.41}] $y2
}

# inverter of two single fingers, PMOS above NMOS, gate pads facing each other;
# sources run out to the rails at yp2 (above) and yn2 (below); returns gate and output x
proc inverter {x yp yn ptype pargs ntype nargs yp2 yn2} {
    set p [device $x $yp $ptype {*}$pargs nf 1 topc 0 botc 1]
    set n [device $x $yn $ntype {*}$nargs nf 1 topc 1 botc 0]
    set pg [lindex [dict get $p gb] 0]
    set ng [lindex [dict get $n gt] 0]
    set gx [centre_x $pg]
    rect metal1 [expr {$gx - 0.145}] [expr {[lindex $ng 1] - 0.03}] [expr {$gx + 0.145}] [expr {[lindex $pg 3] + 0.03}]
    lassign [dict get $p sd] ps0 ps1
    lassign [dict get $n sd] ns0 ns1
    rect metal1 [expr {[centre_x $ps0] - 0.115}] [expr {[lindex $ps0 1] - 0.06}] [expr {[centre_x $ps0] + 0.115}] $yp2
    rect metal1 [expr {[centre_x $ns0] - 0.115}] $yn2 [expr {[centre_x $ns0] + 0.115}] [expr {[lindex $ns0 3] + 0.06}]
    set ox [expr {max([centre_x $ps1], [centre_x $ns1]) + 0.47}]
    set pj [expr {[lindex $ps1 1] - 0.06}]
    set nj [expr {[lindex $ns1 3] + 0.06}]
    rect metal1 [expr {[centre_x $ps1] - 0.115}] $pj [expr {$ox + 0.13}] [expr {$pj + 0.26}]
    rect metal1 [expr {[centre_x $ns1] - 0.115}] [expr {$nj - 0.26}] [expr {$ox + 0.13}] $nj
    rect metal1 [expr {$ox - 0.13}] [expr {$nj - 0.26}] [expr {$ox + 0.13}] [expr {$pj + 0.26}]
    return [dict create gx $gx ox $ox ylo $nj yhi $pj]
}

# metal1 to metal2 landing, centred
proc via12 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}


# metal3 to metal4 landing, centred
proc via34 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal1 to metal3 at a point
proc stack_to_metal3 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# label a port or an inner net on metal
proc pin {name layer x1 y1 x2 y2 {idx 0} {use ""}} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
    if {$idx > 0} {
        port make $idx
        if {$use ne ""} {port use $use}
    }
}

# metal1 up to metal4 at a point
proc stack_to_metal4 {x y} {
    stack_to_metal3 $x $y
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc draw_afe {fingers} {
    # width: STEM and REF leave the pair by equal lengths to the left and right edges
    set W 98.5
    set vss {0.5 5.0}
    set vddi [list [expr {$W - 5.5}] [expr {$W - 0.5}]]
    set nf sky130_fd_pr__nfet_01v8
    set ph sky130_fd_pr__pfet_01v8_hvt

    # decoupling: two rows of four two-finger MOS capacitors on VDDI, with body tap columns between
    # them (an 80 um strip needs a tap within 15 um beside it); gates strapped at both ends (the
    # fingers' poly is 8 squares long), strips and taps on a VSS band in metal2
    set cargs {w 80 l 10 nf 2 topc 1 botc 1}
    set chw [lindex [device_size $nf {*}$cargs] 2]
    set cpitch [expr {2 * $chw + 1.21}]
    set y 1.2
    for {set r 0} {$r < 2} {incr r} {
        set yc [expr {$y + 40.6}]
        set gt {}; set gb {}; set strips {}
        for {set i 0} {$i < 4} {incr i} {
            set c [device [expr {$W / 2.0 + ($i - 1.5) * $cpitch}] $yc $nf {*}$cargs]
            lappend gt {*}[dict get $c gt]
            lappend gb {*}[dict get $c gb]
            lappend strips {*}[dict get $c sd]
        }
        for {set i 0} {$i < 5} {incr i} {
            set x [expr {$W / 2.0 + ($i - 2) * $cpitch - 0.205}]
            tap_column p $x [expr {$yc - 39.8}] [expr {$yc + 39.8}]
            lappend strips [list $x 0 [expr {$x + 0.41}] 0]
        }
        foreach s $strips {strip_via $s [expr {$yc - 30.0}] [expr {$yc + 30.0}]}
        rect metal2 1.0 [expr {$yc - 30.1}] [expr {$W / 2.0 + 2 * $cpitch + 0.3}] [expr {$yc + 30.1}]
        rect metal3 1.0 [expr {$yc - 30.1}] 4.5 [expr {$yc + 30.1}]
        rect via2 1.2 [expr {$yc - 30.0}] 4.3 [expr {$yc + 30.0}]
        rect via3 1.2 [expr {$yc - 30.0}] 4.3 [expr {$yc + 30.0}]
        set t [gate_strap [lsort -real -index 0 $gt] [expr {$W - 2.5}] 0.2]
        stack_to_metal4 [expr {$W - 3.0}] [centre_y $t]
        set t [gate_strap [lsort -real -index 0 $gb] [expr {$W - 2.5}] -0.2]
        stack_to_metal4 [expr {$W - 3.0}] [centre_y $t]
        set y [expr {$yc + 40.6 + 1.0}]
    }
    set ytop $y

    # switch pair, select buffer, driver
    set sd [switch_driver [expr {$W / 2.0}] $ytop]
    set sw [dict get $sd sw]
    dict with sw {}
    set sb [dict get $sd sb]
    set dr [dict get $sd dr]
    set yDN [dict get $dr yDN]
    rect metal1 2.7 [expr {$yNb - 2.51}] [expr {$x0 - 8.8}] [expr {$yNb - 2.1}]
    stack_to_metal4 3.0 [expr {$yNb - 2.305}]
    stack_to_metal4 [expr {$W - 3.0}] [expr {$yPt + 2.305}]
    rect metal1 [expr {$dR + 0.2}] [expr {$yPt + 2.1}] [expr {$W - 2.7}] [expr {$yPt + 2.51}]

    # STEM and REF out to the edges
    rect metal3 0 [lindex $stem 0] $xL [lindex $stem 1]
    rect metal3 $xR [lindex $ref 0] $W [lindex $ref 1]

    # driver supplies to the trunks
    lassign [dict get $dr vddi] a b c d
    rect metal3 $a $b [expr {$W - 0.5}] [expr {$b + 4.0}]
    rect via3 [expr {[lindex $vddi 0] + 0.1}] [expr {$b + 0.1}] [expr {[lindex $vddi 1] - 0.1}] [expr {$b + 3.9}]
    lassign [dict get $dr vss] a b c d
    rect metal3 0.5 $b $c [expr {$b + 4.0}]
    rect via3 [expr {[lindex $vss 0] + 0.1}] [expr {$b + 0.1}] [expr {[lindex $vss 1] - 0.1}] [expr {$b + 3.9}]
    set tp [dict get $dr ptap]
    rect metal1 2.7 $tp [dict get $dr tl] [expr {$tp + 0.41}]
    stack_to_metal4 3.0 [expr {$tp + 0.205}]

    # trigger above the driver
    set x0t 2.5
    set y0t [expr {$tp + 0.41 + 1.2 + 1.38}]
    set tr [trigger $x0t $y0t $fingers]
    set xt [dict get $tr xend]
    set yv [dict get $tr vddi]
    set ys [dict get $tr vss]
    tap_row n $xt [expr {$yv - 0.21}] [expr {$W - 2.7}]
    rect nwell [expr {$xt - 0.5}] [expr {$yv - 0.6}] [expr {$W - 2.3}] [expr {$yv + 0.6}]
    stack_to_metal4 [expr {$W - 3.0}] $yv
    tap_row p $xt [expr {$ys - 0.2}] [expr {$W - 2.7}]
    stack_to_metal4 3.0 $ys

    # TRIG down to the driver's input, in metal4 beside the DRV plate
    lassign [dict get $tr out] xo yo1 yo2
    lassign [dict get $dr trig] gx gy
    stack_to_metal3 $gx $gy
    set gx4 [expr {$gx - 1.0}]
    rect metal3 [expr {$gx4 - 0.25}] [expr {$gy - 0.25}] [expr {$gx + 0.25}] [expr {$gy + 0.25}]
    via34 $gx4 $gy
    rect metal4 [expr {$gx4 - 0.25}] [expr {$gy - 0.25}] [expr {$gx4 + 0.25}] [expr {$yo1 + 0.5}]
    rect metal4 [expr {min($gx4, $xo) - 0.25}] [expr {$yo1 + 0.0}] [expr {max($gx4, $xo) + 0.25}] [expr {$yo1 + 0.5}]
    via34 $xo [expr {$yo1 + 0.25}]

    # header band: VDD well with the header (20 fingers of 25 um) and the two small PMOS; ENB
    # runs under the header
    set yn [expr {[dict get $tr ytop] + 2.2}]
    set yI [expr {$yn + 6.2}]
    set yenb [expr {$yn + 3.6}]
    set hargs {w 25 l 0.5 nf 20 topc 1 botc 0}
    lassign [device_size $ph {*}$hargs] a b c d
    set hx [expr {9.0 + 0.18 - $a}]
    set yH [expr {$yn + 4.2 - $b}]
    set hb [expr {$yH + $b}]
    set ht [expr {$yH + $d}]
    set yt [expr {$ht + 1.5}]
    set h [device $hx $yH $ph {*}$hargs]
    set hs [dict get $h sd]
    set index 0
    foreach r $hs {
        if {$index % 2} {strip_via $r [expr {$hb + 0.2}] [expr {$yH - 0.3}]} else {strip_via $r [expr {$yH + 0.3}] [expr {$ht - 0.2}]}
        incr index
    }
    set hl [expr {[centre_x [lindex $hs 0]] - 0.18}]
    set hr [expr {[centre_x [lindex $hs end]] + 0.18}]
    set enbx [expr {$hr + 1.5}]

    # well tap columns on both sides of the 25 um fingers, on the VDD bus
    lassign [dict get $h diff] a b c d
    foreach x [list [expr {$a - 0.68}] [expr {$c + 0.27}]] {
        tap_column n $x $hb $ht
        strip_via [list $x 0 [expr {$x + 0.41}] 0] [expr {$yH + 0.3}] [expr {$ht - 0.2}]
    }
    rect metal2 [expr {$a - 0.78}] [expr {$yH + 0.2}] [expr {$c + 0.78}] [expr {$ht - 0.1}]
    rect metal2 $hl [expr {$hb + 0.1}] $hr [expr {$yH - 0.2}]
    rect metal3 $hl [expr {$yH + 0.2}] $hr [expr {$ht - 0.1}]
    rect metal3 $hl [expr {$hb + 0.1}] $hr [expr {$yH - 0.2}]
    rect metal3 $hl [expr {$hb + 0.1}] [expr {$W - 0.5}] [expr {$hb + 4.1}]
    rect via2 [expr {$hl + 0.1}] [expr {$yH + 0.3}] [expr {$hr - 0.1}] [expr {$ht - 0.2}]
    rect via2 [expr {$hl + 0.1}] [expr {$hb + 0.2}] [expr {$hr - 0.1}] [expr {$yH - 0.3}]
    rect via3 [expr {$hl + 0.1}] [expr {$yH + 0.3}] [expr {$hr - 0.1}] [expr {$ht - 0.2}]
    rect via3 [expr {[lindex $vddi 0] + 0.1}] [expr {$hb + 0.2}] [expr {[lindex $vddi 1] - 0.1}] [expr {$hb + 4.0}]
    set t [gate_strap [dict get $h gt] [expr {$enbx + 0.2}] 0.1]
    via12 $enbx [centre_y $t]
    rect metal2 [expr {$enbx - 0.18}] [expr {$yenb - 0.15}] [expr {$enbx + 0.18}] [centre_y $t]
    rect metal4 $hl [expr {$yH + 0.2}] $hr [expr {$yt + 0.5}]
    foreach x [list [expr {$hl + 1.0}] [expr {$hr - 1.0}]] {stack_to_metal4 $x [expr {$yt + 0.205}]}

    # EN inverter and OSC buffer on VDD
    set en [inverter [expr {$enbx + 3.0}] $yI $yn $ph {w 1 l 1} $nf {w 0.42 l 6} [expr {$yt + 0.2}] $ys]
    set bf [inverter [expr {$enbx + 12.0}] $yI $yn $ph {w 2 l 0.15} $nf {w 1 l 0.15} [expr {$yt + 0.2}] $ys]
    set eo [dict get $en ox]
    via12 $eo $yenb
    rect metal2 2.0 [expr {$yenb - 0.15}] $eo [expr {$yenb + 0.15}]
    tap_row n [expr {$enbx + 1.0}] [expr {$yI + 1.6}] [expr {[dict get $bf ox] + 1.0}]
    tap_row n [expr {$hl - 0.5}] $yt [expr {[dict get $bf ox] + 1.0}]
    rect nwell [expr {$hl - 1.0}] [expr {$yn + 2.0}] [expr {[dict get $bf ox] + 1.5}] [expr {$yt + 0.8}]

    # CT discharge switch, CT to the trigger input
    set ds [device 4.5 $yn $nf w 3 l 0.5 nf 2 topc 1 botc 0]
    lassign [dict get $ds sd] d0 d1 d2
    foreach s [list $d0 $d2] {
        rect metal1 [expr {[centre_x $s] - 0.115}] $ys [expr {[centre_x $s] + 0.115}] [lindex $s 3]
    }
    set t [gate_strap [dict get $ds gt] "" 0.2]
    rect metal1 [expr {[centre_x $d1] - 0.15}] [lindex $t 1] [expr {[centre_x $d1] + 0.15}] [expr {$yenb + 0.18}]
    via12 [centre_x $d1] $yenb
    strip_via $d1 [expr {[centre_y $d1] - 0.5}] [expr {[centre_y $d1] + 0.5}]
    lassign [dict get $tr in] xi yi
    set xct 1.6
    rect metal2 [expr {$xct - 0.2}] [expr {$yi - 0.2}] [expr {$xi + 0.4}] [expr {$yi + 0.2}]
    rect metal2 [expr {$xct - 0.2}] [expr {$yi - 0.2}] [expr {$xct + 0.2}] [expr {[centre_y $d1] + 0.55}]
    rect metal2 [expr {$xct - 0.2}] [expr {[centre_y $d1] - 0.55}] [expr {[centre_x $d1] + 0.18}] [expr {[centre_y $d1] + 0.55}]
    via12 [expr {$xi + 0.2}] $yi

    # guard ring around the discharge switch, whose drain is the CT pad: p taps on VSS, closed on the
    # trigger's VSS tap row; its top side in local interconnect only, under the gate's metal1
    lassign [dict get $ds diff] a b c d
    guard_ring p [expr {$a - 0.75}] [expr {$ys - 0.2}] [expr {$c + 0.75}] [expr {[lindex $t 3] + 0.61}] top

    # EN keeper beside the discharge switch: source down to the VSS tap row, gate up to ENB, drain over
    # to EN's gate line
    set kp [device 15.0 $yn $nf w 0.42 l 10 nf 1 topc 1 botc 0]
    lassign [dict get $kp sd] k0 k1
    rect metal1 [expr {[centre_x $k0] - 0.115}] $ys [expr {[centre_x $k0] + 0.115}] [expr {[lindex $k0 3] + 0.06}]
    set kg [lindex [dict get $kp gt] 0]
    set kgx [centre_x $kg]
    rect metal1 [expr {$kgx - 0.145}] [expr {[lindex $kg 1] - 0.03}] [expr {$kgx + 0.145}] [expr {$yenb + 0.18}]
    via12 $kgx $yenb
    set kox [expr {[centre_x $k1] + 0.47}]
    set kj [expr {[lindex $k1 3] + 0.06}]
    set yk [expr {$yn + 1.1}]
    rect metal1 [expr {[centre_x $k1] - 0.115}] [expr {$kj - 0.26}] [expr {$kox + 0.13}] $kj
    rect metal1 [expr {$kox - 0.13}] [expr {$kj - 0.26}] [expr {$kox + 0.13}] [expr {$yk + 0.15}]
    rect metal1 [expr {$kox - 0.13}] [expr {$yk - 0.15}] [expr {[dict get $en gx] + 0.145}] [expr {$yk + 0.15}]

    # MID up to the OSC buffer
    lassign [dict get $dr mid] mx my
    set xm [expr {[dict get $bf gx] - 2.0}]
    rect metal2 $mx [expr {$my - 0.15}] [expr {$xm + 0.16}] [expr {$my + 0.15}]
    set ym [expr {$yn + 3.0}]
    rect metal2 [expr {$xm - 0.16}] [expr {$my - 0.15}] [expr {$xm + 0.16}] [expr {$ym + 0.15}]
    rect metal2 [expr {$xm - 0.16}] [expr {$ym - 0.15}] [dict get $bf gx] [expr {$ym + 0.15}]
    via12 [dict get $bf gx] $ym

    # trunks
    set yend [expr {$yt + 0.5}]
    rect metal4 [lindex $vss 0] 0.5 [lindex $vss 1] $yend
    rect metal4 [lindex $vddi 0] 0.5 [lindex $vddi 1] [expr {$yH - 0.2}]

    # ports, in the schematic's order, and probed inner nets
    set pins {}
    lappend pins [list VDD metal4 $hl [expr {$yt - 0.5}] $hr [expr {$yt + 0.5}] 1 power]
    lappend pins [list VSS metal4 [lindex $vss 0] 0.5 [lindex $vss 1] 5.0 2 ground]
    set ex [dict get $en gx]
    lappend pins [list EN metal1 [expr {$ex - 0.145}] [expr {$yn + 2.5}] [expr {$ex + 0.145}] [expr {$yn + 3.0}] 3 signal]
    lassign [dict get $sb sel] sx sy
    lappend pins [list SEL metal1 $sx [expr {$sy - 0.15}] [expr {$sx + 0.5}] [expr {$sy + 0.15}] 4 signal]
    lappend pins [list CT metal2 [expr {$xct - 0.2}] $yi [expr {$xct + 0.2}] [expr {$yi + 1.0}] 5 signal]
    lappend pins [list STEM metal3 0 [lindex $stem 0] 1.0 [lindex $stem 1] 6 signal]
    lappend pins [list REF metal3 [expr {$W - 1.0}] [lindex $ref 0] $W [lindex $ref 1] 7 signal]
    set ox [dict get $bf ox]
    lappend pins [list OSC metal1 [expr {$ox - 0.13}] [expr {$yn + 2.5}] [expr {$ox + 0.13}] [expr {$yn + 3.0}] 8 signal]
    lappend pins [list DRV metal4 $xL [expr {$yNb - 2.1}] [expr {$xL + 2.0}] [expr {$yNb - 0.1}]]
    lappend pins [list VDDI metal4 [lindex $vddi 0] 0.5 [lindex $vddi 1] 5.0]
    lappend pins [list TRIG metal3 [expr {$xo - 0.2}] [expr {$yo1 + 0.3}] [expr {$xo + 0.2}] [expr {$yo1 + 0.7}]]
    lappend pins [list ENB metal2 [expr {$kgx + 1.0}] [expr {$yenb - 0.15}] [expr {$kgx + 1.4}] [expr {$yenb + 0.15}]]
    lassign [dict get $tr n] nx ny
    lappend pins [list $::core_label metal2 [expr {$nx - 0.16}] [expr {$ny - 0.16}] [expr {$nx + 0.16}] [expr {$ny + 0.16}]]
    return [list $W $yend $pins]
}

# draw, flatten, label, write
if {[catch {
    source [file join $here osavia_swdrv.tcl]
    source [file join $here osavia_trig.tcl]
    foreach f [list $top.mag osavia_afe.mag] {file delete -force $f}
    load $top
    lassign [draw_afe $fingers] width height pins
    flatten osavia_afe
    load osavia_afe
    cellname delete $top
    foreach p $pins {pin {*}$p}
    select top cell
    puts "osavia_afe: [on_grid $width] um x [on_grid $height] um"
    save osavia_afe
    gds write osavia_afe.gds
} err]} {
    puts stderr "osavia_afe.tcl: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
