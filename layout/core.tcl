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
#   vdd   Metal3         on the tail row's vdd track, left edge to x 2.4
#   ib    Metal3         y 43.55, left edge
#   vcm   Metal3         y 44.5, left edge
#   inp   Metal4         x 25.0, top edge
#   inn   Metal4         x 26.0, top edge
#   outp  Metal4         beside the second-stage NMOS, top edge
#   outn  Metal4         beside the second-stage NMOS, top edge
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
    # the tails). Two-finger units put the drain of the signal node in the
    # middle column, so that node has one diffusion column per unit.
    set size(bias)  {1 20 1}
    set size(load)  {2 20 2}
    set size(casc)  {2 20 0.25}
    set size(tail)  {2 20 1}
    set size(out)   {2 20 0.5}
    set size(in)    {6 20 0.5}
    set size(cmfb)  {2 20 0.5}
    set size(drive) {1 20 0.2}
    set size(fold)  {2 20 0.25}
    set size(cc)    {2 20 0.25}
    set size(diode) {2 7.5 2}
    set count(load)  4
    set count(tail)  4
    set count(ctail) 8
    set count(out)   4
    set count(cmfb)  5
    set count(fold)  2
    set count(cc)    4
    set count(diode) 4
    set sink(w)    7.5
    set sink(l)    2
    set sink(half) {c2 a2 d1 b1 c2}

    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------
    # Band 1 holds the fold node: input quad, sinks and fold cascodes side by
    # side on one base, so f1 and f2 run on one track each. The second-stage
    # NMOS sits at the fold cascodes, the PMOS cascodes right above them in
    # band 2 and the nulling resistors beside them, which keeps x1 and x2 short.
    set base(d2) 5.8
    set base(d1) 16.0
    set base(1)  28.0
    set base(s1) 38.2
    set base(2)  52.6
    set base(3)  81.2
    set top    104.0
    set edge   121.0
    set start(sink)  36.5
    set start(fold)  87.0
    set start(cmfb)  58.0

    # Metal4 risers
    set rise(ib)    4.6
    set rise(tail)  20.0
    set rise(inp)   25.0
    set rise(inn)   26.0
    set rise(f1)    32.8
    set rise(f2)    33.6
    set rise(vbn)   34.4
    set rise(vcmfb) 35.2
    set rise(ibc)   48.6
    set rise(vdda)  49.4
    set rise(ctail) 55.4
    set rise(cd2)   56.2
    set rise(vcm)   57.0
    set rise(scm)   82.6
    set rise(vss)   86.2
    set rise(vcmfb2) 87.4
    set rise(ncd)   88.2
    set rise(vbnc)  89.0
    set rise(vbn2)  89.8
    set rise(nbr)   90.6
    set rise(vbpc)  91.4
    set rise(vdd)   110.0
    set rise(zb)    115.5

    # ------------------------------------------------------------------------
    # Band 1: input quad e2, sinks, fold cascodes and second-stage NMOS
    # ------------------------------------------------------------------------
    # Common centroid ABBA over BAAB; the end dummies have every terminal on
    # the tail, so LVS drops them.
    set in1 [list p {*}$size(in) tail inp f1]
    set in2 [list p {*}$size(in) tail inn f2]
    set left  {p 1 20 0.5 tail left tail}
    set right {p 1 20 0.5 tail right tail}
    set quad1 [list $in1 $in2 $in2 $in1]
    set quad2 [list $in2 $in1 $in1 $in2]
    # The quad's tracks run over the middle of its fingers, where alone its
    # stripes reach Metal2.
    set well [row e2 5 $base(1) [list $left {*}$quad2 $right] 35]
    row e1 5 $base(2) [list $left {*}$quad1 $right] 35
    set quad(tail) 13
    set quad(f1)   9
    set quad(f2)   11
    foreach row {e1 e2} {
        track $row tail $quad(tail) [list $rise(tail)]
        track $row f1   $quad(f1) [list $rise(f1)]
        track $row f2   $quad(f2) [list $rise(f2)]
        gates $row left  0
        gates $row right 0
        gates $row inp  0 [list $rise(inp)]
        gates $row inn  1 [list $rise(inn)]
        foreach side {left right} {
            set x [stub_x $row $side]
            m4 $x [gate_level $row 0] [level $row $quad(tail)] \
                [list [gate_level $row 0] [level $row $quad(tail)]]
        }
    }

    # A 20 um row needs a well tie on both sides for LU.a.
    set ends(e0) [expr {$base(1) - 4.2}]
    set ends(e2) [expr {$base(1) + 20.8}]
    set ends(e1) [expr {$base(2) + 20.8}]
    foreach row {e0 e1 e2} {
        tie n 4.7 [expr {$well - 0.3}] $ends($row)
    }
    rect nwell 4.4 [expr {$ends(e0) - 0.3}] $well [expr {$ends(e1) + 1.3}]

    # Sinks: common centroid over two rows, ABBA over BAAB, for both sink
    # kinds about one point. The end dummies have every terminal on vss, so
    # LVS drops them.
    set kinds [dict create a {f1 vbn} b {f2 vbn} c {f1 vcmfb} d {f2 vcmfb}]
    set dummy [list n 1 $sink(w) $sink(l) vss]
    set upper [mirrored $sink(half) {a b b a c d d c}]
    set lower [lmap unit $upper {string map {a b b a c d d c} $unit}]
    foreach {name order y} [list s1 $upper $base(s1) s2 $lower $base(1)] {
        set units [list [linsert $dummy 5 left vss]]
        foreach unit $order {
            lassign [dict get $kinds [string index $unit 0]] drain gate
            set fingers [string range $unit 1 end]
            if {$fingers == 2} {
                lappend units [list n 2 $sink(w) $sink(l) vss $gate $drain]
            } else {
                lappend units [list n 1 $sink(w) $sink(l) $drain $gate vss]
            }
        }
        lappend units [linsert $dummy 5 right vss]
        row $name $start(sink) $y $units
        track $name vss 0 [list $rise(vss)]
        track $name f1  1 [list $rise(f1)]
        track $name f2  5 [list $rise(f2)]
        gates $name vbn   0 [list $rise(vbn)]
        gates $name vcmfb 1 [list $rise(vcmfb)]
        foreach side {left right} {
            set x [stub_x $name $side]
            gates $name $side 2
            m4 $x [gate_level $name 2] [level $name 0] \
                [list [gate_level $name 2] [level $name 0]]
        }
    }

    # Fold row: vbn cascode, CMFB cascode, fold cascodes, second stage
    set fold1  [list n {*}$size(fold) f1 vbnc x1]
    set fold2  [list n {*}$size(fold) f2 vbnc x2]
    set drive1 [list n {*}$size(drive) vss x1 outp]
    set drive2 [list n {*}$size(drive) outn x2 vss]
    set cc     [list n {*}$size(cc) vcmfb vbnc ncd]
    set units [list {n 1 20 0.25 vbn vbnc nbr} {*}[lrepeat $count(cc) $cc]]
    set start(casc) [expr {$start(fold) + 0.93 + 0.3 + $count(cc) * 1.86}]
    # Spacers between the fold units keep the f1 and f2 stripes apart.
    lappend units $fold1 1.0 $fold2 1.0 $fold1 1.0 $fold2 $drive1 $drive2
    set ends(n) [row n $start(fold) $base(1) $units]
    set rise(rza) [expr {$ends(n) + 2.2}]
    set rise(rzb) [expr {$rise(rza) + 1.8}]
    set rise(outp) [expr {[column_x n outp] - 0.1}]
    set rise(outn) [expr {[column_x n outn] + 0.1}]
    set rise(x1)   [expr {$rise(outp) - 0.8}]
    set rise(x2)   [expr {$rise(outn) + 0.8}]
    track n vss   0 [list $rise(vss)]
    track n f1    1 [list $rise(f1)]
    track n f2    5 [list $rise(f2)]
    track n x1    3 [list $rise(x1) $rise(rza)]
    track n vcmfb 6 [list $rise(vcmfb2)]
    track n outp 12 [list $rise(outp)]
    track n outn 12 [list $rise(outn)]
    track n ncd   7 [list $rise(ncd)]
    track n vbn   8 [list $rise(vbn2)]
    track n nbr   9 [list $rise(nbr)]
    track n x2   11 [list $rise(x2) $rise(rzb)]
    gates n vbnc  0 [list $rise(vbnc)]
    gates n x1    1 [list $rise(x1)]
    gates n x2    2 [list $rise(x2)]

    # ------------------------------------------------------------------------
    # Band 0: CMFB diodes and NMOS bias
    # ------------------------------------------------------------------------
    # Two rows of 7.5u/2u fingers like the sinks, the diodes ABAB over BABA.
    # The vbn and vbpc sinks close the upper row, the vbnc diode the lower
    # one, so the lower row needs only two gate tracks. The gap before the
    # vbnc diode keeps its vbnc column right of the vss riser, since vss and
    # vbnc share track 0 of the lower row.
    set diode1 [list n {*}$size(diode) vss vcmfb ncd]
    set diode2 [list n {*}$size(diode) vss cd2 cd2]
    row d1 $start(sink) $base(d1) [list \
        {*}[interleave $diode1 $diode2 $count(diode)] \
        {n 2 7.5 2 vss vbn nbr} {n 2 7.5 2 vss vbn vbpc}]
    track d1 vss   0 [list $rise(vss)]
    track d1 ncd   1 [list $rise(ncd)]
    track d1 cd2   2 [list $rise(cd2)]
    track d1 nbr   3 [list $rise(nbr)]
    track d1 vbpc  4 [list $rise(vbpc)]
    gates d1 vcmfb 0 [list $rise(vcmfb) $rise(vcmfb2)]
    gates d1 cd2   1 [list $rise(cd2)]
    gates d1 vbn   2 [list $rise(vbn) $rise(vbn2)]

    row d2 $start(sink) $base(d2) [list \
        {*}[interleave $diode2 $diode1 $count(diode)] \
        5.96 {n 1 1.75 1 vss vbnc vbnc}]
    set diodex [column_x d2 vbnc 0]
    track d2 vss   0 [list $rise(vss)] -1e9 [expr {$diodex - 0.5}]
    track d2 vbnc  0 [list $rise(vbnc)] [expr {$diodex - 0.5}] 1e9
    track d2 ncd   1 [list $rise(ncd)]
    track d2 cd2   2 [list $rise(cd2)]
    gates d2 vcmfb 0 [list $rise(vcmfb)]
    gates d2 cd2   1 [list $rise(cd2)]
    gates d2 vbnc  1 [list $rise(vbnc)]

    # ------------------------------------------------------------------------
    # Band 2: PMOS loads, cascodes and second stage, vdd well
    # ------------------------------------------------------------------------
    # The PMOS cascodes stand right above the fold cascodes. Each output
    # track lies between two vdd tracks.
    set load1 [list p {*}$size(load) vdd ib p1]
    set load2 [list p {*}$size(load) vdd ib p2]
    set casc1 [list p {*}$size(casc) p1 vbpc x1]
    set casc2 [list p {*}$size(casc) p2 vbpc x2]
    set out1  [list p {*}$size(out) vdd ib outp]
    set out2  [list p {*}$size(out) vdd ib outn]
    set start(a) [expr {$start(casc) - 2 * $count(load) * 5.36 - 2.68}]
    set ends(a) [row a $start(a) $base(2) [list {p 1 2 1 vbpc vbpc vdd} 0.7 \
        {*}[interleave $load1 $load2 $count(load)] \
        $casc1 1.0 $casc2 0.7 {*}[centred $out1 $out2 $count(out)]]]
    set bpcx [column_x a vbpc 0]
    track a vdd  0 [list $rise(vdda) $rise(vdd)]
    track a vbpc 1 {} -1e9 [expr {$bpcx + 0.5}]
    track a p1   1 {} [expr {$bpcx + 0.5}] [expr {$start(casc) + 2.0}]
    track a outp 1 [list $rise(outp)] [expr {$start(casc) + 2.0}] 1e9
    track a p2   2 {} -1e9 [expr {$start(casc) + 4.5}]
    track a vdd  2 [list $rise(vdd)] [expr {$start(casc) + 4.5}] 1e9
    track a outn 3 [list [column_x a outp 0] $rise(outn)]
    track a vdd  4 [list $rise(vdd)] [expr {$start(casc) + 4.5}] 1e9
    track a x1   5 [list $rise(x1)]
    track a x2   6 [list $rise(x2)]
    gates a ib   0 [list $rise(ibc)]
    gates a vbpc 1 [list $bpcx $rise(vbpc)]
    m4 $bpcx [gate_level a 1] [level a 1] [list [gate_level a 1] [level a 1]]
    foreach y [list $ends(e2) $ends(e1)] {
        tie n [expr {$start(a) - 1.5}] [expr {$ends(a) - 0.3}] $y
    }
    rect nwell [expr {$start(a) - 1.8}] [expr {$ends(e2) - 0.3}] \
        $ends(a) [expr {$ends(e1) + 1.3}]

    # ------------------------------------------------------------------------
    # Band 3: tails and PMOS bias, vdd well; CMFB pair, ctail well
    # ------------------------------------------------------------------------
    set tail  [list p {*}$size(tail) vdd ib tail]
    set ctail [list p {*}$size(tail) vdd ib ctail]
    set ends(b) [row b 5 $base(3) [list {*}[lrepeat $count(tail) $tail] \
        {*}[lrepeat $count(ctail) $ctail] [list p {*}$size(bias) ib ib vdd] \
        {p 2 9.5 1 vdd ib vbn} [list p {*}$size(bias) vbnc ib vdd]]]
    track b vdd   0 [list 2.0 $rise(vdda)]
    track b tail  1 [list $rise(tail)]
    track b ctail 2 [list $rise(ctail)]
    track b ib    3 [list $rise(ib)]
    track b vbn   4 [list $rise(vbn)]
    track b vbnc  5 [list $rise(vbnc)]
    gates b ib    0 [list $rise(ib) $rise(ibc)]

    set sense [list p {*}$size(cmfb) ctail scm vcmfb]
    set refer [list p {*}$size(cmfb) ctail vcm cd2]
    set ends(f) [row f $start(cmfb) $base(3) [interleave $sense $refer $count(cmfb)]]
    track f ctail 0 [list $rise(ctail)]
    track f vcmfb 1 [list $rise(vcmfb)]
    track f cd2   2 [list $rise(cd2)]
    gates f scm   0 [list $rise(scm)]
    gates f vcm   1 [list $rise(vcm)]

    set ends(3) [expr {$base(3) + 20.8}]
    set ends(b0) [expr {$base(3) - 4.4}]
    foreach y [list $ends(b0) $ends(3)] {
        tie n 4.7 [expr {$ends(b) - 0.3}] $y
        tie n [expr {$start(cmfb) - 3.0}] [expr {$ends(f) - 0.3}] $y
        m3 [expr {$y + 0.5}] 1.9 5.0 0.8
    }
    rect nwell 4.4 [expr {$ends(b0) - 0.3}] $ends(b) [expr {$ends(3) + 1.3}]
    rect nwell [expr {$start(cmfb) - 3.3}] [expr {$ends(b0) - 0.3}] \
        $ends(f) [expr {$ends(3) + 1.3}]

    # ------------------------------------------------------------------------
    # Substrate ties
    # ------------------------------------------------------------------------
    set tie(d) [expr {$base(d1) + 8.3}]
    set tie(s) [expr {$base(s1) + 8.3}]
    tie p [expr {$start(sink) - 1.3}] [expr {$edge - 1.0}] $tie(d)
    tie p [expr {$start(sink) - 0.3}] [expr {$start(fold) - 0.35}] $tie(s)
    tie p 0.6 [expr {$edge - 1.0}] 0.4

    # The far end of the fold row lies beyond 20 um of the row ties, so a
    # strip tie stands beside it, strapped to the last vss column.
    set x [expr {$ends(n) + 0.2}]
    tie_strip p $x [expr {$base(1) + 0.2}] [expr {$x + 0.16}] [expr {$base(1) + 19.8}]
    rect m1 [expr {$x - 0.05}] [expr {$base(1) + 0.1}] [expr {$x + 0.21}] \
        [expr {$base(1) + 19.9}]
    rect m1 [expr {[column_x n vss end] - 0.1}] [expr {$base(1) + 0.3}] \
        [expr {$x + 0.16}] [expr {$base(1) + 0.8}]
    rect m3 0.4 0.5 1.0 1.3

    # ------------------------------------------------------------------------
    # Nulling resistors and MIM capacitors
    # ------------------------------------------------------------------------
    # cap_cmim stops at 30 um, so each Miller capacitor is three 18 by 30 um
    # units in a row with bridged plates.
    set units {1 2 3}
    set mim [expr {$edge + 0.6}]
    foreach {cap y0} {xcca 27.0 xccb 60.0} {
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
    foreach {cap x} [list xcsa [expr {$mim + 9.0}] xcsb [expr {$mim + 29.0}]] {
        part $cap cap_cmim $x 15.9 w 18 l 18 doports 0
    }

    # plate connections
    set hook [expr {$mim + 0.4}]
    top_plate    $rise(outp) 47.0 [expr {$hook - 1.0 - $rise(outp)}] 0
    top_plate    $rise(outn) 87.0 [expr {$hook - 1.0 - $rise(outn)}] 0
    top_plate    [expr {$mim + 2.4}] 2.9 0 5.1
    bottom_plate [expr {$mim + 10.4}] 5.6 0 1.4
    top_plate    [expr {$mim + 22.4}] 2.9 0 5.1
    bottom_plate [expr {$mim + 30.4}] 5.6 0 1.4

    # Nulling resistors beside the second stage, x side below. The xccb side
    # climbs on Metal5 along the capacitor column to clear the outp plate pad.
    set rzl 4.6
    set reach [expr {$rzl / 2.0 + 0.28}]
    set low(rza) [level n 3]
    set low(rzb) [level n 11]
    foreach {name rz} {xrza rza xrzb rzb} {
        set y0 [expr {$low($rz) + $reach}]
        set x  $rise($rz)
        part $name rppd $x $y0 w 1 l $rzl bar 0 guard 0 vias 0 doports 0
        stack $x [expr {$y0 + $reach}] 1 4
        stack $x $low($rz) 1 3
        set high($rz) [expr {$y0 + $reach}]
    }
    bottom_plate $rise(rza) $high(rza) [expr {$edge - $rise(rza)}] 0
    bottom_plate $rise(rzb) $high(rzb) [expr {$rise(zb) - $rise(rzb)}] 0
    rect m5 [expr {$rise(zb) - 0.6}] $high(rzb) [expr {$rise(zb) + 0.6}] 62.6
    rect m5 [expr {$rise(zb) - 0.6}] 61.4 [expr {$edge + 0.6}] 62.6

    # ------------------------------------------------------------------------
    # Bottom channel: senp, senn, scm
    # ------------------------------------------------------------------------
    m3 2.0 5.85 [expr {$mim + 2.55}]
    m3 2.7 33.45 [expr {$mim + 22.55}]
    m3 3.4 18.45 [expr {$mim + 30.55}]
    m4 [expr {$mim + 2.4}] 2.0 3.6 {2.0}
    m4 [expr {$mim + 22.4}] 2.7 3.6 {2.7}
    m4 [expr {$mim + 10.4}] 3.4 5.6 {3.4}
    m4 [expr {$mim + 30.4}] 3.4 5.6 {3.4}
    m4 19.8 0 3.4 {3.4}
    rect m4 19.65 0 19.95 0.5
    label scm c m4
    m4 $rise(scm) 3.4 [gate_level f 0] [list 3.4 [gate_level f 0]]

    # ------------------------------------------------------------------------
    # Vertical wiring, Metal4
    # ------------------------------------------------------------------------
    set tie(e2) [expr {$ends(e2) + 0.5}]
    set tie(e1) [expr {$ends(e1) + 0.5}]
    set tie(3)  [expr {$ends(3) + 0.5}]
    set tie(e0) [expr {$ends(e0) + 0.5}]
    set tie(b0) [expr {$ends(b0) + 0.5}]
    foreach net {f1 f2} i {1 5} {
        m4 $rise($net) [level s2 $i] [level e1 $quad($net)] [list [level s2 $i] \
            [level e2 $quad($net)] [level s1 $i] [level e1 $quad($net)]]
    }
    m4 $rise(tail) $tie(e0) [level b 1] [list $tie(e0) [level e2 $quad(tail)] \
        $tie(e2) [level e1 $quad(tail)] $tie(e1) [level b 1]]
    foreach net {inp inn} j {0 1} {
        m4 $rise($net) [gate_level e2 $j] $top \
            [list [gate_level e2 $j] [gate_level e1 $j]]
    }
    m4 $rise(ib) 43.55 [level b 3] [list 43.55 [gate_level b 0] [level b 3]]
    m4 $rise(ibc) [gate_level a 0] [gate_level b 0] \
        [list [gate_level a 0] [gate_level b 0]]
    m4 $rise(vdda) $tie(e2) [level b 0] [list $tie(e2) [level a 0] $tie(e1) \
        $tie(b0) [level b 0]]
    m4 $rise(vdd) $tie(e2) $tie(e1) [list $tie(e2) [level a 0] [level a 2] \
        [level a 4] $tie(e1)]
    m4 $rise(vbn) [gate_level d1 2] [level b 4] [list [gate_level d1 2] \
        [gate_level s2 0] [gate_level s1 0] [level b 4]]
    m4 $rise(vbn2) [gate_level d1 2] [level n 8] [list [gate_level d1 2] [level n 8]]
    m4 $rise(vcmfb) [gate_level d2 0] [level f 1] [list [gate_level d2 0] \
        [gate_level d1 0] [gate_level s2 1] [gate_level s1 1] [level f 1]]
    m4 $rise(vcmfb2) [gate_level d1 0] [level n 6] [list [gate_level d1 0] [level n 6]]
    m4 $rise(ncd) [level d2 1] [level n 7] [list [level d2 1] [level d1 1] [level n 7]]
    m4 $rise(nbr) [level d1 3] [level n 9] [list [level d1 3] [level n 9]]
    m4 $rise(cd2) [gate_level d2 1] [level f 2] [list [gate_level d2 1] \
        [level d2 2] [gate_level d1 1] [level d1 2] [level f 2]]
    m4 $rise(vbnc) [gate_level d2 1] [level b 5] [list [gate_level d2 1] \
        [level d2 0] [gate_level n 0] [level b 5]]
    m4 $rise(vbpc) [level d1 4] [gate_level a 1] [list [level d1 4] [gate_level a 1]]
    m4 $rise(vcm) 44.5 [gate_level f 1] [list 44.5 [gate_level f 1]]
    m4 $rise(ctail) $tie(b0) $tie(3) [list $tie(b0) [level f 0] [level b 2] $tie(3)]
    m4 $rise(x1) [gate_level n 1] [level a 5] [list [gate_level n 1] \
        [level n 3] [level a 5]]
    m4 $rise(x2) [gate_level n 2] [level a 6] [list [gate_level n 2] \
        [level n 11] [level a 6]]
    m4 $rise(vss) 0.9 [expr {$tie(s) + 0.5}] [list 0.9 [level d2 0] \
        [level d1 0] [expr {$tie(d) + 0.5}] [level s2 0] [level s1 0] \
        [expr {$tie(s) + 0.5}]]
    foreach net {outp outn} i {1 3} {
        m4 $rise($net) [level n 12] $top [list [level n 12] [level a $i]]
    }
    # outn reaches down over its own column to match the load that the
    # sense capacitors and the zb strap put on outp
    m4 $rise(outn) 32.0 [level n 12]

    # ------------------------------------------------------------------------
    # Supplies and pins
    # ------------------------------------------------------------------------
    rect m4 0.4 0.4 1.4 10.4
    cut via3 0.9 0.9 0.8 0.4
    rect m4 1.9 [expr {$tie(b0) - 0.4}] 2.9 [expr {$tie(3) + 0.4}]
    foreach y [list $tie(b0) [level b 0] $tie(3)] {
        cut via3 2.4 $y 0.8 0.4
    }
    m3 43.55 0 [expr {$rise(ib) + 0.15}]
    m3 44.5 0 [expr {$rise(vcm) + 0.15}]
    m4 6.0  0 2.0 {2.0}
    m4 33.6 0 2.7 {2.7}

    cut via3 0.9 10.0 0.8 0.4
    pin vss  m3 0.0  9.6 1.4 10.4
    pin vdd  m3 0.0 [expr {[level b 0] - 0.4}] 2.9 [expr {[level b 0] + 0.4}]
    pin ib   m3 0.0 43.35 0.5 43.75
    pin vcm  m3 0.0 44.3 0.5 44.7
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
