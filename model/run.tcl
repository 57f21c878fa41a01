#!/usr/bin/env tclsh
# Jurvo model run

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
set sources [list rtl/jurvo_ctrl.sv model/jurvo_model.sv model/jurvo_model_tb.sv]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc progress {message} {
    puts stderr "model: $message"
}

# Options and arguments
set noise 1
set levels ""
set positional {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    switch -- $argument {
        -nonoise { set noise 0 }
        -levels {
            incr index
            if {$index >= [llength $argv]} { fail "-levels needs a file" }
            set levels [file normalize [lindex $argv $index]]
        }
        default {
            if {[string index $argument 0] eq "-"} { fail "unknown option $argument" }
            lappend positional $argument
        }
    }
}
if {[llength $positional] != 2} {
    fail "usage: tclsh model/run.tcl ?-nonoise? ?-levels FILE? PARAMS OUTDIR"
}
lassign $positional parameters output
set parameters [file normalize $parameters]
set output [file normalize $output]
if {![file isfile $parameters]} { fail "no parameter file $parameters" }
if {$levels ne "" && ![file isfile $levels]} { fail "no level file $levels" }
foreach tool [list iverilog vvp $python] {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
file mkdir $output
cd $root

# Run a command into a log, and fail with the log's end if it fails
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set handle [open $log r]
        set lines [split [string trimright [read $handle]] "\n"]
        close $handle
        puts stderr [join [lrange $lines end-15 end] "\n"]
        fail "[file tail [lindex $args 0]] failed, see $log"
    }
}

proc log_lines {log pattern} {
    set handle [open $log r]
    set found [lsearch -all -inline -regexp [split [read $handle] "\n"] $pattern]
    close $handle
    return $found
}

# Compile the model with the logic and the testbench
set compiled [file join $output jurvo_model.vvp]
progress "compiling, noise [expr {$noise ? "on" : "off"}]"
run [file join $output compile.log] iverilog -g2012 -Wall -s jurvo_model_tb -P jurvo_model_tb.NOISE=$noise \
    -o $compiled {*}$sources

# Simulate one record and return its file
proc simulate {name clock_mhz extra} {
    global output compiled parameters
    set record [file join $output $name.txt]
    set log [file join $output $name.log]
    file delete $record
    progress "running $name at CLK $clock_mhz MHz"
    run $log vvp -n $compiled +params=$parameters +record=$record +clock_mhz=$clock_mhz {*}$extra
    if {[llength [log_lines $log {^testbench: [0-9]+ codes written}]] != 1 || ![file isfile $record]} {
        fail "$name wrote no record, see $log"
    }
    foreach line [log_lines $log {^model: (shortest|[0-9]+ conversions)}] {
        progress "$name: [string range $line 7 end]"
    }
    return $record
}

# Shortest amplification window of a run, in ns
proc shortest_window {name} {
    global output
    set log [file join $output $name.log]
    set lines [log_lines $log {^model: shortest amplification }]
    if {[llength $lines] != 1 || ![regexp {^model: shortest amplification ([0-9.]+) ns} [lindex $lines 0] -> window]} {
        fail "no shortest amplification window in $log"
    }
    if {$window >= 1e9} {
        fail "$name had no amplification window, see $log"
    }
    return $window
}

# Spectrum figures of a record
proc figures {record} {
    global python output
    set log [file join $output "[file rootname [file tail $record]]_spectrum.log"]
    if {[catch {exec $python -m measure.spectrum $record 2>@1} text]} {
        puts stderr $text
        fail "the spectrum of $record could not be measured"
    }
    set handle [open $log w]
    puts $handle $text
    close $handle
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    foreach name {sndr_db sfdr_db} {
        if {![dict exists $result $name] || ![string is double -strict [dict get $result $name]]} {
            fail "no $name in the spectrum of $record"
        }
    }
    return $result
}

# DC levels: one code a level
if {$levels ne ""} {
    set record [simulate levels 20 [list +levels=$levels]]
    set handle [open $record r]
    set codes [lsearch -all -inline -regexp [split [read $handle] "\n"] {^[0-9]+$}]
    close $handle
    set handle [open $levels r]
    set count [llength [lsearch -all -inline -regexp [split [read $handle] "\n"] {^\s*[-+0-9.]}]]
    close $handle
    if {[llength $codes] != $count} { fail "[llength $codes] codes for $count levels" }
    set index 0
    foreach code $codes {
        puts [format "code_%02d = %d" $index $code]
        incr index
    }
    puts "amp_min_ns = [shortest_window levels]"
    exit 0
}

# Sine at 10 and 20 MS/s
set slow [figures [simulate sine_10msps 20 {}]]
set fast [figures [simulate sine_20msps 40 {}]]
puts "sndr_db = [dict get $slow sndr_db]"
puts "sfdr_db = [dict get $slow sfdr_db]"
puts "sndr_20msps_db = [dict get $fast sndr_db]"
puts "amp_min_ns = [shortest_window sine_10msps]"
