# ----------------------------------------------------------------------------
# ota.tcl   layout of the two-stage fully differential OTA
# ----------------------------------------------------------------------------

# ============================================================================
# Drawing helpers
# ============================================================================
proc ota_rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# via cut box of w by h centred on x y; the via paints both metals
proc ota_via {layer x y {w 0.3} {h 0.4}} {
    ota_rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# metal3 along x, 0.4 wide
proc ota_m3 {y x0 x1 {width 0.4}} {
    ota_rect m3 $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

# metal4 along y, 0.3 wide, with a via3 at each crossing listed
proc ota_m4 {x y0 y1 {crossings {}} {width 0.3}} {
    ota_rect m4 [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
    foreach y $crossings {ota_via via3 $x $y $width 0.4}
}

# stack of vias from metal $bottom up to metal $top, 0.4 um pads
proc ota_stack {x y bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        ota_via via$level $x $y 0.4 0.4
    }
}

# ============================================================================
# Device rows
# ============================================================================
# A row is a band of units whose diffusions share one bottom edge at y.
# Each unit is one generator instance {kind nf w l drain gate source} with
# source and drain columns alternating from its left end; a bare number in
# the list is extra space. Metal2 stripes of every column reach metal3
# tracks drawn over the diffusion (level i at y + 0.5 + 0.8 i). Each gate
# strap has a metal2 stub down to a gate track below (level j at
# y - 0.85 - 0.7 j).
proc ota_row {row x y units} {
    global ota_col ota_stub ota_y ota_unit
    set ota_col($row) {}
    set ota_stub($row) {}
    set ota_y($row) $y
    foreach unit $units {
        if {[llength $unit] == 1} {
            set x [expr {$x + $unit}]
            continue
        }
        lassign $unit kind nf w l drain gate source
        set name "${row}_[incr ota_unit]"
        set pitch [expr {$l + 0.38}]
        set width [expr {$nf * $pitch + 0.3}]
        # Via1 coverage is cut back so that the Metal2 stripes keep 0.21 um
        # from the Metal2 gate strap, which the generator draws closer.
        set pct [expr {int(100.0 * ($w - 0.4) / ($w - 0.15))}]
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_lv_${kind}mos $name w $w l $l nf $nf \
            topc 0 botc 1 conn_gates 1 guard 0 doports 0 \
            viasrc $pct viadrn $pct viagate 100
        set def [instance list celldef $name]
        select cell $name
        delete
        getcell $def child 0 0 parent [expr {$x + $width / 2.0}] \
            [expr {$y + $w / 2.0 - 0.095}]
        identify $name
        select clear
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            lappend ota_col($row) [expr {$x + 0.15 + $k * $pitch}] $net
        }
        lappend ota_stub($row) [expr {$x + 0.15 + $pitch / 2.0}] $gate
        set x [expr {$x + $width + 0.3}]
    }
    return $x
}

proc ota_level {row i} {
    global ota_y
    return [expr {$ota_y($row) + 0.5 + 0.8 * $i}]
}

proc ota_glevel {row j} {
    global ota_y
    return [expr {$ota_y($row) - 0.85 - 0.7 * $j}]
}

# x of the n-th gate stub of a net in a row
proc ota_stub_x {row net {n 0}} {
    global ota_stub
    set found {}
    foreach {x name} $ota_stub($row) {
        if {$name eq $net} {lappend found $x}
    }
    return [lindex $found $n]
}

# metal3 over a set of points, long enough for the minimum area
proc ota_span {y xs} {
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    set short [expr {0.4 - ($x1 - $x0)}]
    if {$short > 0} {
        set x0 [expr {$x0 - $short / 2.0}]
        set x1 [expr {$x1 + $short / 2.0}]
    }
    ota_m3 $y $x0 $x1
}

# metal3 track over the row joining every column of a net
proc ota_track {row net i {reach {}} {from -1e9} {to 1e9}} {
    global ota_col
    set y [ota_level $row $i]
    set xs $reach
    foreach {x name} $ota_col($row) {
        if {$name ne $net || $x < $from || $x > $to} continue
        ota_via via2 $x $y 0.26 0.4
        lappend xs $x
    }
    ota_span $y $xs
}

# gate track below the row joining every gate of a net
proc ota_gates {row net j {reach {}}} {
    global ota_stub ota_y
    set y [ota_glevel $row $j]
    set xs $reach
    foreach {x name} $ota_stub($row) {
        if {$name ne $net} continue
        ota_rect m2 [expr {$x - 0.15}] [expr {$ota_y($row) - 0.2}] \
            [expr {$x + 0.15}] [expr {$y - 0.2}]
        ota_via via2 $x $y
        lappend xs $x
    }
    ota_span $y $xs
}

# substrate (p) or well (n) tie, 1 um of active from y up, strapped to metal3
proc ota_tie {kind x0 x1 y} {
    ota_rect ${kind}sd $x0 $y $x1 [expr {$y + 1.0}]
    ota_rect ${kind}sc [expr {$x0 + 0.2}] [expr {$y + 0.2}] \
        [expr {$x1 - 0.2}] [expr {$y + 0.8}]
    foreach via {via1 via2} {
        ota_rect $via [expr {$x0 + 0.3}] [expr {$y + 0.35}] \
            [expr {$x1 - 0.3}] [expr {$y + 0.65}]
    }
    ota_rect m3 [expr {$x0 + 0.2}] [expr {$y + 0.1}] \
        [expr {$x1 - 0.2}] [expr {$y + 0.9}]
}

proc ota_pin {name layer x0 y0 x1 y1} {
    ota_rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# kit cell centred on x y (resistor or MIM capacitor)
proc ota_part {name device x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent $x $y
    identify $name
    select clear
}

# MIM top plate: TopMetal1 from the plate (at x+dx y+dy) to a TopVia1 on a
# Metal5 pad, which drops to Metal4 at x y
proc ota_top_plate {x y dx dy} {
    set px [expr {$x + 0.5 * $dx}]
    set py [expr {$y + 0.5 * $dy}]
    ota_rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] \
        [expr {$px + 0.6}] [expr {$py + 0.6}]
    ota_via via5 $px $py 0.62 0.62
    ota_via via4 $x $y 0.4 0.4
    set tx [expr {$x + $dx}]
    set ty [expr {$y + $dy}]
    ota_rect m6 [expr {min($x, $tx) - 1.0}] [expr {min($y, $ty) - 1.0}] \
        [expr {max($x, $tx) + 1.0}] [expr {max($y, $ty) + 1.0}]
}

# MIM bottom plate tab on Metal5 from the plate edge to a via4 at x y
proc ota_bottom_plate {x y dx dy} {
    ota_rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] \
        [expr {$x + $dx + 0.6}] [expr {$y + $dy + 0.6}]
    ota_via via4 $x $y 0.4 0.4
}

# ============================================================================
# ota cell
# ============================================================================
# Pins (cell origin at the lower left, bias column to the left):
#   vss   Metal3         y 9.6 to 10.4, left edge to its Metal4 strap at x 0.9
#   vdd   Metal3         y 46.6 to 47.4, left edge to its Metal4 strap at x 2.4
#   ib    Metal3         y 26.0, left edge
#   vcm   Metal3         y 23.45, left edge
#   inp   Metal4         x 63.0, top edge
#   inn   Metal4         x 64.0, top edge
#   outp  Metal4         x 30.0, top edge
#   outn  Metal4         x 31.0, top edge
#   senp  Metal4         x 6.0, bottom edge
#   senn  Metal4         x 33.6, bottom edge
proc draw_ota {} {
    global ota_unit
    set ota_unit 0
    cellname create ota
    load ota
    units microns

    # ------------------------------------------------------------------------
    # PMOS mirrors and cascodes, vdd well
    # ------------------------------------------------------------------------
    set load1 {p 2 10 1 p1 ib vdd}
    set load2 {p 2 10 1 p2 ib vdd}
    set casc1 {p 2 10 0.25 x1 vbpc p1}
    set casc2 {p 2 10 0.25 x2 vbpc p2}
    ota_row a 5 54.4 [list {p 2 10 1 ib ib vdd} {p 2 10 1 vbn ib vdd} \
        {p 2 10 1 vbnc ib vdd} $load1 $load2 $load1 $load2 $load1 $load2 \
        $load1 $load2 0.7 $casc1 $casc2 $casc1 $casc2 {p 1 2 1 vbpc vbpc vdd}]
    ota_track a vdd 0 {2.0}
    ota_track a ib   1 {5.84}
    ota_track a vbn  1
    ota_track a vbnc 1
    ota_track a vbpc 1 {50.94}
    ota_track a p1   2
    ota_track a p2   3
    ota_track a x1   4
    ota_track a x2   5
    ota_gates a ib   0
    ota_gates a vbpc 0

    set tail  {p 2 10 1 tail ib vdd}
    set ctail {p 2 10 1 ctail ib vdd}
    ota_row b 5 41.2 [list $tail $tail $tail $tail $tail $tail $tail $tail \
        $ctail $ctail $ctail $ctail $ctail]
    ota_track b vdd 0 {2.0}
    ota_track b tail  1
    ota_track b ctail 2
    ota_gates b ib    0

    set out1 {p 2 10 0.5 outp ib vdd}
    set out2 {p 2 10 0.5 outn ib vdd}
    ota_row c 5 28.0 [list $out1 $out2 $out1 $out2 $out1 $out2 $out1 $out2 \
        $out2 $out1 $out2 $out1 $out2 $out1 $out2 $out1]
    ota_track c vdd 0 {2.0}
    ota_track c outp 1
    ota_track c outn 2
    ota_gates c ib   0

    foreach y {38.8 52.0 65.2} {
        ota_tie n 4.7 52.4 $y
        ota_m3 [expr {$y + 0.5}] 1.9 5.0 0.8
    }
    ota_rect nwell 4.4 27.5 52.7 66.6

    # ------------------------------------------------------------------------
    # Input quad, tail well
    # ------------------------------------------------------------------------
    # Common centroid ABBA over BAAB; the end dummies have every terminal on
    # the tail, so LVS drops them.
    set in1 {p 2 10 0.5 f1 inp tail}
    set in2 {p 2 10 0.5 f2 inn tail}
    ota_row e1 55 48.6 [list {p 1 10 0.5 tail left tail} $in1 $in2 $in2 $in1 \
        $in1 $in2 $in2 $in1 {p 1 10 0.5 tail right tail}]
    ota_row e2 55 34.6 [list {p 1 10 0.5 tail left tail} $in2 $in1 $in1 $in2 \
        $in2 $in1 $in1 $in2 {p 1 10 0.5 tail right tail}]
    foreach row {e1 e2} {
        ota_track $row tail 0
        ota_track $row f1   1
        ota_track $row f2   2 [expr {$row eq "e1" ? 74.0 : ""}]
        ota_gates $row left  0
        ota_gates $row right 0
        ota_gates $row inp  0
        ota_gates $row inn  1
        foreach side {left right} {
            set x [ota_stub_x $row $side]
            ota_m4 $x [ota_glevel $row 0] [ota_level $row 0] \
                [list [ota_glevel $row 0] [ota_level $row 0]]
        }
    }
    ota_tie n 54.7 77.2 45.4
    ota_tie n 54.7 77.2 59.4
    ota_rect nwell 54.4 34.1 77.5 60.8

    # ------------------------------------------------------------------------
    # CMFB pair, ctail well
    # ------------------------------------------------------------------------
    set sense {p 2 5 0.5 vcmfb scm ctail}
    set refer {p 2 5 0.5 cd2 vcm ctail}
    ota_row f 55 25.0 [list $sense $refer $sense $refer $sense $refer \
        $sense $refer $sense $refer]
    ota_track f ctail 0
    ota_track f vcmfb 1 {79.65}
    ota_track f cd2   2 {88.86}
    ota_gates f scm   0 {19.8}
    ota_gates f vcm   1 {0.15}
    ota_tie n 54.7 79.0 30.8
    ota_rect nwell 54.4 24.5 79.3 32.2

    # ------------------------------------------------------------------------
    # NMOS sinks and bias
    # ------------------------------------------------------------------------
    set cmfb1 {n 2 5 1 f1 vcmfb vss}
    set cmfb2 {n 2 5 1 f2 vcmfb vss}
    set sink1 {n 2 5 1 f1 vbn vss}
    set sink2 {n 2 5 1 f2 vbn vss}
    ota_row n1 55 16.0 [list $cmfb1 $cmfb2 $sink1 $sink2 $cmfb1 $cmfb2 \
        {n 1 5 1 f1 vbn vss} {n 1 5 1 f2 vbn vss} {n 1 5 1 f1 vcmfb vss} \
        {n 1 5 1 f2 vcmfb vss} {n 1 5 1 nbr vbn vss} {n 1 5 1 vbpc vbn vss}]
    ota_track n1 vss   0
    ota_track n1 f1    1
    ota_track n1 f2    2
    ota_track n1 nbr   3 {77.79}
    ota_track n1 vbpc  3
    ota_gates n1 vbn   0
    ota_gates n1 vcmfb 1 {79.65 82.92}
    ota_tie p 54.7 87.5 21.8

    set drive1 {n 2 5 0.2 outp x1 vss}
    set drive2 {n 2 5 0.2 outn x2 vss}
    set fold1  {n 2 5 0.25 x1 vbnc f1}
    set fold2  {n 2 5 0.25 x2 vbnc f2}
    set diode1 {n 1 6.25 1 ncd vcmfb vss}
    set diode2 {n 1 6.25 1 cd2 cd2 vss}
    ota_row n2 55 5.8 [list $drive1 $drive2 $drive1 $drive2 $drive1 $drive2 \
        $drive1 $drive2 0.5 $fold1 $fold2 $fold1 $fold2 \
        {n 1 5 0.25 vbn vbnc nbr} {n 2 6.25 0.25 vcmfb vbnc ncd} \
        {n 1 1 1 vbnc vbnc vss} $diode1 $diode2 $diode1 $diode2]
    ota_track n2 vss   0 {} 0 70
    ota_track n2 vss   0 {} 80 90
    ota_track n2 x1    0
    ota_track n2 vbn   0
    ota_track n2 vcmfb 0
    ota_track n2 vbnc  0 {80.94}
    ota_track n2 outp  1
    ota_track n2 x2    1
    ota_track n2 nbr   1
    ota_track n2 ncd   1
    ota_track n2 outn  2
    ota_track n2 f1    2
    ota_track n2 cd2   2 {88.86}
    ota_track n2 f2    3
    ota_gates n2 x1    0
    ota_gates n2 vbnc  0
    ota_gates n2 vcmfb 0
    ota_gates n2 cd2   1
    ota_gates n2 x2    1
    ota_tie p 54.7 90.2 12.85

    # substrate tie along the bottom edge
    ota_tie p 0.6 91.0 0.4
    ota_rect m3 0.4 0.5 1.0 1.3

    # ------------------------------------------------------------------------
    # Sense resistors, series bars
    # ------------------------------------------------------------------------
    # Each 190 um sense resistor is ten 19 um bars in series, joined on
    # Metal1 so that both ends sit at the bottom.
    foreach {side x0} {a 6.0 b 21.0} {
        for {set k 0} {$k < 10} {incr k} {
            set x [expr {$x0 + 1.4 * $k}]
            ota_part xrs${side}_$k rppd $x 14.11 w 0.5 l 19 bar 0 guard 0 \
                vias 0 doports 0
            if {$k == 9} continue
            set y [expr {$k % 2 ? 4.33 : 23.89}]
            ota_rect m1 [expr {$x - 0.23}] [expr {$y - 0.15}] \
                [expr {$x + 1.63}] [expr {$y + 0.15}]
        }
    }
    # ends to the bottom channel: senp 2.0, senn 2.7, scm 3.4
    foreach {x y} {6.0 2.0 18.6 3.4 21.0 3.4 33.6 2.7} {
        ota_rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] \
            [expr {$x + 0.2}] 4.41
        ota_stack $x $y 1 3
    }

    # ------------------------------------------------------------------------
    # Nulling resistors and MIM capacitors
    # ------------------------------------------------------------------------
    # cap_cmim stops at 30 um, so each Miller capacitor is two 16.52 by
    # 30 um units side by side with bridged plates.
    set edge 93.0
    foreach {cap y} {xcca 24.5 xccb 57.2} {
        foreach unit {1 2} {
            set x [expr {$edge + 8.86 + ($unit - 1) * 19.22}]
            ota_part ${cap}$unit cap_cmim $x [expr {$y + 15.6}] \
                w 16.52 l 30 doports 0
        }
        ota_rect m6 [expr {$edge + 16.0}] [expr {$y + 13.6}] \
            [expr {$edge + 21.0}] [expr {$y + 17.6}]
        ota_rect m5 [expr {$edge + 17.0}] [expr {$y + 2.0}] \
            [expr {$edge + 20.0}] [expr {$y + 6.0}]
    }
    foreach {cap x} {xcsa 100.65 xcsb 117.65} {
        ota_part $cap cap_cmim $x 14.65 w 14.1 l 14.1 doports 0
    }
    ota_part xrza rppd 92.0 31.0 w 1 l 3.1 bar 0 guard 0 vias 0 doports 0
    ota_part xrzb rppd 92.0 63.0 w 1 l 3.1 bar 0 guard 0 vias 0 doports 0

    # plate connections
    ota_top_plate    89.1 45.0 4.9 0
    ota_bottom_plate 92.0 36.0 1.0 0
    ota_top_plate    89.1 82.0 4.9 0
    ota_bottom_plate 92.0 66.0 1.0 0
    ota_top_plate    96.0  3.6 0 4.4
    ota_bottom_plate 104.0 5.6 0 1.4
    ota_top_plate    113.0 3.6 0 4.4
    ota_bottom_plate 121.0 5.6 0 1.4

    # nulling resistors: x side below, plate side above
    foreach {y top} {31.0 36.0 63.0 66.0} {
        ota_stack 92.0 [expr {$y + 1.83}] 1 4
        ota_m4 92.0 [expr {$y + 1.83}] $top
        ota_stack 92.0 [expr {$y - 1.83}] 1 3
    }
    ota_m3 29.17 90.35 92.2
    ota_m3 61.17 91.05 92.2

    # ------------------------------------------------------------------------
    # Bottom channel: senp, senn, scm
    # ------------------------------------------------------------------------
    ota_m3 2.0 5.85 96.15
    ota_m3 2.7 33.45 113.15
    ota_m3 3.4 18.45 121.15
    ota_m4 96.0 2.0 3.6 {2.0}
    ota_m4 113.0 2.7 3.6 {2.7}
    ota_m4 104.0 3.4 5.6 {3.4}
    ota_m4 121.0 3.4 5.6 {3.4}
    ota_m4 19.8 3.4 24.15 {3.4 24.15}

    # ------------------------------------------------------------------------
    # Top channel
    # ------------------------------------------------------------------------
    set channel {tail 12.0 60.0 ctail 40.0 58.5 x1 42.81 90.5 x2 44.67 91.2 \
        vbn 9.2 77.16 vbnc 13.0 75.0 vbpc 50.94 85.21 outp 20.0 89.1 \
        outn 21.0 89.1}
    set k 0
    foreach {net x0 x1} $channel {
        set track($net) [expr {67.2 + 0.8 * $k}]
        ota_m3 $track($net) [expr {$x0 - 0.15}] [expr {$x1 + 0.15}]
        incr k
    }

    # ------------------------------------------------------------------------
    # Vertical wiring, Metal4
    # ------------------------------------------------------------------------
    # left column
    ota_m4 5.84 26.0 [ota_level a 1] [list 26.0 [ota_glevel c 0] \
        [ota_glevel b 0] [ota_glevel a 0] [ota_level a 1]]
    ota_m4 9.2  [ota_level a 1] $track(vbn)   [list [ota_level a 1] $track(vbn)]
    ota_m4 12.0 [ota_level b 1] $track(tail)  [list [ota_level b 1] $track(tail)]
    ota_m4 13.0 [ota_level a 1] $track(vbnc)  [list [ota_level a 1] $track(vbnc)]
    ota_m4 20.0 [ota_level c 1] $track(outp)  [list [ota_level c 1] $track(outp)]
    ota_m4 21.0 [ota_level c 2] $track(outn)  [list [ota_level c 2] $track(outn)]
    ota_m4 40.0 [ota_level b 2] $track(ctail) [list [ota_level b 2] $track(ctail)]
    ota_m4 42.81 [ota_level a 4] $track(x1)   [list [ota_level a 4] $track(x1)]
    ota_m4 44.67 [ota_level a 5] $track(x2)   [list [ota_level a 5] $track(x2)]
    ota_m4 50.94 [ota_glevel a 0] $track(vbpc) \
        [list [ota_glevel a 0] [ota_level a 1] $track(vbpc)]

    # middle column
    foreach x {59.24 84.0} {
        ota_m4 $x 0.9 22.3 [list 0.9 [ota_level n2 0] 13.35 [ota_level n1 0] 22.3]
    }
    ota_m4 60.0 [ota_level e2 0] $track(tail) [list [ota_level e2 0] 45.9 \
        [ota_level e1 0] 59.9 $track(tail)]
    ota_m4 63.0 [ota_glevel e2 0] 88.4 [list [ota_glevel e2 0] [ota_glevel e1 0]]
    ota_m4 64.0 [ota_glevel e2 1] 88.4 [list [ota_glevel e2 1] [ota_glevel e1 1]]
    ota_m4 66.0 [ota_glevel n2 0] $track(x1) [list [ota_glevel n2 0] $track(x1)]
    ota_m4 69.8 [ota_level n2 0]  $track(x1) [list [ota_level n2 0] $track(x1)]
    ota_m4 67.5 [ota_glevel n2 1] $track(x2) [list [ota_glevel n2 1] $track(x2)]
    ota_m4 72.9 [ota_level n2 1]  $track(x2) [list [ota_level n2 1] $track(x2)]
    ota_m4 56.5 [ota_level n2 1] $track(outp) [list [ota_level n2 1] $track(outp)]
    ota_m4 57.5 [ota_level n2 2] $track(outn) [list [ota_level n2 2] $track(outn)]
    ota_m4 58.5 [ota_level f 0] $track(ctail) [list [ota_level f 0] 31.3 $track(ctail)]
    ota_m4 70.5 [ota_level n2 2] [ota_level e1 1] [list [ota_level n2 2] \
        [ota_level n1 1] [ota_level e2 1] [ota_level e1 1]]
    ota_m4 74.0 [ota_level n2 3] [ota_level e1 2] [list [ota_level n2 3] \
        [ota_level n1 2] [ota_level e2 2] [ota_level e1 2]]
    ota_m4 75.0 [ota_glevel n2 0] $track(vbnc) [list [ota_glevel n2 0] $track(vbnc)]
    ota_m4 77.16 [ota_level n2 0] $track(vbn) [list [ota_level n2 0] \
        [ota_glevel n1 0] $track(vbn)]
    ota_m4 77.79 [ota_level n2 1] [ota_level n1 3] [list [ota_level n2 1] [ota_level n1 3]]
    ota_m4 79.65 [ota_level n2 0] [ota_level f 1] [list [ota_level n2 0] \
        [ota_glevel n1 1] [ota_level f 1]]
    ota_m4 80.94 [ota_glevel n2 0] [ota_level n2 0] [list [ota_glevel n2 0] [ota_level n2 0]]
    ota_m4 82.92 [ota_glevel n2 0] [ota_glevel n1 1] [list [ota_glevel n2 0] [ota_glevel n1 1]]
    ota_m4 85.21 [ota_level n1 3] $track(vbpc) [list [ota_level n1 3] $track(vbpc)]
    ota_m4 88.86 [ota_glevel n2 1] [ota_level f 2] [list [ota_glevel n2 1] \
        [ota_level n2 2] [ota_level f 2]]

    # capacitor column
    ota_m4 89.1 45.0 $track(outp) [list $track(outp)]
    ota_m4 89.1 $track(outn) 82.0 [list $track(outn)]
    ota_m4 90.5 29.17 $track(x1) [list 29.17 $track(x1)]
    ota_m4 91.2 61.17 $track(x2) [list 61.17 $track(x2)]

    # ------------------------------------------------------------------------
    # Supplies and pins
    # ------------------------------------------------------------------------
    ota_rect m4 0.4 0.4 1.4 67.0
    ota_via via3 0.9 0.9 0.8 0.4
    ota_rect m4 1.9 28.2 2.9 67.0
    foreach row {a b c} {
        ota_via via3 2.4 [ota_level $row 0] 0.8 0.4
    }
    foreach y {39.3 52.5 65.7} {
        ota_via via3 2.4 $y 0.8 0.4
    }
    ota_m3 26.0 0 6.0
    ota_m4 30.0 $track(outp) 88.4 [list $track(outp)]
    ota_m4 31.0 $track(outn) 88.4 [list $track(outn)]
    ota_m4 6.0  0 2.0 {2.0}
    ota_m4 33.6 0 2.7 {2.7}

    ota_via via3 0.9 10.0 0.8 0.4
    ota_via via3 2.4 47.0 0.8 0.4
    ota_pin vss  m3 0.0  9.6 1.4 10.4
    ota_pin vdd  m3 0.0 46.6 2.9 47.4
    ota_pin ib   m3 0.0 25.8 0.5 26.2
    ota_pin vcm  m3 0.0 [expr {[ota_glevel f 1] - 0.2}] 0.5 [expr {[ota_glevel f 1] + 0.2}]
    ota_pin inp  m4 62.85 87.9 63.15 88.4
    ota_pin inn  m4 63.85 87.9 64.15 88.4
    ota_pin outp m4 29.85 87.9 30.15 88.4
    ota_pin outn m4 30.85 87.9 31.15 88.4
    ota_pin senp m4 5.85 0 6.15 0.5
    ota_pin senn m4 33.45 0 33.75 0.5
}
