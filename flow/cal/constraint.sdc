# =============================================================================
# constraint.sdc                  timing of sdm_cal against the analog core
# =============================================================================
current_design sdm_cal

# ---------------------------------------------------------------- clock
set clk_period 31.25
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# ---------------------------------------------------------------- inputs
# D leaves the comparator's SR latch at most 12 ns after the rising edge
# (the 10 ns decision limit and 2 ns for the latch and wire), which leaves
# 3.6 ns to the falling edge for the sinc2 adder. D holds until the next
# decision, so it never changes before the rising edge. RST_N is taken to
# come from the chip's reset synchroniser on the rising edge, within a fifth
# of the period.
set_input_delay -clock CLK -max 12.0  [get_ports D]
set_input_delay -clock CLK -min 0.0   [get_ports D]
set_input_delay -clock CLK -max 6.25  [get_ports RST_N]
set_input_delay -clock CLK -min 0.0   [get_ports RST_N]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {D RST_N}]

# ---------------------------------------------------------------- outputs
# The switch drivers of SHORT and TRIM must settle before the rising edge
# that opens the next sampling phase, 2 ns ahead of it for their own delay.
# OFFSET_BEFORE, OFFSET_AFTER and DONE are read on the rising edge by the
# chip's logic, which keeps a fifth of the period for its input path.
set_output_delay -clock CLK -max 2.0  [get_ports {SHORT TRIM[*]}]
set_output_delay -clock CLK -min 0.0  [get_ports {SHORT TRIM[*]}]
set_output_delay -clock CLK -max 6.25 [get_ports {OFFSET_BEFORE[*] OFFSET_AFTER[*] DONE}]
set_output_delay -clock CLK -min 0.0  [get_ports {OFFSET_BEFORE[*] OFFSET_AFTER[*] DONE}]

# ---------------------------------------------------------------- wire to the core, 20 fF
set_load 0.02 [all_outputs]
