#!/usr/bin/env tclsh
# Jurvo logic flow

# Outputs whose clock-to-output delay the converter netlist uses
set analog_outputs {GO1 GO2 UP1[*] DN1[*] UP2[*] DN2[*] SP AMPREQ}
set code_outputs {DOUT[*] DVALID}
set logic_inputs {PD CLKI READY1 Q1 READY2 Q2}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Print a figure for the driver to collect
proc figure {name value} {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        fail "$name has no finite value ($value)"
    }
    puts [format "jurvo %s = %.4f" $name $value]
}

# Launch edges of the clocks, in ns
proc launch_edges {} {
    set half [expr {[get_property [get_clocks clki] period] / 2.0}]
    return [list ready1 rise 0.0 ready2 rise 0.0 clki rise 0.0 clki fall $half]
}

# Longest or shortest delay from a launching clock edge to the outputs
proc clock_to_output {ports delay_type} {
    set extreme {}
    foreach {clock edge offset} [launch_edges] {
        set paths [find_timing_paths -${edge}_from [get_clocks $clock] -to $ports \
            -path_delay $delay_type -group_path_count 1000 -endpoint_path_count 1]
        foreach path $paths {
            set delay [expr {[sta::time_sta_ui [[$path path] arrival]] - $offset}]
            set port [get_full_name [$path pin]]
            puts [format "clock to output: %-8s from %s %s, %s %.3f ns" $port $clock $edge $delay_type $delay]
            if {$extreme eq "" || ($delay_type eq "max" && $delay > $extreme)
                    || ($delay_type eq "min" && $delay < $extreme)} {
                set extreme $delay
            }
        }
    }
    if {$extreme eq ""} {
        fail "no timed path reaches the analog outputs"
    }
    return $extreme
}

# Longest delay from any launching clock edge to each rise and fall of each output
proc output_delays {ports} {
    set delays [dict create]
    foreach {clock edge offset} [launch_edges] {
        foreach transition {rise fall} {
            set paths [find_timing_paths -${edge}_from [get_clocks $clock] -${transition}_to $ports \
                -path_delay max -group_path_count 1000 -endpoint_path_count 1]
            foreach path $paths {
                # A path under set_max_delay counts its data arrival from 0,
                # so the delay is taken from the path's own arrival.
                set delay [expr {[sta::time_sta_ui [[$path path] arrival]] - $offset}]
                set port [get_full_name [$path pin]]
                if {![dict exists $delays $port $transition]
                        || $delay > [dict get $delays $port $transition]} {
                    dict set delays $port $transition $delay
                }
            }
        }
    }
    foreach object $ports {
        set port [get_full_name $object]
        foreach transition {rise fall} {
            if {![dict exists $delays $port $transition]} {
                fail "no timed path reaches a $transition of $port"
            }
            puts [format "jurvo delay %s %s %.4f" $port $transition [dict get $delays $port $transition]]
        }
    }
}

# Pin and wire capacitance on the net of each input port, in fF
# report_net prints pF, the Liberty's unit.
proc input_loads {ports} {
    foreach object $ports {
        set port [get_full_name $object]
        sta::redirect_string_begin
        report_net -digits 5 $port
        set report [sta::redirect_string_end]
        if {![regexp -line {^\s*Total capacitance:\s*([0-9.]+)(?:-([0-9.]+))?} $report -> low high]} {
            fail "no capacitance for $port:\n$report"
        }
        if {$high eq ""} {
            set high $low
        }
        puts [format "jurvo load %s %.4f" $port [expr {1e3 * $high}]]
    }
}

# Time the routed logic at one corner
proc time_corner {} {
    global env analog_outputs code_outputs logic_inputs
    set corner $env(JURVO_CORNER)

    # Load the routed design and this corner's Liberty
    read_db $env(JURVO_ODB)
    read_liberty $env(JURVO_LIB)

    # Extract the routed wiring
    # The platform has one OpenRCX rule set, so both corners use nominal R and C.
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $env(JURVO_RCX)
    write_spef $env(JURVO_SPEF)

    # Read the constraints for this corner with the tree built, then the parasitics
    # The typical corner has no analog figures of its own, so its session
    # takes the tighter figure of the other two, as the flow's session does.
    set ::clock_tree_built 1
    if {$corner ne "typical"} {
        set ::jurvo_corner $corner
    }
    read_sdc $env(JURVO_SDC)
    read_spef $env(JURVO_SPEF)

    # Check that every endpoint is constrained
    puts "check_setup begin"
    check_setup -verbose
    puts "check_setup end"

    # Keep the worst paths for the record
    report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3 >$env(JURVO_REPORT)
    report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3 >>$env(JURVO_REPORT)

    figure setup_slack_ns [worst_slack -max]
    figure hold_slack_ns [worst_slack -min]

    set ports [get_ports $analog_outputs]
    figure clock_to_output_max_ns [clock_to_output $ports max]
    figure clock_to_output_min_ns [clock_to_output $ports min]

    # Delays and loads for the converter netlist
    output_delays [get_ports [concat $analog_outputs $code_outputs]]
    input_loads [get_ports $logic_inputs]
}

if {[info commands read_db] ne ""} {
    time_corner
    exit 0
}

# Run a tool, its output to a log, and stop on failure
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set channel [open $log]
        set lines [split [string trimright [read $channel]] "\n"]
        close $channel
        puts stderr [join [lrange $lines end-30 end] "\n"]
        fail "[lindex $args 0] failed, log in $log"
    }
}

# Collect the figures that a timing session printed
proc collect {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp {check_setup begin\n(.*)check_setup end} $text -> warnings]} {
        fail "no constraint check in $log"
    }
    if {[string trim $warnings] ne ""} {
        fail "constraints leave paths untimed:\n$warnings"
    }
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^jurvo (\w+) = (\S+)$} $text] {
        dict set figures $name $value
    }
    dict set figures timing [regexp -all -inline -line {^jurvo (?:delay|load) .*$} $text]
    foreach name {setup_slack_ns hold_slack_ns clock_to_output_max_ns clock_to_output_min_ns} {
        if {![dict exists $figures $name]} {
            fail "$name missing from $log"
        }
    }
    return $figures
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set results [file join $work results sky130hd jurvo_ctrl base]
set reports [file join $work reports sky130hd jurvo_ctrl base]
set logs [file join $work logs sky130hd jurvo_ctrl base]

set make_args [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work PDK_ROOT=$env(PDK_ROOT)]

# Start from an empty work area
file delete -force $work
file mkdir $work

# Run the stock flow to detailed routing
puts "flow: synthesis to detailed routing, log in [file join $work make.log]"
run [file join $work make.log] {*}$make_args route
set odb [file join $results 5_route.odb]
if {![file exists $odb]} {
    fail "the flow left no routed design"
}

# Count the detailed router's violations
# The router writes an empty report when nothing is left, so the report's
# count is checked against the last iteration in its log.
set drc_report [file join $reports 5_route_drc.rpt]
set route_log [file join $logs 5_2_route.log]
foreach path [list $drc_report $route_log] {
    if {![file exists $path]} {
        fail "missing [file tail $path]"
    }
}
set channel [open $drc_report]
set violations [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel
set channel [open $route_log]
set counts [regexp -all -inline -line {Number of violations = (\d+)} [read $channel]]
close $channel
if {$counts eq ""} {
    fail "the router's log gives no violation count"
}
if {[lindex $counts end] != $violations} {
    fail "the router's report lists $violations violations, its log [lindex $counts end]"
}
puts "flow: $violations violations after detailed routing"

# Take each corner's Liberty and the extraction rules from the configuration
if {[catch {exec {*}$make_args -s print-SLOW_LIB_FILES print-FAST_LIB_FILES print-JURVO_TYPICAL_LIB print-RCX_RULES} printed]} {
    fail "the configuration cannot be read: $printed"
}
set settings [dict create]
foreach line [split $printed "\n"] {
    if {[regexp {^(\w+): (\S+)$} $line -> name value]} {
        dict set settings $name $value
    }
}
foreach name {SLOW_LIB_FILES FAST_LIB_FILES JURVO_TYPICAL_LIB RCX_RULES} {
    if {![dict exists $settings $name] || ![file exists [dict get $settings $name]]} {
        fail "the configuration gives no single file for $name"
    }
}

# Time the routed design at each corner
# The typical corner gives the converter's delays at tt alone, and no row
# judges its slack.
dict set settings TYPICAL_LIB_FILES [dict get $settings JURVO_TYPICAL_LIB]
set figures [dict create]
foreach corner {slow fast typical} {
    set lib [dict get $settings [string toupper $corner]_LIB_FILES]
    puts "flow: timing at $corner ([file tail $lib])"
    set env(JURVO_CORNER) $corner
    set env(JURVO_LIB) $lib
    set env(JURVO_ODB) $odb
    set env(JURVO_SDC) [file join $root flow jurvo_ctrl.sdc]
    set env(JURVO_RCX) [dict get $settings RCX_RULES]
    set env(JURVO_SPEF) [file join $work $corner.spef]
    set env(JURVO_REPORT) [file join $work timing_$corner.rpt]
    set log [file join $work timing_$corner.log]
    run $log openroad -no_init -threads 1 -exit [file normalize [info script]]
    dict set figures $corner [collect $log]
}

# Write the delay and load table and the converter's netlist of them
set table [file join $work logic_timing.txt]
set channel [open $table w]
dict for {corner values} $figures {
    foreach line [dict get $values timing] {
        puts $channel "$corner [string range $line 6 end]"
    }
}
close $channel
set netlist [file join $work jurvo_logic.spice]
run [file join $work logic_netlist.log] tclsh [file join $root flow logic_netlist.tcl] $table $netlist

# Compare it with the converter's copy
# Every converter bench simulates the committed copy, so a copy that the
# routed design no longer gives fails the flow.
set committed [file join $root spice jurvo_logic.spice]
set texts {}
foreach path [list $netlist $committed] {
    if {![file exists $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    lappend texts [read $channel]
    close $channel
}
set netlist_current [expr {[lindex $texts 0] eq [lindex $texts 1]}]
if {$netlist_current} {
    puts "flow: spice/jurvo_logic.spice holds the routed design's timing"
} else {
    puts "flow: spice/jurvo_logic.spice differs from the routed design's timing in $netlist; make logic-netlist copies it"
}

set setup [expr {min([dict get $figures slow setup_slack_ns], [dict get $figures fast setup_slack_ns])}]
set hold [expr {min([dict get $figures slow hold_slack_ns], [dict get $figures fast hold_slack_ns])}]
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "route_violations = $violations"
foreach corner {slow fast} {
    puts [format "setup_slack_%s_ns = %.3f" $corner [dict get $figures $corner setup_slack_ns]]
    puts [format "hold_slack_%s_ns = %.3f" $corner [dict get $figures $corner hold_slack_ns]]
}
puts [format "clock_to_output_slow_ns = %.3f" [dict get $figures slow clock_to_output_max_ns]]
puts [format "clock_to_output_fast_ns = %.3f" [dict get $figures fast clock_to_output_min_ns]]
puts [format "clock_to_output_slow_min_ns = %.3f" [dict get $figures slow clock_to_output_min_ns]]
puts [format "clock_to_output_fast_max_ns = %.3f" [dict get $figures fast clock_to_output_max_ns]]
if {!$netlist_current} {
    fail "the converter netlist's logic timing is out of date"
}
