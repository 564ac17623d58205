# ------------------------------------------------------------------------------
# spelk_decoder.sdc  timing constraints of the decoder
# ------------------------------------------------------------------------------
current_design spelk_decoder

set clk_period 20.0

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set inputs  [get_ports {DIN* RST_N}]
set outputs [get_ports {SEL*}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_load 0.02 $outputs

# The code source launches DIN on the rising edge of the same clock.
set_input_delay -max 4.0 -clock CLK [get_ports DIN*]
set_input_delay -min 0.5 -clock CLK [get_ports DIN*]

# RST_N is released without a synchronizer, so its release is timed like data
# for recovery and removal at both register banks.
set_input_delay -max 4.0 -clock CLK [get_ports RST_N]
set_input_delay -min 0.5 -clock CLK [get_ports RST_N]

# SEL and SELN leave the falling-edge register and the master latches of the
# switch drivers sample them on the next rising edge, half a period later.
# The output delay stands for the latch setup time and the wiring to the array.
set_output_delay -max 1.0 -clock CLK $outputs
set_output_delay -min 0.0 -clock CLK $outputs

set_max_fanout 8 [current_design]
