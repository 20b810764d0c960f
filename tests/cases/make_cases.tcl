# ============================================================================
# make_cases.tcl  Writes the analytic butterfly test curves
# ============================================================================

# Ideal piecewise-linear inverter. Its output is the rail below
# threshold - half, zero above threshold + half, and a straight line between.
proc inverter {x rail threshold half} {
    if {$half == 0} {
        error "half width must be positive"
    }
    set y [expr {$rail * ($threshold + $half - $x) / (2.0 * $half)}]
    return [expr {min($rail, max(0.0, $y))}]
}

proc write_pair {name rail step first second} {
    set channel [open $name w]
    set count [expr {int(round($rail / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$i * $step}]
        puts $channel [format "%.6f %.9f %.9f" $x \
            [inverter $x $rail {*}$first] [inverter $x $rail {*}$second]]
    }
    close $channel
}

# known squares, written in the current folder (tests/cases)
write_pair symmetric.txt      0.5 0.0025 {0.25 0.0025} {0.25 0.0025}
write_pair gain5.txt          0.5 0.005  {0.25 0.05}   {0.25 0.05}
write_pair unequal_q_low.txt  0.5 0.0025 {0.20 0.0025} {0.25 0.0025}
write_pair unequal_q_high.txt 0.5 0.0025 {0.30 0.0025} {0.25 0.0025}

# one lobe: a late inverter against a unity-gain line
write_pair one_lobe.txt       0.5 0.005  {0.45 0.05}   {0.25 0.25}

# ----------------------------------------------------------------------------
# Broken files, cut or spoiled from symmetric.txt
# ----------------------------------------------------------------------------

set channel [open symmetric.txt r]
set lines [split [string trimright [read $channel] \n] \n]
close $channel

proc write_lines {name lines {tail ""}} {
    set channel [open $name w]
    puts -nonewline $channel [join $lines \n]
    puts -nonewline $channel $tail
    close $channel
}

# run stopped part way through a row
write_lines truncated_midline.txt [lrange $lines 0 59] "\n0.150000 0.49"

# run stopped at a row boundary, half way up the sweep
write_lines truncated_rows.txt [lrange $lines 0 119] \n

# spoiled numbers and text
set spoiled [lreplace $lines 40 40 "0.100000 0.5000000 x.41"]
write_lines garbled_field.txt $spoiled \n
set spoiled [lreplace $lines 80 80 "Error: simulation interrupted"]
write_lines garbled_text.txt $spoiled \n
set spoiled [lreplace $lines 100 100 "0.250000 nan 0.2500"]
write_lines garbled_nan.txt $spoiled \n

# one curve only
set single {}
foreach line $lines {
    lappend single [join [lrange $line 0 1] " "]
}
write_lines one_curve.txt $single \n

write_lines empty.txt {} ""
