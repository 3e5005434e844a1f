# ==== pll_ctrl: clocks, crossings and port budgets ====
# Units: ns, pF. Budgets count from ref's ideal edge: the host's registers and the analog top are not
# clocked through this block's tree, so the tree's own latency is taken as margin against setup and as
# the hold a port must cover.
current_design pll_ctrl

# ref: the 50 MHz reference, port ref_clk (the top's `ref`)
create_clock -name ref -period 20.000 [get_ports ref_clk]
# fb: the divider's output, port fb. 2.70 ns: the fastest fb the logic can see, the ring's top speed (band 0,
# vctrl at the integral pump's floor, below the control window) over the smallest N = 12: bench divider at
# fast (-40 C), drawn vco extracted, 4.367 GHz, fb 364 MHz = 2.75 ns, with 2 % margin; fb_count counts it in
# the fb domain. (Inside the window band 0 reaches 3.345 GHz: docs/runs/ring_fast.txt.)
create_clock -name fb -period 2.700 [get_ports fb]
# ref's edge jitter and fb's ring jitter, with margin
set_clock_uncertainty -setup 0.100 [all_clocks]
set_clock_uncertainty -hold 0.050 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ref and fb are asynchronous. The crossings (rtl: sync2 ref -> fb window flag, sync2 fb -> ref busy flag,
# cdc_capture fb -> ref count bus) keep a bound of one fb period on the data path alone, so that each first
# synchroniser flop has nearly a whole destination cycle to resolve; they have no hold relation.
set_max_delay 2.700 -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]
set_max_delay 2.700 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# rst_n: asynchronous, active low; it reaches only the reset_sync flops' asynchronous clears (ref and fb
# domains), whose release is synchronised. Given ref as its clock only to be timed; the bound on its data
# path alone (5 ns) keeps both domains' assertion together; it has no removal relation.
set_input_delay 0.000 -clock ref [get_ports rst_n]
set_max_delay 5.000 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# drivers and loads
set inputs_data [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set outputs_host [get_ports {reg_rdata[*] lock loss error}]
set outputs_analog [get_ports {band[*] icode[*] pcode[*] m[*] preset_n div_rst_n pfd_en}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# host side: a register's D pin and ~100 um of wire; analog top: pump and bank switch gates, level shifters
set_load 0.010 $outputs_host
set_load 0.020 $outputs_analog

# register port and status pins: the host's registers on ref's rising edge. Inputs leave it 40% of the
# period (8 ns) late at most, 0.5 ns early at least (its clock-to-output at the fast corner); outputs must
# reach it 40% of the period before its edge. The combinational reg_addr -> reg_rdata read keeps 4 ns.
set_input_delay -max 8.000 -clock ref $inputs_data
set_input_delay -min 0.500 -clock ref $inputs_data
set_output_delay -max 8.000 -clock ref $outputs_host
set_output_delay -min 0.000 -clock ref $outputs_host

# analog top: levels, no register behind them. Each must settle a quarter period (5 ns) after the edge that
# launches it: rising edge for the codes, band, M, preset_n and div_rst_n; falling edge for pfd_en
# (pll_ctrl retimes it to ref's falling edge).
set_output_delay -max 15.000 -clock ref [get_ports {band[*] icode[*] pcode[*] m[*] preset_n div_rst_n}]
set_output_delay -min 0.000 -clock ref [get_ports {band[*] icode[*] pcode[*] m[*] preset_n div_rst_n}]
set_output_delay -max 15.000 -clock ref -clock_fall [get_ports pfd_en]
set_output_delay -min 0.000 -clock ref -clock_fall [get_ports pfd_en]
