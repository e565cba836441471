# huitra_seq: clock, derate and port budgets (times in ns, loads in pF)

# 240 MHz: 80 MS/s at three clk periods a sample
create_clock -name clk -period 4.17 [get_ports clk]

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# integrator's clock: up to 0.1 ns of period jitter; 0.05 ns of hold margin
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers: clk through a sg13g2_buf_1, as in the benches (fixture.spice);
# pd from the kit flop that launches it on clk (OpenSTA adds only the load's
# share of its delay; its clock-to-Q is in the input delay below)
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_dfrbp_1 -from_pin CLK -pin Q [get_ports pd]

# Each output drives one huitra_ls input, 29.5 to 35.0 fF over the corners
# (ngspice, its charge over a 1.2 V step), and up to 10 fF of wire to it.
set outputs [get_ports {bias_en s1 s2 s3 ready}]
set_load 0.045 $outputs

# Budgets count from the registers' mean clock arrival, once the tree is
# built ('signoff help timing'); set ::clock_tree_built 1 before sourcing.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# pd: the launching flop's clock may arrive 0.3 ns either side of ours; its
# clock-to-Q at no load is 0.29 to 0.35 ns at slow and from 0.12 ns at fast
# (sg13g2_dfrbp_1, kit Liberty); the wire to the macro's edge takes up to 0.1 ns.
set_input_delay {*}$outside -max 0.75 [get_ports pd]
set_input_delay {*}$outside -min -0.2 [get_ports pd]

# Outputs: the level shifter behind each one takes up to 1.34 ns (falling
# edge, ss at 2.97 V and 85 C, the slowest of ss, sf and fs at -20 and 85 C;
# ngspice), and must settle within the same period.
# The shifters store nothing, so no hold time is asked of them.
set_output_delay {*}$outside -max 1.4 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
