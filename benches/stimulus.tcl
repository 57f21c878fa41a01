#!/usr/bin/env tclsh
# Input waveforms for the converter benches

# Usage: tclsh benches/stimulus.tcl LEVELS OUTPUT
# Writes a filesource table (time, VINP, VINN) that holds each level for one
# conversion, the first one also through the warm-up conversions.

set common 0.8
set period 100e-9
set first_change 262.5e-9
set edge 1e-9

proc read_levels {path} {
    set handle [open $path r]
    set levels {}
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![string is double -strict $line]} {
            close $handle
            error "$path: not a level: $line"
        }
        lappend levels $line
    }
    close $handle
    if {[llength $levels] == 0} { error "$path: no levels" }
    return $levels
}

proc row {handle time level} {
    global common
    puts $handle [format "%.6e %.6f %.6f" $time [expr {$common + $level / 2.0}] [expr {$common - $level / 2.0}]]
}

lassign $argv levels_path output_path
if {$output_path eq ""} { error "usage: stimulus.tcl LEVELS OUTPUT" }
set levels [read_levels $levels_path]
file mkdir [file dirname $output_path]
set handle [open $output_path w]

# Hold the first level until the first change, then step once a conversion
# with a 1 ns ramp. The changes fall 12.5 ns before a CLK fall, in the hold
# phase whichever CLK rise the divider takes for sampling.
set previous [lindex $levels 0]
row $handle 0 $previous
set time $first_change
foreach level [lrange $levels 1 end] {
    row $handle $time $previous
    row $handle [expr {$time + $edge}] $level
    set previous $level
    set time [expr {$time + $period}]
}
row $handle [expr {$time + 1e-6}] $previous
close $handle
puts "stimulus: [llength $levels] levels written to $output_path"
