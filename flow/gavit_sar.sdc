current_design gavit_sar

# SOURCES OF THE NUMBERS (ns)
set t_win   10.0  ;# shortest fast-setting window, row ready_win_fast min
set t_dec   3.0   ;# comparator decision at 0.5 LSB, row comp_t_dec max
set t_rearm 1.2   ;# ready detector rearm, row ready_rearm max
set t_lead  0.3   ;# dec settled before ready rises, row ready_lead min
set t_dac   3.0   ;# ready rise to up/dn, the DAC's settling budget (architecture, Budgets)

# CLOCKS
# Port delays count from the ready edge at the block's own pin (no -reference_pin), because the
# analog blocks see the logic at its pins. The clock tree's latency is inside every port budget.
# The period is a window, a decision and a rearm, with the decision and the rearm at their maxima.
# A faster decision shortens the real period, which only the rise-to-rise register paths feel, and
# they had about 9.5 ns of slack at the slow corner. ready stays high for at least a window, since it
# falls only when the window ends and the comparator resets.
set period [expr {$t_win + $t_dec + $t_rearm}]
create_clock -name ready -period $period -waveform [list 0 $t_win] [get_ports ready]

# clks (1 us period, high 250 ns) clocks the armed flop alone and is data everywhere else. Declared on
# the port, it ran through the reset gates and the clock tree builder balanced the reset nets as clock
# nets with 25 delay buffers, so the clock sits on armed's clock pin. armed drives the net armed.
set armed_q [get_pins -of_objects [get_nets armed] -filter "direction == output"]
set armed_ff [get_cells -of_objects $armed_q]
create_clock -name clks -period 1000 -waveform {0 250} [get_pins -of_objects $armed_ff -filter "name == CLK"]

# flow/post_cts.tcl sets ::clock_tree_built before it reads this file again
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# DRIVERS AND LOADS
# dec and ready come from inverters in gavit_comp and gavit_ready, clks from a kit clock buffer.
# Each up/dn line loads an inverter, a NOR4 input and a rail-switch driver in the DAC (about 6 fF of
# gates for b8, cells/gen_dac.py). With wiring we estimate 20 fF for every output.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {ready dec}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_load 0.02 [all_outputs]

# DEC
# dec has settled t_lead before ready rises and holds until the window ends and the comparator
# resets, at least t_win after the edge.
set_input_delay -clock ready -max [expr {$period - $t_lead}] [get_ports dec]
set_input_delay -clock ready -min $t_win [get_ports dec]

# UP, DN AND EOC
# up/dn must arrive within t_dac of the edge and may change any time after it. The ready detector
# takes eoc when the window ends.
set_output_delay -clock ready -max [expr {$period - $t_dac}] [get_ports {up[*] dn[*]}]
set_output_delay -clock ready -min 0 [get_ports {up[*] dn[*]}]
set_output_delay -clock ready -max [expr {$period - $t_win}] [get_ports eoc]
set_output_delay -clock ready -min 0 [get_ports eoc]

# DOUT BEFORE DONE
# dout is loaded on the 10th rising edge and done is set by the falling edge after it. dout is
# required at its pins by ready's fall at the ready pin. done is launched by that same fall through
# the tree and its own flop, so it always rises later, whatever its own delay. A data check between
# the two output pins would not time dout against the edge that launches done.
set_output_delay -clock ready -clock_fall -max 0 [get_ports {dout[*]}]
set_output_delay -clock ready -clock_fall -min 0 [get_ports {dout[*]}]
# done falls at the next clks rise, at least 50 ns later (row ready_margin), so one period after
# ready's fall only keeps the path timed
set_output_delay -clock ready -clock_fall -max 0 [get_ports done]
set_output_delay -clock ready -clock_fall -min 0 [get_ports done]

# CLKS AS RESET
# While clks is high it holds the sequencer and done in reset. Its fall releases them a whole first
# window (t_win) before the first ready edge, which is timed as a recovery check against ready. The
# removal check takes the same arrival, although the release really comes at least 300 ns after the
# edge before it (the last ready is at least 50 ns before clks rises, row ready_margin, and clks then
# stays high for 250 ns).
set_input_delay -clock ready -max [expr {$period - $t_win}] [get_ports clks]
set_input_delay -clock ready -min [expr {$period - $t_win}] [get_ports clks]
# False path from clks to ready. clks launches only armed, which changes only while clks is high and
# ~clks already holds the sequencer's reset, so armed never moves a reset pin. The path from the clks
# pin to the reset pins is timed by the input delay above.
set_false_path -from [get_clocks clks] -to [get_clocks ready]

# RST_N
# False path from the static power-on reset. Its release comes while armed is still 0, so every
# ready-clocked flop it releases already has its reset value at D (step 0 and eoc 0 hold dout and
# done). armed's D is constant 1, so a release beside a clks rise only delays arming by one period,
# and a metastable armed has the 250 ns of clks high to settle while ~clks holds the reset.
set_false_path -from [get_ports rst_n]
# declared against ready so that check_setup sees every input constrained (the false path removes it)
set_input_delay -clock ready 0 [get_ports rst_n]
