# Jurvo logic after floorplan

# Keep the ready buffers
# Timing-driven placement removes every buffer that synthesis left, and with
# them the buffers that keep the clock pins' load off the ready cells.
set ready_buffers [get_cells {ready1_buffer.buffer ready2_buffer.buffer}]
if {[llength $ready_buffers] != 2} {
    error "the ready buffers are missing from the netlist"
}
set_dont_touch $ready_buffers
