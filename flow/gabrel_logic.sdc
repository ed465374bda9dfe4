# clocks
create_clock -name clk250 -period 4.0 [get_ports clk250]

# clk125 is made by a register in word_stage and clocks nothing inside. It is created on the port, after the
# register and its output buffer, because a generated clock on the divider register's own output stops the tree builder.
create_generated_clock -name clk125 -source [get_ports clk250] -divide_by 2 [get_ports clk125]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk250]

# deserialiser words
# The words change on the rising edge of clk250 and are captured on its falling edge. The window was measured in
# the deser4 bench (schematic) against clk250 at this port, so these delays count from the port and the tree's
# latency stays in the path. Latest change 1646.6 ps before the falling edge (word_setup_ps, ff, the shortest of
# ss 1746.9, tt 1685.2, ff 1646.6), so -max is 4.0 - 1.6466 ns. Earliest change 1711.7 ps after it (word_hold_ps,
# ss, the shortest of ss 1711.7, tt 1779.1, ff 1831.3).
set words [get_ports {even[*] odd[*]}]
set_input_delay -clock clk250 -clock_fall -max 2.354 $words
set_input_delay -clock clk250 -clock_fall -min 1.711 $words

# host bus
# The host drives its bus from clk250 and has it valid within half a period. Reads are registered: the word
# leaves a register on the fourth rising edge after the one that takes its address, and the host takes it at the
# next rising edge with a setup time of 1 ns and no hold time.
set host [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set_input_delay {*}$outside -max 2.0 $host
set_input_delay {*}$outside -min 0.0 $host
set_output_delay {*}$outside -max 1.0 [get_ports {reg_read_data[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {reg_read_data[*]}]

# reset
# reset_n is asynchronous and its release is resynchronised by two registers, so its path is only bounded. The
# bound counts from the port, because a reference pin would add the tree's latency to it.
set_input_delay -clock clk250 0.0 [get_ports reset_n]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]

# centring's choice
# phase_centre's HOLD state keeps the longest runs and their starts unchanged for a cycle before CHOOSE reads them,
# and no other state that can precede CHOOSE writes them, so their paths to the centre and target codes have two
# periods.
set runs [get_cells {centring.inner_length* centring.inner_start* centring.edge_length* centring.edge_start*}]
set choices [get_cells {centring.centre* centring.target_code*}]
set_multicycle_path -setup 2 -from $runs -to $choices
set_multicycle_path -hold 1 -from $runs -to $choices

# codes and sync
# Every one comes from a register on the rising edge and must reach its port within one clk250 period.
set registered [get_ports {offset_unit[*] offset_lsb[*] phase_unit[*] div_sync}]
set_output_delay {*}$outside -max 0.0 $registered
set_output_delay {*}$outside -min 0.0 $registered

# words for a clk125 consumer
# A word changes only on the clk250 edges on which clk125 falls, and its consumer takes it on the rising edge of
# clk125 at the port, with a setup time of 1 ns and a hold time of 1 ns. The default setup check (clk250 edge at
# 4 ns to clk125 rising at 8 ns) is the one that occurs. The default hold check pairs the clk250 edge on which
# clk125 rises, which launches no word, with that same rise; the real one pairs the next clk250 edge, on which
# the word changes, with it, so the hold check moves on by one clk250 period.
set words_out [get_ports {data[*]}]
set_output_delay -clock clk125 -max 1.0 $words_out
set_output_delay -clock clk125 -min -1.0 $words_out
set_multicycle_path -hold -start 1 -from [get_clocks clk250] -to $words_out
