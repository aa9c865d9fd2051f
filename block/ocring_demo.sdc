# -----------------------------------------------------------------------------
# ocring_demo.sdc  clocks and port delays of the demonstration block
# -----------------------------------------------------------------------------
current_design ocring_demo

set clk_period 5.0

create_clock -name CLK  -period $clk_period [get_ports CLK]

# READ opens the holding bank in the second half of each cycle
create_clock -name READ -period $clk_period -waveform {2.5 5.0} [get_ports READ]

set_input_delay  1.0 -clock CLK [get_ports HIT]
set_output_delay 1.0 -clock CLK [get_ports {HITS_B[*] ID[*]}]

set_input_transition 0.1 [all_inputs]
set_load 0.02 [all_outputs]
