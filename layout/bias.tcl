# ----------------------------------------------------------------------------
# bias.tcl   layout of the OTA bias mirrors
# ----------------------------------------------------------------------------

# ============================================================================
# Drawing helpers
# ============================================================================
proc bias_rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# straight wire along x or y, centred on the given line
proc bias_wire {layer x0 y0 x1 y1 {width 0.26}} {
    set half [expr {$width / 2.0}]
    if {$y0 == $y1} {
        bias_rect $layer $x0 [expr {$y0 - $half}] $x1 [expr {$y0 + $half}]
    } else {
        bias_rect $layer [expr {$x0 - $half}] $y0 [expr {$x0 + $half}] $y1
    }
}

# Via stack from metal $bottom to metal $top, one cut per level. Metals
# passed through get a wider pad to meet their minimum area.
proc bias_via {x y bottom top} {
    for {set level $bottom} {$level <= $top} {incr level} {
        set reach [expr {$level > $bottom && $level < $top ? 0.25 : 0.15}]
        bias_rect m$level [expr {$x - $reach}] [expr {$y - 0.15}] \
                          [expr {$x + $reach}] [expr {$y + 0.15}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        bias_rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] \
                            [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Place one MOS from the kit's generator, centred on x, with its diffusion
# from y up. The gate contact faces $gate (top or bottom). The generator
# draws the diffusion 0.095 um off its origin, away from the contact.
proc bias_mos {name type w l x y gate} {
    global bias_dev
    if {$gate eq "top"} {
        set contacts {topc 1 botc 0}
        set origin [expr {$y + $w / 2.0 + 0.095}]
        set gate0  [expr {$y + $w + 0.14}]
    } else {
        set contacts {topc 0 botc 1}
        set origin [expr {$y + $w / 2.0 - 0.095}]
        set gate0  [expr {$y - 0.30}]
    }
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$contacts
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent $x $origin
    identify $name
    select clear
    set reach [expr {$l / 2.0 + 0.19}]
    set bias_dev($name) [dict create \
        left   [expr {$x - $reach}] right [expr {$x + $reach}] \
        bottom [expr {$y + 0.07}]   top   [expr {$y + $w - 0.07}] \
        gate0  $gate0               gate1 [expr {$gate0 + 0.16}] \
        gatew  [expr {max($l / 2.0 - 0.02, 0.13)}] x $x]
}

proc bias_at {name key} {
    global bias_dev
    return [dict get $bias_dev($name) $key]
}

# substrate or well tie: contact row, implant ring and metal1
proc bias_tie {kind x0 y0 x1 y1} {
    if {$kind eq "p"} {set pair {psc psd}} else {set pair {nsc nsd}}
    bias_rect [lindex $pair 1] [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] \
                               [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    bias_rect [lindex $pair 0] $x0 $y0 $x1 $y1
}

proc bias_pin {name index layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# ============================================================================
# bias cell
# ============================================================================
proc draw_bias {} {
    global bias_dev
    array unset bias_dev
    cellname create bias
    load bias
    set width  33.0
    set height 23.0

    # --------------------------------------------------------------------
    # Rails and substrate ties
    # --------------------------------------------------------------------
    # lower vss
    bias_rect m1 0 0.0 $width 0.8
    bias_tie p 0.5 0.32 [expr {$width - 0.5}] 0.48
    # middle vss
    bias_rect m1 0 8.3 $width 9.1
    bias_tie p 0.5 8.62 [expr {$width - 0.5}] 8.78
    # side straps
    bias_rect m1 0 0 0.4 9.1
    bias_rect m1 [expr {$width - 0.4}] 0 $width 9.1
    # vdd and n-well tie
    bias_rect nwell 0 18.6 $width $height
    bias_rect m1 0 21.8 $width 22.6
    bias_tie n 0.5 22.12 [expr {$width - 0.5}] 22.28

    # --------------------------------------------------------------------
    # Output mirrors
    # --------------------------------------------------------------------
    # Units of ib1 (a, b) and ib2 (c, d) alternate ABAB BABA, so both
    # outputs share one centroid; a dummy closes each end of the lower row.
    set order {dummy 0 a 0 c 0 a 1 c 1 c 2 a 2 c 3 a 3 dummy 9}
    set column 0
    foreach {kind unit} $order {
        set x [expr {2.1 + 3.2 * $column}]
        if {$kind eq "dummy"} {
            set name xdummy$unit
        } else {
            set name xm$kind$unit
            set cascode xm[string map {a b c d} $kind]$unit
            bias_mos $cascode sg13_lv_nmos 2.5 0.5 [expr {$x - 0.75}] 5.0 top
            set units($column) [list $name $cascode $kind]
        }
        bias_mos $name sg13_lv_nmos 2.5 2 $x 1.5 top
        incr column
    }

    # dummies, every terminal on vss
    foreach name {xdummy0 xdummy9} {
        foreach strip {left right} {
            set x [bias_at $name $strip]
            bias_wire m1 $x 0.4 $x 1.6
        }
    }
    set x [bias_at xdummy0 left]
    bias_rect m1 [expr {$x - 0.13}] 3.8 [expr {$x + 0.52}] [bias_at xdummy0 gate1]
    set x [bias_at xdummy9 right]
    bias_rect m1 [expr {$x - 0.52}] 3.8 [expr {$x + 0.13}] [bias_at xdummy9 gate1]

    # iref gate line, then up on metal4 to the top edge
    set first [lindex $units(1) 0]
    set last  [lindex $units(8) 0]
    set irefx [expr {[bias_at $last x] + 1.6}]
    bias_rect m1 [expr {[bias_at $first x] - [bias_at $first gatew]}] 4.14 \
                 [expr {$irefx + 0.15}] 4.44
    bias_via $irefx 4.29 1 4
    bias_wire m4 $irefx 4.29 $irefx $height 0.3

    # sources down to vss, drains up to their cascodes, cascode drains
    # up to ib1 (8.4) and ib2 (9.05)
    foreach column [lsort -integer [array names units]] {
        lassign $units($column) mirror cascode kind
        set x [bias_at $mirror right]
        bias_wire m1 $x 0.4 $x 1.6
        set x [bias_at $mirror left]
        bias_via $x 3.6 1 2
        bias_via $x 5.4 1 2
        bias_wire m2 $x 3.6 $x 5.4
        set x [bias_at $cascode right]
        set output [expr {$kind eq "a" ? 8.4 : 9.05}]
        bias_via $x 7.1 1 2
        bias_via $x $output 2 3
        bias_wire m2 $x 7.1 $x $output
    }

    # cascode gates, vcn for unit 0 and vcs for the rest
    foreach {net from to via} {vcn 1 2 6.6 vcs 3 8 19.4} {
        set left  [lindex $units($from) 1]
        set right [lindex $units($to) 1]
        bias_rect m1 [expr {[bias_at $left x] - [bias_at $left gatew]}] 7.64 \
                     [expr {[bias_at $right x] + [bias_at $right gatew]}] 7.94
        bias_via $via 7.79 1 4
    }
    bias_wire m4 6.6 7.79 6.6 15.9 0.3
    bias_wire m4 19.4 7.79 19.4 16.6 0.3

    # outputs on metal3 to the side edges
    bias_wire m3 0 8.4 [expr {[bias_at xmb3 right] + 0.15}] 8.4 0.4
    bias_wire m3 [expr {[bias_at xmd0 right] - 0.15}] 9.05 $width 9.05 0.4

    # --------------------------------------------------------------------
    # Reference and range devices
    # --------------------------------------------------------------------
    foreach {name type w l x y gate} {
        xmr6 sg13_lv_nmos 2   2    3.0  9.6  top
        xmr1 sg13_lv_nmos 4   2    7.0  9.6  top
        xmr2 sg13_lv_nmos 4   0.5  9.6  9.6  top
        xmr5 sg13_lv_nmos 0.5 2    12.3 9.6  top
        xmt1 sg13_lv_nmos 1   0.13 14.5 9.6  top
        xmt3 sg13_lv_nmos 1   0.13 15.6 9.6  top
        xmi2 sg13_lv_nmos 0.5 0.13 17.0 9.6  top
        xmp6 sg13_lv_pmos 2   1    20.5 19.2 bottom
        xmp7 sg13_lv_pmos 2   1    22.9 19.2 bottom
        xmi1 sg13_lv_pmos 1   0.13 25.5 19.2 bottom
        xmt2 sg13_lv_pmos 1   0.13 27.5 19.2 bottom
    } {
        bias_mos $name $type $w $l $x $y $gate
    }

    # sources to the rails
    foreach {name strip} {xmr6 right xmr1 left xmr5 left xmt3 right xmi2 left} {
        set x [bias_at $name $strip]
        bias_wire m1 $x 9.0 $x [expr {[bias_at $name bottom] + 0.1}]
    }
    foreach {name strip} {xmp6 right xmp7 left xmi1 left} {
        set x [bias_at $name $strip]
        bias_wire m1 $x [expr {[bias_at $name top] - 0.1}] $x 21.9
    }

    # local links: nr, vcn diode, vcn and vcs nodes
    bias_rect m1 [expr {[bias_at xmr1 right] - 0.13}] 11.0 \
                 [expr {[bias_at xmr2 left] + 0.13}] 11.4
    bias_rect m1 12.9 9.9 [expr {[bias_at xmr5 right] + 0.13}] \
                 [bias_at xmr5 gate1]
    bias_rect m1 [expr {[bias_at xmr5 right] - 0.13}] 9.67 \
                 [expr {[bias_at xmt1 left] + 0.13}] 10.03
    bias_rect m1 [expr {[bias_at xmt1 right] - 0.13}] 10.05 \
                 [expr {[bias_at xmt3 left] + 0.13}] 10.35

    # pb diode and the shared pmos gate
    bias_rect m1 [expr {[bias_at xmp6 left] - 0.13}] 18.76 20.3 19.6
    bias_rect m1 [expr {[bias_at xmp6 x] - [bias_at xmp6 gatew]}] 18.76 \
                 [expr {[bias_at xmp7 x] + [bias_at xmp7 gatew]}] 19.06

    # --------------------------------------------------------------------
    # Channel tracks on metal3
    # --------------------------------------------------------------------
    foreach {net y x0 x1} {
        pb   14.5 1.66  19.96
        iref 15.2 2.85  29.45
        vcn  15.9 6.45  27.9
        vcs  16.6 14.6  27.4
        hib  17.3 15.45 28.55
        hi   18.0 14.35 24.95
    } {
        bias_wire m3 $x0 $y $x1 $y 0.3
        set track($net) $y
    }
    bias_via 6.6 $track(vcn) 3 4
    bias_via 19.4 $track(vcs) 3 4
    bias_via $irefx $track(iref) 3 4
    bias_via 16.0 $track(hi) 3 4
    bias_wire m4 16.0 $track(hi) 16.0 $height 0.3

    # drains and sources to their tracks on metal2
    foreach {name strip y net} {
        xmr6 left  11.2  pb
        xmr2 right 13.2  iref
        xmr5 right 9.85  vcn
        xmt1 right 10.2  vcs
        xmi2 right 9.85  hib
        xmp6 left  19.5  pb
        xmp7 right 20.3  vcn
        xmi1 right 19.6  hib
        xmt2 left  19.5  vcs
        xmt2 right 19.9  vcn
    } {
        set x [bias_at $name $strip]
        bias_via $x $y 1 2
        bias_via $x $track($net) 2 3
        bias_wire m2 $x $y $x $track($net)
    }

    # gates to their tracks, on metal1 and then up; the short pmos gates
    # step aside so that their vias clear the drain wires
    foreach {name x net} {
        xmr6 3.0  iref
        xmr1 7.0  iref
        xmr2 9.6  vcn
        xmt1 14.5 hi
        xmt3 15.6 hib
        xmi2 17.0 hi
        xmi1 24.8 hi
        xmt2 28.4 hib
    } {
        set centre [bias_at $name x]
        if {$x != $centre} {
            bias_rect m1 [expr {min($x, $centre) - 0.13}] 18.76 \
                         [expr {max($x, $centre) + 0.13}] 19.06
        }
        bias_wire m1 $x [bias_at $name gate0] $x $track($net)
        bias_via $x $track($net) 1 3
    }

    # --------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------
    bias_pin iref 1 m4 [expr {$irefx - 0.15}] [expr {$height - 0.3}] \
                       [expr {$irefx + 0.15}] $height
    bias_pin hi   2 m4 15.85 [expr {$height - 0.3}] 16.15 $height
    bias_pin ib1  3 m3 0 8.2 0.4 8.6
    bias_pin ib2  4 m3 [expr {$width - 0.4}] 8.85 $width 9.25
    bias_pin vdd  5 m1 0 21.8 0.4 22.6
    bias_pin vss  6 m1 0 0 0.4 0.8
    select clear
}
