# Sequencer constraints

source /opt/signoff/sdc.tcl

set period 20.0
set inputs [get_ports {CE WE MODE PD RSTB RET ADDR[*] DIN[*]}]
set decode_outputs [get_ports {RA[*] CA[*] D[*] WRITE}]
set chain_outputs [get_ports {IDLEPRE RST}]
set retention_outputs [get_ports {RETON RETCL}]

# Find the clock gate's pins, because synthesis names the gate. It is the
# first cell with two inputs back from the ACLK port, and its enable input is
# the one that the latch drives.
proc driver_of {pin} {
    return [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
}

proc clock_gate_pins {port} {
    set output [get_pins -of_objects [get_nets $port] -filter "direction == output"]
    while {[llength $output] == 1} {
        set cell_inputs [get_pins -of_objects [get_cells -of_objects $output] -filter "direction == input"]
        if {[llength $cell_inputs] == 2} break
        if {[llength $cell_inputs] != 1} { error "no clock gate drives $port" }
        set output [driver_of $cell_inputs]
    }
    set latch_outputs {}
    foreach pin [all_registers -level_sensitive -output_pins] {
        lappend latch_outputs [get_full_name $pin]
    }
    set enable {}
    set clock {}
    foreach input $cell_inputs {
        set driver [driver_of $input]
        if {[llength $driver] == 1 && [get_full_name $driver] in $latch_outputs} {
            lappend enable $input
        } else {
            lappend clock $input
        }
    }
    if {[llength $output] != 1 || [llength $enable] != 1 || [llength $clock] != 1} {
        error "no latch-fed clock gate drives $port"
    }
    return [list $output $clock $enable]
}
lassign [clock_gate_pins ACLK] gate_output gate_clock gate_enable

# clocks
create_clock -name CLK -period $period [get_ports CLK]

# Put a combinational generated clock on the gate's output, because OpenSTA
# otherwise traces ACLK's late latency through the enable latch.
create_generated_clock -name ACLK -source [get_ports CLK] -combinational $gate_output

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Check the latched enable against the next rising edge at the gate, because
# OpenSTA infers no clock gating check on a gate that a generated clock
# starts from. A data check is zero-cycle, so one cycle is given to it. No
# hold check is set, since the latch is shut while CLK is high.
set_data_check -rise_from $gate_clock -to $gate_enable -setup 0
set_multicycle_path 1 -setup -to $gate_enable

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [get_ports CLK] $inputs]

# Each output drives about 5 um of gate in the bank and its wire there.
set_load 0.015 [all_outputs]

# input budgets
# The host launches every input from its own registers on the same CLK edge,
# so an input is valid within 4 ns of the edge (20 % of the period) and the
# sequencer's paths from it, the reset release and RET included, have the
# other 16 ns. The earliest change is 0.5 ns after the edge.
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max 4.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs

# output budgets
# The decode phase ends t_dec = 1.3 ns after ACLK and holds the register and
# the 0.35 ns predecoder with 30 % margin, so RA, CA, D and WRITE must settle
# within 1.3 / 1.3 - 0.35 = 0.65 ns of ACLK. ACLK follows CLK by the 0.35 ns
# clock gate budget, so the outputs are due 1.0 ns after the edge at the
# registers and their output delay is 20 - 1.0 = 19.0 ns. The delay chain
# reads IDLEPRE and RST only at the close of an access, about 6 ns after the
# edge.
set_output_delay {*}$outside -max 19.0 $decode_outputs
set_output_delay {*}$outside -max 14.0 $chain_outputs

# The rail switches and wordline clamps have a period before the first
# access after an exit, so RETON and RETCL are given half of it.
set_output_delay {*}$outside -max 10.0 $retention_outputs
set_output_delay {*}$outside -min 0.0 [concat $decode_outputs $chain_outputs $retention_outputs]
