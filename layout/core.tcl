# ----------------------------------------------------------------------------
# core.tcl   the betony core: two OTAs and their bias, drawn and written as GDS
# ----------------------------------------------------------------------------
# Output: $env(CORE_GDS), else $core_gds if already set, else the default.
if {[info exists env(CORE_GDS)]} {
    set core_gds $env(CORE_GDS)
} elseif {![info exists core_gds]} {
    set core_gds build/layout/core.gds
}
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ============================================================================
# OTA: two-stage fully differential OTA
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
#   scm   Metal4         x 19.8, bottom edge (label only, for the sense
#                        resistors drawn in the core)
proc draw_ota {} {
    global unit_count
    set unit_count 0
    cellname create ota
    load ota
    units microns

    # ------------------------------------------------------------------------
    # Unit sizes and counts
    # ------------------------------------------------------------------------
    # Each size is {fingers width length} of one generator unit, and each
    # count is the number of units of one side (or of the whole device for
    # the tails). The drawn width of a device is fingers x width x count.
    # The sink half row lists units as kind and fingers: a and b are the
    # fixed sinks of f1 and f2 (vbn), c and d the CMFB sinks (vcmfb). Each
    # row holds that half and its mirror image, so per side a row draws
    # the a and b fingers of the half together, and the same for c and d.
    set size(load)  {2 10 1}
    set size(casc)  {2 10 0.25}
    set size(tail)  {2 10 1}
    set size(out)   {2 10 0.5}
    set size(drive) {2 5 0.2}
    set size(fold)  {2 5 0.25}
    set count(load)  4
    set count(casc)  2
    set count(tail)  8
    set count(ctail) 5
    set count(out)   8
    set count(drive) 4
    set count(fold)  2
    set sink(w)    2.5
    set sink(l)    1
    set sink(half) {c2 a2 d1 b1 c2}

    # ------------------------------------------------------------------------
    # PMOS mirrors and cascodes, vdd well
    # ------------------------------------------------------------------------
    set load1 [list p {*}$size(load) p1 ib vdd]
    set load2 [list p {*}$size(load) p2 ib vdd]
    set casc1 [list p {*}$size(casc) x1 vbpc p1]
    set casc2 [list p {*}$size(casc) x2 vbpc p2]
    row a 5 54.4 [list {p 2 10 1 ib ib vdd} {p 2 10 1 vbn ib vdd} \
        {p 2 10 1 vbnc ib vdd} {*}[interleave $load1 $load2 $count(load)] \
        0.7 {*}[interleave $casc1 $casc2 $count(casc)] {p 1 2 1 vbpc vbpc vdd}]
    track a vdd 0 {2.0}
    track a ib   1 {5.84}
    track a vbn  1
    track a vbnc 1
    track a vbpc 1 {50.94}
    track a p1   2
    track a p2   3
    track a x1   4
    track a x2   5
    gates a ib   0
    gates a vbpc 0

    set tail  [list p {*}$size(tail) tail ib vdd]
    set ctail [list p {*}$size(tail) ctail ib vdd]
    row b 5 41.2 [concat [lrepeat $count(tail) $tail] \
                         [lrepeat $count(ctail) $ctail]]
    track b vdd 0 {2.0}
    track b tail  1
    track b ctail 2
    gates b ib    0

    # Each output track lies between two vdd tracks.
    set out1 [list p {*}$size(out) outp ib vdd]
    set out2 [list p {*}$size(out) outn ib vdd]
    row c 5 28.0 [centred $out1 $out2 $count(out)]
    track c vdd  0
    track c outp 1
    track c vdd  2 {2.0}
    track c outn 3 [list [column_x c outp 0] [column_x c outp end]]
    track c vdd  4
    gates c ib   0

    foreach y {38.8 52.0 65.2} {
        tie n 4.7 52.4 $y
        m3 [expr {$y + 0.5}] 1.9 5.0 0.8
    }
    rect nwell 4.4 27.5 52.7 66.6

    # ------------------------------------------------------------------------
    # Input quad, tail well
    # ------------------------------------------------------------------------
    # Common centroid ABBA over BAAB; the end dummies have every terminal on
    # the tail, so LVS drops them.
    set in1 {p 2 10 0.5 f1 inp tail}
    set in2 {p 2 10 0.5 f2 inn tail}
    row e1 55 48.6 [list {p 1 10 0.5 tail left tail} $in1 $in2 $in2 $in1 \
        $in1 $in2 $in2 $in1 {p 1 10 0.5 tail right tail}]
    row e2 55 34.6 [list {p 1 10 0.5 tail left tail} $in2 $in1 $in1 $in2 \
        $in2 $in1 $in1 $in2 {p 1 10 0.5 tail right tail}]
    foreach row {e1 e2} {
        track $row tail 0
        track $row f1   1
        track $row f2   2 [expr {$row eq "e1" ? 74.0 : ""}]
        gates $row left  0
        gates $row right 0
        gates $row inp  0
        gates $row inn  1
        foreach side {left right} {
            set x [stub_x $row $side]
            m4 $x [gate_level $row 0] [level $row 0] \
                [list [gate_level $row 0] [level $row 0]]
        }
    }
    tie n 54.7 77.2 45.4
    tie n 54.7 77.2 59.4
    rect nwell 54.4 34.1 77.5 60.8

    # ------------------------------------------------------------------------
    # CMFB pair, ctail well
    # ------------------------------------------------------------------------
    set sense {p 2 5 0.5 vcmfb scm ctail}
    set refer {p 2 5 0.5 cd2 vcm ctail}
    row f 55 25.0 [list $sense $refer $sense $refer $sense $refer \
        $sense $refer $sense $refer]
    track f ctail 0
    track f vcmfb 1 {79.65}
    track f cd2   2 {88.86}
    gates f scm   0 {19.8}
    gates f vcm   1 {0.15}
    tie n 54.7 79.0 30.8
    rect nwell 54.4 24.5 79.3 32.2

    # ------------------------------------------------------------------------
    # NMOS sinks and bias
    # ------------------------------------------------------------------------
    # Common centroid over two rows, ABBA over BAAB, for both sink kinds
    # about one point. The end dummies have every terminal on vss, so LVS
    # drops them. xmb4 (nbr) and xmb7 (vbpc) close the rows, drawn as two
    # fingers of the sink width.
    set kinds [dict create a {f1 vbn} b {f2 vbn} c {f1 vcmfb} d {f2 vcmfb}]
    set left  [list n 1 $sink(w) $sink(l) vss left vss]
    set right [list n 1 $sink(w) $sink(l) vss right vss]
    set upper [mirrored $sink(half) {a b b a c d d c}]
    set lower [lmap unit $upper {string map {a b b a c d d c} $unit}]
    foreach {name y order extra} [list s1 20.1 $upper vbpc s2 15.8 $lower nbr] {
        set units [list $left]
        foreach unit $order {
            lassign [dict get $kinds [string index $unit 0]] drain gate
            lappend units [list n [string range $unit 1 end] \
                $sink(w) $sink(l) $drain $gate vss]
        }
        lappend units $right [list n 2 $sink(w) $sink(l) $extra vbn vss]
        row $name 55 $y $units
        track $name vss   0
        track $name f1    1
        track $name f2    2
        track $name $extra 1 [expr {$extra eq "vbpc" ? 86.5 : ""}]
        gates $name vbn   0
        gates $name vcmfb 1 {79.65 82.92}
        foreach side {left right} {
            set x [stub_x $name $side]
            gates $name $side 1
            m4 $x [gate_level $name 1] [level $name 0] \
                [list [gate_level $name 1] [level $name 0]]
        }
    }
    set nbrx  [column_x s2 nbr]
    set vbpcx 86.5

    set drive1 [list n {*}$size(drive) outp x1 vss]
    set drive2 [list n {*}$size(drive) outn x2 vss]
    set fold1  [list n {*}$size(fold) x1 vbnc f1]
    set fold2  [list n {*}$size(fold) x2 vbnc f2]
    set diode1 {n 1 6.25 1 ncd vcmfb vss}
    set diode2 {n 1 6.25 1 cd2 cd2 vss}
    row n2 55 5.8 [list {*}[interleave $drive1 $drive2 $count(drive)] 0.5 \
        {*}[interleave $fold1 $fold2 $count(fold)] \
        {n 1 5 0.25 vbn vbnc nbr} {n 2 6.25 0.25 vcmfb vbnc ncd} \
        {n 1 1 1 vbnc vbnc vss} $diode1 $diode2 $diode1 $diode2]
    track n2 outp  0
    track n2 vss   1 {} 0 70
    track n2 vss   0 {} 80 90
    track n2 x1    0
    track n2 vbn   0
    track n2 vcmfb 0
    track n2 vbnc  0 {80.94}
    track n2 x2    1
    track n2 nbr   3 [list $nbrx]
    track n2 ncd   1
    track n2 outn  2
    track n2 f1    2
    track n2 cd2   2 {88.86}
    track n2 f2    3
    gates n2 x1    0
    gates n2 vbnc  0
    gates n2 vcmfb 0
    gates n2 cd2   1
    gates n2 x2    1
    tie p 54.7 90.2 12.85

    # substrate tie along the bottom edge
    tie p 0.6 91.0 0.4
    rect m3 0.4 0.5 1.0 1.3

    # ------------------------------------------------------------------------
    # Nulling resistors and MIM capacitors
    # ------------------------------------------------------------------------
    # cap_cmim stops at 30 um, so each Miller capacitor is two 16.52 by
    # 30 um units side by side with bridged plates.
    set edge 93.0
    foreach {cap y} {xcca 24.5 xccb 57.2} {
        foreach unit {1 2} {
            set x [expr {$edge + 8.86 + ($unit - 1) * 19.22}]
            part ${cap}$unit cap_cmim $x [expr {$y + 15.6}] \
                w 16.52 l 30 doports 0
        }
        rect m6 [expr {$edge + 16.0}] [expr {$y + 13.6}] \
            [expr {$edge + 21.0}] [expr {$y + 17.6}]
        rect m5 [expr {$edge + 17.0}] [expr {$y + 2.0}] \
            [expr {$edge + 20.0}] [expr {$y + 6.0}]
    }
    foreach {cap x} {xcsa 100.65 xcsb 117.65} {
        part $cap cap_cmim $x 14.65 w 14.1 l 14.1 doports 0
    }
    part xrza rppd 92.0 31.5 w 1 l 4.1 bar 0 guard 0 vias 0 doports 0
    part xrzb rppd 92.0 63.5 w 1 l 4.1 bar 0 guard 0 vias 0 doports 0

    # plate connections
    top_plate    89.1 54.0 4.9 0
    bottom_plate 92.0 36.0 1.0 0
    top_plate    89.1 86.5 4.9 0
    bottom_plate 92.0 66.0 1.0 0
    top_plate    96.0  3.6 0 4.4
    bottom_plate 104.0 5.6 0 1.4
    top_plate    113.0 3.6 0 4.4
    bottom_plate 121.0 5.6 0 1.4

    # nulling resistors: x side below, plate side above
    foreach {y top} {31.5 36.0 63.5 66.0} {
        stack 92.0 [expr {$y + 2.33}] 1 4
        m4 92.0 [expr {$y + 2.33}] $top {} 0.4
        stack 92.0 [expr {$y - 2.33}] 1 3
    }
    m3 29.17 90.35 92.2
    m3 61.17 91.05 92.2

    # ------------------------------------------------------------------------
    # Bottom channel: senp, senn, scm
    # ------------------------------------------------------------------------
    m3 2.0 5.85 96.15
    m3 2.7 33.45 113.15
    m3 3.4 18.45 121.15
    m4 96.0 2.0 3.6 {2.0}
    m4 113.0 2.7 3.6 {2.7}
    m4 104.0 3.4 5.6 {3.4}
    m4 121.0 3.4 5.6 {3.4}
    m4 19.8 0 24.15 {3.4 24.15}
    rect m4 19.65 0 19.95 0.5
    label scm c m4

    # ------------------------------------------------------------------------
    # Top channel
    # ------------------------------------------------------------------------
    # Each output track runs between two bias tracks. outn starts further
    # left than outp to make up for the outp riser, which is longer.
    set channel [list tail 12.0 60.0 ctail 40.0 57.5 x1 42.81 90.5 \
        x2 44.67 91.2 vbnc 13.0 75.0 outp 20.0 89.1 vbpc 50.94 $vbpcx \
        outn 14.0 89.1 vbn 9.2 77.16]
    set k 0
    foreach {net x0 x1} $channel {
        set track($net) [expr {67.2 + 0.8 * $k}]
        m3 $track($net) [expr {$x0 - 0.15}] [expr {$x1 + 0.15}]
        incr k
    }

    # ------------------------------------------------------------------------
    # Vertical wiring, Metal4
    # ------------------------------------------------------------------------
    # left column
    m4 5.84 26.0 [level a 1] [list 26.0 [gate_level c 0] \
        [gate_level b 0] [gate_level a 0] [level a 1]]
    m4 9.2  [level a 1] $track(vbn)   [list [level a 1] $track(vbn)]
    m4 12.0 [level b 1] $track(tail)  [list [level b 1] $track(tail)]
    m4 13.0 [level a 1] $track(vbnc)  [list [level a 1] $track(vbnc)]
    m4 20.0 [level c 1] $track(outp)  [list [level c 1] $track(outp)]
    m4 21.0 [level c 3] $track(outn)  [list [level c 3] $track(outn)]
    m4 40.0 [level b 2] $track(ctail) [list [level b 2] $track(ctail)]
    m4 42.81 [level a 4] $track(x1)   [list [level a 4] $track(x1)]
    m4 44.67 [level a 5] $track(x2)   [list [level a 5] $track(x2)]
    m4 50.94 [gate_level a 0] $track(vbpc) \
        [list [gate_level a 0] [level a 1] $track(vbpc)]

    # middle column
    foreach x {61.2 84.0} {
        m4 $x 0.9 [level s1 0] [list 0.9 [level n2 [expr {$x < 70 ? 1 : 0}]] \
            13.35 [level s2 0] [level s1 0]]
    }
    m4 60.0 [level e2 0] $track(tail) [list [level e2 0] 45.9 \
        [level e1 0] 59.9 $track(tail)]
    m4 63.0 [gate_level e2 0] 88.4 [list [gate_level e2 0] [gate_level e1 0]]
    m4 64.0 [gate_level e2 1] 88.4 [list [gate_level e2 1] [gate_level e1 1]]
    m4 66.0 [gate_level n2 0] $track(x1) [list [gate_level n2 0] $track(x1)]
    m4 69.8 [level n2 0]  $track(x1) [list [level n2 0] $track(x1)]
    m4 67.5 [gate_level n2 1] $track(x2) [list [gate_level n2 1] $track(x2)]
    m4 72.9 [level n2 1]  $track(x2) [list [level n2 1] $track(x2)]
    m4 56.5 [level n2 0] $track(outp) [list [level n2 0] $track(outp)]
    m4 58.5 [level n2 2] $track(outn) [list [level n2 2] $track(outn)]
    m4 57.5 [level f 0] $track(ctail) [list [level f 0] 31.3 $track(ctail)]
    m4 70.5 [level n2 2] [level e1 1] [list [level n2 2] \
        [level s2 1] [level s1 1] [level e2 1] [level e1 1]]
    m4 74.0 [level n2 3] [level e1 2] [list [level n2 3] \
        [level s2 2] [level s1 2] [level e2 2] [level e1 2]]
    m4 75.0 [gate_level n2 0] $track(vbnc) [list [gate_level n2 0] $track(vbnc)]
    m4 77.16 [level n2 0] $track(vbn) [list [level n2 0] \
        [gate_level s2 0] [gate_level s1 0] $track(vbn)]
    m4 $nbrx [level n2 3] [level s2 1] [list [level n2 3] [level s2 1]]
    m4 79.65 [level n2 0] [level f 1] [list [level n2 0] \
        [gate_level s2 1] [gate_level s1 1] [level f 1]]
    m4 80.94 [gate_level n2 0] [level n2 0] [list [gate_level n2 0] [level n2 0]]
    m4 82.92 [gate_level n2 0] [gate_level s1 1] [list [gate_level n2 0] \
        [gate_level s2 1] [gate_level s1 1]]
    m4 $vbpcx [level s1 1] $track(vbpc) [list [level s1 1] $track(vbpc)]
    m4 88.86 [gate_level n2 1] [level f 2] [list [gate_level n2 1] \
        [level n2 2] [level f 2]]

    # capacitor column
    m4 89.1 54.0 $track(outp) [list $track(outp)]
    m4 89.1 $track(outn) 86.5 [list $track(outn)]
    m4 90.5 29.17 $track(x1) [list 29.17 $track(x1)]
    # x2 runs on past its track beside the outn riser, as x1 runs beside
    # the outp riser, so that both pairs see the same coupling.
    m4 91.2 61.17 84.0 [list 61.17 $track(x2)]

    # ------------------------------------------------------------------------
    # Supplies and pins
    # ------------------------------------------------------------------------
    rect m4 0.4 0.4 1.4 67.0
    cut via3 0.9 0.9 0.8 0.4
    rect m4 1.9 28.2 2.9 67.0
    foreach {row i} {a 0 b 0 c 2} {
        cut via3 2.4 [level $row $i] 0.8 0.4
    }
    foreach y {39.3 52.5 65.7} {
        cut via3 2.4 $y 0.8 0.4
    }
    m3 26.0 0 6.0
    m4 30.0 $track(outp) 88.4 [list $track(outp)]
    m4 31.0 $track(outn) 88.4 [list $track(outn)]
    m4 6.0  0 2.0 {2.0}
    m4 33.6 0 2.7 {2.7}

    cut via3 0.9 10.0 0.8 0.4
    cut via3 2.4 47.0 0.8 0.4
    pin vss  m3 0.0  9.6 1.4 10.4
    pin vdd  m3 0.0 46.6 2.9 47.4
    pin ib   m3 0.0 25.8 0.5 26.2
    pin vcm  m3 0.0 [expr {[gate_level f 1] - 0.2}] 0.5 [expr {[gate_level f 1] + 0.2}]
    pin inp  m4 62.85 87.9 63.15 88.4
    pin inn  m4 63.85 87.9 64.15 88.4
    pin outp m4 29.85 87.9 30.15 88.4
    pin outn m4 30.85 87.9 31.15 88.4
    pin senp m4 5.85 0 6.15 0.5
    pin senn m4 33.45 0 33.75 0.5
}

# ============================================================================
# Bias: the OTA bias mirrors
# ============================================================================
proc draw_bias {} {
    global devices
    array unset devices
    cellname create bias
    load bias
    set width  33.0
    set height 23.0

    # --------------------------------------------------------------------
    # Rails and substrate ties
    # --------------------------------------------------------------------
    # lower vss
    rect m1 0 0.0 $width 0.8
    tie_strip p 0.5 0.32 [expr {$width - 0.5}] 0.48
    # middle vss
    rect m1 0 8.3 $width 9.1
    tie_strip p 0.5 8.62 [expr {$width - 0.5}] 8.78
    # side straps
    rect m1 0 0 0.4 9.1
    rect m1 [expr {$width - 0.4}] 0 $width 9.1
    # vdd and n-well tie
    rect nwell 0 18.6 $width $height
    rect m1 0 21.8 $width 22.6
    tie_strip n 0.5 22.12 [expr {$width - 0.5}] 22.28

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
            mos $cascode sg13_lv_nmos 2.5 0.5 [expr {$x - 0.75}] 5.0 top
            set units($column) [list $name $cascode $kind]
        }
        mos $name sg13_lv_nmos 2.5 2 $x 1.5 top
        incr column
    }

    # dummies, every terminal on vss
    foreach name {xdummy0 xdummy9} {
        foreach strip {left right} {
            set x [at $name $strip]
            line m1 $x 0.4 $x 1.6
        }
    }
    set x [at xdummy0 left]
    rect m1 [expr {$x - 0.13}] 3.8 [expr {$x + 0.52}] [at xdummy0 gate1]
    set x [at xdummy9 right]
    rect m1 [expr {$x - 0.52}] 3.8 [expr {$x + 0.13}] [at xdummy9 gate1]

    # iref gate line, then up on metal4 to the top edge
    set first [lindex $units(1) 0]
    set last  [lindex $units(8) 0]
    set irefx [expr {[at $last x] + 1.6}]
    rect m1 [expr {[at $first x] - [at $first gatew]}] 4.14 \
                 [expr {$irefx + 0.15}] 4.44
    stack $irefx 4.29 1 4 1 0.3
    line m4 $irefx 4.29 $irefx $height 0.3

    # sources down to vss, drains up to their cascodes, cascode drains
    # up to ib1 (8.4) and ib2 (9.05)
    foreach column [lsort -integer [array names units]] {
        lassign $units($column) mirror cascode kind
        set x [at $mirror right]
        line m1 $x 0.4 $x 1.6
        set x [at $mirror left]
        stack $x 3.6 1 2 1 0.3
        stack $x 5.4 1 2 1 0.3
        line m2 $x 3.6 $x 5.4
        set x [at $cascode right]
        set output [expr {$kind eq "a" ? 8.4 : 9.05}]
        stack $x 7.1 1 2 1 0.3
        stack $x $output 2 3 1 0.3
        line m2 $x 7.1 $x $output
    }

    # cascode gates, vcn for unit 0 and vcs for the rest
    foreach {net from to via} {vcn 1 2 6.6 vcs 3 8 19.4} {
        set left  [lindex $units($from) 1]
        set right [lindex $units($to) 1]
        rect m1 [expr {[at $left x] - [at $left gatew]}] 7.64 \
                     [expr {[at $right x] + [at $right gatew]}] 7.94
        stack $via 7.79 1 4 1 0.3
    }
    line m4 6.6 7.79 6.6 15.9 0.3
    line m4 19.4 7.79 19.4 16.6 0.3

    # outputs on metal3 to the side edges
    line m3 0 8.4 [expr {[at xmb3 right] + 0.15}] 8.4 0.4
    line m3 [expr {[at xmd0 right] - 0.15}] 9.05 $width 9.05 0.4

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
        mos $name $type $w $l $x $y $gate
    }

    # sources to the rails
    foreach {name strip} {xmr6 right xmr1 left xmr5 left xmt3 right xmi2 left} {
        set x [at $name $strip]
        line m1 $x 9.0 $x [expr {[at $name bottom] + 0.1}]
    }
    foreach {name strip} {xmp6 right xmp7 left xmi1 left} {
        set x [at $name $strip]
        line m1 $x [expr {[at $name top] - 0.1}] $x 21.9
    }

    # local links: nr, vcn diode, vcn and vcs nodes
    rect m1 [expr {[at xmr1 right] - 0.13}] 11.0 \
                 [expr {[at xmr2 left] + 0.13}] 11.4
    rect m1 12.9 9.9 [expr {[at xmr5 right] + 0.13}] \
                 [at xmr5 gate1]
    rect m1 [expr {[at xmr5 right] - 0.13}] 9.67 \
                 [expr {[at xmt1 left] + 0.13}] 10.03
    rect m1 [expr {[at xmt1 right] - 0.13}] 10.05 \
                 [expr {[at xmt3 left] + 0.13}] 10.35

    # pb diode and the shared pmos gate
    rect m1 [expr {[at xmp6 left] - 0.13}] 18.76 20.3 19.6
    rect m1 [expr {[at xmp6 x] - [at xmp6 gatew]}] 18.76 \
                 [expr {[at xmp7 x] + [at xmp7 gatew]}] 19.06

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
        line m3 $x0 $y $x1 $y 0.3
        set track($net) $y
    }
    stack 6.6 $track(vcn) 3 4 1 0.3
    stack 19.4 $track(vcs) 3 4 1 0.3
    stack $irefx $track(iref) 3 4 1 0.3
    stack 16.0 $track(hi) 3 4 1 0.3
    line m4 16.0 $track(hi) 16.0 $height 0.3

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
        set x [at $name $strip]
        stack $x $y 1 2 1 0.3
        stack $x $track($net) 2 3 1 0.3
        line m2 $x $y $x $track($net)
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
        set centre [at $name x]
        if {$x != $centre} {
            rect m1 [expr {min($x, $centre) - 0.13}] 18.76 \
                         [expr {max($x, $centre) + 0.13}] 19.06
        }
        line m1 $x [at $name gate0] $x $track($net)
        stack $x $track($net) 1 3 1 0.3
    }

    # --------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------
    pin iref m4 [expr {$irefx - 0.15}] [expr {$height - 0.3}] \
                [expr {$irefx + 0.15}] $height 1
    pin hi   m4 15.85 [expr {$height - 0.3}] 16.15 $height 2
    pin ib1  m3 0 8.2 0.4 8.6 3
    pin ib2  m3 [expr {$width - 0.4}] 8.85 $width 9.25 4
    pin vdd  m1 0 21.8 0.4 22.6 5
    pin vss  m1 0 0 0.4 0.8 6
    select clear
}

# ============================================================================
# Core: two OTAs and their bias, assembled
# ============================================================================
proc draw_core {} {
    draw_ota
    draw_bias
    foreach cell {ota bias} {
        load $cell
        select top cell
        set bounds($cell) [box values]
    }
    foreach pin {ib vcm vdd vss inp inn outp outn senp senn} {
        set level($pin) [pin_level ota $pin]
    }
    cellname create core
    load core

    # --------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------
    # OTA1 on the left, the bias column, OTA2 mirrored about it
    lassign $bounds(ota)  ox0 oy0 ox1 oy1
    lassign $bounds(bias) bx0 by0 bx1 by1
    set otaw   [expr {$ox1 - $ox0}]
    set otah   [expr {$oy1 - $oy0}]
    set biasw  [expr {$bx1 - $bx0}]
    set biash  [expr {$by1 - $by0}]
    set gap    5.6
    set biasx  [expr {$otaw + $gap}]
    set biasy  [expr {max(2.0, round(($otah - $biash) / 2.0))}]
    set ota2x  [expr {$biasx + $biasw + $gap}]
    set topy   [expr {max($otah, $biasy + $biash)}]
    set vcmy   [expr {$biasy - 1.0}]

    # The OTA whose supply and bias pins face away from the bias column is
    # the mirrored one.
    load ota
    lassign [label_box ib] x0 y0 x1 y1
    load core
    box values 0 0 0 0
    if {abs($x1 - $ox1) < 0.003} {
        getcell ota child $ox0 $oy0 parent 0 0
        identify x1
        getcell ota h child $ox1 $oy0 parent $ota2x 0
        identify x2
    } else {
        getcell ota h child $ox1 $oy0 parent 0 0
        identify x1
        getcell ota child $ox0 $oy0 parent $ota2x 0
        identify x2
    }
    getcell bias child $bx0 $by0 parent $biasx $biasy
    identify xb
    select clear

    # --------------------------------------------------------------------
    # Columns between each OTA and the bias
    # --------------------------------------------------------------------
    # Metal4 columns, counted from the OTA edge: vss, vdd, vcm, ib. Pins
    # reach them along their own metal, or on metal3 from a metal4 pin, so
    # that no stub crosses a column on the column's metal.
    set place {vss 1.6 0.8 vdd 2.8 0.8 vcm 3.7 0.3 ib 4.4 0.3}
    foreach {ota edge side output} [list x1 $otaw 1 ib1 x2 $ota2x -1 ib2] {
        foreach {net offset width} $place {
            set x [expr {$edge + $side * $offset}]
            set column($net) $x
            set ends($net) {}
        }

        # OTA pins, each on the edge that faces the bias
        foreach net {vss vdd vcm ib} {
            lassign [label_box $ota/$net] x0 y0 x1 y1
            set reach [expr {$side > 0 ? $x1 : $x0}]
            if {abs($reach - $edge) > 0.003} {
                error "$ota pin $net does not reach the edge facing the bias"
            }
            set y [expr {($y0 + $y1) / 2.0}]
            set thick [expr {max($y1 - $y0, 0.3) / 2.0}]
            set stub $level($net)
            if {$stub == 4} {
                set stub 3
                stack [expr {$edge + $side * 0.6}] $y 4 3
            }
            rect m$stub [expr {$side > 0 ? $x0 : $x1}] [expr {$y - $thick}] \
                             $column($net) [expr {$y + $thick}]
            set cuts [expr {$net in {vss vdd} ? 2 : 1}]
            stack $column($net) $y $stub 4 $cuts
            lappend ends($net) $y
        }

        # Bias pins: vss on the lower rail, vdd rail, the OTA's own output.
        # The rails run the full width, so each stub starts 0.2 um inside
        # the bias edge on the near side.
        set biasedge [expr {$side > 0 ? $biasx + 0.2 : $biasx + $biasw - 0.2}]
        foreach {net pin} [list vss vss vdd vdd ib $output] {
            lassign [label_box xb/$pin] x0 y0 x1 y1
            set y [expr {($y0 + $y1) / 2.0}]
            set thick [expr {($y1 - $y0) / 2.0}]
            set stub [expr {$net eq "ib" ? 3 : 1}]
            rect m$stub $biasedge [expr {$y - $thick}] \
                             $column($net) [expr {$y + $thick}]
            set cuts [expr {$net in {vss vdd} ? 2 : 1}]
            stack $column($net) $y $stub 4 $cuts
            lappend ends($net) $y
        }
        lappend ends(vcm) $vcmy
        stack $column(vcm) $vcmy 3 4

        foreach {net offset width} $place {
            set low  [expr {[tcl::mathfunc::min {*}$ends($net)] - 0.25}]
            set high [expr {[tcl::mathfunc::max {*}$ends($net)] + 0.25}]
            set half [expr {$width / 2.0}]
            rect m4 [expr {$column($net) - $half}] $low \
                         [expr {$column($net) + $half}] $high
        }
        set columns($ota) [array get column]
    }

    # --------------------------------------------------------------------
    # Sense resistors
    # --------------------------------------------------------------------
    # Each 190 um sense resistor is one straight rppd in a row under the
    # core, since the nodes between series bars made the small-signal
    # operating point singular. Each OTA's pair runs from its own senp and
    # senn pins toward the other OTA, and the far ends return to scm on a
    # metal3 track of their own. The senp bar starts 11.2 um in from its
    # pin so that it ends inside the core's outline.
    set middle [expr {$biasx + $biasw / 2.0}]
    set half   95.28
    set row    0
    foreach {ota track} {x1 -7.4 x2 -8.4} {
        lassign [label_box $ota/scm] x0 y0 x1 y1
        set xs   [expr {($x0 + $x1) / 2.0}]
        set ys   $y0
        set dir  [expr {$xs < $middle ? 1 : -1}]
        set far [list $xs]
        foreach {pin jog} {senp 11.2 senn 0} {
            lassign [label_box $ota/$pin] x0 y0 x1 y1
            set xp [expr {($x0 + $x1) / 2.0}]
            set xn [expr {$xp - $dir * $jog}]
            set xf [expr {$xn + 2.0 * $dir * $half}]
            set y  [expr {-2.0 - 1.4 * $row}]
            bar ${ota}_rs$pin [expr {$xn + $dir * $half}] $y 190
            rect m4 [expr {$xp - 0.15}] $y [expr {$xp + 0.15}] $y0
            stack $xp $y 3 4
            rect m3 $xp [expr {$y - 0.2}] $xn [expr {$y + 0.2}]
            stack $xn $y 1 3
            stack $xf $y 1 4
            rect m4 [expr {$xf - 0.15}] $track [expr {$xf + 0.15}] $y
            stack $xf $track 3 4
            lappend far $xf
            incr row
        }
        rect m4 [expr {$xs - 0.15}] $track [expr {$xs + 0.15}] $ys
        stack $xs $track 3 4
        rect m3 [expr {[tcl::mathfunc::min {*}$far] - 0.25}] \
                     [expr {$track - 0.2}] \
                     [expr {[tcl::mathfunc::max {*}$far] + 0.25}] \
                     [expr {$track + 0.2}]
    }

    # vcm under the bias, shared by both OTAs
    array set left  $columns(x1)
    array set right $columns(x2)
    rect m3 [expr {$left(vcm) - 0.15}] [expr {$vcmy - 0.25}] \
                 [expr {$right(vcm) + 0.15}] [expr {$vcmy + 0.25}]

    # --------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------
    set index 1
    foreach {ota suffix} {x1 1 x2 2} {
        foreach {pin name} {inp in?p inn in?n outp out?p outn out?n
                            senp sen?p senn sen?n} {
            lassign [label_box $ota/$pin] x0 y0 x1 y1
            pin [string map [list ? $suffix] $name] m$level($pin) \
                $x0 $y0 $x1 $y1 $index
            incr index
        }
    }
    pin vcm m3 [expr {$left(vcm) + 0.2}] [expr {$vcmy - 0.25}] \
               [expr {$left(vcm) + 0.7}] [expr {$vcmy + 0.25}] $index
    incr index

    # iref and hi on metal4 up to the top edge
    foreach pin {iref hi} {
        lassign [label_box xb/$pin] x0 y0 x1 y1
        pin $pin m4 $x0 $y0 $x1 $topy $index
        incr index
    }
    foreach net {vdd vss} {
        set x $left($net)
        lassign [label_box xb/$net] x0 y0 x1 y1
        pin $net m4 [expr {$x - 0.4}] [expr {$y0 - 0.25}] \
                    [expr {$x + 0.4}] [expr {$y1 + 0.25}] $index
        incr index
    }
    select clear
}

# ============================================================================
# Build and write
# ============================================================================
if {[catch {
    draw_core
    load core
    file mkdir [file dirname $core_gds]
    file delete $core_gds
    gds write $core_gds
    if {![file exists $core_gds]} {
        error "gds write made no $core_gds"
    }
} message]} {
    puts stderr "core.tcl: $message"
    exit 1
}
quit -noprompt
