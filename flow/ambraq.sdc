# Clocks and port timing of ambraq_logic

# reference, also the APB clock
create_clock -name ref -period 20.0 [get_ports refclk]

# The divided clock reaches 150 MHz in band 0 at ff during band search. Its count crosses to
# ref only through the Gray synchroniser, so the two clocks are asynchronous.
create_clock -name div -period 6.67 [get_ports div]
set_clock_groups -asynchronous -group ref -group div
set_clock_uncertainty -setup 0.1 [all_clocks]

set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]

# APB from a master on ref, 20% of the period outside the block
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock ref -max 4.0 $apb_in
set_input_delay -clock ref -min 0.0 $apb_in
set_output_delay -clock ref -max 4.0 [get_ports {prdata[*] pready}]
set_output_delay -clock ref -min 0.0 [get_ports {prdata[*] pready}]

# window and duty comparators, clocked by ref in the analog top
set comparators [get_ports {vhi vlo duty_hi[*]}]
set_input_delay -clock ref -max 8.0 $comparators
set_input_delay -clock ref -min 0.0 $comparators

# reset release and ratio pin from the chip's own ref-domain logic
set_input_delay -clock ref -max 4.0 [get_ports {presetn ratio_pin[*]}]
set_input_delay -clock ref -min 0.0 [get_ports {presetn ratio_pin[*]}]

# controls to the analog top and status outputs
set controls [get_ports {band[*] track fast ratio[*] icp[*] cp_en vc_preset bias_en trim*
                         dsel_hi dsel_lo locked lol ready cal_fail mon_flag}]
set_output_delay -clock ref -max 4.0 $controls
set_output_delay -clock ref -min 0.0 $controls

# on-chip variation, 5% either way
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
