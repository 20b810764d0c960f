# ============================================================================
# verilog_to_spice.tcl  Gate-level Verilog to sg13g2 SPICE subcircuits
# ============================================================================
#
# Usage: tclsh scripts/verilog_to_spice.tcl NETLIST.v STDCELLS.spice OUT.spice

# ----------------------------------------------------------------------------
# Supply domains
# ----------------------------------------------------------------------------
# Every module has its own VDD and VSS pins. An instance of a module listed
# here is powered from the named top-level rail instead of VDD.

array set domain {
  sequencer_count VDDP
}

proc fail {message} {
  puts stderr "verilog_to_spice: $message"
  exit 1
}

if {[llength $argv] != 3} {
  fail "usage: tclsh verilog_to_spice.tcl NETLIST.v STDCELLS.spice OUT.spice"
}
lassign $argv verilog_file stdcell_file spice_file

proc read_text {path} {
  if {[catch {open $path r} channel]} {
    fail "cannot read $path"
  }
  set text [read $channel]
  close $channel
  return $text
}

# ----------------------------------------------------------------------------
# Kit cell pin order
# ----------------------------------------------------------------------------

set stdcell_text [regsub -all {\n\+} [read_text $stdcell_file] " "]
foreach line [split $stdcell_text "\n"] {
  if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
    set cell_pins($name) [regexp -all -inline {\S+} $pins]
  }
}
if {![array exists cell_pins]} {
  fail "no .subckt lines in $stdcell_file"
}

# ----------------------------------------------------------------------------
# Verilog statements
# ----------------------------------------------------------------------------
# Yosys's write_verilog -noattr emits one statement per semicolon, with
# endmodule as the only unterminated keyword.

set text [read_text $verilog_file]
regsub -all {/\*.*?\*/} $text "" text
regsub -all {//[^\n]*} $text "" text
regsub -all {\mendmodule\M} $text "endmodule;" text

proc spice_name {name} {
  set name [string trim $name]
  if {[string index $name 0] eq "\\"} {
    set name [string range $name 1 end]
  }
  return [regsub -all {[^A-Za-z0-9_]} $name "_"]
}

proc range_bits {msb lsb} {
  set bits {}
  set step [expr {$msb >= $lsb ? -1 : 1}]
  for {set i $msb} {$i != $lsb + $step} {incr i $step} {
    lappend bits $i
  }
  return $bits
}

set modules {}
set module ""
foreach statement [split $text ";"] {
  set statement [string trim [regsub -all {\s+} $statement " "]]
  if {$statement eq ""} continue

  if {[regexp {^module (\S+?) ?\((.*)\)$} $statement -> name ports]} {
    set module $name
    lappend modules $module
    set port_names($module) {}
    foreach port [split $ports ","] {
      lappend port_names($module) [string trim $port]
    }
    set instances($module) {}
    set assigns($module) {}
    continue
  }
  if {$statement eq "endmodule"} {
    set module ""
    continue
  }
  if {$module eq ""} {
    fail "statement outside a module: $statement"
  }

  if {[regexp {^(input|output|inout|wire) (\[(-?\d+):(-?\d+)\] )?(.*)$} $statement \
        -> kind range msb lsb names]} {
    foreach name [split $names ","] {
      set name [string trim $name]
      if {$range ne ""} {
        set width($module,$name) [range_bits $msb $lsb]
      } elseif {![info exists width($module,$name)]} {
        set width($module,$name) {}
      }
    }
    continue
  }

  if {[regexp {^assign (.+?) = (.+)$} $statement -> left right]} {
    lappend assigns($module) [list $left $right]
    continue
  }

  if {[regexp {^(\S+) (\S+) ?\((.*)\)$} $statement -> type instance body]} {
    set connections {}
    foreach {-> pin expression} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $body] {
      lappend connections $pin [string trim $expression]
    }
    lappend instances($module) [list $type $instance $connections]
    continue
  }

  fail "cannot parse in module $module: $statement"
}

if {[llength $modules] == 0} {
  fail "no module in $verilog_file"
}

# ----------------------------------------------------------------------------
# Expressions to single-bit nets
# ----------------------------------------------------------------------------
# Constants become the pseudo-nets <0> and <1>, which are later driven by
# tie cells.

proc constant_bits {literal} {
  if {![regexp {^(\d+)'([bhd])([0-9a-fA-FxXzZ_]+)$} $literal -> size base digits]} {
    fail "unsupported constant $literal"
  }
  set digits [string map {_ ""} $digits]
  if {[regexp {[xXzZ]} $digits]} {
    fail "undefined constant $literal"
  }
  switch $base {
    b { set value [expr "0b$digits"] }
    h { set value [expr "0x$digits"] }
    d { set value $digits }
  }
  set bits {}
  for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
    lappend bits [expr {($value >> $i) & 1 ? "<1>" : "<0>"}]
  }
  return $bits
}

proc expression_bits {module expression} {
  global width
  set expression [string trim $expression]
  if {$expression eq ""} {
    return {}
  }
  if {[string index $expression 0] eq "\{"} {
    set bits {}
    foreach part [split [string range $expression 1 end-1] ","] {
      lappend bits {*}[expression_bits $module $part]
    }
    return $bits
  }
  if {[regexp {^\d+'} $expression]} {
    return [constant_bits $expression]
  }
  if {[regexp {^(\S+) ?\[(\d+):(\d+)\]$} $expression -> name msb lsb]} {
    set bits {}
    foreach i [range_bits $msb $lsb] {
      lappend bits [spice_name "${name}_$i"]
    }
    return $bits
  }
  if {[regexp {^(\S+) ?\[(\d+)\]$} $expression -> name index]} {
    return [list [spice_name "${name}_$index"]]
  }
  if {![info exists width($module,$expression)]} {
    fail "undeclared net $expression in module $module"
  }
  set range $width($module,$expression)
  if {[llength $range] == 0} {
    return [list [spice_name $expression]]
  }
  set bits {}
  foreach i $range {
    lappend bits [spice_name "${expression}_$i"]
  }
  return $bits
}

# ----------------------------------------------------------------------------
# Net aliases
# ----------------------------------------------------------------------------

proc find {net} {
  global parent
  while {[info exists parent($net)] && $parent($net) ne $net} {
    set net $parent($net)
  }
  return $net
}

proc is_port {net} {
  global port_set
  return [info exists port_set($net)]
}

proc join_nets {a b} {
  global parent
  set a [find $a]
  set b [find $b]
  if {$a eq $b} return
  # Keep a port or a constant as the name of the merged net.
  if {[is_port $b] || [string match <*> $b]} {
    set parent($a) $b
  } else {
    set parent($b) $a
  }
}

proc node_name {node} {
  if {[lindex $node 0] ne "net"} {
    return $node
  }
  set net [find [lindex $node 1]]
  return [string map {<0> tie_lo <1> tie_hi} $net]
}

proc port_bits {module} {
  global port_names
  set bits {}
  foreach port $port_names($module) {
    lappend bits {*}[expression_bits $module $port]
  }
  return $bits
}

# ----------------------------------------------------------------------------
# SPICE output
# ----------------------------------------------------------------------------

set top [lindex $modules 0]
set top_supplies [list VDD]
foreach name [lsort [array names domain]] {
  if {[lsearch -exact $top_supplies $domain($name)] < 0} {
    lappend top_supplies $domain($name)
  }
}
lappend top_supplies VSS

set deck {}
lappend deck "* ============================================================================"
lappend deck "* [file tail $spice_file]  Sequencer netlist of sg13g2 cells"
lappend deck "* ============================================================================"
lappend deck "* Generated by scripts/verilog_to_spice.tcl from [file tail $verilog_file]; do not edit."
lappend deck "* The sg13g2 cell subcircuits are supplied by the simulator set-up."

foreach module [concat [lrange $modules 1 end] [list $top]] {
  array unset parent
  array unset port_set
  set ports [port_bits $module]
  foreach bit $ports {
    set port_set($bit) 1
  }
  set supplies [expr {$module eq $top ? $top_supplies : [list VDD VSS]}]
  set drivers {}
  set unconnected 0

  # Aliases and constants
  foreach pair $assigns($module) {
    lassign $pair left right
    set left_bits [expression_bits $module $left]
    set right_bits [expression_bits $module $right]
    if {[llength $left_bits] != [llength $right_bits]} {
      fail "width mismatch in assign $left = $right ($module)"
    }
    foreach l $left_bits r $right_bits {
      if {[is_port $l] && ([is_port [find $r]] || [string match <*> [find $r]])} {
        # A port keeps its own node, so it gets its own driver.
        lappend drivers [list $l $r]
      } else {
        join_nets $l $r
      }
    }
  }

  # Instances
  set rows {}
  foreach entry $instances($module) {
    lassign $entry type instance connections
    set name X[spice_name $instance]
    array unset pin_net
    foreach {pin expression} $connections {
      set bits [expression_bits $module $expression]
      if {[llength $bits] > 1} {
        set i 0
        foreach bit $bits {
          set pin_net($pin,$i) $bit
          incr i
        }
      } else {
        set pin_net($pin) [lindex $bits 0]
      }
    }

    set nodes {}
    if {[info exists cell_pins($type)]} {
      foreach {pin expression} $connections {
        if {[lsearch -exact $cell_pins($type) $pin] < 0} {
          fail "$type has no pin $pin ($module $instance)"
        }
        if {![info exists pin_net($pin)]} {
          fail "bus on single-bit pin $pin of $type ($module $instance)"
        }
      }
      foreach pin $cell_pins($type) {
        if {$pin eq "VDD" || $pin eq "VSS"} {
          lappend nodes $pin
        } elseif {[info exists pin_net($pin)] && $pin_net($pin) ne ""} {
          lappend nodes [list net $pin_net($pin)]
        } else {
          lappend nodes [list net nc_[incr unconnected]]
        }
      }
    } elseif {[lsearch -exact $modules $type] >= 0} {
      foreach port $port_names($type) {
        set count [llength [expression_bits $type $port]]
        if {$count > 1} {
          for {set i 0} {$i < $count} {incr i} {
            if {![info exists pin_net($port,$i)]} {
              fail "bus port $port of $type is not fully connected ($module $instance)"
            }
            lappend nodes [list net $pin_net($port,$i)]
          }
        } elseif {[info exists pin_net($port)] && $pin_net($port) ne ""} {
          lappend nodes [list net $pin_net($port)]
        } else {
          lappend nodes [list net nc_[incr unconnected]]
        }
      }
      lappend nodes [expr {[info exists domain($type)] ? $domain($type) : "VDD"}] VSS
    } else {
      fail "cell $type has no subcircuit in the kit or the netlist ($module $instance)"
    }
    lappend rows [list $name $nodes $type]
  }

  lappend deck ""
  lappend deck ".subckt $module [join $ports " "] [join $supplies " "]"

  # Tie cells shared by the instances
  set constants {}
  foreach row $rows {
    foreach node [lindex $row 1] {
      set net [node_name $node]
      if {$net in {tie_lo tie_hi} && $net ni $constants} {
        lappend constants $net
      }
    }
  }
  foreach net $constants {
    set cell [expr {$net eq "tie_hi" ? "sg13g2_tiehi" : "sg13g2_tielo"}]
    lappend deck [format "%-14s %s VDD VSS %s" X$net $net $cell]
  }

  # Drivers of aliased and tied ports
  foreach pair $drivers {
    lassign $pair port source
    set source [node_name [list net $source]]
    switch $source {
      tie_lo  { lappend deck [format "%-14s %s VDD VSS sg13g2_tielo" Xtie_$port $port] }
      tie_hi  { lappend deck [format "%-14s %s VDD VSS sg13g2_tiehi" Xtie_$port $port] }
      default { lappend deck [format "%-14s %s %s VDD VSS sg13g2_buf_1" Xalias_$port $port $source] }
    }
  }

  foreach row $rows {
    lassign $row name nodes type
    set names {}
    foreach node $nodes {
      lappend names [node_name $node]
    }
    lappend deck [format "%-14s %s %s" $name [join $names " "] $type]
  }
  lappend deck ".ends $module"
}

if {[catch {open $spice_file w} channel]} {
  fail "cannot write $spice_file"
}
puts $channel [join $deck "\n"]
close $channel
