# Jurvo logic after clock tree synthesis

# Read the constraints again on the built tree
set ::clock_tree_built 1
read_sdc $::env(JURVO_SDC)

# Repair setup and hold at both corners
repair_timing_helper

# Legalise what repair moved
detailed_placement
check_placement -verbose
