# OpenSTA on the netlist that scripts/synth.tcl maps, which sets netlist, top, slow_liberty, typ_liberty and out_dir.
# Every figure is an estimate before placement: no wire load, no clock tree (the clock is ideal), and only the
# buffers that ABC put into the logic. The flow's own timing after routing is the one that signs off.

# LIBRARIES AND NETLIST
# The netlist was mapped for the slow library. The typical library, whose cells have the same names, gives power.
define_corners slow typ
read_liberty -corner slow $slow_liberty
read_liberty -corner typ $typ_liberty
read_verilog $netlist
link_design $top

# CLOCK
set period 4.0
create_clock -name clk -period $period [get_ports clk]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# PORTS
# The deserializer launches word_in and err_in 147 to 304 ps after the falling edge of clk250 (its word_launch
# figures over the three corners). The register port and the outputs get a quarter of the period each for the
# logic and wires on the other side.
set lane_inputs [get_ports -quiet {word_in* err_in*}]
if {[llength $lane_inputs] == 0} {
    error "no word_in or err_in port on $top"
}
set other_inputs {}
foreach port [all_inputs] {
    if {[lsearch -exact {clk rst_n} [get_full_name $port]] < 0 && ![string match {word_in*} [get_full_name $port]] \
            && ![string match {err_in*} [get_full_name $port]]} {
        lappend other_inputs $port
    }
}

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.006 [all_outputs]
set_input_delay -clock clk -clock_fall -max 0.304 $lane_inputs
set_input_delay -clock clk -clock_fall -min 0.147 $lane_inputs
if {[llength $other_inputs] != 0} {
    set_input_delay -clock clk 1.0 $other_inputs
}
set_output_delay -clock clk 1.0 [all_outputs]
set_false_path -from [get_ports rst_n]

# RESET NET
# The synchronised reset reaches the reset pin of almost every flop, and nothing in this netlist buffers it. The
# flow builds a tree for it and times its recovery there. OpenSTA keeps the driving flop's delay into thousands of
# pins even on an ideal network, so the net is taken out of this estimate.
set reset_nets {}
foreach pin [get_pins -quiet -hierarchical */RESET_B] {
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq "" || [get_ports -quiet [get_full_name $net]] ne ""} {
        continue
    }
    if {[lsearch -exact $reset_nets [get_full_name $net]] < 0} {
        lappend reset_nets [get_full_name $net]
    }
}
foreach name $reset_nets {
    set_false_path -through [get_nets $name]
}

# SETUP AT SLOW
set slack [worst_slack -max -corner slow]
if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no constrained setup path at slow"
}
report_checks -corner slow -path_delay max -digits 3 -group_path_count 5 > $out_dir/setup_slow.rpt

# POWER AT TYPICAL
# In training and RUN the lane delivers PRBS7 decisions, whose bits change in half of the cycles, while the register
# port is idle and rst_n stays high.
set_power_activity -input -activity 0 -duty 0.5
set_power_activity -input_ports $lane_inputs -activity 0.5 -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1.0
report_power -corner typ -digits 6 > $out_dir/power_typ.rpt

puts "setup_slack_slow_ns = [format %.3f $slack]"
puts "reset_nets = [llength $reset_nets]"
