# ------------------------------------------------------------------------------
# constraint.sdc  clock, derates and port budgets of the mixer
# ------------------------------------------------------------------------------

current_design ddc

set clk_period 549.450549

# DIN is the modulator's DOUT, 275 to about 300 ns after CLK rises (revise from measurement)
set din_delay_max 330
set din_delay_min 275

# ------------------------------------------------------------------------------
# Clock and derates
# ------------------------------------------------------------------------------

create_clock -name CLK -period $clk_period [get_ports CLK]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set port_delay_max [expr {$clk_period / 2.0}]
set port_delay_min 0.0
set outputs        [get_ports {I_OUT[*] Q_OUT[*] VALID}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
# load of four buf_4 inputs
set load_pin [lindex [get_lib_pins */sg13g2_buf_4/A] 0]
set_load [expr {4.0 * [get_property $load_pin capacitance]}] $outputs

set_input_delay -clock CLK -max $din_delay_max [get_ports DIN]
set_input_delay -clock CLK -min $din_delay_min [get_ports DIN]

# RST_N is released through the synchroniser, so it is budgeted like a synchronous input.
set_input_delay -clock CLK -max $port_delay_max [get_ports RST_N]
set_input_delay -clock CLK -min $port_delay_min [get_ports RST_N]

set_output_delay -clock CLK -max $port_delay_max $outputs
set_output_delay -clock CLK -min $port_delay_min $outputs
