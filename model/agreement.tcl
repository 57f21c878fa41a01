# Model against transistors on the 16 levels

proc fail {message} {
    puts stderr "agreement: $message"
    exit 1
}

proc setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        fail "SIGNOFF_$name is not set; run this script inside a signoff command bench"
    }
    return $env(SIGNOFF_$name)
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Read "code_NN = value" lines into a dict
proc codes_of {text source} {
    set codes [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*code_(\d\d)\s*=\s*(-?\d+)\s*$} $line -> index value]} {
            dict set codes [scan $index %d] $value
        }
    }
    if {[dict size $codes] != 16} {
        fail "$source gave [dict size $codes] codes, 16 are needed"
    }
    return $codes
}

set root [pwd]
set header [file normalize [setting HEADER]]
set netlist [file normalize [setting NETLIST]]
set folder [file normalize [setting DIR]]
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
set levels [file join $root tests cases dc16_levels.txt]
set logic [file join $root build rtl jurvo_ctrl.vvp]
set stimulus [file join $root build stim dc16.txt]
foreach file [list $header $netlist $levels $logic $stimulus] {
    if {![file readable $file]} {
        fail "cannot read $file (run make all first)"
    }
}

# Characterise the blocks at this corner
puts "agreement: characterising the blocks"
flush stdout
if {[catch {exec tclsh [file join $root model characterise.tcl] > [file join $folder characterise.log] 2>@1} message]} {
    fail "the characterisation failed ($message), see [file join $folder characterise.log]"
}
set parameters [file join $folder params.txt]
if {![file readable $parameters]} {
    fail "the characterisation left no $parameters"
}

# Convert the levels on transistors
# The deck is dc16's own, with the corner's header and cells in front of it.
# Its logic is linked into the run folder, as signoff does for a deck.
set run [file join $folder converter]
file mkdir $run
set deck [read_file [file join $root benches dc16.sp]]
set lines [split $deck \n]
set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
set fixture [string map [list {$ROOT} $root] [read_file [file join $root benches converter.spice]]]
set fixture [regsub {sim_args=\["[^"]*"\]} $fixture {sim_args=["./jurvo_ctrl.vvp"]}]
set body [string map [list ".include $root/benches/converter.spice" $fixture] $body]
write_file [file join $run dc16.sp] "[lindex $lines 0]\n.include $header\n.include $netlist\n$body"
file delete [file join $run jurvo_ctrl.vvp]
file link -symbolic [file join $run jurvo_ctrl.vvp] $logic

# Same settings as the sign-off's own converter decks
write_file [file join $run .spiceinit] \
    "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"

puts "agreement: converting the 16 levels on transistors"
flush stdout
cd $run
if {[catch {exec ngspice -b dc16.sp > dc16.log 2>@1} message]} {
    fail "ngspice failed ($message), see [file join $run dc16.log]"
}
cd $root
if {[catch {exec $python -m measure.dc16 [file join $run dc16.dat] 2>@1} transistor_text]} {
    fail "the dc16 measurement failed: $transistor_text"
}
set transistor [codes_of $transistor_text "the transistor run"]

# Convert the same levels in the model, noise off
puts "agreement: converting the 16 levels in the model"
flush stdout
if {[catch {exec tclsh [file join $root model run.tcl] -nonoise -levels $levels $parameters [file join $folder model] 2> [file join $folder model.log]} model_text]} {
    fail "the model failed ($model_text), see [file join $folder model.log]"
}
set model [codes_of $model_text "the model"]

# Largest difference
set worst 0
for {set index 0} {$index < 16} {incr index} {
    set difference [expr {abs([dict get $model $index] - [dict get $transistor $index])}]
    puts [format "level_%02d: transistors %d, model %d" $index [dict get $transistor $index] [dict get $model $index]]
    set worst [expr {max($worst, $difference)}]
}
puts "max_error_lsb = $worst"
