# Control register constraints

current_design churm_ctrl

# 50 MHz bus clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# The bus and the analog pins each take 20 % of the period, a usual share
# for a register on a peripheral bus.
set io_delay [expr {$clk_period * 0.2}]
set_input_delay $io_delay -clock clk [get_ports {rst_n we data[*]}]
set_output_delay $io_delay -clock clk [get_ports {CODE[*] RANGE PD}]

# bus drivers and level shifter loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n we data[*]}]
set_load 0.01 [get_ports {CODE[*] RANGE PD}]
