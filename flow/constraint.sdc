# =============================================================================
# constraint.sdc        Timing constraints of the sequencer
# =============================================================================

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

# clk_i runs up to 5.2 MHz (192 ns). 150 ns leaves room for the squarer's
# duty-cycle error and a fast corner above the nominal range.
set period 150.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set inputs  [get_ports {en range_hi}]
set outputs [get_ports ready]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk en range_hi}]
set_load 0.02 $outputs

set_input_delay  0.0 -clock clk $inputs
set_output_delay 0.0 -clock clk $outputs

# -----------------------------------------------------------------------------
# Exceptions
# -----------------------------------------------------------------------------

# en and range_hi come from pins with no relation to clk_i and are taken in
# by two-stage synchronisers, so they keep a 10 ns bound on wiring skew and
# no hold check.
set_max_delay 10.0 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs

# ready is read without clk_i, so every path to it is bounded alike. This
# covers range_hi to ready, which is combinational by design.
set_max_delay 10.0 -ignore_clock_latency -to $outputs
