# READY DELAY
# dec settles only t_lead (0.3 ns, row ready_lead) before ready rises at the pins, while its path
# through the port buffer and the enable mux to a flop's setup takes about 1.3 ns at the slow corner.
# With the tree alone dec's setup was 0.35 ns short there. A delay cell between the ready pin and the
# tree's root moves every ready flop later by the same amount. The ready-to-up/dn budget (3 ns) pays
# for it, since that delay grows from 2.0 to 2.6 ns at the slow corner.
set ready_root [get_pins -of_objects [get_nets ready] -filter "direction == input"]
if {[llength $ready_root] != 1} {
  error "post_cts.tcl: ready drives [llength $ready_root] pins, not the tree's root alone"
}
insert_buffer -net ready -buffer_cell $::env(GAVIT_READY_DELAY) -buffer_name ready_delay \
  -net_name ready_delayed

# REPAIR WITH THE TREE BUILT
set ::clock_tree_built 1
source $::env(GAVIT_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
