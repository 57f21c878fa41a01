# Jurvo logic constraints

# Ready period
# Shortest READY1 rise-to-rise time, 3.152 ns, in the dac_settle deck at ff
# with READY1 saved, run by
#   signoff sim jurvo.toml dac_settle --corner ff --out ready_ff -j 1
# on a copy of signoff/jurvo.toml whose dac_settle bench points at that copy of
# the deck. READY2 came to 3.335 ns in the same run and uses the same cells, so
# it is held to READY1's period.
set ready_period 3.15
set clki_period 50.0

# Analog timing at each corner, in ns after the READY rise, from the same deck
# at ss (slow Liberty) and ff (fast Liberty), the shortest over both stages
# unless named by stage. A session that holds both corners takes the tighter
# figure of each.
#   q_lead: Q settles before READY rises
#   next_clock: next comparator clock, before which Q cannot change and by
#     which GO must have stopped the sartimer after the last decision
#   dac1_budget, dac2_budget: latest UP or DN edge that keeps the top plates
#     within 1 mV (stage 1) or 16 mV (stage 2, after the gain of 16) over the
#     0.5 ns before the next comparator clock
# and, from a copy of the dc16 deck that saves the phases, run to 330 ns with
# nominal devices at ss and ff (commit d5ee49b, 0.6 and 0.25 ns logic delay):
#   go1_by, go2_by: latest GO1 after the CLKI rise and GO2 after the CLKI fall
#     that does not delay the search's first comparator clock. The sartimer
#     starts when both EN and HOLDD are high, and HOLDD, which is HOLD after
#     two slow inverters, rose 2.54 ns (stage 1) and 2.51 ns (stage 2) after
#     CLKI at ss and 1.41 and 1.40 ns at ff. GO is given 0.3 ns less, in
#     which its own edge completes.
#   sp_lead: SP must be settled at clkgen's tracking gate when CLKN rises,
#     0.095 ns before CLKI falls at ss (0.060 ns at ff). SP is given 0.3 ns.
#   ampreq_by: AMPREQ's rise after READY1. Amplification starts with AMPREQ
#     through clkgen, so every ps of it comes off the amplification window.
#     In the same ss run the window was 44.89 ns with AMPREQ 0.70 ns after
#     READY1, so 45 ns would need 0.59 ns, which no register meets at the
#     slow corner. The bound holds AMPREQ to the routed 0.89 ns with which the
#     converter netlist simulates it, and dc16's amp_min_ns gives the window
#     that follows. At ff the window had 12.5 ns to spare, so the next
#     comparator clock bounds it there.
set analog {
    slow {q_lead 0.735 next_clock 3.622 dac1_budget 1.55 dac2_budget 1.985
          go1_by 2.2 go2_by 2.2 sp_lead 0.3 ampreq_by 0.95}
    fast {q_lead 0.132 next_clock 2.111 dac1_budget 0.635 dac2_budget 1.01
          go1_by 1.1 go2_by 1.1 sp_lead 0.3 ampreq_by 2.111}
}
if {[info exists ::jurvo_corner]} {
    set timing [dict get $analog $::jurvo_corner]
} else {
    set timing [dict create]
    dict for {name value} [dict get $analog slow] {
        dict set timing $name [expr {min($value, [dict get $analog fast $name])}]
    }
}

# Clocks
create_clock -name clki -period $clki_period [get_ports CLKI]
create_clock -name ready1 -period $ready_period [get_ports READY1]
create_clock -name ready2 -period $ready_period [get_ports READY2]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drivers and loads
# The ready, comparator and clkgen output stages are about an inv_2, and every
# output drives one gate of a decoder, sartimer or clkgen.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.005 [all_outputs]

# Decisions
set q_max [expr {$ready_period - [dict get $timing q_lead]}]
set_input_delay -clock ready1 -max $q_max [get_ports Q1]
set_input_delay -clock ready1 -min [dict get $timing next_clock] [get_ports Q1]
set_input_delay -clock ready2 -max $q_max [get_ports Q2]
set_input_delay -clock ready2 -min [dict get $timing next_clock] [get_ports Q2]

# Switch requests and search state
set_output_delay -clock ready1 -max [expr {$ready_period - [dict get $timing dac1_budget]}] [get_ports {UP1[*] DN1[*]}]
set_output_delay -clock ready2 -max [expr {$ready_period - [dict get $timing dac2_budget]}] [get_ports {UP2[*] DN2[*]}]
set gate_delay [expr {$ready_period - [dict get $timing next_clock]}]
set_output_delay -clock ready1 -max $gate_delay [get_ports GO1]
set_output_delay -clock ready2 -max $gate_delay [get_ports GO2]
set_output_delay -clock ready1 -max -rise [expr {$ready_period - [dict get $timing ampreq_by]}] [get_ports AMPREQ]
set_output_delay -clock ready1 -max -fall $gate_delay [get_ports AMPREQ]
set_output_delay -clock ready1 -min 0 [get_ports {UP1[*] DN1[*] GO1 AMPREQ}]
set_output_delay -clock ready2 -min 0 [get_ports {UP2[*] DN2[*] GO2}]

# Return of cdac2 to VCM
# done2 clears UP2 and DN2 after the sixth decision, which no comparator clock
# follows. The next amplification starts at the fifth READY1 of the next
# search, 13.9 ns later at ff, so these paths are bounded to 10 ns.
set_max_delay 10.0 -from [get_cells done2*] -to [get_ports {UP2[*] DN2[*]}]

# Outputs launched by CLKI
# Each must settle within the half period in which it was launched, because
# clkgen and the searches act on the next CLK edge. SP must also lead CLKN.
set clki_outputs [get_ports {GO1 GO2 DOUT[*] DVALID}]
set_output_delay -clock clki -max 0 -add_delay $clki_outputs
set_output_delay -clock clki -max 0 -clock_fall -add_delay $clki_outputs
set_output_delay -clock clki -min 0 -add_delay $clki_outputs
set_output_delay -clock clki -min 0 -clock_fall -add_delay $clki_outputs
set_output_delay -clock clki -max 0 -add_delay [get_ports SP]
set_output_delay -clock clki -max [dict get $timing sp_lead] -clock_fall -add_delay [get_ports SP]
set_output_delay -clock clki -min 0 -add_delay [get_ports SP]
set_output_delay -clock clki -min 0 -clock_fall -add_delay [get_ports SP]

# Search starts
set_max_delay [dict get $timing go1_by] -rise_from [get_clocks clki] -rise_to [get_ports GO1]
set_max_delay [dict get $timing go2_by] -fall_from [get_clocks clki] -rise_to [get_ports GO2]

# GO1 and GO2 are timed from each of their clocks alone, because they only
# combine a CLKI state with a search state.
set_false_path -from [get_clocks clki] -through [get_ports {GO1 GO2}] -to [get_clocks {ready1 ready2}]
set_false_path -from [get_clocks {ready1 ready2}] -through [get_ports {GO1 GO2}] -to [get_clocks clki]

# Power-down
# PD sets the synchroniser and reaches every other register through the reset,
# which pd_sync holds for two CLKI edges after PD falls, so no path from PD
# has a timing requirement.
set_input_delay -clock clki 0 [get_ports PD]
set_false_path -from [get_ports PD]

# Search clears, CLKI to READY1 and READY2
# A clear is released at a CLKI edge, and the first READY edge after it comes
# back through GO, sartimer, comparator and ready (4.2 ns at ff for stage 1,
# 5.9 ns for stage 2), so the clear's path is bounded to half of the shorter.
set ready_registers [all_registers -cells -clock {ready1 ready2}]
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks clki] -to $ready_registers
set_false_path -hold -from [get_clocks clki] -to $ready_registers

# Codes handed to CLKI, READY1 and READY2 to CLKI
# d1_held takes UP1, and code takes stage 2's result, 50 ns after the CLKI
# edge that starts the search. The last decision came 29.0 ns (stage 1) and
# 35.0 ns (stage 2) after that edge at ss in the same deck, so the path is
# bounded to 10 ns.
set clki_registers [all_registers -cells -clock clki]
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks {ready1 ready2}] -to $clki_registers
set_false_path -hold -from [get_clocks {ready1 ready2}] -to $clki_registers

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
