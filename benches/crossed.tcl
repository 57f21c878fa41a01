#!/usr/bin/env tclsh
# Crossed-corner runs

# Crossing, its temperature, and the shortest benches of the blocks it stresses
set crossings {
    ff_lowv   85  {residue_step residue_loop residue_start vcm_step dac_settle sample_error powerdown wakeup}
    ss_highv  -40 {residue_step residue_loop residue_start vcm_step dac_settle sample_error powerdown wakeup}
    ss_lowrc  -40 {residue_step residue_loop residue_start vcm_step dac_settle sample_error wakeup}
    ff_highrc 85  {residue_step residue_loop residue_start vcm_step dac_settle sample_error powerdown wakeup}
    sf_cold   -40 {residue_step residue_loop residue_start dac_settle}
    fs_cold   -40 {residue_step residue_loop residue_start dac_settle}
    sf_hot    85  {residue_step residue_loop residue_start dac_settle}
    fs_hot    85  {residue_step residue_loop residue_start dac_settle}
}
set config benches/crossed.toml
set out build/crossed
set cores [expr {[llength $argv] ? [lindex $argv 0] : 2}]

file mkdir $out
set failed {}
set table [open $out/table.md w]
puts $table "# Crossed corners\n"

foreach {corner temp benches} $crossings {
    # Run every bench of this crossing at its own temperature
    puts "crossed: $corner at $temp C: $benches"
    set log $out/$corner.log
    # A missed row also ends signoff sim with an error, so the table decides
    catch {
        exec signoff sim $config {*}$benches --corner $corner --at temp=$temp \
            --out $out/$corner -j $cores >& $log
    }
    set handle [open $log]
    foreach line [split [read $handle] \n] {
        if {[string match "row *missed*" $line]} {
            puts "crossed: $corner: [string range $line 4 end]"
        }
    }
    close $handle

    # Copy its table, or mark it missing
    set runtable $out/$corner/spec/table.md
    puts $table "## $corner ($temp C)\n"
    if {[file exists $runtable]} {
        set handle [open $runtable]
        puts $table [read $handle]
        close $handle
    } else {
        puts $table "No table: the run did not finish. See $log.\n"
        lappend failed $corner
    }
    flush $table
}
close $table

puts "crossed: table in $out/table.md"
if {[llength $failed]} {
    puts "crossed: runs that did not finish: [lsort -unique $failed]"
    exit 1
}
