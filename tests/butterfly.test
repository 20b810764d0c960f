# ============================================================================
# butterfly.test  Cases for the butterfly square extractor
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here    [file dirname [file normalize [info script]]]
set cases   [file join $here cases]
set script  [file join $here .. scripts butterfly.tcl]
source $script

proc case {name} {
    return [file join $::cases $name]
}

proc millivolts {path key} {
    return [format %.1f [expr {1e3 * [dict get [butterfly::margin_of_file [case $path]] $key]}]]
}

customMatch within_1mv {apply {{expected actual} {
    expr {abs($expected - $actual) <= 1.0}
}}}

# ----------------------------------------------------------------------------
# Known squares
# ----------------------------------------------------------------------------

# Symmetric steep inverters at 0.25 V with a 5 mV transition: rail/2 - 2.5 mV.
test symmetric-margin {equal lobes} -body {
    millivolts symmetric.txt margin
} -match within_1mv -result 247.5

test symmetric-lobes {both lobes equal} -body {
    list [millivolts symmetric.txt q_low] [millivolts symmetric.txt q_high]
} -result {247.5 247.5}

# Gain of 5 about 0.25 V: the lobe is exactly 0.2 V wide and tall.
test gain5-margin {finite gain} -body {
    millivolts gain5.txt margin
} -match within_1mv -result 200.0

# Thresholds 0.20 and 0.25 V: the q-low lobe is the small one (198.0 mV) and
# the q-high lobe 248.0 mV, both worked out at the breakpoints.
test unequal-q-low-margin {smaller lobe first} -body {
    millivolts unequal_q_low.txt margin
} -match within_1mv -result 198.0

test unequal-q-low-lobes {lobes kept apart} -body {
    list [millivolts unequal_q_low.txt q_low] [millivolts unequal_q_low.txt q_high]
} -result {198.0 248.0}

# The same cell reflected through the centre: the small lobe moves to q high.
test unequal-q-high-margin {smaller lobe second} -body {
    millivolts unequal_q_high.txt margin
} -match within_1mv -result 198.0

test unequal-q-high-lobes {lobes kept apart} -body {
    list [millivolts unequal_q_high.txt q_low] [millivolts unequal_q_high.txt q_high]
} -result {248.0 198.0}

# ----------------------------------------------------------------------------
# Files that must be refused
# ----------------------------------------------------------------------------

test missing-file {no file} -body {
    butterfly::margin_of_file [case no_such_file.txt]
} -returnCodes error -match glob -result "no readable curve file*"

test empty-file {no rows} -body {
    butterfly::margin_of_file [case empty.txt]
} -returnCodes error -match glob -result "*0 rows*"

test truncated-midline {cut inside a row} -body {
    butterfly::margin_of_file [case truncated_midline.txt]
} -returnCodes error -match glob -result "*2 fields*"

test truncated-rows {cut between rows} -body {
    butterfly::margin_of_file [case truncated_rows.txt]
} -returnCodes error -match glob -result "*sweep cut short*"

test garbled-field {spoiled number} -body {
    butterfly::margin_of_file [case garbled_field.txt]
} -returnCodes error -match glob -result "*not a number"

test garbled-text {text line} -body {
    butterfly::margin_of_file [case garbled_text.txt]
} -returnCodes error -match glob -result "*not a number"

test garbled-nan {nan from a failed point} -body {
    butterfly::margin_of_file [case garbled_nan.txt]
} -returnCodes error -match glob -result "*not a number"

test one-curve {two columns} -body {
    butterfly::margin_of_file [case one_curve.txt]
} -returnCodes error -match glob -result "*2 fields, expected 3"

test one-lobe {monostable curves} -body {
    butterfly::margin_of_file [case one_lobe.txt]
} -returnCodes error -match glob -result "*found 1"

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc run_script {path} {
    set status [catch {exec [info nameofexecutable] $::script [case $path]} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

test command-figure {prints the figure} -body {
    lassign [run_script unequal_q_high.txt] code output
    list $code [regexp -inline -line {^margin_mv = \S+$} $output]
} -result {0 {{margin_mv = 197.995}}}

test command-garbled {non-zero exit and a message} -body {
    lassign [run_script garbled_field.txt] code output
    list $code [string match "butterfly: *not a number*" $output]
} -result {1 1}

test command-missing {non-zero exit on a missing file} -body {
    lindex [run_script no_such_file.txt] 0
} -result 1

cleanupTests
