current_design kn_link_blk

# CLK runs at the half-rate frequency, so the serial rate is twice 1/clk_period.
set clk_period 3.6
create_clock -name CLK -period $clk_period [get_ports CLK]

# Word clock from the divider, a knitshift flip-flop
create_generated_clock -name CLKW -source [get_ports CLK] -divide_by 2 [get_pins divider/Q]

# The clocks end at the multiplexers' selects, so that the serial streams
# are timed as data and not as clocks.
set_sense -type clock -stop_propagation [get_pins {ser_even_mux/S ser_odd_mux/S ser_out_mux/S}]

# Serial loop (design review R27). SER_OUT changes at both edges of CLK,
# and the loop outside the block delays it by a quarter period, so that
# both samplers take each bit in its middle. The loop ends at our own
# samplers, so SER_OUT's delay is referred to the clock at rx_rise, which
# has come through the same tree.
set loop_delay [expr {$clk_period / 4.0}]

set_output_delay -clock CLK -reference_pin [get_pins rx_rise/CLK] $loop_delay [get_ports SER_OUT]
set_output_delay -clock CLK -reference_pin [get_pins rx_rise/CLK] $loop_delay [get_ports SER_OUT] -clock_fall -add_delay

# SER_IN takes SER_OUT's time after the clock at the last stage's
# flip-flops plus the loop delay. SER_OUT moves only when the select moves,
# because each multiplexer input is steady while it is selected, so the
# window is that of the select path, latest at slow and earliest at fast,
# read with OpenSTA on the routed block and rounded outward (doc/block.md).
# Both refer to the clock at ser_out_first, so that each corner takes its
# own clock tree.
set ser_out_latest 0.2
set ser_out_earliest 0.0

foreach edge {rise fall} {
  set clock_edge [expr {$edge eq "fall" ? "-clock_fall" : ""}]
  set_input_delay -clock CLK {*}$clock_edge -reference_pin [get_pins ser_out_first/CLK] \
    -max [expr {$ser_out_latest + $loop_delay}] [get_ports SER_IN] -add_delay
  set_input_delay -clock CLK {*}$clock_edge -reference_pin [get_pins ser_out_first/CLK] \
    -min [expr {$ser_out_earliest + $loop_delay}] [get_ports SER_IN] -add_delay
}

# Resets and the error flag. RST must change a quarter period after a
# rising edge of CLK, as the loop test releases it, because the generator's
# fill takes it through D and the start counter through its reset.
set_input_delay -clock CLK [expr {0.25 * $clk_period}] [get_ports {RST_DIV RST}]
set_output_delay -clock CLK [expr {0.2 * $clk_period}] [get_ports ERR]
