# ----------------------------------------------------------------------------
# draw.tcl   Magic drawing helpers shared by the cell scripts
# ----------------------------------------------------------------------------

# ============================================================================
# Shapes and wires
# ============================================================================
proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
               [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# contact box of w by h centred on x y; Magic paints both metals with it
proc cut {layer x y {w 0.3} {h 0.4}} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
                [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Via stack between two metals with a row of $cuts cuts along x. Pads are
# $height tall; metals passed through widen to 0.5 um when a pad alone
# would miss the minimum area.
proc stack {x y from to {cuts 1} {height 0.5}} {
    set bottom [expr {min($from, $to)}]
    set top    [expr {max($from, $to)}]
    set half   [expr {0.1 + 0.205 * ($cuts - 1)}]
    for {set level $bottom} {$level <= $top} {incr level} {
        set reach [expr {$half + 0.05}]
        if {$level > $bottom && $level < $top && 2.0 * $reach * $height < 0.15} {
            set reach 0.25
        }
        rect m$level [expr {$x - $reach}] [expr {$y - $height / 2.0}] \
                     [expr {$x + $reach}] [expr {$y + $height / 2.0}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level [expr {$x - $half}] [expr {$y - 0.1}] \
                       [expr {$x + $half}] [expr {$y + 0.1}]
    }
}

# straight wire along x or y, centred on the given line
proc line {layer x0 y0 x1 y1 {width 0.26}} {
    set half [expr {$width / 2.0}]
    if {$y0 == $y1} {
        rect $layer $x0 [expr {$y0 - $half}] $x1 [expr {$y0 + $half}]
    } else {
        rect $layer [expr {$x0 - $half}] $y0 [expr {$x0 + $half}] $y1
    }
}

# metal3 along x
proc m3 {y x0 x1 {width 0.4}} {
    line m3 $x0 $y $x1 $y $width
}

# metal4 along y, with a via3 at each crossing listed
proc m4 {x y0 y1 {crossings {}} {width 0.3}} {
    line m4 $x $y0 $x $y1 $width
    foreach y $crossings {cut via3 $x $y $width 0.4}
}

# metal3 over a set of points, long enough for the minimum area
proc span {y xs} {
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    set short [expr {0.4 - ($x1 - $x0)}]
    if {$short > 0} {
        set x0 [expr {$x0 - $short / 2.0}]
        set x1 [expr {$x1 + $short / 2.0}]
    }
    m3 $y $x0 $x1
}

# ============================================================================
# Instances
# ============================================================================
# Generator cell placed with its origin at x y, turned by $angle degrees
proc place {name device x y {angle 0} args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    if {$angle} {
        getcell $def $angle child 0 0 parent $x $y
    } else {
        getcell $def child 0 0 parent $x $y
    }
    identify $name
    select clear
}

# resistor or MIM capacitor centred on x y
proc part {name device x y args} {
    place $name $device $x $y 0 {*}$args
}

# rppd bar along x, centred on x y
proc bar {name x y length {width 0.5}} {
    place $name rppd $x $y 90 w $width l $length bar 0 guard 0 vias 0 doports 0
}

# One MOS centred on x with its diffusion from y up. The gate contact faces
# $gate (top or bottom). The generator draws the diffusion 0.095 um off its
# origin, away from the contact.
proc mos {name type w l x y gate} {
    global devices
    if {$gate eq "top"} {
        set contacts {topc 1 botc 0}
        set origin [expr {$y + $w / 2.0 + 0.095}]
        set gate0  [expr {$y + $w + 0.14}]
    } else {
        set contacts {topc 0 botc 1}
        set origin [expr {$y + $w / 2.0 - 0.095}]
        set gate0  [expr {$y - 0.30}]
    }
    place $name $type $x $origin 0 w $w l $l nf 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$contacts
    set reach [expr {$l / 2.0 + 0.19}]
    set devices($name) [dict create \
        left   [expr {$x - $reach}] right [expr {$x + $reach}] \
        bottom [expr {$y + 0.07}]   top   [expr {$y + $w - 0.07}] \
        gate0  $gate0               gate1 [expr {$gate0 + 0.16}] \
        gatew  [expr {max($l / 2.0 - 0.02, 0.13)}] x $x]
}

proc at {name key} {
    global devices
    return [dict get $devices($name) $key]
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
# y - 0.85 - 0.7 j). A cover below 100 keeps the Via1 and Metal2 of every
# column to that share of the finger about its middle, which takes the
# stripe coupling off long fingers; the tracks must then lie in that band.
# Returns the x after the last unit.
proc row {name x y units {cover 100}} {
    global row_columns row_stubs row_y unit_count
    set row_columns($name) {}
    set row_stubs($name) {}
    set row_y($name) $y
    foreach unit $units {
        if {[llength $unit] == 1} {
            set x [expr {$x + $unit}]
            continue
        }
        lassign $unit kind nf w l drain gate source
        set pitch [expr {$l + 0.38}]
        set width [expr {$nf * $pitch + 0.3}]
        # Via1 coverage is cut back so that the Metal2 stripes keep 0.21 um
        # from the Metal2 gate strap, which the generator draws closer.
        set pct [expr {min($cover, int(100.0 * ($w - 0.4) / ($w - 0.15)))}]
        place "${name}_[incr unit_count]" sg13_lv_${kind}mos \
            [expr {$x + $width / 2.0}] [expr {$y + $w / 2.0 - 0.095}] 0 \
            w $w l $l nf $nf topc 0 botc 1 conn_gates 1 guard 0 doports 0 \
            viasrc $pct viadrn $pct viagate 100
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            lappend row_columns($name) [expr {$x + 0.15 + $k * $pitch}] $net
        }
        lappend row_stubs($name) [expr {$x + 0.15 + $pitch / 2.0}] $gate
        set x [expr {$x + $width + 0.3}]
    }
    return $x
}

proc level {row i} {
    global row_y
    return [expr {$row_y($row) + 0.5 + 0.8 * $i}]
}

proc gate_level {row j} {
    global row_y
    return [expr {$row_y($row) - 0.85 - 0.7 * $j}]
}

# x of the n-th column or gate stub of a net in a row
proc column_x {row net {n 0}} {
    global row_columns
    return [lindex [lmap {x name} $row_columns($row) \
        {if {$name ne $net} continue; set x}] $n]
}

proc stub_x {row net {n 0}} {
    global row_stubs
    return [lindex [lmap {x name} $row_stubs($row) \
        {if {$name ne $net} continue; set x}] $n]
}

# metal3 track over the row joining every column of a net
proc track {row net i {reach {}} {from -1e9} {to 1e9}} {
    global row_columns
    set y [level $row $i]
    set xs $reach
    foreach {x name} $row_columns($row) {
        if {$name ne $net || $x < $from || $x > $to} continue
        cut via2 $x $y 0.26 0.4
        lappend xs $x
    }
    span $y $xs
}

# gate track below the row joining every gate of a net
proc gates {row net j {reach {}}} {
    global row_stubs row_y
    set y [gate_level $row $j]
    set xs $reach
    foreach {x name} $row_stubs($row) {
        if {$name ne $net} continue
        rect m2 [expr {$x - 0.15}] [expr {$row_y($row) - 0.2}] \
                [expr {$x + 0.15}] [expr {$y - 0.2}]
        cut via2 $x $y
        lappend xs $x
    }
    span $y $xs
}

# ============================================================================
# Unit patterns
# ============================================================================
# a b a b ..., n pairs
proc interleave {a b n} {
    set units {}
    for {set k 0} {$k < $n} {incr k} {lappend units $a $b}
    return $units
}

# a b ... a b b a ... b a, n pairs, one centroid for both
proc centred {a b n} {
    set half [expr {$n / 2}]
    return [concat [interleave $a $b $half] \
                   [interleave $b $a [expr {$n - $half}]]]
}

# A half row followed by its mirror image with every unit of the map
# exchanged for its partner ({a b c d} exchanges a with b and c with d).
# A second row of the same half with the map applied once more gives a
# common centroid for every kind over both rows (ABBA over BAAB).
proc mirrored {half map} {
    set right {}
    foreach unit [lreverse $half] {
        lappend right [string map $map $unit]
    }
    return [concat $half $right]
}

# ============================================================================
# Ties, pins and plates
# ============================================================================
# substrate (p) or well (n) tie, 1 um of active from y up, strapped to metal3
proc tie {kind x0 x1 y} {
    rect ${kind}sd $x0 $y $x1 [expr {$y + 1.0}]
    rect ${kind}sc [expr {$x0 + 0.2}] [expr {$y + 0.2}] \
                   [expr {$x1 - 0.2}] [expr {$y + 0.8}]
    foreach via {via1 via2} {
        rect $via [expr {$x0 + 0.3}] [expr {$y + 0.35}] \
                  [expr {$x1 - 0.3}] [expr {$y + 0.65}]
    }
    rect m3 [expr {$x0 + 0.2}] [expr {$y + 0.1}] \
            [expr {$x1 - 0.2}] [expr {$y + 0.9}]
}

# narrow tie on metal1 only: contact row inside its implant
proc tie_strip {kind x0 y0 x1 y1} {
    rect ${kind}sd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] \
                   [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect ${kind}sc $x0 $y0 $x1 $y1
}

# labelled port on metal; the port index is optional
proc pin {name layer x0 y0 x1 y1 {index {}}} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make {*}$index
}

# MIM top plate: TopMetal1 from the plate (at x+dx y+dy) to a TopVia1 on a
# Metal5 pad, which drops to Metal4 at x y
proc top_plate {x y dx dy} {
    set px [expr {$x + 0.5 * $dx}]
    set py [expr {$y + 0.5 * $dy}]
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] \
            [expr {$px + 0.6}] [expr {$py + 0.6}]
    cut via5 $px $py 0.62 0.62
    cut via4 $x $y 0.4 0.4
    set tx [expr {$x + $dx}]
    set ty [expr {$y + $dy}]
    rect m6 [expr {min($x, $tx) - 1.0}] [expr {min($y, $ty) - 1.0}] \
            [expr {max($x, $tx) + 1.0}] [expr {max($y, $ty) + 1.0}]
}

# MIM bottom plate tab on Metal5 from the plate edge to a via4 at x y
proc bottom_plate {x y dx dy} {
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] \
            [expr {$x + $dx + 0.6}] [expr {$y + $dy + 0.6}]
    cut via4 $x $y 0.4 0.4
}

# ============================================================================
# Labels of placed cells
# ============================================================================
# Label rectangle of a cell or instance pin, in the edit cell's frame. A
# missing label leaves the box where it was, so a sentinel box catches it.
proc label_box {path} {
    box values -9999 -9999 -9999 -9999
    findlabel $path
    set found [box values]
    if {[lindex $found 0] == -9999} {
        error "no label $path"
    }
    return $found
}

# metal level of a pin label inside its own cell
proc pin_level {cell name} {
    load $cell
    label_box $name
    select clear
    select area label
    set layer [lindex [setlabel layer] 0]
    select clear
    if {![regexp {^metal([1-5])$} $layer -> level]} {
        error "$cell pin $name is on $layer, not on metal"
    }
    return $level
}
