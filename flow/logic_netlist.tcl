#!/usr/bin/env tclsh
# Logic timing for the converter netlist

proc fail {message} {
    puts stderr "logic_netlist: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh flow/logic_netlist.tcl TABLE NETLIST"
}
lassign $argv table_path netlist_path

# Analog corner of each timing corner, and the supply that the decks give it
set corners {ss slow tt typical ff fast}

# The bridges add 10 ps on the way in and half of an 80 ps edge on the way
# out, so each delay is shortened by 50 ps to keep the pin-to-pin delay of the
# routed logic.
set bridge_delay 0.050

# Leave the shortest delay of each corner to d_cosim, less 1 ps
# d_cosim cannot go back in time. An output that it schedules 1 ps after an
# input lands inside the analog step, ngspice rejects that step and retries it
# from an earlier time, and the Icarus shim stops with a time reversal.
set cosim_margin 0.001

# Outputs in the order of the netlist's logic section
set outputs {SP AMPREQ GO1 GO2}
foreach group {UP1 DN1 UP2 DN2} {
    foreach bit {4 3 2 1 0} {
        lappend outputs "$group\[$bit\]"
    }
}
foreach bit {9 8 7 6 5 4 3 2 1 0} {
    lappend outputs "DOUT\[$bit\]"
}
lappend outputs DVALID
set inputs {PD CLKI READY1 Q1 READY2 Q2}

# Read the table that flow/run.tcl wrote
if {[catch {open $table_path} channel]} {
    fail "cannot read $table_path"
}
set values [dict create]
foreach line [split [read $channel] "\n"] {
    if {[string trim $line] eq ""} {
        continue
    }
    if {[regexp {^(\w+) delay (\S+) (rise|fall) ([-0-9.]+)$} $line -> corner port transition value]} {
        dict set values $corner delay $port $transition $value
    } elseif {[regexp {^(\w+) load (\S+) ([-0-9.]+)$} $line -> corner port value]} {
        dict set values $corner load $port $value
    } else {
        fail "unread line in $table_path: $line"
    }
}
close $channel

# Pick one value at every corner
proc lookup {kind port args} {
    global corners values
    set picked {}
    foreach {analog timing} $corners {
        set key [list $timing $kind $port {*}$args]
        if {![dict exists $values {*}$key]} {
            fail "no $kind for $port $args at the $timing corner"
        }
        lappend picked [dict get $values {*}$key]
    }
    return $picked
}

# Choose by the corner's supply, as the decks set it
proc by_corner {ss tt ff unit} {
    return [format "{vdd < 1.7 ? %s%s : (vdd > 1.9 ? %s%s : %s%s)}" $ss $unit $ff $unit $tt $unit]
}

proc spice_name {port} {
    return [string tolower [string map {[ "" ] ""} $port]]
}

# Shortest delay at each corner, less the bridges
set shortest {}
foreach index {0 1 2} {
    set least {}
    foreach port $outputs {
        foreach transition {rise fall} {
            set value [lindex [lookup delay $port $transition] $index]
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
    }
    set common [expr {floor(1e3 * ($least - $bridge_delay - $cosim_margin) + 1e-6) / 1e3}]
    if {$common < 0.001} {
        fail "a delay of $least ns is shorter than the bridges"
    }
    lappend shortest $common
}

set lines {}
lappend lines "* Routed logic timing, written by flow/logic_netlist.tcl from the tables of flow/run.tcl; do not edit"
lappend lines "* Delays in ns from the launching pin edge with the 5 % late derate, less the bridges' 50 ps"
lappend lines "* (slow Liberty at ss, typical at tt, fast at ff), and pin and wire loads in fF."
lappend lines ""
lappend lines "* delay of d_cosim itself, the shortest at the corner"
lappend lines ".param tlogic_cosim = [by_corner {*}[lmap value $shortest {format %.3f $value}] n]"
lappend lines ""
lappend lines "* output delays after d_cosim's"
foreach port $outputs {
    foreach transition {rise fall} {
        set picked {}
        foreach value [lookup delay $port $transition] common $shortest {
            lappend picked [format %.3f [expr {$value - $bridge_delay - $common}]]
        }
        lappend lines ".param tlogic_[spice_name $port]_$transition = [by_corner {*}$picked n]"
    }
}
lappend lines ""
lappend lines "* input loads"
foreach port $inputs {
    set picked {}
    foreach value [lookup load $port] {
        lappend picked [format %.2f $value]
    }
    lappend lines ".param cload_[spice_name $port] = [by_corner {*}$picked f]"
}

set channel [open $netlist_path w]
puts $channel [join $lines "\n"]
close $channel
puts "logic_netlist: wrote $netlist_path"
