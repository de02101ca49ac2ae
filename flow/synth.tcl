# =============================================================================
# synth.tcl    generic Yosys synthesis of the control logic
# =============================================================================
# yosys -c flow/synth.tcl

set root  [file dirname [file dirname [file normalize [info script]]]]
set top   nitclk_logic
set build [file join $root build synth]
file mkdir $build

# -----------------------------------------------------------------------------
# Read and synthesise
# -----------------------------------------------------------------------------

set sources [lsort [glob -directory [file join $root rtl] *.sv]]
yosys read_slang --top $top {*}$sources
yosys synth -top $top -flatten
yosys check -assert
yosys tee -q -o [file join $build stat.txt] stat
yosys write_verilog -noattr [file join $build $top.v]

# -----------------------------------------------------------------------------
# Cell classes from the statistics
# -----------------------------------------------------------------------------

set handle [open [file join $build stat.txt]]
set report [read $handle]
close $handle

if {![regexp {\n\s*([0-9]+) cells\n} $report -> cells]} {
    puts stderr "synthesis: no cell count in the statistics"
    exit 1
}

set flops   0
set latches 0
set unreset 0
foreach {line count type} [regexp -all -inline {\n\s*([0-9]+)\s+(\$_[A-Z0-9_]+)} $report] {
    if {[string match {$_DLATCH*} $type] || [string match {$_SR_*} $type]} {
        incr latches $count
    } elseif {[regexp {^\$_(S?DFFS?E?|ALDFFE?|DFFSRE?)_} $type]} {
        incr flops $count
        # a plain D flop (clock and enable polarity only) has no reset
        if {[regexp {^\$_DFFE?_[PN]{1,2}_$} $type]} {
            incr unreset $count
        }
    }
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

puts "cells = $cells"
puts "flops = $flops"
puts "latches = $latches"
puts "unreset_flops = $unreset"

if {$latches > 0 || $unreset > 0 || $flops == 0} {
    puts stderr "synthesis: $latches latches, $unreset flops without reset, $flops flops"
    exit 1
}
