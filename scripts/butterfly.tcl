# ============================================================================
# butterfly.tcl  Hold margin from bitcell butterfly curves
# ============================================================================

namespace eval butterfly {
    namespace export read_curves margin margin_of_file

    # Fewer rows than this are taken as a cut-off run
    variable min_rows 20

    # Lobes smaller than this are solver ripple at a crossing
    variable min_lobe 1e-4
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# One row for each sweep point holds the forced voltage, the far node with q
# forced, and the far node with qb forced. Blank lines and # comments are
# skipped.
proc butterfly::read_curves {path} {
    variable min_rows

    if {![file readable $path]} {
        error "no readable curve file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path line $number: [llength $fields] fields, expected 3"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }

    if {[llength $rows] < $min_rows} {
        error "$path: [llength $rows] rows, at least $min_rows expected"
    }

    # sweep must rise steadily
    set previous [lindex $rows 0 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 0] <= $previous} {
            error "$path: sweep does not rise at [lindex $row 0]"
        }
        set previous [lindex $row 0]
    }

    # both outputs must fall from near the top of the sweep to near its
    # bottom, and stay inside it, so a sweep cut short is refused
    set low  [lindex $rows 0 0]
    set high [lindex $rows end 0]
    set span [expr {$high - $low}]
    set slack [expr {0.01 * $span}]
    foreach column {1 2} {
        set first [lindex $rows 0 $column]
        set last  [lindex $rows end $column]
        if {$first < $low + 0.8 * $span || $last > $low + 0.2 * $span} {
            error "$path: curve $column does not swing across the sweep"
        }
        foreach row $rows {
            set value [lindex $row $column]
            if {$value > $high + $slack || $value < $low - $slack} {
                error "$path: curve $column leaves the swept range at [lindex $row 0] (sweep cut short?)"
            }
        }
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Largest squares
# ----------------------------------------------------------------------------

# One curve in 45-degree coordinates, as parallel lists of v and u, with v
# rising. u runs along the square's diagonal and v across it.
proc butterfly::rotate {points} {
    set root [expr {sqrt(2.0)}]
    set rotated {}
    foreach point $points {
        lassign $point x y
        lappend rotated [list [expr {($y - $x) / $root}] [expr {($x + $y) / $root}]]
    }
    set rotated [lsort -real -index 0 $rotated]

    set vs {}
    set us {}
    foreach point $rotated {
        lassign $point v u
        if {[llength $vs] && $v <= [lindex $vs end]} {
            error "curve is not monotonic, so it cannot bound a lobe"
        }
        lappend vs $v
        lappend us $u
    }
    return [list $vs $us]
}

proc butterfly::interpolate {vs us v} {
    set last [expr {[llength $vs] - 1}]
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $vs $middle] <= $v} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set v0 [lindex $vs $low]
    set v1 [lindex $vs $high]
    set u0 [lindex $us $low]
    set u1 [lindex $us $high]
    if {$v1 == $v0} {
        return $u0
    }
    return [expr {$u0 + ($u1 - $u0) * ($v - $v0) / ($v1 - $v0)}]
}

# Returns a dict: margin (smaller square side, V), q_low and q_high (the
# square of the lobe that holds q low or high, V).
proc butterfly::margin {rows} {
    variable min_lobe

    # Curve A is y = f(x) with q = x forced, and curve B is x = g(y) with qb = y.
    set curve_a {}
    set curve_b {}
    foreach row $rows {
        lassign $row sweep far_qb far_q
        lappend curve_a [list $sweep $far_qb]
        lappend curve_b [list $far_q $sweep]
    }

    # Extend each curve flat beyond the sweep. A stable point sits within
    # nanovolts of a sweep end, and the crossing that closes its lobe can
    # fall just outside the swept range.
    set low  [lindex $rows 0 0]
    set high [lindex $rows end 0]
    set span [expr {$high - $low}]
    set curve_a [list [list [expr {$low - $span}] [lindex $rows 0 1]] {*}$curve_a \
                     [list [expr {$high + $span}] [lindex $rows end 1]]]
    set curve_b [list [list [lindex $rows 0 2] [expr {$low - $span}]] {*}$curve_b \
                     [list [lindex $rows end 2] [expr {$high + $span}]]]
    lassign [rotate $curve_a] va ua
    lassign [rotate $curve_b] vb ub

    # The diagonal distance is piecewise linear, so its extremes lie on the
    # union of both curves' breakpoints.
    set start [expr {max([lindex $va 0], [lindex $vb 0])}]
    set stop  [expr {min([lindex $va end], [lindex $vb end])}]
    if {$start >= $stop} {
        error "the curves do not overlap"
    }
    set grid {}
    foreach v [concat $va $vb] {
        if {$v >= $start && $v <= $stop} {
            lappend grid $v
        }
    }
    set grid [lsort -real -unique $grid]

    set distance {}
    foreach v $grid {
        lappend distance [expr {[interpolate $va $ua $v] - [interpolate $vb $ub $v]}]
    }

    # Split into lobes at sign changes. An end where the curves meet also
    # closes a lobe, and open tails beyond the stable points are dropped.
    set tiny 1e-9
    set lobes {}
    set sign 0
    set peak 0.0
    set closed [expr {abs([lindex $distance 0]) <= $tiny}]
    foreach d $distance {
        set here [expr {$d > $tiny ? 1 : ($d < -$tiny ? -1 : 0)}]
        if {$here != 0 && $here != $sign} {
            if {$sign != 0 && $closed} {
                lappend lobes [list $sign $peak]
            }
            set closed [expr {$sign != 0 || $closed}]
            set sign $here
            set peak 0.0
        } elseif {$here == 0 && $sign != 0} {
            if {$closed} {
                lappend lobes [list $sign $peak]
            }
            set sign 0
            set peak 0.0
            set closed 1
            continue
        }
        if {abs($d) > $peak} {
            set peak [expr {abs($d)}]
        }
    }

    # Keep the largest lobe of each sense. Read-like curves can cross a few
    # extra times near the metastable point, leaving slivers between the lobes.
    set largest [dict create -1 0.0 1 0.0]
    foreach lobe $lobes {
        lassign $lobe sense peak
        if {$peak >= $min_lobe && $peak > [dict get $largest $sense]} {
            dict set largest $sense $peak
        }
    }
    set found [llength [lsearch -all -exact -not [dict values $largest] 0.0]]
    if {$found != 2} {
        error "expected two closed lobes of opposite sense, found $found"
    }

    # the lobe below the diagonal (v < 0) holds q high
    set root   [expr {sqrt(2.0)}]
    set q_high [expr {[dict get $largest -1] / $root}]
    set q_low  [expr {[dict get $largest 1] / $root}]
    return [dict create margin [expr {min($q_low, $q_high)}] q_low $q_low q_high $q_high]
}

proc butterfly::margin_of_file {path} {
    return [margin [read_curves $path]]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh butterfly.tcl CURVE_FILE"
        exit 2
    }
    if {[catch {butterfly::margin_of_file [lindex $argv 0]} result]} {
        puts stderr "butterfly: $result"
        exit 1
    }
    puts [format "margin_mv = %.3f" [expr {1e3 * [dict get $result margin]}]]
    puts [format "lobe_q_low_mv = %.3f" [expr {1e3 * [dict get $result q_low]}]]
    puts [format "lobe_q_high_mv = %.3f" [expr {1e3 * [dict get $result q_high]}]]
}
