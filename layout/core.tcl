# ----------------------------------------------------------------------------
# core.tcl   two OTAs and their bias, assembled and written as GDS
# ----------------------------------------------------------------------------
# Output: $env(CORE_GDS), else $core_gds if already set, else the default.
if {[info exists env(CORE_GDS)]} {
    set core_gds $env(CORE_GDS)
} elseif {![info exists core_gds]} {
    set core_gds build/layout/core.gds
}
set core_dir [file dirname [file normalize [info script]]]

foreach part {ota.tcl bias.tcl} {
    if {[catch {source [file join $core_dir $part]} message]} {
        puts stderr "core.tcl: $message"
        exit 1
    }
}

# ============================================================================
# Assembly helpers
# ============================================================================
proc core_rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
               [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# via stack between two metals, with a row of $cuts cuts along x
proc core_via {x y from to {cuts 1}} {
    set bottom [expr {min($from, $to)}]
    set top    [expr {max($from, $to)}]
    set half   [expr {0.1 + 0.205 * ($cuts - 1)}]
    for {set level $bottom} {$level <= $top} {incr level} {
        core_rect m$level [expr {$x - $half - 0.05}] [expr {$y - 0.25}] \
                          [expr {$x + $half + 0.05}] [expr {$y + 0.25}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        core_rect via$level [expr {$x - $half}] [expr {$y - 0.1}] \
                            [expr {$x + $half}] [expr {$y + 0.1}]
    }
}

# Label rectangle of a cell or instance pin, in the edit cell's frame. A
# missing label leaves the box where it was, so a sentinel box catches it.
proc core_find {path} {
    box values -9999 -9999 -9999 -9999
    findlabel $path
    set found [box values]
    if {[lindex $found 0] == -9999} {
        error "no label $path"
    }
    return $found
}

# metal level of a pin label inside its own cell
proc core_level {cell name} {
    load $cell
    core_find $name
    select clear
    select area label
    set layer [lindex [setlabel layer] 0]
    select clear
    if {![regexp {^metal([1-5])$} $layer -> level]} {
        error "$cell pin $name is on $layer, not on metal"
    }
    return $level
}

proc core_port {name index level x0 y0 x1 y1} {
    core_rect m$level $x0 $y0 $x1 $y1
    label $name c m$level
    port make $index
}

# ============================================================================
# core cell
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
        set level($pin) [core_level ota $pin]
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
    lassign [core_find ib] x0 y0 x1 y1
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
            lassign [core_find $ota/$net] x0 y0 x1 y1
            set reach [expr {$side > 0 ? $x1 : $x0}]
            if {abs($reach - $edge) > 0.003} {
                error "$ota pin $net does not reach the edge facing the bias"
            }
            set y [expr {($y0 + $y1) / 2.0}]
            set thick [expr {max($y1 - $y0, 0.3) / 2.0}]
            set stub $level($net)
            if {$stub == 4} {
                set stub 3
                core_via [expr {$edge + $side * 0.6}] $y 4 3
            }
            core_rect m$stub [expr {$side > 0 ? $x0 : $x1}] [expr {$y - $thick}] \
                             $column($net) [expr {$y + $thick}]
            set cuts [expr {$net in {vss vdd} ? 2 : 1}]
            core_via $column($net) $y $stub 4 $cuts
            lappend ends($net) $y
        }

        # Bias pins: vss on the lower rail, vdd rail, the OTA's own output.
        # The rails run the full width, so each stub starts 0.2 um inside
        # the bias edge on the near side.
        set biasedge [expr {$side > 0 ? $biasx + 0.2 : $biasx + $biasw - 0.2}]
        foreach {net pin} [list vss vss vdd vdd ib $output] {
            lassign [core_find xb/$pin] x0 y0 x1 y1
            set y [expr {($y0 + $y1) / 2.0}]
            set thick [expr {($y1 - $y0) / 2.0}]
            set stub [expr {$net eq "ib" ? 3 : 1}]
            core_rect m$stub $biasedge [expr {$y - $thick}] \
                             $column($net) [expr {$y + $thick}]
            set cuts [expr {$net in {vss vdd} ? 2 : 1}]
            core_via $column($net) $y $stub 4 $cuts
            lappend ends($net) $y
        }
        lappend ends(vcm) $vcmy
        core_via $column(vcm) $vcmy 3 4

        foreach {net offset width} $place {
            set low  [expr {[tcl::mathfunc::min {*}$ends($net)] - 0.25}]
            set high [expr {[tcl::mathfunc::max {*}$ends($net)] + 0.25}]
            set half [expr {$width / 2.0}]
            core_rect m4 [expr {$column($net) - $half}] $low \
                         [expr {$column($net) + $half}] $high
        }
        set columns($ota) [array get column]
    }

    # vcm under the bias, shared by both OTAs
    array set left  $columns(x1)
    array set right $columns(x2)
    core_rect m3 [expr {$left(vcm) - 0.15}] [expr {$vcmy - 0.25}] \
                 [expr {$right(vcm) + 0.15}] [expr {$vcmy + 0.25}]

    # --------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------
    set index 1
    foreach {ota suffix} {x1 1 x2 2} {
        foreach {pin name} {inp in?p inn in?n outp out?p outn out?n
                            senp sen?p senn sen?n} {
            lassign [core_find $ota/$pin] x0 y0 x1 y1
            core_port [string map [list ? $suffix] $name] $index $level($pin) \
                      $x0 $y0 $x1 $y1
            incr index
        }
    }
    core_port vcm $index 3 [expr {$left(vcm) + 0.2}] [expr {$vcmy - 0.25}] \
                           [expr {$left(vcm) + 0.7}] [expr {$vcmy + 0.25}]
    incr index

    # iref and hi on metal4 up to the top edge
    foreach pin {iref hi} {
        lassign [core_find xb/$pin] x0 y0 x1 y1
        core_port $pin $index 4 $x0 $y0 $x1 $topy
        incr index
    }
    foreach net {vdd vss} {
        set x $left($net)
        lassign [core_find xb/$net] x0 y0 x1 y1
        core_port $net $index 4 [expr {$x - 0.4}] [expr {$y0 - 0.25}] \
                                [expr {$x + 0.4}] [expr {$y1 + 0.25}]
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
