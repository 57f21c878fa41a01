#!/usr/bin/env tclsh
# Model parameter files for testing

set folder [file dirname [file normalize [info script]]]

# Named seeds of the mismatch draws, one a sample
set mismatch_seed(1) 40101
set mismatch_seed(2) 40102

# Kit figures of cap_mim_m3_1 (libs.tech/ngspice: r+c corner files and the
# model card): area and perimeter capacitance, edge bias, and matching of
# 2.8 % um over the square root of the area
set kit(tt) {camimc 2.00e-15 cpmimc 0.19e-15 tol 0.0}
set kit(ss) {camimc 2.231e-15 cpmimc 0.35e-15 tol -0.0455}
set kit(ff) {camimc 1.778e-15 cpmimc 0.03e-15 tol 0.0455}
set edge_bias -0.025
set matching 0.028

# Corner figures: the source of each is given in the file header
set corner(tt) {
    vdd 1.8 top_gain 0.83 settle_time 23.8e-9 slew 213e6 settle_delay 2.4e-9
    comp_delay 1.02e-9 regeneration 0.040e-9
}
set corner(ss) {
    vdd 1.62 top_gain 0.85 settle_time 41.2e-9 slew 138e6 settle_delay 3.0e-9
    comp_delay 1.75e-9 regeneration 0.069e-9
}
set corner(ff) {
    vdd 1.98 top_gain 0.81 settle_time 15.0e-9 slew 156e6 settle_delay 1.9e-9
    comp_delay 0.73e-9 regeneration 0.029e-9
}

# Budget figures
set offset_sigma 5e-3
set residue_offset_sigma 1e-3
set sample_noise 0.13e-3
set az_noise 0.1e-3
set res_noise 0.1e-3
set comp_noise 0.5e-3
set guard_margin 2e-9
set res_gain 15.26
set res_delay 1.0e-9
set res_swing 0.8
set sample_tau [expr {20e-9 / log(1.6 / (0.1 * 1.6 / 1024))}]
set decap 10.8e-12
set reference_source 25.0

# Gaussian draws from Tcl's own generator, so a seed gives the same file everywhere
proc gaussian {} {
    set u1 [expr {rand()}]
    set u2 [expr {rand()}]
    if {$u1 == 0.0} { set u1 1e-300 }
    return [expr {sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1) * $u2)}]
}

# Unit capacitance of a W x L cap_mim_m3_1 and its relative sigma
proc unit_capacitor {kit width} {
    global edge_bias matching
    set drawn [expr {$width + $edge_bias + [dict get $kit tol]}]
    set value [expr {[dict get $kit camimc] * $drawn * $drawn + [dict get $kit cpmimc] * 4.0 * $drawn}]
    return [list $value [expr {$matching / $drawn}]]
}

# Time constant of a dead time, slew and exponential tail that settles a
# 0.8 V step to 0.1 % in the given time
proc tail_tau {settle_time slew delay} {
    set step 0.8
    set band [expr {$step * 1e-3}]
    set low 1e-12
    set high $settle_time
    for {set iteration 0} {$iteration < 100} {incr iteration} {
        set tau [expr {($low + $high) / 2.0}]
        set knee [expr {$slew * $tau}]
        if {$knee >= $step} {
            set time [expr {$delay + $tau * log($step / $band)}]
        } else {
            set time [expr {$delay + ($step - $knee) / $slew + $tau * log($knee / $band)}]
        }
        if {$time > $settle_time} { set high $tau } else { set low $tau }
    }
    return $tau
}

proc line {handle name value} {
    if {[string is double -strict $value]} {
        puts $handle [format "%-22s = %.6g" $name $value]
    } else {
        puts $handle [format "%-22s = %s" $name $value]
    }
}

proc write_corner {name sample} {
    global folder kit corner mismatch_seed offset_sigma residue_offset_sigma sample_noise comp_noise
    global az_noise res_noise
    global guard_margin res_gain res_delay res_swing sample_tau decap reference_source
    set figures $corner($name)
    set suffix [expr {$sample == 1 ? $name : "${name}_$sample"}]
    set path [file join $folder "model_params_$suffix.txt"]
    expr {srand($mismatch_seed($sample))}

    # Unit draws, stage 1 then stage 2, side P then side N
    lassign [unit_capacitor $kit($name) 3.9] unit1 sigma1
    lassign [unit_capacitor $kit($name) 2.0] unit2 sigma2
    foreach stage {1 2} unit [list $unit1 $unit2] sigma [list $sigma1 $sigma2] {
        foreach side {p n} {
            for {set index 0} {$index < 32} {incr index} {
                set units($stage,$side,$index) [expr {$unit * (1.0 + $sigma * [gaussian])}]
            }
        }
    }
    set offset1 [expr {$offset_sigma * [gaussian]}]
    set offset2 [expr {$offset_sigma * [gaussian]}]
    set residue_offset [expr {$residue_offset_sigma * [gaussian]}]

    # Stage-1 top-plate parasitic from the sampled top-plate gain Ctot / (Ctot + Cp)
    set total1 [expr {32 * $unit1}]
    set parasitic1 [expr {$total1 * (1.0 / [dict get $figures top_gain] - 1.0)}]
    set parasitic2 25e-15

    # References: the decoupling scales with the MIM corner
    set decap_corner [expr {$decap * [dict get $kit($name) camimc] / 2.0e-15}]
    set ref_tau [expr {$reference_source * $decap_corner}]
    # Kick VREFP - VREFN by one unit's charge to 0.4 V on each reference
    set ref_kick [expr {2.0 * $unit1 * 0.4 / $decap_corner}]

    set comp_delay [dict get $figures comp_delay]
    set vdd [dict get $figures vdd]
    set scale [expr {$vdd < 1.7 ? 0.6 / 0.35 : ($vdd > 1.9 ? 0.25 / 0.35 : 1.0)}]
    set res_tau [tail_tau [dict get $figures settle_time] [dict get $figures slew] $res_delay]

    set handle [open $path w]
    puts $handle "# Jurvo model parameters: TEST INPUT for corner $name, mismatch sample $sample"
    puts $handle "# Written by tests/cases/model_params.tcl; these are not characterised figures."
    puts $handle "#"
    puts $handle "# Sources:"
    puts $handle "# - units: cap_mim_m3_1 of the kit at this corner (area, perimeter and edge bias"
    puts $handle "#   from its r+c corner files), drawn once with seed $mismatch_seed($sample) at the kit's"
    puts $handle "#   MIM matching of 2.8 % um / sqrt(area); stage 1 is 3.9 x 3.9 um, stage 2 2 x 2 um"
    puts $handle "# - cdac1_top_parasitic: the vcm_step run's top-plate gain at this corner"
    puts $handle "#   ([dict get $figures top_gain], converter CI run of commit 69ca2bb); cdac2_top_parasitic: the"
    puts $handle "#   cdac2 schematic's 20 fF wire load and about 5 fF of comparator and switch (estimate)"
    puts $handle "# - sample_tau: budget figure, the bootstrap's 0.1 LSB in 20 ns"
    puts $handle "# - sample_noise, az_noise, res_noise: budget figures of the sampling kT/C (0.13 mV),"
    puts $handle "#   the auto-zero kT/C and the amplifier (0.1 mV each), input-referred; a noise figure"
    puts $handle "#   from .noise is an estimate for a clocked circuit"
    puts $handle "# - comp_offset1, comp_offset2: drawn at the budget's sigma of 5 mV; res_offset"
    puts $handle "#   drawn at 1 mV (estimate of what auto-zero leaves)"
    puts $handle "# - comp_noise: budget figure 0.5 mV, an estimate for a clocked circuit"
    if {$name eq "ss"} {
        puts $handle "# - comp_delay: the converter run's 5.35 ns stage-1 decision at ss, less the"
        puts $handle "#   3.6 ns settle_delay"
    } else {
        puts $handle "# - comp_delay: the ss figure scaled by the netlist's logic delay (estimate)"
    }
    puts $handle "# - comp_regeneration_tau: estimate, 40 ps at tt scaled as comp_delay"
    if {$name eq "tt"} {
        puts $handle "# - sartimer delay: between the sartimer's 3.0 ns at ss and 1.9 ns at ff (estimate)"
    } else {
        puts $handle "# - sartimer delay: the sartimer's figure at this corner"
    }
    puts $handle "# - settle_delay: the sartimer delay plus 0.36 ns at tt of ready detector, clock fall"
    puts $handle "#   and reset; ready_delay and ready_width: 0.12 and 0.24 ns at tt; start_delay: the"
    puts $handle "#   sartimer delay plus 0.55 ns at tt of its HOLD inverters; the tt figures are"
    puts $handle "#   estimates scaled by the netlist's logic delay"
    puts $handle "# - guard_delay: budget, 2 ns past the nominal decision"
    puts $handle "# - res_gain: the extracted residue stage's 15.26 at tt (4.6 % below 16), used at"
    puts $handle "#   every corner for want of a run at the others"
    puts $handle "# - res_slew: the ring amplifier current table of the cell notes"
    puts $handle "# - res_delay: estimate; res_tau: solved so that a 0.8 V step settles to 0.1 % in"
    puts $handle "#   [format %.1f [expr {[dict get $figures settle_time] * 1e9}]] ns, the extracted stage's residue_step figure at 27 C"
    if {$name eq "ss"} {
        puts $handle "#   (the sign-off's ss corner is at -40 C, where the stage takes 43.1 ns)"
    }
    puts $handle "# - res_tail_*: a table of zeros, so the stage settles on res_tau alone"
    puts $handle "# - res_swing: the architecture's 1.6 Vpp overrange"
    puts $handle "# - logic_*: one flip-flop's clock to Q from its Liberty, 0.35 ns at tt scaled by"
    puts $handle "#   the netlist's logic delay, on every output (estimate, not the routed logic)"
    puts $handle "# - ref_tau, ref_kick: the 25 ohm reference source and the refdecap's 10.8 pF"
    puts $handle "#   scaled with the MIM corner; the kick on VREFP - VREFN is one unit's charge"
    puts $handle "#   to 0.4 V on each reference"
    puts $handle ""
    line $handle corner $name
    line $handle sample $sample
    line $handle vdd [dict get $figures vdd]
    line $handle vrefp 1.2
    line $handle vrefn 0.4
    line $handle vcm 0.8
    foreach stage {1 2} parasitic [list $parasitic1 $parasitic2] {
        foreach side {p n} {
            for {set index 0} {$index < 32} {incr index} {
                line $handle [format "cdac%d_%s_%02d" $stage $side $index] $units($stage,$side,$index)
            }
        }
        line $handle "cdac${stage}_top_parasitic" $parasitic
    }
    line $handle sample_tau $sample_tau
    line $handle sample_noise $sample_noise
    line $handle comp_offset1 $offset1
    line $handle comp_offset2 $offset2
    line $handle comp_noise $comp_noise
    line $handle comp_delay $comp_delay
    line $handle comp_regeneration_tau [dict get $figures regeneration]
    set timer [dict get $figures settle_delay]
    line $handle start_delay [expr {$timer + 0.55e-9 * $scale}]
    line $handle settle_delay [expr {$timer + 0.36e-9 * $scale}]
    line $handle ready_delay [expr {0.12e-9 * $scale}]
    line $handle ready_width [expr {0.24e-9 * $scale}]
    line $handle guard_delay [expr {$comp_delay + $guard_margin}]
    line $handle res_gain $res_gain
    line $handle res_offset $residue_offset
    line $handle res_slew [dict get $figures slew]
    line $handle res_tau $res_tau
    line $handle res_tail_step 0.5e-9
    line $handle res_tail_000 0
    line $handle res_tail_001 0
    line $handle res_delay $res_delay
    line $handle res_swing $res_swing
    line $handle az_noise $az_noise
    line $handle res_noise $res_noise
    line $handle ref_tau $ref_tau
    line $handle ref_kick $ref_kick
    foreach output {sp ampreq go1 go2 search1 search2 code} {
        line $handle logic_$output [expr {0.35e-9 * $scale}]
    }
    close $handle
    puts "model_params: wrote $path"
}

# An ideal converter: equal units, no offset, noise (zero in every noise
# parameter) or kick, gain 16 and fast settling, or the same converter with
# the changes given
proc write_ideal {{suffix ideal} {about ""} {changes {}}} {
    global folder
    set path [file join $folder model_params_$suffix.txt]
    set handle [open $path w]
    if {$about eq ""} {
        puts $handle "# Jurvo model parameters: TEST INPUT, an ideal converter with nominal devices"
        puts $handle "# Written by tests/cases/model_params.tcl; not a corner and not characterised."
        puts $handle "# Its codes must equal floor((Vin + 0.8 V) / 1.5625 mV)."
    } else {
        puts $handle "# Jurvo model parameters: TEST INPUT, the ideal converter changed to have"
        puts $handle "# $about."
        puts $handle "# Written by tests/cases/model_params.tcl; not a corner and not characterised."
    }
    puts $handle "# Every noise parameter is zero."
    puts $handle ""
    line $handle corner ideal
    line $handle sample 0
    line $handle vdd 1.8
    line $handle vrefp 1.2
    line $handle vrefn 0.4
    line $handle vcm 0.8
    foreach stage {1 2} unit {30e-15 8e-15} parasitic {200e-15 25e-15} {
        foreach side {p n} {
            for {set index 0} {$index < 32} {incr index} {
                line $handle [format "cdac%d_%s_%02d" $stage $side $index] $unit
            }
        }
        line $handle "cdac${stage}_top_parasitic" $parasitic
    }
    set values {
        sample_tau 0.5e-9 sample_noise 0 comp_offset1 0 comp_offset2 0 comp_noise 0
        comp_delay 1e-9 comp_regeneration_tau 40e-12 start_delay 2.95e-9 settle_delay 2.76e-9
        ready_delay 0.12e-9 ready_width 0.24e-9 guard_delay 3e-9
        res_gain 16 res_offset 0 res_slew 1e9 res_tau 1e-9 res_tail_step 0.5e-9 res_tail_000 0
        res_tail_001 0 res_delay 0 res_swing 0.8 az_noise 0 res_noise 0
        ref_tau 0.3e-9 ref_kick 0
        logic_sp 0.35e-9 logic_ampreq 0.35e-9 logic_go1 0.35e-9 logic_go2 0.35e-9
        logic_search1 0.35e-9 logic_search2 0.35e-9 logic_code 0.35e-9
    }
    foreach name [dict keys $changes] {
        if {![dict exists $values $name]} {
            error "write_ideal: no parameter $name to change"
        }
    }
    foreach {name value} [dict merge $values $changes] {
        line $handle $name $value
    }
    close $handle
    puts "model_params: wrote $path"
}

foreach name {tt ss ff} {
    write_corner $name 1
}
write_corner ss 2
write_ideal
write_ideal offset_plus "comparator trip points of +30 mV (stage 1) and +15 mV (stage 2)" {
    comp_offset1 30e-3 comp_offset2 15e-3
}
write_ideal offset_minus "comparator trip points of -30 mV (stage 1) and -15 mV (stage 2)" {
    comp_offset1 -30e-3 comp_offset2 -15e-3
}
write_ideal timing "decision-loop delays of distinct sizes and no regeneration time" {
    comp_regeneration_tau 0 start_delay 1.1e-9 comp_delay 0.9e-9 settle_delay 2.3e-9
    ready_delay 0.7e-9 ready_width 0.5e-9
}
