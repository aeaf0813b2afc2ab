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
#   vdd   Metal3         y 74.1 to 74.9, left edge to its Metal4 strap at x 2.4
#   ib    Metal3         y 41.55, left edge
#   vcm   Metal3         y 42.5, left edge
#   inp   Metal4         x 25.0, top edge
#   inn   Metal4         x 26.0, top edge
#   outp  Metal4         x 106.5, top edge
#   outn  Metal4         x 107.3, top edge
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
    # The CMFB diodes and the vbn mirror use the sink unit as well.
    set size(bias)  {2 10 1}
    set size(load)  {2 10 2}
    set size(casc)  {2 10 0.25}
    set size(tail)  {2 10 1}
    set size(out)   {2 10 0.5}
    set size(in)    {6 10 0.5}
    set size(cmfb)  {4 10 0.5}
    set size(drive) {2 5 0.2}
    set size(fold)  {2 10 0.25}
    set size(cc)    {2 10 0.25}
    set count(load)  8
    set count(casc)  2
    set count(tail)  8
    set count(ctail) 16
    set count(out)   8
    set count(cmfb)  5
    set count(drive) 2
    set count(fold)  4
    set count(cc)    8
    set count(diode) 4
    set sink(w)    7.5
    set sink(l)    2
    set sink(half) {c2 a2 d1 b1 c2}

    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------
    set base(n2)  6.5
    set base(s2)  21.0
    set base(s1)  31.2
    set base(e2)  45.0
    set base(e1)  59.6
    set base(b)   74.0
    set base(a)   87.2
    set right  57.0
    set top    100.0
    set edge   112.0

    # Metal4 risers
    set rise(ib)    4.6
    set rise(vbn)   9.2
    set rise(vbnc)  13.0
    set rise(f1)    15.5
    set rise(f2)    16.3
    set rise(tail)  20.0
    set rise(inp)   25.0
    set rise(inn)   26.0
    set rise(vbpc)  56.25
    set rise(nbr)   58.7
    set rise(ibc)   60.0
    set rise(ncd)   62.0
    set rise(vcmfb) 64.0
    set rise(cd2)   66.0
    set rise(scm)   68.0
    set rise(vcm)   69.0
    set rise(ctail) 70.0
    set rise(x1)    74.7
    set rise(x2)    75.35
    set rise(vss)   84.0
    set rise(vdd)   93.5
    set rise(outp)  106.5
    set rise(outn)  107.3
    set rise(rz)    110.0

    # ------------------------------------------------------------------------
    # PMOS mirrors, loads and cascodes, vdd well
    # ------------------------------------------------------------------------
    set load1 [list p {*}$size(load) p1 ib vdd]
    set load2 [list p {*}$size(load) p2 ib vdd]
    set casc1 [list p {*}$size(casc) x1 vbpc p1]
    set casc2 [list p {*}$size(casc) x2 vbpc p2]
    row a 5 $base(a) [list [list p {*}$size(bias) ib ib vdd] \
        [list p {*}$size(bias) vbn ib vdd] [list p {*}$size(bias) vbnc ib vdd] \
        {*}[interleave $load1 $load2 $count(load)] 0.7 \
        {*}[interleave $casc1 $casc2 $count(casc)] {p 1 2 1 vbpc vbpc vdd}]
    set vbpcx [expr {[stub_x a vbpc end] + 0.65}]
    track a vdd  0 {2.0}
    track a ib   1 [list $rise(ib)]
    track a vbn  1
    track a vbnc 1
    track a vbpc 1 [list $rise(vbpc) $vbpcx]
    track a p1   2
    track a p2   3
    track a x1   4 [list $rise(x1)]
    track a x2   5 [list $rise(x2)]
    gates a ib   0 [list $rise(ib)]
    gates a vbpc 0 [list $vbpcx]
    m4 $vbpcx [gate_level a 0] [level a 1] [list [gate_level a 0] [level a 1]]

    set tail  [list p {*}$size(tail) tail ib vdd]
    set ctail [list p {*}$size(tail) ctail ib vdd]
    row b 5 $base(b) [concat [lrepeat $count(tail) $tail] \
                          [lrepeat $count(ctail) $ctail]]
    track b vdd   0 [list 2.0 $rise(vdd)]
    track b tail  1 [list $rise(tail)]
    track b ctail 2 [list $rise(ctail)]
    gates b ib    0 [list $rise(ib) $rise(ibc)]

    # Each output track lies between two vdd tracks.
    set out1 [list p {*}$size(out) outp ib vdd]
    set out2 [list p {*}$size(out) outn ib vdd]
    row c $right $base(e1) [centred $out1 $out2 $count(out)]
    track c vdd  0 [list $rise(vdd)]
    track c outp 1 [list $rise(outp)]
    track c vdd  2 [list $rise(vdd)]
    track c outn 3 [list [column_x c outp 0] $rise(outn)]
    track c vdd  4 [list $rise(vdd)]
    gates c ib   0 [list $rise(ibc)]

    set ends(b) [expr {$base(b) + 10.8}]
    set ends(a) [expr {$base(a) + 10.8}]
    set ends(c) [expr {$base(e1) + 10.8}]
    tie n 4.7 86.2 $ends(b)
    tie n 4.7 [expr {[column_x a vdd end] + 0.45}] $ends(a)
    tie n [expr {$right - 0.3}] 95.1 $ends(c)
    foreach row {a b} {
        m3 [expr {$ends($row) + 0.5}] 1.9 5.0 0.8
    }
    rect nwell 4.4 [expr {$base(b) - 0.5}] [expr {[column_x a vdd end] + 0.75}] \
        [expr {$ends(a) + 1.3}]
    rect nwell [expr {$right - 0.6}] [expr {$base(e1) - 0.5}] 95.4 [expr {$base(b)}]

    # ------------------------------------------------------------------------
    # Input quad, tail well
    # ------------------------------------------------------------------------
    # Common centroid ABBA over BAAB; the end dummies have every terminal on
    # the tail, so LVS drops them.
    set in1 [list p {*}$size(in) f1 inp tail]
    set in2 [list p {*}$size(in) f2 inn tail]
    set left  {p 1 10 0.5 tail left tail}
    set right_dummy {p 1 10 0.5 tail right tail}
    set quad1 [list $in1 $in2 $in2 $in1]
    set quad2 [list $in2 $in1 $in1 $in2]
    set ends(e) [row e1 5 $base(e1) [list $left {*}$quad1 {*}$quad1 $right_dummy]]
    row e2 5 $base(e2) [list $left {*}$quad2 {*}$quad2 $right_dummy]
    foreach row {e1 e2} {
        track $row tail 0 [list $rise(tail)]
        track $row f1   1 [list $rise(f1)]
        track $row f2   2 [list $rise(f2)]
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
    set well $ends(e)
    tie n 4.7 [expr {$well - 0.3}] [expr {$base(e2) + 10.8}]
    tie n 4.7 [expr {$well - 0.3}] $ends(c)
    rect nwell 4.4 [expr {$base(e2) - 0.5}] $well [expr {$ends(c) + 1.3}]

    # ------------------------------------------------------------------------
    # CMFB pair, ctail well
    # ------------------------------------------------------------------------
    set sense [list p {*}$size(cmfb) vcmfb scm ctail]
    set refer [list p {*}$size(cmfb) cd2 vcm ctail]
    set ends(f) [row f $right $base(e2) [interleave $sense $refer $count(cmfb)]]
    track f ctail 0 [list $rise(ctail)]
    track f vcmfb 1 [list $rise(vcmfb)]
    track f cd2   2 [list $rise(cd2)]
    gates f scm   0 [list $rise(scm)]
    gates f vcm   1 [list $rise(vcm)]
    tie n [expr {$right - 0.3}] [expr {$ends(f)}] [expr {$base(e2) + 10.8}]
    rect nwell [expr {$right - 0.6}] [expr {$base(e2) - 0.5}] \
        [expr {$ends(f) + 0.3}] [expr {$base(e2) + 12.1}]

    # ------------------------------------------------------------------------
    # NMOS sinks, CMFB diodes and bias
    # ------------------------------------------------------------------------
    # Common centroid over two rows, ABBA over BAAB, for both sink kinds
    # about one point. The end dummies have every terminal on vss, so LVS
    # drops them. xmb7 (vbpc) and xmb4 (nbr) follow the sinks, and the CMFB
    # diodes close the rows, interleaved and swapped from row to row.
    set kinds [dict create a {f1 vbn} b {f2 vbn} c {f1 vcmfb} d {f2 vcmfb}]
    set dummy [list n 1 $sink(w) $sink(l) vss]
    set diode1 [list n 2 $sink(w) $sink(l) ncd vcmfb vss]
    set diode2 [list n 2 $sink(w) $sink(l) cd2 cd2 vss]
    set upper [mirrored $sink(half) {a b b a c d d c}]
    set lower [lmap unit $upper {string map {a b b a c d d c} $unit}]
    foreach {name order extra diodes} [list \
            s1 $upper vbpc [interleave $diode1 $diode2 $count(diode)] \
            s2 $lower nbr  [interleave $diode2 $diode1 $count(diode)]] {
        set units [list [linsert $dummy 5 left vss]]
        foreach unit $order {
            lassign [dict get $kinds [string index $unit 0]] drain gate
            lappend units [list n [string range $unit 1 end] \
                $sink(w) $sink(l) $drain $gate vss]
        }
        lappend units [linsert $dummy 5 right vss] \
            [list n 2 $sink(w) $sink(l) $extra vbn vss] {*}$diodes
        set ends(s) [row $name 5 $base($name) $units]
        track $name vss    0 [list 0.9 $rise(vss)]
        track $name f1     1 [list $rise(f1)]
        track $name f2     2 [list $rise(f2)]
        track $name $extra 1 [list $rise($extra)]
        track $name ncd    1 [list $rise(ncd)]
        track $name cd2    2 [list $rise(cd2)]
        gates $name vbn    0 [list $rise(vbn)]
        gates $name vcmfb  1 [list $rise(vcmfb)]
        gates $name cd2    2 [list $rise(cd2)]
        foreach side {left right} {
            set x [stub_x $name $side]
            gates $name $side 2
            m4 $x [gate_level $name 2] [level $name 0] \
                [list [gate_level $name 2] [level $name 0]]
        }
    }

    set drive1 [list n {*}$size(drive) outp x1 vss]
    set drive2 [list n {*}$size(drive) outn x2 vss]
    set fold1  [list n {*}$size(fold) x1 vbnc f1]
    set fold2  [list n {*}$size(fold) x2 vbnc f2]
    set cc     [list n {*}$size(cc) vcmfb vbnc ncd]
    set x 5.0
    foreach unit [list {n 1 1.5 1} {*}[lrepeat [expr {2 * $count(fold)}] $fold1] \
            {n 2 10 0.25}] {
        lassign $unit kind nf w l
        set x [expr {$x + $nf * ($l + 0.38) + 0.6}]
    }
    set units [lrepeat $count(cc) $cc]
    lappend units 1.2 {*}[interleave $drive1 $drive2 $count(drive)]
    set gap [expr {$right + 3.0 - $x}]
    row n2 5 $base(n2) [list {n 1 1.5 1 vss vbnc vbnc} \
        {*}[interleave $fold1 $fold2 $count(fold)] {n 2 10 0.25 vbn vbnc nbr} \
        $gap {*}$units]
    set diodex [column_x n2 vbnc 0]
    set drivex [column_x n2 outp 0]
    track n2 vss   0 {0.9} -1e9 [expr {$diodex - 0.5}]
    track n2 vbnc  0 {} [expr {$diodex - 0.5}] [expr {$diodex + 0.5}]
    track n2 x1    0 [list $rise(x1)] -1e9 [expr {$drivex - 1.0}]
    track n2 x2    1 [list $rise(x2)]
    track n2 f1    2 [list $rise(f1)]
    track n2 f2    3 [list $rise(f2)]
    track n2 vcmfb 4 [list $rise(vcmfb)]
    track n2 ncd   5 [list $rise(ncd)]
    track n2 vbn   6 [list $rise(vbn)]
    track n2 nbr   7 [list $rise(nbr)]
    # Each output track lies between two vss tracks.
    foreach i {0 2 4} {
        track n2 vss $i [list $rise(vss)] [expr {$drivex - 1.0}] 1e9
    }
    track n2 outp  1 [list $rise(outp)] [expr {$drivex - 1.0}] 1e9
    track n2 outn  3 [list [expr {$drivex - 0.15}] $rise(outn)] \
        [expr {$drivex - 1.0}] 1e9
    gates n2 vbnc  0 [list $diodex $rise(vbnc)]
    gates n2 x1    1 [list $rise(x1)]
    gates n2 x2    2 [list $rise(x2)]
    m4 $diodex [gate_level n2 0] [level n2 0] [list [gate_level n2 0] [level n2 0]]

    # substrate ties between the NMOS rows and along the bottom edge
    set tiex [expr {$ends(s) + 0.3}]
    foreach y [list [expr {$base(n2) + 10.8}] [expr {$base(s1) + 8.3}]] {
        tie p 4.7 $tiex $y
        m3 [expr {$y + 0.5}] 0.4 5.0 0.8
        cut via3 0.9 [expr {$y + 0.5}] 0.8 0.4
    }
    tie p 0.6 [expr {$edge - 1.0}] 0.4
    rect m3 0.4 0.5 1.0 1.3

    # ------------------------------------------------------------------------
    # Nulling resistors and MIM capacitors
    # ------------------------------------------------------------------------
    # cap_cmim stops at 30 um, so each Miller capacitor is three 18 by 30 um
    # units in a row with bridged plates.
    set units {1 2 3}
    set mim [expr {$edge + 0.6}]
    foreach {cap y0} {xcca 23.5 xccb 56.5} {
        foreach unit $units {
            set x [expr {$mim + 9.0 + ($unit - 1) * 20.7}]
            part ${cap}$unit cap_cmim $x [expr {$y0 + 15.0}] w 18 l 30 doports 0
        }
        foreach unit [lrange $units 1 end] {
            set x [expr {$mim + ($unit - 1) * 20.7}]
            rect m6 [expr {$x - 3.82}] [expr {$y0 + 13.0}] \
                [expr {$x + 1.18}] [expr {$y0 + 17.0}]
            rect m5 [expr {$x - 2.82}] [expr {$y0 + 2.0}] \
                [expr {$x + 0.18}] [expr {$y0 + 6.0}]
        }
    }
    foreach {cap x} [list xcsa [expr {$mim + 7.05}] xcsb [expr {$mim + 24.05}]] {
        part $cap cap_cmim $x 14.65 w 14.1 l 14.1 doports 0
    }

    # plate connections
    set hook [expr {$mim + 0.4}]
    top_plate    $rise(outp) 52.0 [expr {$hook - 1.0 - $rise(outp)}] 0
    top_plate    $rise(outn) 85.0 [expr {$hook - 1.0 - $rise(outn)}] 0
    top_plate    [expr {$mim + 2.4}] 3.6 0 4.4
    bottom_plate [expr {$mim + 10.4}] 5.6 0 1.4
    top_plate    [expr {$mim + 19.4}] 3.6 0 4.4
    bottom_plate [expr {$mim + 27.4}] 5.6 0 1.4

    # nulling resistors: x side below, plate side above
    foreach {name low} [list xrza [level s2 7] xrzb [level c 9]] {
        set y0 [expr {$low + 2.33}]
        part $name rppd $rise(rz) $y0 w 1 l 4.1 bar 0 guard 0 vias 0 doports 0
        stack $rise(rz) [expr {$y0 + 2.33}] 1 4
        bottom_plate $rise(rz) [expr {$y0 + 2.33}] [expr {$edge - $rise(rz)}] 0
        stack $rise(rz) $low 1 3
    }
    m3 [level s2 7] [expr {$rise(x1) - 0.15}] [expr {$rise(rz) + 0.2}]
    m3 [level c 9]  [expr {$rise(x2) - 0.15}] [expr {$rise(rz) + 0.2}]

    # ------------------------------------------------------------------------
    # Bottom channel: senp, senn, scm
    # ------------------------------------------------------------------------
    m3 2.0 5.85 [expr {$mim + 2.55}]
    m3 2.7 33.45 [expr {$mim + 19.55}]
    m3 3.4 18.45 [expr {$mim + 27.55}]
    m4 [expr {$mim + 2.4}] 2.0 3.6 {2.0}
    m4 [expr {$mim + 19.4}] 2.7 3.6 {2.7}
    m4 [expr {$mim + 10.4}] 3.4 5.6 {3.4}
    m4 [expr {$mim + 27.4}] 3.4 5.6 {3.4}
    m4 19.8 0 3.4 {3.4}
    rect m4 19.65 0 19.95 0.5
    label scm c m4
    m4 $rise(scm) 3.4 [gate_level f 0] [list 3.4 [gate_level f 0]]

    # ------------------------------------------------------------------------
    # Vertical wiring, Metal4
    # ------------------------------------------------------------------------
    set tie(s) [expr {$base(s1) + 8.8}]
    set tie(n) [expr {$base(n2) + 11.3}]
    set tie(e) [expr {$base(e2) + 11.3}]
    set tie(c) [expr {$ends(c) + 0.5}]
    m4 $rise(ib) 41.55 [level a 1] [list 41.55 [gate_level b 0] \
        [gate_level a 0] [level a 1]]
    m4 $rise(ibc) [gate_level c 0] [gate_level b 0] \
        [list [gate_level c 0] [gate_level b 0]]
    m4 $rise(vbn) [level n2 6] [level a 1] [list [level n2 6] \
        [gate_level s2 0] [gate_level s1 0] [level a 1]]
    m4 $rise(vbnc) [gate_level n2 0] [level a 1] \
        [list [gate_level n2 0] [level a 1]]
    foreach net {f1 f2} i {1 2} j {2 3} {
        m4 $rise($net) [level n2 $j] [level e1 $i] [list [level n2 $j] \
            [level s2 $i] [level s1 $i] [level e2 $i] [level e1 $i]]
    }
    m4 $rise(tail) [level e2 0] [level b 1] [list [level e2 0] $tie(e) \
        [level e1 0] $tie(c) [level b 1]]
    foreach net {inp inn} j {0 1} {
        m4 $rise($net) [gate_level e2 $j] $top \
            [list [gate_level e2 $j] [gate_level e1 $j]]
    }
    m4 $rise(vbpc) [level s1 1] [level a 1] [list [level s1 1] [level a 1]]
    m4 $rise(nbr) [level n2 7] [level s2 1] [list [level n2 7] [level s2 1]]
    m4 $rise(ncd) [level n2 5] [level s1 1] [list [level n2 5] \
        [level s2 1] [level s1 1]]
    m4 $rise(vcmfb) [level n2 4] [level f 1] [list [level n2 4] \
        [gate_level s2 1] [gate_level s1 1] [level f 1]]
    m4 $rise(cd2) [gate_level s2 2] [level f 2] [list [gate_level s2 2] \
        [level s2 2] [gate_level s1 2] [level s1 2] [level f 2]]
    m4 $rise(vcm) 42.5 [gate_level f 1] [list 42.5 [gate_level f 1]]
    m4 $rise(ctail) [level f 0] [level b 2] [list [level f 0] $tie(e) \
        [level b 2]]
    m4 $rise(x1) [gate_level n2 1] [level a 4] [list [gate_level n2 1] \
        [level n2 0] [level s2 7] [level a 4]]
    m4 $rise(x2) [gate_level n2 2] [level a 5] [list [gate_level n2 2] \
        [level n2 1] [level c 9] [level a 5]]
    m4 $rise(vss) 0.9 $tie(s) [list 0.9 [level n2 0] [level n2 2] \
        [level n2 4] $tie(n) \
        [level s2 0] [level s1 0] $tie(s)]
    m4 $rise(vdd) [level c 0] [level b 0] [list [level c 0] [level c 2] \
        [level c 4] $tie(c) [level b 0]]
    foreach net {outp outn} i {1 3} j {1 3} {
        m4 $rise($net) [level n2 $j] $top [list [level n2 $j] [level c $i]]
    }

    # ------------------------------------------------------------------------
    # Supplies and pins
    # ------------------------------------------------------------------------
    rect m4 0.4 0.4 1.4 [expr {$tie(s) + 0.4}]
    cut via3 0.9 0.9 0.8 0.4
    foreach row {n2 s2 s1} {
        cut via3 0.9 [level $row 0] 0.8 0.4
    }
    rect m4 1.9 [expr {$base(b) - 0.2}] 2.9 [expr {$ends(a) + 1.0}]
    foreach row {a b} {
        cut via3 2.4 [level $row 0] 0.8 0.4
        cut via3 2.4 [expr {$ends($row) + 0.5}] 0.8 0.4
    }
    m3 41.55 0 [expr {$rise(ib) + 0.15}]
    m3 42.5 0 [expr {$rise(vcm) + 0.15}]
    m4 6.0  0 2.0 {2.0}
    m4 33.6 0 2.7 {2.7}

    cut via3 0.9 10.0 0.8 0.4
    pin vss  m3 0.0  9.6 1.4 10.4
    pin vdd  m3 0.0 [expr {[level b 0] - 0.4}] 2.9 [expr {[level b 0] + 0.4}]
    pin ib   m3 0.0 41.35 0.5 41.75
    pin vcm  m3 0.0 42.3 0.5 42.7
    foreach net {inp inn outp outn} {
        pin $net m4 [expr {$rise($net) - 0.15}] [expr {$top - 0.5}] \
            [expr {$rise($net) + 0.15}] $top
    }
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
