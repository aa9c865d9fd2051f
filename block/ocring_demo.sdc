# -----------------------------------------------------------------------------
# ocring_demo.sdc  clocks and port delays of the demonstration block
# -----------------------------------------------------------------------------
current_design ocring_demo

set clk_period 5.0

create_clock -name CLK -period $clk_period [get_ports CLK]

# The counter's last bit opens the holding bank for four cycles in eight. It
# steps on the falling edge of CLK, so its edges are CLK's falling edges 1, 5
# and 9 (edges 2, 10 and 18). On the kit's cells each ocring cell is a
# wrapper, so flattening puts its pin one instance further down.
set read_pin [get_pins -quiet phase3/Q]
if {[llength $read_pin] == 0} {
  set read_pin [get_pins phase3.cell/Q]
}
create_generated_clock -name READ -source [get_ports CLK] -edges {2 10 18} $read_pin

set_input_delay  1.0 -clock CLK [get_ports {HIT LIVE RESET_B}]
set_output_delay 1.0 -clock CLK [get_ports {ID[*]}]

# The bank's outputs follow the register while it is open and are read while
# it holds, so they are timed against the bank's own clock.
set_output_delay 1.0 -clock READ [get_ports {HITS_B[*]}]

set_input_transition 0.1 [all_inputs]
set_load 0.02 [all_outputs]
