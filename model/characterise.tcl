# Model parameters from block runs

proc fail {message} {
    puts stderr "characterise: $message"
    exit 1
}

# Parameters that the current step gives, named in its failures
set purpose "the characterisation"
proc purpose {names} {
    global purpose
    set purpose [join $names ", "]
}

proc setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        fail "SIGNOFF_$name is not set; run this script inside a signoff command bench"
    }
    return $env(SIGNOFF_$name)
}

# Find the decks, the run's netlists and the tools
set root [pwd]
set templates [file join $root benches model]
set header [file normalize [setting HEADER]]
set netlist [file normalize [setting NETLIST]]
set folder [file normalize [setting DIR]]
set corner [setting CORNER]
foreach file [list $header $netlist] {
    if {![file readable $file]} {
        fail "cannot read $file"
    }
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}
if {![file executable /usr/bin/time]} {
    fail "/usr/bin/time is missing, so the CPU time of the block runs cannot be taken"
}
cd $folder

# Write the ngspice settings for every run
set handle [open .spiceinit w]
puts $handle "set num_threads=1"
puts $handle "set ngbehavior=hsa"
puts $handle "set ng_nomodcheck"
close $handle

# Write a deck from its template, run it and collect its figures.
# A figure is an echoed line "name = number ...". A deck fails on any ngspice
# error, because a failed measure leaves a stale or missing value behind.
set cpu_total 0.0
proc run_deck {name {parameters {}}} {
    global templates header netlist cpu_total purpose
    set template [file join $templates $name.sp]
    if {![file readable $template]} {
        fail "$purpose: deck template $template is missing"
    }
    set handle [open $template]
    set text [read $handle]
    close $handle
    set title [lindex [split $text \n] 0]
    set body [join [lrange [split $text \n] 1 end] \n]

    set deck $name.sp
    set handle [open $deck w]
    puts $handle $title
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    foreach {parameter value} $parameters {
        puts $handle ".param $parameter = $value"
    }
    puts $handle $body
    close $handle

    puts "characterise: running $name"
    flush stdout
    if {[catch {exec /usr/bin/time -f "%U %S" -o $name.time ngspice -b $deck >& $name.log} message]} {
        fail "$purpose: $name deck failed ($message), see [file join [pwd] $name.log]"
    }
    set handle [open $name.time]
    set times [string trim [read $handle]]
    close $handle
    if {[llength $times] != 2 || ![string is double -strict [lindex $times 0]]} {
        fail "$purpose: unreadable CPU time '$times' of the $name deck"
    }
    set cpu [expr {[lindex $times 0] + [lindex $times 1]}]
    set cpu_total [expr {$cpu_total + $cpu}]
    puts [format "characterise: %s took %.1f s of CPU" $name $cpu]

    # Progress lines end in carriage returns, and an error can follow one on the same line
    set handle [open $name.log]
    set log [string map [list \r \n] [read $handle]]
    close $handle
    foreach line [split $log \n] {
        if {[regexp -nocase {error:|failed!|no such vector|singular matrix|timestep too small|transient op} $line]} {
            fail "$purpose: the $name deck reported '[string trim $line]', see [file join [pwd] $name.log]"
        }
    }

    set figures [dict create]
    foreach line [split $log \n] {
        if {![regexp {^([A-Za-z][A-Za-z0-9_.+-]*) = (.+)$} [string trim $line] -> key values]} {
            continue
        }
        set numbers 1
        foreach value $values {
            if {![string is double -strict $value]} {
                set numbers 0
            }
        }
        if {$numbers} {
            dict lappend figures $key $values
        }
    }
    return [list $figures $log]
}

# One figure of a deck: printed exactly once, with the number of values asked for
proc figure {run name {count 1}} {
    global purpose
    lassign $run figures
    if {![dict exists $figures $name]} {
        fail "$purpose: the deck printed no figure '$name'"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        fail "$purpose: the deck printed figure '$name' [llength $values] times"
    }
    set values [lindex $values 0]
    if {[llength $values] != $count} {
        fail "$purpose: figure '$name' has [llength $values] values, $count expected"
    }
    return $values
}

# Parameters, each checked as it is set
set parameters [dict create]
proc parameter {name value {rule positive}} {
    global parameters
    if {[dict exists $parameters $name]} {
        fail "parameter $name is set twice"
    }
    if {![string is double -strict $value] || $value != $value} {
        fail "parameter $name: '$value' is not a number"
    }
    if {$rule eq "positive" && $value <= 0} {
        fail "parameter $name: $value is not positive"
    }
    dict set parameters $name $value
}

set comments {}
proc note {text} {
    global comments
    lappend comments $text
}

# Unit capacitors of a CDAC from the residue deck's device table, in the
# parameter order: bit 4 (16 units), bit 3 (8), bit 2 (4), bit 1 (2), bit 0, dummy
set groups {16 16 8 8 4 4 2 2 1 1 0 1}
proc units {log dac side} {
    global groups
    set table [dict create]
    set names {}
    foreach line [split $log \n] {
        set words [regexp -inline -all {\S+} $line]
        if {[lindex $words 0] eq "device"} {
            set names [lrange $words 1 end]
        } elseif {[lindex $words 0] eq "capacitance" && [llength $names] > 0} {
            foreach device $names value [lrange $words 1 end] {
                dict set table [string tolower $device] $value
            }
            set names {}
        }
    }
    set values {}
    foreach {group count} $groups {
        for {set index 0} {$index < $count} {incr index} {
            set device c.x$dac.xc$group$side
            if {$count > 1} {
                append device "\[$index\]"
            }
            append device .c1
            if {![dict exists $table $device]} {
                fail "${dac}_${side}_*: no capacitance of $device in the residue deck's device table"
            }
            lappend values [dict get $table $device]
        }
    }
    return $values
}

proc group_sum {values group} {
    global groups
    set first 0
    foreach {name count} $groups {
        if {$name == $group} {
            set sum 0.0
            foreach value [lrange $values $first [expr {$first + $count - 1}]] {
                set sum [expr {$sum + $value}]
            }
            return $sum
        }
        incr first $count
    }
    fail "no unit group $group"
}

proc total {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

# Take the corner's supply and references
parameter vdd [setting VDD]
parameter vrefp [setting VREFP]
parameter vrefn [setting VREFN]
parameter vcm [setting VCM]
set sample 0
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    set sample $env(SIGNOFF_SEED)
}
set handle [open $header]
set header_text [read $handle]
close $handle
if {[regexp -nocase {\.param\s+MC_MM_SWITCH\s*=\s*0\M} $header_text]} {
    set sample 0
}

# Run the residue stage in the converter's loads
purpose {cdac1_* cdac2_* sample_tau ref_kick ref_tau res_*}
set residue [run_deck residue]
set log [lindex $residue 1]

# Read the unit capacitors of this sample
foreach dac {cdac1 cdac2} {
    foreach side {p n} {
        set unit($dac,$side) [units $log $dac $side]
        set index 0
        foreach value $unit($dac,$side) {
            parameter [format "%s_%s_%02d" $dac $side $index] $value
            incr index
        }
    }
}

# Top-plate parasitic from charge conservation across one bit-4 switch:
# the top moves by sum(C_k dV_k) / (C_total + C_parasitic)
proc parasitic {residue prefix dac top bottoms} {
    global unit
    set values {}
    foreach side {p n} {
        set moved 0.0
        foreach group {16 8 4 2 1 0} {
            set change [figure $residue ${prefix}_${bottoms}b$group$side]
            set moved [expr {$moved + [group_sum $unit($dac,$side) $group] * $change}]
        }
        set change [figure $residue ${prefix}_$top$side]
        if {abs($change) < 0.05} {
            fail "${dac}_top_parasitic: the $side top plate moved only $change V across the bit-4 switch"
        }
        lappend values [expr {$moved / $change - [total $unit($dac,$side)]}]
    }
    note [format "%s top-plate parasitic: %.2f fF on p, %.2f fF on n" $dac \
        [expr {[lindex $values 0] * 1e15}] [expr {[lindex $values 1] * 1e15}]]
    return [expr {([lindex $values 0] + [lindex $values 1]) / 2}]
}
purpose cdac1_top_parasitic
parameter cdac1_top_parasitic [parasitic $residue step1 cdac1 sum ""]
purpose cdac2_top_parasitic
parameter cdac2_top_parasitic [parasitic $residue step2 cdac2 top2 xcdac2.]

# Fit the sampling network's tail between 10 % and 1 % of the input step
purpose sample_tau
lassign [figure $residue track_step 2] across_start across_end
if {abs($across_end - $across_start) < 0.1} {
    fail "sample_tau: the tracked step is only [expr {$across_end - $across_start}] V"
}
parameter sample_tau [expr {([figure $residue track1] - [figure $residue track10]) / log(10)}]

# Take the references' dip across the bit-4 switch (16 units each side)
purpose {ref_kick ref_tau}
set dip [expr {[figure $residue ref_before] - [figure $residue ref_min]}]
parameter ref_kick [expr {$dip / 16.0}]
parameter ref_tau [expr {([figure $residue ref10] - [figure $residue ref50]) / log(5)}]

# Find the residue of each amplification window from the bottom plates and this sample's units
purpose {res_gain res_offset}
set vin [figure $residue vin]
proc dac_level {residue window} {
    global unit
    set level 0.0
    foreach side {p n} sign {1 -1} {
        set weight [total $unit(cdac1,$side)]
        foreach group {16 8 4 2 1 0} {
            set plate [figure $residue plate_${window}_b$group$side]
            set level [expr {$level + $sign * [group_sum $unit(cdac1,$side) $group] * $plate / $weight}]
        }
    }
    return $level
}
foreach window {122 182 242} {
    set output($window) [figure $residue out_$window]
    set residual($window) [expr {$vin - [dac_level $residue $window]}]
}

# Take gain and offset from the +25 mV and -25 mV windows
set spread [expr {$residual(182) - $residual(242)}]
if {abs($spread) < 0.02} {
    fail "res_gain: the two residues differ by only $spread V"
}
set gain [expr {($output(182) - $output(242)) / $spread}]
parameter res_gain $gain
parameter res_offset [expr {(($output(182) + $output(242)) / $gain - $residual(182) - $residual(242)) / 2}] any
note [format "residue +50 mV window: output %.5f V, %.3f mV from gain and offset" $output(122) \
    [expr {($output(122) - $gain * ($residual(122) + [dict get $parameters res_offset])) * 1e3}]]

# Time the large step: slew between 20 % and 80 %, dead time by extrapolating
# the slew back to the starting output, tail between the 10 % and 1 % bands
purpose {res_slew res_delay res_tau}
set amp_start [figure $residue amp_start]
set step [expr {abs($output(122) - [figure $residue out_start])}]
set cross20 [figure $residue cross20]
set cross80 [figure $residue cross80]
if {$cross80 <= $cross20} {
    fail "res_slew: the output crossed 80 % at $cross80 s, before 20 % at $cross20 s"
}
set slew [expr {0.6 * $step / ($cross80 - $cross20)}]
parameter res_slew $slew
parameter res_delay [expr {$cross20 - 0.2 * $step / $slew - $amp_start}]
set outside10 [figure $residue outside10]
set outside1 [figure $residue outside1]
if {$outside10 <= $cross20 || $outside1 <= $outside10} {
    fail "res_tau: the output left the 10 % band at $outside10 s and the 1 % band at $outside1 s"
}
parameter res_tau [expr {($outside1 - $outside10) / log(10)}]
purpose res_swing
parameter res_swing [expr {abs([figure $residue out_d])}]

# Run the comparators in their decision loops
purpose {comp_offset1 comp_offset2 comp_delay comp_regeneration_tau settle_delay}
set comparator [run_deck comparator]
set forced [figure $comparator forced_decisions]
if {$forced != 0} {
    fail "comp_offset1, comp_offset2, comp_delay: the guard forced $forced of the comparator deck's decisions"
}
parameter comp_offset1 [figure $comparator trip1] any
parameter comp_offset2 [figure $comparator trip2] any
foreach name {comp_offset1 comp_offset2} {
    if {abs([dict get $parameters $name]) >= 0.0999} {
        fail "$name: no decision change was found within 100 mV"
    }
}
proc mean_time {run from to drives} {
    set sum 0.0
    set count 0
    foreach loop {1 2} {
        foreach drive $drives {
            set sum [expr {$sum + [figure $run ${to}_${loop}_$drive] - [figure $run ${from}_${loop}_$drive]}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}
set delay_1mv [mean_time $comparator clock decided {1e-3 -1e-3}]
set delay_100uv [mean_time $comparator clock decided {1e-4 -1e-4}]
parameter comp_delay $delay_1mv
parameter comp_regeneration_tau [expr {($delay_100uv - $delay_1mv) / log(10)}]
parameter settle_delay [mean_time $comparator decided next {1e-3 -1e-3}]
note [format "settle delay split: ready detector %.3f ns, then %.3f ns to the next clock" \
    [expr {[mean_time $comparator decided ready {1e-3 -1e-3}] * 1e9}] \
    [expr {[mean_time $comparator ready next {1e-3 -1e-3}] * 1e9}]]

# Time the metastability guard
purpose guard_delay
set guard [run_deck guard]
parameter guard_delay [expr {[figure $guard forced] - [figure $guard clock]}]

# Run the comparator's .noise; the band of one decision ends at 1/(2 comp_delay)
purpose comp_noise
set noise [run_deck comparator_noise [list bandwidth [expr {0.5 / $delay_1mv}]]]
set balance [figure $noise balance]
if {abs($balance) > 0.2} {
    fail "comp_noise: the comparator's operating point is latched ($balance V between its sides)"
}
parameter comp_noise [figure $noise input_noise]

# Estimate the sampled noise as kT/C of each top plate's capacitance when its
# switch opens, referred to the input through the units. The bootstrapped and
# boosted switches keep no boost in a DC operating point, so .noise cannot bias them.
purpose sample_noise
set kelvin [expr {[setting TEMP] + 273.15}]
set variance 0.0
foreach side {p n} {
    set array [total $unit(cdac1,$side)]
    set held [expr {$array + [dict get $parameters cdac1_top_parasitic]}]
    set variance [expr {$variance + 1.380649e-23 * $kelvin * $held / ($array * $array)}]
}
parameter sample_noise [expr {sqrt($variance)}]

# List every name of the interface, in its order
set names {corner sample vdd vrefp vrefn vcm}
foreach dac {cdac1 cdac2} {
    foreach side {p n} {
        for {set index 0} {$index < 32} {incr index} {
            lappend names [format "%s_%s_%02d" $dac $side $index]
        }
    }
    lappend names ${dac}_top_parasitic
}
lappend names sample_tau sample_noise comp_offset1 comp_offset2 comp_noise comp_delay \
    comp_regeneration_tau settle_delay guard_delay res_gain res_offset res_slew res_tau \
    res_delay res_swing ref_tau ref_kick

# Write the parameter file
set handle [open params.txt w]
puts $handle "# Jurvo model parameters: corner $corner, sample $sample"
puts $handle "# from benches/model decks on [file tail $netlist], written by model/characterise.tcl"
puts $handle "# estimates: comp_noise from .noise of a clocked circuit, sample_noise from kT/C"
foreach text $comments {
    puts $handle "# $text"
}
foreach name $names {
    if {$name eq "corner"} {
        puts $handle "corner = $corner"
    } elseif {$name eq "sample"} {
        puts $handle "sample = $sample"
    } elseif {![dict exists $parameters $name]} {
        close $handle
        fail "parameter $name was not characterised"
    } else {
        puts $handle "$name = [format %.6g [dict get $parameters $name]]"
    }
}
close $handle
if {[dict size $parameters] != [llength $names] - 2} {
    fail "[dict size $parameters] parameters characterised, [expr {[llength $names] - 2}] in the interface"
}

puts [format "characterise: %d parameters in %s, %.1f s of CPU in all" \
    [llength $names] [file join $folder params.txt] $cpu_total]
