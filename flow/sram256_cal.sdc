current_design sram256_cal

# 100 MHz macro clock; every register of the cal logic moves on its fall
create_clock -name clk -period 10.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {RSTN EN SA_REP}]
set_load 0.01 [all_outputs]

# EN and RSTN come from the chip's logic on CLK rise, within 20 % of the period; cal samples them on the fall
set_input_delay -max 2.0 -clock clk [get_ports {EN RSTN}]
set_input_delay -min 0.3 -clock clk [get_ports {EN RSTN}]

# SA_REP: the replica SA decided within 3.36 ns of CLK rise in the macro runs (ss), and holds until
# the next cycle's SAE
set_input_delay -max 3.8 -clock clk [get_ports SA_REP]
set_input_delay -min 1.0 -clock clk [get_ports SA_REP]

# RDR1, RDR0 and READY meet the row decoder's latches 0.7 ns before CLK rise, hold 0.3 ns after it
set_output_delay -max 0.7 -clock clk [get_ports {RDR1 RDR0 READY}]
set_output_delay -min -0.3 -clock clk [get_ports {RDR1 RDR0 READY}]

# TRIM within 2 ns of CLK fall: VREF's settling before the next SAE counts from it
set_output_delay -max 3.0 -clock clk [get_ports {TRIM[*]}]
set_output_delay -min -0.3 -clock clk [get_ports {TRIM[*]}]
