#!/usr/bin/env tclsh
# ============================================================================
# gen_stimulus.tcl  Types out the macro bench stimulus files
# ============================================================================
# usage: tclsh scripts/gen_stimulus.tcl OUTDIR

set period   20e-9
set edge     100e-12
set sources  {clk rst_n en we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7 ret}

# input hold after the clk edge that the datasheet states, and the clk
# transition (10 to 90 %) that it covers; the input_hold bench checks both
set input_hold   1.0e-9
set clock_10_90  1.0e-9

# ----------------------------------------------------------------------------
# Program builder
# ----------------------------------------------------------------------------
# A program is a list of edges. Each edge holds the pin values that the
# rising clock edge samples, and the inputs change half a period earlier.
# A program started with a clock transition and a hold instead changes its
# inputs that long after the clock edge before, both times taken at half VDD.
# The inputs keep their sharp edges, where the flip-flops need the most hold.
# dout is the value that the data outputs hold: the last read, or 0 after
# reset and from the edge that samples ret high on (iso clamps dout low, and
# the data latches are cleared on the wake). Each read records it as the
# prior value, which the read check needs to see every changing bit swing.

proc program_start {{transition ""} {hold ""}} {
    global program state clock_time memory reads hold_window dout marks
    global edge clock_edge input_edge input_after driver
    if {$transition eq ""} { set transition $edge }
    set driver resistor
    set clock_edge $transition
    set input_edge $edge
    set input_after $hold
    set program {}
    set hold_window {}
    set marks {}
    set memory [dict create]
    set reads {}
    set dout 0
    set clock_time 20e-9
    set state [dict create en 0 we 0 addr 0 din 0 ret 0 ret_delay {} deep_swap 0]
}

# deep_swap 1 inverts addr0 by the pin deep on that edge (see write_stimulus).
proc edge {args} {
    global program state clock_time period dout
    set state [dict merge $state [dict create ret_delay {} deep_swap 0 entry_cycle 0] $args]
    lappend program [dict merge $state [dict create time $clock_time]]
    set clock_time [expr {$clock_time + $period}]
    if {[dict get $state ret]} { set dout 0 }
}

# Names the clock edge that comes next; the stimulus file gives its time.
proc mark {name} {
    global marks clock_time
    lappend marks $name $clock_time
}

proc idle {count} {
    for {set i 0} {$i < $count} {incr i} { edge en 0 }
}

# The idle cycles after the edge that samples ret, which the datasheet asks
# the host to clock while the macro enters retention. Their clock and edge
# train come from pulse sources of their own, so that a bench can end them
# once the sequencer has reached RETAIN (benches/common/entry_stages.inc).
proc entry_cycles {count} {
    for {set i 0} {$i < $count} {incr i} { edge en 0 entry_cycle 1 }
}

proc write_word {addr data} {
    global memory
    dict set memory $addr $data
    edge en 1 we 1 addr $addr din $data
}

proc read_word {addr args} {
    global memory reads clock_time dout
    set data [dict get $memory $addr]
    lappend reads [list $clock_time $data $dout]
    set dout $data
    edge en 1 we 0 addr $addr {*}$args
}

# Stops with an error unless every read so far differs in every bit from
# what dout held before it, so that each read shows a swing on every dout.
proc require_full_swing {bench} {
    global reads
    foreach read $reads {
        lassign $read time data prior
        if {($data ^ $prior) != 0xFF} {
            error [format "%s: the read at %.5g s gives 0x%02X after 0x%02X, not a swing on every bit" \
                $bench $time $data $prior]
        }
    }
}

# Pin drivers of the program: resistor (500 Ohm from an ideal source, the
# default) or buffer (an sg13g2_buf_2 on VDD, as a host chip drives them).
proc pin_drivers {kind} {
    global driver
    if {$kind ni {resistor buffer}} { error "pin drivers: no kind $kind" }
    set driver $kind
}

proc clock_stop {duration} {
    global clock_time period hold_window
    set hold_window [list [expr {$clock_time - $period / 2}] [expr {$clock_time + $duration - $period}]]
    set clock_time [expr {$clock_time + $duration}]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# Times are written with nine digits. With five, a 100 ps edge beyond 10 us
# rounded to a step of zero rise time (design notes, section 4.23).
proc time_text {time} {
    return [format %.9g $time]
}

# Opens a generated file and writes its banner; returns the channel.
proc open_generated {path title} {
    set out [open $path w]
    puts $out "* ============================================================================"
    puts $out "* [file tail $path]  $title"
    puts $out "* ============================================================================"
    puts $out "* Generated by scripts/gen_stimulus.tcl (make stimulus); do not edit by hand."
    puts $out ""
    return $out
}

proc pin_value {entry pin} {
    switch -glob -- $pin {
        en      { return [dict get $entry en] }
        we      { return [dict get $entry we] }
        ret     { return [dict get $entry ret] }
        addr*   { return [expr {([dict get $entry addr] >> [string range $pin 4 end]) & 1}] }
        din*    { return [expr {([dict get $entry din] >> [string range $pin 3 end]) & 1}] }
    }
}

# The level of a pin as the source writes it: din inverted by deep in a bench
# that asks for it, and addr0 on an edge marked deep_swap.
proc pin_level {pin value inverted} {
    if {$inverted} {
        return [expr {$value ? "{vdd*(1-deep)}" : "{vdd*deep}"}]
    }
    return [expr {$value ? "{vdd}" : "0"}]
}

# Returns time and level pairs of the pin's source.
proc pwl_points {pin invert_by_deep} {
    global program period edge clock_edge input_edge input_after
    if {$pin eq "rst_n"} {
        return [list 0 0 10e-9 0 [expr {10e-9 + $edge}] {{vdd}}]
    }
    if {$pin eq "clk"} {
        set points [list 0 0]
        foreach entry $program {
            if {[dict get $entry entry_cycle]} { continue }
            set rise [dict get $entry time]
            lappend points $rise 0 [expr {$rise + $clock_edge}] {{vdd}}
            set fall [expr {$rise + $period / 2}]
            lappend points $fall {{vdd}} [expr {$fall + $clock_edge}] 0
        }
        return $points
    }
    if {$input_after eq ""} {
        set lead [expr {$period / 2}]
    } else {
        set lead [expr {$period - $clock_edge / 2 - $input_after + $input_edge / 2}]
    }
    set din_inverted [expr {$invert_by_deep && [string match din* $pin]}]
    set level [pin_level $pin 0 $din_inverted]
    set points [list 0 $level]
    foreach entry $program {
        set inverted [expr {$din_inverted || ($pin eq "addr0" && [dict get $entry deep_swap])}]
        set next [pin_level $pin [pin_value $entry $pin] $inverted]
        if {$next eq $level} { continue }
        set change [expr {[dict get $entry time] - $lead}]
        if {$pin eq "ret" && [dict get $entry ret_delay] ne ""} {
            set change [dict get $entry ret_delay]
        }
        lappend points $change $level [expr {$change + $input_edge}] $next
        set level $next
    }
    return $points
}

# Returns the times of the breakpoint train after every rising clock edge,
# four in the nanosecond where the flops switch, or none unless trains holds
# edges. Each breakpoint costs about four time points, because ngspice
# restarts with a short step and the first order after it. The entry cycles
# take their edge train from a source of their own (see entry_sources).
proc breakpoint_times {trains} {
    global program
    set times {}
    if {"edges" ni $trains} { return $times }
    foreach entry $program {
        if {[dict get $entry entry_cycle]} { continue }
        set rise [dict get $entry time]
        for {set k 1} {$k <= 4} {incr k} {
            lappend times [expr {$rise + $k * 0.25e-9}]
        }
    }
    return [lsort -real -unique $times]
}

# Returns the sense windows as start and end pairs, each from 1.0 to 3.0 ns
# after a clock edge:
#   reads  the edge of every read, where the sense amplifiers fire
#   wake   the wake edge and the two edges after it, where VDDA and VDDP
#          come up and the periphery latches resolve
proc sense_windows {trains} {
    global program
    set windows {}
    set ret_before 0
    set after_wake 0
    foreach entry $program {
        set rise [dict get $entry time]
        if {$ret_before && ![dict get $entry ret]} { set after_wake 3 }
        set reading [expr {[dict get $entry en] && ![dict get $entry we] && ![dict get $entry ret]}]
        set sensing [expr {($reading && "reads" in $trains) || ($after_wake > 0 && "wake" in $trains)}]
        if {$after_wake > 0} { incr after_wake -1 }
        if {$sensing} {
            lappend windows [expr {$rise + 1.0e-9}] [expr {$rise + 3.0e-9}]
        }
        set ret_before [dict get $entry ret]
    }
    return $windows
}

# Returns the time of the edge that samples ret first, and of the first
# entry cycle and their count, or an empty list where the program has none.
proc entry_timing {} {
    global program
    set entry_at {}
    set first {}
    set count 0
    set ret_before 0
    foreach entry $program {
        if {[dict get $entry ret] && !$ret_before && $entry_at eq ""} {
            set entry_at [dict get $entry time]
        }
        set ret_before [dict get $entry ret]
        if {[dict get $entry entry_cycle]} {
            if {$first eq ""} { set first [dict get $entry time] }
            incr count
        }
    }
    if {$entry_at eq "" || $first eq ""} { return {} }
    return [list $entry_at $first $count]
}

# Sources of the entry: the clock of the entry cycles, in series with Vclk,
# their edge train, and the window train, a breakpoint every nanosecond from
# 80 to 600 ns after the edge that samples ret, where the entry comparator
# decides. As written they run in full; benches/common/entry_stages.inc ends
# them early on the entry's own events.
proc entry_sources {out trains} {
    global period clock_edge
    lassign [entry_timing] entry_at first count
    set high [expr {$period / 2 - $clock_edge}]
    puts $out "* clock of the entry cycles, in series with Vclk"
    puts $out "Vclkentry clk_entry 0 pulse(0 {vdd} [time_text $first] [time_text $clock_edge]\
 [time_text $clock_edge] [time_text $high] [time_text $period] $count)"
    if {"edges" in $trains} {
        puts $out "* edge train of the entry cycles"
        puts $out "Vedgeentry step_entry 0 pulse(0 1m [time_text [expr {$first + 0.25e-9}]] 0.25n 0.25n 0.25n\
 [time_text $period] $count)"
        puts $out "Redgeentry step_entry 0 1k"
    }
    if {"entry" in $trains} {
        puts $out "* window train through the entry decision"
        puts $out "Vwin win 0 pulse(0 1m [time_text [expr {$entry_at + 80e-9}]] 1n 1n 1n 3n 174)"
        puts $out "Rwin win 0 1k"
    }
    puts $out ".control"
    puts $out "let tentry = [time_text $entry_at]"
    puts $out "let tentry_clock = [time_text $first]"
    puts $out "let nentry = $count"
    puts $out "let tclock_edge = [time_text $clock_edge]"
    puts $out ".endc"
    puts $out ""
}

proc write_stimulus {path title trains {invert_by_deep 0} {sense_period 200e-12}} {
    global sources reads program clock_time hold_window period marks driver
    set out [open_generated $path $title]
    if {$driver eq "buffer"} {
        puts $out "* pin drivers, sg13g2_buf_2 on VDD"
    } else {
        puts $out "* pin drivers, 500 Ohm source impedance"
    }
    set staged [expr {[llength [entry_timing]] > 0}]
    foreach pin $sources {
        set return [expr {$pin eq "clk" && $staged ? "clk_entry" : "0"}]
        puts $out "V$pin ${pin}_drive $return pwl("
        foreach {time level} [pwl_points $pin $invert_by_deep] {
            puts $out "+ [time_text $time] $level"
        }
        puts $out "+ )"
        if {$driver eq "buffer"} {
            puts $out "X$pin $pin ${pin}_drive vdd 0 sg13g2_buf_2"
        } else {
            puts $out "R$pin ${pin}_drive $pin 500"
        }
    }
    puts $out ""

    # A run stops when a latch regenerates inside a long time step, because
    # ngspice restarts the failed step from the diverged iterate (design
    # notes, section 4.4). Each corner of this source is a breakpoint.
    puts $out "* time points where latches regenerate"
    puts $out "Vstep step 0 pwl("
    puts $out "+ 0 0"
    set level 0
    foreach time [breakpoint_times $trains] {
        set level [expr {$level ? 0 : 1}]
        puts $out "+ [time_text $time] [expr {$level ? "1m" : "0"}]"
    }
    puts $out "+ )"
    puts $out "Rstep step 0 1k"
    puts $out ""

    # Through a sense window a sine, gated on, holds the time step near a
    # tenth of its period by its truncation error: 20 ps for a 200 ps period,
    # at about half the time points of a breakpoint every 25 ps (design
    # notes, section 4.24).
    set windows [sense_windows $trains]
    if {[llength $windows]} {
        set step_ps [expr {round($sense_period * 1e12 / 10)}]
        puts $out "* sense windows: the step held near $step_ps ps on a spare node"
        puts $out "Vsense_gate sense_gate 0 pwl("
        puts $out "+ 0 0"
        foreach {from to} $windows {
            puts $out "+ [time_text [expr {$from - 10e-12}]] 0 [time_text $from] 1"
            puts $out "+ [time_text $to] 1 [time_text [expr {$to + 10e-12}]] 0"
        }
        puts $out "+ )"
        puts $out "Rsense_gate sense_gate 0 1k"
        puts $out "Bsense_step sense_step 0 v = v(sense_gate)*sin(2*pi*time/[time_text $sense_period])"
        puts $out "Csense_step sense_step 0 100f"
        puts $out ""
    }
    if {$staged} { entry_sources $out $trains }
    puts $out ".control"
    set last [dict get [lindex $program end] time]
    puts $out "let tstop = [time_text [expr {$last + 20e-9}]]"
    puts $out "let tperiod = [time_text $period]"
    if {[llength $hold_window]} {
        puts $out "let thold_start = [time_text [lindex $hold_window 0]]"
        puts $out "let thold_end = [time_text [lindex $hold_window 1]]"
    }
    foreach {name time} $marks {
        puts $out "let $name = [time_text $time]"
    }
    if {[llength $reads]} {
        set times {}
        foreach read $reads { lappend times [time_text [lindex $read 0]] }
        puts $out "compose tread values $times"
        for {set bit 0} {$bit < 8} {incr bit} {
            set bits {}
            foreach read $reads { lappend bits [expr {([lindex $read 1] >> $bit) & 1}] }
            puts $out "compose expect$bit values $bits"
        }
        for {set bit 0} {$bit < 8} {incr bit} {
            set bits {}
            foreach read $reads { lappend bits [expr {([lindex $read 2] >> $bit) & 1}] }
            puts $out "compose prior$bit values $bits"
        }
    }
    puts $out ".endc"
    close $out
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

set outdir [lindex $argv 0]
file mkdir $outdir

# read: a 1 then a 0 on both mux sides of the far row
program_start
idle 3
write_word 31 0x00
write_word 30 0xFF
read_word 30
read_word 31
idle 1
require_full_swing read
write_stimulus $outdir/read.inc "Read access stimulus" {edges reads}

# pattern: both mux sides, both polarities, far and near rows
program_start
idle 3
write_word 0  0x55
write_word 1  0xAA
write_word 30 0xA5
write_word 31 0x5A
write_word 14 0x0F
write_word 17 0xF0
read_word 0
read_word 1
read_word 30
read_word 31
read_word 14
read_word 17
write_word 0 0xAA
write_word 31 0xA5
read_word 0
read_word 31
idle 1
write_stimulus $outdir/pattern.inc "Write and read pattern stimulus" {edges reads}

# retention: physical checkerboard, held with the clock stopped, read back;
# the bench inverts din when deep is 1. The array starts with the
# checkerboard (retention_ic.inc) except words 0 and 30, which start inverted
# and are written here: word 0 on an ordinary edge and word 30 on the edge
# that samples ret, the case of the ret-edge rule. Writing all 32 words
# instead cost 640 ns of simulated time for no added check.
#
# The two words of a row hold inverse data (0x00 and 0xFF), so the read-back
# takes each row's two words in the order that makes every read the inverse
# of the one before it, starting with 0xFF after iso's 0x00. At deep 1 the
# array holds the inverse, and the read-back swaps the two words of each row
# (addr0 inverted by deep), so the data read, and the expected values, are
# the same at both levels.
proc checker_word {addr} {
    set row [expr {$addr >> 1}]
    return [expr {(($row + $addr) & 1) ? 0xFF : 0x00}]
}
set retention_written {0 30}
program_start
for {set addr 0} {$addr < 32} {incr addr} { dict set memory $addr [checker_word $addr] }
idle 3
write_word 0 [checker_word 0]
dict set memory 30 [checker_word 30]
edge en 1 we 1 addr 30 din [checker_word 30] ret 1
entry_cycles 49
clock_stop 2e-6
edge en 0 ret 0
idle 3
for {set row 0} {$row < 16} {incr row} {
    set pair [list [expr {2 * $row}] [expr {2 * $row + 1}]]
    if {([dict get $memory [lindex $pair 0]] ^ [dict get $memory [lindex $pair 1]]) != 0xFF} {
        error "retention: the words of row $row are not inverse, so the swap at deep 1 would read other data"
    }
    if {([dict get $memory [lindex $pair 0]] ^ $dout) != 0xFF} { set pair [lreverse $pair] }
    foreach addr $pair { read_word $addr deep_swap 1 }
}
idle 1
require_full_swing retention
# The read-back has no sense windows: windows at a 30 ps step took the two
# runs that stop without them through, but added a quarter to the time
# points of every run (design notes, section 4.24).
write_stimulus $outdir/retention.inc "Retention checkerboard stimulus" {edges entry wake} 1

# wake: every read, before entry and after wake, is the inverse of what dout
# held before it (iso clamps dout low in retention). ret falls the stated
# hold after an edge, the latest change that the hold rule allows. From the wake edge W
# the host holds a read of word 5 (0xFF) until ready; the macro first serves
# it on W+3, and then reads 0x00 and 0xFF, so a read served early, or a stale
# dout, shows as a bit error.
program_start
idle 3
write_word 5 0xFF
write_word 6 0x00
read_word 5
read_word 6
edge en 0 ret 1
entry_cycles 49
clock_stop 500e-9
edge en 0 ret 1
set wake_request [expr {$clock_time - $period + $input_hold}]
edge en 1 we 0 addr 5 ret 0 ret_delay $wake_request
edge en 1 we 0 addr 5
edge en 1 we 0 addr 5
read_word 5
read_word 6
read_word 5
require_full_swing wake
write_stimulus $outdir/wake.inc "Wake stimulus" {edges reads wake entry}
set out [open $outdir/wake.inc a]
puts $out ".control"
puts $out "let twake = [time_text $wake_request]"
puts $out ".endc"
close $out

# standby: entry to the deep level, then the clock stops
program_start
idle 3
edge en 0 ret 1
entry_cycles 49
clock_stop 30e-6
edge en 0 ret 1
write_stimulus $outdir/standby.inc "Deep retention standby stimulus" {edges entry}

# rail_macro: entry from the active state with the array holding the
# checkerboard (checkerboard_ic.inc); the host clocks the 49 entry cycles
# that the datasheet asks for, the earliest point at which it may stop clk,
# through kit buffers. The bench sets its own end, 60 us after the edge that
# samples ret.
program_start
pin_drivers buffer
idle 3
edge en 0 ret 1
entry_cycles 49
write_stimulus $outdir/rail_macro.inc "Whole-macro rail entry stimulus" {edges entry}

# active: alternating write and read at 50 MHz, in three windows of four
# cycles. In the first the read repeats the address just written and din
# changes on writes only. In the other two every address bit toggles on every
# edge, which allows only an address and its complement, so every write goes
# to word 21 and every read to word 10 (written in the first window). In the
# second window din toggles on every edge too, so every write stores the same
# word. In the third every write stores the inverse of the word before it,
# and din takes that inverse on the read edge before the write. The din
# registers are clocked on writes only, so the third window is the heavier
# one for this circuit.
program_start
idle 3
mark tmild
for {set i 0} {$i < 2} {incr i} {
    set addr [expr {(7 * $i + 3) & 31}]
    write_word $addr [expr {$i & 1 ? 0x3C : 0xC3}]
    read_word $addr
}
set toggle_addr 21
set read_addr [expr {$toggle_addr ^ 31}]
write_word $toggle_addr 0x55
mark ttoggle
for {set i 0} {$i < 2} {incr i} {
    read_word $read_addr din 0xAA
    write_word $toggle_addr 0x55
}
mark tflip
set data 0x55
for {set i 0} {$i < 2} {incr i} {
    set data [expr {$data ^ 0xFF}]
    read_word $read_addr din $data
    write_word $toggle_addr $data
}
write_stimulus $outdir/active.inc "Active current stimulus" {edges reads}

# input_hold: every input changes exactly the datasheet's hold after the
# clock edge, with a slow clock edge. Each access and the idle edge after
# them differ from the edge before in every input that the access uses, so
# a register that takes the next edge's value instead writes or reads the
# wrong word, or none. Word 1 is written with 0xFF first, so that both
# writes under test flip their cells.
program_start [expr {$clock_10_90 / 0.8}] $input_hold
idle 3
mark tfirst
write_word 1 0xFF
write_word 30 0xFF
write_word 1 0x00
read_word 30 din 0xFF
read_word 1 din 0x00
edge en 0 we 0 addr 30 din 0xFF
require_full_swing input_hold
write_stimulus $outdir/input_hold.inc "Input hold stimulus, slow clock edge" {edges reads}

# ----------------------------------------------------------------------------
# Power-up state of the array
# ----------------------------------------------------------------------------
# Every q and qb is pulled to its starting level through 10 kOhm at the
# operating point, and the pull fades out by 50 ns, before the first write.
# Left free, the operating point puts all 256 cells at their metastable
# point, and a 10 MOhm pull lost to gmin stepping at sf and ff. A .ic on the
# 512 nodes made each operating-point iteration about five times dearer,
# because ngspice clears the row of every .ic node by a search over every
# node of the circuit. A parameter in the target is put in parentheses,
# because ngspice pastes {1-deep} into the expression without them.

# level: 0, 1, deep or 1-deep, as a fraction of VDDA
proc pull_line {out name node level} {
    set fade "1e-4*max(0, 1 - time/50e-9)"
    switch -- $level {
        0       { set error "v($node)" }
        1       { set error "(v($node) - v(xdut.vdda))" }
        default { set error "(v($node) - ({$level})*v(xdut.vdda))" }
    }
    puts $out [format "%-16s %-22s 0 i = %s*%s" $name $node $fade $error]
}

set out [open_generated $outdir/array_ic.inc "Power-up state of the bitcell array"]
for {set row 0} {$row < 16} {incr row} {
    for {set col 0} {$col < 16} {incr col} {
        set cell xdut.xarr.xr${row}c${col}
        pull_line $out Bq_r${row}c${col} $cell.q 0
        pull_line $out Bqb_r${row}c${col} $cell.qb 1
    }
}
close $out

# Checkerboard of the whole-macro rail bench at both levels, q high where
# row plus column is even, as in the rail bench's retention load.
set out [open_generated $outdir/checkerboard_ic.inc "Checkerboard state of the array"]
for {set row 0} {$row < 16} {incr row} {
    for {set col 0} {$col < 16} {incr col} {
        set bit [expr {($row + $col + 1) & 1}]
        set cell xdut.xarr.xr${row}c${col}
        pull_line $out Bq_r${row}c${col} $cell.q $bit
        pull_line $out Bqb_r${row}c${col} $cell.qb [expr {1 - $bit}]
    }
}
close $out

# Starting state of the retention bench: the physical checkerboard, inverted
# when deep is 1, with the words that the bench writes starting inverted so
# that their writes must flip every cell. Bit b of word a sits in row a/2,
# column 2b + a%2, and a 1 holds q high.
set out [open_generated $outdir/retention_ic.inc "Starting state of the array for the retention bench"]
for {set row 0} {$row < 16} {incr row} {
    for {set col 0} {$col < 16} {incr col} {
        set addr [expr {2 * $row + ($col & 1)}]
        set bit [expr {([checker_word $addr] >> ($col >> 1)) & 1}]
        if {$addr in $retention_written} { set bit [expr {1 - $bit}] }
        set cell xdut.xarr.xr${row}c${col}
        pull_line $out Bq_r${row}c${col} $cell.q [expr {$bit ? "1-deep" : "deep"}]
        pull_line $out Bqb_r${row}c${col} $cell.qb [expr {$bit ? "deep" : "1-deep"}]
    }
}
close $out
