# Model bench: block runs, then the real-number model

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set; run this script inside a signoff command bench"
}
set folder [file normalize $env(SIGNOFF_DIR)]
set script [file normalize [file dirname [info script]]]
set model [file join $script run.tcl]

# Characterise the blocks of this corner and sample
if {[catch {exec tclsh [file join $script characterise.tcl] >@ stdout 2>@ stderr} message]} {
    fail "characterisation failed: $message"
}
set parameters [file join $folder params.txt]
if {![file readable $parameters]} {
    fail "the characterisation wrote no $parameters"
}

# Run the model; its figures (sndr_db, sfdr_db, sndr_20msps_db) pass through
if {![file readable $model]} {
    fail "$model is missing, so the model cannot run on $parameters"
}
puts "model bench: running the model on $parameters"
flush stdout
if {[catch {exec tclsh $model $parameters [file join $folder model] >@ stdout 2>@ stderr} message]} {
    fail "the model failed: $message"
}
