# Trim decoder constraints

# The trim pins are set once after power-up and then held, so the decoder
# only has to settle well inside any update rate. A virtual clock of 20 ns,
# with a fifth of it taken outside the block on each side, times every path
# from trim and rst_n to tap_sel with a wide but stated budget.
set clk_period 20.0
set port_delay [expr {0.2 * $clk_period}]

# virtual clock
create_clock -name trim_clock -period $clk_period

# port budgets
set_input_delay $port_delay -clock trim_clock [get_ports {trim[*] rst_n}]
set_output_delay $port_delay -clock trim_clock [get_ports {tap_sel[*]}]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {trim[*] rst_n}]
set_load 0.01 [get_ports {tap_sel[*]}]
