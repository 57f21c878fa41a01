#!/usr/bin/env tclsh
# Jurvo logic bench run

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set sources [list rtl/jurvo_ctrl.sv model/jurvo_model.sv tests/logic/jurvo_model_bench.sv]
set parameters tests/cases/model_params_ideal.txt

# A run takes under 10 s of CPU, so 10 minutes means it hangs
set time_limit 600

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

proc progress {message} {
    puts stderr "logic_bench: $message"
}

proc show_tail {log} {
    set handle [open $log r]
    set lines [split [string trimright [read $handle]] "\n"]
    close $handle
    puts stderr [join [lrange $lines end-15 end] "\n"]
}

# Output folder: the argument, signoff's run folder, or build/logic_bench
if {[llength $argv] > 1} {
    fail "usage: tclsh tests/logic/run_model_bench.tcl ?OUTDIR?"
}
if {[llength $argv] == 1} {
    set output [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set output [file normalize $env(SIGNOFF_DIR)]
} else {
    set output [file join $root build logic_bench]
}
foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
cd $root
foreach file [concat $sources [list $parameters]] {
    if {![file isfile $file]} { fail "$file is missing" }
}
file mkdir $output

# Compile, run and read one bench: its failures and unknown outputs
# The second run starts with PD high from time 0, which gives the logic no edge.
proc run_bench {name extra} {
    global output sources parameters time_limit
    set compiled [file join $output $name.vvp]
    set log [file join $output $name.compile.log]
    file delete $compiled
    progress "compiling [join $sources {, }] ($name)"
    if {[catch {exec iverilog -g2012 -Wall -s jurvo_model_bench {*}$extra -o $compiled {*}$sources >& $log}]} {
        show_tail $log
        fail "iverilog failed, see $log"
    }

    # Run the bench, passing its case lines on as they come
    set log [file join $output $name.log]
    progress "running $name with $parameters, noise off"
    set handle [open $log w]
    set channel [open |[list timeout $time_limit vvp -n $compiled +params=$parameters 2>@1] r]
    set lines {}
    while {[gets $channel line] >= 0} {
        puts $handle $line
        lappend lines $line
        if {[regexp {^(case |FAIL|  [0-9 ]+ +\S)} $line]} {
            progress [string trimright $line]
        }
    }
    close $handle
    if {[catch {close $channel} message]} {
        show_tail $log
        fail "the simulation failed or ran past $time_limit s ($message), see $log"
    }

    # The bench ends with its two figures, each once
    set ending [lrange [lsearch -all -inline -not -exact $lines ""] end-1 end]
    foreach figure {failures unknown_outputs} {
        set found [lsearch -all -inline -regexp $lines "^$figure = "]
        if {[llength $found] != 1 || ![regexp "^$figure = (\[0-9\]+)\$" [lindex $found 0] -> value($figure)]} {
            show_tail $log
            fail "the bench printed no single '$figure = N' line, see $log"
        }
    }
    if {$ending ne [list "failures = $value(failures)" "unknown_outputs = $value(unknown_outputs)"]} {
        show_tail $log
        fail "the bench did not end with its two figures, see $log"
    }
    return [list $value(failures) $value(unknown_outputs)]
}

lassign [run_bench bench {}] failures unknown
lassign [run_bench bench_pd_high {-P jurvo_model_bench.PD_AT_START=1}] failures_pd_high unknown_pd_high
puts "failures = [expr {$failures + $failures_pd_high}]"
puts "unknown_outputs = [expr {$unknown + $unknown_pd_high}]"
