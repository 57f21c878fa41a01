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

# Residue settling law, the same as the model's settled(): dead time, slew,
# then a main pole whose tail starts where its slope equals the slew rate.
# The deck's own tail and ring add to it from a table, timed from where the
# slew alone would reach 80 % of the step, so that res_tau cannot move them.
# The error is relative to the step and positive while the output is short.
proc settling_error {residue step elapsed} {
    set delay [dict get $residue delay]
    set slew [dict get $residue slew]
    set tau [dict get $residue tau]
    if {$elapsed <= $delay} {
        return 1.0
    }
    set time [expr {$elapsed - $delay}]
    set knee [expr {$slew * $tau}]
    if {$step <= $knee} {
        set error [expr {exp(-$time / $tau)}]
    } else {
        set slewing [expr {($step - $knee) / $slew}]
        if {$time <= $slewing} {
            return [expr {1.0 - $slew * $time / $step}]
        }
        set error [expr {$tau > 0.0 ? $knee / $step * exp(-($time - $slewing) / $tau) : 0.0}]
    }
    return [expr {$error + [tail_error $residue [expr {$time - 0.8 * $step / $slew}]]}]
}

# Tail table, interpolated, and nothing outside it
proc tail_error {residue after} {
    set table [dict get $residue tail]
    set position [expr {$after / [dict get $residue tail_step]}]
    set index [expr {int($position)}]
    if {$position < 0.0 || $index >= [llength $table] - 1} {
        return 0.0
    }
    set share [expr {$position - $index}]
    return [expr {(1.0 - $share) * [lindex $table $index] + $share * [lindex $table $index+1]}]
}

# Value of a table of times and values at a time, interpolated
proc table_value {times values time} {
    set spacing [expr {[lindex $times 1] - [lindex $times 0]}]
    set position [expr {($time - [lindex $times 0]) / $spacing}]
    set index [expr {min(int($position), [llength $times] - 2)}]
    if {$position < 0.0 || $position > [llength $times] - 1 + 1e-6} {
        error [format "the deck's error table ends at %.2f ns, before %.2f ns" \
            [expr {[lindex $times end] * 1e9}] [expr {$time * 1e9}]]
    }
    set share [expr {$position - $index}]
    return [expr {(1.0 - $share) * [lindex $values $index] + $share * [lindex $values $index+1]}]
}

# Last time the settling error lies outside a band, interpolated on a 10 ps grid
proc band_exit {residue step band end} {
    set previous [expr {abs([settling_error $residue $step $end])}]
    if {$previous > $band} {
        return $end
    }
    for {set time [expr {$end - 1e-11}]} {$time > 0.0} {set time [expr {$time - 1e-11}]} {
        set error [expr {abs([settling_error $residue $step $time])}]
        if {$error > $band} {
            return [expr {$time + 1e-11 * ($error - $band) / ($error - $previous)}]
        }
        set previous $error
    }
    return 0.0
}

# Main pole that leaves the 10 % band when the deck does. Any pole that ends
# the slew before the deck's exit will do; if none of them reaches the band
# in time, the fastest is taken, and the check below judges the difference.
proc main_pole {residue step exit10} {
    set slewing [expr {$step / [dict get $residue slew] - ($exit10 - [dict get $residue delay])}]
    set low [expr {max($slewing, 0.0) * 1.000001 + 1e-15}]
    set high [expr {100.0 * $exit10}]
    dict set residue tau $low
    if {[settling_error $residue $step $exit10] >= 0.1} {
        return $low
    }
    for {set iteration 0} {$iteration < 80} {incr iteration} {
        set middle [expr {sqrt($low * $high)}]
        dict set residue tau $middle
        if {[settling_error $residue $step $exit10] > 0.1} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Tail table: the deck's error less that of the slew and main pole, at every
# spacing from where the slew alone would reach 80 % of the step to the end
# of the deck's listing
proc tail_table {residue step times errors} {
    set bare [dict replace $residue tail {0.0 0.0}]
    set spacing [dict get $residue tail_step]
    set start [expr {[dict get $residue delay] + 0.8 * $step / [dict get $residue slew]}]
    set count [expr {int(floor(([lindex $times end] - $start) / $spacing + 1e-6)) + 1}]
    if {$count < 2} {
        error [format "the deck's error table ends at %.2f ns, before the tail starts at %.2f ns" \
            [expr {[lindex $times end] * 1e9}] [expr {$start * 1e9}]]
    }
    set table {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$start + $index * $spacing}]
        lappend table [expr {[table_value $times $errors $time] - [settling_error $bare $step $time]}]
    }
    return $table
}

# Fit the settling of one step to the deck's error at the given times after
# AMP's rise: the main pole alone, then the tail table on top of it
proc fit_settling {times errors step delay slew exit10 tail_step} {
    set residue [dict create delay $delay slew $slew tau 0.0 tail_step $tail_step tail {0.0 0.0}]
    dict set residue tau [main_pole $residue $step $exit10]
    dict set residue tail [tail_table $residue $step $times $errors]
    return $residue
}

# Compare the fitted settling with the deck's own: the 10 % band exit, and the
# error at every listed time from that exit to the end of the tail table.
# Returns the misses, each in words.
proc settling_misses {residue step times errors exit10 time_tolerance error_tolerance} {
    set misses {}
    set end [expr {[dict get $residue delay] + 0.8 * $step / [dict get $residue slew]
        + ([llength [dict get $residue tail]] - 1) * [dict get $residue tail_step] + 1e-12}]
    set model_exit [band_exit $residue $step 0.1 [lindex $times end]]
    if {abs($model_exit - $exit10) > $time_tolerance} {
        lappend misses [format "the model leaves the 10 %% band at %.2f ns, the deck at %.2f ns" \
            [expr {$model_exit * 1e9}] [expr {$exit10 * 1e9}]]
    }
    set worst 0.0
    set worst_time $exit10
    foreach time $times error $errors {
        if {$time < $exit10 || $time > $end} {
            continue
        }
        set difference [expr {abs([settling_error $residue $step $time] - $error)}]
        if {$difference > $worst} {
            set worst $difference
            set worst_time $time
        }
    }
    if {$worst > $error_tolerance} {
        lappend misses [format "the model's error differs from the deck's by %.3f %% of the step at %.2f ns" \
            [expr {$worst * 100}] [expr {$worst_time * 1e9}]]
    }
    return $misses
}

# Stop here when a test sources the settling fit alone
if {[info script] ne $::argv0} {
    return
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
    # ngspice's notes go to stderr and can land inside a line of the device
    # table, so the two streams are kept apart and both are read for errors.
    if {[catch {exec /usr/bin/time -f "%U %S" -o $name.time ngspice -b $deck > $name.log 2> $name.err} message]} {
        fail "$purpose: $name deck failed ($message), see [file join [pwd] $name.log] and $name.err"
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
    set handle [open $name.err]
    set errors [string map [list \r \n] [read $handle]]
    close $handle
    foreach line [split "$log\n$errors" \n] {
        if {[regexp -nocase {error:|failed!|no such vector|singular matrix|timestep too small|transient op} $line]} {
            fail "$purpose: the $name deck reported '[string trim $line]', see [file join [pwd] $name.log] and $name.err"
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
# the slew back to the starting output
purpose {res_slew res_delay}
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

# Read the step's error table, relative to the step and positive while short
purpose {res_tau res_tail_*}
set outside10 [expr {[figure $residue outside10] - $amp_start}]
set outside1 [expr {[figure $residue outside1] - $amp_start}]
if {$outside10 <= $cross20 - $amp_start || $outside1 <= $outside10} {
    fail "$purpose: the output left the 10 % band at $outside10 s and the 1 % band at $outside1 s after AMP"
}
set swing [expr {$output(122) - [figure $residue out_start]}]
set times {}
set errors {}
set points {}
if {[dict exists [lindex $residue 0] settle_point]} {
    set points [dict get [lindex $residue 0] settle_point]
}
foreach point $points {
    if {[llength $point] != 2} {
        fail "$purpose: settle_point '$point' is not a time and an error"
    }
    lassign $point time miss
    if {[llength $times] > 0 && abs($time - [lindex $times end] - 0.25e-9) > 1e-12} {
        fail "$purpose: settle_point at $time s does not follow [lindex $times end] s by 0.25 ns"
    }
    lappend times $time
    lappend errors [expr {-$miss / $swing}]
}
if {[llength $times] < 200 || [lindex $times 0] != 0.0} {
    fail "$purpose: the deck listed [llength $times] settle points, from 0 s and at least 200 expected"
}

# Fit the main pole and the tail table
# The table takes the deck's own 0.25 ns spacing: at 0.5 ns the model's
# interpolation missed the fast error just after the 10 % exit at tt.
if {[catch {fit_settling $times $errors $step [dict get $parameters res_delay] $slew $outside10 0.25e-9} fitted]} {
    fail "$purpose: $fitted"
}
parameter res_tau [dict get $fitted tau]
parameter res_tail_step [dict get $fitted tail_step]
set index 0
foreach value [dict get $fitted tail] {
    parameter [format res_tail_%03d $index] $value any
    incr index
}

# Check the fit against the deck. The 10 % band exit may miss by one spacing
# of the listing, and the error after it by 0.2 % of the step (1.6 mV of a
# 0.8 V step, 0.06 LSB at the stage-2 input).
set misses [settling_misses $fitted $step $times $errors $outside10 0.25e-9 0.002]
if {[llength $misses] > 0} {
    fail "$purpose: [join $misses {; }]"
}
note [format "residue +50 mV step: 1 %% band exit %.2f ns in the deck, %.2f ns in the model" \
    [expr {$outside1 * 1e9}] [expr {[band_exit $fitted $step 0.01 [lindex $times end]] * 1e9}]]
foreach index {176 180 184 188} {
    set time [lindex $times $index]
    note [format "residue +50 mV step at %.2f ns: error %+.2f mV in the deck, %+.2f mV in the model" \
        [expr {$time * 1e9}] [expr {[lindex $errors $index] * $swing * 1e3}] \
        [expr {[settling_error $fitted $step $time] * $swing * 1e3}]]
}
purpose res_swing
parameter res_swing [expr {abs([figure $residue out_d])}]

# Run the comparators in their decision loops
purpose {comp_offset1 comp_offset2 comp_delay comp_regeneration_tau}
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

# Time the rest of the loop from the decision, and the first clock from the enable
purpose {start_delay settle_delay ready_delay ready_width}
parameter start_delay [mean_time $comparator enabled clock {1e-3 -1e-3}]
parameter settle_delay [mean_time $comparator decided next {1e-3 -1e-3}]
parameter ready_delay [mean_time $comparator decided ready {1e-3 -1e-3}]
parameter ready_width [mean_time $comparator ready cleared {1e-3 -1e-3}]
set cleared [expr {[dict get $parameters ready_delay] + [dict get $parameters ready_width]}]
if {$cleared >= [dict get $parameters settle_delay]} {
    fail [format "%s: READY falls %.3f ns after the decision, not before the next clock at %.3f ns" \
        $purpose [expr {$cleared * 1e9}] [expr {[dict get $parameters settle_delay] * 1e9}]]
}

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

# Run the residue stage's .noise in auto-zero and in amplification. Opening AZ
# leaves the first-stage inputs' noise as charge, which amplification moves
# onto the summing node through C_AZ alone, so the held noise is scaled by the
# inputs' capacitance over C_AZ (1 / az_share) and then by the summing node's
# capacitance over the units to reach the stage-1 input.
purpose {az_noise res_noise}
set stage_noise [run_deck residue_noise]
set share [figure $stage_noise az_share]
if {$share < 0.2 || $share > 1.0} {
    fail "az_noise: C_AZ is [format %.3f $share] of the first-stage inputs' capacitance"
}
lassign [figure $stage_noise amp_output 2] balance common
if {abs($balance) > 0.05 || abs($common - [dict get $parameters vcm]) > 0.2} {
    fail "res_noise: the amplifying stage's outputs sit at $balance V apart around $common V"
}
set array [expr {([total $unit(cdac1,p)] + [total $unit(cdac1,n)]) / 2}]
set summing [expr {($array + [dict get $parameters cdac1_top_parasitic]) / $array}]
parameter az_noise [expr {[figure $stage_noise az_input_noise] / $share * $summing}]
parameter res_noise [expr {[figure $stage_noise amp_output_noise] / [dict get $parameters res_gain]}]
note [format "auto-zero: %.1f uV rms held on the first-stage inputs, C_AZ %.3f of their capacitance" \
    [expr {[figure $stage_noise az_input_noise] * 1e6}] $share]
note [format "amplification: %.1f uV rms on cdac2's bit-4 bottom plates" \
    [expr {[figure $stage_noise amp_output_noise] * 1e6}]]

# Take the routed logic's delays at this supply from the converter netlist's
# generated table. Each group takes its slowest edge, plus d_cosim's share and
# the 50 ps of the netlist's bridges, which the table leaves out.
purpose logic_*
set table [file join $root spice jurvo_logic.spice]
if {![file readable $table]} {
    fail "$purpose: cannot read $table"
}
set handle [open $table]
set text [read $handle]
close $handle
set supply [dict get $parameters vdd]
set delays [dict create]
foreach line [split $text \n] {
    if {![string match ".param tlogic_*" $line]} {
        continue
    }
    if {![regexp {^\.param tlogic_(\w+) = \{vdd < 1\.7 \? ([0-9.]+)n : \(vdd > 1\.9 \? ([0-9.]+)n : ([0-9.]+)n\)\}$} \
            $line -> name slow fast typical]} {
        fail "$purpose: cannot read '$line' in $table"
    }
    set value [expr {$supply < 1.7 ? $slow : ($supply > 1.9 ? $fast : $typical)}]
    dict set delays $name [expr {$value * 1e-9}]
}
if {![dict exists $delays cosim]} {
    fail "$purpose: $table gives no tlogic_cosim"
}
proc group_delay {delays pattern} {
    global purpose
    set slowest {}
    dict for {name value} $delays {
        if {[regexp "^(${pattern})_(rise|fall)\$" $name] && ($slowest eq "" || $value > $slowest)} {
            set slowest $value
        }
    }
    if {$slowest eq ""} {
        fail "$purpose: the logic table has no delay of $pattern"
    }
    return [expr {[dict get $delays cosim] + $slowest + 50e-12}]
}
foreach {group_name pattern} {sp sp ampreq ampreq go1 go1 go2 go2 search1 {up1[0-4]|dn1[0-4]}
        search2 {up2[0-4]|dn2[0-4]} code {dout[0-9]|dvalid}} {
    parameter logic_$group_name [group_delay $delays $pattern]
}
note [format "logic delays from %s: AMPREQ %.2f ns, GO1 %.2f ns, UP1 and DN1 %.2f ns" [file tail $table] \
    [expr {[dict get $parameters logic_ampreq] * 1e9}] [expr {[dict get $parameters logic_go1] * 1e9}] \
    [expr {[dict get $parameters logic_search1] * 1e9}]]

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
    comp_regeneration_tau start_delay settle_delay ready_delay ready_width guard_delay res_gain res_offset res_slew res_tau \
    res_tail_step
for {set index 0} {$index < [llength [dict get $fitted tail]]} {incr index} {
    lappend names [format res_tail_%03d $index]
}
lappend names res_delay res_swing az_noise res_noise ref_tau ref_kick logic_sp logic_ampreq logic_go1 logic_go2 \
    logic_search1 logic_search2 logic_code

# Write the parameter file
set handle [open params.txt w]
puts $handle "# Jurvo model parameters: corner $corner, sample $sample"
puts $handle "# from benches/model decks on [file tail $netlist], written by model/characterise.tcl"
puts $handle "# estimates: comp_noise, az_noise and res_noise from .noise of a clocked circuit,"
puts $handle "# sample_noise from kT/C"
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
