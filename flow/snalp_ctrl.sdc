# SNALP control logic, times in ps and loads in fF
set ref_period 4000

# fb at the fastest the ring and divider can give it at any vctrl. Of the committed tuning fits,
# ff_cold's band 7 is fastest, 15.83 GHz at vctrl = 0 V, and N = 16 makes that 1010.6 ps. Acquisition
# reaches it, although calibration never does. tests/test_flow.py holds this against model/params.
set fb_period 1010

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb -period $fb_period [get_ports fb]

# port budgets, 20% of the reference period outside
set io_max [expr {0.2 * $ref_period}]
set io_min 100
set data_inputs [get_ports {rst_n reg_wr reg_addr* reg_wdata*}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

set_input_delay -clock ref_clk -max $io_max $data_inputs
set_input_delay -clock ref_clk -min $io_min $data_inputs
set_output_delay -clock ref_clk -max $io_max [all_outputs]
set_output_delay -clock ref_clk -min 0 [all_outputs]

# The comparator decides on the falling edge of ref_clk, so above is budgeted from that edge.
set_input_delay -clock ref_clk -clock_fall -max $io_max [get_ports above]
set_input_delay -clock ref_clk -clock_fall -min $io_min [get_ports above]

# Gray count crossing, fb to ref_clk
# The two clocks are not put in asynchronous groups, because OpenSTA then drops the max delay and
# the crossing goes untimed. The Gray bits get a bound of 0.9 of fb's period from their launch
# instead, and no hold check, since the two edges have no fixed relation.
set gray_capture [get_pins {fb_counter.gray_meta*/D}]
set_max_delay -ignore_clock_latency [expr {0.9 * $fb_period}] -from [get_clocks fb] -to $gray_capture
set_false_path -hold -from [get_clocks fb] -to $gray_capture

# reset nets
# rst_n is asynchronous and only reaches the reset synchroniser
set_false_path -from [get_ports rst_n]
# The reference domain's synchronised reset releases the fb domain's own synchroniser, whose two
# stages absorb the crossing.
set_false_path -from [get_clocks ref_clk] -to [get_pins {fb_counter.fb_reset.*/RESETN}]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
