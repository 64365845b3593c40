###############################################################################
# Created by write_sdc
###############################################################################
current_design ambraq_logic
create_clock -name ref -period 20.0000 [get_ports {refclk}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {div}]\
 -group [get_clocks {ref}] -comment {Async Clock Group}
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
