# Times in ps, loads in fF
current_design pll_logic

set ref_period 4000
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# The fastest feedback clock: code 0 at ff -40 C reaches 8.37 GHz at the top of the control window,
# and N = 12 divides it by 12, so a band trial can clock clk_fb at 698 MHz
set fb_period 1430
create_clock -name clk_fb -period $fb_period [get_ports clk_fb]

# Every port but clk_fb is timed against the reference, with a fifth of its period outside
set io_delay [expr {0.2 * $ref_period}]
set_input_delay $io_delay -clock clk_ref [delete_from_list [all_inputs] [get_ports {clk_ref clk_fb}]]
set_output_delay $io_delay -clock clk_ref [all_outputs]

# Crossings between the two clocks
# The clocks are unrelated, so each crossing enters a synchroniser: the Gray count and the loss
# toggle into clk_ref, the reference's divided bit and the toggle's copy into clk_fb. A crossing must
# settle within one period of the faster clock, which keeps the Gray bits' skew below one count.
set_max_delay $fb_period -from [get_clocks clk_fb] -to [get_clocks clk_ref]
set_max_delay $fb_period -from [get_clocks clk_ref] -to [get_clocks clk_fb]

# A hold check between unrelated edges has no meaning there: the synchroniser's first flop resolves
# whatever it samples
set_false_path -hold -from [get_clocks clk_fb] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_fb]

# On-chip variation, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
