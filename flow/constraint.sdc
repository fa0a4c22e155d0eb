# ------------------------------------------------------------------------------
# constraint.sdc  Timing constraints of the gincr sequencer
# ------------------------------------------------------------------------------
current_design gincr_seq

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set period 1000.0

# clkd is high from about 530 ns after clk rises until the p1 side of the next
# cycle, 477 to 483 ns over the corners (clkgen), so its high phase is taken
# as 470 ns.
create_clock -name clkd -period $period -waveform {0 470.0} [get_ports clkd]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set inputs [list [get_ports rst_n] [get_ports mode] [get_ports {cmp[*]}]]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Comparator code
# ------------------------------------------------------------------------------
# cmp is latched at the strobe, 25 ns ahead of clkd at typical, and holds until
# the next strobe, 975 ns after it. The budgets leave 5 ns and 25 ns of that.
set_input_delay -clock clkd -max [expr {$period - 20.0}]  [get_ports {cmp[*]}]
set_input_delay -clock clkd -min [expr {$period - 50.0}]  [get_ports {cmp[*]}]

# ------------------------------------------------------------------------------
# Mode and reset
# ------------------------------------------------------------------------------
set_input_delay -clock clkd -max [expr {$period / 2.0}] [get_ports mode]
set_input_delay -clock clkd -min 0.0                    [get_ports mode]
set_input_delay -clock clkd -max [expr {$period / 2.0}] [get_ports rst_n]
set_input_delay -clock clkd -min 0.0                    [get_ports rst_n]

# rst_n is released asynchronously and enters through the two-stage
# synchroniser, so its removal check at the first stage is false.
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# sel drives the DAC elements and int_rst gates p2, both 30 ns after clkd, so
# their clock-to-output delay, clock tree included, must stay within 20 ns.
set phase [list [get_ports {sel[*]}] [get_ports int_rst]]
set_output_delay -clock clkd -max [expr {$period - 20.0}] $phase
set_output_delay -clock clkd -min 0.0                     $phase

# The result is read on a later edge, so it gets half a period.
set others [list [get_ports done] [get_ports result_n256] [get_ports {result[*]}]]
set_output_delay -clock clkd -max [expr {$period / 2.0}] $others
set_output_delay -clock clkd -min 0.0                    $others
