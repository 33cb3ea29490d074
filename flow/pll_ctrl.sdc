# Timing constraints of pll_ctrl (ASAP7 units: ps, fF)
current_design pll_ctrl

# Clocks
# CLK8 is the ring divided by 8, timed at a 10 GHz ring.
create_clock -name REF  -period 4000 [get_ports ref_clk]
create_clock -name CLK8 -period 800  [get_ports clk8]
create_clock -name PCLK -period 5000 [get_ports pclk]

# Crossings
# PCLK meets the other two only through sync_cell and sync_bus, so it is a group of its own.
set_clock_groups -asynchronous -group PCLK -group {REF CLK8}

# REF and CLK8 are asynchronous as well, but a clock group would also drop the Gray buses. We cut
# REF to CLK8 (the watchdog toggle) and every CLK8 to REF path except the Gray buses, which keep
# one CLK8 period from counter to first stage, so that REF never samples two moving bits.
set_false_path -from [get_clocks REF] -to [get_clocks CLK8]
set_false_path -hold -from [get_clocks CLK8] -to [get_clocks REF]

# A renamed synchroniser would leave the Gray buses cut with the rest, so a pattern that matches
# nothing stops the flow.
foreach pattern {counter.rise_sync.meta* counter.fall_sync.meta*} {
    if {[llength [get_cells -quiet $pattern]] == 0} {
        error "no Gray bus first stage matches $pattern"
    }
}
set gray_first_stage [get_cells {counter.rise_sync.meta* counter.fall_sync.meta*}]
set gray_names {}
foreach cell $gray_first_stage {
    lappend gray_names [get_full_name $cell]
}
set ref_other_endpoints {}
foreach cell [all_registers -clock REF] {
    if {[lsearch -exact $gray_names [get_full_name $cell]] < 0} {
        lappend ref_other_endpoints $cell
    }
}
set_false_path -setup -from [get_clocks CLK8] -to [concat $ref_other_endpoints [all_outputs]]
# Synthesis merges the top Gray bit with the binary count's, so the bound is taken from the clock.
set_max_delay 800 -ignore_clock_latency -from [get_clocks CLK8] -to $gray_first_stage

# APB
set apb_inputs [get_ports {psel penable pwrite paddr* pwdata*}]
set_input_delay  2000 -clock PCLK $apb_inputs
set_output_delay 2000 -clock PCLK [get_ports {prdata* pready pslverr}]

# Analog side
# PHOK is taken on the falling edge of REF, so it has 500 ps after this delay.
set_input_delay  1500 -clock REF [get_ports phok]
set_output_delay 1600 -clock REF [get_ports {band* trim* p[*] up2 dn2 pfd_en preset div_rst lock lol cal_fail}]

# Asynchronous ports
# Resets assert asynchronously and leave through reset_sync.
set_false_path -from [get_ports {rst_n presetn}]
# The window flags come from free-running comparators into a two-flop synchroniser.
set_false_path -from [get_ports {vctrl_high vctrl_low}]
# BIAS_EN and REF_STOP are levels with no clocked receiver on the analog side.
set_false_path -to [get_ports {bias_en ref_stop}]
