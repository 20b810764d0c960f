# ============================================================================
# crossings.tcl  Block benches at the crossings of the ranges
# ============================================================================

set config  benches/crossings.toml
set out     build/crossings
set samples 40
set jobs    2

set benches {
    rail       {--samples 0 --at deep=0,1 --at load=LOADS}
    loop       {--samples 0 --at deep=0,1 --at load=0}
    hold       {--samples SAMPLES}
    rail_macro {--samples 0 --at deep=0,1}
}

# The array's leakage is largest at fast and hot, so those crossings also
# run the rail with the full array, and the whole macro with the host
# clocking every entry cycle.
set full_load {ff_1p08V_70C_typ ff_1p08V_70C_wcs fs_1p08V_70C_typ fs_1p08V_70C_wcs}
set whole_macro [concat $full_load ff_1p32V_70C_wcs]

# ----------------------------------------------------------------------------
# Crossings from the configuration
# ----------------------------------------------------------------------------

proc read_corners {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set corners {}
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\[\[" \x02} $block] \x02] 0]
        set corner [dict create res typ cap typ]
        foreach key {name process vdd temp res cap} {
            if {[regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $block -> value]} {
                dict set corner $key $value
            }
        }
        if {![regexp {iref\s*=\s*([0-9.eE+-]+)} $block -> iref]} {
            error "$path: corner without iref"
        }
        dict set corner iref $iref
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: corner without $key"
            }
        }
        lappend corners $corner
    }
    if {[llength $corners] == 0} {
        error "$path: no corner"
    }
    return $corners
}

proc header {corner} {
    format "%-18s  process %-2s  vdd %4.2f V  temp %3s C  res %-3s  cap %-3s  iref %2.0f nA" \
        [dict get $corner name] [dict get $corner process] [dict get $corner vdd] \
        [dict get $corner temp] [dict get $corner res] [dict get $corner cap] \
        [expr {[dict get $corner iref]*1e9}]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

file delete -force $out
file mkdir $out
set summary [open $out/summary.txt w]
set problems {}

foreach corner [read_corners $config] {
    set name [dict get $corner name]
    file mkdir $out/$name
    set channel [open $out/$name/header.txt w]
    puts $channel [header $corner]
    close $channel
    puts $summary "== [header $corner]"
    puts "== [header $corner]"

    foreach {bench options} $benches {
        if {$bench eq "rail_macro" && $name ni $whole_macro} {
            continue
        }
        set loads 0
        if {$name in $full_load} {
            set loads 0,1
        }
        set options [string map [list SAMPLES $samples LOADS $loads] $options]
        set command [list signoff sim $config $bench -j $jobs --corner $name {*}$options \
                         --out $out/$name/$bench]
        puts $summary "\$ [join $command]"
        set status [catch {exec {*}$command 2>@1} output]
        set channel [open $out/$name/$bench.log w]
        puts $channel $output
        close $channel

        # figures and verdicts
        set rows 0
        foreach line [split $output \n] {
            if {[string match "$bench $name*" $line]} {
                puts $summary "  $line"
            } elseif {[string match "row *" $line]} {
                incr rows
                puts $summary "  $line"
                puts "  $line"
                if {![string match "*, met *" $line]} {
                    lappend problems "$name $bench: $line"
                }
            }
        }
        if {$status && $rows == 0} {
            lappend problems "$name $bench: signoff sim failed, see $out/$name/$bench.log"
        } elseif {$rows == 0} {
            lappend problems "$name $bench: no row was judged, see $out/$name/$bench.log"
        }
    }
}

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

puts $summary ""
if {[llength $problems] == 0} {
    puts $summary "every row met at every crossing"
} else {
    foreach problem $problems {
        puts $summary "unmet: $problem"
    }
}
close $summary

foreach problem $problems {
    puts "unmet: $problem"
}
puts "summary in $out/summary.txt"
exit [expr {[llength $problems] > 0}]
