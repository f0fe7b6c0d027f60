# ----------------------------------------------------------------------------
# kabsar_ctrl.sdc: controller timing as the analog core sees it
# ----------------------------------------------------------------------------

current_design kabsar_ctrl

# ---- Clock
# The flow takes ABC's target period from this line, by its name.
set clk_period 1000.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- Comparator clock
# comp_clk is fire AND ~clk, a gated copy of the inverted clock that leaves for
# the comparator. It is a forwarded clock on its own port, traced through the
# gate only, so its latency never runs through the fire register.
create_generated_clock -name comp_clk -source [get_ports clk] -invert -combinational \
    [get_ports comp_clk]

# ---- Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Drivers and loads
set core_controls [get_ports {samp_top samp_in ref_en dac[*] mid[*] trim_p[*] trim_n[*]}]
set chip_outputs  [get_ports {data[*] valid cal_done sampling}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Each switch control drives one inverter pair of the core, and the chip's
# logic takes the status outputs, about 5 fF either way.
set_load 0.005 $core_controls
set_load 0.005 $chip_outputs
set_load 0.005 [get_ports comp_clk]

# ---- Comparator output
# comp_clk rises with the falling edge of clk and the comparator decides
# within 50 ns, so comp is settled 100 ns after that edge. The SR latch then
# holds it until the next firing, so it can change no earlier than the
# falling edge.
set_input_delay -clock clk -clock_fall -max 100.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.0   [get_ports comp]

# ---- Chip inputs
# start and tri_level come from the chip's logic, launched on the rising edge
# and settled within a fifth of the period, as the status outputs are taken.
set chip_inputs [get_ports {tri_level start}]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $chip_inputs
set_input_delay -clock clk -min 0.0 $chip_inputs

# ---- Reset
# rst_n is asynchronous. Its release is bounded to a tenth of the period and
# its removal check is dropped, because no clock launches it.
set_max_delay 100.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---- Switch controls
# The controls must settle within 100 ns of the rising edge, which leaves the
# DAC 400 ns of the high half before the comparator fires.
set_output_delay -clock clk -max [expr {$clk_period - 100.0}] $core_controls
set_output_delay -clock clk -min 0.0 $core_controls

# ---- Status outputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $chip_outputs
set_output_delay -clock clk -min 0.0 $chip_outputs
