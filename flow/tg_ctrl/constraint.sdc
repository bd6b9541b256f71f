# ----------------------------------------------------------------------------
# constraint.sdc : clock and port constraints of the controller
# ----------------------------------------------------------------------------

current_design tg_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# No register or latch of the block uses the falling edge, so the duty range
# of 45 to 55% moves no check and the nominal half period is used.
set period 5.0

create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
set pin_inputs [get_ports {start ren wen addr[*]}]
set trip_input [get_ports trip]

# The monitor's output inverter (0.6/0.3 um) is weaker than sg13g2_inv_1, so
# trip is driven by the smallest buffer.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $pin_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $trip_input

set_input_delay -clock clk -max 1.00 $pin_inputs
set_input_delay -clock clk -min 0.10 $pin_inputs

# trip is asynchronous and enters a two-register synchroniser, so its delay
# only bounds the wire from the monitor to the first stage.
set_input_delay -clock clk -max 1.00 $trip_input
set_input_delay -clock clk -min 0.10 $trip_input

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# The interface registers are clocked from clk_core, which is this block's
# clk port, through their own two inverters and not through this block's
# tree, so the output delays count from the port's edge. Measured with
# scripts/ifreg_setup.py (make ifreg-setup): the latest data edge at the D or
# enable pin, before the clock's 50% point at clk, that still loads the
# register (a flop within a 10% push-out of clock-to-output, the wb_sel latch
# at its level in the high phase, a closing clock gate with no pulse above a
# tenth of the supply). The worst setup at ss, 1.08 V, 0 C, wcs
# is 0.269 ns (wb_load rising, into the wb_sel latch). The worst hold, the
# data's 50% point after the clock's, is 0.085 ns at ss and 0.039 ns at ff,
# 1.32 V, 0 C, bcs (rd_en_d falling at both).
set ifreg_setup 0.27
set ifreg_hold  0.09

# mon_clear, mon_arm and the pin outputs busy, cal_done and interval take
# the same budget, which is tighter than the monitor or a user needs.
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max $ifreg_setup            [all_outputs]
set_output_delay -clock clk -min [expr {-$ifreg_hold}]   [all_outputs]
